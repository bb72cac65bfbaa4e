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
| tt | 6: 262, 5: 277 | 6: 263, 7: 250 | 6 | 1.9721 MHz | 2.0063 MHz | 1.70 % | 83 |
| ss_cold | 6: 335, 13: 272, 14: 268 | 6: 337, 13: 271, 14: 267 | 14 | 2.1541 MHz | 2.1397 MHz | 0.67 % | 117 |
| ff_hot | 6: 200, 2: 269, 3: 244 | 6: 200, 2: 270, 3: 243 | 2 | 1.9230 MHz | 1.9616 MHz | 1.97 % | 130 |

Runs: the model bench in the clean-clone CI run of commit 57eb2a5, with the predistorted section capacitors, the vcm-referred vbpc, the fold cascodes' own line and the cascode-gated copies. cpu_s includes the transistors' trim and notch. Before the predistortion (commit c93f579) the errors were 1.50, 0.61 and 1.05 %, and with the predistortion on the first bias lines 1.63, 0.69 and 1.92 % (development runs /tmp/zeros/model_*_p1, not kept).

## The three zeros

Each zero is one arm of the ladder, and its frequency follows from its own copies and capacitors as w² = (g_INT/g_DIF)·g_RES·g_own/(C_int·C_dif), where g_INT and g_DIF are the copies that carry the arm's current to the next section, g_RES is the RES OTA and g_own is the DIF copy onto its own capacitor. The bench prints that estimate beside the zeros of the whole response, which are found in the s-plane and named by the loop whose capacitors move them. The notch bench prints the channel's own nulls (`null1_mhz`, `null1_db` and so on, deepest first, each depth against the 100 kHz gain).

With the section capacitors drawn from the ideal values less an estimate of their parasitics, the sections' zeros sat 2.7 % above the resonator's at tt, and the channel showed two nulls. The section capacitors are now predistorted from the model's zeros (below), and the three zeros meet at tt:

| tt, 27 C, 1.8 V, trim 6 | section 1 | resonator | section 3 | nulls of the channel |
|---|---|---|---|---|
| model, capacitors of commit 812dc79 | 2.0269 MHz | 1.9720 MHz | 2.0256 MHz | 1.9963 MHz (112.0 dB), 2.0426 MHz (106.2 dB) |
| model, predistorted | 1.9720 MHz | 1.9720 MHz | 1.9719 MHz | 2.0046 MHz (110.2 dB) |
| channel, one section detuned by ±6 %, capacitors of commit 812dc79 | 2.0358 MHz | 1.9789 MHz | 2.0298 MHz | |
| channel, one section detuned by ±6 %, predistorted | 1.9791 MHz | 1.9820 MHz | 1.9757 MHz | |
| channel, one section detuned by ±10 %, predistorted | 1.9787 MHz | 1.9824 MHz | 1.9750 MHz | |

Runs: `signoff sim signoff/sylna.toml model --corner tt` (/tmp/zeros/model_tt_base and /tmp/zeros/model_tt_p1) and `signoff sim signoff/sylna.toml notch --corner tt --at temp=27 --at vdd=1.8` (/tmp/zeros/notch_tt_base and /tmp/zeros/notch_tt_p1). Once the zeros meet, the channel shows one null, so its nulls can't say where each zero is. The detuned rows are therefore hand runs of the notch bench's own deck (ngspice in /tmp/zeros/split, trim 6) with section 1's two capacitors scaled up and section 3's scaled down by the same factor, which parts the three nulls. Each section's zero is its null times the factor (a zero goes as 1/C when both capacitors of its arm scale together), and the resonator's is the null between them. The ±6 % and ±10 % runs agree within 0.04 %, and the baseline's split (2.9 and 2.6 %) matches the model's (2.8 and 2.7 %), so the three zeros now lie within 0.4 % of each other in the channel as well.

Note that the merged null sits 1.2 % above the zeros. The resonator's zero lies about 2 % off the axis, and where three zeros meet, the rest of the response tilts the minimum. The deepest point at tt moved from 1.996 to 2.005 MHz, and the test-mode oscillator (1.947 MHz) now sits 2.86 % below it, where it sat 2.42 % below (testmode, /tmp/zeros/testmode_tt). The characterised offset in `sylna/trim.py` (−2.4 %) is left as it is until the bias lines settle.

The channel's input noise at 700 kHz rose from 30.96 to 31.42 pA/rtHz (noise bench at tt, /tmp/zeros/noise_tt_base on the capacitors of commit 812dc79 and /tmp/zeros/noise_tt). The signal gain at 700 kHz is unchanged (+0.086 dB against 100 kHz in both), and the model's share of every OTA rises by 3 to 6 %, so the change is in the noise gain from the OTAs to out.

Away from tt the zeros drift apart again, because the drawn core and the schematic sections do not track over temperature and supply:

| corner | section 1 | resonator | section 3 | model notch | channel notch | f_error_pct |
|---|---|---|---|---|---|---|
| tt | 1.9720 MHz | 1.9720 MHz | 1.9719 MHz | 1.9719 MHz | 2.0045 MHz | 1.63 % |
| ss_cold, −40 C, 1.62 V | 2.1551 MHz | 2.1260 MHz | 2.1544 MHz | 2.1546 MHz | 2.1695 MHz | 0.69 % |
| ff_hot, 85 C, 1.98 V | 1.9229 MHz | 1.9206 MHz | 1.9228 MHz | 1.9229 MHz | 1.9605 MHz | 1.92 % |

Runs: /tmp/zeros/model_tt_p1, /tmp/zeros/model_ss_p1 and /tmp/zeros/model_ff_p1 (`signoff sim signoff/sylna.toml model --corner CORNER`).

### Predistorting the section capacitors

Each section's zero is set on the resonator's, because the trim reads the resonator. The resonator's capacitors are the drawn core's unit counts and stay as they are. The steps, which must be repeated whenever the OTAs, their bias or the core's extraction change, are:

1. Run the model bench at tt. It writes `model_parameters.json` into its run folder.
2. Run `python3 -m sylna.model.predistort RUN/spec/model/tt/model_parameters.json`, which prints the new widths of xcc1, xcl1, xcc3 and xcl3.
3. Put those widths into `netlist/section.spice`, run the model bench again and check that its three zeros agree within 0.1 %, then run the notch bench at tt.

The tool works on the model's node capacitances. For each section node it takes the whole capacitance (the MIM, the OTA inputs, the output copies and any wiring) and its parasitic, which is the whole less the MIM. Each arm's zero goes as 1/sqrt(C_i·C_c) of its two whole node capacitances, so the product of the two is multiplied by (f_section/f_resonator)², with both zeros taken from the s-plane, and the product is split in the prototype's ratio C_C/C_L = 20.5/3.09. Each drawn value is the new whole capacitance less its parasitic. The zeros pull on each other a little, so the step is repeated on the model until it settles (twice was enough). The width follows from the MIM that the block bench simulated at the old width, scaled as (W + 0.15)², on a 0.01 um grid. The tool refuses parameters whose MIM values don't match the widths in the netlist, since the scaling would then start from the wrong size.

An example at tt (model_tt_base): section 1's zero was 2.0269 MHz against the resonator's 1.9720 MHz, so the product of its node capacitances rose by (2.0269/1.9720)² = 1.0565. The whole capacitances of i1 and c1 were 12.509 and 1.898 pF with parasitics of 23.9 and 17.5 fF. Split in the prototype's ratio they became 12.901 and 1.945 pF, and the drawn values 12.877 and 1.927 pF, so xcc1 went from W = 78.81 to 80.04 um and xcl1 from 30.51 to 30.89 um. Section 3 came out at 80.02 and 30.88 um.

The widths were kept when the OTA's bias lines and gated copies changed afterwards, because the model bench in the CI run of commit 57eb2a5 still puts the three zeros within 0.13 % of each other at tt (1.9721, 1.9746 and 1.9720 MHz) and within 0.04 % at ss_cold and ff_hot.

## Other figures

The same run prints each OTA's share of the input noise at 700 kHz (`noise_<ota>_pa2`), the change in the 8 MHz gain, the notch and the attenuation for 1 degree more excess phase in each OTA at 2 and at 8 MHz (`phase_<ota>_<f>_<figure>`), the A2 loops' Q with DIF2's +A2 copy 10 % weaker and stronger than RES2 (`a2_q_minus10`, `a2_q_plus10`), and the notch at −40, 27 and 85 C at the trimmed code (`drift_pct`).

The figures below come from the same three runs as the table under Trim and agreement.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ladder noise at 700 kHz | 25.1 pA/rtHz | 17.9 pA/rtHz | 25.0 pA/rtHz |
| largest noise shares (pA²/Hz) | INT2 156, INT3 154, DIF3 106, INT1 93 | INT2 84, INT3 76, INT1 53, DIF3 51 | INT2 153, INT3 153, DIF3 104, INT1 91 |
| A2 loops' Q (−10 %, +10 %) | 1.81, 1.82 | 0.86, 0.87 | 2.32, 2.31 |
| notch at −40, 27, 85 C | 2.049, 1.972, 1.880 MHz | 2.155, 1.975, 1.794 MHz | 1.966, 1.961, 1.923 MHz |
| gain at 8 MHz against 100 kHz, at the corner | −0.27 dB | −0.93 dB | −0.01 dB |

At tt the channel's notch bench reads −0.73 dB at 8 MHz (/tmp/zeros/notch_tt_p1), so about 0.45 dB of the channel's loss is not in the model. The sampler's load on the TIA and the input stage's load on i1 and A1 are not modelled. The noise covers the ladder's OTAs only. An OTA's shared noise is taken as fully correlated between its copies and each copy adds its own, so the model reads below the channel's .noise (31.0 pA/rtHz at tt with the input stage, TIA and bias).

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
