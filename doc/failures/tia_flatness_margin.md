# TIA was flat to 8 MHz only at 47 degrees

**Seen in:** the TIA loop gain at tt, 10.5 uA bias, with the sampler replaced by 600 Ohm and 0.5 pF (development runs). With C_F chosen for less than 0.2 dB of deviation at 8 MHz the phase margin was 47 degrees, and with 6 uA of bias it fell to about 40 degrees with 0.3 to 0.6 dB of peaking.

**Cause:** two things shared the margin. The feedback network alone costs about 23 degrees at crossover, because the 0.2 pF source and the input pair sit across R_F and only C_F leads. The amplifier added 16 degrees of excess phase at 36 MHz, mostly from the fold cascode and mirror nodes, while a 3 kOhm nulling resistor put its zero far above crossover. Series resistance in the sampler made almost no difference, so the 0.5 pF load was not the cause.

**Fix:** the nulling resistor went to 23 kOhm, which puts a left-half-plane zero near 100 MHz and cancels most of the amplifier's excess phase. The input pair went from W=20 L=1 to W=10 L=0.5 to lighten the in node, and the fold current from half to the full pair current. C_F was then reduced to 26 fF. tia_stb at 10.5 uA then gave 72.6, 86.3 and 59.5 degrees and +0.02, -0.16 and +0.12 dB at tt, ss_cold and ff_hot. After the input capacitor of tia_ringing_in_hold.md, the sign-off run gives 70.7, 82.6 and 59.9 degrees.

**Open:** the loop bandwidth follows the bias current, because the pair sits near weak inversion. At ff_hot with 6 uA the margin is 44.5 degrees and the deviation at 8 MHz +0.33 dB, and at ss_cold with 17 uA the deviation is -0.27 dB. The bias and trim cells at trim 6 deliver 16.3 uA at ff_hot and 6.0 uA at ss_cold (development run), where the margin is 71 and 69 degrees. The trimmed part at ff_hot runs at trim 0, about 9.3 uA, and tia_stb has not been run at that current.
