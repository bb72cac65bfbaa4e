import math

import numpy as np
import pytest

from sylna import MeasurementError
from sylna.bench.measure_notch import NULL_COUNT, nulls, refined_nulls


def zero_pair(s, frequency, damping):
    """A pair of zeros at frequency, damping Hz off the axis."""
    root = 2 * math.pi * complex(-damping, frequency)
    return (s - root) * (s - root.conjugate())


def response(freq, zeros):
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    gain = np.ones_like(s)
    for frequency, damping in zeros:
        gain *= zero_pair(s, frequency, damping) / (s + 2 * math.pi * frequency) ** 2
    return gain


def reference_db(zeros):
    return 20 * math.log10(abs(response([0.1e6], zeros)[0]))


def true_null(zeros, near):
    """Frequency and depth of the smallest |gain| within 200 Hz of near, on a 0.01 Hz grid."""
    freq = np.linspace(near - 200, near + 200, 40001)
    magnitude = np.abs(response(freq, zeros))
    index = int(np.argmin(magnitude))
    return freq[index], reference_db(zeros) - 20 * math.log10(magnitude[index])


class AnalyticChannel:
    """Stands in for the channel's AC, with its zeros known exactly."""

    def __init__(self, zeros):
        self.zeros = zeros
        self.sweeps = []

    def ac(self, points, start, stop):
        self.sweeps.append((points, start, stop))
        freq = np.linspace(start, stop, points)
        return freq, response(freq, self.zeros)


GRID = np.linspace(1e6, 4e6, 3001)


# frequency and depth
@pytest.mark.parametrize("deep, shallow", [(0, 1), (1, 0)], ids=["lower_deepest", "upper_deepest"])
def test_two_nulls_deepest_first(deep, shallow):
    frequencies = (1.996e6, 2.043e6)
    dampings = [0.0, 0.0]
    dampings[deep], dampings[shallow] = 300.0, 3000.0
    zeros = list(zip(frequencies, dampings))

    found = nulls(GRID, response(GRID, zeros), reference_db(zeros))
    assert len(found) == 2
    for (frequency, value), index in zip(found, (deep, shallow)):
        true_frequency, true_depth = true_null(zeros, frequencies[index])
        assert frequency == pytest.approx(true_frequency, abs=50)
        assert value == pytest.approx(true_depth, abs=0.1)
    assert found[0][1] > found[1][1] + 10


def test_depth_is_against_the_reference():
    zeros = [(2.0e6, 100.0)]
    found = nulls(GRID, response(GRID, zeros), 6.0)
    bare = nulls(GRID, response(GRID, zeros), 0.0)
    assert found[0][1] == pytest.approx(bare[0][1] + 6.0, abs=1e-9)
    assert bare[0][1] > 0


def test_zero_on_the_axis_keeps_a_finite_depth():
    freq = np.linspace(1.9e6, 2.1e6, 201) + 300
    found = nulls(freq, response(freq, [(2.0e6, 0.0)]), 0.0)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(2.0e6, abs=1)
    assert math.isfinite(found[0][1])


def test_no_null_inside_the_sweep():
    freq = np.linspace(2.1e6, 4e6, 500)
    assert nulls(freq, response(freq, [(2.0e6, 10.0)]), 0.0) == []


# fine sweeps
def test_refined_nulls_keep_the_deepest_three():
    zeros = [(1.90e6, 800.0), (1.97e6, 40.0), (2.02e6, 5.0), (2.10e6, 200.0)]
    channel = AnalyticChannel(zeros)
    found = refined_nulls(channel, GRID, response(GRID, zeros), reference_db(zeros))

    assert len(found) == NULL_COUNT == 3
    assert [round(frequency / 1e3) for frequency, _ in found] == [2020, 1970, 2100]
    assert len(channel.sweeps) == 3
    for (points, start, stop), (frequency, _) in zip(sorted(channel.sweeps, key=lambda sweep: sweep[1]), sorted(found)):
        assert start < frequency < stop
        assert stop - start == pytest.approx(4e3)
    for frequency, value in found:
        true_frequency, true_depth = true_null(zeros, frequency)
        assert frequency == pytest.approx(true_frequency, abs=1)
        assert value == pytest.approx(true_depth, abs=0.05)


def test_refined_null_is_finer_than_the_grid():
    zeros = [(2.0123456e6, 20.0)]
    channel = AnalyticChannel(zeros)
    found = refined_nulls(channel, GRID, response(GRID, zeros), 0.0)
    assert found[0][0] == pytest.approx(2.0123456e6, abs=1.0)


# garbled input
@pytest.mark.parametrize(
    "freq, gain",
    [
        (None, np.ones(5)),
        (np.linspace(1e6, 2e6, 5), None),
        (np.linspace(1e6, 2e6, 5), np.ones(4)),
        (np.linspace(2e6, 1e6, 5), np.ones(5)),
        (np.array([1e6, 1.1e6, 1.3e6, 1.4e6, 1.5e6]), np.ones(5)),
        (np.linspace(1e6, 2e6, 5), np.array([1, 0.5, np.nan, 0.5, 1])),
        (np.linspace(1e6, 2e6, 5), np.array([1, 0.5, 0, 0.5, 1])),
        (np.linspace(1e6, 2e6, 5), ["a"] * 5),
        (np.linspace(1e6, 2e6, 2), np.ones(2)),
    ],
    ids=["no_freq", "no_gain", "lengths", "decreasing", "not_linear", "nan", "zero_gain", "text", "too_short"],
)
def test_garbled_sweep_fails(freq, gain):
    with pytest.raises(MeasurementError):
        nulls(freq, gain, 0.0)


def test_missing_reference_fails():
    with pytest.raises(MeasurementError):
        nulls(GRID, response(GRID, [(2e6, 10.0)]), None)
