# Gain at 8 MHz short at the cold, low-supply end

**Seen in:** the notch bench (passband_8m, dev_8m_db, limit -1 to +1 dB). The CI run of commit cb59cc5 read -1.47 dB at ss_cold, -40 C and 1.62 V. On commit 1ee5d48 the other corners read -0.96 dB at tt, 85 C, 1.62 V and -0.94 dB at ff_hot, 85 C, 1.62 V, so both sit within 0.06 dB of the limit (`signoff sim signoff/sylna.toml notch --corner tt --samples 0 -j 1 --out build/sim/pb_base_tt`, and the same with `--corner ff_hot --out build/sim/pb_base_ff`). Every figure is negative, so the row has about 1 dB of room at the top.

## Cause

We split the gain with 0 V ammeters at iin, at the input stage's i1 output and at the ladder's output into the TIA, in a copy of `netlist/channel.spice`. The development deck is the notch bench's deck at the corner's trim (tt 6, ss_cold 14, ff_hot 2), one temperature and supply point per ngspice run (build/dev/dev.py, not kept). On the points that the bench also ran, it gives the bench's dev_8m_db and f_notch_mhz to the last digit printed. Each column is the gain at 8 MHz against 100 kHz.

| ss_cold, code 14 | mixer to iin | input stage | ladder | TIA | total |
|---|---|---|---|---|---|
| -40 C, 1.62 V | +0.43 | -0.40 | -1.57 | +0.08 | -1.46 |
| -40 C, 1.98 V | +0.27 | -0.33 | -0.65 | -0.01 | -0.71 |
| 85 C, 1.62 V | +0.37 | -0.36 | -0.38 | -0.02 | -0.39 |
| 85 C, 1.98 V | +0.27 | -0.33 | -0.73 | -0.05 | -0.83 |
| 27 C, 1.8 V | +0.31 | -0.35 | -0.70 | 0.00 | -0.74 |

Only the ladder moves, and only at the cold, low-supply point. At -40 C and 1.62 V it reads -2.42, -2.31 and -1.57 dB at codes 10, 12 and 14, so the loss does not come from running out of headroom at the top codes. It shrinks as the tails grow, and at 1.98 V it is less than half.

Two development runs then showed which way the ladder's error points. A series resistor under C_L1 and C_L3 gives DIF1 and DIF3 phase lead, and 500 Ohm took the ladder from -1.57 to -1.84 dB. A lag on the c1 and c3 inputs of DIF1 and DIF3 took it to -1.01 dB, while a lag on the A input of the same OTAs made it worse (-1.71 dB). So at 8 MHz the differentiators lead, which is the opposite of the A-node lag that the budget plans for. Lag on the INT inputs and series resistance under C_C1 and C_C3 changed less than 0.05 dB.

## Attempts

The ss_cold runs below take c2_test as of commit fcac7a7, before the amplitude loop. The present c2_test finds no operating point at ss (the notch bench stops in its first trim read with "Transient op failed, timestep too small"), so we copied the older netlist into `build/xschem/c2_test.spice` for those runs only. The CI run of commit cb59cc5 had the same c2_test, and the development deck agrees with it (-1.46 against -1.47 dB).

| attempt | ss_cold, -40 C, 1.62 V | other corners | other rows | run |
|---|---|---|---|---|
| today | -1.46 dB | tt -0.96, ff_hot -0.94 dB | notch 1.787 to 2.290 MHz over ss_cold | `pb_base_tt`, `pb_base_ff`, development deck at ss_cold |
| 1. TIA C_F from 26 fF to about 15 fF (C2 W=3.6 to 2.6) | -1.04 dB | | TIA phase margin 43.5 deg at ss_cold (64.8 today) | `pb_a1_ss`, `pb_tiastb_2.6` |
| 1b. the same at about 19 fF (C2 W=3) | -1.17 dB | tt, 85 C, 1.62 V -0.76 dB | TIA phase margin 52.3 deg | `pb_a2_ss`, `pb_a2_tt`, `pb_tiastb_3` |
| 2. C_L1 and C_L3 predistorted by +6 % (W=31.49) | -1.30 dB | | notch 2.165 MHz at that point (2.227 today) and, in the development deck, 1.763 MHz at 85 C, 1.98 V (1.807 today) | `pb_a3_ss` |
| 3. c1 and c3 read by DIF1 and DIF3 through 20 kOhm of res_high_po (W=0.35 L=21.5) and 66 fF | -0.80 dB | met everywhere: ss_cold -0.06 to +0.20, tt -0.48 to +0.03, ff_hot -0.56 to -0.06 dB | notch 1.729 MHz at ss_cold, 85 C, 1.98 V (1.807 today) and 2.315 MHz at -40 C, 1.98 V (2.290 today) | `pb_a3lag_ss`, `pb_a3lag_tt`, `pb_a3lag_ff` |

