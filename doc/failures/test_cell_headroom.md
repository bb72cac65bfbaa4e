# Test-mode oscillator died at ss_cold after vcm rose

**Seen in:** `testmode` at ss_cold (signoff sim, schematic) once vcm had moved from 1.03 to 1.12 V. The part trimmed at 27 C, but at -40 C and 1.62 V the run stopped with a dead oscillator (22 clk_osc edges). In a development transient at code 12 the swing on c2 fell from 68 to 21 mV peak to peak between 3 and 11 us, while the same cells with the first channel's bias cell grew from 111 to 195 mV.

**Cause:** the pair of the negative-gm cell hangs from vcm, so its common source rose with vcm, while its drain on the PMOS mirror side (pd) sits one Vsg of a W=2 L=2 PMOS below a 1.62 V supply. At ss_cold that left the c2-side pair device too little drain voltage, and g_neg fell below the loss G_T.

**Fix:** the mirror M3 and M4 went from W=2 L=2 to W=4 L=1. The W/L of 4 lifts pd, and the gate area stays at 4 um2. A W=8 L=2 mirror oscillated too, but the pole at pd then moved the tt oscillator 1.6 % lower, to f_error_pct 3.3 %. With W=4 L=1 `testmode` reads an amplitude error of 3.2 % at ss_cold and f_error_pct 1.5 % at tt.
