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

Every figure below comes from one `bash .ci/run` on a clean clone of commit 264e190, whose `signoff run signoff/sylna.toml` and `signoff run signoff/resonator.toml` left their tables in `build/signoff/*/spec/table.md`. The middle resonator's core is simulated from its Magic extraction, and every other cell from its schematic with junction areas and estimated wire loads (signoff's tables call such a row "on the schematic"). The model's figures are the model bench's, built from block simulations at the same corner. Where a row holds over several conditions, the worst value is given with the condition that made it.

| row | limit | tt, 27 C, 1.8 V | worst | worst at | met |
|---|---|---|---|---|---|
| attenuation at 2.0 MHz after trim | >= 30 dB | 111.7 dB | 57.6 dB | ss_cold, 85 C, 1.98 V | yes |
| attenuation, 12 mismatch samples | >= 30 dB | | 56.0 dB | tt, sample 2 | yes |
| notch frequency after trim | 1.76 to 2.24 MHz | 1.996 MHz | 1.781 to 2.227 MHz | ss_cold 85 C 1.62 V, ss_cold -40 C 1.62 V | yes |
| notch frequency, 12 mismatch samples | 1.76 to 2.24 MHz | | 1.626 to 2.268 MHz | tt, samples 10 and 3 | no |
| gain at 0.5 MHz against 100 kHz, from the mixer | +-1 dB | 0.00 dB | -0.12 dB | ff_hot, 85 C, 1.62 V | yes |
| gain at 8 MHz against 100 kHz, from the mixer | +-1 dB | -0.76 dB | -1.47 dB | ss_cold, -40 C, 1.62 V | no |
| THD, 3 uA peak at 700 kHz, sampled output | <= 1 % | 0.15 % | 0.46 % | ss_cold | yes |
| input-referred noise at 700 kHz, .noise | <= 15 pA/rtHz | 31.0 pA/rtHz | 31.0 pA/rtHz | tt | no |
| test-mode frequency against the notch | <= 3 % | 2.42 % | 8.21 % | ss_cold | no |
| test-mode frequency, 12 mismatch samples | <= 3 % | | 19.1 % | tt, sample 10 | no |
| test-mode amplitude at 20 us against final | <= 10 % | 0.26 % | 0.70 % | ss_cold | yes |
| code against 16 counted periods | <= 1 count | 0.09 | 0.69 | ff_hot | yes |
| supply current, test mode off | <= 1.1 mA | 0.79 mA | | tt only | yes |
| TIA phase margin into the sampler, all 16 codes | >= 45 deg | | 64.8 deg | ss_cold | yes |
| input stage phase margin with the mixer, all 16 codes | >= 45 deg | | 47.5 deg | ff_hot | yes |
| ladder ripple 20 to 25 us after a 1 uA step, trimmed | <= 1 mV | | 0.080 mV | ss_cold | yes |
| ladder ripple 4.5 to 6.5 us after the step, 12 mismatch samples | <= 1 mV | | 0.52 mV | tt, sample 8 | yes |
| reference current after a supply ramp | >= 4 uA | | 6.23 uA | ss_cold, 1 us ramp | yes |
| channel rejection, trimmed through the counter, at typical | >= 30 dB | 76.3 dB | | tt only | yes |
| channel rejection at every corner | >= 30 dB | 76.3 dB | 68.9 dB | ss_cold | yes |
| model notch against the transistors' (model) | <= 3 % | 1.50 % | 1.50 % | tt (0.61 % at ss_cold, 1.05 % at ff_hot) | yes |
| counter bench failures, reset test unknowns | 0 | 0 and 0 | | no corner | yes |
| counter flow: setup and hold slack, slow and fast libraries, 5 % derate | >= 0 ns | | 22.54 and 0.198 ns | slow (setup), fast (hold) | yes |
| counter flow: violations after detailed routing | 0 | | 0 | | yes |
| drawn core: oscillation after a one-point trim (signoff/resonator.toml) | 1.76 to 2.24 MHz | | 1.693 MHz | ss_cold, 85 C, 1.98 V | no |
| stretch: attenuation at typical | >= 40 dB | 111.7 dB | | tt only | yes |
| stretch: notch spread over temperature | <= 6 % | | 11.8 % | ss_cold | no |

