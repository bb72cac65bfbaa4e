"""Notch bench: the trimmed channel's response from the mixer current."""

import math
import sys

import numpy as np

from .. import MeasurementError
from .deck import GRID_STEP, PASSBAND_HIGH, PASSBAND_LOW, REFERENCE, SPUR, BenchError
from .waveform import db


def measure(channel):
    channel.apply(channel.at_corner())
    points = int(round((PASSBAND_HIGH - REFERENCE) / GRID_STEP)) + 1
    freq, gain = channel.ac(points, REFERENCE, PASSBAND_HIGH)
    levels = {}
    for frequency in (REFERENCE, PASSBAND_LOW, SPUR, PASSBAND_HIGH):
        index = int(np.argmin(np.abs(freq - frequency)))
        if not math.isclose(freq[index], frequency, rel_tol=1e-6):
            raise BenchError(f"the sweep missed {frequency:g} Hz")
        levels[frequency] = db(gain[index])
    write_response(channel.folder / "response.csv", freq, gain)
    figures = {
        "atten_2m_db": levels[REFERENCE] - levels[SPUR],
        "dev_0m5_db": levels[PASSBAND_LOW] - levels[REFERENCE],
        "dev_8m_db": levels[PASSBAND_HIGH] - levels[REFERENCE],
    }

    # A part with no notch still has a gain to report. Its notch frequency
    # is left out, so that row fails on the missing figure.
    try:
        figures["f_notch_mhz"] = channel.notch_frequency() / 1e6
    except MeasurementError as error:
        print(f"no notch frequency: {error}", file=sys.stderr)
    return figures


def write_response(path, freq, gain):
    with open(path, "w") as file:
        file.write("frequency_hz,gain_db\n")
        for frequency, value in zip(freq, gain):
            file.write(f"{frequency:.6g},{db(value):.4f}\n")
