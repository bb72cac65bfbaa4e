#!/usr/bin/env python3
"""Signoff command bench: the Python model from block simulations against the transistors' trimmed notch."""

import argparse
import os
import sys
import time
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sylna import MeasurementError  # noqa: E402
from sylna.bench import TrimmedChannel  # noqa: E402
from sylna.model import analysis, population  # noqa: E402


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


def run_population(header, cells, folder, count, samples):
    """Mismatch samples of the blocks at tt's trim conditions, then a population trimmed by the model."""
    model = analysis.CornerModel(header, cells, folder, analysis.blocks.TRIM_TEMP, analysis.blocks.TRIM_VDD)
    temp, vdd = analysis.blocks.TRIM_TEMP, analysis.blocks.TRIM_VDD
    normal = {trim: model.parameters_at(temp, vdd, trim, "normal") for trim in range(16)}
    test = {trim: model.parameters_at(temp, vdd, trim, "test") for trim in range(16)}
    nominal = model.bench.measure(temp, vdd, 6, False)

    errors = []
    for seed in range(1, samples + 1):
        sampled = analysis.blocks.BlockBench(population.mismatch_header(header, folder, seed), cells, folder).measure(temp, vdd, 6, False)
        errors.append(population.copy_errors(nominal, sampled))
    shared, own = population.split_errors(errors)

    parts = population.Population(
        normal, test, analysis.target_code(analysis.OSCILLATOR_OFFSET_PCT), analysis.TRIM_EXPONENT, shared, own,
    )
    trims, notches, attenuation, zeros = parts.run(count)
    low, high = population.NOTCH_LIMITS
    frequency_ok = (notches >= low) & (notches <= high)
    attenuation_ok = attenuation >= population.ATTENUATION_LIMIT
    with open(folder / "population.csv", "w") as table:
        table.write("trim,notch_hz,atten_2m_db,zero_section1_hz,zero_resonator_hz,zero_section3_hz\n")
        for row in zip(trims, notches, attenuation, *zeros.T):
            table.write(",".join(f"{value:.9g}" for value in row) + "\n")

    figures = {
        "samples": samples,
        "parts": count,
        "copy_shared_sigma_pct": 100 * shared,
        "copy_own_sigma_pct": 100 * own,
        "zero_sigma_from_copies_pct": 50 * (2 * shared**2 + 4 * own**2) ** 0.5,
        "yield_notch_frequency_pct": 100 * frequency_ok.mean(),
        "yield_attenuation_pct": 100 * attenuation_ok.mean(),
        "yield_both_pct": 100 * (frequency_ok & attenuation_ok).mean(),
        "notch_sigma_pct": 100 * notches.std() / notches.mean(),
        "notch_min_mhz": notches.min() / 1e6,
        "notch_max_mhz": notches.max() / 1e6,
        "atten_min_db": attenuation.min(),
    }
    for index, loop in enumerate(("section1", "resonator", "section3")):
        figures[f"zero_{loop}_sigma_pct"] = 100 * zeros[:, index].std() / zeros[:, index].mean()
    for index, loop in ((0, "section1"), (2, "section3")):
        split = zeros[:, index] / zeros[:, 1] - 1
        figures[f"zero_{loop}_to_resonator_sigma_pct"] = 100 * split.std()
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--population", type=int, metavar="PARTS", help="run the mismatch population instead of the agreement check")
    parser.add_argument("--samples", type=int, default=8, help="kit mismatch samples of the blocks for the population")
    arguments = parser.parse_args(argv)
    if arguments.population is not None:
        try:
            header, cells, folder, _temp, _vdd = environment()
            figures = run_population(header, cells, folder, arguments.population, arguments.samples)
        except (MeasurementError, OSError) as error:
            print(f"model.py: {error}", file=sys.stderr)
            return 1
        figures["cpu_s"] = time.process_time()
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0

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
