# SYLNA model

The model is the notch ladder written as its signal-flow graph in Python (`sylna/model/`). Each of the nine OTAs has one transconductance per output copy, with a pole and a delay for its excess phase, and each node carries its capacitors, its parasitics and the output admittance of every copy that lands on it. The A nodes carry their dampers. The nodal equations Y·V = I are solved at each frequency, with the input stage's two copies of the mixer current into i1 and A1 and the output taken as the sum of INT3's and DIF3's copies into the TIA's virtual ground. The response is taken from the mixer's Norton current (20 kOhm and 2 pF), as the notch bench takes it, through the input stage's and TIA's measured transfer functions. With ideal OTAs at 63 uS and the ladder's capacitor values the model gives the 0.1 dB Chebyshev band-stop with its notch and zeros at the analytic 2.0 MHz, which `tests/test_model.py` checks.

## Where the parameters come from

The model bench (`benches/model.py`, signoff bench `model`) simulates the blocks at its own corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in one ngspice session, and takes every parameter from those runs.

| parameter | block simulation |
|---|---|
| gm, pole and delay of each copy | AC of one OTA per role (INT1, RES, DIF1, INT3, DIF3) with its own copies, each into an ammeter at VCM; INT2 and DIF2 from the drawn core itself, driven at i2, A2 and c2 |
| output admittance of a copy | plain, gated-on and gated-off copies driven at their outputs |
| input capacitance | each OTA's positive input and one negative input |
| node capacitance | one MIM of each size at the corner, the core's unit counted in its extraction, the extraction's wiring capacitance by node |
| A-node damper | its 16 kOhm res_high_po and 66 fF MIM driven together |
| c2's own load | the test cell and the squarer, in the mode of the run |
| copy count | the `ota_output` instances of `netlist/section.spice` and `netlist/resonator.spice` |
| input stage and TIA | AC of each on its own trim-mirror output: the two output copies and the input impedance per ampere in, and the TIA's transimpedance, kept from 50 kHz to 30 MHz |
| noise | each role's copy at 700 kHz, and a copy alone with noiseless gates |
| tail and bias | the bias cell, the trim mirror and ota_bias at each code, at 27 C and 1.8 V for the trim and at −40, 27 and 85 C at the corner's supply |

Parameters are kept as JSON (`model_parameters.json` in each run folder) and checked on every load. A missing, garbled or out-of-range parameter fails with its path, for example `parameter otas.dif2.copies[2].gm is missing`.

The copies of INT2 and DIF2 come from the extraction because the drawn core differs from its schematic in a way LVS does not see: each input device is drawn as two fingers of W=1, and the mirror gates carry their wiring. With the schematic cell in their place the model's oscillator ran 2.3 % fast at tt and 4.7 % fast at ss (doc/failures/model_agreement.md).

## Trim and agreement

The model trims itself as the datasheet trims a part. Its test-mode loop (INT2's and DIF2's gated copies on C_L2 and C_C2) is solved for the frequency at which the conductance the amplitude loop adds at c2 balances it, the counter's code is 16 periods of clk32, and `sylna.trim.TrimSearch` runs with the channel's target (256 corrected by −2.4 %) and exponent (0.4). The bench then reads the notch at the corner's temperature and supply and compares it with the transistors' trimmed notch from `TrimmedChannel` in the same run.

| corner | channel reads (trim: code) | model reads | trim | model notch | channel notch | f_error_pct | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 6: 263, 7: 250 | 6: 263, 7: 251 | 6 | 2.0263 MHz | 1.9963 MHz | 1.50 % | 105 |
| ss_cold | 6: 335, 13: 273, 14: 267 | 6: 337, 13: 272, 14: 267 | 14 | 2.2136 MHz | 2.2273 MHz | 0.61 % | 127 |
| ff_hot | 6: 200, 2: 269, 3: 244 | 6: 200, 2: 271, 3: 244 | 2 | 1.9760 MHz | 1.9554 MHz | 1.05 % | 167 |

Run: `signoff sim signoff/sylna.toml model --corner tt,ss_cold,ff_hot`, build/sim/model (commit c93f579). cpu_s includes the transistors' trim and notch, about 80 s of each.

## The three zeros

