"""One-point trim search through the test-mode code."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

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


# Trim range from the reads. A read is (trim, code) of one part at the trim
# conditions, and code is proportional to 1/f, so f ~ (offset + trim)^n gives
# code_a / code_b = ((offset + trim_b) / (offset + trim_a))^n.
SPARE_CODES = 2
MAX_STEP_PCT = 9.0
OFFSET_CHOICES = tuple(0.5 * half for half in range(0, 21))


def _check_offset(offset):
    offset = finite_number("offset", offset)
    if offset < 0:
        raise MeasurementError(f"trim offset {offset} is negative")
    return offset


def exponent(read_a, read_b, offset=TRIM_OFFSET):
    """n of f ~ (offset + trim)^n between two reads of one part."""
    (trim_a, code_a), (trim_b, code_b) = read_a, read_b
    trim_a, trim_b = check_trim(trim_a), check_trim(trim_b)
    code_a, code_b = check_code(code_a), check_code(code_b)
    offset = _check_offset(offset)
    if trim_a == trim_b:
        raise MeasurementError(f"both reads are at trim {trim_a}, so they give no exponent")
    if offset + min(trim_a, trim_b) <= 0:
        raise MeasurementError("a zero tail gives no exponent")
    value = math.log(code_a / code_b) / math.log((offset + trim_b) / (offset + trim_a))
    if not 0 < value <= 3:
        raise MeasurementError(
            f"reads {trim_a}: {code_a} and {trim_b}: {code_b} give exponent {value:.3g}, "
            "outside 0 to 3, so the frequency does not follow the tail"
        )
    return value


def step_pct(exponent_value, trim, offset=TRIM_OFFSET):
    """Frequency step from trim to trim + 1, in percent."""
    exponent_value = _check_exponent(exponent_value)
    offset = _check_offset(offset)
    trim = finite_number("trim", trim)
    if offset + trim <= 0:
        raise MeasurementError(f"the tail is zero at trim {trim} with offset {offset}")
    return 100.0 * (((offset + trim + 1) / (offset + trim)) ** exponent_value - 1)


@dataclass
class TrimNeed:
    """Tail one part needs at the target, in units of today's Iu, and the exponent there."""

    name: str
    tail: float
    exponent: float
    trim: float
    step_pct: float


def trim_need(name, reads, target, offset=TRIM_OFFSET):
    """Exact trim and tail at which a part reads the target code, from its two nearest reads.

    The exponent is taken between the two reads nearest the target, so it is
    the part's own over the codes that it uses.
    """
    if reads is None:
        raise MeasurementError(f"{name}: reads are missing")
    items = sorted({check_trim(trim): check_code(code) for trim, code in dict(reads).items()}.items())
    if len(items) < 2:
        raise MeasurementError(f"{name}: one read gives no exponent, two are needed")
    target = _check_target(target)
    offset = _check_offset(offset)

    nearest = sorted(items, key=lambda item: (abs(item[1] - target), item[0]))[:2]
    value = exponent(nearest[0], nearest[1], offset)
    trim, code = nearest[0]
    tail = (offset + trim) * (code / target) ** (1.0 / value)
    exact = tail - offset
    low = math.floor(exact)
    return TrimNeed(name, tail, value, exact, step_pct(value, low, offset) if offset + low > 0 else math.inf)


@dataclass
class OffsetPlan:
    """One offset k and the units (in today's Iu) that keep every part trimmable."""

    offset: float
    unit_low: float
    unit_high: float

    @property
    def feasible(self):
        return self.unit_low <= self.unit_high


def offset_plans(needs, spare=SPARE_CODES, max_step_pct=MAX_STEP_PCT, offsets=OFFSET_CHOICES):
    """For each offset k, the unit range that gives every part spare codes and a small step.

    With tail = unit (k + code), a part that needs tail T sits at code T/unit - k,
    which must lie within spare to 15 - spare. Its step there is about
    (1 + unit/T)^n - 1, which must stay within max_step_pct.
    """
    needs = list(needs)
    if not needs:
        raise MeasurementError("no parts to plan the trim for")
    low_code, high_code = TRIM_MIN + spare, TRIM_MAX - spare
    if low_code >= high_code:
        raise MeasurementError(f"{spare} spare codes at each end leave no codes to trim with")
    largest = max(need.tail for need in needs)
    smallest = min(need.tail for need in needs)
    step_limit = min(need.tail * ((1 + max_step_pct / 100.0) ** (1.0 / need.exponent) - 1) for need in needs)

    plans = []
    for offset in offsets:
        offset = _check_offset(offset)
        unit_low = largest / (offset + high_code)
        unit_high = min(smallest / (offset + low_code), step_limit)
        plans.append(OffsetPlan(offset, unit_low, unit_high))
    return plans


