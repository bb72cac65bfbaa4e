# Trimmed benches failed at import on a fresh machine

**Seen in:** the first model and notch runs of this machine (`signoff sim signoff/sylna.toml notch --corner tt`). Every trimmed bench stopped at `from scipy.interpolate import CubicSpline` in `sylna/spectrum.py`, before any simulation.

**Cause:** `.ci/run` installed numpy, scipy and matplotlib with pip into the first `python3` on its PATH, but the command benches that signoff starts ran `/usr/bin/python3`, which had numpy and no scipy. An earlier machine had the Debian package installed by hand, which hid the missing step.

**Fix:** `.ci/run` installs python3-numpy, python3-scipy and python3-matplotlib from Debian whenever `/usr/bin/python3` can't import them, beside the pip install. On this machine the packages had already been installed by hand before the two clean-clone CI runs, so those runs did not exercise the new step.