Each zero is one arm of the ladder, and its frequency follows from its own copies and capacitors as w² = (g_INT/g_DIF)·g_RES·g_own/(C_int·C_dif), where g_INT and g_DIF are the copies that carry the arm's current to the next section, g_RES is the RES OTA and g_own is the DIF copy onto its own capacitor. The bench prints that estimate beside the zeros of the whole response, which are found in the s-plane and named by the loop whose capacitors move them.

| corner | section 1 | resonator | section 3 | nulls of the model's response | test-mode oscillation |
|---|---|---|---|---|---|
| tt | 2.0269 MHz | 1.9719 MHz | 2.0256 MHz | 2.0263 MHz | 1.9466 MHz |
| ss_cold, −40 C, 1.62 V | 2.2151 MHz | 2.1265 MHz | 2.2130 MHz | 2.2136 MHz | 2.1218 MHz |
| ff_hot, 85 C, 1.98 V | 1.9766 MHz | 1.9206 MHz | 1.9753 MHz | 1.9760 MHz | 1.8944 MHz |

At tt the channel shows nulls at 1.996 and 2.043 MHz with its oscillator at 1.948 MHz. The model puts the resonator's zero lowest and both sections' zeros together above it, so the lower null is the resonator's and the upper one is the two sections'. The model places both about 1 % low, and its deepest point is the sections' pair where the channel's is the resonator's.

## Other figures

The same run prints each OTA's share of the input noise at 700 kHz (`noise_<ota>_pa2`), the change in the 8 MHz gain, the notch and the attenuation for 1 degree more excess phase in each OTA at 2 and at 8 MHz (`phase_<ota>_<f>_<figure>`), the A2 loops' Q with DIF2's +A2 copy 10 % weaker and stronger than RES2 (`a2_q_minus10`, `a2_q_plus10`), and the notch at −40, 27 and 85 C at the trimmed code (`drift_pct`).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ladder noise at 700 kHz | 24.6 pA/rtHz | 17.7 pA/rtHz | 24.5 pA/rtHz |
| largest noise shares (pA²/Hz) | INT2 150, INT3 147, DIF3 103, INT1 88 | INT2 82, INT3 73, INT1 51, DIF3 50 | INT2 148, INT3 145, DIF3 100, INT1 86 |
| A2 loops' Q (−10 %, +10 %) | 1.81, 1.82 | 0.86, 0.88 | 2.32, 2.31 |
| notch at −40, 27, 85 C | 2.106, 2.026, 1.932 MHz | 2.214, 2.030, 1.844 MHz | 2.019, 2.016, 1.976 MHz |
| gain at 8 MHz against 100 kHz, at the corner | −0.31 dB | −0.99 dB | −0.04 dB |

At tt the channel's notch bench reads −0.76 dB at 8 MHz (build/sim/notch_tt_nominal), so about 0.45 dB of the channel's loss is not in the model. The sampler's load on the TIA and the input stage's load on i1 and A1 are not modelled. The noise covers the ladder's OTAs only. An OTA's shared noise is taken as fully correlated between its copies and each copy adds its own, so the model reads below the channel's .noise (31.0 pA/rtHz at tt with the input stage, TIA and bias).

`make model` runs the bench at the three corners and the population bench `model_population` at tt, and writes the figures to build/model/ and the histogram to doc/plots/model_mismatch.png. The population draws 10,000 parts from the copy gm errors of 12 fixed-seed kit mismatch samples of the blocks (an error shared by each OTA's copies and one of each copy's own), trims each part through its own oscillator and reads its notch, attenuation and zeros.

| population figure (build/sim/model_population, commit 1885a32) | value |
|---|---|
| copy gm error shared by an OTA's copies, one sigma | 2.64 % |
| each copy's own gm error, one sigma | 2.30 % |
| zero sigma from these, per arm | 2.96 % |
| trimmed notch within 1.76 to 2.24 MHz | 93.0 % of parts |
| attenuation at 2.0 MHz of 30 dB or more | 100 % of parts (46.6 dB at worst) |
| trimmed notch, one sigma and range | 6.0 %, 1.566 to 2.625 MHz |
| zeros' sigma after trim (section 1, resonator, section 3) | 3.9 %, 3.5 %, 3.9 % |
| each section's zero against the resonator's, one sigma | 4.3 % |

The population's mismatch comes from the schematic cells of the roles. The drawn core's finger devices are smaller and were not sampled apart, so the spread is a lower bound; the channel's 12 trimmed samples spread over 1.63 to 2.27 MHz.
