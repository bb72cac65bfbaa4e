# OTA budget

All nine OTAs are the same cell (`ota` with `ota_output` and `ota_output_gated` copies) on the same bias lines, so their rest points are the same and only their roles differ: the INT OTAs close no A-node loop, the DIF and RES OTAs do, and INT2 and DIF2 also close the test-mode loop. This page collects, for each role and device class, the figures that the second pass on the OTA sizes from. It starts with the saturation margins, the zeros and the trim, which the bias lines set. The noise, mismatch and pole lines follow with the noise pass.

Every margin is vds - vdsat in mV, from the kit's BSIM operating point, on the schematic cells. The plan's target is 50 mV on every OTA device at ss_cold (-40 and 85 C, 1.62 and 1.98 V, at its trimmed code) and at ff, 85 C, 1.62 V with trim 0.

## Margins at rest

At rest every OTA's inputs and outputs sit at vcm, so one OTA with a +1 and a -1 copy on the real bias, trim and vcm gives every role's rest point (`ota_dc`). ss_cold trims to code 14 and tt to code 6 (testmode, commit cb86e22).

| device class | ss_cold -40 C 1.62 V | ss_cold -40 C 1.98 V | ss_cold 85 C 1.62 V | ss_cold 85 C 1.98 V | ff 85 C 1.62 V, code 0 | tt, code 6 |
|---|---|---|---|---|---|---|
| fold source (M1, M2) | 60 | -14 | 89 | -89 | 299 | 110 |
| pair (M3, M4) | 765 | 1112 | 440 | 795 | 436 | 771 |
| tail (M5) | 64 | 61 | -48 | -51 | 298 | 111 |
| fold cascode (M6, M7) | 298 | 544 | 108 | 243 | 291 | 368 |
| fold diode cascode (M8, M10) | 422 | 453 | 203 | 233 | 348 | 359 |
| fold mirror (M9, M11) | 213 | 189 | 297 | 257 | 118 | 185 |
| PMOS mirror diode (M12, M15) | 170 | 411 | 155 | 276 | 74 | 239 |
| its cascode (M18, M19) | 801 | 528 | 539 | 360 | 596 | 553 |
| cross cascode (M13, M16) | 88 | 338 | 111 | 205 | 390 | 282 |
| cross mirror (M14, M17) | 205 | 187 | 294 | 256 | 119 | 183 |
| copy PMOS source | 159 | 403 | 144 | 269 | 62 | 229 |
| copy PMOS cascode | 146 | 172 | 57 | 111 | 106 | 135 |
| copy NMOS cascode | 739 | 694 | 592 | 452 | 879 | 699 |
| copy NMOS mirror | 219 | 193 | 305 | 262 | 129 | 192 |

Runs: `signoff sim signoff/sylna.toml ota_dc --corner CORNER --at temp=T --at vdd=V --at low=CODE --at high=CODE --schematic`, in build/sim/budget_ota_dc_ss, budget_ota_dc_ff and budget_ota_dc_tt (commit cb86e22).

Four cells miss the target. The tail at ss and 85 C has no room at 1.62 V, where the tail's vdsat (0.21 V), the pair's Vgs (0.99 V) and a copy's two PMOS devices (0.32 V) need 1.67 V with 50 mV on each, so it is shared between the tail and the output cascodes (57 mV). The fold sources at ss and 1.98 V leave saturation (-14 mV at -40 C, -89 mV at 85 C) on the vdd-referred vbpf line, which is kept because a fully saturated fold source leaves the notch 4.8 % higher at 1.98 V than at 1.62 V at ss_cold, and notch_frequency cannot absorb that (doc/failures/ota_headroom_hot.md).

## Margins at the tone's peak

The 700 kHz tone of 3 uA peak from the mixer moves every node of the ladder, and each role sees its own swing. `tone_margin` runs the whole channel (schematic core) in normal mode at a fixed code with that tone and prints the least margin of each device class by role over four periods, which includes the rest point. The INT, DIF and RES OTAs are INT1 to INT3, DIF1 to DIF3 and RES1 to RES3 with their copies.

