"""One-point trim search through the test-mode code."""

from dataclasses import dataclass, field

import numpy as np

from . import DeadOscillatorError, MeasurementError, TrimCodeError, finite_number

FIRST_TRIM = 6
TRIM_MIN = 0
TRIM_MAX = 15

# tail = Iu * (TRIM_OFFSET + trim), the fixed part of the trim mirror in LSB units
TRIM_OFFSET = 2.5
NOMINAL_CODE = 256
TIMEOUT_CODE = 1023

# trim conditions and characterisation
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
# oscillator against notch at tt on the extracted core (testmode, run build/sim/g4_testmode_tt)
OSCILLATOR_OFFSET_PCT = -2.4
TRIM_EXPONENT = 0.4


def check_trim(trim):
    """Return trim as an int, or raise TrimCodeError outside 0 to 15."""
    if isinstance(trim, (bool, np.bool_)) or not isinstance(trim, (int, np.integer)):
        raise TrimCodeError(f"trim code must be an integer, got {trim!r}")
    if not TRIM_MIN <= trim <= TRIM_MAX:
        raise TrimCodeError(f"trim code {trim} is outside {TRIM_MIN} to {TRIM_MAX}")
    return int(trim)


def check_code(code):
    """Return a counter code as an int. A timeout (1023) raises DeadOscillatorError."""
    value = finite_number("code", code)
    rounded = round(value)
    if abs(value - rounded) > 1e-6:
        raise MeasurementError(f"code {value} is not a whole count")
    if rounded == TIMEOUT_CODE:
        raise DeadOscillatorError(
            "code 1023: the counter timed out, so the oscillator is dead or stuck"
        )
    if not 1 <= rounded < TIMEOUT_CODE:
        raise MeasurementError(f"code {rounded} is outside 1 to 1022")
    return int(rounded)


def target_code(oscillator_offset_pct=0.0, nominal=NOMINAL_CODE):
    """Code the oscillator must read for the notch to sit at 2.0 MHz.

    oscillator_offset_pct is the characterised oscillator frequency above the
    notch, in percent. The code is proportional to 1/f, so a positive offset
    lowers the target.
    """
    offset = finite_number("oscillator_offset_pct", oscillator_offset_pct)
    nominal = finite_number("nominal", nominal, positive=True)
    if offset <= -100:
        raise MeasurementError(f"oscillator offset {offset} % is impossible")
    return nominal / (1.0 + offset / 100.0)


def _check_target(target):
    target = finite_number("target", target, positive=True)
    if target >= TIMEOUT_CODE:
        raise MeasurementError(f"target {target} is not below the timeout code")
    return target


def _check_exponent(exponent):
    exponent = finite_number("exponent", exponent, positive=True)
    if exponent > 3:
        raise MeasurementError(f"exponent {exponent} is implausible for f ~ ({TRIM_OFFSET:g} + trim)^n")
    return exponent


def predicted_code(code_at_6, trim, exponent):
    """Code expected at trim from the code read at trim 6."""
    code_at_6 = check_code(code_at_6)
    trim = check_trim(trim)
    exponent = _check_exponent(exponent)
    return code_at_6 * ((TRIM_OFFSET + FIRST_TRIM) / (TRIM_OFFSET + trim)) ** exponent


def predict_trim(code_at_6, target, exponent):
    """Trim whose predicted code is nearest the target, clamped to 0 to 15."""
    code_at_6 = check_code(code_at_6)
    target = _check_target(target)
    exponent = _check_exponent(exponent)

    exact = (TRIM_OFFSET + FIRST_TRIM) * (code_at_6 / target) ** (1.0 / exponent) - TRIM_OFFSET
    lower = int(np.clip(np.floor(exact), TRIM_MIN, TRIM_MAX))
    upper = int(np.clip(lower + 1, TRIM_MIN, TRIM_MAX))
    predictions = {
        trim: predicted_code(code_at_6, trim, exponent) for trim in sorted({lower, upper})
    }
    return choose(predictions, target, whole_counts=False)


def next_read(trim, code, target):
    """Neighbour of trim on the side toward the target, or None when there is none.

    A code above the target is a slow part, which needs more current and so the
    next trim up. None is returned when the code equals the target or the
    neighbour would leave 0 to 15.
    """
    trim = check_trim(trim)
    code = check_code(code)
    target = _check_target(target)
    if code == target:
        return None
    neighbour = trim + 1 if code > target else trim - 1
    if not TRIM_MIN <= neighbour <= TRIM_MAX:
        return None
    return neighbour


def choose(reads, target, whole_counts=True):
    """Trim from {trim: code} whose code is nearest the target.

    Ties go to the higher code, which is the smaller frequency error because
    f is proportional to 1/code. Equal codes go to the lower trim. The result
    never depends on the order of reads.
    """
    if reads is None:
        raise MeasurementError("reads are missing")
    items = list(reads.items()) if isinstance(reads, dict) else list(reads)
    if not items:
        raise MeasurementError("no reads to choose from")
    target = _check_target(target)

    checked = {}
    for entry in items:
        try:
            trim, code = entry
        except (TypeError, ValueError):
            raise MeasurementError(f"a read must be (trim, code), got {entry!r}") from None
        trim = check_trim(trim)
        if whole_counts:
            code = check_code(code)
        else:
            code = finite_number("code", code, positive=True)
        if trim in checked and checked[trim] != code:
            raise MeasurementError(f"trim {trim} was read twice with codes {checked[trim]} and {code}")
        checked[trim] = code

    return min(checked, key=lambda trim: (abs(checked[trim] - target), -checked[trim], trim))


@dataclass
class TrimResult:
    trim: int
    code: int
    reads: dict = field(default_factory=dict)


class TrimSearch:
    """Datasheet trim: read at trim 6, read the predicted trim, confirm one neighbour.

    read(trim) must return the counter code at that trim. The search makes two
    or three reads, one when trim 6 already hits the target exactly, and never
    reads a trim twice.
    """

    def __init__(self, read, target, exponent):
        if not callable(read):
            raise MeasurementError("read must be a callable read(trim) -> code")
        self.read = read
        self.target = _check_target(target)
        self.exponent = _check_exponent(exponent)

    def _read(self, reads, trim):
        trim = check_trim(trim)
        if trim not in reads:
            reads[trim] = check_code(self.read(trim))
        return reads[trim]

    def run(self):
        reads = {}
        code_at_6 = self._read(reads, FIRST_TRIM)
        predicted = predict_trim(code_at_6, self.target, self.exponent)
        code = self._read(reads, predicted)

        neighbour = next_read(predicted, code, self.target)
        if neighbour is not None:
            self._read(reads, neighbour)

        best = choose(reads, self.target)
        return TrimResult(trim=best, code=reads[best], reads=dict(reads))
