# Resonator latched in test mode

**Seen in:** the operating point of the notch with test_en high at tt (development run). i2 sat at the supply and c2 at 1.69 V, and no oscillation started.

**Cause:** DIF2's test output to i2 was wired as a -1 copy (gp1, gn2). The two-integrator loop then had positive feedback at DC instead of a 90-degree rotation.

**Fix:** the test output is a +1 copy (gp2, gn1), as the signal-flow table asks. The loop then oscillated at 1.955 MHz with the notch at 1.995 MHz.
