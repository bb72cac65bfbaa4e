"""SYLNA measurement code."""

import numpy as np


class MeasurementError(ValueError):
    """An input that can't be measured: missing, empty, non-finite or garbled."""


class DeadOscillatorError(MeasurementError):
    """The counter timed out (code 1023), so the oscillator never ran."""


class TrimCodeError(MeasurementError):
    """A trim code outside 0 to 15."""


def finite_array(name, values, min_size=1, dtype=float, increasing=False):
    """Return values as a one-dimensional finite array, or raise MeasurementError."""
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_size:
        raise MeasurementError(f"{name} has {array.size} points, at least {min_size} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} contains NaN or infinite values")
    if increasing and np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} must be strictly increasing")
    return array


def finite_number(name, value, positive=False):
    """Return value as a finite float, or raise MeasurementError."""
    if value is None:
        raise MeasurementError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)):
        raise MeasurementError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is not finite ({number})")
    if positive and number <= 0:
        raise MeasurementError(f"{name} must be positive, got {number}")
    return number
