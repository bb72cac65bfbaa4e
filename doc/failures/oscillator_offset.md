# Test-mode oscillator ran 4 % below the notch

**Seen in:** `testmode` at tt (signoff sim, schematic). f_error_pct read 4.0 % against the 3 % row, with the oscillator at 1.989 MHz and the notch near 2.07 MHz.

**Cause:** the negative-gm pair of `c2_test` was W=20 L=1, two fingers, and its gate sits on c2. In normal mode the cell is off and its gate is mostly overlap capacitance, in test mode it is in weak inversion and adds roughly a hundred femtofarads to C_C2 (1.69 pF). The oscillator therefore saw a larger C_C2 than the notch.

**Fix:** the pair went to W=5 L=0.25 with the same W/L, so it stays in weak inversion with a sixteenth of the gate area. f_error_pct fell to 1.3 %. The smaller pair also gave less negative gm, and the amplitude at 20 us was then 9.9 % short of its final value, so the tail went from 1.25 to 1.4 times iptat. The run then read f_error_pct 1.7 %, amp_error_20us_pct 2.0 % and a final amplitude of 91 mV on c2.
