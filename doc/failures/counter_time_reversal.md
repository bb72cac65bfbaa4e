# Counter reads voided by time reversals

**Seen in:** the channel bench at tt once its counter's clk32 no longer came from a pulse source (runs build/sim/ch_tt and build/sim/ch_tt3 before commit 78af4aa). The bench printed "Error: time reversal (2.944304e-05->2.944272516e-05) in Icarus Shim VPI!", and signoff voided the run, although every code matched its clk_osc edges. The same message came at the same time in the whole channel's read with and without a resume after done, and in the core's reads after test_en fell and the trim lines switched between reads.

**Cause:** d_cosim can't take back a step. When the counter's outputs change (done and the code, at the end of a read) more than d_cosim's output delay (1 ns by default) before the end of the step that ngspice is taking, d_cosim cuts the step back to the change, and Icarus has already run past it. The pulse clock of the first channel bench kept every step near a clock edge shorter than 1 ns, which hid this but cost six times the time points.

**Fix:** the counter's outputs come out 20 ns late, longer than the 10 ns step limit, so d_cosim passes them on without cutting a step. Nothing reads them but the bench. Each read also runs in a process of its own and ends once done has settled high, with test_en high throughout, so no read sees test_en fall or the trim switch. The counter's clk32 is a sine through the bridge, which sets no breakpoints, and each code is still checked against its clk_osc edges.
