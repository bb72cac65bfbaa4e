"""Datasheet plots from the CSV files that the trimmed benches leave in their run folders."""

import argparse
import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

NOISE_LIMIT_PA = 15.0
NOISE_PLOT_TOP_PA = 1000.0
TONE_MHZ = 0.7


def read_columns(path, names, min_rows=10):
    """Columns of a CSV file by header name, as lists of finite floats."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no file at {path}")
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        missing = [name for name in names if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        columns = {name: [] for name in names}
        for line, row in enumerate(reader, start=2):
            for name in names:
                try:
                    value = float(row[name])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}, line {line}: {name} is {row[name]!r}") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}, line {line}: {name} is not finite")
                columns[name].append(value)
    if len(columns[names[0]]) < min_rows:
        raise ValueError(f"{path}: {len(columns[names[0]])} rows, at least {min_rows} needed")
    return [columns[name] for name in names]


def read_response(path):
    return read_columns(path, ("frequency_hz", "gain_db"))


def labelled(text):
    label, separator, path = text.partition("=")
    if not separator or not label or not path:
        raise argparse.ArgumentTypeError(f"expected LABEL=FILE, got {text!r}")
    return label, pathlib.Path(path)


# plots
def plot_response(axis, curves):
    for label, path in curves:
        frequency, gain = read_response(path)
        axis.semilogx([f / 1e6 for f in frequency], gain, label=label, linewidth=1)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("mixer current to out (dB re 1 V/A)")
    if len(curves) > 1:
        axis.legend(fontsize=8)


def plot_noise(axis, curves):
    for label, path in curves:
        frequency, noise = read_columns(path, ("frequency_hz", "in_pa_rthz"))
        axis.loglog([f / 1e6 for f in frequency], noise, label=label, linewidth=1)
    # Input-referred noise has no meaning where the notch takes the gain away.
    axis.set_ylim(top=NOISE_PLOT_TOP_PA)
    axis.axhline(NOISE_LIMIT_PA, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(TONE_MHZ, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("input-referred noise (pA/rtHz)")
    if len(curves) > 1:
        axis.legend(fontsize=8)


def plot_startup(axis, curves):
    for label, path in curves:
        time_us, c2_mv = read_columns(path, ("time_us", "c2_mv"))
        axis.plot(time_us, c2_mv, label=label, linewidth=0.6)
    axis.set_xlabel("time (us), test_en rising at 1 us")
    axis.set_ylabel("c2 (mV)")
    if len(curves) > 1:
        axis.legend(fontsize=8)


KINDS = {"response": plot_response, "noise": plot_noise, "startup": plot_startup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("curves", nargs="+", type=labelled, metavar="LABEL=FILE")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args(argv)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    try:
        KINDS[arguments.kind](axis, arguments.curves)
    except ValueError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    axis.set_title(arguments.title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
