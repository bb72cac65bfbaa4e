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

## No offset fits the second channel's exponents

**Seen in:** the trim reads of the notch bench on the extracted core, with the section capacitors predistorted (commit e734b5c). The corners are `signoff sim signoff/sylna.toml notch --corner CORNER --at temp=-40,85 --at vdd=1.62,1.98 --samples 0 -j 1` in /tmp/zeros/notch_tt_ends, /tmp/zeros/notch_ss_ends and /tmp/zeros/notch_ff_ends, and the mismatch samples `signoff sim signoff/sylna.toml notch --corner tt --samples 12 -j 1` in /tmp/zeros/notch_tt_mc. The ff_hot part trims to code 2 with a 10.2 % step, so its trim error can reach 5.1 % against 4.5 %, and the ss_cold part trims to code 14 with one code to spare.

**The figures.** `python3 -m sylna.trim FOLDER...` reads every command.log, takes the exponent n of f ∝ (k + code)^n between the two reads nearest the target (262.3), and gives each part's exact trim, the tail it needs in units of today's Iu (tail = Iu (2.5 + code)) and the step at the code below it.

| part | reads (trim: code) | n | exact trim | tail (Iu) | step |
|---|---|---|---|---|---|
| tt | 6: 263, 7: 250 | 0.456 | 6.05 | 8.55 | 5.2 % |
| ss_cold | 6: 336, 13: 273, 14: 267 | 0.355 | 14.85 | 17.35 | 2.1 % |
| ff_hot | 6: 200, 2: 269, 3: 244 | 0.486 | 2.24 | 4.74 | 10.2 % |
| 12 samples at tt | trims 5 (2), 6 (5), 7 (3), 8 (2) | 0.380 to 0.532 | 5.12 to 7.97 | 7.62 to 10.47 | 4.2 to 6.1 % |

The samples sit well inside the corners, so the corners alone set the range. Note that the exponent falls from 0.49 at ff_hot's low codes to 0.36 at ss_cold's top codes.

**The arithmetic.** With tail = u (k + code), a part that needs tail T sits at code T/u − k, and its step is about (1 + u/T)^n − 1. Two spare codes at each end put every part at codes 2 to 13, and a 9 % step (a trim error of 4.5 %) at ff_hot (T = 4.74, n = 0.486) caps the unit at u ≤ 4.74 (1.09^(1/0.486) − 1) = 0.919 of today's Iu. Then:

- ss_cold at code 13 or below needs u (k + 13) ≥ 17.35, so k ≥ 17.35/0.919 − 13 = 5.9.
- ff_hot at code 2 or above needs u (k + 2) ≤ 4.74, and both together need (k + 13)/(k + 2) ≥ 17.35/4.74 = 3.66, so k ≤ 2.1.

No k meets both. The widest spread that any k serves under the step rule is 1 + 11 · 0.919/4.74 = 3.13, at k = 3.16, against the 3.66 needed. The tool's table for k from 0 to 10 in half units (one W=2 L=2 finger each) shows the same at every k: up to k = 3 the step caps the unit below what ss_cold needs, and from k = 3.5 the range does. So xschem/trim.sch and `TRIM_OFFSET` are left at k = 2.5 and Iu = 2 I_ref/17.

**One trial on the transistors.** k = 3.5 at the same unit (seven fixed fingers, `TRIM_OFFSET` = 3.5, development runs of the notch bench in /tmp/zeros/trial_k35_ff_hot and /tmp/zeros/trial_k35_ss_cold, stopped after their first points). The ff_hot part read 6: 191, 1: 269, 2: 244 and trimmed to code 1, and the ss_cold part read 6: 320, 12: 273, 13: 268 and trimmed to code 13, where the table's tails (4.74 and 17.35 Iu) put them at 1.24 and 13.85. Both chose the same tail as at k = 2.5 and gave the same notch to the last digit (2.0160 MHz at ff_hot, −40 C, 1.98 V, and 2.1695 MHz at ss_cold, −40 C, 1.62 V), so a new offset at a fixed unit only slides every part's code and breaks ff_hot's spare codes. The trial was reverted. Note that a pair of reads one code apart carries the counter's one count, which is about ±0.06 on n: the same tails read 273 and 267 at k = 2.5 (n = 0.355) and 273 and 268 here (n = 0.296).

**What would make it fit.** Holding ff_hot as it is, ss_cold's tail must come down to 3.13 · 4.74 = 14.84 Iu. Its code at trim 6 (336) must then reach the target over a tail ratio of 14.84/8.5, which needs n ≥ ln(336/262.3)/ln(14.84/8.5) = 0.44 on average from code 6 to the top, against 0.35 today. This is the raise of n at the top codes that the new output and fold cascode lines are meant to give. Once they are in, the same command on the new corner and sample runs gives the k and unit range, and `TRIM_OFFSET` and the trim mirror's fingers change together. The fixed fingers and the bit and reference fingers are written by xschem/generator/trim.py, so the change goes into that script and trim.sch is generated from it again.

**A search that stops one code short.** At ss_cold the search reads trim 6 (336), predicts 13 with the fixed exponent of 0.4, reads 13 (273) and its neighbour 14 (267), and stops at 14, 1.8 % from the target. With the part's own exponent (0.35) the prediction would have been 15, where that exponent puts the code near 261.5, 0.3 % from the target. Trim 15 was not read. `TRIM_EXPONENT` stays at 0.4 until the exponents are measured again on the new bias lines.

## The exponents on the new bias lines

With vbpc referred to vcm, the fold cascodes on their own line and the gated copies switched on their cascodes (commit cb86e22), the same command on the testmode bench's reads at tt, ss_cold and ff_hot on the extracted core gives:

| part | reads (trim: code) | n | exact trim | tail (Iu) | step |
|---|---|---|---|---|---|
| tt | 6: 262, 5: 277 | 0.445 | 5.98 | 8.48 | 5.7 % |
| ss_cold | 6: 335, 13: 272, 14: 268 | 0.237 | 15.57 | 18.07 | 1.3 % |
| ff_hot | 6: 200, 2: 268, 3: 244 | 0.468 | 2.21 | 4.71 | 9.8 % |

The ratio the corners need grows to 3.84, and under the step rule no offset serves more than 3.23 (at k = 2.94). The output cascodes no longer leave saturation at the top codes, but ss_cold's exponent near the top did not rise. Its fold sources still starve at 1.62 V (vbp_sink_headroom.md) and its tail sits at the edge at 85 C, so the gm gained per code stays low there. The offset therefore stays at k = 2.5, and trim_step stays in signoff/pending. This is the third recorded attempt, after the arithmetic on the first channel's reads and the k = 3.5 trial above.
