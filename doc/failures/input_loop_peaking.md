# Input stage loop: low phase margin, then peaking at 8 MHz

**Seen in:** the first input stage cut, in a development testbench with the mixer source and a Tian probe at the MCG gate, at tt. With a PMOS current-source load on the regulation amplifier the phase margin was 26 degrees. A 200 fF capacitor on the amplifier output raised it to 47 degrees, but the input impedance at 8 MHz became 700 Ohm at 78 degrees, and the gain from the mixer's source current to the outputs rose by 0.5 dB at 8 MHz against 100 kHz.

**Cause:** the in node carries the mixer's 2 pF, so the pole gm/C of the common-gate device (about 30 MHz at 21 uA) is inside the loop. With a high-gain amplifier and a dominant pole the input impedance is inductive above a few MHz, and it resonates with the 2 pF of the source.

**Fix:** the amplifier is loaded by an 80 kOhm res_high_po, which gives a gain near 5 with its pole near 15 MHz, and the common-gate current went to 34 uA (gm about 0.6 mS). The input impedance at 8 MHz now sits at 40 to 46 degrees, which nearly cancels the 2 pF, and the -0.25 dB roll-off of the mirrors takes up the rest. From the source current to the outputs the gain at 8 MHz is within about 0.1 dB of the gain at 100 kHz at tt, ss_cold and ff_hot (development testbench). input_stb gives a phase margin of 49.8, 55.8 and 48.7 degrees at tt, ss_cold and ff_hot. The input impedance stays above the 300 Ohm target (443, 641 and 391 Ohm in input_stb). Reaching it needs about 0.9 mS in the common-gate device, which the current budget does not allow.

A sign slip in the development bench is worth keeping in mind for other loop benches. In Middlebrook's current injection the ratio is the current into the return side over the current into the forward side, without a minus sign. With the minus sign the phase of the loop gain rises with frequency.
