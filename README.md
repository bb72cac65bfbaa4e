# SYLNA

SYLNA is a current-mode notch channel for the 2.0 MHz low-IF baseband of a sub-GHz SKY130 receiver. It takes the passive mixer's output current, removes a fixed spur at 2.0 MHz, and hands a voltage to the ADC's sampling capacitor. The notch is a sixth-order Chebyshev band-stop ladder (the third-order 0.1 dB low-pass prototype through the low-pass-to-band-stop transform) simulated by signal-flow graph with nine multiple-output OTAs and six grounded MIM capacitors. A constant-gm bias with a 4-bit trim sets the OTAs' gm, and a test mode turns the middle resonator into an oscillator whose period a counter returns as a code, so a tester can trim the notch at one temperature.

```
 mixer ──► input stage ──┬──► section 1 ◄────► resonator ◄────► section 3 ──► TIA ──► out ──► ADC sampler
 current   (regulated    └──►  INT1, RES1,       INT2, RES2,      INT3, RES3,   (Miller,          (bootstrapped
           common gate)        DIF1 (lossy)      DIF2 (lossless)  DIF3 (lossy)   res_high_po)      switch, MIM)
 bias: beta multiplier, start-up, vcm, PTAT/R ──► trim mirror trim[3:0] ──► tails of every OTA, input stage, TIA
 test_en ──► resonator closed as an oscillator (c2_test) ──► squarer ──► counter (clk32) ──► code[9:0], done
```

The trimmed response at tt is in `doc/plots/response_tt.png`. The design is described in `doc/datasheet.md`, its review in `doc/design_review.rst` and the failures met while designing in `doc/failures/`.

## Results

All figures are from the schematic (no layout is drawn yet), simulated by `signoff run signoff/sylna.toml` with junction areas and estimated wire loads. Where a row holds over several conditions, the worst value is given with the condition that made it. No figure comes from the model, which is not built yet.

| row | limit | tt, 27 C, 1.8 V | worst over corners | worst at | met |
|---|---|---|---|---|---|
| attenuation at 2.0 MHz after trim | >= 30 dB | 53.9 dB | 50.5 dB | tt, -40 C, 1.98 V | yes |
| attenuation, 12 mismatch samples | >= 30 dB | | 50.0 dB | tt, sample 11 | yes |
| notch frequency after trim | 1.76 to 2.24 MHz | 2.019 MHz | 1.785 to 2.268 MHz | ss_cold, -40 C, 1.62 V | no |
| gain at 0.5 MHz against 100 kHz | +-1 dB | -0.04 dB | -0.26 dB | ff_hot, 85 C, 1.62 V | yes |
| gain at 8 MHz against 100 kHz | +-1 dB | -0.78 dB | -1.25 dB | tt, 85 C, 1.62 V | no |
| THD, 3 uA peak at 700 kHz, sampled output | <= 1 % | 0.11 % | 0.43 % | ss_cold | yes |
| input-referred noise at 700 kHz, .noise | <= 15 pA/rtHz | 38.8 pA/rtHz | 38.8 pA/rtHz | tt | no |
| folded noise with the 32 MHz sampler (estimate from .noise) | none | 43.2 pA/rtHz | 45.0 pA/rtHz | ff_hot | |
| test-mode frequency against the notch | <= 3 % | 1.7 % | 15.2 % | ss_cold | no |
| test-mode amplitude at 20 us against final | <= 10 % | 2.0 % | 2.0 % | tt | yes |
| code against 16 counted periods | <= 1 count | 0.70 | 0.70 | tt | yes |
| supply current, test mode off | <= 1.1 mA | 0.79 mA | | tt only | yes |
| TIA phase margin into the sampler | >= 45 deg | 70.7 deg | 59.9 deg | ff_hot | yes |
| input stage phase margin with the mixer | >= 45 deg | 49.8 deg | 48.7 deg | ff_hot | yes |
| ladder ripple 20 to 25 us after a 1 uA step | <= 1 mV | 0.005 mV | 0.031 mV | ff_hot | yes |
| reference current after a supply ramp | >= 4 uA | 10.0 uA | 6.23 uA | ss_cold, 1 and 100 us ramps | yes |
| channel rejection, trimmed through the counter, at typical | >= 30 dB | 53.9 dB | | tt only | yes |
| channel rejection at every corner | >= 30 dB | 53.9 dB | 52.1 dB | ff_hot | yes |
| model against transistors | <= 3 % | not built | | | no |
| counter bench, reset test and flow | 0 | not built | | | no |
| stretch: attenuation at typical | >= 40 dB | 53.9 dB | | tt only | yes |
| stretch: notch spread over temperature | <= 6 % | 3.5 % | 19.8 % | ss_cold | no |

Every row that is not met stands in `signoff/pending` with its reason.

### CPU time per bench at tt

Each bench is one ngspice process on one thread. The trimmed benches include two or three test-mode reads of the whole channel. The times are the cpu_s figures of the sign-off run, except where a line names another run.

| bench | CPU at tt | runs in CI |
|---|---|---|
| notch | 58 s | 12 corner conditions, 12 mismatch samples, 12 more for the planted fault |
| thd | 191 s | 3 |
| noise | 52 s | 3 |
| testmode | 87 s | 3 |
| supply | 79 s | 1 |
| tempco | 59 s | 3 |
| channel (with the counter in d_cosim) | 900 s (1174 s at ss_cold) | 3 |
| ladder_stb | 712 s (signoff sim at tt, before the TIA's input capacitor) | 3 |
| tia_stb, input_stb, startup | a few seconds each | 3, 3, 6 |

The whole sign-off took 27.5 minutes on 8 cores (127 CPU minutes).

## Running it

The machine needs the SKY130 PDK under `PDK_ROOT`, xschem, ngspice 45 with its shared library, Icarus Verilog, and the sign-off command `signoff`, which is a tool this project needs and does not contain. Python 3 with numpy, scipy, matplotlib and pytest runs the measurement code (all served by PyPI as named). `.ci/run` installs what is missing.

```
make sim     # builds the netlists and the counter, runs the notch and channel benches at tt, writes doc/plots/response_tt.png
make test    # builds everything and runs the measurement code's tests (CI calls this)
```

Sign-off is `signoff run signoff/sylna.toml`, which CI runs whole after `make test`. Only a last line of SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN, and every row or part that is not met or not built stands in `signoff/pending` with its best figure and reason. `make review` runs the design-review benches (OTA saturation margins, OTA noise split, sampler at ss_cold).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics. `ota*`, `c2_test`, `tia`, `adc_sampler` and `squarer` are hand-drawn. `bias`, `trim` and `input_stage` are written by the scripts in `xschem/generator/`. |
| `netlist/` | hand-written SPICE of the sections, resonator, notch and channel |
| `rtl/` | the counter in SystemVerilog and its build for ngspice's d_cosim |
| `benches/` | ngspice decks, and `trimmed.py`, the driver of every bench that needs a trimmed part |
| `sylna/` | measurement code: spectra, trim search, noise, code check, the ngspice session and the trimmed benches |
| `tests/` | pytest tests, cases written here in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked rows and the pending list |
