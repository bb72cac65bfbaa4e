import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from sylna.model import parameters
from sylna.model.analysis import counter_code
from sylna.model.ladder import OTAS, ZERO_LOOPS, Ladder, ModelError, deepest, loop_zero, notch, nulls, oscillation, transmission_zeros
from sylna.model.parameters import ParameterError

CASES = Path(__file__).parent / "cases"
GM = 63e-6
SCALE = GM / 100e-6

# ladder capacitors at 100 uS, from the prototype through the band-stop transform
C_C = 20.5e-12 * SCALE
C_L = 3.09e-12 * SCALE
C_L2 = 22.8e-12 * SCALE
C_C2 = 2.77e-12 * SCALE


def ideal(mode="normal"):
    zero = {"conductance": 0.0, "capacitance": 0.0}
    return {
        "condition": {"mode": mode, "temp": 27.0, "vdd": 1.8, "trim": 6},
        "otas": {
            name: {
                "copies": [{"gm": GM, "delay": 0.0} for _ in outputs],
                "input_capacitance": 0.0,
                "negative_input_capacitance": 0.0,
            }
            for name, (_inputs, outputs) in OTAS.items()
        },
        "copy_admittance": {"plain": zero, "gated_on": zero, "gated_off": zero},
        "node_capacitance": {
            "i1": C_C, "a1": 0.0, "c1": C_L, "i2": C_L2, "a2": 0.0, "c2": C_C2, "i3": C_C, "a3": 0.0, "c3": C_L,
        },
        "dampers": {},
        "c2_load": dict(zero),
    }


def analytic(capacitance_a, capacitance_b):
    return GM / math.sqrt(capacitance_a * capacitance_b) / (2 * math.pi)


def test_ideal_ladder_is_the_chebyshev_notch():
    ladder = Ladder(parameters.validate(ideal()))
    section = analytic(C_C, C_L)
    assert notch(ladder) == pytest.approx(section, rel=2e-4)

    freq = np.concatenate([np.linspace(1e3, 0.6e6, 200), np.linspace(7e6, 20e6, 200)])
    gain_db = 20 * np.log10(np.abs(ladder.response(freq)) / 0.5)
    assert gain_db.max() == pytest.approx(0.0, abs=1e-3)
    assert gain_db.min() == pytest.approx(-0.1, abs=5e-3)

    # the output is half the input current in the passband, in phase
    low = ladder.response([1e3])[0]
    assert low.real == pytest.approx(0.5, rel=1e-3)


def test_ideal_zeros_sit_where_their_loops_put_them():
    detuned = ideal()
    detuned["node_capacitance"]["c1"] *= 1.02
    detuned["node_capacitance"]["c2"] *= 0.99
    ladder = Ladder(detuned)
    zeros = transmission_zeros(ladder)
    assert zeros["section1"].real == pytest.approx(analytic(C_C, 1.02 * C_L), rel=1e-6)
    assert zeros["resonator"].real == pytest.approx(analytic(C_L2, 0.99 * C_C2), rel=1e-6)
    assert zeros["section3"].real == pytest.approx(analytic(C_C, C_L), rel=1e-6)
    for loop in ZERO_LOOPS:
        assert loop_zero(ladder, loop) == pytest.approx(zeros[loop].real, rel=1e-6)


@pytest.mark.parametrize("moved", ["section1", "section3"])
def test_a_detuned_section_is_named_in_either_end(moved):
    detuned = ideal()
    detuned["node_capacitance"]["c1" if moved == "section1" else "c3"] *= 1.03
    zeros = transmission_zeros(Ladder(detuned))
    assert min(zeros, key=lambda loop: zeros[loop].real) == moved


def test_ideal_oscillator_runs_at_the_tank_frequency():
    frequency, conductance = oscillation(Ladder(ideal("test")))
    assert frequency == pytest.approx(analytic(C_L2, C_C2), rel=1e-6)
    assert conductance == pytest.approx(0.0, abs=1e-9)


def test_one_copy_sign_swapped_breaks_the_response():
    freq = np.array([1e3, 0.5e6, 1.9e6, 2.1e6, 8e6])
    good = Ladder(ideal()).response(freq)

    from sylna.model import ladder as module
    saved = module.OTAS["dif1"]
    inputs, outputs = saved
    module.OTAS["dif1"] = (inputs, ((+1, "c1", None), (+1, "i1", None)) + outputs[2:])
    try:
        bad = Ladder(ideal()).response(freq)
    finally:
        module.OTAS["dif1"] = saved
    assert np.max(np.abs(20 * np.log10(np.abs(bad) / np.abs(good)))) > 1.0


def test_doubled_gm_doubles_the_notch():
    doubled = ideal()
    for ota in doubled["otas"].values():
        for copy_entry in ota["copies"]:
            copy_entry["gm"] *= 2
    assert notch(Ladder(doubled)) == pytest.approx(2 * analytic(C_C, C_L), rel=2e-4)


