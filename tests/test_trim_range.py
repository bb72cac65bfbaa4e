import math

import pytest

from sylna import MeasurementError
from sylna.trim import (
    best_plan, exponent, largest_ratio, main, offset_plans, read_runs, step_pct, trim_need,
)


def code_at(f6, trim, n, offset=2.5):
    return round(16 * 32e6 / (f6 * ((offset + trim) / (offset + 6)) ** n))


# exponent and step
@pytest.mark.parametrize("n", [0.3, 0.45, 0.8])
def test_exponent_of_a_known_part(n):
    low, high = (3, code_at(2e6, 3, n)), (12, code_at(2e6, 12, n))
    assert exponent(low, high) == pytest.approx(n, abs=0.005)
    assert exponent(high, low) == pytest.approx(n, abs=0.005)


def test_exponent_follows_the_offset():
    reads = (2, code_at(2e6, 2, 0.5, offset=4.0)), (9, code_at(2e6, 9, 0.5, offset=4.0))
    assert exponent(*reads, offset=4.0) == pytest.approx(0.5, abs=0.005)
    assert exponent(*reads, offset=2.5) < 0.45


@pytest.mark.parametrize(
    "read_a, read_b",
    [((6, 263), (6, 263)), ((6, 250), (7, 263)), ((6, None), (7, 250)), ((16, 250), (7, 263)), ((6, 1023), (7, 250))],
    ids=["same_trim", "wrong_way", "missing", "bad_trim", "timeout"],
)
def test_exponent_refuses_bad_reads(read_a, read_b):
    with pytest.raises(MeasurementError):
        exponent(read_a, read_b)


def test_step_known_answer():
    assert step_pct(0.5, 2, 2.5) == pytest.approx(100 * (math.sqrt(5.5 / 4.5) - 1))
    assert step_pct(0.5, 2, 2.5) > step_pct(0.5, 3, 2.5)
    assert step_pct(0.5, 2, 2.5) > step_pct(0.4, 2, 2.5)
    with pytest.raises(MeasurementError):
        step_pct(0.5, 0, 0)


# what a part needs
def test_need_of_a_known_part():
    f6, n, target = 2.3e6, 0.45, 262.3
    reads = {6: code_at(f6, 6, n), 3: code_at(f6, 3, n), 2: code_at(f6, 2, n)}
    need = trim_need("fast", reads, target)
    exact = 8.5 * (16 * 32e6 / (f6 * target)) ** (1 / n) - 2.5
    assert need.trim == pytest.approx(exact, abs=0.05)
    assert need.tail == pytest.approx(exact + 2.5, abs=0.05)
    assert need.exponent == pytest.approx(n, abs=0.02)
    assert need.step_pct == pytest.approx(step_pct(n, math.floor(exact)), abs=0.2)


def test_need_takes_the_reads_nearest_the_target():
    # a part whose exponent falls at high codes: only the top pair counts
    reads = {6: 335, 13: 273, 14: 267}
    need = trim_need("slow", reads, 262.3)
    assert need.exponent == pytest.approx(math.log(273 / 267) / math.log(16.5 / 15.5), rel=1e-9)
    assert need.trim > 14


@pytest.mark.parametrize("reads", [None, {6: 263}, {6: 263, 7: "x"}, {}], ids=["missing", "one", "garbled", "empty"])
def test_need_refuses_bad_reads(reads):
    with pytest.raises(MeasurementError):
        trim_need("part", reads, 262.3)


# offset plans
class Need:
    def __init__(self, tail, exponent):
        self.name, self.tail, self.exponent = f"tail {tail}", tail, exponent


def test_plan_bounds_by_hand():
    needs = [Need(5.0, 0.5), Need(12.0, 0.35)]
    plan = offset_plans(needs, offsets=[3.0])[0]
    assert plan.unit_low == pytest.approx(12.0 / 16.0)
    assert plan.unit_high == pytest.approx(min(5.0 / 5.0, 5.0 * (1.09**2 - 1), 12.0 * (1.09 ** (1 / 0.35) - 1)))
    assert plan.feasible


