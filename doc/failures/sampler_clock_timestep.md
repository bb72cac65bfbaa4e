# Sampler transient stopped at clock edges

**Seen in:** the sampler bench at tt, with a 0.05 ns time step. ngspice stopped with "Timestep too small" at the start of a falling edge of clk (1.713 us), naming the branch of the clock source. Other step limits moved the stop to other edges, and some step limits ran through.

**Cause:** clk was driven through the 50 Ohm source resistance into nothing but the gates of the clock inverter and the boost switch devices, about 3 fF. That node has a time constant near 0.15 ps, and ngspice could not take the tiny step that the pulse breakpoint forced on it while the boost circuit switched. The same deck with the sampler replaced by an RC load ran at every step limit.

**Fix:** the sampler carries a 10 fF wire-load estimate on clk, which the clk32 route has anyway. With it the bench ran at step limits of 0.02, 0.03, 0.05, 0.1 and 0.2 ns. Benches that drive a bare gate through 50 Ohm can meet the same stop.