def largest_ratio(needs, spare=SPARE_CODES, max_step_pct=MAX_STEP_PCT):
    """Widest spread of needed tails that any offset serves, and the offset that does it.

    The step rule caps the unit at u_s, and the fastest part (tail T) must sit
    at spare codes or more, so the best offset is k = T/u_s - spare and the
    ratio reached is 1 + (codes between the spare ends) u_s/T.
    """
    needs = list(needs)
    if not needs:
        raise MeasurementError("no parts to plan the trim for")
    smallest = min(need.tail for need in needs)
    step_limit = min(need.tail * ((1 + max_step_pct / 100.0) ** (1.0 / need.exponent) - 1) for need in needs)
    codes = (TRIM_MAX - spare) - (TRIM_MIN + spare)
    return 1 + codes * step_limit / smallest, smallest / step_limit - (TRIM_MIN + spare)


def best_plan(plans):
    """The feasible plan with the most room in its unit, or None."""
    feasible = [plan for plan in plans if plan.feasible]
    if not feasible:
        return None
    return max(feasible, key=lambda plan: (plan.unit_high / plan.unit_low, -plan.offset))


def read_runs(folders):
    """{part: reads} from every command.log under folders.

    A part is a run folder less its temperature and supply (tt, tt_sample_3),
    because every point of one part is trimmed at 27 C and 1.8 V. Its points
    must agree on the reads.
    """
    found = {}
    for folder in folders:
        folder = Path(folder)
        logs = sorted(folder.rglob("command.log"))
        if not logs:
            raise MeasurementError(f"{folder} holds no command.log")
        for log in logs:
            lines = [line for line in log.read_text().splitlines() if line.startswith(READS_PREFIXES)]
            if not lines:
                raise MeasurementError(f"{log} holds no trim reads")
            reads = {}
            try:
                for entry in lines[0].split(")", 1)[1].split(","):
                    trim, code = entry.split(":")
                    reads[int(trim)] = int(code)
            except ValueError:
                raise MeasurementError(f"{log}: garbled trim reads: {lines[0]}") from None
            part = re.sub(r"_temp_[-\d.]+_vdd_[\d.]+$", "", log.parent.name)
            if part in found and found[part] != reads:
                raise MeasurementError(f"{part} was trimmed twice with different reads: {found[part]} and {reads}")
            found[part] = reads
    return found


READS_PREFIXES = ("trim reads (trim: code)", "transistor trim reads (trim: code)")


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Exponent, step and trim offset from the trim reads of signoff runs.")
    parser.add_argument("folders", nargs="+", help="run folders whose command.log files hold trim reads")
    parser.add_argument("--offset", type=float, default=TRIM_OFFSET, help="offset k of the trim law the reads were taken with")
    parser.add_argument("--target", type=float, default=None, help="target code (default from the oscillator offset)")
    arguments = parser.parse_args(argv)
    target = target_code(OSCILLATOR_OFFSET_PCT) if arguments.target is None else arguments.target

    try:
        runs = read_runs(arguments.folders)
    except (MeasurementError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2

    needs = []
    print(f"target code {target:.1f}, reads taken with k = {arguments.offset:g}")
    print("| part | reads (trim: code) | n | exact trim | tail (Iu) | step |")
    print("|---|---|---|---|---|---|")
    for label, reads in runs.items():
        need = trim_need(label, reads, target, arguments.offset)
        needs.append(need)
        text = ", ".join(f"{trim}: {code}" for trim, code in reads.items())
        print(f"| {label} | {text} | {need.exponent:.3f} | {need.trim:.2f} | {need.tail:.2f} | {need.step_pct:.1f} % |")

    largest = max(needs, key=lambda need: need.tail)
    smallest = min(needs, key=lambda need: need.tail)
    print(f"tail ratio needed {largest.tail / smallest.tail:.3f} ({largest.name} over {smallest.name})")
    reach, offset = largest_ratio(needs)
    print(f"with a step of {MAX_STEP_PCT:g} % or less and {SPARE_CODES} spare codes, any offset serves a ratio of {reach:.3f} at most (k = {offset:.2f})")
    print("| k | unit from | unit to | tail ratio at two spare codes |")
    print("|---|---|---|---|")
    plans = offset_plans(needs)
    for plan in plans:
        span = (plan.offset + TRIM_MAX - SPARE_CODES) / (plan.offset + TRIM_MIN + SPARE_CODES)
        mark = "" if plan.feasible else " (none)"
        print(f"| {plan.offset:g} | {plan.unit_low:.3f} | {plan.unit_high:.3f}{mark} | {span:.2f} |")
    best = best_plan(plans)
    if best is None:
        print("no offset keeps two spare codes at each end with a step of 9 % or less")
        return 1
    print(f"best offset k = {best.offset:g}, unit {best.unit_low:.3f} to {best.unit_high:.3f} of today's Iu")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
