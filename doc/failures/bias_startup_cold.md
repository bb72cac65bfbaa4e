# Bias start-up left on at -40 C and 1.98 V

**Seen in:** `bias_dc` over -40, 27 and 85 C and 1.62 and 1.98 V at tt, ss_cold and ff_hot (`signoff sim signoff/sylna.toml bias_dc --corner tt,ss_cold,ff_hot --at temp=-40,27,85 --at vdd=1.62,1.98 -j 3 --out build/sim/g2_bias_dc`). At -40 C I_ref rose 14 % and iptat 52 % from 1.62 to 1.98 V, against 3.5 % and 3.4 % at 27 C. The resonator followed. At tt it ran at 1.993 MHz at -40 C and 1.62 V and at 2.202 MHz at 1.98 V (`resonator`, run `build/sim/g2_resonator_tt`), and the cold notch at 1.98 V was the channel's highest.

**Cause:** the start-up branch did not turn off. At -40 C and 1.98 V the node su sat at 0.64 to 0.71 V at every corner, and each kick device (MS4, MS5) pulled 0.23 to 0.30 uA out of vp and vqp. The pull-up is two L=20 pfets with their gates on vss, so its current grows with the square of the overdrive, from 0.16 uA at 1.62 V to 0.39 to 0.48 uA at 1.98 V. The pull-down that sees the PTAT loop (MS3, gate on vq) works in weak inversion, and at -40 C a W=4 L=0.5 device on vq sank less than that. The 0.28 uA kick is about a third of iptat, which explains most of the 52 %. The note on the earlier fix of this branch (bias_startup_left_on.md) gives no figure at -40 C.

**Fix:** MS3 is W=16 L=0.5. su now stays at 4 to 11 mV at every point of the same sweep, and the kick devices leak under 10 pA. The ratios from 1.62 to 1.98 V at -40 C are now these (run `build/sim/g3_bias_dc`, the same command):

| corner | I_ref before | I_ref after | iptat before | iptat after |
|---|---|---|---|---|
| tt | +13.8 % | +3.9 % | +52 % | +4.3 % |
| ss_cold | +16.3 % | +3.9 % | +61 % | +4.3 % |
| ff_hot | +10.7 % | +3.9 % | +40 % | +4.3 % |

At 1.62 V and at 27 and 85 C nothing moved. The wider device turns the kick off earlier in a start, so `startup` was run at -40 and 85 C and at 1.62 and 1.98 V at every corner with 1 and 100 us ramps (`signoff sim signoff/sylna.toml startup --corner tt,ss_cold,ff_hot --at temp=-40,85 --at vdd=1.62,1.98 -j 4 --out build/sim/g3_startup_sweep`). Every start settled to the same I_ref and iptat as the operating point.
