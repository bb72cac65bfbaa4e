# SYLNA

SYLNA is a current-mode notch channel for the 2.0 MHz low-IF baseband of a sub-GHz SKY130 receiver. It takes the passive mixer's output current, removes a fixed spur at 2.0 MHz, and hands a voltage to the ADC's sampling capacitor. The notch is a sixth-order Chebyshev band-stop ladder (the third-order 0.1 dB low-pass prototype through the low-pass-to-band-stop transform) simulated by signal-flow graph with nine multiple-output OTAs and six grounded MIM capacitors. A constant-gm bias with a 4-bit trim sets the OTAs' gm, and a test mode turns the middle resonator into an oscillator whose period a counter returns as a code, so a tester can trim the notch at one temperature.

```
 mixer ──► input stage ──┬──► section 1 ◄────► resonator ◄────► section 3 ──► TIA ──► out ──► ADC sampler
 current   (regulated    └──►  INT1, RES1,       INT2, RES2,      INT3, RES3,   (Miller,          (bootstrapped
           common gate)        DIF1 (lossy)      DIF2 (lossless)  DIF3 (lossy)   res_high_po)      switch, MIM)
 bias: beta multiplier, start-up, vcm, PTAT/R ──► trim mirror trim[3:0] ──► tails of every OTA, input stage, TIA
 test_en ──► resonator closed as an oscillator (c2_test) ──► squarer ──► counter (clk32) ──► code[9:0], done
```

The design is described in `doc/datasheet.md`, its review in `doc/design_review.rst` and the failures met while designing in `doc/failures/`.

## Results

RESULTS_TABLE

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
