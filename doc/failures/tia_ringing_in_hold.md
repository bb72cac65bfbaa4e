# TIA rang at 620 MHz in the whole channel

**Seen in:** `ladder_stb` at tt (signoff sim, schematic). The TIA output carried 570 mV peak to peak at 620 MHz before the input step, so late_ripple_mv read 565 mV. A 4 us transient of the same deck showed the ladder's A nodes quiet to under 1 mV and the oscillation only at lout and out.

**Cause:** `tia_stb` models the ladder as a 0.2 pF source, but the real ladder output at lout is two cascoded copies and the TIA's own gate, about 20 fF. With so little input capacitance the feedback factor through C_F stays near one far above the loop's crossover, and the loop oscillates. The held sampler leaves the output lightly loaded, which does not help.

**Fix:** a 0.2 pF MIM from in to vss inside the TIA cell, so the cell sees the source it was compensated for whatever drives it. The same 1.5 us transient then showed lout still to 0.06 mV. The signal path is unaffected because the ladder drives lout as a current source.
