# The extracted core lost 0.3 dB at 8 MHz

**Seen in:** the notch bench at tt, 27 C and 1.8 V (`signoff sim signoff/sylna.toml notch --corner tt --at temp=27 --at vdd=1.8 --samples 0`) once resonator_core ran from its extraction. The gain at 8 MHz against 100 kHz read -1.33 dB on the first drawn core (build/sim/layout_notch_extracted), against -0.78 dB on the schematic (build/sim/layout_notch_after).

**Cause:** wiring on the A and I nodes. In that run a1, a3, i1 and i3 carried 65 to 80 fF each and a2 54 fF, because their shared tracks ran from the port labels at the left end to copies more than 100 um away, with the OTA cores in between. Two development runs on the second core (-1.20 dB) took capacitors out of the extraction: without those of a1, a2, a3, i1 and i3 it read -0.88 dB, without those of the eight mirror gates -1.18 dB. The mirror gates carry 40 to 70 fF but hardly matter, while every femtofarad on an A node counts.

**Fix:** each OTA now has its input pair and its pins at its left end, next to its copies, and every shared track ends at its last pin. The copies onto i1, a1, i3 and a3 sit one above the other in the two rows, so each of these nodes is one metal3 line with no tracks. Inside each copy the output takes the outermost track. The A and I nodes now carry about 13 fF and a2 21.3 fF, and the bench reads -1.02 dB (build/sim/layout_notch_extracted7). That is still 0.02 dB short of the row at tt. Wider spacing and narrower tracks in the shared channels left the A-node capacitance unchanged, so the rest sits in the copies themselves.

Those figures were taken with the output divided by the current into iin. From the mixer's current through 10 nF, the redrawn core with the degenerated OTA reads -0.78 dB at tt (the clean-clone CI run of commit cb59cc5 named in the README).
