import math

import pytest

from sylna import MeasurementError
from sylna.model.ladder import Ladder, transmission_zeros
from sylna.model.predistort import ARM_RATIO, aligned_capacitors, node_totals, widths
from test_model import C_C, C_L, ideal


def with_parasitics():
    """The ideal ladder with loads on every node and a little excess phase, which couples the arms."""
    parameters = ideal()
    for name in parameters["otas"]:
        for copy in parameters["otas"][name]["copies"]:
            copy["delay"] = 1e-9
        parameters["otas"][name]["input_capacitance"] = 15e-15
        parameters["otas"][name]["negative_input_capacitance"] = 15e-15
    parameters["copy_admittance"]["plain"] = {"conductance": 0.0, "capacitance": 3e-15}
    return parameters


@pytest.mark.parametrize("factors", [(1.04, 0.97), (0.97, 1.04)], ids=["one_slow", "three_slow"])
def test_sections_land_on_the_resonator(factors):
    parameters = with_parasitics()
    for (shunt_c, shunt_l), factor in zip((("i1", "c1"), ("i3", "c3")), factors):
        parameters["node_capacitance"][shunt_c] *= factor
        parameters["node_capacitance"][shunt_l] *= factor
    before = transmission_zeros(Ladder(parameters))
    assert abs(before["section1"].real / before["section3"].real - 1) > 0.05

    drawn, parasitics, _zeros = aligned_capacitors(parameters)
    aligned = dict(parameters, node_capacitance={**parameters["node_capacitance"], **drawn})
    zeros = transmission_zeros(Ladder(aligned))
    for loop in ("section1", "section3"):
        assert zeros[loop].real == pytest.approx(zeros["resonator"].real, rel=1e-5)

    # the arms keep the prototype's shape, and each node's parasitic is counted once
    totals, again = node_totals(aligned)
    assert totals["i1"] / totals["c1"] == pytest.approx(ARM_RATIO, rel=1e-9)
    assert totals["i3"] / totals["c3"] == pytest.approx(ARM_RATIO, rel=1e-9)
    assert again == pytest.approx(parasitics)
    assert parasitics["i1"] == pytest.approx(15e-15 * 4 + 3e-15 * 6, rel=1e-9)


def test_widths_scale_from_the_simulated_size():
    parameters = ideal()
    width = math.sqrt(C_C / 2e-15) - 0.15
    sizes = {"i1": width}
    drawn = {"i1": 1.0404 * C_C}
    assert widths(drawn, parameters, sizes)["i1"] == pytest.approx((width + 0.15) * 1.02 - 0.15, abs=0.006)


def test_parameters_from_another_netlist_fail():
    parameters = ideal()
    sizes = {"c1": math.sqrt(C_L / 2e-15) - 0.15 + 1.0}
    with pytest.raises(MeasurementError):
        widths({"c1": C_L}, parameters, sizes)
