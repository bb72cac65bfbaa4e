"""Input-referred noise from ngspice .noise vectors."""

import numpy as np

from . import MeasurementError, finite_array, finite_number

PICO = 1e12

# A current density this large can only be a value that is already scaled.
MAX_CURRENT_DENSITY = 1e-6


def _spectrum(freq, density, name):
    freq = finite_array("frequency", freq, min_size=2, increasing=True)
    density = finite_array(name, density, min_size=2)
    if freq.size != density.size:
        raise MeasurementError(f"frequency has {freq.size} points but {name} has {density.size}")
    if freq[0] <= 0:
        raise MeasurementError("frequencies must be positive for log interpolation")
    if np.any(density <= 0):
        raise MeasurementError(f"{name} must be positive")
    return freq, density


def density_at(freq, density, frequency, name="density"):
    """Noise density at one frequency by interpolation of log density over log frequency."""
    freq, density = _spectrum(freq, density, name)
    frequency = finite_number("frequency", frequency, positive=True)
    tolerance = 1e-9 * frequency
    if frequency < freq[0] - tolerance or frequency > freq[-1] + tolerance:
        raise MeasurementError(
            f"{frequency:.6g} Hz is outside the data ({freq[0]:.6g} to {freq[-1]:.6g} Hz)"
        )
    frequency = min(max(frequency, freq[0]), freq[-1])
    return float(np.exp(np.interp(np.log(frequency), np.log(freq), np.log(density))))


def input_noise_pa_rthz(freq, inoise_spectrum, frequency=0.7e6):
    """Input-referred noise in pA/rtHz from a current-source input's inoise_spectrum (A/rtHz)."""
    value = density_at(freq, inoise_spectrum, frequency, "inoise_spectrum")
    if value > MAX_CURRENT_DENSITY:
        raise MeasurementError(
            f"inoise_spectrum reads {value:.3g} at {frequency:.6g} Hz, which is not A/rtHz"
        )
    return value * PICO


def folded_noise_estimate(freq, onoise_density, fs=32e6, f_signal=0.7e6, *, gain_at_signal):
    """Estimate of the input-referred noise after sampling at fs, in pA/rtHz.

    This is an estimate, not a periodic noise analysis, which ngspice lacks.
    The output density (V/rtHz at the sampled node) of the bands k*fs - f_signal
    and k*fs + f_signal, for k = 1, 2, ... while the data reach them, is added
    in power to the baseband value at f_signal. The sum is referred to the input
    by gain_at_signal, the transimpedance to the sampled node at f_signal (V/A).
    The hold's sinc shaping and the switch's own kT/C noise are left out.
    The data must reach at least fs + f_signal.
    """
    freq, density = _spectrum(freq, onoise_density, "onoise_density")
    fs = finite_number("fs", fs, positive=True)
    f_signal = finite_number("f_signal", f_signal, positive=True)
    gain = abs(finite_number("gain_at_signal", gain_at_signal))
    if gain == 0:
        raise MeasurementError("gain_at_signal is zero")
    if f_signal >= fs / 2:
        raise MeasurementError(f"f_signal {f_signal:.6g} Hz is not below fs/2")
    if freq[-1] < fs + f_signal:
        raise MeasurementError(
            f"data end at {freq[-1]:.6g} Hz, below the first folded band at {fs + f_signal:.6g} Hz"
        )

    bands = [f_signal]
    k = 1
    while k * fs - f_signal <= freq[-1]:
        bands.append(k * fs - f_signal)
        if k * fs + f_signal <= freq[-1]:
            bands.append(k * fs + f_signal)
        k += 1

    power = sum(density_at(freq, density, band, "onoise_density") ** 2 for band in bands)
    return float(np.sqrt(power)) / gain * PICO
