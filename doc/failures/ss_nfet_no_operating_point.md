# No operating point at ss with the detector tail at W=0.42 L=20

**Seen in:** `testmode` and `resonator` at ss_cold (signoff sim, runs `build/sim/g1_testmode_ss_cold` and `build/sim/g1_resonator_ss_cold`) once the amplitude loop was in `c2_test`. The first trim read, at 27 C and 1.8 V, stopped with "Transient op failed, timestep too small". Every point of the resonator bench stopped the same way. tt and ff_hot ran.

**Cause:** the kit's ss model of an nfet_01v8 at W=0.42 and L=20. A diode-connected device of that size fed with 0.15 uA, on its own in a deck with the run's header, finds no operating point at ss and 27 C, and ngspice reports a singular matrix at the device's drain. The same deck converges at -40 and 85 C, at tt and ff, and at W=0.5 or L=16. So it is a gap in the model at one point, not a fault of the loop. The detector tail M16 and the reference M17 were both W=0.42 L=20.

**Fix:** M16 and M17 are now W=0.5 L=20. Both move together, so the reference stays at 3/8 of the detector tail, and the tail rises from about 0.37 to 0.45 uA. L=20 is the longest the models take (L=24 gives no model). The diode deck converges at W=0.5 L=20 from 0.05 to 2 uA at -40, 27 and 85 C.

The tiny deck is in no bench. It is an nfet diode fed from a current source, with the header of the failed run and `.temp 27`.
