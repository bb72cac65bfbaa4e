# C_C2 came out 16 % high once the core was extracted

**Seen in:** `signoff extract signoff/resonator.toml` on the first drawn core, with C_L2 and C_C2 as 49 and 6 units of 11.70 um. The extraction held 333 fF of wiring on c2 and 1058 fF on i2, and C_L2/C_C2 fell from 8.2 to 7.6. One unit extracted alone in Magic showed 12.9 fF between its plates beside the device itself.

**Cause:** Magic extracts the fringe from the metal4 top plate to the metal3 bottom plate around each capm, about 1.1 fF per um of side, on top of the perimeter term of the kit's model. That part scales with the unit count and keeps the ratio. The rest did not: the c2 tracks of the shared channels ran the full width of the block, beside the a2 and i2 tracks, and the c2 bar and tracks of the array add another 0.1 pF or so that does not grow with C_C2.

**Fix:** the shared tracks now end at their last pin and run between supply and bias tracks, and the unit and counts are chosen for the extracted totals. The part of the wiring that does not scale is about 0.16 pF on c2 and 0.3 pF on i2, so no even split of 6 and 49 units can hold both values. With 5 and 44 units of 11.99 um in a 7 by 7 array (C_C2 at the centre and on the diagonals around it) the extraction gives C_C2 = 1.483 + 0.205 = 1.688 pF and C_L2 = 13.05 + 0.88 = 13.93 pF, against 1.691 and 13.90 pF wanted. Note that the schematic holds only the device values, so a `--schematic` run of the channel sees C_C2 12 % and C_L2 6 % smaller.
