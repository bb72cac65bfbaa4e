# SYLNA datasheet

SYLNA is one baseband channel of a sub-GHz SKY130 low-IF receiver. It takes the passive mixer's output current, removes a fixed spur at 2.0 MHz (a reference-clock harmonic, say) with a sixth-order current-mode band-stop ladder, and drives the ADC's sampling capacitor through a TIA. The ladder is the third-order 0.1 dB Chebyshev low-pass prototype taken through the low-pass-to-band-stop transform (notch at 2.0 MHz, ripple bandwidth 5.0 MHz) and simulated by signal-flow graph with nine folded OTAs and six grounded MIM capacitors. Every OTA output is a cascoded +1 or -1 copy, so the nine OTAs share two cells (`ota` and `ota_output`) and differ only in their outputs.

A constant-gm bias sets every OTA's gm, so the notch follows 1/(R C) of the kit's res_high_po and MIM. A 4-bit trim on the OTA tails centres it, and a test mode turns the middle resonator into an oscillator whose period the counter returns as a code. The part is trimmed once, at 27 C and 1.8 V, through that code.

The middle resonator's core (INT2, DIF2, their copies, C_L2 and C_C2) is drawn, and every channel figure below simulates its Magic extraction. The other cells are simulated from their schematics with junction areas and estimated wire loads.

## Operating conditions

| item | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| process corners | tt (27 C, 1.8 V), ss_cold (ss devices, -40 C, 1.62 V, res and cap high), ff_hot (ff devices, 85 C, 1.98 V, res and cap low); every row that names a temperature and supply range is run at both ends of each at each corner |
| mixer source | Norton current with 20 kOhm and 2 pF in parallel |
| coupling into iin | 10 nF, a high-pass corner near 0.8 kHz with the mixer's 20 kOhm |
| clocks and test_en | through 50 Ohm with 1 ns edges |
| ADC load | the 0.5 pF sampler on out, clocked from clk32 |

