# OTA noise: three attempts at 3.6 pA/rtHz per output

**Seen in:** `noise` at tt (signoff sim, schematic), 38.8 pA/rtHz against the specification's 15. The `noise_budget` bench (trim 6, 10 nF coupling, tt) put 37.5 of its 37.8 pA/rtHz in the ladder, 35.4 of that in the NMOS mirror devices.

**Cause:** each ±1 output carries the flicker noise of four small NMOS mirror devices (both fold diodes, the cross copy and its own copy) and of the pair. The devices were sized small for the A-node loops (a_node_ringing.md).

**Fix:** 10k res_high_po degeneration under every NMOS mirror device, W=2 cascodes to make room for it, and PMOS diodes and copies at W=2 instead of 4. One output now gives 6.33 pA/rtHz and the channel 24.8 pA/rtHz. The row is still missed. The two attempts that reached the per-output target rang the A-node loops and broke the test-mode oscillator, so we kept the third. The pair is unchanged, and the ladder capacitors were scaled back to gm = 63 uS, which puts the notch at 2.004 MHz at trim 6.

## Attempts

Every figure is from the schematic at tt. "signoff sim" runs are `signoff sim signoff/sylna.toml BENCH --corner tt` (ota benches with `--schematic`, ota_dc at ss_cold with `--at code=15`, trimmed benches at 27 C and 1.8 V). The channel noise is `noise_budget` (trim 6, 10 nF) unless it says `noise`.

| | first channel | attempt 1 | attempt 2 | attempt 3 (kept) |
|---|---|---|---|---|
| pair | W=2 L=2 | W=8 L=2, 6k each source | as 1 | W=2 L=2 |
| NMOS mirrors | W=1 L=0.5 at 5.25 uA | 50k at 3.5 uA | W=2, 33k at 5.25 uA | W=1, 10k at 5.25 uA |
| NMOS cascodes | W=1 | W=4 | W=6 | W=2 |
| PMOS diodes and copies | W=4 | W=4 | W=4, 20k each | W=2 |
| noise, one output (`ota_noise`) | 9.44 | 3.20 | 3.33 | 6.33 |
| channel noise (`noise_budget`) | 37.8 | 14.3 | 14.3 | 24.1 (`noise`: 24.8) |
| late_ripple_mv (`ladder_stb`) | 0.005 | 1781 | not run, rings (below) | 0.0047 |
| dev_8m_db (`notch`) | -0.78 | -0.23 at trim 15 | not run | -0.72 |
| supply_current (`supply`) | 0.79 mA | not run | not run | 0.787 mA |
| test-mode error (`testmode`) | 1.7 % | 28.4 % | 19.2 % | 1.57 % |
| least margin (`ota_dc`, ss_cold, code 15) | 23 mV | 59 mV | 53 mV | 23 mV |

Attempt 1 reached 3.20 pA/rtHz, but `ladder_stb` read 1781 mV of ripple. Its oscillator ran at 1.54 MHz while the notch sat near 2.1 MHz, and the trim, which barely moved the code (342 at trim 6, 338 at trim 15), ran to 15. At 85 C and trim 15 the notch bench then lost the notch altogether (9.4 dB at 1.62 V).

Attempt 2 kept 5.25 uA in the mirrors for the oscillator and moved the degeneration to wider mirrors and the PMOS side. A 4 us step of the `ladder_stb` stimulus (development run) showed A2 swinging 1.1 V peak to peak at 22 MHz, and `testmode` read 19.2 %. The full `ladder_stb` was not run.

Attempt 3 is the strongest degeneration that kept the 4 us step quiet. `ladder_stb`, `notch`, `noise`, `testmode` and `supply` were then run on it (signoff sim, tt).

## Why the first two failed

**A-node loops.** The loops A2, DIF2, A1, DIF1 and A2, DIF2, A3, DIF3 rang in every development run where an OTA lost more than about 20 degrees at 60 MHz (see ota_noise_levers.md for the phase of each lever). Degeneration lowers each mirror pole by about 1 + gm·R, because only the copies' gates are bootstrapped. The W=8 pair rang too, even without NMOS mirror degeneration (42 MHz, with W=6 cascodes and 20k PMOS degeneration), because its gates sit on the A nodes. A 250 fF, 25k damper on each A node stopped the ringing of attempt 2, but cost 1.7 dB at 8 MHz. 150 fF with 40k, 100 fF with 26.5k and 66 fF with 40k all still rang.

**Test-mode oscillator.** The oscillation on c2 reaches 90 to 125 mV, which is about 7 uA peak out of DIF2, or 3.5 uA on each fold side. With 3.5 uA in the mirrors (attempt 1) the copies clip. With 33k of degeneration (attempt 2) the fold diode drops 0.29 V at the 8.75 uA peak and the copies leave saturation. Either way the resonator OTAs compress on every peak, so the oscillator runs slow and hardly follows the trim. Without mirror degeneration the same cell ran 2.1 % below its notch (development run). 10k leaves the oscillator 1.57 % below the notch at tt.

## What is left

One output of attempt 3 has 40.0 pA²/Hz: pair 14.8, NMOS mirror devices 20.3, PMOS 2.8, resistors 2.1 (`ota_noise`, tt). The NMOS mirrors can only go further with more headroom under the cascodes (a higher vbnc from `ota_bias`, about 0.15 V at ss_cold for 33k) together with better damping of the A-node loops. The pair needs a lever that adds no capacitance to the A nodes. Both are outside this cell.
