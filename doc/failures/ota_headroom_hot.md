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

## Fix

The output cascodes and the fold cascodes now have lines of their own in `ota_bias`.

- vbpc, for the output cascodes and the cascodes of the PMOS mirror diodes, is referred to vcm. An NMOS follower on vcm and a Vgs multiplier (RVA over RVB, 210k over 600k) carrying the same current put node bo about 0.23 V above vcm at tt, and a PMOS diode at the output cascode's current density hangs from bo. The output cascodes' sources therefore sit at bo whatever the supply, and the PMOS copies take the rest of the supply.
- vbpf, for the fold cascodes, is the long PMOS diode (W=1.2 L=1.5) that used to make the shared vbpc, so the fold sources see what they saw before.
- The vbp diode, its sink and the vbnc generator are unchanged.

`ota_dc` on the schematic at the trimmed codes reads these least margins over the OTA and its two copies, in mV (runs in build/sim/budget_ota_dc_ss, _ff and _tt, `signoff sim signoff/sylna.toml ota_dc --corner C --at temp=T --at vdd=V --at low=CODE --at high=CODE --schematic`):

| point | code | least OTA margin | device | output cascode | fold source | fold cascode | tail |
|---|---|---|---|---|---|---|---|
| ss_cold, -40 C, 1.62 V | 14 | 60 | fold source | 146 | 60 | 298 | 64 |
| ss_cold, -40 C, 1.98 V | 14 | -14 | fold source | 172 | -14 | 544 | 61 |
| ss_cold, 85 C, 1.62 V | 14 | -48 | tail | 57 | 89 | 108 | -48 |
| ss_cold, 85 C, 1.98 V | 14 | -89 | fold source | 111 | -89 | 243 | -51 |
| ff_hot, 85 C, 1.62 V | 0 | 62 | copy source | 106 | 299 | 291 | 298 |
| tt | 6 | 110 | fold source | 135 | 110 | 368 | 111 |

The output cascodes hold at every point now: at ss, 85 C and 1.62 V they went from -148 to 57 mV, and at ff, 85 C and 1.62 V from -20 to 106 mV, which closes that crossing (doc/crossings.md). With the gated copies switched on their cascodes (gated_copy_gate_pass.md) the drawn core in test mode reads 2.137, 2.185, 1.733 and 1.696 MHz at ss_cold's four ends (-40 C and 1.62 V, -40 C and 1.98 V, 85 C and 1.62 V, 85 C and 1.98 V), against 1.722 and 1.693 MHz at 85 C before, so oscillation_frequency stays open at 85 C (CI run of commit 57eb2a5). At ff, 85 C and 1.62 V it fell from 1.789 to 1.736 MHz in the same run. There the vcm-referred vbpc puts the test copies' PMOS sources at the edge of saturation (trim_sweep in test mode, doc/ota_budget.md), where the old vdd-referred line had left that room to the PMOS sources and squeezed the cascodes instead. The tail at ss and 85 C is not mended, because vcm stays near 1.15 V while the pair's Vgs at a 31 uA tail reaches 0.99 V. At 1.62 V there is no room to raise vcm: the tail (0.21 V of vdsat), the pair (0.99 V of Vgs) and the two PMOS devices of a copy (0.32 V) need 1.67 V with 50 mV on each. The fold sources at 1.98 V are discussed below.

## Attempts of the second pass

We first built the lines as the plan describes them for the degenerated cell, and measured them on the present one. Every run is on the schematic cells unless marked extracted, and the extracted figures are from `notch` and from `resonator` (signoff/resonator.toml) at ss_cold's four ends, -40 C and 1.62 V, -40 C and 1.98 V, 85 C and 1.62 V, 85 C and 1.98 V.

| attempt | what changed in ota_bias | result |
|---|---|---|
| 1 | vbp from a servo that drives the fold-source replica to a pair replica's current plus half a unit; vbpf from a replica of the fold diode (two fold mirrors and half the degeneration at one unit) lifted a quarter of a Vgs by a Vgs multiplier, through a second servo; vbnc from a cascode replica times 1.4; vbpc referred to vcm as kept | The fold current held half a unit at 1.62 V (5.2 uA at ss_cold, -40 C, against 2.4 uA), but at ss, 85 C and 1.62 V the fold sources sat 130 mV into triode. Extracted notch 2.224, 2.317, 1.616 and 1.869 MHz, drawn core in test mode 2.123, 2.229, 1.483 and 1.800 MHz. notch_frequency fails at two ends. |
| 2 | as 1, with the fold-line lift cut to a seventh of a Vgs | The fold sources at ss, 85 C and 1.62 V rose to -55 mV and the fold cascodes at ff_hot fell to -11 mV. Extracted notch 2.224, 2.317, 1.611 and 1.869 MHz. |
| 3 | vbpf from a replica of the fold-source drop (the long diode at W=2 under 30 kOhm at half a unit), vbp and vbnc as before, vbpc as kept | Every OTA device keeps 60 mV or more at ss_cold, -40 C, both supplies, and the fold sources keep 95 mV at ss, 85 C and 1.98 V. With the section capacitors predistorted the extracted notch reads 2.161, 2.266, 1.801 and 1.874 MHz, so notch_frequency fails at -40 C and 1.98 V. The drawn core in test mode reads 2.118, 2.226, 1.728 and 1.807 MHz (before the predistortion). |
| kept | vbpf from the long diode alone | extracted notch 2.140, 2.218, 1.783 and 1.762 MHz, drawn core 2.137, 2.185, 1.733 and 1.696 MHz (CI run of commit 57eb2a5) |

Attempt 3 shows what the fold sources' saturation at 1.98 V costs. The notch at ss_cold moves 4.8 % between 1.62 and 1.98 V at -40 C once every device is saturated, and the notch_frequency window leaves no room for that on top of ss_cold's 18 % drift from -40 to 85 C. Most of the supply dependence is in the bias current. Between 1.62 and 1.98 V at ss_cold and -40 C, I_ref into the trim rises 3.9 % (6.231 to 6.473 uA), the trim's reference diode 5.6 % and the trimmed tail current 6.0 % (11.11 to 11.78 uA), from channel-length modulation in the beta multiplier, in the trim's NMOS copy MN2 and in the trim's PMOS fingers. The model bench at the two supplies puts every copy's gm 4.5 % apart, 3 % of it from the tail current. The kept line leaves the fold sources out of saturation at ss and 1.98 V (-14 mV at -40 C, -89 mV at 85 C), and the gm they take there offsets most of the rise, as it did before this change. A cascode on the trim's fingers alone was tried: it held the fingers' vsd but left the reference side's 5.6 %, and its gate bias left the fingers 17 mV into triode, so it was not kept. The real cure is a bias current chain that does not follow vdd, cascoded from the beta multiplier to the trim's output.

In attempts 1 and 2 the fold sources' drain followed the fold diode, so their share of the supply grew with vdd as well. A line referred to the fold diode becomes necessary once the NMOS mirrors carry 0.2 V of degeneration, because the fold diode's gate then rises into the fold cascode. With today's 16 mV of degeneration the fold diode sits low enough that the vdd-referred line serves.
