"""Split the channel's .noise at 700 kHz by block and, in the ladder, by device class."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

REPORT = "noise_budget.txt"
PICO = 1e12

# Every device's total is kept and its parts (thermal, flicker, body resistors)
# dropped, so nothing is counted twice.
MOSFET = re.compile(r"^onoise\.m\.(?P<path>.+)\.msky130_fd_pr__(?P<kind>[np])fet_01v8$")
KIT_RESISTOR = re.compile(r"^onoise_r\.(?P<path>.+)\.r(body|head)$")
TOP_RESISTOR = re.compile(r"^onoise_(?P<path>r[^._]+)$")
PART = re.compile(r"^onoise[._].+(_thermal|_1overf|\.(1overf|id|ig[bds]|rb[a-z]{2}|r[dsg]))$")

BLOCKS = {
    "xdut.xinput": "input_stage",
    "xdut.xnotch.xbias": "bias_trim",
    "xdut.xnotch": "ladder",
    "xdut.xtia": "tia",
    "xdut.xbias": "bias_trim",
    "xdut.xtrim": "bias_trim",
    "xdut.xsampler": "sampler",
    "xdut.xsquarer": "other",
    "rmixer": "mixer",
}
LADDER_CLASSES = ("pair", "nmos_mirror", "pmos", "resistor", "test_cells")
OTA_CORE = re.compile(r"^x(int|res|dif)[123]$")
PAIR = {"xm3", "xm4"}

# the split must add up to the simulator's own total within this
TOTAL_TOLERANCE = 0.01


class BudgetError(ValueError):
    """The noise report is missing, garbled or does not add up."""


def read_report(text):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise BudgetError(f"line {number} is not 'name = value': {line!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BudgetError(f"line {number} has no number: {line!r}") from None
        if not math.isfinite(values[name.strip()]):
            raise BudgetError(f"line {number} is not finite: {line!r}")
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if not values.get(name, 0) > 0:
            raise BudgetError(f"{name} is missing or not positive")
    return values


def block_of(path):
    for prefix in sorted(BLOCKS, key=len, reverse=True):
        if path == prefix or path.startswith(prefix + "."):
            return BLOCKS[prefix]
    return "other"


def ladder_class(path, kind):
    parts = path.split(".")
    if "xtest" in parts:
        return "test_cells"
    if kind == "r":
        return "resistor"
    if kind == "p":
        return "pmos"
    if len(parts) >= 2 and OTA_CORE.match(parts[-2]) and parts[-1] in PAIR:
        return "pair"
    return "nmos_mirror"


def split(values):
    """Input-referred noise power (A^2/Hz) by block and by ladder class, and the sum's check."""
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    blocks = {}
    classes = dict.fromkeys(LADDER_CLASSES, 0.0)
    total = 0.0
    for name, value in values.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        match = MOSFET.match(name) or KIT_RESISTOR.match(name) or TOP_RESISTOR.match(name)
        if match is None:
            if PART.match(name):
                continue
            raise BudgetError(f"noise source {name} has no place in the budget")
        if value < 0:
            raise BudgetError(f"{name} is negative")
        kind = match.groupdict().get("kind") or "r"
        power = (value / gain) ** 2
        block = block_of(match["path"])
        blocks[block] = blocks.get(block, 0.0) + power
        if block == "ladder":
            classes[ladder_class(match["path"], kind)] += power
        total += power

    expected = values["inoise_spectrum"] ** 2
    if abs(total - expected) > TOTAL_TOLERANCE * expected:
        raise BudgetError(
            f"the sources add up to {math.sqrt(total) * PICO:.4g} pA/rtHz"
            f" but the simulator's total is {math.sqrt(expected) * PICO:.4g}"
        )
    return blocks, classes


def figures(values):
    blocks, classes = split(values)
    result = {"budget_total_pa_rthz": values["inoise_spectrum"] * PICO}
    for block in ("mixer", "input_stage", "ladder", "tia", "bias_trim", "sampler", "other"):
        result[f"{block}_pa_rthz"] = math.sqrt(blocks.get(block, 0.0)) * PICO
    for name, power in classes.items():
        result[f"ladder_{name}_pa_rthz"] = math.sqrt(power) * PICO
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", nargs="?", type=Path, help=f"ngspice print-all of the noise plot (default $SIGNOFF_DIR/{REPORT})")
    arguments = parser.parse_args(argv)
    report = arguments.report
    if report is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("noise_budget.py: no report given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        report = Path(folder) / REPORT
    try:
        result = figures(read_report(report.read_text()))
    except (OSError, BudgetError) as error:
        print(f"noise_budget.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
