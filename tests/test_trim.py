import pytest

from sylna import DeadOscillatorError, MeasurementError, TrimCodeError
from sylna.trim import (
    TrimSearch,
    check_trim,
    choose,
    next_read,
    predict_trim,
    predicted_code,
    target_code,
)


class SyntheticPart:
    """f = f6 * ((2.5 + trim) / 8.5)^n, read through an ideal 16-period counter."""

    def __init__(self, f6, exponent, dead_below=None):
        self.f6 = f6
        self.exponent = exponent
        self.dead_below = dead_below
        self.reads = []

    def __call__(self, trim):
        trim = check_trim(trim)
        self.reads.append(trim)
        if self.dead_below is not None and trim < self.dead_below:
            return 1023
        frequency = self.f6 * ((2.5 + trim) / 8.5) ** self.exponent
        return round(16 * 32e6 / frequency)


def best_trim(part, target):
    codes = {}
    for trim in range(16):
        frequency = part.f6 * ((2.5 + trim) / 8.5) ** part.exponent
        code = round(16 * 32e6 / frequency)
        if code < 1023:
            codes[trim] = code
    return choose(codes, target)


@pytest.mark.parametrize(
    "f6, exponent, trim, code",
    [
        (2.4e6, 0.4, 3, 254),  # fast part, trimmed down
        (1.7e6, 0.4, 10, 258),  # slow part, trimmed up
        (2.6e6, 1.0, 4, 258),
        (1.5e6, 1.0, 9, 252),
    ],
)
def test_known_answers(f6, exponent, trim, code):
    part = SyntheticPart(f6, exponent)
    result = TrimSearch(part, 256, exponent).run()
    assert (result.trim, result.code) == (trim, code)
    assert 2 <= len(part.reads) <= 3
    assert len(set(part.reads)) == len(part.reads)
    assert part.reads[0] == 6


@pytest.mark.parametrize("exponent", [0.4, 0.5, 1.0])
@pytest.mark.parametrize("f6", [1.55e6, 1.8e6, 1.95e6, 2.05e6, 2.3e6, 2.55e6])
def test_search_finds_best_trim(f6, exponent):
    part = SyntheticPart(f6, exponent)
    target = target_code(0.65)
    assert TrimSearch(part, target, exponent).run().trim == best_trim(part, target)


def test_clamped_at_top_makes_two_reads():
    part = SyntheticPart(1.2e6, 0.5)
    result = TrimSearch(part, 256, 0.5).run()
    assert result.trim == 15
    assert part.reads == [6, 15]


def test_predict_and_neighbour():
    assert predict_trim(256, 256, 0.5) == 6
    assert predict_trim(213, 256, 0.5) == 3
    assert predict_trim(301, 256, 0.5) == 9
    assert predict_trim(1000, 256, 0.5) == 15
    assert predict_trim(60, 256, 0.5) == 0
    assert predicted_code(256, 6, 0.5) == pytest.approx(256)
    assert predicted_code(256, 13, 1.0) == pytest.approx(256 * 8.5 / 15.5)
    assert predicted_code(256, 0, 1.0) == pytest.approx(256 * 8.5 / 2.5)

    assert next_read(11, 259, 256) == 12
    assert next_read(11, 250, 256) == 10
    assert next_read(15, 266, 256) is None
    assert next_read(0, 240, 256) is None


def test_target_offset():
    assert target_code(0.0) == 256
    assert target_code(2.0) == pytest.approx(256 / 1.02)
    assert target_code(-2.0) > 256


@pytest.mark.parametrize(
    "reads, expected",
    [
        ([(5, 250), (6, 263)], 5),
        ([(7, 259), (8, 251)], 7),
        ([(5, 250), (6, 262)], 6),  # tie goes to the higher code
        ([(3, 256), (4, 256)], 3),  # equal codes go to the lower trim
    ],
)
def test_choose_does_not_depend_on_order(reads, expected):
    assert choose(reads, 256) == expected
    assert choose(list(reversed(reads)), 256) == expected
    assert choose(dict(reversed(reads)), 256) == expected


def test_dead_oscillator_is_never_fast():
    with pytest.raises(DeadOscillatorError):
        TrimSearch(SyntheticPart(2.0e6, 0.5, dead_below=16), 256, 0.5).run()

    starved = SyntheticPart(2.4e6, 0.5, dead_below=4)
    with pytest.raises(DeadOscillatorError):
        TrimSearch(starved, 256, 0.5).run()

    for call in (lambda: predict_trim(1023, 256, 0.5), lambda: choose({6: 1023}, 256),
                 lambda: next_read(6, 1023, 256)):
        with pytest.raises(DeadOscillatorError):
            call()


@pytest.mark.parametrize("trim", [-1, 16, 6.0, "6", None, True])
def test_bad_trim_codes_refused(trim):
    with pytest.raises(TrimCodeError):
        check_trim(trim)
    with pytest.raises(TrimCodeError):
        choose({trim: 256}, 256)
    with pytest.raises(TrimCodeError):
        next_read(trim, 256, 250)
    with pytest.raises(TrimCodeError):
        predicted_code(256, trim, 0.5)


@pytest.mark.parametrize("code", [0, -5, 1024, 256.5, float("nan"), None, "x"])
def test_bad_counter_codes_refused(code):
    with pytest.raises(MeasurementError):
        choose({6: code}, 256)
    with pytest.raises(MeasurementError):
        TrimSearch(lambda trim: code, 256, 0.5).run()


def test_bad_parameters_refused():
    with pytest.raises(MeasurementError):
        choose({}, 256)
    with pytest.raises(MeasurementError):
        choose({6: 256}, float("nan"))
    with pytest.raises(MeasurementError):
        predict_trim(256, 256, 0.0)
    with pytest.raises(MeasurementError):
        TrimSearch(None, 256, 0.5)
    with pytest.raises(MeasurementError):
        choose([(6, 256, 1)], 256)
