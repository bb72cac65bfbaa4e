# Test-mode core read 23 % slow

**Seen in:** the first cut of the channel bench's trim reads on the test-mode core (bias, trim, resonator with its test cells, squarer and counter), at tt. The core chose trim 11 and read 306 there, while the whole channel read 221 at trim 11 and 263 at trim 6. A 12 us test-mode transient at trim 6 put clk_osc at 1.587 MHz on the core and 1.950 MHz on the whole channel (12 us development transients, not a committed bench).

**Cause:** the core ended the resonator's copies into i1, a1, i3 and a3 on 1 MOhm to VCM. VCM leaves the bias cell through ten res_high_po segments, about 3.7 MOhm, so those ends pulled it from 1.144 V to 0.941 V and put 36 mV of ripple on it, and the A nodes swung 1.5 V. Every resonator OTA takes VCM as its reference.

**Fix:** the ends go to ground through 1 MOhm, as the whole channel's off input stage and sections leave them near the rails anyway. The core then ran at 1.955 MHz against the whole channel's 1.950 MHz, and VCM at 1.145 V. The channel bench also reads the whole channel once at the chosen trim and fails when the two codes are more than 2 counts apart.