Every row that is not met stands in `signoff/pending` with its reason and the notes that record the attempts on it. The stretch row on the temperature spread is the exception. A stretch row gates nothing, and `signoff run` prints it as a note and refuses a pending row under which nothing fails, so it stands here and in doc/failures/ota_headroom_hot.md. All four planted faults are caught: INT1's +i2 sign fails the test-mode amplitude row (testmode), a dropped INT3 +out copy fails the 0.5 MHz passband row (notch), a counter that counts 15 periods fails the counter bench, and two C_C2 units left off their track fail LVS of the drawn core.

The model (`sylna/model/`, doc/model.md) trims itself through its own oscillator to the same code as the transistors at every corner (6, 14 and 2). It puts the resonator's zero at 1.972 MHz and both sections' zeros at 2.026 MHz at tt, so the channel's lower null (1.996 MHz) is the resonator's. The counter's checks and its flow are described in doc/counter.md.

### The drawn core

`resonator_core` (INT2 and DIF2 with their 13 output copies, C_L2 of 44 and C_C2 of 5 MIM units in a common-centroid array inside a ring of dummies) is drawn by `layout/resonator_core.tcl` and passes Magic's and KLayout's DRC and LVS with 128 devices and 16 ports. It takes 234 by 224 um and, in the same CI run, reads 52,341 um2 and 2,258 fF of extracted wiring capacitance. The run named in `layout/README.md` puts 22.7 fF of it on a2 and 211 fF on c2. The plot is `doc/plots/resonator_core.png`.

### CPU time per bench

Each bench run is one process on one thread (the channel bench starts its counted reads as child processes of its own). The times are the cpu_s figures of the same CI run, in which both configurations shared the 8 cores (a load average near 12). The model and channel runs took 1.1 to 1.35 times as long as in their development runs on a less loaded machine.

| bench | CPU of one run | runs in CI | CPU in all |
|---|---|---|---|
| notch | 72 s at tt, up to 170 s (a mismatch sample) | 12 at the corners, 1 at tt, 12 mismatch samples, and the int3_out_missing fault's 12 | 2,825 s, and 1,067 s for the fault |
| testmode | 122 s at tt, up to 308 s (a mismatch sample) | 3 at the corners, 12 mismatch samples, and the int1_sign fault's 3 | 2,755 s, and 479 s for the fault |
| channel | 842 s at tt, 960 s at ss_cold, 926 s at ff_hot | 3 | 2,728 s |
| ladder_mismatch | 300 s on average, 370 s at most | 12 | 3,601 s |
| ladder_stb | 674 to 739 s | 3 | 2,084 s |
| resonator (drawn core) | 195 s on average, 349 s at most | 12 | 2,339 s |
| thd | 254 to 345 s | 3 | 874 s |
| model | 125 s at tt, 161 s at ss_cold, 202 s at ff_hot | 3 | 488 s |
| noise | 89 to 144 s | 3 | 358 s |
| tempco | 81 to 140 s | 3 | 315 s |
| supply | 109 s | 1 | 109 s |
| flow (OpenROAD, 2 threads) | 181 s of CPU and 136 s of wall time in a development run | 1 | |
| logic, tia_stb, input_stb, startup | a few seconds each | 1, 3, 3, 6 | |

The channel bench now trims on the test-mode core (bias, trim, ota_bias, the resonator with its test cells and the squarer, `netlist/test_core.spice`) with the counter in d_cosim, then makes one counted read of the whole channel at the chosen trim and fails if the two codes part by more than 2 counts, and then records the two tones on the whole channel. At tt its 842 s split into 68 s of trim reads, 99 s for the whole channel's counted read and 675 s for the two-tone record. In 6 us development transients at tt the whole channel took 11,231 time points with clk32 into the sampler and the counter, 5,005 with it into the counter only, 5,878 into the sampler only and 670 with the clock still, so the clock's edges and not the tones set the record's cost. The record keeps its sampler, its tones, its 15 us settling, its 10 us window and its reltol.

