"""The notch ladder as its signal-flow graph: nine OTAs, their copies and the node equations."""

import math
from dataclasses import dataclass

import numpy as np

from .. import MeasurementError

NODES = ("i1", "a1", "c1", "i2", "a2", "c2", "i3", "a3", "c3")
INDEX = {node: index for index, node in enumerate(NODES)}
A_NODES = ("a1", "a2", "a3")

# OTA table: inputs (+, -) and outputs (sign, node, gate). A gated copy
# conducts only in its mode: "run" in normal mode, "test_en" in test mode.
OTAS = {
    "int1": (("i1", None), ((-1, "i1", None), (-1, "a1", None), (+1, "i2", None), (+1, "a2", None))),
    "res1": (("a1", None), ((-1, "a1", None),)),
    "dif1": (("a1", "c1"), ((+1, "c1", None), (-1, "i1", None), (+1, "i2", None), (+1, "a2", None))),
    "int2": (("i2", None), ((-1, "i1", None), (-1, "a1", None), (+1, "i3", None), (+1, "a3", None), (+1, "c2", "test_en"))),
    "res2": (("a2", None), ((-1, "a2", None),)),
    "dif2": (("a2", "c2"), (
        (+1, "c2", "run"), (+1, "a2", "run"), (-1, "i1", None), (-1, "a1", None),
        (+1, "i3", None), (+1, "a3", None), (+1, "i2", "test_en"),
    )),
    "int3": (("i3", None), ((-1, "i3", None), (-1, "a3", None), (-1, "i2", None), (-1, "a2", None), (+1, "out", None))),
    "res3": (("a3", None), ((-1, "a3", None),)),
    "dif3": (("a3", "c3"), ((+1, "c3", None), (-1, "i3", None), (-1, "i2", None), (-1, "a2", None), (+1, "out", None))),
}
ROLE_OF = {
    "int1": "int1", "res1": "res", "dif1": "dif1", "int2": "int2", "res2": "res",
    "dif2": "dif2", "int3": "int3", "res3": "res", "dif3": "dif3",
}

# OTAs whose tails stay on in test mode
TEST_MODE_OTAS = ("int2", "res2", "dif2")

# The three zeros. Each arm's zero is w^2 = (g_int / g_dif) g_res g_own / (C_int C_dif):
# the INT and DIF copies that carry the arm's current to one node of the next
# section, the RES OTA and the DIF copy onto its own capacitor.
ZERO_LOOPS = {
    "section1": {"nodes": ("i1", "c1"), "int": ("int1", 2), "dif": ("dif1", 2), "res": ("res1", 0), "own": ("dif1", 0)},
    "resonator": {"nodes": ("i2", "c2"), "int": ("int2", 0), "dif": ("dif2", 2), "res": ("res2", 0), "own": ("dif2", 0)},
    "section3": {"nodes": ("i3", "c3"), "int": ("int3", 2), "dif": ("dif3", 2), "res": ("res3", 0), "own": ("dif3", 0)},
}

# input stage copies of the mixer current, and the mixer's Norton source
INPUT_NODES = ("i1", "a1")
MIXER_RESISTANCE = 20e3
MIXER_CAPACITANCE = 2e-12


def copy_gm(copy):
    """gm of one copy of the table, times the instances that the netlist gives it."""
    return copy["gm"] * copy.get("count", 1)


class ModelError(MeasurementError):
    """The model can't give an answer from these parameters."""


def copy_active(name, gate, mode):
    if mode == "test" and name not in TEST_MODE_OTAS:
        return False
    if gate is None:
        return True
    return gate == ("run" if mode == "normal" else "test_en")


def copy_kind(gate, active):
    if gate is None:
        return "plain"
    return "gated_on" if active else "gated_off"


