# A-node loops rang at 47 MHz

**Seen in:** a 3 us step transient of the notch alone, at tt with ideal bias sources, during OTA sizing (a development run, not a committed bench). A2 swung 1 V peak to peak at 47 MHz and never settled.

**Cause:** the first OTA used a W=4 L=4 input pair (sized for flicker) and L=1 to 2 mirrors. The pair's drain transcapacitance and the mirror gates gave each OTA about 1.3 ns of effective delay (46 degrees at 100 MHz). The loops A2, DIF2, A1, DIF1 and A2, DIF2, A3, DIF3 have no damping at A2 above 10 MHz, because DIF2's +A2 copy cancels RES2 there, and with that much delay they oscillate.

**Fix:** the pair went to W=2 L=2, the fold cascodes to L=0.15, the mirrors to W=1 L=0.5 (NMOS) and W=4 L=0.5 (PMOS). This brought the excess phase to 16 degrees at 100 MHz. Each A node also carries a series damper of 16 kOhm res_high_po and 66 fF MIM, which adds real loss near the ringing frequency and costs about 0.2 dB at 8 MHz (50 fF with 30 kOhm still rang). A plain 150 fF capacitor on each A node also settled the loops, but cost 0.3 dB more at 8 MHz. The price is flicker noise from the smaller devices (see the noise row in signoff/pending).