The whole of `.ci/run` took 3,134 s (52 minutes) on 8 cores, with 20,250 s of user CPU. The sign-off of the channel's rows took 2,530 s of it and its three planted faults another 544 s after them, while the drawn core's configuration ran beside it. No run now takes more than 16 minutes of one core, so CI is no longer held by one long run but by the CPU of all of them together: about 20,000 s on 8 cores is 42 minutes at best. Between CI and its 30-minute aim stand the trim reads of every trimmed bench, which run on the whole channel so that a mismatch sample keeps its own devices from the trim to the measurement (67 of the 72 s of the notch run at tt, 164 of 170 s in its slowest mismatch sample), the ladder benches' 0.2 ns steps over their windows (5,685 s), and the model, flow and int3_out_missing runs that joined CI in this run (about 1,750 s). None of these can be shortened without dropping a point, a sample or a window. A second clean-clone run (commit af506fb) aimed int3_out_missing at the THD row instead, whose bench has three runs. Its fault phase took 633 s against 544 s and the whole run 57 minutes, because the faults run side by side and one thd run (up to 483 s of one core there) outlasts the notch bench's twelve, so the fault stays on the notch bench.

## Running it

The machine needs the SKY130 PDK under `PDK_ROOT`, xschem, ngspice 45 with its shared library, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, and the sign-off command `signoff`, which is a tool this project needs and does not contain. Python 3 with numpy, scipy, matplotlib and pytest runs the measurement code and the model (served by PyPI as named, and by Debian for the system's python3). `.ci/run` installs what is missing.

```
make sim     # builds the netlists, the counter and the core's GDS, runs the notch and channel benches at tt, plots build/sim/response_tt.png
make layout  # draws resonator_core with Magic into build/layout/ and writes doc/plots/resonator_core.png
make model   # the model at the three corners and its mismatch population, figures in build/model/ and doc/plots/model_mismatch.png
make test    # builds everything and runs the measurement code's tests (CI calls this)
```

Sign-off is `signoff run signoff/sylna.toml` for the channel and `signoff run signoff/resonator.toml` for the drawn core, which CI runs whole after `make test`. Only a last line of SIGNOFF PASS is signed off. Until then the runs end SIGNOFF OPEN, and every row or part that is not met or not built stands in `signoff/pending` with its best figure and reason. `make review` runs the design-review benches (OTA saturation margins at the trim ends, OTA noise split, the channel's noise budget, the trim sweep at ss_cold, sampler at ss_cold, the bias over temperature and supply). The crossing corners of `benches/crossings.toml` are run by hand (doc/crossings.md).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, hand-drawn except `trim`, which `xschem/generator/trim.py` writes because it is a regular array. `resonator_core` is the LVS source of the drawn core. |
| `layout/` | `resonator_core.tcl`, the Magic script that draws the core, and the script of its plot |
| `netlist/` | hand-written SPICE of the sections, resonator, notch and channel |
| `rtl/` | the counter in SystemVerilog and its build for ngspice's d_cosim; `rtl/tb/` holds its self-checking bench, reference model and reset test |
| `flow/` | the counter through the stock OpenROAD flow on sky130hd (`flow/run.sh`), its SDC and its slack report |
| `benches/` | ngspice decks, `trimmed.py`, the driver of every bench that needs a trimmed part, `model.py`, `logic.py`, the datasheet's plots and `crossings.toml` |
| `sylna/` | measurement code: spectra, trim search, noise, code check, the ngspice session and the trimmed benches; `sylna/model/` is the channel's model (doc/model.md) |
| `tests/` | pytest tests, cases written here in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked rows and the pending list |
