# Counter co-simulation ran only once per ngspice session

**Seen in:** the first cut of the `channel` bench, which ran one transient for each trim read. The second transient printed "This VVP simulation has already run and can not be reused", and the counter's outputs stayed at zero. A repeated run could also hang.

**Cause:** Icarus's library keeps a global flag once its simulation has run, and d_cosim loads it once for the session.

**Fix:** every trim read of the channel bench happens inside one transient. The driver stops the transient when done rises (`stop when` and `resume`), reads the code half a clk32 period later, changes the trim and pulses test_en again. The two-tone measurement then runs on a second copy of the channel loaded without the counter. ngspice draws the same mismatch sample on each load, and the bench checks it by comparing the operating points of both copies.
