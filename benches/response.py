"""Plot the channel's trimmed response from the notch bench's response.csv."""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_response(path):
    with open(path, newline="") as file:
        rows = [(float(row["frequency_hz"]), float(row["gain_db"])) for row in csv.DictReader(file)]
    if len(rows) < 10:
        raise ValueError(f"{path}: too few points for a response plot")
    return zip(*rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--title", default="SYLNA channel, trimmed, tt (extracted core)")
    arguments = parser.parse_args()
    if not arguments.csv.is_file():
        sys.exit(f"no response file at {arguments.csv}")

    frequency, gain = read_response(arguments.csv)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx([f / 1e6 for f in frequency], gain)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain, mixer current to out (dB re 1 V/A)")
    axis.set_title(arguments.title, fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
