# The extracted core lost 0.3 dB at 8 MHz

**Seen in:** the notch bench at tt, 27 C and 1.8 V (`signoff sim signoff/sylna.toml notch --corner tt --at temp=27 --at vdd=1.8 --samples 0`) once resonator_core ran from its extraction. The gain at 8 MHz against 100 kHz read -1.33 dB on the first drawn core (build/sim/layout_notch_extracted), against -0.78 dB on the schematic (build/sim/layout_notch_after).

**Cause:** wiring on the A and I nodes. The first core gave a1, a3, i1 and i3 about 80 fF each and a2 148 fF, because their shared tracks ran from the port labels at the left end to copies more than 100 um away, with the OTA cores in between. Two development runs on the second core (-1.20 dB) took capacitors out of the extraction: without those of a1, a2, a3, i1 and i3 it read -0.88 dB, without those of the eight mirror gates -1.18 dB. The mirror gates carry 40 to 60 fF but hardly matter, while every femtofarad on an A node counts.

**Fix:** each OTA now has its pins at its left end, its copies onto the A and I nodes sit next to the joiners, the other copies follow, and every shared track ends at its last pin. The A and I nodes carry 20 to 30 fF, and the bench reads -1.08 dB (build/sim/layout_notch_extracted3). That is still 0.08 dB short of the row at tt. Wider spacing and narrower tracks in the shared channels left the extracted A-node capacitance unchanged, so the rest sits in the copies, their pins and the joiners.
