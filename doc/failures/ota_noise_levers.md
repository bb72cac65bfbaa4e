# OTA noise levers, measured on the cell

One ±1 output of the first OTA gave 9.46 pA/rtHz at 700 kHz, and the channel needs 3.6 or less. Before resizing we measured each lever on its own, on the OTA cell with one loaded output, so that its price is known before it is combined with others. The noise is the `ota_noise` deck and the margin the `ota_dc` deck at ss_cold with trim 15. For each lever the cell netlist was changed by hand and both decks were run with ngspice on the signoff headers for tt and ss_cold (development runs, not committed). The cell current includes the bias lines of `ota_bias` and one output. The phase is that of the output current against the input voltage, and it is what the A-node loops see from every OTA in them.

## Levers

| lever | change from the first cell | noise, one output (pA/rtHz) | gm (uS) | least margin, ss_cold (mV) | cell current (uA) | phase at 8 / 25 / 60 MHz (deg) |
|---|---|---|---|---|---|---|
| none | first cell | 9.46 | 63.1 | 23 (tail) | 81.6 | -2.1 / -6.5 / -15.7 |
| NMOS mirror degeneration | 10k under every NMOS mirror device | 5.96 | 62.6 | 13 (cross copy) | 81.5 | -2.8 / -8.6 / -20.6 |
| | 20k | 5.00 | 60.8 | -30 (cross copy) | 81.3 | -4.5 / -14.1 / -33.3 |
| | 20k, W=4 cascodes | 5.41 | 62.4 | 23 (tail) | 81.5 | -3.3 / -10.4 / -24.8 |
| | 33k, W=2 mirrors, W=6 cascodes | 4.72 | 62.1 | 23 (tail) | 81.4 | -5.1 / -16.0 / -37.5 |
| degenerated pair | W=8 L=2 pair, 6k in each source | 8.72 | 59.9 | 60 (fold source) | 80.7 | -3.1 / -9.7 / -23.3 |
| larger mirrors | NMOS mirrors W=2 L=1 | 6.92 | 63.2 | 23 (tail) | 81.6 | -3.2 / -10.1 / -24.1 |
| less mirror current | fold diodes at 3 uA | 7.92 | 62.8 | 23 (tail) | 72.0 | -2.6 / -8.2 / -19.7 |
| lower gm | half the tail and fold currents | 6.01 | 46.5 | 23 (tail) | 41.3 | -3.5 / -10.8 / -25.7 |
| smaller PMOS mirrors | PMOS diodes and copies W=2 | 9.42 | 63.0 | 23 (tail) | 81.5 | -2.0 / -6.2 / -14.9 |
| PMOS degeneration | 20k under every PMOS mirror device | 9.34 | 62.8 | 23 (tail) | 81.5 | -2.5 / -7.9 / -18.8 |

The split of the first cell's 89.4 pA²/Hz is pair 15.0, NMOS mirror devices 70.3, PMOS 3.2 and resistors 1.0. Mirror degeneration is by far the strongest lever. With 33k it leaves 2.7 pA²/Hz of NMOS mirror noise, and the pair then dominates. The degenerated pair takes the pair from 15.0 to 3.5 pA²/Hz.

## What each lever costs

The margin column hides where the headroom goes. Every NMOS copy sits under a cascode whose gate is the shared vbnc line, which leaves about 0.2 V across the mirror device at ss_cold. A degeneration drop of I·R comes out of that, so 20k under a W=1 cascode puts the copies in triode. Wider cascodes (a lower Vgs) buy back about 0.1 V, but they add drain capacitance on every A node and fold node.

The phase columns are the real price. Mirror degeneration moves every mirror pole down by about 1 + gm·R, because the gates of the copies are bootstrapped but the drain and overlap capacitances are not. The channel's A-node loops ring near 20 to 80 MHz once an OTA loses more than about 20 degrees at 60 MHz. With 10k on the W=1 mirrors the loops held a 1 uA step but THD rose to 3.3 %, so only 5k fits (see ota_noise_attempts.md).

The pair lever has two more costs. Its gate capacitance sits on the A nodes (RES and DIF have their + input there), and the ladder rang with it even without mirror degeneration. Degeneration also divides the trim's pull on gm by 1 + gm·R, which is about 2.8 here, and the trim is already short of reach at the corners.

Less mirror current is bounded by the 2.15 uA signal peak on each fold side and by the test-mode oscillation, whose amplitude on c2 (90 to 125 mV) drives the resonator OTAs' copies hardest. At 3.5 uA the copies clipped and the oscillator ran 28 % below the notch. The lower-gm row scales every current in the cell, so its mirrors carry 2.6 uA, which fails the same bound at ff_hot with trim 0. Smaller PMOS mirrors are free: they lower thermal noise and lighten the gp nodes.