| point | role | fold source | pair | tail | fold cascode | fold mirror | PMOS mirror diode | cross cascode | copy PMOS source | copy PMOS cascode | copy NMOS mirror |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold -40 C 1.62 V, code 14 | INT | 35 | 693 | 47 | 263 | 148 | 120 | 52 | 105 | -70 | 151 |
| | DIF | -42 | -249 | -22 | -37 | -9 | -30 | -4 | -46 | -76 | -9 |
| | RES | -50 | -217 | -15 | -37 | -62 | -54 | -35 | -63 | -80 | 30 |
| ss_cold -40 C 1.98 V, code 14 | INT | -25 | 1079 | 50 | 523 | 162 | 387 | 327 | 379 | 145 | 165 |
| | DIF | -15 | 1092 | 43 | 542 | 185 | 408 | 337 | 400 | 145 | 189 |
| | RES | -23 | 1084 | 52 | 527 | 166 | 391 | 329 | 383 | 149 | 173 |
| ss_cold 85 C 1.62 V, code 14 | INT | 51 | 339 | -64 | 64 | 206 | 83 | 67 | 48 | -145 | 211 |
| | DIF | -54 | -252 | -108 | -86 | 2 | -100 | -28 | -115 | -146 | 1 |
| | RES | -78 | -265 | -95 | -119 | -33 | -132 | -46 | -138 | -151 | 179 |
| ss_cold 85 C 1.98 V, code 14 | INT | -104 | 748 | -62 | 210 | 215 | 243 | 188 | 234 | 69 | 219 |
| | DIF | -98 | 753 | -73 | 223 | 232 | 256 | 195 | 248 | 69 | 235 |
| | RES | -105 | 745 | -62 | 209 | 213 | 242 | 187 | 236 | 69 | 240 |
| ff 85 C 1.62 V, code 0 | INT | 262 | 327 | 273 | 264 | 53 | 19 | 349 | -41 | -138 | 57 |
| | DIF | 199 | -249 | 107 | -56 | -51 | -79 | 295 | -90 | -138 | -50 |
| | RES | 201 | -271 | 120 | -56 | -61 | -122 | 253 | -102 | -143 | -42 |
| tt, code 6 | INT | 94 | 721 | 97 | 346 | 151 | 209 | 268 | 198 | 97 | 157 |
| | DIF | 108 | 742 | 84 | 365 | 181 | 235 | 281 | 225 | 98 | 187 |
| | RES | 95 | 726 | 98 | 347 | 153 | 210 | 269 | 201 | 99 | 162 |

Runs: `signoff sim signoff/sylna.toml tone_margin --corner CORNER --at temp=T --at vdd=V --at code=CODE --schematic`, in build/sim/budget_tone_ss, budget_tone_ff and budget_tone_tt (commit cb86e22). The fold diode cascodes, the PMOS mirror diodes' cascodes and the copies' NMOS cascodes keep more than 200 mV everywhere and are left out of the table.

At tt every device keeps 84 mV or more at the tone's peak. At 1.62 V and ss_cold the DIF and RES OTAs run out of fold current: the fold sides rest near 2.4 uA there (the vbp sink is in triode, doc/failures/vbp_sink_headroom.md) and the tone's fold-side peak takes all of it, so at the peak the pair device drops out of saturation with its fold cascode. At ff and code 0 the tail is 9 uA, so the tone's output current reaches a third of the tail and the DIF and RES pairs leave saturation the same way. The plan's linearity line asks for 16 uA or more there, which the trim's unit and offset don't give (doc/failures/trim_range.md). ff_hot trims to code 2, where the tail is 16.3 uA at 85 C. THD itself stays at 0.44 % or less at every corner (thd bench, CI run of commit 57eb2a5).

