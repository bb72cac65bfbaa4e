# Input stage: amplifier headroom at ss_cold and output offset

**Seen in:** development runs of the input stage with the outputs held at 1.1 V. In the first cut at ss_cold the amplifier's PMOS load and the NMOS pull-down of the PMOS bias diode were in triode, the regulation loop gain was 2.7 and each output sank 3.6 uA. A later cut carried 0.8 and 1.4 uA of offset at tt and ff_hot. Later, with the cascode gate stacked on the NMOS bias diode, the outputs sank 7.4 uA at tt with t_in at 17 uA.

**Cause:** the body effect of MCG puts its gate at in plus 0.8 V, so g reached 1.51 V at ss_cold and left 0.11 V for a PMOS load. A PMOS bias diode with 0.25 V of degeneration left 0.13 V for its pull-down. The output bias D is the difference of the fold current (about 42 uA) and the common-gate sink (34 uA), so a 1 % error in either is 5 % of D, and the PMOS fold and the NMOS sink came from different mirrors working at different drain voltages. Every degeneration voltage scales with t_in, and at 17 uA the stacked cascode bias pushed the PMOS feeding it out of saturation.

**Fix:** the amplifier has a resistor load, which needs no saturation voltage. MBP, an undegenerated finger of the t_in diode, only sets the scale of one PMOS chain. The fold current (MPF) and the NMOS bias unit (MPN into MND) both come from that chain, so their errors cancel in D, and RDD drops the drain of MND to the level of in. The cascode gate has its own half-unit branch (MPC into MNC). The outputs now carry under 0.6 uA of offset for t_in from 6 to 17 uA at tt, ss_cold and ff_hot (development runs).