Every run folder is under `build/sim/` and was made by one of these commands, with the cells and netlists of the attempt in place:

```
signoff sim signoff/sylna.toml notch --corner tt --samples 0 -j 1 --out build/sim/pb_base_tt
signoff sim signoff/sylna.toml notch --corner ff_hot --samples 0 -j 1 --out build/sim/pb_base_ff
signoff sim signoff/sylna.toml notch --corner ss_cold --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/sim/pb_a1_ss
signoff sim signoff/sylna.toml tia_stb --corner tt,ss_cold,ff_hot -j 2 --out build/sim/pb_tiastb_2.6
signoff sim signoff/sylna.toml notch --corner ss_cold --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/sim/pb_a2_ss
signoff sim signoff/sylna.toml notch --corner tt --at temp=85 --at vdd=1.62 --samples 0 -j 1 --out build/sim/pb_a2_tt
signoff sim signoff/sylna.toml tia_stb --corner tt,ss_cold,ff_hot -j 2 --out build/sim/pb_tiastb_3
signoff sim signoff/sylna.toml notch --corner ss_cold --at temp=-40 --at vdd=1.62 --samples 0 -j 1 --out build/sim/pb_a3_ss
signoff sim signoff/sylna.toml notch --corner ss_cold --samples 0 -j 1 --out build/sim/pb_a3lag_ss
signoff sim signoff/sylna.toml notch --corner tt --samples 0 -j 1 --out build/sim/pb_a3lag_tt
signoff sim signoff/sylna.toml notch --corner ff_hot --samples 0 -j 1 --out build/sim/pb_a3lag_ff
```

The TIA phase margin today comes from the same tia_stb command with `--out build/sim/pb_tiastb_3.6`.

Attempt 3 closes the row at every corner and point, and it also brings the tt notch at -40 C and 1.98 V inside the window (2.184 against 2.273 MHz). The lag reaches the sections' zeros at 2 MHz too, though, and moves the pair of nulls that ss_cold shows at 85 C and 1.98 V down by 1 to 2 %. The notch frequency row, which is already open, would then be worse at both ends over ss_cold, so we did not keep it. Its attenuation figures stay above 52 dB, and dev_0m5_db is unchanged within 0.002 dB.

The smaller levers, each from the development deck at ss_cold, -40 C and 1.62 V, with ideal resistors in the lags:

| change | total at 8 MHz |
|---|---|
| none | -1.46 dB |
| 133 fF across MN2's source resistor in the input stage | -1.40 dB |
| 75 fF across RPOA and RPOB, or 34 fF across RDP | -1.45, -1.44 dB |
| 75 fF across both RN1 and RN2 | -1.53 dB |
| A-node dampers at 45 fF instead of 66 fF (ladder_stb not run) | -1.36 dB |
| lag on c1 only, or c3 only (20 kOhm, 66 fF) | -1.18 dB |
| lag of 10 or 15 kOhm on both | -1.13, -1.02 dB |
| lag of 20 kOhm on both and C_L1, C_L3 at -6 % to put the zeros back | -1.05 dB, notch 2.243 MHz |

## Status

Not met. The design is unchanged, and passband_8m stays in `signoff/pending`. The lever that works is the lag on the differentiators' c inputs. A matching lag on DIF2's read of c2 might let the resonator's zero move with the sections' zeros, but c2 is read inside resonator_core, so that is a change of the drawn core and was not tried. Note that the tt and ff_hot points at 85 C and 1.62 V keep only 0.04 and 0.06 dB of margin today.

The operating-point failure of c2_test at ss is mended since (ss_nfet_no_operating_point.md). With it and the start-up fix of bias_startup_cold.md, the notch bench reads -1.47 dB at ss_cold, -40 C and 1.62 V, -0.96 dB at tt and -0.94 dB at ff_hot, both at 85 C and 1.62 V (runs `build/sim/g5_notch_ss_cold`, `g5_notch_tt` and `g5_notch_ff_hot`).
