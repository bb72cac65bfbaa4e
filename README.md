# SYLNA

SYLNA is a current-mode notch channel for the 2.0 MHz low-IF baseband of a sub-GHz SKY130 receiver. It takes the passive mixer's output current, removes a fixed spur at 2.0 MHz, and hands a voltage to the ADC's sampling capacitor. The notch is a sixth-order Chebyshev band-stop ladder (the third-order 0.1 dB low-pass prototype through the low-pass-to-band-stop transform) simulated by signal-flow graph with nine multiple-output OTAs and six grounded MIM capacitors. A constant-gm bias with a 4-bit trim sets the OTAs' gm, and a test mode turns the middle resonator into an oscillator whose period a counter returns as a code, so a tester can trim the notch at one temperature.

```
 mixer ──► input stage ──┬──► section 1 ◄────► resonator ◄────► section 3 ──► TIA ──► out ──► ADC sampler
 current   (regulated    └──►  INT1, RES1,       INT2, RES2,      INT3, RES3,   (Miller,          (bootstrapped
           common gate)        DIF1 (lossy)      DIF2 (lossless)  DIF3 (lossy)   res_high_po)      switch, MIM)
 bias: beta multiplier, start-up, vcm, PTAT/R ──► trim mirror trim[3:0] ──► tails of every OTA; I_ref ──► input stage, TIA
 test_en ──► resonator closed as an oscillator (c2_test) ──► squarer ──► counter (clk32) ──► code[9:0], done
```

The trimmed response at the three corners, from the notch bench of the CI run named under Results, is in `doc/plots/response_corners.png`, and the drawn core in `doc/plots/resonator_core.png`. The datasheet lists the other plots with their runs. The design is described in `doc/datasheet.md`, its review in `doc/design_review.rst` and the failures met while designing in `doc/failures/`.

## Results

Every figure below comes from one `bash .ci/run` on a clean clone of commit 57eb2a5, whose `signoff run signoff/sylna.toml` and `signoff run signoff/resonator.toml` left their tables in `build/signoff/*/spec/table.md`. The middle resonator's core is simulated from its Magic extraction, and every other cell from its schematic with junction areas and estimated wire loads (signoff's tables call such a row "on the schematic"). The model's figures are the model bench's, built from block simulations at the same corner. Where a row holds over several conditions, the worst value is given with the condition that made it.

| row | limit | tt, 27 C, 1.8 V | worst | worst at | met |
|---|---|---|---|---|---|
| attenuation at 2.0 MHz after trim | >= 30 dB | 110.1 dB | 53.8 dB | ss_cold, 85 C, 1.98 V | yes |
| attenuation, 12 mismatch samples | >= 30 dB | | 59.8 dB | tt, sample 7 | yes |
| notch frequency after trim | 1.76 to 2.24 MHz | 2.006 MHz | 1.762 to 2.218 MHz | ss_cold 85 C 1.98 V, ss_cold -40 C 1.98 V | yes |
| notch frequency, 12 mismatch samples | 1.76 to 2.24 MHz | | 1.752 to 2.282 MHz | tt, samples 12 and 9 | no |
| gain at 0.5 MHz against 100 kHz, from the mixer | +-1 dB | 0.00 dB | +0.06 dB | ss_cold, 85 C, 1.62 V | yes |
| gain at 8 MHz against 100 kHz, from the mixer | +-1 dB | -0.74 dB | -0.81 dB | tt, 85 C, 1.98 V | yes |
| THD, 3 uA peak at 700 kHz, sampled output | <= 1 % | 0.13 % | 0.44 % | ss_cold | yes |
| input-referred noise at 700 kHz, .noise | <= 15 pA/rtHz | 31.4 pA/rtHz | 31.4 pA/rtHz | tt | no |
| test-mode frequency against the notch, trimmed part | <= 3 % | 2.79 % | 2.79 % | tt (0.15 % at ss_cold, 2.36 % at ff_hot) | yes |
| test-mode frequency, 12 mismatch samples | <= 3 % | | not measured, 13.8 % over eleven | tt, sample 8 too slow to start | no |
| test-mode amplitude at 20 us against final | <= 10 % | 0.26 % | 0.32 % | ss_cold | yes |
| code against 16 counted periods | <= 1 count | 0.48 | 0.59 | ff_hot | yes |
| supply current, test mode off | <= 1.1 mA | 0.82 mA | | tt only | yes |
| TIA phase margin into the sampler, all 16 codes | >= 45 deg | | 64.8 deg | ss_cold | yes |
| input stage phase margin with the mixer, all 16 codes | >= 45 deg | | 47.5 deg | ff_hot | yes |
| ladder ripple 20 to 25 us after a 1 uA step, trimmed | <= 1 mV | | 0.080 mV | ss_cold | yes |
| ladder ripple 4.5 to 6.5 us after the step, 12 mismatch samples | <= 1 mV | | 0.56 mV | tt, sample 8 | yes |
| reference current after a supply ramp | >= 4 uA | | 6.23 uA | ss_cold, 1 us ramp | yes |
| channel rejection, trimmed through the counter, at typical | >= 30 dB | 75.0 dB | | tt only | yes |
| channel rejection at every corner | >= 30 dB | 75.0 dB | 63.1 dB | ff_hot | yes |
| model notch against the transistors' (model) | <= 3 % | 1.70 % | 1.97 % | ff_hot (0.67 % at ss_cold) | yes |
| counter bench failures, reset test unknowns | 0 | 0 and 0 | | no corner | yes |
| counter flow: setup and hold slack, slow and fast libraries, 5 % derate | >= 0 ns | | 22.54 and 0.198 ns | slow (setup), fast (hold) | yes |
| counter flow: violations after detailed routing | 0 | | 0 | | yes |
| drawn core: oscillation after a one-point trim (signoff/resonator.toml) | 1.76 to 2.24 MHz | | 1.696 MHz | ss_cold, 85 C, 1.98 V (also 1.733 and 1.736 MHz at ss_cold and ff_hot, 85 C, 1.62 V) | no |
| stretch: attenuation at typical | >= 40 dB | 110.1 dB | | tt only | yes |
| stretch: notch spread over temperature | <= 6 % | | 10.5 % | ss_cold | no |

