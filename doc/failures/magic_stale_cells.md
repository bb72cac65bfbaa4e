# A second layout run placed stale cells

**Seen in:** the second run of `layout/resonator_core.tcl` in the same folder. Magic printed "Timestamp mismatches found" and "Can't place a cell on an exact copy of itself", and the GDS held the row cells of the run before.

**Cause:** the script saved each row cell as a .mag file, and `load` on the next run read those files back instead of starting an empty cell.

**Fix:** the script saves nothing and only writes the GDS, and the Makefile removes any .mag in build/layout before Magic starts.
