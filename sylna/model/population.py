"""A population of mismatched parts, each trimmed through its own oscillator."""

import math
import re
from pathlib import Path

import numpy as np

from ..trim import TrimSearch
from . import blocks
from .analysis import counter_code
from .ladder import INDEX, INPUT_NODES, NODES, OTAS, ZERO_LOOPS, Ladder, ModelError, copy_active, copy_gm, loop_zero, oscillation

SEED = 1
NOTCH_LIMITS = (1.76e6, 2.24e6)
ATTENUATION_LIMIT = 30.0
COARSE = np.linspace(1.5e6, 2.7e6, 121)
REFERENCE = 100e3
SPUR = 2.0e6


def mismatch_header(header, folder, seed):
    """The corner's header with the kit's mismatch switched on and its own seed."""
    text = Path(header).read_text()
    text, switched = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE | re.IGNORECASE)
    text, seeded = re.subn(r"^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", text, flags=re.MULTILINE | re.IGNORECASE)
    if switched != 1 or seeded != 1:
        raise ModelError(f"{header} has no MC_MM_SWITCH=0 or seed line to change")
    path = Path(folder) / f"model_mismatch_{seed}.spice"
    path.write_text(text)
    return path


def copy_errors(nominal, sampled):
    """Relative gm error of every copy of every role, as {role: array of copies}."""
    freq = nominal["freq"]
    errors = {}
    for role, outputs in blocks.ROLES.items():
        values = []
        for index, (sign, gate) in enumerate(outputs):
            if gate == "test_en":
                continue
            reference = blocks.copy_figures(freq, nominal["roles"][role]["copies"][index], sign)[0]
            value = blocks.copy_figures(freq, sampled["roles"][role]["copies"][index], sign)[0]
            values.append(value / reference - 1.0)
        errors[role] = np.array(values)
    return errors


def split_errors(samples):
    """Sigma of the part shared by an OTA's copies (pair, tail, fold) and of each copy's own part."""
    shared = []
    own = []
    for errors in samples:
        for values in errors.values():
            shared.append(values.mean())
            if values.size > 1:
                own.extend(values - values.mean())
    if len(shared) < 4 or len(own) < 4:
        raise ModelError("too few mismatch samples to split shared and own copy errors")
    return float(np.std(shared, ddof=1)), float(np.std(own, ddof=1))


