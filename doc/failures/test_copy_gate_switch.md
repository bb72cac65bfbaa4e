# Test copies' gate switches pull the oscillator low at ss_cold

In test mode INT2's +c2 copy and DIF2's +i2 copy (`ota_output_gated`, en = test_en) close the two-integrator loop on C_L2 and C_C2. Each gated copy takes its NMOS mirror gate from the fold diode's gate gn through an NMOS pass device (M7, W=0.5 L=0.15), with M8 parking the gate at vss when the copy is off.

**Seen in:** `testmode` at ss_cold on the extracted core. The part trims to code 14 and at -40 C and 1.62 V reads f_error_pct 8.21 %, with the oscillator at 2.0445 MHz and the single null at 2.2273 MHz (`signoff sim signoff/sylna.toml testmode --corner ss_cold --samples 0 -j 1 --out /tmp/testmode/tm_ss`). tt and ff_hot read 2.42 % and 2.18 % (the same command at those corners, `/tmp/testmode/tm_tt` and `/tmp/testmode/tm_ff`).

## Cause

The fold diode's gate sits near 0.8 V at ss_cold, -40 C and 1.62 V, so the pass device has 0.82 to 0.85 V of gate drive against a threshold of 0.98 V with its body effect. It conducts in weak inversion only. An operating point of the schematic channel in test mode at code 14 gives these figures for the two test copies' pass devices:

| device | vgs | vth | gds | as a resistance |
|---|---|---|---|---|
| xint2_c2.xm7 | 0.851 V | 0.981 V | 2.14 uS | 0.47 MOhm |
| xdif2_i2.xm7 | 0.822 V | 0.984 V | 0.93 uS | 1.07 MOhm |
| xint2_c2.xm5 (PMOS half's pass device, for comparison) | 1.175 V | 0.938 V | 209 uS | 4.8 kOhm |

In the schematic the gated gate node carries only the copy's gate and two junctions, so this resistance leaves its pole far above 2 MHz and the switch moves the schematic oscillator by 0.2 %. The drawn core adds about 10 fF of extracted wiring to each gated gate node (4.4 fF to vss, 2.1 fF to gn, 1.4 fF to run, 0.43 fF to the copy's own output), and there the same switches cost 4 %.

