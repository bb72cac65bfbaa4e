# Section zeros 2.7 % above the resonator's

**Seen in:** the notch bench at tt, 27 C and 1.8 V on the extracted core (`signoff sim signoff/sylna.toml notch --corner tt --at temp=27 --at vdd=1.8 --samples 0 -j 1`, /tmp/zeros/notch_tt_base, commit 812dc79 with the null search of 8fd7122). The trimmed channel showed two nulls, 1.9963 MHz at 112.0 dB and 2.0426 MHz at 106.2 dB. The model bench (/tmp/zeros/model_tt_base) put section 1's zero at 2.0269 MHz, section 3's at 2.0256 MHz and the resonator's at 1.9720 MHz.

**Cause:** the section capacitors were the ideal values at 63 uS less an estimate of each node's parasitic load, about 0.45 pF on i1 and i3 and 67 fF on c1 and c3. The model's block runs give 23.9 fF and 17.5 fF, mostly OTA inputs and output copies, and a copy gm of 62.3 uS. So the sections' node capacitances came out 1.4 to 2.0 % below the ideal ones, while the resonator's capacitors were chosen for the core's extracted totals (mim_fringe_extracted.md).

**Fix:** each section capacitor is predistorted from the model's zeros (doc/model.md, Predistorting the section capacitors): xcc1 78.81 to 80.04 um, xcl1 30.51 to 30.89 um, xcc3 78.81 to 80.02 um and xcl3 30.51 to 30.88 um. The model's three zeros at tt are now 1.9720, 1.9720 and 1.9719 MHz (/tmp/zeros/model_tt_p1). The channel shows one null, at 2.0046 MHz and 110.2 dB (/tmp/zeros/notch_tt_p1), and hand runs with the sections detuned apart put its three zeros within 0.4 % of each other.

The notch rows at every corner's temperature and supply ends, before (hand AC runs of each point's own trimmed deck on the old section netlist, in /tmp/zeros/split, trim as the bench chose it) and after (the notch bench, /tmp/zeros/notch_tt_ends, notch_ss_ends and notch_ff_ends). The hand runs give the bench's figures to the last digit on the new netlist.

| corner, temp, vdd | atten_2m_db before, after | f_notch_mhz before, after | dev_0m5_db before, after | dev_8m_db before, after |
|---|---|---|---|---|
| tt, −40 C, 1.62 V | 92.6, 102.1 | 2.0911, 2.0428 | 0.000, −0.011 | −0.431, −0.388 |
| tt, −40 C, 1.98 V | 70.9, 79.1 | 2.1746, 2.1310 | −0.024, −0.037 | −0.621, −0.585 |
| tt, 85 C, 1.62 V | 76.6, 69.9 | 1.8670, 1.8402 | −0.111, −0.122 | −0.959, −0.917 |
| tt, 85 C, 1.98 V | 97.0, 82.1 | 1.9290, 1.9255 | 0.008, 0.001 | −0.828, −0.790 |
| ss_cold, −40 C, 1.62 V | 63.5, 68.9 | 2.2273, 2.1695 | −0.002, −0.014 | −1.468, −1.393 |
| ss_cold, −40 C, 1.98 V | 57.6, 62.2 | 2.2114, 2.2165 | −0.039, −0.052 | −0.704, −0.670 |
| ss_cold, 85 C, 1.62 V | 63.5, 58.5 | 1.7813, 1.7762 | −0.040, −0.045 | −0.391, −0.353 |
| ss_cold, 85 C, 1.98 V | 57.6, 53.6 | 1.8060, 1.7636 | 0.021, 0.019 | −0.832, −0.798 |
| ff_hot, −40 C, 1.62 V | 90.6, 76.7 | 1.9789, 1.9369 | 0.032, 0.024 | −0.411, −0.371 |
| ff_hot, −40 C, 1.98 V | 99.9, 103.0 | 2.0583, 2.0160 | −0.001, −0.012 | −0.531, −0.492 |
| ff_hot, 85 C, 1.62 V | 78.6, 72.3 | 1.8796, 1.8527 | −0.117, −0.129 | −0.938, −0.895 |
| ff_hot, 85 C, 1.98 V | 103.4, 88.0 | 1.9554, 1.9605 | 0.004, −0.005 | −0.737, −0.698 |

Every row that was met is still met, and the 8 MHz gain is 0.03 to 0.08 dB better everywhere, though passband_8m at ss_cold, −40 C and 1.62 V still fails at −1.39 dB. The notch now spans 1.764 to 2.217 MHz against 1.781 to 2.227 MHz, so the low end is 0.2 % from its limit at ss_cold, 85 C and 1.98 V, where the zeros part again (nulls at 1.764 and 1.729 MHz).

Other figures that moved, each from one run at the corner's own point:

| figure | before | after | run |
|---|---|---|---|
| test-mode f_error_pct, tt | 2.42 % (CI run of 264e190) | 2.86 % | /tmp/zeros/testmode_tt |
| test-mode f_error_pct, ff_hot | 2.18 % (CI run of 264e190) | 2.44 % | /tmp/zeros/testmode_ff |
| test-mode f_error_pct, ss_cold | 8.21 % (CI run of 264e190) | 5.76 % | /tmp/zeros/testmode_ss |
| model f_error_pct, tt, ss_cold, ff_hot | 1.50, 0.61, 1.05 % | 1.63, 0.69, 1.92 % | /tmp/zeros/model_*_p1 |
| input noise at 700 kHz, tt | 30.96 pA/rtHz | 31.42 pA/rtHz | /tmp/zeros/noise_tt_base, /tmp/zeros/noise_tt |
| trimmed notch, 12 samples at tt | 1.626 to 2.268 MHz, 3 outside (CI run of 264e190) | 1.602 to 2.228 MHz, 1 outside | /tmp/zeros/notch_tt_mc |
| attenuation, 12 samples at tt | 56.0 dB at worst (CI run of 264e190) | 55.9 dB at worst | /tmp/zeros/notch_tt_mc |

The test-mode error grew at tt and ff_hot because the merged null sits above the resonator's own, and it still meets its 3 % row there. The thd, tempco, ladder and channel benches were not run on the new capacitors.
