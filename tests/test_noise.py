import numpy as np
import pytest

from sylna import MeasurementError
from sylna.noise import density_at, folded_noise_estimate, input_noise_pa_rthz

FREQ = np.logspace(3, 8, 251)  # 50 points a decade, 1 kHz to 100 MHz
FS = 32e6
F_SIGNAL = 0.7e6


def test_flat_input_noise_in_picoamps():
    inoise = np.full(FREQ.size, 10e-12)
    assert input_noise_pa_rthz(FREQ, inoise) == pytest.approx(10.0, rel=1e-9)


def test_flicker_input_noise_is_interpolated_in_log():
    inoise = 10e-12 * np.sqrt(1e6 / FREQ)  # 1/f in power, 10 pA/rtHz at 1 MHz
    assert input_noise_pa_rthz(FREQ, inoise) == pytest.approx(10.0 * np.sqrt(1 / 0.7), rel=1e-6)
    assert input_noise_pa_rthz(FREQ, inoise, frequency=2e6) == pytest.approx(10.0 / np.sqrt(2), rel=1e-6)


def test_unit_errors_fail():
    with pytest.raises(MeasurementError):
        input_noise_pa_rthz(FREQ, np.full(FREQ.size, 10.0))  # already in pA/rtHz


def test_folded_flat_spectrum():
    onoise = np.full(FREQ.size, 1e-6)  # V/rtHz
    # baseband plus 31.3, 32.7, 63.3, 64.7, 95.3 and 96.7 MHz
    expected = 1e-6 * np.sqrt(7) / 1e5 * 1e12
    assert folded_noise_estimate(FREQ, onoise, gain_at_signal=1e5) == pytest.approx(expected, rel=1e-9)
    assert folded_noise_estimate(FREQ, onoise, gain_at_signal=2e5) == pytest.approx(expected / 2, rel=1e-9)


def test_folded_flicker_spectrum():
    power_at_1m = 1e-14  # V^2/Hz
    onoise = np.sqrt(power_at_1m * 1e6 / FREQ)
    bands = [F_SIGNAL] + [k * FS + sign * F_SIGNAL for k in (1, 2, 3) for sign in (-1, 1)]
    expected = np.sqrt(sum(power_at_1m * 1e6 / band for band in bands)) / 1e5 * 1e12
    assert folded_noise_estimate(FREQ, onoise, gain_at_signal=1e5) == pytest.approx(expected, rel=1e-6)


def test_folded_needs_the_first_band():
    short = FREQ[FREQ <= 30e6]
    with pytest.raises(MeasurementError):
        folded_noise_estimate(short, np.full(short.size, 1e-6), gain_at_signal=1e5)


def test_missing_frequency_range_fails():
    high = FREQ[FREQ >= 1e6]
    with pytest.raises(MeasurementError):
        input_noise_pa_rthz(high, np.full(high.size, 10e-12))
    with pytest.raises(MeasurementError):
        density_at(FREQ, np.full(FREQ.size, 1e-9), 200e6)


@pytest.mark.parametrize("case", ["nan", "empty", "length", "negative", "unsorted", "zero_freq", "missing"])
def test_garbled_spectra_fail(case):
    freq, density = FREQ.copy(), np.full(FREQ.size, 10e-12)
    if case == "nan":
        density[5] = np.nan
    elif case == "empty":
        freq, density = np.array([]), np.array([])
    elif case == "length":
        density = density[:-1]
    elif case == "negative":
        density[7] = -1e-12
    elif case == "unsorted":
        freq = freq[::-1]
    elif case == "zero_freq":
        freq[0] = 0.0
    elif case == "missing":
        density = None
    with pytest.raises(MeasurementError):
        input_noise_pa_rthz(freq, density)
    with pytest.raises(MeasurementError):
        folded_noise_estimate(freq, density, gain_at_signal=1e5)


def test_bad_gain_fails():
    onoise = np.full(FREQ.size, 1e-6)
    for gain in (0.0, np.nan, None):
        with pytest.raises(MeasurementError):
            folded_noise_estimate(FREQ, onoise, gain_at_signal=gain)
