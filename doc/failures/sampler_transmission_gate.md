# A transmission gate cannot track the TIA swing at ss_cold

**Seen in:** a development run of the sampler stimulus (1.1 V plus 0.3 V peak at 700 kHz through 1 kOhm, clk32 through 50 Ohm) at ss_cold, with a transmission gate of W=7 L=0.15 devices in place of the bootstrapped switch. The worst hold error at the end of a track phase was 100 mV.

**Cause:** at 1.62 V and -40 C the NMOS device, with its source near 1 V, has a threshold near 0.9 V, and the PMOS device needs about 1.15 V of source-gate voltage. Between about 0.8 and 1.3 V neither device has useful overdrive, so the 0.5 pF capacitor follows only through leakage and the edges of the swing.

**Fix:** the sampler uses a bootstrapped NMOS switch. A boot capacitor charged to vdd in hold sits between in and the switch gate during track, so Vgs stays near 0.9 vdd over the whole swing. The sampler bench at ss_cold gives 0.47 mV of track error.
