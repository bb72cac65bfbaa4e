# Gated copies switched on their mirror gates

The four gated copies of resonator_core (INT2 to c2 and DIF2 to i2 in test mode, DIF2 to c2 and A2 in normal mode) used to take their mirror gates through minimum NMOS passes, W=0.5 L=0.15 with the gate at vdd, and park them at the rails when off.

**Seen in:** `testmode` on the extracted core at ss_cold, -40 C and 1.62 V. The oscillator ran at 2.045 MHz against a notch at 2.227 MHz (8.2 %, CI run of commit 264e190), while the schematic core read an oscillator above the notch. Once the fold current was restored to half a unit by the new bias lines (doc/failures/ota_headroom_hot.md), the same point read 1.315 MHz against 2.234 MHz (41 %).

## Cause

gn, the NMOS mirror gate, sits at 0.78 to 0.89 V at ss_cold, -40 C. An NMOS pass with its gate at 1.62 V then has 0.73 to 0.84 V of gate drive against a threshold near 0.9 V with its body effect, so it conducts below threshold. The copy's mirror gate follows gn through that resistance and its own gate and wiring capacitance, and the copy's pole falls to a few MHz. A lagging copy in the two-integrator loop lowers the oscillation frequency. The extraction adds wiring to each gate, which is why the drawn core read lower than the schematic. Raising the fold current lifts gn by about 0.1 V, which took the pass further below threshold and the oscillator down to 1.3 MHz.

A PMOS pass is no better there, since gn is within a threshold of both rails at 1.62 V.

## Fix

The copies are now switched on their cascode gates, which carry no signal. vbpc reaches the PMOS cascode through an NMOS pass (vbpc sits between 0.2 and 0.6 V) and vbnc reaches the NMOS cascode through a PMOS pass (vbnc sits near 1.2 V). When a copy is off, its cascode gates are parked at vdd and vss, so the copy carries no current. The mirror devices stay on gp and gn directly, like every other copy. resonator_core was redrawn with the same script, and DRC, LVS and the extraction pass.

| run | point | oscillator | notch | f_error_pct |
|---|---|---|---|---|
| `trim_sweep`, schematic, code 14, gate passes | ss_cold, -40 C, 1.62 V | 1.976 MHz | 2.254 MHz | 12.3 |
| `trim_sweep`, schematic, code 14, cascode passes | ss_cold, -40 C, 1.62 V | 2.389 MHz | 2.249 MHz | 6.2 |
| `testmode`, extracted core, gate passes | ss_cold, -40 C, 1.62 V | 1.315 MHz | 2.234 MHz | 41.2 |
| `testmode`, extracted core, cascode passes | ss_cold, -40 C, 1.62 V | 2.122 MHz | 2.219 MHz | 4.38 |
| `testmode`, extracted core, cascode passes | tt | 1.958 MHz | 2.061 MHz | 4.99 |
| `testmode`, extracted core, cascode passes | ff_hot | 1.913 MHz | 2.004 MHz | 4.56 |

These are development runs with the first bias lines of this change (attempt 1 in doc/failures/ota_headroom_hot.md), before the section capacitors were predistorted: `signoff sim signoff/sylna.toml trim_sweep --corner ss_cold --at temp=-40 --at vdd=1.62 --at low=14 --at high=14 --schematic -j 1` (the cascode-pass line from the same deck with the gated cell edited in its cells.spice), and `signoff sim signoff/sylna.toml testmode --corner CORNER --samples 0 -j 1`. With the bias lines as kept and the predistorted section capacitors, `testmode` on the extracted core reads 0.07 % at ss_cold (2.138 against 2.140 MHz), 2.81 % at tt and 2.42 % at ff_hot (development run at commit cb86e22).
