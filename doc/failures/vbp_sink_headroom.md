# vbp sink out of headroom at ss_cold

**Seen in:** `ota_dc` and `trim_sweep` at ss_cold. The sink that sets vbp in ota_bias (M2, W=12 L=2) keeps -18 mV at code 13 and -37 mV at code 15, the vbnc source M5 keeps 16 and -4 mV, and the vbpc sink M13 keeps 35 and 10 mV. On the extracted core the ss_cold part trims to code 14 and `testmode` reads f_error_pct 27.0 %, with the oscillator at 1.553 MHz and the notch at 2.128 MHz.

## Cause

The sink is not what runs out. It is the OTA's fold source. At -40 C and ss the fold source (W=3 L=0.5 over 10 kOhm) needs its gate at 0.33 V for 5 uA, 0.19 V for 10 uA and 0.007 V for 17.5 uA, which is 1.5 bias units at code 15. This was found with the replica R1 and M3 alone, fed from an ideal current (development run on the header of the `ota_dc` run below). No device can sink 17.5 uA at 7 mV, so M2 drops into triode and takes less current. The fold sources then carry less than 1.5 units and the fold branch is starved. At code 13 INT2's fold source carries 13.0 uA instead of 15.6 uA, and its fold diode 2.7 uA instead of 5.3 uA. The same holds in part below code 13, because the replica M3 sits at 1.3 V from source to drain and the OTA's fold sources at about 0.3 V, so channel-length modulation already leaves the fold diodes at 2.9 uA at code 8.

We then tried the level shift that had been proposed before, and it showed why the sink can't simply be mended. With M2's drain moved to the replica's drain and an NMOS follower driving vbp, M2 keeps 544 mV at code 13. But vbp falls to 19 mV, the OTA's own fold sources go 48 mV into triode, the vbnc source M5 goes 91 mV into triode, and the test-mode oscillator falls further from the notch (1.72 against 1.99 MHz at code 13). At 1.62 V and -40 C the fold source with its 10 kOhm, the fold cascode and the output cascodes don't fit in the supply together above about code 12. The shared vbpc line can only move the shortfall between the fold sources and the output cascodes (62 mV at code 15), and the OTA cell is fixed by the drawn core. We therefore left ota_bias as it is. Its starved M2 limits the fold current, which keeps the fold sources saturated.

The oscillator falls away at high codes because it runs far outside the OTAs' linear range. Its amplitude on c2 is 124 mV at tt and 154 mV at ss_cold (`testmode`), against 40 to 60 mV in the architecture, so the loop currents (about gm times the c2 swing, near 12 uA) exceed what a starved fold branch can deliver. Giving the fold branch more current did not help. The amplitude grew (c2 from 212 to 334 mV peak to peak at code 13) and the oscillator fell further.

The split stopband at ss_cold has a cause of its own, the sections' tail line vbn_s. In the development AC runs below (ss_cold, code 13) we held each bias line in turn with an ideal 1 F.

| line held | nulls (MHz) | depth under 1.6 MHz (dB) |
|---|---|---|
| none | 2.133, 2.316 | 50.2, 57.3 |
| vbp | 2.137, 2.324 | 46.6, 50.2 |
| vbpc | 2.136, 2.318 | 50.0, 58.2 |
| vbnc | 2.132, 2.315 | 50.3, 57.6 |
| itail (vbn) | 2.142, 2.290 | 60.0, 58.1 |
| vbn_s | 2.156 | 86.2 |
| all six lines | 2.159 | 83.8 |

