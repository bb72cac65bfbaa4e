#!/usr/bin/env python3
"""Collect the model bench's figures from its run folders into build/model and plot the population."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = ([-+0-9.eE]+|nan|inf)$")
CORNERS = ("tt", "ss_cold", "ff_hot")


def figures(log):
    if not log.is_file():
        raise FileNotFoundError(f"{log} is missing, so that run did not finish")
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if "cpu_s" not in values:
        raise ValueError(f"{log} has no cpu_s line, so the bench did not finish")
    return values


def histogram(table, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    notches = []
    attenuation = []
    with open(table) as handle:
        for row in csv.DictReader(handle):
            notches.append(float(row["notch_hz"]) / 1e6)
            attenuation.append(float(row["atten_2m_db"]))
    if not notches:
        raise ValueError(f"{table} holds no parts")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3))
    left.hist(notches, bins=60, color="tab:blue")
    for limit in (1.76, 2.24):
        left.axvline(limit, color="tab:red", linewidth=1)
    left.set_xlabel("trimmed notch (MHz)")
    left.set_ylabel("parts")
    right.hist(attenuation, bins=60, color="tab:green")
    right.axvline(30, color="tab:red", linewidth=1)
    right.set_xlabel("attenuation at 2.0 MHz (dB)")
    figure.suptitle(f"model population at tt, {len(notches)} parts", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", type=Path, help="run folder of the model bench at the three corners")
    parser.add_argument("population", type=Path, help="run folder of the population bench at tt")
    parser.add_argument("--out", type=Path, default=Path("build/model"))
    parser.add_argument("--plot", type=Path, default=Path("doc/plots/model_mismatch.png"))
    arguments = parser.parse_args(argv)

    try:
        collected = {corner: figures(arguments.model / "spec" / "model" / corner / "command.log") for corner in CORNERS}
        population_folder = arguments.population / "spec" / "model_population" / "tt"
        collected["population_tt"] = figures(population_folder / "command.log")
        arguments.out.mkdir(parents=True, exist_ok=True)
        (arguments.out / "figures.json").write_text(json.dumps(collected, indent=1, sort_keys=True) + "\n")
        for name, values in collected.items():
            lines = [f"{key} = {value:.6g}" for key, value in values.items()]
            (arguments.out / f"{name}.txt").write_text("\n".join(lines) + "\n")
        arguments.plot.parent.mkdir(parents=True, exist_ok=True)
        histogram(population_folder / "population.csv", arguments.plot)
    except (OSError, ValueError) as error:
        print(f"model_report.py: {error}", file=sys.stderr)
        return 1
    print(f"figures in {arguments.out}, histogram in {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
