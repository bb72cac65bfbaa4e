"""Model parameters: built from the block simulations, kept as JSON, checked on every load."""

import json
import math
from pathlib import Path

from .. import MeasurementError
from . import blocks
from .ladder import A_NODES, NODES, OTAS, ROLE_OF, copy_active

MODES = ("normal", "test")
COPY_KINDS = ("plain", "gated_on", "gated_off")

# the input stage and TIA are kept over this band, in Hz
PERIPHERY_BAND = (50e3, 30e6)

# largest plausible values, to catch a unit slip (pF written as F, uS as S)
MAX_GM = 1e-3
MAX_DELAY = 1e-7
MAX_CAPACITANCE = 1e-10
MAX_CONDUCTANCE = 1e-3
MAX_RESISTANCE = 1e7


class ParameterError(MeasurementError):
    """A model parameter is missing, garbled or out of range. The message names it."""


# checks
def _number(value, path, low=None, high=None, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"parameter {path} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"parameter {path} is not finite ({value})")
    if positive and value <= 0:
        raise ParameterError(f"parameter {path} must be positive, got {value:g}")
    if low is not None and value < low:
        raise ParameterError(f"parameter {path} is {value:g}, below {low:g}")
    if high is not None and abs(value) > high:
        raise ParameterError(f"parameter {path} is {value:g}, beyond {high:g} in magnitude")
    return value


def _table(parent, key, path):
    if not isinstance(parent, dict):
        raise ParameterError(f"parameter {path} must be a table")
    if key not in parent:
        raise ParameterError(f"parameter {path}.{key} is missing" if path else f"parameter {key} is missing")
    return parent[key]


def validate(parameters):
    """Return the parameters if every one is present and sane, else raise ParameterError."""
    condition = _table(parameters, "condition", "")
    mode = _table(condition, "mode", "condition")
    if mode not in MODES:
        raise ParameterError(f"parameter condition.mode must be one of {', '.join(MODES)}, got {mode!r}")
    for key in ("temp", "vdd"):
        _number(_table(condition, key, "condition"), f"condition.{key}", high=200)
    trim = _table(condition, "trim", "condition")
    if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim <= 15:
        raise ParameterError(f"parameter condition.trim must be an integer 0 to 15, got {trim!r}")

    otas = _table(parameters, "otas", "")
    for name, (inputs, outputs) in OTAS.items():
        ota = _table(otas, name, "otas")
        where = f"otas.{name}"
        _number(_table(ota, "input_capacitance", where), f"{where}.input_capacitance", low=0, high=MAX_CAPACITANCE)
        _number(_table(ota, "negative_input_capacitance", where), f"{where}.negative_input_capacitance", low=0, high=MAX_CAPACITANCE)
        copies = _table(ota, "copies", where)
        if not isinstance(copies, list) or len(copies) != len(outputs):
            raise ParameterError(f"parameter {where}.copies must list {len(outputs)} copies")
        for index, (copy, (_sign, _node, gate)) in enumerate(zip(copies, outputs)):
            path = f"{where}.copies[{index}]"
            active = copy_active(name, gate, mode)
            _number(_table(copy, "gm", path), f"{path}.gm", positive=active, low=0, high=MAX_GM)
            _number(_table(copy, "delay", path), f"{path}.delay", high=MAX_DELAY)
            count = copy.get("count", 1)
            if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= 8:
                raise ParameterError(f"parameter {path}.count must be a whole number of instances 0 to 8, got {count!r}")
            if "pole" in copy and copy["pole"] is not None:
                _number(copy["pole"], f"{path}.pole", positive=True)
        noise = ota.get("noise")
        if noise is not None:
            for key in ("common", "copy"):
                _number(_table(noise, key, f"{where}.noise"), f"{where}.noise.{key}", low=0, high=1e-20)
        extra = set(otas) - set(OTAS)
        if extra:
            raise ParameterError(f"parameter otas has unknown OTAs: {', '.join(sorted(extra))}")

    admittances = _table(parameters, "copy_admittance", "")
    for kind in COPY_KINDS:
        entry = _table(admittances, kind, "copy_admittance")
        _number(_table(entry, "conductance", f"copy_admittance.{kind}"), f"copy_admittance.{kind}.conductance", low=0, high=MAX_CONDUCTANCE)
        _number(_table(entry, "capacitance", f"copy_admittance.{kind}"), f"copy_admittance.{kind}.capacitance", low=0, high=MAX_CAPACITANCE)

    capacitances = _table(parameters, "node_capacitance", "")
    for node in NODES:
        _number(_table(capacitances, node, "node_capacitance"), f"node_capacitance.{node}", low=0, high=MAX_CAPACITANCE)
    extra = set(capacitances) - set(NODES)
    if extra:
        raise ParameterError(f"parameter node_capacitance has unknown nodes: {', '.join(sorted(extra))}")

    dampers = _table(parameters, "dampers", "")
    if not isinstance(dampers, dict) or set(dampers) - set(A_NODES):
        raise ParameterError(f"parameter dampers may hold only {', '.join(A_NODES)}")
    for node, damper in dampers.items():
        _number(_table(damper, "resistance", f"dampers.{node}"), f"dampers.{node}.resistance", positive=True, high=MAX_RESISTANCE)
        _number(_table(damper, "capacitance", f"dampers.{node}"), f"dampers.{node}.capacitance", positive=True, high=MAX_CAPACITANCE)

    periphery = parameters.get("periphery")
    if periphery is not None:
        freq = _table(periphery, "freq", "periphery")
        if not isinstance(freq, list) or len(freq) < 2:
            raise ParameterError("parameter periphery.freq must list at least two frequencies")
        values = [_number(value, f"periphery.freq[{index}]", positive=True) for index, value in enumerate(freq)]
        if any(b <= a for a, b in zip(values, values[1:])):
            raise ParameterError("parameter periphery.freq must rise")
        for key in ("input_i1", "input_a1", "input_impedance", "transimpedance"):
            table = _table(periphery, key, "periphery")
            if not isinstance(table, list) or len(table) != len(freq):
                raise ParameterError(f"parameter periphery.{key} must hold one complex value per frequency")
            for index, pair in enumerate(table):
                if not isinstance(pair, list) or len(pair) != 2:
                    raise ParameterError(f"parameter periphery.{key}[{index}] must be [real, imaginary]")
                for part in pair:
                    _number(part, f"periphery.{key}[{index}]", high=1e9)

    load = _table(parameters, "c2_load", "")
    _number(_table(load, "conductance", "c2_load"), "c2_load.conductance", high=MAX_CONDUCTANCE)
    _number(_table(load, "capacitance", "c2_load"), "c2_load.capacitance", low=0, high=MAX_CAPACITANCE)
    return parameters


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"model parameter file {path} can't be read: {error}") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"model parameter file {path} is not JSON: {error}") from None
    return validate(parameters)