@dataclass
class Ladder:
    """One set of checked parameters (see parameters.py) at one condition."""

    parameters: dict

    @property
    def mode(self):
        return self.parameters["condition"]["mode"]

    def copy_gain(self, name, index, s):
        copy = self.parameters["otas"][name]["copies"][index]
        gain = copy_gm(copy) * np.exp(-s * copy["delay"])
        if copy.get("pole") is not None:
            gain /= 1 + s / (2 * math.pi * copy["pole"])
        return gain

    def node_parts(self):
        """Each node's conductance and capacitance, and its dampers as (node, R, C)."""
        p = self.parameters
        conductance = np.zeros(len(NODES))
        capacitance = np.zeros(len(NODES))
        for node, value in p["node_capacitance"].items():
            capacitance[INDEX[node]] += value
        for name, (inputs, outputs) in OTAS.items():
            ota = p["otas"][name]
            positive, negative = inputs
            capacitance[INDEX[positive]] += ota["input_capacitance"]
            if negative is not None:
                capacitance[INDEX[negative]] += ota["negative_input_capacitance"]
            for index, (sign, node, gate) in enumerate(outputs):
                if node == "out":
                    continue
                count = ota["copies"][index].get("count", 1)
                admittance = p["copy_admittance"][copy_kind(gate, copy_active(name, gate, self.mode))]
                conductance[INDEX[node]] += count * admittance["conductance"]
                capacitance[INDEX[node]] += count * admittance["capacitance"]
        load = p["c2_load"]
        conductance[INDEX["c2"]] += load["conductance"]
        capacitance[INDEX["c2"]] += load["capacitance"]
        dampers = [(INDEX[node], damper["resistance"], damper["capacitance"]) for node, damper in p["dampers"].items()]
        return conductance, capacitance, dampers

    def node_admittance(self, s):
        """Diagonal admittance of every node: capacitors, copies, inputs, dampers and c2's load."""
        conductance, capacitance, dampers = self.node_parts()
        diagonal = conductance + s * capacitance
        for index, resistance, damper in dampers:
            diagonal[index] += 1.0 / (resistance + 1.0 / (s * damper))
        return diagonal

    def matrix(self, s, scale=None):
        """Nodal matrix Y with Y V = I_in. scale maps (ota, copy) to a gm factor."""
        y = np.diag(self.node_admittance(s))
        for name, (inputs, outputs) in OTAS.items():
            positive, negative = inputs
            for index, (sign, node, gate) in enumerate(outputs):
                if node == "out" or not copy_active(name, gate, self.mode):
                    continue
                gain = sign * self.copy_gain(name, index, s)
                if scale:
                    gain *= scale.get((name, index), 1.0)
                y[INDEX[node], INDEX[positive]] -= gain
                if negative is not None:
                    y[INDEX[node], INDEX[negative]] += gain
        return y

    def output_row(self, s, scale=None):
        """Output current into the TIA's virtual ground per volt at each node."""
        row = np.zeros(len(NODES), dtype=complex)
        for name, (inputs, outputs) in OTAS.items():
            positive, negative = inputs
            for index, (sign, node, gate) in enumerate(outputs):
                if node != "out" or not copy_active(name, gate, self.mode):
                    continue
                gain = sign * self.copy_gain(name, index, s)
                if scale:
                    gain *= scale.get((name, index), 1.0)
                row[INDEX[positive]] += gain
                if negative is not None:
                    row[INDEX[negative]] -= gain
        return row

    def transfer(self, s, scale=None, source=None):
        """Output current per ampere into the input stage's two copies, or into source's nodes."""
        if self.mode != "normal":
            raise ModelError("the notch's response is defined in normal mode only")
        if source is None:
            source = np.zeros(len(NODES), dtype=complex)
            for node in INPUT_NODES:
                source[INDEX[node]] = 1.0
        voltages = np.linalg.solve(self.matrix(s, scale), source)
        return complex(self.output_row(s, scale) @ voltages)

    def periphery(self, frequency):
        """Input stage copies into i1 and a1, the share of the mixer's current it takes, and the TIA."""
        table = self.parameters.get("periphery")
        if table is None:
            return 1.0, 1.0, 1.0, 1.0
        freq = np.log(table["freq"])
        if not freq[0] <= math.log(frequency) <= freq[-1]:
            raise ModelError(f"{frequency:g} Hz is outside the input stage's and TIA's measured band")

        def at(key):
            values = np.array(table[key])
            x = math.log(frequency)
            return complex(np.interp(x, freq, values[:, 0]), np.interp(x, freq, values[:, 1]))

        # the mixer is a Norton source of 20 kOhm and 2 pF
        mixer = 1.0 / (1.0 / MIXER_RESISTANCE + 2j * math.pi * frequency * MIXER_CAPACITANCE)
        share = mixer / (mixer + at("input_impedance"))
        return at("input_i1"), at("input_a1"), share, -at("transimpedance")

    def response(self, freq, scale=None):
        """Output per ampere of mixer current: mixer share, input stage, ladder and TIA."""
        gains = []
        for frequency in np.atleast_1d(freq):
            into_i1, into_a1, share, transimpedance = self.periphery(frequency)
            source = np.zeros(len(NODES), dtype=complex)
            source[INDEX["i1"]], source[INDEX["a1"]] = into_i1, into_a1
            gains.append(share * transimpedance * self.transfer(2j * math.pi * frequency, scale, source))
        return np.array(gains)