@pytest.mark.parametrize("order", [(1.0, 0.5), (0.5, 1.0)])
def test_deepest_and_nulls_take_the_deeper_dip_in_either_order(order):
    freq = np.linspace(1.0, 3.0, 201)
    gain = 1.0 - order[0] * np.exp(-((freq - 1.5) / 0.05) ** 2) * 0.99 - order[1] * np.exp(-((freq - 2.5) / 0.05) ** 2) * 0.99
    expected = 1.5 if order[0] > order[1] else 2.5
    assert deepest(freq, gain) == pytest.approx(expected, abs=0.01)
    found = nulls(freq, gain)
    assert [round(f, 2) for f, _depth in found] == [1.5, 2.5]
    assert max(found, key=lambda item: item[1])[0] == pytest.approx(expected, abs=0.01)


def test_counter_code():
    assert counter_code(2.0e6) == 256
    assert counter_code(1.0e6) == 512
    assert counter_code(0.3e6) == 1023
    assert counter_code(0.0) == 1023


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "ideal.json"
    parameters.dump(ideal(), path)
    assert parameters.load(path) == json.loads(json.dumps(ideal()))


def test_garbled_parameter_file_fails():
    with pytest.raises(ParameterError, match="not JSON"):
        parameters.load(CASES / "model_garbled.json")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="can't be read"):
        parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("path, change, message", [
    (("otas", "dif2", "copies", 2), lambda copy_entry: copy_entry.pop("gm"), r"otas\.dif2\.copies\[2\]\.gm is missing"),
    (("otas", "int1", "copies", 0), lambda copy_entry: copy_entry.update(gm="63u"), r"otas\.int1\.copies\[0\]\.gm must be a number"),
    (("otas", "res3", "copies", 0), lambda copy_entry: copy_entry.update(gm=63.0), r"otas\.res3\.copies\[0\]\.gm is 63"),
    (("node_capacitance",), lambda table: table.pop("c2"), r"node_capacitance\.c2 is missing"),
    (("node_capacitance",), lambda table: table.update(c1=float("nan")), r"node_capacitance\.c1 is not finite"),
    (("condition",), lambda table: table.update(mode="idle"), r"condition\.mode must be one of"),
])
def test_bad_parameter_is_named(path, change, message):
    broken = copy.deepcopy(ideal())
    target = broken
    for key in path:
        target = target[key]
    change(target)
    with pytest.raises(ParameterError, match=message):
        parameters.validate(broken)


@pytest.mark.parametrize("res_scale, own_scale", [(1.1, 0.9), (0.9, 1.1)])
def test_arm_zero_follows_its_res_and_own_copy(res_scale, own_scale):
    unequal = ideal()
    unequal["otas"]["res1"]["copies"][0]["gm"] *= res_scale
    unequal["otas"]["dif1"]["copies"][0]["gm"] *= own_scale
    ladder = Ladder(unequal)
    expected = analytic(C_C, C_L) * math.sqrt(res_scale * own_scale)
    assert loop_zero(ladder, "section1") == pytest.approx(expected, rel=1e-9)
    assert abs(transmission_zeros(ladder)["section1"]) == pytest.approx(expected, rel=1e-6)


def test_population_response_matches_the_ladder():
    from sylna.model.population import Population

    realistic = ideal()
    for ota in realistic["otas"].values():
        for copy_entry in ota["copies"]:
            copy_entry.update(delay=1e-9, pole=200e6)
    realistic["dampers"] = {node: {"resistance": 16e3, "capacitance": 66e-15} for node in ("a1", "a2", "a3")}
    test = ideal("test")
    parts = Population({trim: realistic for trim in range(16)}, {trim: test for trim in range(16)}, 256, 0.4, 0.02, 0.02)
    scale = parts.draw(1, seed=7)[0]
    freq = np.array([1e5, 1.95e6, 2.05e6, 8e6])
    by_copy = {key: scale[column] for column, key in enumerate(parts.copies)}
    expected = Ladder(realistic).response(freq, by_copy)
    assert np.allclose(parts.response(6, scale, freq), expected, rtol=1e-9, atol=0)


def scaled(parameters_set, factor):
    scaled_set = copy.deepcopy(parameters_set)
    for ota in scaled_set["otas"].values():
        for copy_entry in ota["copies"]:
            copy_entry["gm"] *= factor
    return scaled_set