We ran development decks (`/tmp/testmode/dev`, ngspice by hand with the runs' .spiceinit) on the cells of the runs above: the channel at code 14, an AC from 1 to 4 MHz for the notch, then a 60 us test-mode transient with the oscillator read over 20 clk_osc periods from 40 us. Every row is at ss, -40 C, 1.62 V, code 14.

| deck | notch | oscillator | notch over oscillator, less 1 |
|---|---|---|---|
| extracted core, as built | 2.227 MHz | 2.0450 MHz | 8.9 % |
| schematic core, as built | 2.207 MHz | 2.3333 MHz | -5.4 % |
| extracted, the two test copies' gn pass devices replaced by 1 Ohm | | 2.1366 MHz | 4.2 % |
| extracted, the 290 wiring capacitors on INT2's and DIF2's gn and gp nodes removed (F7) | 2.228 MHz | 2.0653 MHz | 7.9 % |
| extracted, both changes above | | 2.1457 MHz | 3.8 % |
| extracted, G_T divider returned to an ideal copy of vcm | 2.227 MHz | 2.0152 MHz | 10.5 % |
| extracted, C_L1 and C_L3 at 0.7 times their area | 2.650 MHz | 2.0432 MHz | |
| extracted, test copies gated at the vss rail (tried below) | 2.227 MHz | 2.1236 MHz | 4.9 % |
| the same, with the G_T divider returned to vcm | 2.227 MHz | 2.1249 MHz | 4.8 % |
| schematic, test copies gated at the vss rail | 2.207 MHz | 2.3376 MHz | -5.6 % |

The notch is left blank where the 1 Ohm replacement also drops the parking device, since the test copies then stay on in normal mode. The "against" column uses the notch of the as-built deck there. The schematic core holds only the MIM devices, so its C_C2 is 12 % and its C_L2 6 % smaller than the extracted ones (mim_fringe_extracted.md), which puts its oscillator about 9 % higher for the capacitors alone.

So the F7 mirror poles are not the cause. Their wiring costs the oscillator 1 % and leaves the notch alone. The gated gate switches cost 4 %, and only on the drawn core.

The G_T divider's DC current (c2 is held at vcm while the divider aims at 0.64 vdd, 82 mV lower at 1.62 V) does unbalance INT2 in test mode. Its fold sources read 11.8 and 21.6 mV over their resistors at the test-mode operating point, and 16.0 and 17.8 mV with the divider returned to vcm. With the switches fixed this does not move the oscillator, so the divider is left as it is.

What remains after the fix is mostly not in the test loop. With C_L1 and C_L3 made smaller the single null moves up by 1.19 times, as the sections' zeros do, while the oscillator stays put, so the null at ss_cold is the sections' pair. The model puts the drawn core's resonator zero 4.0 % below them there (2.1265 against 2.215 MHz, doc/model.md) and its own test-mode oscillation at 2.1218 MHz, which the fixed core's 2.1236 MHz now matches. The rest of test_frequency at ss_cold is therefore the split between the resonator's zero and the sections' zeros, which the capacitors' predistortion is meant to close.

A smaller part is amplitude. During start-up the fixed core's oscillator reads 2.036 MHz at 84 mV on c2, 2.107 MHz at 67 mV and 2.125 MHz at 51 mV, which extrapolates to about 2.14 MHz at zero amplitude. DIF2's fold sides swing 74 and 81 % of their 17 mV rest at the final 51 mV, about 3 uA at rest where the plan keeps 5 uA for DIF2.

`trim_sweep` now prints each device of the test-mode loop in both modes. At ss_cold, -40 C, 1.62 V and code 14 on the schematic (`signoff sim signoff/sylna.toml trim_sweep --corner ss_cold --schematic --samples 0 -j 1 --at low=14 --at high=14 --out /tmp/testmode/ts2_ss`), these are the devices under 75 mV, as vds - vdsat in mV. The run was made before M17 of c2_test changed (test_swing_hot.md). After it (`/tmp/testmode/ts3_ss`) M15 reads -4 mV in test mode and every other figure is the same.

| device | normal mode | test mode |
|---|---|---|
| ota_bias M2, the vbp sink | -29 | -29 |
| ota_bias M5, the vbnc source | 5 | 5 |
| ota_bias M13, the vbpc sink | 22 | 22 |
| c2_test M11, the steered tail | off | -47 |
| c2_test M15, the detector device on agc | 232 | -7 |
| c2_test M5, the negative-gm pair | off | 67 |
| xdif2_i2 M2, output cascode | off | 52 |
| xint2_c2 M2, output cascode | off | 73 |
| xdif2_c2 and xdif2_a2 M2, output cascodes | 72 and 71 | off |
| RES2 M1 and M2, fold sources | 60 | 60 |
| RES2 M5, tail | 63 | 63 |

The same runs give the switches' vgs - vth in test mode: -130 mV for xint2_c2 M7, -162 mV for xdif2_i2 M7, and 237 and 219 mV for their PMOS-side pass devices M5. M11 and M15 show that the amplitude loop sits near its end at this point, with agc low and nearly all of the steered current in the pair. On the extracted core with the test copies gated at the rail (below), a reference 14 % nearer the detector's rest share (M17 W=0.571) left the swing at 51.6 mV against 51.2 mV, while on the core as built W=0.54 took it from 51.2 to 48.9 mV (test_swing_hot.md).

## Fix

The built fix switches every gated copy on its cascode gates and takes the mirror gates straight from gp and gn (doc/failures/gated_copy_gate_pass.md), so no pass device sits on a signal node and no switch sits in series with a copy's current. It was chosen over the rail switch below because it needs no cell of its own for the two test copies and keeps DIF2's normal-mode +c2 and +A2 copies free of gate passes too, which are just as weak at ss_cold (162 mV below threshold).

We first tried, in development runs on the extracted core with the two test copies rewired in the run's cells.spice, a switch at the vss rail:

- the NMOS mirror device M4 takes its gate from gn directly, and M7 and M8 go,
- R1's lower end goes to a new node, and a switch nfet_01v8 W=4 L=0.15 with its gate on en goes from that node to vss, where it has the whole supply as gate drive,
- R1 of these two copies is shortened from L=5.38 to L=5.21 um, which takes off the switch's 158 Ohm (its gds at tt and at ss_cold, test mode), so that the copy's degeneration stays equal to the fold diode's,
- the PMOS half keeps its pass device on gp, which conducts well (4.8 kOhm).

Each run is `python3 benches/trimmed.py testmode` with the SIGNOFF variables pointing at the rewired cells and at the header of the as-built run of the same corner, with `c2_test` as it was before this note's other change (M17 W=0.5).

| corner | as built | switch at the rail, R1 unchanged | switch at the rail, R1 at L=5.21 |
|---|---|---|---|
| ss_cold | 8.21 %, trim 14, 2.0445 against 2.2273 MHz | 5.01 %, trim 15, 2.1615 against 2.2755 MHz | 4.17 %, trim 14, 2.1345 against 2.2273 MHz |
| tt | 2.42 %, trim 6 | 2.99 %, trim 6 | 2.49 %, trim 6 |
| ff_hot | 2.18 %, trim 2 | 2.78 %, trim 2 | 2.29 %, trim 2 |

The as-built column is `/tmp/testmode/tm_ss`, `tm_tt` and `tm_ff`, the rail-switch columns are `/tmp/testmode/dev_s1_ss`, `dev_s1_tt`, `dev_s1_ff`, `dev_s1c_ss`, `dev_s1c_tt` and `dev_s1c_ff`. Without the shorter R1 the switch's resistance costs 0.6 % at tt and ff_hot, and at ss_cold the faster oscillator moves the trim to code 15. DIF2's fold_peak_pct reads 82.0 % at ss_cold with that switch, against 81.7 % as built.

With the cascode-gated copies, the predistorted section capacitors and the new bias lines, `testmode` reads 0.07 % at ss_cold, 2.81 % at tt and 2.42 % at ff_hot (gated_copy_gate_pass.md). The temperature ends are no rows, and they were read only with the switches as built: 4.05 % at tt, -40 C, 5.32 % at ff_hot, -40 C and 3.07 % at ss_cold, 85 C (test_swing_hot.md).