## Margins in test mode

In test mode only the resonator's OTAs run (INT2, DIF2 and RES2, with INT2's +c2 and DIF2's +i2 test copies on and DIF2's +c2 and +A2 copies off). `trim_sweep` prints the least margin of each device class over those three OTAs at the test-mode operating point, beside the same figure in normal mode.

| point | test mode: least margin and device | normal mode: least margin and device |
|---|---|---|
| ss_cold -40 C 1.62 V, code 14 | 47, output cascode of INT2's test copy | 58, fold source |
| ss_cold -40 C 1.98 V, code 14 | -22, fold source | -14, fold source |
| ss_cold 85 C 1.62 V, code 14 | -48, tail | -49, tail |
| ss_cold 85 C 1.98 V, code 14 | -96, fold source | -89, fold source |
| ff 85 C 1.62 V, code 0 | -3, PMOS source of INT2's test copy | 59, copy PMOS source |
| tt, code 6 | 108, output cascode | 109, fold source |

Runs: `signoff sim signoff/sylna.toml trim_sweep --corner CORNER --at temp=T --at vdd=V --at low=CODE --at high=CODE --schematic`, in build/sim/budget_sweep_ss, budget_sweep_ff and budget_sweep_tt (commit cb86e22). Each run also prints every device of the test-mode loop one by one in both modes. The test mode adds little to normal mode, except that the test copies' PMOS side at ff, 85 C and code 0 sits at the edge.

## Zeros and nulls

The model prints each transmission zero apart (doc/model.md). The section capacitors are predistorted from these figures, and the plan's target is the three zeros within 1 % at tt.

| corner | section 1 | resonator | section 3 | spread | model notch | model agreement |
|---|---|---|---|---|---|---|
| tt | 1.9721 MHz | 1.9746 MHz | 1.9720 MHz | 0.13 % | 1.9721 MHz | 1.70 % |
| ss_cold | 2.1545 MHz | 2.1543 MHz | 2.1537 MHz | 0.04 % | 2.1540 MHz | 0.67 % |
| ff_hot | 1.9230 MHz | 1.9236 MHz | 1.9229 MHz | 0.04 % | 1.9229 MHz | 1.97 % |

Run: `signoff sim signoff/sylna.toml model --corner tt,ss_cold,ff_hot`, in build/sim/budget_model (commit cb86e22). The transistors' nulls are printed by the notch bench (null1_mhz and on). In the CI run of commit 57eb2a5 the channel shows a single null at tt, 27 C and 1.8 V (2.0063 MHz, 111 dB) and at ff_hot, 85 C and 1.98 V (1.9616 MHz, 108 dB), and two nulls 1.8 % apart at ss_cold, -40 C and 1.62 V (2.1397 and 2.1789 MHz, 117 and 115 dB).

## Trim

The trim law is tail = Iu (k + code) with k = 2.5 and Iu = 2 I_ref/17. `python3 -m sylna.trim FOLDER...` reads the trim reads of any trimmed bench and gives each part's exponent n of f ∝ (k + code)^n, its exact trim and its step. The plan's target is two spare codes at each end with a step of 9 % or less (a trim error of 4.5 %).

| corner | reads (trim: code) | n | trims to | step |
|---|---|---|---|---|
| tt | 6: 262, 5: 277 | 0.445 | 6 | 5.7 % |
| ss_cold | 6: 335, 13: 272, 14: 268 | 0.237 | 14 | 1.3 % |
| ff_hot | 6: 200, 2: 268, 3: 244 | 0.468 | 2 | 9.8 % |

Run: the testmode bench at tt, ss_cold and ff_hot on the extracted core (commit cb86e22). The ss_cold exponent comes from reads one code apart and carries the counter's one count, about ±0.06. The corners need a tail ratio of 3.84 and no offset reaches more than 3.23 under the step rule, so trim_step stays open (doc/failures/trim_range.md).
