# Bias start-up branch stayed on

**Seen in:** the operating point of the first bias cut at tt (development run with the bias outputs held at 1.1 V). I_ref read 16.6 uA where the beta multiplier alone gives about 8 uA, iptat read 5.5 uA instead of 1 uA, and the start-up node su sat at 0.87 V.

**Cause:** the start-up pull-up (one pfet, W=0.42 L=20, gate at vss) was stronger than the two series pull-downs (W=1 L=1) gated by vn and vq. vq sits near 0.63 V, in weak inversion, so su never dropped below the threshold of the kick devices MS4 and MS5, and they kept pulling current out of vp and vqp.

**Fix:** the pull-downs are W=4 L=0.5 and the pull-up is two W=0.42 L=20 devices in series, which draw 0.27 uA at tt and 0.42 uA at ff_hot. su now settles at 25 to 34 mV and the kick devices leak under 10 pA. A single L=40 pfet was tried first, but the models have no bin for it and ngspice stops with "could not find a valid modelname".
