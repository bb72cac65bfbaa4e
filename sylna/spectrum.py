"""Tone amplitudes, THD and spur rejection from transient waveforms."""

from fractions import Fraction
from math import gcd

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasurementError, finite_array, finite_number

MIN_POINTS = 1024
POINTS_PER_CYCLE = 16


def common_period(frequencies):
    """Shortest time that holds a whole number of periods of every frequency."""
    if not frequencies:
        raise MeasurementError("no frequencies given")
    fractions = []
    for frequency in frequencies:
        value = finite_number("frequency", frequency, positive=True)
        fractions.append(Fraction(value).limit_denominator(1000))

    numerator = 0
    denominator = 1
    for fraction in fractions:
        denominator = denominator * fraction.denominator // gcd(denominator, fraction.denominator)
    for fraction in fractions:
        numerator = gcd(numerator, fraction.numerator * (denominator // fraction.denominator))
    base = Fraction(numerator, denominator)
    if base == 0:
        raise MeasurementError("frequencies have no common period")
    return float(1 / base)


def coherent_record(time, values, frequencies, max_frequency=None):
    """Resample the end of a waveform uniformly over whole periods of all frequencies.

    Returns (samples, window) where samples excludes the end point, so that an
    FFT bin k sits at k / window. The window is the longest whole multiple of the
    common period that ends at the last point, so pass only the settled part of
    a record.
    """
    time = finite_array("time", time, min_size=4, increasing=True)
    values = finite_array("values", values, min_size=4)
    if time.size != values.size:
        raise MeasurementError(f"time has {time.size} points but values has {values.size}")

    period = common_period(frequencies)
    span = time[-1] - time[0]
    periods = int(np.floor(span / period * (1 + 1e-9)))
    if periods < 1:
        raise MeasurementError(
            f"record of {span:.4g} s is shorter than the common period {period:.4g} s"
        )
    window = periods * period

    highest = max(max(frequencies), max_frequency or 0.0)
    raw_points = np.count_nonzero(time >= time[-1] - window)
    if raw_points < 4 * highest * window:
        raise MeasurementError(
            f"only {raw_points} points in the window, too coarse for {highest:.4g} Hz"
        )

    count = max(MIN_POINTS, int(np.ceil(POINTS_PER_CYCLE * highest * window)))
    start = time[-1] - window
    grid = start + window * np.arange(count) / count
    first = max(0, int(np.searchsorted(time, start)) - 3)
    samples = CubicSpline(time[first:], values[first:])(grid)
    return samples, window


def _floor(samples):
    """Smallest amplitude we take as a real tone rather than rounding error."""
    return 1e-9 * max(np.ptp(samples), np.finfo(float).tiny)


def _amplitudes(samples, window, frequencies):
    spectrum = np.fft.rfft(samples - np.mean(samples))
    result = []
    for frequency in frequencies:
        position = frequency * window
        index = int(round(position))
        if abs(position - index) > 1e-6 * max(1.0, position):
            raise MeasurementError(f"{frequency:.6g} Hz is not coherent with the window")
        if index >= spectrum.size:
            raise MeasurementError(f"{frequency:.6g} Hz is above the resampled Nyquist rate")
        result.append(2.0 * abs(spectrum[index]) / samples.size)
    return result


def tone_amplitude(time, values, frequency):
    """Peak amplitude of one tone, in the unit of values."""
    frequency = finite_number("frequency", frequency, positive=True)
    samples, window = coherent_record(time, values, [frequency])
    return _amplitudes(samples, window, [frequency])[0]


def thd_pct(time, values, f0, harmonics=9):
    """Total harmonic distortion in percent, from harmonic orders 2 to harmonics."""
    f0 = finite_number("f0", f0, positive=True)
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise MeasurementError(f"harmonics must be an integer of 2 or more, got {harmonics!r}")

    orders = np.arange(1, harmonics + 1)
    samples, window = coherent_record(time, values, [f0], max_frequency=harmonics * f0)
    amplitudes = np.array(_amplitudes(samples, window, list(orders * f0)))
    if amplitudes[0] <= _floor(samples):
        raise MeasurementError(f"no tone at {f0:.6g} Hz")
    return 100.0 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]


def rejection_db(time, values, f_tone=0.7e6, f_spur=2.0e6):
    """Tone power over spur power in dB, positive when the spur is the smaller."""
    f_tone = finite_number("f_tone", f_tone, positive=True)
    f_spur = finite_number("f_spur", f_spur, positive=True)
    if np.isclose(f_tone, f_spur):
        raise MeasurementError("tone and spur frequencies are the same")

    samples, window = coherent_record(time, values, [f_tone, f_spur])
    tone, spur = _amplitudes(samples, window, [f_tone, f_spur])
    floor = _floor(samples)
    if tone <= floor or spur <= floor:
        raise MeasurementError(
            f"tone ({tone:.3g}) or spur ({spur:.3g}) is lost in rounding, so the record lacks one of them"
        )
    return 20.0 * np.log10(tone / spur)
