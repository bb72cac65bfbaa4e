# Pair current short of its target

**Seen in:** the operating point of the notch at tt (development run). Each pair device carried 8.6 uA instead of 10.5 uA, gm was 61 uS, and the notch sat at 1.51 MHz.

**Cause:** with vcm at 1.05 V the tail's drain sits near 0.2 V, where a W=8 L=2 tail at 21 uA is at the edge of saturation, while its bias diode sits at 0.76 V.

**Fix:** the tail and its bias unit were doubled in width (W=16 and W=8, L=2), which lowers the overdrive to about 0.14 V. The pair then carries 9.6 uA (gm 64 uS), and the ladder capacitors were scaled to that gm and the parasitic load, which put the notch at 1.995 MHz at trim 6 with ideal bias.