@pytest.mark.parametrize("order", [1, -1], ids=["fast_first", "slow_first"])
def test_too_wide_a_spread_has_no_offset(order):
    needs = [Need(4.75, 0.47), Need(17.35, 0.34)][::order]
    plans = offset_plans(needs)
    assert not any(plan.feasible for plan in plans)
    assert best_plan(plans) is None


@pytest.mark.parametrize("order", [1, -1], ids=["fast_first", "slow_first"])
def test_narrow_spread_picks_the_roomiest_offset(order):
    needs = [Need(6.0, 0.45), Need(13.0, 0.4)][::order]
    best = best_plan(offset_plans(needs))
    assert best is not None and best.feasible
    for need in needs:
        code = need.tail / best.unit_high - best.offset
        assert 2 - 1e-9 <= code <= 13 + 1e-9
    fast = min(needs, key=lambda need: need.tail)
    assert ((1 + best.unit_high / fast.tail) ** fast.exponent - 1) <= 0.09 + 1e-12


def test_no_parts_fails():
    with pytest.raises(MeasurementError):
        offset_plans([])


# run folders
def write_log(folder, name, reads):
    path = folder / name / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(f"trim reads (trim: code) {reads}\natten_2m_db = 100\n")


def test_runs_count_each_part_once(tmp_path):
    write_log(tmp_path, "tt_temp_-40.0_vdd_1.62", "6: 263, 7: 250")
    write_log(tmp_path, "tt_temp_85.0_vdd_1.98", "6: 263, 7: 250")
    write_log(tmp_path, "tt_sample_3", "6: 281, 8: 262, 9: 255")
    write_log(tmp_path, "tt_sample_4", "6: 263, 7: 250")
    runs = read_runs([tmp_path])
    assert runs == {"tt": {6: 263, 7: 250}, "tt_sample_3": {6: 281, 8: 262, 9: 255}, "tt_sample_4": {6: 263, 7: 250}}


def test_points_of_one_part_must_agree(tmp_path):
    write_log(tmp_path, "ss_cold_temp_-40.0_vdd_1.62", "6: 336, 13: 273, 14: 267")
    write_log(tmp_path, "ss_cold_temp_85.0_vdd_1.62", "6: 336, 13: 273, 14: 266")
    with pytest.raises(MeasurementError):
        read_runs([tmp_path])


def test_garbled_reads_fail(tmp_path):
    write_log(tmp_path, "tt", "6: 263, 7")
    with pytest.raises(MeasurementError):
        read_runs([tmp_path])


def test_runs_without_reads_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_runs([tmp_path])
    (tmp_path / "command.log").write_text("atten_2m_db = 100\n")
    with pytest.raises(MeasurementError):
        read_runs([tmp_path])


def test_main_says_when_no_offset_fits(tmp_path, capsys):
    write_log(tmp_path, "ss_cold", "6: 335, 13: 273, 14: 267")
    write_log(tmp_path, "ff_hot", "6: 200, 2: 269, 3: 244")
    assert main([str(tmp_path)]) == 1
    assert "no offset" in capsys.readouterr().out


@pytest.mark.parametrize("spread", [0.98, 1.02], ids=["just_inside", "just_outside"])
def test_largest_ratio_is_the_edge_of_the_plans(spread):
    fast = Need(4.74, 0.486)
    reach, offset = largest_ratio([fast, Need(4.74 * 2.0, 0.35)])
    limit = 4.74 * (1.09 ** (1 / 0.486) - 1)
    assert reach == pytest.approx(1 + 11 * limit / 4.74)
    assert offset == pytest.approx(4.74 / limit - 2)
    needs = [fast, Need(4.74 * reach * spread, 0.35)]
    plans = offset_plans(needs, offsets=[offset - 0.5, offset, offset + 0.5])
    assert any(plan.feasible for plan in plans) == (spread < 1)