def test_population_trim_follows_the_test_copies():
    from sylna.model.population import Population

    # gm follows (2.5 + trim)^0.4, as the trim's exponent assumes
    factors = {trim: ((2.5 + trim) / 8.5) ** 0.4 for trim in range(16)}
    normal = {trim: scaled(ideal(), factors[trim]) for trim in range(16)}
    test = {trim: scaled(ideal("test"), factors[trim]) for trim in range(16)}
    parts = Population(normal, test, 256, 0.4, 0.0, 0.0)
    ones = np.ones(len(parts.copies))
    assert parts.trim_part(ones) == 6

    # a part whose test copies are 20 % weak needs 1.25 times the gm, trim 12.35
    slow = ones.copy()
    slow[parts.copies.index(("int2", 4))] = 0.8
    slow[parts.copies.index(("dif2", 6))] = 0.8
    assert parts.trim_part(slow) == 12


def test_split_errors_known_answer():
    from sylna.model.population import split_errors

    generator = np.random.default_rng(3)
    samples = []
    for _ in range(400):
        shared = generator.normal(0, 0.03)
        samples.append({"role": shared + generator.normal(0, 0.01, 4)})
    shared_sigma, own_sigma = split_errors(samples)
    assert shared_sigma == pytest.approx(0.03, rel=0.1)
    assert own_sigma == pytest.approx(0.01 * math.sqrt(3 / 4), rel=0.1)


def test_mismatch_header(tmp_path):
    from sylna.model.population import mismatch_header

    text = mismatch_header(CASES / "model_header.spice", tmp_path, 5).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=5" in text
    bare = tmp_path / "bare.spice"
    bare.write_text("* tt\n.temp 27\n")
    with pytest.raises(ModelError, match="MC_MM_SWITCH"):
        mismatch_header(bare, tmp_path, 5)


def test_copy_counts_follow_the_netlist(tmp_path):
    from sylna.model.blocks import BlockError, copy_counts

    counts = copy_counts([CASES / "model_copies.spice"], OTAS)
    assert counts[("res1", 0)] == 2
    assert counts[("dif1", 0)] == 1
    assert counts[("dif1", 3)] == 0
    assert ("int1", 0) not in counts

    mixed = tmp_path / "mixed.spice"
    mixed.write_text("xint1_i2 vdd vss i2 int1_gp1 int1_gn1 vbpc vbnc ota_output\n")
    with pytest.raises(BlockError, match="neither a \\+1 nor a -1 copy"):
        copy_counts([mixed], OTAS)
    stray = tmp_path / "stray.spice"
    stray.write_text("xint1_c1 vdd vss c1 int1_gp2 int1_gn1 vbpc vbnc ota_output\n")
    with pytest.raises(BlockError, match="no \\+1 copy to c1"):
        copy_counts([stray], OTAS)


def test_a_doubled_res_copy_raises_its_zero_by_root_two():
    doubled = ideal()
    doubled["otas"]["res2"]["copies"][0]["count"] = 2
    ladder = Ladder(parameters.validate(doubled))
    assert loop_zero(ladder, "resonator") == pytest.approx(math.sqrt(2) * analytic(C_L2, C_C2), rel=1e-9)
    doubled["otas"]["res2"]["copies"][0]["count"] = 2.0
    with pytest.raises(ParameterError, match=r"otas\.res2\.copies\[0\]\.count"):
        parameters.validate(doubled)


def with_periphery(parameters_set, into_i1, into_a1, impedance, transimpedance):
    freq = [1e4, 1e6, 1e8]
    parameters_set["periphery"] = {
        "freq": freq,
        "input_i1": [[into_i1, 0.0]] * 3,
        "input_a1": [[into_a1, 0.0]] * 3,
        "input_impedance": [[impedance, 0.0]] * 3,
        "transimpedance": [[transimpedance, 0.0]] * 3,
    }
    return parameters_set


def test_periphery_scales_the_response():
    plain = Ladder(ideal()).response([1e5])[0]
    # a 200 kOhm TIA, an input stage of 0 Ohm and copies of 0.5: output = -200k * 0.5 * ladder
    scaled_ladder = Ladder(parameters.validate(with_periphery(ideal(), 0.5, 0.5, 0.0, -200e3)))
    assert scaled_ladder.response([1e5])[0] == pytest.approx(200e3 * 0.5 * plain, rel=1e-9)
    # 20 kOhm of input impedance takes half of the mixer's 20 kOhm Norton current at low frequency
    shared = Ladder(with_periphery(ideal(), 1.0, 1.0, 20e3, -1.0)).response([1e3 * 10])[0]
    assert abs(shared) == pytest.approx(0.5 * abs(plain), rel=2e-3)


def test_garbled_periphery_is_named():
    broken = with_periphery(ideal(), 1.0, 1.0, 300.0, -200e3)
    broken["periphery"]["transimpedance"][1] = [1.0]
    with pytest.raises(ParameterError, match=r"periphery\.transimpedance\[1\]"):
        parameters.validate(broken)
    broken = with_periphery(ideal(), 1.0, 1.0, 300.0, -200e3)
    broken["periphery"]["freq"] = [1e4, 1e4, 1e8]
    with pytest.raises(ParameterError, match="periphery.freq must rise"):
        parameters.validate(broken)
