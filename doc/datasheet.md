# SYLNA datasheet

SYLNA is one baseband channel of a sub-GHz SKY130 low-IF receiver. It takes the passive mixer's output current, removes a fixed spur at 2.0 MHz with a sixth-order current-mode band-stop ladder, and drives the ADC's sampling capacitor through a TIA. The ladder is the third-order 0.1 dB Chebyshev low-pass prototype taken through the low-pass-to-band-stop transform (notch at 2.0 MHz, ripple bandwidth 5.0 MHz) and simulated by signal-flow graph with nine folded OTAs and six grounded MIM capacitors. Every OTA output is a cascoded +1 or -1 copy, so the nine OTAs share two cells (`ota` and `ota_output`) and differ only in their outputs.

The middle resonator's core (INT2, DIF2, their copies, C_L2 and C_C2) is drawn, and every row in the README's results table simulates its extracted netlist. The other cells are simulated from their schematics with junction areas and estimated wire loads. The README's results table names the run behind each figure.

## Source and operating conditions

| item | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| mixer source | Norton current with 20 kOhm and 2 pF in parallel |
| coupling into iin | 10 nF, a high-pass corner near 0.8 kHz with the mixer's 20 kOhm |
| clocks and test_en | through 50 Ohm with 1 ns edges |

Every gain, attenuation and input-referred noise figure is taken from the mixer's Norton current, as the receiver sees it, and not from the current that reaches iin. The coupling corner lies far below the 100 kHz reference, so it leaves the passband alone. The THD figure is for a tone of 3 uA peak at iin.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | in | mixer current, AC-coupled, the input stage holds its own DC level |
| out | out | TIA output, vcm +-0.3 V for a 3 uA peak input (99.7 dB re 1 V/A at 100 kHz from the mixer's current, notch bench at tt in the CI run named in the README, extracted core) |
| hold | out | the ADC sampler's 0.5 pF held node |
| clk32 | in | 32 MHz clock of the sampler (tracks while high) and of the counter |
| trim3..trim0 | in | static trim code, changed only while test_en is low |
| test_en | in | high turns the resonator into an oscillator and powers the squarer |
| clk_osc | out | squarer output to the counter |
| code[9:0], done | out | counter (rtl/counter.sv): 16 oscillation periods in clk32 cycles |

## Blocks

| block | cell | what it does |
|---|---|---|
| bias | `bias` | constant-gm beta multiplier (res_high_po, K=4, W=4 L=4 replica of the pair's W/L), start-up, vcm from a replica Vgs multiplied by 1.46, a PTAT/R current for the test cells |
| trim | `trim` | binary-weighted mirror, tail = Iu (2.5 + code), Iu = 2 I_ref/17, the input stage's and TIA's tails switched off in test mode |
| OTA bias lines | `ota_bias` | vbn, vbp, the cascode gates vbpc and vbnc, and gated copies for sections 1 and 3 |
| OTA | `ota`, `ota_output`, `ota_output_gated` | NMOS pair W=2 L=2 at 10.5 uA a side, PMOS fold sources, cascoded fold diodes and cross branches, cascoded copies, 5 kOhm res_high_po under every NMOS mirror device against flicker noise |
| test cells | `c2_test` | gated res_high_po loss G_T = 15 uS, a weak-inversion negative-gm pair on c2, and an amplitude loop that steers part of the pair's tail |
| input stage | `input_stage` | regulated common gate, two matched copies into i1 and A1 |
| TIA | `tia` | two-stage Miller, R_F = 200 kOhm res_high_po |
| ADC sampler | `adc_sampler` | bootstrapped NMOS switch into 0.5 pF MIM |
| squarer | `squarer` | comparator against vcm, with 8.7 to 10.6 mV of hysteresis over the corners (slow-ramp development runs, schematic) |
| ladder | `netlist/section.spice`, `resonator.spice`, `notch.spice`, `channel.spice` | the signal-flow graph, its capacitors, the A-node dampers, and a 100 kOhm, 20 pF filter for each end section on VCM and on the tail line vbn_s |

## Test mode and trim

With test_en high the tails of sections 1 and 3, the input stage and the TIA are off. DIF2's outputs to c2 and A2 are parked and two test outputs, INT2 to c2 and DIF2 to i2, close C_L2 and C_C2 into a two-integrator loop at the resonator's frequency. The loss G_T and the negative-gm pair set the growth. The pair's tail is half of iptat plus a steered part of up to 1.9 iptat, and a detector on c2 with a 2 pF integrator steers that part so that the amplitude settles inside the OTAs' linear range, at 51 to 64 mV over the corners (testmode, extracted core, CI run of commit 7aa17a8). A fixed tail let the swing grow to 142 mV at ff, -40 C and 1.98 V, which pulled the oscillator 13 % low (development decks on the schematic cells, doc/failures/test_amplitude_pulling.md). A 0.5 MOhm zero under the integrator keeps the loop from ringing at ss_cold. In normal mode the integrator is preset, so every start begins with most of the steered current in the pair. The G_T divider sits near 1.15 V rather than at the rest point of the loop, so the rise of test_en releases c2 from a defined offset.

The counter waits 640 clk32 cycles after each rise of test_en, then counts clk32 cycles over 16 synchronised clk_osc periods. A window of 1023 cycles with no 17th edge gives code 1023 with done, so a dead oscillator never reads as a fast part. test_en low clears done.

The part is trimmed once, at 27 C and 1.8 V:

1. Set trim = 6 with test_en low, raise test_en, wait for done and read the code. Take test_en low again.
2. Predict the trim from f proportional to (2.5 + trim)^0.4 and the target code, then read that trim and its neighbour toward the target, each with its own rise of test_en.
3. Keep the trim whose code is nearest the target. A code of 1023 rejects the part.

The target is 256 corrected by the characterised offset between the oscillator and the notch, 256 / (1 + offset). The offset is `OSCILLATOR_OFFSET_PCT` in `sylna/bench.py`, the same value that every trimmed bench uses.
