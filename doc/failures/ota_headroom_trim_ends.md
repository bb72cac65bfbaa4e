# OTA saturation margins at the trim ends

**Seen in:** `ota_dc` after the trim range was widened (signoff sim, schematic). At ss_cold the tail (M5) was 8 mV into triode at code 15 and the NMOS mirror devices (M9, M11, M14, M17 and the copies' M4) kept only 7 to 15 mV at code 0. At ff_hot the output cascodes kept 43 mV at code 4.

**Cause:** vcm was the Vgs of a W/L 0.15 diode at I_ref/2. Its overdrive dominated, so vcm followed I_ref and read 1.03 V at ss_cold and 1.31 V at ff_hot, while the pair needs the opposite: the ss_cold part runs near the top of the trim and the ff_hot part near the bottom. vbnc came from a W/L 0.25 diode at the mirror current, which leaves the mirror devices almost nothing once they approach weak inversion at low codes.

The old `ota_dc` also misreported its minimum. It built the list with `compose ... values $&a $&b ...`, and a negative margin such as -179.5 was read as a subtraction from the value before it, so the printed minimum at ff_hot and trim 15 was 83 mV while two devices were at -180 and -6 mV.

**Fix:** vcm comes from a Vgs multiplier. MV is W=2.4 L=4, near threshold, and RVA over RVB1 and RVB2 scale its Vgs by 1.46, which gives 1.119 V at ss_cold, 1.145 V at tt and 1.227 V at ff_hot (`bias_dc`). The vbnc diode M6 went to W=0.42 L=3 and the vbpc diode M4 to W=1.2. The bench now prints each device at both ends of the range and takes the minimum with `if` comparisons.

The least margin over the OTA core and its two copies after the change (`signoff sim signoff/sylna.toml ota_dc --corner C --schematic --at low=L --at high=H`):

| corner | code | tail | least margin | device |
|---|---|---|---|---|
| ss_cold | 0 | 3.4 uA | 61 mV | M14, M17 (cross-copy mirrors) |
| ss_cold | 15 | 23.4 uA | 54 mV | M5 (tail) |
| ff_hot | 0 | 9.5 uA | 135 mV | M9, M11 (fold mirrors) |
| ff_hot | 4 | 24.4 uA | 132 mV | M5 (tail) |
| ff_hot | 15 | 50.7 uA | -114 mV | output cascode M2 of both copies, tail -107 mV |
| tt | 0 | 5.7 uA | 94 mV | M9, M11 |
| tt | 8 | 23.4 uA | 72 mV | M5 (tail) |

The ff_hot part trims to code 2, so its code 15 is never used, but no fixed vcm can hold a 51 uA tail at ff_hot and a 23 uA tail at ss_cold at once. The bias-line sources are printed too. At ss_cold the sink that sets vbp (ota_bias M2) leaves saturation above code 12 (-37 mV at code 15), because the fold source's Vsg and its 10 kOhm drop take 1.5 V of the 1.62 V supply there, and the vbnc source M5 reaches 0 mV at code 15.
