#!/usr/bin/env python3
"""One counted read of the channel bench in a process of its own: python3 benches/counted_read.py REQUEST."""

import os
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sylna.bench.counted_read import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
