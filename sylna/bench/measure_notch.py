"""Notch bench: the trimmed channel's response from the mixer current."""

import math
import sys

import numpy as np

from .. import MeasurementError, finite_array, finite_number
from .deck import GRID_STEP, NOTCH_HIGH, NOTCH_LOW, NOTCH_POINTS, PASSBAND_HIGH, PASSBAND_LOW, REFERENCE, SPUR, BenchError
from .waveform import db, deepest_frequency

NULL_COUNT = 3
# each null is swept again over two coarse steps either side, 25 Hz apart at 1 kHz
FINE_POINTS = 161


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
    freq, gain = channel.ac(NOTCH_POINTS, NOTCH_LOW, NOTCH_HIGH)
    try:
        figures["f_notch_mhz"] = deepest_frequency(freq, gain) / 1e6
    except MeasurementError as error:
        print(f"no notch frequency: {error}", file=sys.stderr)

    found = refined_nulls(channel, freq, gain, levels[REFERENCE])
    figures["null_count"] = len(found)
    for rank, (frequency, depth) in enumerate(found, start=1):
        figures[f"null{rank}_mhz"] = frequency / 1e6
        figures[f"null{rank}_db"] = depth
    return figures


def refined_nulls(channel, freq, gain, reference_db):
    """The deepest nulls of the sweep, each read again on a fine sweep of its own."""
    step = freq[1] - freq[0]
    found = []
    for coarse, depth in nulls(freq, gain, reference_db)[:NULL_COUNT]:
        fine_freq, fine_gain = channel.ac(FINE_POINTS, coarse - 2 * step, coarse + 2 * step)
        fine = nulls(fine_freq, fine_gain, reference_db)

        # The fine sweep can miss a null that the coarse parabola put near
        # its edge. The coarse figure then stands.
        found.append(fine[0] if fine else (coarse, depth))
    return sorted(found, key=lambda item: -item[1])


def nulls(freq, gain, reference_db):
    """Every local minimum of |gain| inside the sweep as (frequency, depth), deepest first.

    Depth is in dB below reference_db. Near a zero |gain|^2 is a parabola in
    frequency, so three points give the minimum's frequency and level. A zero
    on the axis makes that level zero or less, and the smallest point then
    stands for it.
    """
    freq = finite_array("frequency", freq, min_size=3, increasing=True)
    gain = finite_array("gain", gain, min_size=3, dtype=complex)
    if freq.size != gain.size:
        raise MeasurementError(f"frequency has {freq.size} points but gain has {gain.size}")
    reference_db = finite_number("reference_db", reference_db)
    spacing = np.diff(freq)
    if np.ptp(spacing) > 1e-6 * spacing.mean():
        raise MeasurementError("the null search needs a linear sweep")
    power = np.abs(gain) ** 2
    if not np.all(power > 0):
        raise MeasurementError("gain is zero at some point, so its level in dB is undefined")

    found = []
    for index in range(1, power.size - 1):
        below, centre, above = power[index - 1:index + 2]
        if not (centre < below and centre <= above):
            continue
        curvature = below - 2 * centre + above
        offset = float(np.clip(0.5 * (below - above) / curvature, -1, 1))
        lowest = centre + 0.5 * (above - below) * offset + 0.5 * curvature * offset**2
        if not lowest > 0:
            lowest = centre
        level = 10 * math.log10(lowest)
        found.append((float(freq[index] + offset * spacing[index]), reference_db - level))
    return sorted(found, key=lambda item: -item[1])


def write_response(path, freq, gain):
    with open(path, "w") as file:
        file.write("frequency_hz,gain_db\n")
        for frequency, value in zip(freq, gain):
            file.write(f"{frequency:.6g},{db(value):.4f}\n")
