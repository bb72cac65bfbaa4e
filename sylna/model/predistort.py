"""Section capacitor sizes that put both sections' zeros on the resonator's."""

import argparse
import copy
import json
import math
import sys
from pathlib import Path

from .. import MeasurementError
from . import blocks
from .ladder import INDEX, Ladder, transmission_zeros

# prototype ratio of each section's shunt C to its shunt L, the values at 100 uS
ARM_RATIO = 20.5 / 3.09
SECTIONS = {"section1": ("i1", "c1"), "section3": ("i3", "c3")}
CAPACITORS = {"i1": "xcc1", "c1": "xcl1", "i3": "xcc3", "c3": "xcl3"}
ITERATIONS = 6
GRID = 0.01
# cap_mim_m3_1 on the kit's model, only to tell which sizes the parameters were simulated with
MIM_DENSITY = 2e-15
MIM_TOLERANCE = 0.01


def node_totals(parameters):
    """Each section node's whole capacitance and the part of it that is not its MIM."""
    _conductance, capacitance, _dampers = Ladder(parameters).node_parts()
    totals, parasitics = {}, {}
    for node in CAPACITORS:
        totals[node] = float(capacitance[INDEX[node]])
        parasitics[node] = totals[node] - parameters["node_capacitance"][node]
    return totals, parasitics


def aligned_capacitors(parameters, ratio=ARM_RATIO, iterations=ITERATIONS):
    """Drawn MIM value of each section node that aligns its zero with the resonator's.

    Each arm's zero goes as 1/sqrt(C_i C_c) of its whole node capacitances, so
    the product is scaled by (f_section / f_resonator)^2 and split in the
    prototype's ratio. The zeros pull on each other a little, so the step is
    repeated on the model until it settles.
    """
    totals, parasitics = node_totals(parameters)
    trial = copy.deepcopy(parameters)
    for _ in range(iterations):
        for node in CAPACITORS:
            trial["node_capacitance"][node] = totals[node] - parasitics[node]
        zeros = transmission_zeros(Ladder(trial))
        resonator = zeros["resonator"].real
        for loop, (shunt_c, shunt_l) in SECTIONS.items():
            product = totals[shunt_c] * totals[shunt_l] * (zeros[loop].real / resonator) ** 2
            totals[shunt_c] = math.sqrt(product * ratio)
            totals[shunt_l] = math.sqrt(product / ratio)
    drawn = {node: totals[node] - parasitics[node] for node in CAPACITORS}
    if not all(value > 0 for value in drawn.values()):
        raise MeasurementError(f"the parasitics leave no room for a capacitor: {drawn}")
    return drawn, parasitics, zeros


def widths(drawn, parameters, sizes):
    """Square MIM widths for the drawn values, scaled from the simulated ones on a 0.01 um grid."""
    result = {}
    for node, value in drawn.items():
        width = sizes[node]
        simulated = parameters["node_capacitance"][node]
        if abs(simulated / (MIM_DENSITY * (width + 0.15) ** 2) - 1) > MIM_TOLERANCE:
            raise MeasurementError(
                f"{node} reads {simulated * 1e12:.4f} pF, which is not a MIM of W={width}, "
                "so the parameters come from another netlist/section.spice"
            )
        exact = (width + 0.15) * math.sqrt(value / simulated) - 0.15
        result[node] = round(exact / GRID) * GRID
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model_parameters.json of a model run")
    parser.add_argument("--set", default="normal_27c_1.8v_trim6", help="parameter set to align on")
    arguments = parser.parse_args(argv)
    try:
        saved = json.loads(Path(arguments.parameters).read_text())
        if arguments.set not in saved:
            raise MeasurementError(f"{arguments.parameters} has no parameter set {arguments.set}")
        parameters = saved[arguments.set]
        drawn, parasitics, zeros = aligned_capacitors(parameters)
        sizes = blocks.section_capacitors()
        new = widths(drawn, parameters, sizes)
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"predistort: {error}", file=sys.stderr)
        return 1

    print("zeros after alignment (MHz): " + ", ".join(f"{loop} {value.real / 1e6:.4f}" for loop, value in zeros.items()))
    print("| capacitor | node | parasitic | drawn now | drawn aligned | W now | W aligned |")
    print("|---|---|---|---|---|---|---|")
    for node, name in CAPACITORS.items():
        print(
            f"| {name} | {node} | {parasitics[node] * 1e15:.1f} fF | {parameters['node_capacitance'][node] * 1e12:.4f} pF "
            f"| {drawn[node] * 1e12:.4f} pF | {sizes[node]:.2f} | {new[node]:.2f} |"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
