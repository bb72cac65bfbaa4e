# Squarer had no hysteresis

**Seen in:** a slow ramp of in through vcm (plus and minus 30 mV over 20 us) on the first squarer at tt (development run). The two trip points were 0.25 mV apart.

**Cause:** the cross-coupled load devices were drawn at 0.85 times the width of the fold diodes. With a loop gain of 0.85 squared around the cross-coupled pair there is no positive feedback, only a slightly higher load impedance.

**Fix:** the cross-coupled devices are 1.075 times the diodes (W=4.3 against W=4, both L=2). The same ramp gives 9.9 mV at tt, 8.7 mV at ss_cold and 10.6 mV at ff_hot. The hysteresis moves steeply with this ratio (19 mV at 1.2 in an earlier W=2 L=1 version), so it is set by this one width.
