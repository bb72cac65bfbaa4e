# Model notch 5.9 % below the transistors at ss_cold

**Seen in:** the model bench at ss_cold (`signoff sim signoff/sylna.toml model --corner ss_cold`, commit 02c4681). The model trimmed itself to code 12 and put the notch at 2.096 MHz at −40 C and 1.62 V, while the transistors trimmed to code 14 and read 2.227 MHz, so f_error_pct was 5.90 % against 3. tt (1.50 %, commit 96705c9) and ff_hot (1.05 %, commit 7c9e106) were met by the same model.

**Where the error was:** in the trim, not in the notch. At the trim conditions (27 C, 1.8 V) the model's oscillator read code 320 at trim 6 where the channel read 335, so the model's test-mode loop ran 4.7 % fast and its search stopped two codes lower. At tt it read 257 against 263 (2.3 % fast). At the transistors' code 14 the trim's exponent of 0.4 puts the model's notch near 2.21 MHz, within 1 %.

**What was ruled out.** Each of these was a development run of the blocks, outside the bench.

| suspect | run | effect on the oscillator |
|---|---|---|
| DIF2 compressing at the test-mode amplitude | DC sweep of one OTA copy, describing function at 55 mV | gm 0.4 % low, frequency 0.2 % low |
| c2's own load at full swing (test cell and squarer) | c2 driven by 30, 55 and 80 mV sines at 1.95 MHz for 24 us | 69, 70 and 65 fF, as at rest (69 fF) |
| the squarer's kick | transient of the resonator alone at tt with and without the squarer | 1.964 and 1.969 MHz |
| coupling of c2 to i2 in the extraction (23 fF) | added to the model's test-mode matrix | under 0.01 % |
| integration error | the same transient with 1 ns and 10 ns steps | 0.1 % |

**Cause:** a small-signal AC of the drawn resonator in test mode at ss, 27 C, 1.8 V and trim 6 (current into c2) peaks at 1.513 MHz. The same deck with the core's schematic in place of its extraction peaks at 1.762 MHz, which is what the model's schematic OTAs give once the extracted wiring capacitance is added (1.60 MHz). The model's INT2 and DIF2 therefore did not behave like the drawn ones. The layout draws each input device as two fingers of W=1 where the schematic has one device of W=2 (LVS merges them), and its mirror gates carry the extracted wiring. Read from the extraction, the core's copies have 1.7 % less gm at tt and mirror poles between 23 and 64 MHz, against 230 to 460 MHz in the schematic cell.

**Fix:** the block bench now simulates the drawn core itself, three times (driven at i2, at a2 and at c2), and takes every INT2 and DIF2 copy from it. The sections and RES2 keep the schematic cell, as in the channel. The model's trim reads now follow the channel's within two codes at every corner:

| corner | channel reads (trim: code) | model reads | trim | f_model_mhz | f_transistor_mhz | f_error_pct | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 6: 263, 7: 250 | 6: 263, 7: 251 | 6 | 2.0263 | 1.9963 | 1.50 | 127 |
| ss_cold | 6: 335, 13: 273, 14: 267 | 6: 337, 13: 272, 14: 267 | 14 | 2.2136 | 2.2273 | 0.61 | 198 |
| ff_hot | 6: 200, 2: 269, 3: 244 | 6: 200, 2: 271, 3: 244 | 2 | 1.9760 | 1.9554 | 1.05 | 177 |

Runs: build/sim/model_tt, build/sim/model_ss_cold and build/sim/model_ff_hot, commit d687d40.

**What is left:** at tt the model puts the resonator's zero at 1.972 MHz and both sections' zeros at 2.026 MHz, where the channel's nulls sit at 1.996 and 2.043 MHz. The two agree on which zero is which (the resonator's is the lower null), but the model's deepest point is the sections' pair while the channel's is the resonator's, which is most of the 1.5 % at tt. The resonator transient still runs 1.6 % below its own small-signal tank at tt (1.964 against 1.996 MHz), so some large-signal effect is not in the model; with the core's own copies the model's reads agree anyway.