Every gain, attenuation and input-referred noise figure is taken from the mixer's Norton current, as the receiver sees it, and not from the current that reaches iin. The coupling corner lies far below the 100 kHz reference, so it leaves the passband alone. The THD figure is for a tone of 3 uA peak at iin.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | in | mixer current, AC-coupled, the input stage holds its own DC level |
| out | out | TIA output, vcm +-0.3 V for a 3 uA peak input (99.7 dB re 1 V/A at 100 kHz from the mixer's current, notch bench at tt in the CI run of commit 57eb2a5, extracted core) |
| hold | out | the ADC sampler's 0.5 pF held node |
| clk32 | in | 32 MHz clock of the sampler (tracks while high) and of the counter |
| rst_n | in | counter reset, active low |
| trim3..trim0 | in | static trim code, changed only while test_en is low |
| test_en | in | high turns the resonator into an oscillator and powers the squarer |
| clk_osc | out | squarer output to the counter |
| code[9:0], done | out | counter (`rtl/counter.sv`): 16 oscillation periods in clk32 cycles |

## Blocks

| block | cell | what it does |
|---|---|---|
| bias | `bias` | constant-gm beta multiplier (res_high_po, K=4, W=4 L=4 replica of the pair's W/L), start-up, vcm from a replica Vgs multiplied by 1.46, a PTAT/R current for the test cells |
| trim | `trim` | binary-weighted mirror, tail = Iu (2.5 + code), Iu = 2 I_ref/17, the input stage's and TIA's tails switched off in test mode |
| OTA bias lines | `ota_bias` | vbn and vbp, vbpc for the output cascodes 0.23 V above vcm (a follower on vcm, a Vgs multiplier and a replica of the output cascode), vbpf for the fold cascodes from a long diode under vdd, vbnc, and gated copies of vbn and vbp for sections 1 and 3 |
| OTA | `ota`, `ota_output`, `ota_output_gated` | NMOS pair W=2 L=2 at 10.5 uA a side, PMOS fold sources, cascoded fold diodes and cross branches, cascoded copies, 5 kOhm res_high_po under every NMOS mirror device against flicker noise. The gated copies are switched on their cascode gates, with their mirror gates on gp and gn directly |
| test cells | `c2_test` | gated res_high_po loss G_T = 15 uS, a weak-inversion negative-gm pair on c2, and an amplitude loop that steers part of the pair's tail |
| input stage | `input_stage` | regulated common gate, two matched copies into i1 and A1 |
| TIA | `tia` | two-stage Miller, R_F = 200 kOhm res_high_po |
| ADC sampler | `adc_sampler` | bootstrapped NMOS switch into 0.5 pF MIM |
| squarer | `squarer` | comparator against vcm, with 8.7 to 10.6 mV of hysteresis over the corners (slow-ramp development runs, schematic) |
| counter | `rtl/counter.sv` | two-flop synchronisers, 640-cycle settling wait, 16-period count with a 1023-cycle timeout |
| ladder | `netlist/section.spice`, `resonator.spice`, `notch.spice`, `channel.spice` | the signal-flow graph, its capacitors, the A-node dampers, and a 100 kOhm, 20 pF filter for each end section on VCM and on the tail line vbn_s |

## Test mode

With test_en high the tails of sections 1 and 3, the input stage and the TIA are off. DIF2's outputs to c2 and A2 are parked and two test outputs, INT2 to c2 and DIF2 to i2, close C_L2 and C_C2 into a two-integrator loop at the resonator's frequency. The loss G_T and the negative-gm pair set the growth. The pair's tail is half of iptat plus a steered part of up to 1.9 iptat, and a detector on c2 with a 2 pF integrator steers that part so that the amplitude settles inside the OTAs' linear range. A fixed tail let the swing grow to 142 mV at ff, -40 C and 1.98 V, which pulled the oscillator 13 % low (development decks on the schematic cells, doc/failures/test_amplitude_pulling.md). A 0.5 MOhm zero under the integrator keeps the loop from ringing at ss_cold. In normal mode the integrator is preset, so every start begins with most of the steered current in the pair. The G_T divider sits near 1.15 V rather than at the rest point of the loop, so the rise of test_en releases c2 from a defined offset.

The squarer turns c2 into clk_osc. The counter waits 640 clk32 cycles (20 us) after each rise of test_en, then counts clk32 cycles from the first synchronised clk_osc edge to the 17th, which gives 256 at 2.0 MHz. If 1023 cycles of the window pass first, the code is 1023 with done, so a dead or stuck oscillator never reads as a fast part. test_en low clears done, and a new read needs a new rise of test_en.

| code | oscillator |
|---|---|
| 229 | 2.24 MHz |
| 256 | 2.00 MHz |
| 291 | 1.76 MHz |
| 1023 | dead, stuck or below 0.5 MHz |

Because the input stage is off in test mode, iin's DC level moves during a read. After test_en falls, the 10 nF coupling capacitor recharges through the mixer's 20 kOhm with a time constant of 0.2 ms, and the normal-mode figures hold only once it has.

## Trim procedure

The tester trims each part once, at 27 C and 1.8 V, through the code. The oscillator runs a little below the notch, so the target is 256 corrected by the characterised offset between the two, 256 / (1 + offset). With the offset of -2.4 %, measured on the typical part at its trimmed code (tt, extracted core), the target is 262.3. The same offset (`OSCILLATOR_OFFSET_PCT` in `sylna/trim.py`) is used by every bench that trims a part and by the model.

Note that the offset is not fixed. It grows as the OTA tails shrink, because the test cells' loss G_T and their negative-gm pair run from iptat and do not follow the trim. At the trim point the oscillator sits more than 3 % below the notch on a slow part read at trim 6, on a fast part at its kept trim 2 and on a typical part at trim 5, so a code read at trim is not a reading of the notch to within 3 %. The test-mode row of the results holds on each corner's trimmed part.

1. Set trim = 6 with test_en low, raise test_en, wait for done and read the code. Take test_en low again.
2. Predict the trim from f proportional to (2.5 + trim)^0.4 and the target, and read it with its own rise of test_en.
3. Read the neighbour of that trim on the side of the target, unless the code already equals the target or the neighbour lies outside 0 to 15.
4. Keep the trim whose code is nearest the target. On a tie the higher code is kept, because it is the smaller frequency error.

This takes two or three reads of 20 us of settling and 16 periods each. A part is rejected when any read returns 1023 (a dead or stuck oscillator). For example, the typical part of the CI run of commit 57eb2a5 read 262 at trim 6, which predicted trim 6 again, then read 277 at trim 5 and kept trim 6 (262 against a target of 262.3). The slow part (ss_cold) read 335 at trim 6, 272 at trim 13 and 268 at trim 14 and kept trim 14.

Every trimmed bench repeats this procedure inside its own simulation, so a mismatch sample keeps its own trim, and then measures at its own temperature and supply.

## Results

Every figure in this table comes from the clean-clone CI run of commit 57eb2a5 (`signoff run` of signoff/sylna.toml and signoff/resonator.toml). "Extracted" means the channel with the drawn core's Magic extraction and every other cell from its schematic with junction areas and estimated wire loads. Each row is taken at the three corners, and at both temperature ends and both supply ends where it says so.

| row | limit | tt, 27 C, 1.8 V | worst, where | source | met |
|---|---|---|---|---|---|
| attenuation at 2.0 MHz against 100 kHz, after trim | >= 30 dB | 110.1 dB | 53.8 dB, ss_cold, 85 C, 1.98 V | extracted | yes |
| the same, 12 mismatch samples at tt | >= 30 dB | | 59.8 dB, sample 7 | extracted | yes |
| notch frequency after trim | 1.76 to 2.24 MHz | 2.006 MHz | 1.762 MHz (85 C) and 2.218 MHz (-40 C), ss_cold, 1.98 V | extracted | yes |
| the same, 12 mismatch samples at tt | 1.76 to 2.24 MHz | | 1.752 and 2.282 MHz, samples 12 and 9 | extracted | no |
| gain at 0.5 MHz against 100 kHz | +-1 dB | 0.00 dB | +0.06 dB, ss_cold, 85 C, 1.62 V | extracted | yes |
| gain at 8 MHz against 100 kHz | +-1 dB | -0.74 dB | -0.81 dB, tt, 85 C, 1.98 V | extracted | yes |
| THD, 3 uA peak at 700 kHz, at the sampled output | <= 1 % | 0.13 % | 0.44 %, ss_cold | extracted | yes |
| input-referred noise at 700 kHz, from .noise | <= 15 pA/rtHz | 31.4 pA/rtHz | 31.4 pA/rtHz, tt | extracted | no |
| test-mode frequency against the notch, trimmed part | <= 3 % | 2.79 % | 2.79 %, tt (0.15 % at ss_cold, 2.36 % at ff_hot) | extracted | yes |
| the same, 12 mismatch samples at tt | <= 3 % | | not measured: sample 8 starts too slowly, and eleven read up to 13.8 % (sample 12) | extracted | no |
| test-mode amplitude at 20 us against final | <= 10 % | 0.26 % | 0.32 %, ss_cold | extracted | yes |
| code against 16 counted periods | <= 1 count | 0.48 | 0.59, ff_hot | extracted | yes |
| supply current, test mode off | <= 1.1 mA | 0.82 mA | tt only | extracted | yes |
| TIA phase margin into the sampler, all 16 codes | >= 45 deg | | 64.8 deg, ss_cold | schematic | yes |
| input stage phase margin with the mixer, all 16 codes | >= 45 deg | | 47.5 deg, ff_hot | schematic | yes |
| ladder ripple 20 to 25 us after a 1 uA step | <= 1 mV | | 0.080 mV, ss_cold | extracted | yes |
| the same 4.5 to 6.5 us after the step, 12 mismatch samples at tt | <= 1 mV | | 0.56 mV, sample 8 | extracted | yes |
| reference current after a supply ramp (1 and 100 us) | >= 4 uA | | 6.23 uA, ss_cold, 1 us | schematic | yes |
| channel rejection of the 2.0 MHz spur against a 700 kHz tone, trimmed through the counter | >= 30 dB | 75.0 dB | 63.1 dB, ff_hot | extracted | yes |
| model notch against the transistors' | <= 3 % | 1.70 % | 1.97 %, ff_hot (0.67 % at ss_cold) | model against extracted | yes |
| drawn core alone, oscillation after a one-point trim | 1.76 to 2.24 MHz | | 1.696 MHz, ss_cold, 85 C, 1.98 V (1.733 and 1.736 MHz at ss_cold and ff_hot, 85 C, 1.62 V) | extracted | no |
| counter bench failures and unknown outputs after reset | 0 | 0 and 0 | no corner | RTL | yes |
| counter flow on sky130hd: setup and hold slack, 5 % derate | >= 0 ns | | 22.54 ns (slow), 0.198 ns (fast) | routed | yes |
| counter flow: violations after detailed routing | 0 | | 0 | routed | yes |
| stretch: attenuation at tt | >= 40 dB | 110.1 dB | tt only | extracted | yes |
| stretch: notch spread over -40 to 85 C at a fixed trim | <= 6 % | | 10.5 %, ss_cold | extracted | no |

The rows not met are listed in signoff/pending with their attempts, which are recorded under doc/failures/. The model's own figures (its three zeros, each OTA's noise share, the sensitivity to each OTA's excess phase, the A2 loops' Q and its mismatch population) are in doc/model.md. Over temperature at the trimmed code the model puts the notch at 2.050, 1.972 and 1.880 MHz at -40, 27 and 85 C at tt.

## Plots

| plot | what it shows | run |
|---|---|---|
| `doc/plots/response_corners.png` | mixer current to out after trim at tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V) and ff_hot (85 C, 1.98 V), on the notch bench's 100 kHz grid | notch bench, CI run of commit 57eb2a5 |
| `doc/plots/noise_tt.png` | input-referred noise from .noise at tt, trimmed, with the 15 pA/rtHz limit and the 700 kHz tone marked | noise bench, CI run of commit 57eb2a5 |
| `doc/plots/testmode_startup_tt.png` | c2 after test_en rises on the trimmed typical part, which reads code 262 | testmode bench, CI run of commit 57eb2a5 |
| `doc/plots/model_mismatch.png` | the model's 10,000 mismatched parts, trimmed through their own oscillator | model_population bench, run build/sim/model_population of commit 1885a32, plotted by `benches/model_report.py` (doc/model.md) |
| `doc/plots/resonator_core.png` | the drawn core | `make layout` (layout/README.md) |

![trimmed response](plots/response_corners.png)

![input noise](plots/noise_tt.png)

![test-mode start-up](plots/testmode_startup_tt.png)