def dump(parameters, path):
    Path(path).write_text(json.dumps(validate(parameters), indent=1, sort_keys=True) + "\n")


# from the block simulations
def _noise(measured, role):
    """Current noise at 700 kHz shared by an OTA's copies, and each copy's own, in A^2/Hz."""
    densities = measured.get("noise")
    if densities is None:
        return None
    own = densities["own"]
    return {"common": max(densities[role] - own, 0.0), "copy": own}


def build(measured, core, sections, temp, vdd, trim, mode, counts=None):
    """One parameter set from one BlockBench.measure() result.

    core is (MIM units, wiring capacitance) by node from the extracted core,
    sections the end sections' capacitor widths by node.
    """
    freq = measured["freq"]
    units, wiring = core
    unit = blocks.capacitance(freq, measured["mims"]["core_unit"])
    by_width = {measured["mim_sizes"][name]: blocks.capacitance(freq, values) for name, values in measured["mims"].items()}

    node_capacitance = {node: 0.0 for node in NODES}
    for node, width in sections.items():
        if node in node_capacitance:
            if width not in by_width:
                raise ParameterError(f"section capacitor on {node} has width {width}, which the block bench did not simulate")
            node_capacitance[node] += by_width[width]
    for node, count in units.items():
        if node not in node_capacitance:
            raise ParameterError(f"core capacitor on unknown node {node}")
        node_capacitance[node] += count * unit
    for node, value in wiring.items():
        if node in node_capacitance:
            node_capacitance[node] += value

    otas = {}
    for name, (_inputs, outputs) in OTAS.items():
        role = measured["roles"][ROLE_OF[name]]
        copies = []
        for index, (sign, _node, gate) in enumerate(outputs):
            # INT2 and DIF2 are read from the drawn core, whose devices are drawn as fingers
            current = measured["core"].get((name, index), role["copies"][index])
            if copy_active(name, gate, mode) or gate is None:
                gm, delay, pole = blocks.copy_figures(freq, current, sign)
            else:
                gm, delay, pole = abs(blocks._at(freq, current, blocks.REFERENCE)), 0.0, None
            count = 1 if counts is None else counts.get((name, index), 1)
            copies.append({"gm": gm, "delay": delay, "pole": pole, "count": count})
        otas[name] = {
            "copies": copies,
            "noise": _noise(measured, ROLE_OF[name]),
            "input_capacitance": blocks.capacitance(freq, role["input"]),
            "negative_input_capacitance": blocks.capacitance(freq, measured["inn"]),
        }

    loads = measured["loads"]
    on = "gated_run" if mode == "normal" else "gated_test"
    off = "gated_test" if mode == "normal" else "gated_run"

    def admittance(values):
        return {
            "conductance": max(blocks.conductance(freq, values), 0.0),
            "capacitance": blocks.capacitance(freq, values),
        }

    # damper: its resistance read where the capacitor is nearly a short
    high = 20e6
    impedance_high = 1 / blocks._at(freq, measured["damper"], high)
    impedance_low = 1 / blocks._at(freq, measured["damper"], blocks.PHASE_AT)
    damper = {
        "resistance": impedance_high.real,
        "capacitance": -1 / (2 * math.pi * blocks.PHASE_AT * impedance_low.imag),
    }
    periphery = measured["periphery"]
    band = (freq >= PERIPHERY_BAND[0]) & (freq <= PERIPHERY_BAND[1])

    def pairs(values):
        return [[float(value.real), float(value.imag)] for value in values[band]]

    parameters = {
        "periphery": {
            "freq": [float(value) for value in freq[band]],
            "input_i1": pairs(periphery["input_oa"]),
            "input_a1": pairs(periphery["input_ob"]),
            "input_impedance": pairs(periphery["input_impedance"]),
            "transimpedance": pairs(periphery["transimpedance"]),
        },
        "condition": {"mode": mode, "temp": temp, "vdd": vdd, "trim": int(trim), "tail": measured["tail"], "iref": measured["iref"]},
        "otas": otas,
        "copy_admittance": {
            "plain": admittance(loads["plain_plus"]),
            "gated_on": admittance(loads[on]),
            "gated_off": admittance(loads[off]),
        },
        "node_capacitance": node_capacitance,
        "dampers": {node: dict(damper) for node in A_NODES},
        "c2_load": {
            "conductance": blocks.conductance(freq, measured["c2_load"], blocks.PHASE_AT),
            "capacitance": blocks.capacitance(freq, measured["c2_load"]),
        },
    }
    return validate(parameters)
