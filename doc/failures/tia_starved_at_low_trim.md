# TIA starved at the low trim codes

**Seen in:** `tia_stb` at every trim code on the crossing corners (`signoff sim benches/crossings.toml tia_stb --corner ss_cold_high,ff_hot_low,ss_rc_low,ff_rc_high`, schematic, run `build/sim/crossings_blocks`). With tail = Iu (2.5 + code) the TIA and the input stage took their bias from the trimmed mirror too, so code 0 gave them 0.29 of I_ref. The TIA's phase margin fell to 26.1 degrees at ss_rc_low (code 0), 35.6 at ss_cold_high and 39.9 at ff_rc_high, against 45.

**Cause:** the wider trim range spans 7 to 1 in current. The OTAs need that range to move gm, but the TIA's loop and the input stage's regulation only lose bandwidth and margin with it.

**Fix:** t_in and t_tia are plain I_ref mirrors, switched off in test mode as before, and only t_ota follows the code. The same run after the change (`build/sim/crossings_tia2`) gives 60.0 degrees or more for the TIA and 47.5 degrees or more for the input stage on every corner and crossing, at every code.