# frequency-domain measures
def deepest(freq, gain):
    """Frequency of the smallest |gain|, refined by a parabola through |gain|^2."""
    power = np.abs(gain) ** 2
    index = int(np.argmin(power))
    if index in (0, len(freq) - 1):
        raise ModelError(f"the deepest point lies on the sweep's edge at {freq[index]:.6g} Hz")
    below, centre, above = power[index - 1:index + 2]
    curvature = below - 2 * centre + above
    offset = 0.0 if curvature <= 0 else float(np.clip(0.5 * (below - above) / curvature, -1, 1))
    return float(freq[index] + offset * (freq[index + 1] - freq[index]))


def nulls(freq, gain):
    """Every local minimum of |gain|, as (frequency, depth in dB below the first point)."""
    magnitude = np.abs(gain)
    found = []
    for index in range(1, len(freq) - 1):
        if magnitude[index] < magnitude[index - 1] and magnitude[index] <= magnitude[index + 1]:
            window = slice(index - 1, index + 2)
            found.append((deepest(freq[window], gain[window]), 20 * math.log10(magnitude[0] / magnitude[index])))
    return found


def notch(ladder, low=1.0e6, high=4.0e6, points=3001):
    """Deepest frequency of the ladder's response, from a linear sweep refined once."""
    freq = np.linspace(low, high, points)
    gain = ladder.response(freq)
    centre = deepest(freq, gain)
    step = freq[1] - freq[0]
    fine = np.linspace(centre - 4 * step, centre + 4 * step, 81)
    return deepest(fine, ladder.response(fine))


