# OTA noise: attempts at 3.6 pA/rtHz per output

**Seen in:** `noise` at tt (signoff sim, schematic), 38.8 pA/rtHz against the specification's 15. The `noise_budget` bench (trim 6, 10 nF coupling, tt) put 37.5 of its 37.8 pA/rtHz in the ladder, and 35.4 of that in the NMOS mirror devices.

**Cause:** each ±1 output carries the flicker noise of four small NMOS mirror devices (both fold diodes, the cross copy and its own copy) and of the pair. The devices were sized small for the A-node loops (a_node_ringing.md).

**Fix:** 5k res_high_po degeneration under every NMOS mirror device, with every other size as in the first cell. One output now gives 7.03 pA/rtHz and the channel 28.2 pA/rtHz, so the row is still missed. The attempts that reached the per-output target rang the A-node loops, broke the test-mode oscillator or raised THD, and we kept the best design that holds every other row at tt. The ladder capacitors were rescaled with each attempt, and for the kept design the notch sits at 2.013 MHz after trim 6.

## Attempts

Every figure is from the schematic at tt. The runs are `signoff sim signoff/sylna.toml BENCH --corner tt`, the OTA benches with `--schematic`, `ota_dc` at ss_cold with `--at code=15`, and the trimmed benches with `--at temp=27 --at vdd=1.8`. The channel noise is `noise` (100 pF coupling, trimmed), and in brackets `noise_budget` (10 nF, trim 6).

| | first channel | 1 | 2 | 3 | 4 | 5 (kept) |
|---|---|---|---|---|---|---|
| pair | W=2 L=2 | W=8 L=2, 6k each | as 1 | W=2 L=2 | as 3, 15.75 uA tail | W=2 L=2 |
| NMOS mirrors | W=1 L=0.5 | 50k, 3.5 uA | W=2, 33k | W=1, 10k | W=1, 15k | W=1, 5k |
| NMOS cascodes | W=1 | W=4 | W=6 | W=2 | W=2 | W=1 |
| PMOS mirrors | W=4 | W=4 | W=4, 20k | W=2 | W=2 | W=4 |
| noise, one output (pA/rtHz) | 9.44 | 3.20 | 3.33 | 6.33 | 5.32 | 7.03 |
| channel noise (pA/rtHz) | 38.8 (37.8) | not run (14.3) | not run (14.3) | 24.8 (24.1) | 21.1 (20.6) | 28.2 (27.5) |
| late_ripple_mv | 0.005 | 1781 | not run, rings | 0.0047 | 0.0045 | 0.0047 |
| dev_8m_db | -0.78 | -0.23 at trim 15 | not run | -0.72 | -0.78 | -0.72 |
| supply_current (mA) | 0.79 | not run | not run | 0.787 | not run | 0.787 |
| test-mode error | 1.7 % | 28.4 % | 19.2 % | 1.57 % | 2.25 % | 1.65 % |
| THD | 0.11 % | not run | not run | 3.33 % | 8.18 % | 0.205 % |
| least margin, ss_cold (mV) | 23 | 59 | 53 | 23 | 34 | 23 |

The least margin of the kept design is the tail's, as in the first channel. Its NMOS mirror devices keep 44 mV at ff_hot with trim 0 and 40 mV at tt (`ota_dc`).

Attempt 1 reached 3.20 pA/rtHz, but `ladder_stb` read 1781 mV of ripple. Its oscillator ran at 1.54 MHz with the notch near 2.1 MHz and hardly followed the trim (code 342 at trim 6, 338 at trim 15), so the trim ran to 15, and at 85 C the notch bench then lost the notch (9.4 dB at 1.62 V).

Attempt 2 kept 5.25 uA in the mirrors for the oscillator. A 4 us step of the `ladder_stb` stimulus on a copy of its cells (development run) showed A2 swinging 1.1 V peak to peak at 22 MHz, and `testmode` read 19.2 %. The full `ladder_stb` was not run.

Attempts 3 and 4 were the strongest degeneration that kept that 4 us step quiet, and `ladder_stb` passed on both. THD at 700 kHz then read 3.33 % and 8.18 %. Attempt 4 also took a quarter off the tail, which lowered gm to 56 uS and the pair noise with it.

Attempt 5 halves the degeneration of attempt 3 and goes back to the first cascodes and PMOS mirrors. Every row listed above holds at tt. No run was made at the other corners apart from `ota_dc`.

## Why the stronger attempts failed

**A-node loops.** The loops A2, DIF2, A1, DIF1 and A2, DIF2, A3, DIF3 rang in every development run where an OTA lost more than about 20 degrees at 60 MHz (see ota_noise_levers.md for the phase of each lever). Degeneration lowers each mirror pole by about 1 + gm·R, because only the gates of the copies are bootstrapped. The W=8 pair rang too, even without NMOS mirror degeneration (42 MHz, with W=6 cascodes and 20k PMOS degeneration), because its gates sit on the A nodes. A 250 fF, 25k damper on each A node stopped the ringing of attempt 2, but cost 1.7 dB at 8 MHz. 150 fF with 40k, 100 fF with 26.5k and 66 fF with 40k all still rang.

**Test-mode oscillator.** The oscillation on c2 reaches 90 to 125 mV, which is about 7 uA peak out of DIF2, or 3.5 uA on each fold side. With 3.5 uA in the mirrors (attempt 1) the copies clip. With 33k of degeneration (attempt 2) the fold diode drops 0.29 V at the 8.75 uA peak and the copies leave saturation. Either way the resonator OTAs compress on every peak, so the oscillator runs slow and hardly follows the trim. Without mirror degeneration the attempt-2 cell ran 2.1 % below its notch (development run).

**THD.** The cell itself stays linear. A quasi-static sweep of one output against the input (development run) gives the same 0.25 % at 50 mV peak for the first cell and attempt 3. The first cell with only the W=2 PMOS mirrors of attempt 3 gave 0.19 % in the `thd` bench (development run of benches/trimmed.py on a copy of the cells), so the distortion comes with the mirror degeneration. We think the loops, which hold with a 1 uA step, lose their margin when a 3 uA tone swings the mirror currents and with them the mirror poles. This was not confirmed with a waveform.

## What is left

One output of the kept design has 49.4 pA²/Hz, against 13 for the row. The NMOS mirror devices still give 29.5 pA²/Hz and the pair 14.9 (`ota_noise` split, development run of the same deck). More mirror degeneration needs more room under the cascodes, which is set by vbnc in `ota_bias`, together with more damping of the A-node loops than the 8 MHz row leaves. The pair needs a lever that adds no capacitance to the A nodes and does not weaken the trim.
