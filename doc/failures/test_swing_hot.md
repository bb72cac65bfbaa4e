# Test-mode swing over 65 mV at 85 C, and DIF2's fold side past 60 %

The amplitude loop of `c2_test` compares the detector's M15 current with a reference from M17 and steers the negative-gm pair's tail until the two are equal. The swing on c2 then follows nU_T, so it is largest at 85 C. The budget asks for 40 to 65 mV at every corner and temperature end, with DIF2's fold-side peak under 60 % of its rest current.

**Seen in:** `testmode` on the extracted core, which now prints `fold_peak_pct`, the largest excursion of either DIF2 fold side over the final ten periods against its value at the operating point. Each fold side is read as the voltage over its 5 kOhm degeneration, so the ratio is that of the currents. At the corners' own temperature the swing was inside the window, but at 85 C it reached 66.4 mV at tt and 69.8 mV at ss_cold.

## Cause

At 0.375 of the detector tail the loop settles where M15 has lost that share of its rest current, and at 85 C that takes more swing than 65 mV. At ss_cold, -40 C and 1.62 V the loop is near its end (c2_test M11 at -47 mV and M15 at -7 mV in test mode, `trim_sweep` on the schematic, `/tmp/testmode/ts2_ss`), so there the swing moves little with the reference.

The fold-side peak is a separate matter. DIF2 sees the whole swing on c2, and at ss_cold its fold sides rest at about 17 mV over their resistors (3 uA, where the plan keeps 5 uA for DIF2). At 49 mV on c2 they swing 78 % of that. Even at the window's lower end of 40 mV they would swing about 64 %, so no setting of the loop meets this line at ss_cold with today's OTA.

## Attempt, not kept

M17 went from W=0.5 to W=0.54 (three units), which raised the reference to 0.405 of the detector tail. Development decks on the extracted cells with M17 edited read 61.6 mV (W=0.52) at tt, 85 C, and 64.5 mV (W=0.52) and 58.9 mV (W=0.54) at ss_cold, 85 C, with 48.1 and 47.6 mV at tt and ff_hot, -40 C (W=0.54).

It was taken back after the mismatch samples were run. With the gated copies switched on their cascodes (gated_copy_gate_pass.md), mismatch sample 8 at tt read a dead oscillator at trim 6 (`signoff sim signoff/sylna.toml notch --corner tt --samples 12 -j 4`, development run at commit cb86e22 with W=0.54). The detector compares c2 with vcm at DC, and that sample's test-mode rest point puts c2 8 mV above vcm. At W=0.54 that offset alone takes M15's share down to the reference, so agc steers 1.96 of the 2.0 uA steered tail away from the pair at zero amplitude and the oscillation never starts. With W=0.5 the same sample's operating point keeps 1.08 uA in the pair and the oscillator starts (a development deck of that sample, cells edited). A detector that compares c2 with its own average would reject that offset, but its filter adds a conductance on c2 in normal mode too, and it was not built. So the swing at 85 C stays over 65 mV, as the table's "before" column shows.

Every run below is `signoff sim signoff/sylna.toml testmode --corner CORNER --samples 0 -j 1 [--at temp=T] --out /tmp/testmode/RUN` on the extracted core. The "before" runs are tm_tt, tm_tt_m40, tm_tt_85, tm_ss, tm_ss_85, tm_ff and tm_ff_m40, the "after" runs the same names with m17_ in place of tm_.

| corner, point, trim | amp_final_mv before | after | fold_peak_pct before | after | f_error_pct before | after |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V, 6 | 58.7 | 52.2 | 40.9 | 36.4 | 2.42 | 2.48 |
| tt, -40 C, 1.8 V, 6 | 50.2 | 48.0 | 49.9 | 47.8 | 4.06 | 4.05 |
| tt, 85 C, 1.8 V, 6 | 66.4 | 56.6 | 36.2 | 30.8 | 2.35 | 2.34 |
| ss_cold, -40 C, 1.62 V, 14 | 51.2 | 48.9 | 81.7 | 78.1 | 8.21 | 8.09 |
| ss_cold, 85 C, 1.62 V, 14 | 69.8 | 58.9 | 85.9 | 72.8 | 3.33 | 3.07 |
| ff_hot, 85 C, 1.98 V, 2 | 64.1 | 55.3 | 41.2 | 35.5 | 2.18 | 2.21 |
| ff_hot, -40 C, 1.98 V, 2 | 49.5 | 47.6 | 57.1 | 54.9 | 5.35 | 5.32 |

amp_error_20us_pct stays at 0.7 % or less in every run. With W=0.54 the swing lay within 47.6 to 58.9 mV everywhere. DIF2's fold-side peak stays over 60 % at both ends of ss_cold, and it waits on DIF2's fold current in the OTA's second pass.
