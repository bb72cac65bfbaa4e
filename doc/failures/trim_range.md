# Trim ran out at both ends

**Seen in:** the first channel's trimmed benches (signoff sim, schematic). The ss_cold part read code 268 at trim 15 against a target of 260, and the ff_hot part read 255 at trim 0, so neither could be centred.

**Cause:** the beta multiplier's I_ref moves by 2.6 times over the corners (6.23 uA at ss_cold, 10.0 uA at tt and 16.4 uA at ff_hot, `bias_dc`), and the trim reads give f proportional to tail^0.38 to 0.43. The tails must therefore reach from 7.65 to 24.9 of the old unit (I_ref/14), while tail = Iu (8 + code) only spans 8 to 23.

**Fix:** the trim mirror gives tail = Iu (2.5 + code) with Iu = 2 I_ref/17, 1.65 times the old unit, so the range is 4.1 to 28.8 old units. The fixed part is five W=2 L=2 fingers and the reference diode has 17 of them at I_ref, so the tail at code 6 is unchanged. A corner that needs 7.65 old units sits near code 2.1 and one that needs 24.9 near code 12.6, which leaves two codes spare at each end. The software model (`TRIM_OFFSET`, `TRIM_EXPONENT` = 0.4) follows the same law.

| corner | reads (trim: code) | trim | code |
|---|---|---|---|
| tt | 6: 258, 5: 273 | 6 | 258 |
| ss_cold | 6: 323, 12: 267, 13: 262 | 13 | 262 |
| ff_hot | 6: 200, 2: 265, 3: 241 | 2 | 265 |

The reads are those of `testmode` (signoff sim, schematic) against a target of 260.4. Every corner keeps two codes to spare, but the step from code 2 to 3 at ff_hot is 10 %, so the trim error there can reach 5 % against the 4.5 % budget. With exponents from 0.30 (ss_cold, codes 12 to 13) to 0.44 (ff_hot) the corners need a tail ratio of 3.37, while a linear mirror with two spare codes at each end and a 9 % step at ff_hot reaches 3.38 at most, which leaves no room for mismatch samples.
