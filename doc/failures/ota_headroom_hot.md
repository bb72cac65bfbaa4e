# OTA copies out of saturation at ss and 85 C

The OTA's PMOS side is a 10 kOhm degenerated source (fold source or output copy) under a cascode whose gate is vbpc. `ota_bias` makes vbpc with a PMOS diode (M4) hanging from vdd, so vbpc follows the supply. Each output copy drives a node that sits near vcm, which does not follow the supply. The copy stack therefore has a window in vbpc: low enough that the fold sources stay in saturation, high enough that the output cascodes do. M4 was sized at ss_cold and -40 C, where the two sides came out even.

**Seen in:** `resonator` at ss_cold. After the trim at 27 C and 1.8 V (code 14) the drawn core oscillates at 1.72 and 1.69 MHz at 85 C and 1.62 and 1.98 V, below 1.76 MHz, while tt and ff_hot are met (CI run of commit 7aa17a8). The stretch row on the notch's temperature spread reads 11.8 % at ss_cold against 7.1 % at tt in the same run.

## Cause

We ran `trim_sweep` on the schematic at the row's end points (`signoff sim signoff/sylna.toml trim_sweep --schematic --corner CORNER --at temp=T --at vdd=V --at low=CODE --at high=CODE -j 1 --out build/sim/h1_ts_CORNER_T_V`). It prints the least vds - vdsat of each device kind over every OTA in normal mode and over the resonator's OTAs in test mode. These are the test-mode figures in mV:

| corner, point, code | fold source (M1, M2) | pair tail (M5) | fold cascode (M6) | output cascode (copy M2) |
|---|---|---|---|---|
| ss_cold, -40 C, 1.62 V, 14 | 60 | 63 | 298 | 52 |
| ss_cold, 27 C, 1.8 V, 14 | -23 | -3 | 257 | 97 |
| ss_cold, 85 C, 1.62 V, 14 | 76 | -49 | 107 | -174 |
| ss_cold, 85 C, 1.98 V, 14 | -96 | -56 | 228 | 139 |
| tt, 27 C, 1.8 V, 6 | 108 | 111 | 366 | 169 |
| tt, 85 C, 1.98 V, 6 | 100 | 72 | 397 | 222 |
| ff_hot, 85 C, 1.62 V, 2 | 200 | 204 | 181 | -157 |
| ff_hot, -40 C, 1.98 V, 2 | 227 | 207 | 657 | 489 |

The constant-gm bias raises every current with temperature (I_ref goes from 6.2 to 9.6 uA at ss between -40 and 85 C), so the overdrives and the 10 kOhm drop grow together at the hot end. At ss, 85 C and 1.62 V the fold source and the output cascode together are 98 mV short, so no vbpc serves both. At 1.98 V the window exists (43 mV wide) but M4 puts vbpc about 120 mV above its middle. At ff_hot, 85 C and 1.62 V it sits about 180 mV below it. The pair's tail also leaves saturation at ss and 85 C, because the pair's overdrive grows while vcm stays near 1.15 V.

A fold source or output cascode out of saturation takes signal current from the copy, so the OTAs' effective gm falls at the hot end. The test-mode oscillator reads the same way in the sweep (1.94 MHz at ss, 85 C, 1.62 V against 2.34 MHz at -40 C, schematic, code 14).

## Attempts

Two development runs put a resistor between vdd and M4's source, with M4 widened to W=3, so that vbpc gets the same kind of drop as the fold sources. Each ran the decks of the sweeps above with `ota_bias` edited in `cells.spice`.

| M4 | fold source at ss, 85 C, 1.98 V | output cascode at ss, 85 C, 1.62 V | output cascode at ss, -40 C, 1.62 V |
|---|---|---|---|
| W=1.2, no resistor (today) | -96 | -174 | 52 |
| W=3 over 30 kOhm | -4 | -200 | 16 |
| W=3 over 45 kOhm | 86 | -223 | -6 |

The fold sources recover at 1.98 V, but the output cascodes lose the same amount, so neither is kept. A supply-following vbpc cannot serve an output that sits at vcm.

A third development run halved the fold sources' degeneration (10 to 5 kOhm in `ota`, with the replica's R1 and R4 in `ota_bias` halved alike) and left M4 as it is. The decks are the same, and the sweep's test-mode frequencies are on the schematic at code 14.

| point | fold source | fold cascode | output cascode | notch | oscillator |
|---|---|---|---|---|---|
| ss, 85 C, 1.98 V, 10 kOhm (today) | -96 mV | 228 mV | 139 mV | 1.820 MHz | 1.918 MHz |
| ss, 85 C, 1.98 V, 5 kOhm | 48 mV | 201 mV | 139 mV | 1.950 MHz | 2.058 MHz |
| ss, 85 C, 1.62 V, 10 kOhm (today) | 76 mV | 107 mV | -174 mV | 1.857 MHz | 1.939 MHz |
| ss, 85 C, 1.62 V, 5 kOhm | 64 mV | 15 mV | -174 mV | 1.898 MHz | 1.975 MHz |
| ss, -40 C, 1.62 V, 5 kOhm | 78 mV | 256 mV | 56 mV | 2.229 MHz | 2.235 MHz |
| tt, 27 C, 1.8 V, 5 kOhm | 184 mV | 367 mV | 169 mV | 2.041 MHz | 2.187 MHz |

At 1.98 V the fold sources come back into saturation and both frequencies rise 7 %, so the fold sources cost about that much at ss and 85 C today. At 1.62 V the output cascodes do not move, and the frequencies rise only 2 %. Half the degeneration also lets more of the fold sources' noise through, and `input_noise` is already open. The OTA sits inside the drawn core, so the change needs the layout redrawn. Neither the noise nor the layout was done, so it is not kept. Putting the same 5 kOhm together with M4 at W=2.4 brought the output cascodes at 1.62 V up to -77 mV, but it put the fold sources back to -81 mV at 1.98 V.

## What it needs

vbpc should follow vcm plus the cascode's own vdsat, not vdd, and ss, 85 C and 1.62 V at code 14 needs about 100 mV more room in the copy stack than it has. That means less degeneration drop or wider sources and cascodes in the OTA (which changes the drawn core), or a trim centre that leaves the ss_cold part at a lower code. The third attempt shows that 5 kOhm of degeneration would cover the 1.98 V end. The 1.62 V end also needs a vbpc that follows vcm. None of this is built yet. oscillation_frequency in signoff/resonator.toml stays in signoff/pending.