class Population:
    """Parts drawn from the measured copy sigmas, trimmed and read like the datasheet asks."""

    def __init__(self, normal_sets, test_sets, target, exponent, shared_sigma, own_sigma):
        self.normal = {trim: Ladder(parameters) for trim, parameters in normal_sets.items()}
        self.test = {trim: Ladder(parameters) for trim, parameters in test_sets.items()}
        if sorted(self.normal) != list(range(16)) or sorted(self.test) != list(range(16)):
            raise ModelError("the population needs parameters at every trim code 0 to 15")
        self.target = target
        self.exponent = exponent
        self.shared_sigma = shared_sigma
        self.own_sigma = own_sigma
        self.copies = [(name, index) for name, (_inputs, outputs) in OTAS.items() for index in range(len(outputs))]
        self._tables = {}
        self.oscillator = {trim: oscillation(ladder)[0] for trim, ladder in self.test.items()}

    def draw(self, count, seed=SEED):
        generator = np.random.default_rng(seed)
        shared = {name: generator.normal(0.0, self.shared_sigma, count) for name in OTAS}
        scales = np.empty((count, len(self.copies)))
        for column, (name, _index) in enumerate(self.copies):
            scales[:, column] = 1.0 + shared[name] + generator.normal(0.0, self.own_sigma, count)
        return scales

    def _table(self, trim):
        """Each active copy's place in Y or in the output row, and the nodes' own parts."""
        if trim in self._tables:
            return self._tables[trim]
        ladder = self.normal[trim]
        size = len(NODES)
        places = []
        for column, (name, index) in enumerate(self.copies):
            (positive, negative), outputs = OTAS[name]
            sign, node, gate = outputs[index]
            if not copy_active(name, gate, "normal"):
                continue
            copy = ladder.parameters["otas"][name]["copies"][index]
            terminals = [(INDEX[positive], -sign)] + ([(INDEX[negative], sign)] if negative is not None else [])
            for terminal, weight in terminals:
                row = size * size if node == "out" else INDEX[node] * size
                places.append((column, row, terminal, weight, copy_gm(copy), copy["delay"], copy.get("pole")))
        self._tables[trim] = (ladder.node_parts(), places)
        return self._tables[trim]

    def response(self, trim, scale, freq):
        (conductance, capacitance, dampers), places = self._table(trim)
        size = len(NODES)
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        flat = np.zeros((len(s), size * size + size), dtype=complex)
        diagonal = conductance[None, :] + s[:, None] * capacitance[None, :]
        for index, resistance, damper in dampers:
            diagonal[:, index] += 1.0 / (resistance + 1.0 / (s * damper))
        flat[:, np.arange(size) * (size + 1)] = diagonal
        for column, row, terminal, weight, gm, delay, pole in places:
            gain = gm * np.exp(-s * delay)
            if pole is not None:
                gain = gain / (1 + s / (2 * math.pi * pole))
            # the output row holds +gain where Y holds -gain
            sign = -1.0 if row == size * size else 1.0
            flat[:, row + terminal] += sign * weight * scale[column] * gain
        y = flat[:, :size * size].reshape(len(s), size, size)
        output = flat[:, size * size:]
        source = np.zeros(size, dtype=complex)
        for node in INPUT_NODES:
            source[INDEX[node]] = 1.0
        voltages = np.linalg.solve(y, np.broadcast_to(source, (len(s), size))[..., None])[..., 0]
        return np.einsum("fi,fi->f", output, voltages)

    def trim_part(self, scale):
        columns = {key: column for column, key in enumerate(self.copies)}
        factor = math.sqrt(scale[columns[("int2", 4)]] * scale[columns[("dif2", 6)]])

        def read(trim):
            return counter_code(self.oscillator[trim] * factor)

        return TrimSearch(read, self.target, self.exponent).run().trim

    def part(self, scale):
        """Trim, notch frequency, attenuation at 2.0 MHz and the three zeros of one part."""
        trim = self.trim_part(scale)
        gain = np.abs(self.response(trim, scale, COARSE))
        index = int(np.argmin(gain))
        index = min(max(index, 1), len(COARSE) - 2)
        fine = np.linspace(COARSE[index - 1], COARSE[index + 1], 81)
        fine_gain = np.abs(self.response(trim, scale, fine))
        notch = float(fine[int(np.argmin(fine_gain))])
        reference, spur = np.abs(self.response(trim, scale, np.array([REFERENCE, SPUR])))
        zeros = self.zeros(trim, scale)
        return trim, notch, 20 * math.log10(reference / spur), zeros

    def zeros(self, trim, scale):
        ladder = self.normal[trim]
        columns = {key: column for column, key in enumerate(self.copies)}
        scaled = {**ladder.parameters, "otas": {
            name: {**ota, "copies": [{**copy, "gm": copy["gm"] * scale[columns[(name, index)]]} for index, copy in enumerate(ota["copies"])]}
            for name, ota in ladder.parameters["otas"].items()
        }}
        return [loop_zero(Ladder(scaled), loop) for loop in ZERO_LOOPS]

    def run(self, count, seed=SEED):
        scales = self.draw(count, seed)
        results = [self.part(scale) for scale in scales]
        trims = np.array([item[0] for item in results])
        notches = np.array([item[1] for item in results])
        attenuation = np.array([item[2] for item in results])
        zeros = np.array([item[3] for item in results])
        return trims, notches, attenuation, zeros
