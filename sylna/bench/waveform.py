"""Waveform and sweep helpers shared by the trimmed benches."""

import math

import numpy as np

from .. import MeasurementError, finite_array, finite_number
from ..code import PERIODS, expected_code
from ..trim import TIMEOUT_CODE
from .deck import CLK_PERIOD, CLK_PHASE, SETTLE_CYCLES, TIMEOUT_CYCLES


def rising_edges(time_values, values, high):
    """Times where values rise through high/2, each after a dip below 0.3 of high."""
    time_values = finite_array("time", time_values, min_size=2, increasing=True)
    values = finite_array("values", values, min_size=2)
    if time_values.size != values.size:
        raise MeasurementError(f"time has {time_values.size} points but values has {values.size}")
    level = high / 2
    low = 0.3 * high

    edges = []
    armed = values[0] < low
    for index in range(1, values.size):
        if values[index] < low:
            armed = True
        elif armed and values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(time_values[index - 1] + fraction * (time_values[index] - time_values[index - 1]))
            armed = False
    return np.array(edges)


def window_start(test_rise):
    """Time after which the counter takes clk_osc edges, for test_en crossing at test_rise.

    test_en passes two flops and then starts 640 cycles of settling, and a
    clk_osc edge reaches the counting logic two clk32 edges after it is caught.
    Together the window opens 640 cycles after the first clk32 edge that sees
    test_en high.
    """
    first = CLK_PHASE + math.ceil((test_rise - CLK_PHASE) / CLK_PERIOD) * CLK_PERIOD
    return first + SETTLE_CYCLES * CLK_PERIOD


def counter_code(edges, start):
    """Code the counter gives for these clk_osc edges, 1023 when it times out."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > start]
    if later.size < PERIODS + 1 or later[PERIODS] > start + TIMEOUT_CYCLES * CLK_PERIOD:
        return TIMEOUT_CODE
    return expected_code(edges, CLK_PERIOD, start, CLK_PHASE)


def deepest_frequency(freq, gain):
    """Frequency of the smallest |gain|, refined by a parabola through |gain|^2.

    Near a notch the response is close to linear in frequency, so its power is
    a parabola even where dB is not.
    """
    freq = finite_array("frequency", freq, min_size=3, increasing=True)
    power = finite_array("gain", np.abs(gain), min_size=3) ** 2
    if freq.size != power.size:
        raise MeasurementError(f"frequency has {freq.size} points but gain has {power.size}")
    index = int(np.argmin(power))
    if index in (0, freq.size - 1):
        raise MeasurementError(
            f"the deepest point lies on the sweep's edge at {freq[index]:.6g} Hz, so there is no notch inside"
        )
    step = freq[index + 1] - freq[index]
    below, centre, above = power[index - 1:index + 2]
    curvature = below - 2 * centre + above
    if curvature <= 0:
        return float(freq[index])
    offset = 0.5 * (below - above) / curvature
    return float(freq[index] + np.clip(offset, -1, 1) * step)


def envelope(time_values, values, start, period):
    """Half the peak-to-peak of values in each whole period from start, at each period's centre."""
    time_values = finite_array("time", time_values, min_size=2, increasing=True)
    values = finite_array("values", values, min_size=2)
    period = finite_number("period", period, positive=True)
    count = int(np.floor((time_values[-1] - start) / period))
    if count < 2:
        raise MeasurementError("the record holds fewer than two oscillation periods")

    bounds = start + period * np.arange(count + 1)
    slots = np.searchsorted(bounds, time_values, side="right") - 1
    centres = []
    amplitudes = []
    for slot in range(count):
        inside = values[slots == slot]
        if inside.size < 8:
            raise MeasurementError(f"only {inside.size} points in oscillation period {slot}")
        centres.append(bounds[slot] + period / 2)
        amplitudes.append((inside.max() - inside.min()) / 2)
    return np.array(centres), np.array(amplitudes)


def decimate(time_values, values, points):
    """At most about points samples of a waveform, every n-th one and always the last."""
    time_values = finite_array("time", time_values, min_size=2)
    values = finite_array("values", values, min_size=2)
    if time_values.size != values.size:
        raise MeasurementError(f"time has {time_values.size} points but values has {values.size}")
    if points < 2:
        raise MeasurementError(f"a decimated waveform needs at least 2 points, not {points}")
    stride = max(1, math.ceil(time_values.size / points))
    keep = np.arange(0, time_values.size, stride)
    if keep[-1] != time_values.size - 1:
        keep = np.append(keep, time_values.size - 1)
    return time_values[keep], values[keep]


def db(value):
    magnitude = abs(complex(value))
    if not magnitude > 0:
        raise MeasurementError("gain is zero, so it has no dB value")
    return 20.0 * math.log10(magnitude)
