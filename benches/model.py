#!/usr/bin/env python3
"""Signoff command bench: the Python model from block simulations against the transistors' trimmed notch."""

import argparse
import math
import os
import sys
import time
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sylna import MeasurementError  # noqa: E402
from sylna.bench import TrimmedChannel  # noqa: E402
from sylna.model import analysis, blocks, parameters  # noqa: E402
from sylna.model.ladder import Ladder, ModelError, notch  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set, so this is not a signoff command bench run")
        values[name] = os.environ[name]
    return (
        Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]), Path(values["SIGNOFF_DIR"]),
        float(values["SIGNOFF_TEMP"]), float(values["SIGNOFF_VDD"]),
    )


def transistor_notch(header, cells, folder, temp, vdd):
    channel = TrimmedChannel("notch", header, cells, folder, temp, vdd)
    result = channel.run_trim()
    channel.apply(channel.at_corner())
    return channel.notch_frequency(), result


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        header, cells, folder, temp, vdd = environment()
        f_transistor, transistor_trim = transistor_notch(header, cells, folder, temp, vdd)
        model = analysis.CornerModel(header, cells, folder, temp, vdd)
        figures = model.run()
    except (MeasurementError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    print("transistor trim reads (trim: code) " + ", ".join(f"{trim}: {code}" for trim, code in transistor_trim.reads.items()))
    print("model trim reads (trim: code) " + ", ".join(f"{trim}: {code}" for trim, code in model.trim_result.reads.items()))
    for line in model.report_lines():
        print(line)
    figures["f_transistor_mhz"] = f_transistor / 1e6
    figures["trim_transistor"] = transistor_trim.trim
    figures["f_error_pct"] = 100.0 * abs(figures["f_model_mhz"] * 1e6 - f_transistor) / f_transistor
    figures["cpu_s"] = time.process_time()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
