import numpy as np
import pytest

from sylna import MeasurementError
from sylna.spectrum import common_period, rejection_db, thd_pct, tone_amplitude


def jittered_time(stop, points, seed=7):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate([[0.0, stop], rng.uniform(0.0, stop, points)]))


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


@pytest.fixture
def time():
    return jittered_time(12e-6, 30000)


def test_common_period():
    assert common_period([0.7e6, 2.0e6]) == pytest.approx(10e-6)
    assert common_period([2.0e6]) == pytest.approx(0.5e-6)


def test_thd_of_known_harmonics(time):
    values = 0.9 + tone(time, 1e-3, 0.7e6, 0.3) + tone(time, 30e-6, 1.4e6, 1.0) + tone(time, 40e-6, 2.1e6, 2.0)
    assert thd_pct(time, values, 0.7e6) == pytest.approx(5.0, rel=0.01)
    assert tone_amplitude(time, values, 0.7e6) == pytest.approx(1e-3, rel=1e-3)


def test_thd_doubles_with_harmonics(time):
    fundamental = tone(time, 1e-3, 0.7e6)
    single = fundamental + tone(time, 30e-6, 1.4e6) + tone(time, 40e-6, 2.1e6)
    double = fundamental + tone(time, 60e-6, 1.4e6) + tone(time, 80e-6, 2.1e6)
    assert thd_pct(time, double, 0.7e6) == pytest.approx(2 * thd_pct(time, single, 0.7e6), rel=1e-3)
    assert tone_amplitude(time, 2 * fundamental, 0.7e6) == pytest.approx(2e-3, rel=1e-3)


def test_high_harmonic_counted_only_when_asked(time):
    values = tone(time, 1.0, 0.7e6) + tone(time, 0.02, 6.3e6)
    assert thd_pct(time, values, 0.7e6, harmonics=9) == pytest.approx(2.0, rel=0.01)
    assert thd_pct(time, values, 0.7e6, harmonics=5) < 0.05


def test_rejection_sign_and_scale():
    time = jittered_time(22e-6, 40000, seed=3)
    values = tone(time, 1.0, 0.7e6) + tone(time, 0.01, 2.0e6, 0.5)
    assert rejection_db(time, values) == pytest.approx(40.0, abs=0.05)
    assert rejection_db(time, values, f_tone=2.0e6, f_spur=0.7e6) == pytest.approx(-40.0, abs=0.05)

    larger_spur = tone(time, 1.0, 0.7e6) + tone(time, 0.02, 2.0e6, 0.5)
    assert rejection_db(time, larger_spur) == pytest.approx(40.0 - 20 * np.log10(2), abs=0.05)


def test_swapped_time_and_values_fail(time):
    values = tone(time, 1.0, 0.7e6)
    with pytest.raises(MeasurementError):
        thd_pct(values, time, 0.7e6)


@pytest.mark.parametrize(
    "case",
    ["nan", "empty", "length", "short", "unsorted", "coarse", "missing", "no_tone", "no_spur"],
)
def test_garbled_input_fails(case, time):
    values = tone(time, 1.0, 0.7e6) + tone(time, 0.01, 2.0e6)
    if case == "nan":
        values = values.copy()
        values[100] = np.nan
    elif case == "empty":
        time, values = np.array([]), np.array([])
    elif case == "length":
        values = values[:-1]
    elif case == "short":
        time, values = time[time < 1e-6], values[time < 1e-6]
    elif case == "unsorted":
        time = time.copy()
        time[[10, 20]] = time[[20, 10]]
    elif case == "coarse":
        time = np.linspace(0, 12e-6, 20)
        values = tone(time, 1.0, 0.7e6)
    elif case == "missing":
        values = None
    elif case == "no_tone":
        values = np.full_like(time, 0.9)
    elif case == "no_spur":
        values = tone(time, 1.0, 0.7e6)
    with pytest.raises(MeasurementError):
        if case == "no_tone":
            thd_pct(time, values, 0.7e6)
        else:
            rejection_db(time, values)