Only vbn_s matters. We measured the current that each OTA pushes into its tail gate at 2 MHz. The three OTAs of section 1 dominate (DIF1 2.75 mA, RES1 1.41 mA and INT1 0.67 mA per ampere of mixer current), because their tail nodes carry the full input swing (10 kV/A on DIF1's). Every other tail adds 0.24 mA/A or less, and the fold-source gates on vbp take at most 0.012 mA/A each. The vbn_s line looks like 7.5 kOhm at 2 MHz at tt and ss_cold alike. That is the 1/gm of the bias diode M1, so the section pass device M7 is not the limit. A capacitor on the shared vbn_s needs about 50 pF before a single null remains at code 13 (5 and 20 pF left both nulls, 100 pF gave 69 dB and 1 nF 83 dB), and a 100 kOhm and 20 pF filter ahead of both sections left the split.

At tt (code 6) and ff_hot (code 2) the stopband has two minima today as well, with every bias line held ideal (2.036 and 2.222 MHz at tt, 1.988 and 2.186 MHz at ff_hot), and on the extracted core at tt they sit at 2.001 and 2.052 MHz. They are most likely the resonator's zero and the sections' zeros, which part at every corner. So the two nulls that the earlier follower run saw at tt and ff_hot were not caused by vbp's impedance. vbp does set how deep the tt notch is, though. With the follower the deeper tt null fell from 81 to 44 to 46 dB whatever vbp's impedance at 2 MHz (4.0, 10.7 and 21.3 kOhm, against 23.2 kOhm today), and a 5 pF capacitor from vbp to vdd didn't restore it. Holding vbp ideal did the same (46 dB).

## Fix

Each end section takes vbn_s through 100 kOhm of res_high_po onto its own 20 pF MIM (vbn_s1 and vbn_s3 in `netlist/notch.spice`), as the VCM lines already do. Section 1 alone was enough at ss_cold, but at tt it made the 2.05 MHz null the deeper one, and `testmode` at tt read 5.6 %. The two filters cost 40 pF of MIM and draw no current. In test mode M8 parks vbn_s, and the section tail lines follow with a time constant of 2 us, well inside the counter's 20 us wait.

At ss_cold `testmode` now reads 30.3 % instead of 27.0 %. The oscillator did not move (1.5532 MHz), but the notch it is compared with is now the single null at 2.2275 MHz, where before the bench picked the lower of two nulls at 2.128 MHz. ota_bias, the vbp sink and the fold ratio are unchanged, so `ota_dc` still reads the margins above. The ss_cold test-mode error needs the oscillator's amplitude brought down to the OTAs' linear range, or an OTA that fits 1.62 V at -40 C, before the trim reaches code 14.

## Figures

Every "before" figure is from commit fcac7a7 and every "after" figure from the commit that adds this note. `trim_sweep` and `ota_dc` run on the schematic, `testmode` and `notch` on the extracted core.

| bench | corner | figure | before | after | command |
|---|---|---|---|---|---|
| ota_dc | ss_cold | margin of M2, M5, M13 at code 13 | -18, 16, 35 mV | unchanged | `signoff sim signoff/sylna.toml ota_dc --corner ss_cold --schematic --at low=13 --at high=15 -j 1 --out build/sim/base_otadc_ss` |
| ota_dc | ss_cold | margin of M2, M5, M13 at code 15 | -37, -4, 10 mV | unchanged | same run |
| trim_sweep | ss_cold | nulls at code 10 (MHz) | 1.928, 2.048 | 1.980 | `signoff sim signoff/sylna.toml trim_sweep --corner ss_cold --schematic --at low=10 --at high=15 -j 1 --out build/sim/f2_ts_ss` (before: `--out build/sim/base_ts_ss`) |
| trim_sweep | ss_cold | nulls at code 13 (MHz) | 2.133, 2.316 | 2.152 | same runs |
| trim_sweep | ss_cold | nulls at code 15 (MHz) | 2.233, 2.465 | 2.257 | same runs |
| trim_sweep | ss_cold | notch / oscillator, codes 10 to 15 | 1.049, 1.078, 1.104, 1.127, 1.162, 1.217 | 1.017, 1.031, 1.034, 1.049, 1.072, 1.114 | same runs |
| testmode | tt | f_error_pct | 3.20 (notch 2.0011, osc 1.937) | 3.12 (notch 1.9996, osc 1.9372) | `signoff sim signoff/sylna.toml testmode --corner tt --samples 0 -j 1 --out build/sim/f2_tm_tt` (before: `build/sim/base_tm_tt`) |
| testmode | ff_hot | f_error_pct | 7.16 (notch 2.0422, osc 1.896) | 5.26 (notch 2.0014, osc 1.8962) | `signoff sim signoff/sylna.toml testmode --corner ff_hot --samples 0 -j 1 --out build/sim/f2_tm_ff_hot` (before: `build/sim/base_tm_ff_hot`) |
| testmode | ss_cold | f_error_pct | 27.01 (notch 2.1279, osc 1.5532, trim 14) | 30.27 (notch 2.2275, osc 1.5532, trim 14) | `signoff sim signoff/sylna.toml testmode --corner ss_cold --samples 0 -j 1 --out build/sim/f2_tm_ss_cold` (before: `build/sim/base_tm_ss_cold`) |
| notch | tt | atten_2m_db, f_notch_mhz at 27 C, 1.8 V | 111.72 dB, 2.0011 | 109.92 dB, 1.9996 | `signoff sim signoff/sylna.toml notch --corner tt --samples 0 -j 1 --out build/sim/f2_notch_tt` (before: `--at temp=27 --at vdd=1.8 --out build/sim/base_notch_tt`) |
| notch | ss_cold | atten_2m_db, f_notch_mhz at -40 C, 1.62 V | 62.42 dB, 2.1279 | 63.35 dB, 2.2275 | `signoff sim signoff/sylna.toml notch --corner ss_cold --samples 0 -j 1 --out build/sim/f2_notch_ss_cold` (before: `--at temp=-40 --at vdd=1.62 --out build/sim/base_notch_ss`) |
| notch | ff_hot | atten_2m_db, f_notch_mhz at 85 C, 1.98 V | 87.65 dB, 2.0422 | 103.62 dB, 2.0014 | `signoff sim signoff/sylna.toml notch --corner ff_hot --samples 0 -j 1 --out build/sim/f2_notch_ff_hot` (before: `--at temp=85 --at vdd=1.98 --out build/sim/base_notch_ff`) |
| notch | tt, ss_cold, ff_hot | f_notch_mhz over -40 and 85 C, 1.62 and 1.98 V | 1.721 to 2.293 (CI run of commit cb59cc5) | 1.785 to 2.289 | the three "after" notch runs above |
| supply | tt | idd_ma | 0.79 (CI run of commit cb59cc5) | 0.791 | `signoff sim signoff/sylna.toml supply --corner tt --samples 0 -j 1 --out build/sim/f2_supply_tt` |

At codes 11 and 12 the ss_cold sweep still shows two nulls 1 % apart and within 2 dB (2.029 and 2.047 MHz, 2.092 and 2.111 MHz), against 6 to 9 % before.

## Attempts

The development runs are ngspice on the deck of the `trim_sweep` run `build/sim/base_ts_ss`, with its header taken to the other corners and ota_bias or the notch netlist edited. The extracted-core runs take the cells of `build/sim/f1_tm_tt`. Depth is counted under the gain at 1.6 MHz, and the oscillator is read over 10 periods after 20 us as in `trim_sweep`.

| attempt | where | result |
|---|---|---|
| level shift: M2 and M3 drain on a new node, NMOS follower W=4 L=1 from it to vbp, 20 kOhm to vss, 10 pF from the node to vdd | schematic, ss_cold, code 13 | M2 544 mV, INT2 fold source -48 mV, M5 -91 mV. One null at 1.992 MHz, oscillator 1.724 MHz (ratio 1.155) |
| the same | schematic, ss_cold, code 10 | fold source -12 mV, notch 1.870, oscillator 1.760 MHz |
| the same | schematic, ss_cold, code 15 | vbp at 0 V, M2 74 mV, fold source -44 mV, M5 -115 mV, one null at 2.097 MHz |
| the same | extracted, ss_cold, code 14 | oscillator 1.341 MHz (1.553 today), notch 2.054 MHz |
| the same | extracted, tt, code 6 | one null at 1.992 MHz, 42.6 dB deep (73.0 today), oscillator 1.937 MHz as today |
| follower W=1 L=1 over 40 kOhm, and W=1 L=2 over 80 kOhm | schematic, tt, code 6 | vbp at 10.7 and 21.3 kOhm, nulls 46.3 and 43.6 dB deep (72.7 and 80.5 today) |
| follower as first, 5 pF MIM from vbp to vdd | schematic, tt, code 6 | 45.8 and 43.4 dB deep |
| today's bias with 5 kOhm fold-source degeneration (OTA change, for diagnosis only) | schematic, ss_cold, code 13 | fold source 82 mV, fold diode 4.2 uA, oscillator 1.929 against 2.114 MHz |
| level shift with 5 kOhm fold-source degeneration (diagnosis only) | schematic, ss_cold, code 13 | fold source 34 mV, fold diode 6.0 uA, oscillator 1.627 against 2.127 MHz |
| 50 pF on the shared vbn_s | schematic, ss_cold, codes 10, 13, 15 | one null at codes 10 and 13, at code 15 a second at 2.43 MHz 9 dB weaker |
| filter for section 1 only (100 kOhm, 20 pF) | `testmode` and `notch` on the extracted core (`build/sim/f1_*`) | ss_cold one null at every code from 10 to 15 (`build/sim/f1_ts_ss`), but testmode tt 5.58 % (notch 2.0521), ss_cold 29.4 %, ff_hot 5.53 %, notch tt 104.3 dB |
| filters for both sections | kept | figures above |

The follower loop was stable in every transient (vbp moved by 0.3 mV over 20 us at ss_cold), so none of the oscillator shifts above comes from the loop itself.

`trim_sweep` named the resonator's OTAs without the core's level (`xresonator.xint2` instead of `xresonator.xcore.xint2`), so its margin lines left out INT2, DIF2 and their copies and every run logged about 250 ngspice errors a code. The names now include `xcore`. The "before" and "after" sweeps above ran with the old names, which does not touch their notch and oscillator figures.
