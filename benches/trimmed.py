#!/usr/bin/env python3
"""Signoff command bench of a trimmed channel: python3 benches/trimmed.py BENCH."""

import argparse
import os
import sys
from pathlib import Path

# one thread a run, so numpy's BLAS must not start one per core
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sylna import MeasurementError  # noqa: E402
from sylna.bench import BENCHES, run  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim the channel through its test-mode code, then measure it.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument(
        "--netlist", action="append", metavar="FILE",
        help="channel netlist in place of the project's own (repeat for more files)",
    )
    parser.add_argument(
        "--counter", metavar="IMAGE",
        help="compiled counter for the channel bench in place of build/rtl/counter.vvp",
    )
    arguments = parser.parse_args(argv)

    try:
        figures, reads = run(arguments.bench, netlists=arguments.netlist, counter=arguments.counter)
    except (MeasurementError, OSError) as error:
        print(f"trimmed.py {arguments.bench}: {error}", file=sys.stderr)
        return 1

    print("trim reads (trim: code) " + ", ".join(f"{trim}: {code}" for trim, code in reads.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
