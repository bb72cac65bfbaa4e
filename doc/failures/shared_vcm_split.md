# Stopband split by the shared VCM line

**Seen in:** `trim_sweep` and `testmode` at ss_cold (signoff sim, schematic), see cold_stopband_split.md. At code 13, -40 C and 1.62 V, `trim_sweep` found minima at 2.089 MHz (49.3 dB under 1 MHz) and 2.401 MHz (50.4 dB) with the oscillator at 1.997 MHz, so the notch row read 2.40 MHz and f_error_pct 16.1 %.

**Cause:** the stopband floor was set by a leak through VCM, and the two nulls were the ladder's zeros bent by that leak rather than arms tuned apart. Every INT and RES pair holds its negative input on VCM, and its tail follows the positive input, so each pair pushes part of its input swing into VCM through the gate capacitance. VCM is a 10 pF node behind 3.7 MOhm, about 7 kOhm at 2 MHz, so the kick reaches every other INT and RES OTA as an input error. At 2 MHz it read 8.4 V per ampere of mixer current, and section 1 alone fed 1.27 mA/A into it, section 3 0.17 mA/A and the resonator 0.11 mA/A. The sections' tail line vbn_s added a second path, because its pass device M7 conducts below threshold at ss_cold (0.87 V of gate drive) and leaves vbn_s high-impedance at 2 MHz.

We ruled out the other suspects first. At ss_cold and code 13 all nine pairs read 78.5 uS within 0.5 %, the sections on vbn_s as well, the input stage's a1 copy matched its i1 copy within 0.15 % and 0.43 degrees, and a1 and a3 both looked like 15.2 kOhm at 2 MHz. Scaling any one ladder capacitor by 10 % moved both nulls by 1 to 2 %, which two separate arm zeros would not do.

The table lists the development AC runs on the whole channel at ss_cold and code 13 (ngspice on the schematic cells of the `trim_sweep` run above, with probe-only changes). Attenuation is at 2 MHz against 1 MHz.

| change in the probe | nulls (MHz) | attenuation (dB) |
|---|---|---|
| none | 2.09, 2.40 | 48.6 |
| gated copies of DIF2 replaced by plain copies | 2.095, 2.325 | 50.3 |
| sections on vbn and vbp instead of vbn_s and vbp_s | 2.10, 2.395 | 48.3 |
| both of the above | 2.125, 2.305 | 50.0 |
| test cell removed, or A-node dampers removed | 2.09, 2.41, or 2.08, 2.425 | 48.5, 48.8 |
| ideal 1 uF on VCM | 2.09, 2.38 | 55.2 |
| ideal 1 uF on VCM, sections on vbn and vbp | 2.09 | 64.4 |
| ideal 1 uF on VCM, M7 at W=20 | 2.09 | 64.2 |
| ideal VCM for sections 1 and 3 only, M7 at W=20 | 2.09 | 64.0 |
| ideal VCM for the resonator only, M7 at W=20 | 2.08, 2.355 | 50.4 |
| 20 pF on the shared VCM, sections on vbn and vbp | 2.095, 2.28 | 57.7 |
| own 10 pF behind 1.1 MOhm for each section, M7 at W=20 | 2.105, 2.225 | 63.6 |
| own 20 pF behind 1.1 MOhm for each section, M7 at W=20 | 2.10, 2.21 | 63.8 |

A cascode-gated version of ota_output_gated (mirror gates wired straight, the cascode gates switched) gave the same nulls as the present cell once VCM was quiet, so the gated copies are not the cause. The series resistor hardly matters (1.1 and 3.3 MOhm gave the same nulls), but the capacitor must reach about 20 pF per section before the lower null is the deeper one.

**Fix:** sections 1 and 3 each take VCM through 100 kOhm of res_high_po onto their own 20 pF MIM (vcm1, vcm3 in notch.spice). The test cell and the squarer, which also hang a pair on VCM, get their own 2 pF behind 100 kOhm. Their share of the result was not measured on its own. The section pass device M7 in ota_bias went from W=1 to W=20 (four fingers). The cost is 44 pF of MIM.

| bench | corner | figure | before | after |
|---|---|---|---|---|
| notch | ss_cold | f_notch_mhz | 2.40 | 2.0987 |
| notch | ss_cold | atten_2m_db | above 52 | 67.5 |
| testmode | ss_cold | f_error_pct | 16.1 | 3.69 (osc 2.0213, trim 13) |
| testmode | tt | f_error_pct | not rerun | 2.03 (osc 1.9854, notch 2.0266) |
| notch | tt | atten_2m_db | not rerun | 107.5 |
| testmode | ff_hot | f_error_pct | not rerun | 5.82 (osc 1.9296, notch 2.0489, trim 2) |
| notch | ff_hot | f_notch_mhz | not rerun | 2.0489, 1.8965 to 2.1659 at the supply and temperature ends |

The "after" figures come from `signoff sim signoff/sylna.toml BENCH --corner C --schematic --samples 0`. The split is gone, but the deep notch now shows an offset that the shallow floor used to hide: the normal-mode resonance sits above the test-mode oscillator by 2.0 % at tt, 3.7 % at ss_cold and 5.8 % at ff_hot. A development run at ff_hot and code 2 saw the same (before, a shallow notch at 1.97 MHz with 45 dB at 2 MHz and the oscillator at 1.930 MHz; after, 2.05 MHz with 80 dB and 1.928 MHz). This offset is still open.

`trim_sweep` at ss_cold for codes 10 to 15 (`--at low=10 --at high=15`) shows where the split is gone and where it is not.

| code | nulls (MHz) | depth under 1 MHz (dB) | oscillator (MHz) | notch / oscillator |
|---|---|---|---|---|
| 10 | 1.893 | 86.7 | 1.907 | 0.992 |
| 11 | 1.964 | 82.9 | 1.963 | 1.000 |
| 12 | 2.034 | 79.6 | 2.007 | 1.013 |
| 13 | 2.099, 2.213 | 77.0, 75.4 | 1.943 | 1.080 |
| 14 | 2.155, 2.297 | 74.5, 74.1 | 1.998 | 1.078 |
| 15 | 2.201, 2.368 | 72.2, 72.9 | 1.924 | 1.231 |

From code 13 up a weaker second null returns and the oscillator falls away, which is where the sink that sets vbp (ota_bias M2) leaves saturation. The oscillator reading also differs between benches at code 13 (1.943 MHz here, 2.021 MHz in `testmode`), so it is not steady over the first 40 us at that code. We tried to hold M2 in saturation with an NMOS follower between the replica's drain and vbp (W=2 L=1 over 150 kOhm to vss) in a development run. At ss_cold it left one null, at 1.94 MHz with the oscillator at 1.912 MHz (code 13) and at 2.08 MHz with 2.019 MHz (code 15), but at tt and code 6 it gave two nulls at 1.98 and 2.035 MHz and at ff_hot and code 2 two nulls at 1.98 and 2.05 MHz with the oscillator at 1.936 MHz. The follower also needs compensation on the replica's drain, so it was not kept. The notch_frequency row also misses at the supply and temperature ends, 2.29 MHz at tt, -40 C and 1.98 V, and 1.705 MHz at ss_cold, 85 C and 1.98 V.
