# Start-up bench read a PTAT current that was not there

**Seen in:** benches/startup.sp at ss_cold with ramp_us=1. iptat_ua read 0.96 while the operating point gives 0.74, and a finer dump of i(vptat) jumped between 0.67 and 0.96 uA over the last microsecond, with every node steady to within 30 uV.

**Cause:** ngspice's default trapezoidal integration rings once the supply is flat and the time steps grow. The ringing sits in the capacitive part of the current through the 0 V sense sources, and at 1 uA it is a large fraction of the reading.

**Fix:** the bench uses `.options method=gear`. i(vptat) then stays at 0.739 uA from 5 us after the ramp to the end, and the iref_ua readings moved by up to 3 %.