def oscillation(ladder, guess=2.0e6):
    """Test-mode oscillation frequency with c2's conductance set by the amplitude loop.

    The loop settles where the resonator's roots sit on the jw axis, so the
    conductance added at c2 is whatever makes det Y(jw) vanish. det Y is
    linear in that conductance, which leaves one real equation in w.
    """
    if ladder.mode != "test":
        raise ModelError("the oscillator runs in test mode only")
    # only the resonator's nodes feed back in test mode
    keep = [INDEX[node] for node in ("i2", "a2", "c2")]
    column = keep.index(INDEX["c2"])

    def balance(frequency):
        s = 2j * math.pi * frequency
        y = ladder.matrix(s)[np.ix_(keep, keep)]
        base = np.linalg.det(y)
        y[column, column] += 1.0
        slope = np.linalg.det(y) - base
        return -base / slope

    def imaginary(frequency):
        return balance(frequency).imag

    low, high = 0.5 * guess, 2.0 * guess
    grid = np.linspace(low, high, 301)
    values = np.array([imaginary(f) for f in grid])
    crossings = np.where(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if crossings.size == 0:
        raise ModelError("the test-mode loop has no frequency where c2's conductance balances it")
    index = crossings[np.argmin(np.abs(grid[crossings] - guess))]
    a, b = grid[index], grid[index + 1]
    fa = values[index]
    for _ in range(60):
        middle = 0.5 * (a + b)
        fm = imaginary(middle)
        if np.sign(fm) == np.sign(fa):
            a, fa = middle, fm
        else:
            b = middle
    frequency = 0.5 * (a + b)
    return frequency, balance(frequency).real


def loop_zero(ladder, loop):
    """An arm's zero from its own copies and capacitors alone.

    The capacitances are the loop's whole node capacitances, so parasitics count.
    """
    arm = ZERO_LOOPS[loop]
    frequency = 2.0e6
    diagonal = ladder.node_admittance(2j * math.pi * frequency)
    first, second = (diagonal[INDEX[node]].imag / (2 * math.pi * frequency) for node in arm["nodes"])
    otas = ladder.parameters["otas"]
    gm = {key: copy_gm(otas[arm[key][0]]["copies"][arm[key][1]]) for key in ("int", "dif", "res", "own")}
    return math.sqrt(gm["int"] / gm["dif"] * gm["res"] * gm["own"] / (first * second)) / (2 * math.pi)


def transmission_zeros(ladder, seeds=None):
    """The response's three zeros in the s-plane, each named by the loop that moves it most.

    Zeros are found by Muller's method on the transfer function, each later
    search deflated by the zeros already found. Each zero is then tied to the
    loop whose capacitors shift it most.
    """
    if seeds is None:
        seeds = [loop_zero(ladder, loop) for loop in ZERO_LOOPS]
    found = []
    for seed in seeds:
        found.append(find_root(lambda s: _deflated(ladder, s, found), 2j * math.pi * seed))

    named = {}
    for loop, arm in ZERO_LOOPS.items():
        shifted = Ladder(_scaled_capacitance(ladder.parameters, arm["nodes"], 1.001))
        moves = []
        for zero in found:
            moved = find_root(lambda s: shifted.transfer(s), zero)
            moves.append(abs(moved - zero) / abs(zero))
        named[loop] = int(np.argmax(moves))
    if sorted(named.values()) != [0, 1, 2]:
        raise ModelError(f"the three zeros can't be told apart by their loops: {named}")
    return {loop: found[index] / (2j * math.pi) for loop, index in named.items()}


def _deflated(ladder, s, found):
    value = ladder.transfer(s)
    for zero in found:
        value /= (s - zero)
    return value


def _scaled_capacitance(parameters, nodes, factor):
    copy = {**parameters, "node_capacitance": dict(parameters["node_capacitance"])}
    for node in nodes:
        copy["node_capacitance"][node] *= factor
    return copy


def find_root(function, start, tolerance=1e-12, iterations=100):
    points = [start * 0.99, start * 1.01, start]
    values = [function(point) for point in points]
    for _ in range(iterations):
        x0, x1, x2 = points
        f0, f1, f2 = values
        h1, h2 = x1 - x0, x2 - x1
        d1, d2 = (f1 - f0) / h1, (f2 - f1) / h2
        a = (d2 - d1) / (h2 + h1)
        b = a * h2 + d2
        root = np.sqrt(b * b - 4 * f2 * a)
        denominator = b + root if abs(b + root) > abs(b - root) else b - root
        if denominator == 0:
            break
        step = -2 * f2 / denominator
        x3 = x2 + step
        points = [x1, x2, x3]
        values = [f1, f2, function(x3)]
        if abs(step) < tolerance * abs(x3):
            return complex(x3)
    raise ModelError(f"no zero found near {abs(start) / (2 * math.pi):.6g} Hz")


def noise_shares(ladder, frequency=700e3):
    """Each OTA's input-referred noise in A^2/Hz at frequency, its copies' own noise included.

    An OTA's shared noise (pair, fold and cross devices) is taken as a voltage
    at its positive input, seen by every copy alike. Each copy adds its own
    noise at its output node.
    """
    s = 2j * math.pi * frequency
    y = ladder.matrix(s)
    to_output = np.linalg.solve(y.T, ladder.output_row(s))
    source = np.zeros(len(NODES), dtype=complex)
    for node in INPUT_NODES:
        source[INDEX[node]] = 1.0
    gain = abs(to_output @ source)

    def reach(node):
        return 1.0 if node == "out" else to_output[INDEX[node]]

    shares = {}
    for name, (_inputs, outputs) in OTAS.items():
        noise = ladder.parameters["otas"][name].get("noise")
        if noise is None:
            raise ModelError(f"OTA {name} has no noise density")
        shared = 0.0
        own = 0.0
        for index, (sign, node, gate) in enumerate(outputs):
            if not copy_active(name, gate, ladder.mode):
                continue
            shared += sign * ladder.copy_gain(name, index, s) * reach(node)
            own += abs(reach(node)) ** 2 * noise["copy"] * ladder.parameters["otas"][name]["copies"][index].get("count", 1)
        gm = ladder.parameters["otas"][name]["copies"][0]["gm"]
        shares[name] = (abs(shared) ** 2 * noise["common"] / gm**2 + own) / gain**2
    return shares
