# Metal1 notches at the upright mirror resistors

**Seen in:** `signoff run signoff/resonator.toml --only lock,drc,lvs,pex -j 1 --out build/sim/l2_drawn3`, the first core with the mirror resistors standing upright and the row tracks crossing them. Magic and KLayout both reported met1.2 (spacing under 0.14 um) in 0.03 um high slivers beside the end contacts of a few resistors. LVS passed.

**Cause:** a resistor's end contact is 0.25 um wide in metal1 and the stub from it to its track was 0.23 um, the width used for the MOSFET stubs. Where the track lies just past the end of the contact, the via's 0.32 um pad and the contact leave a short stretch of the narrower stub between them, and the two steps form notches that count as spacing errors.

**Fix:** a resistor's end stubs are drawn 0.32 um wide, as wide as the via pad, so the stub covers both the contact and the pad. The body tap stub keeps its 0.23 um (build/sim/l2_drawn4, then build/sim/l2_drawn, no violation).