Every row that is not met stands in `signoff/pending` with its reason and the notes that record the attempts on it. The stretch row on the temperature spread is the exception. A stretch row gates nothing, and `signoff run` prints it as a note and refuses a pending row under which nothing fails, so it stands here and in doc/failures/ota_headroom_hot.md. The pending list also holds the OTA's own budget items that are not met yet: its saturation margins at ss and 85 C and at 1.98 V, the test-mode swing at 85 C and DIF2's fold-side peak (doc/ota_budget.md). It holds the trimmed channel's two misses on slow devices with low passives as well (doc/crossings.md). All four planted faults are caught: INT1's +i2 sign fails the test-mode amplitude row (testmode), a dropped INT3 +out copy fails the 0.5 MHz passband row (notch), a counter that counts 15 periods fails the counter bench, and two C_C2 units left off their track fail LVS of the drawn core.

The OTAs' output cascodes take a vbpc referred to vcm, and their fold cascodes a line of their own, vbpf (doc/failures/ota_headroom_hot.md). The gated copies of the drawn core are switched on their cascode gates instead of their mirror gates, which brought the test-mode oscillator at ss_cold from 8.2 % below the notch (CI run of commit 264e190) to 0.15 % (this run), both on the extracted core (doc/failures/gated_copy_gate_pass.md). The section capacitors are predistorted from the model's zeros, so the model bench of this run puts the three zeros at tt at 1.9721, 1.9746 and 1.9720 MHz, and the extracted channel's notch bench finds one null there (doc/model.md). The model trims itself through its own oscillator to the same code as the transistors at every corner (6, 14 and 2). doc/ota_budget.md holds the OTA's margins by role, its zeros and its trim, and the counter's checks and its flow are described in doc/counter.md.

### The drawn core

`resonator_core` (INT2 and DIF2 with their 13 output copies, C_L2 of 44 and C_C2 of 5 MIM units in a common-centroid array inside a ring of dummies) is drawn by `layout/resonator_core.tcl` and passes Magic's and KLayout's DRC and LVS with 145 devices in netgen's count and 17 ports. It takes 243 by 227 um and, in the same CI run, reads 55,118 um2 and 2,322 fF of extracted wiring capacitance. Against the core of commit 264e190 it gained the fold cascodes' own vbpf track and the gated copies' cascode-gate switches. The plot is `doc/plots/resonator_core.png`.

### CPU time per bench

Each bench run is one process on one thread (the channel bench starts its counted reads as child processes of its own). The times are the cpu_s figures of the final clean-clone CI run, of commit 3060be8, whose sign-off tables match those of 57eb2a5 figure for figure. Both configurations shared the 8 cores.

| bench | CPU of one run | runs in CI | CPU in all |
|---|---|---|---|
| notch | 53 s at tt, up to 109 s | 12 at the corners, 1 at tt, 12 mismatch samples, and the int3_out_missing fault's 12 | 2,002 s, and 1,069 s for the fault |
| testmode | 100 s at tt, 138 s at ss_cold, 143 s at ff_hot, up to 164 s | 3 at the corners, 12 mismatch samples (11 finished), and the int1_sign fault's 3 | 1,702 s, and 466 s for the fault |
| channel | 653 s at tt, 623 s at ss_cold, 712 s at ff_hot | 3 | 1,988 s |
| ladder_mismatch | 204 s on average, 248 s at most | 12 | 2,445 s |
| ladder_stb | 500 to 551 s | 3 | 1,579 s |
| resonator (drawn core) | 132 s on average, 238 s at most | 12 | 1,585 s |
| thd | 208 to 282 s | 3 | 740 s |
| model | 109 s at tt, 132 s at ss_cold, 158 s at ff_hot | 3 | 399 s |
| noise | 71 to 104 s | 3 | 274 s |
| tempco | 64 to 96 s | 3 | 234 s |
| supply | 106 s | 1 | 106 s |
| flow (OpenROAD, 2 threads) | 181 s of CPU and 136 s of wall time in a development run | 1 | |
| logic, tia_stb, input_stb, startup | a few seconds each | 1, 3, 3, 6 | |

This run of `.ci/run` took 2,361 s (39 minutes) on 8 cores, with 14,949 s of user CPU. The sign-off of the channel's rows took 1,759 s of it and its three planted faults another 554 s after them, while the drawn core's configuration ran beside it (541 s for its rows). The run of 57eb2a5 took 2,041 s with 13,355 s of user CPU, and the previous clean-clone run on this machine (commit 264e190) 3,134 s with 20,250 s, for the same benches, points and samples. The earlier run shared the machine with other work (a load average near 12), so most of that difference is load, not design. No run takes more than 12 minutes of one core, so CI is bound by the CPU of all its runs together: about 15,000 s on 8 cores is 31 minutes at best, and the trim reads on the whole channel, the ladder benches' 0.2 ns steps and the twelve drawn-core points hold most of it.
