"""The model at one corner: trimmed through its own oscillator, then its notch, zeros and sensitivities."""

import json
import math

import numpy as np

from ..trim import OSCILLATOR_OFFSET_PCT, TRIM_EXPONENT, TrimSearch, target_code  # noqa: F401
from . import blocks, parameters
from .ladder import (
    INDEX, OTAS, Ladder, loop_zero, noise_shares, notch, nulls, oscillation,
    transmission_zeros, find_root,
)

CLOCK = 32e6
PERIODS = 16
TIMEOUT_CODE = 1023

REFERENCE = 100e3
SPUR = 2.0e6
PASSBAND_HIGH = 8e6
PHASE_STEP_DEG = 1.0
PHASE_FREQUENCIES = (2e6, 8e6)
A_MISMATCH = (-0.1, 0.1)


def counter_code(frequency):
    """Code that the counter reads for an oscillation at frequency, 1023 when too slow."""
    if not frequency > 0:
        return TIMEOUT_CODE
    code = math.floor(PERIODS * CLOCK / frequency + 0.5)
    return min(code, TIMEOUT_CODE)


def db(value):
    return 20 * math.log10(abs(value))


def response_figures(ladder):
    """Passband and stopband figures relative to 100 kHz, as the notch bench reads them."""
    reference, spur, high = ladder.response([REFERENCE, SPUR, PASSBAND_HIGH])
    return {
        "atten_2m_db": db(reference) - db(spur),
        "dev_8m_db": db(high) - db(reference),
    }


def with_extra_phase(parameters_set, name, degrees, frequency):
    """A copy of the parameters with one OTA's copies delayed by degrees at frequency."""
    extra = math.radians(degrees) / (2 * math.pi * frequency)
    otas = dict(parameters_set["otas"])
    ota = dict(otas[name])
    ota["copies"] = [{**copy, "delay": copy["delay"] + extra} for copy in ota["copies"]]
    otas[name] = ota
    return {**parameters_set, "otas": otas}


def phase_sensitivity(parameters_set):
    """Change of the 8 MHz gain, notch frequency and attenuation for 1 degree more phase in each OTA."""
    base = Ladder(parameters_set)
    base_figures = response_figures(base)
    base_notch = notch(base, points=601)
    table = {}
    for name in OTAS:
        for frequency in PHASE_FREQUENCIES:
            shifted = Ladder(with_extra_phase(parameters_set, name, PHASE_STEP_DEG, frequency))
            figures = response_figures(shifted)
            table[(name, frequency)] = {
                "dev_8m_db": figures["dev_8m_db"] - base_figures["dev_8m_db"],
                "notch_mhz": (notch(shifted, points=601) - base_notch) / 1e6,
                "atten_2m_db": figures["atten_2m_db"] - base_figures["atten_2m_db"],
            }
    return table


def a_node_q(parameters_set, mismatch=0.0):
    """Q of the A-node loops from the ladder's own poles near their ringing frequency.

    mismatch scales DIF2's +A2 copy against RES2.
    """
    ladder = Ladder(parameters_set)
    scale = {("dif2", 1): 1.0 + mismatch}
    gm = parameters_set["otas"]["res2"]["copies"][0]["gm"]
    capacitance = ladder.node_admittance(2j * math.pi * 1e8)[INDEX["a2"]].imag / (2 * math.pi * 1e8)
    ringing = math.sqrt(2) * gm / (2 * math.pi * capacitance)
    start = 2 * math.pi * ringing * complex(-1 / (2 * math.sqrt(2)), 1)

    def determinant(s):
        y = ladder.matrix(s, scale)
        return np.linalg.det(y / np.abs(np.diag(y)).max())

    pole = find_root(determinant, start)
    return abs(pole) / (-2 * pole.real), abs(pole) / (2 * math.pi)


class CornerModel:
    """Block simulations at one corner, the model built from them, trimmed and read."""

    def __init__(self, header, cells, folder, temp, vdd):
        self.folder = folder
        self.temp = temp
        self.vdd = vdd
        self.bench = blocks.BlockBench(header, cells, folder)
        self.core = blocks.count_core_capacitance(cells)
        self.sections = blocks.section_capacitors(blocks.ROOT / "netlist" / "section.spice")
        self.counts = blocks.copy_counts(
            [blocks.ROOT / "netlist" / name for name in ("section.spice", "resonator.spice")], OTAS,
        )
        self.sets = {}
        self.trim_result = None
        self.lines = []

    def parameters_at(self, temp, vdd, trim, mode, with_noise=False):
        key = (temp, vdd, trim, mode)
        if key not in self.sets or (with_noise and self.sets[key]["otas"]["int1"]["noise"] is None):
            measured = self.bench.measure(temp, vdd, trim, mode == "test", with_noise)
            self.sets[key] = parameters.build(measured, self.core, self.sections, temp, vdd, trim, mode, self.counts)
        return self.sets[key]

    def read(self, trim):
        frequency, _ = oscillation(Ladder(self.parameters_at(blocks.TRIM_TEMP, blocks.TRIM_VDD, trim, "test")))
        return counter_code(frequency)

    def run(self):
        search = TrimSearch(self.read, target_code(OSCILLATOR_OFFSET_PCT), TRIM_EXPONENT)
        self.trim_result = search.run()
        trim = self.trim_result.trim

        normal = self.parameters_at(self.temp, self.vdd, trim, "normal", with_noise=True)
        ladder = Ladder(normal)
        f_model = notch(ladder)
        figures = {"f_model_mhz": f_model / 1e6, "trim_model": trim}
        figures.update(response_figures(ladder))

        # zeros, nulls and the oscillator at this corner
        zeros = transmission_zeros(ladder)
        for loop, zero in zeros.items():
            figures[f"zero_{loop}_mhz"] = zero.real / 1e6
            figures[f"zero_{loop}_loop_mhz"] = loop_zero(ladder, loop) / 1e6
        freq = np.linspace(1.8e6, 2.3e6, 2001)
        found = sorted(nulls(freq, ladder.response(freq)), key=lambda item: -item[1])[:3]
        for index, (frequency, depth) in enumerate(sorted(found)):
            figures[f"null{index + 1}_mhz"] = frequency / 1e6
            figures[f"null{index + 1}_db"] = depth
        order = sorted(zeros, key=lambda loop: zeros[loop].real)
        self.lines.append("zeros, lowest first (MHz): " + ", ".join(f"{loop} {zeros[loop].real / 1e6:.4f}" for loop in order))
        self.lines.append("nulls of the response (MHz, dB): " + ", ".join(f"{frequency / 1e6:.4f} at {depth:.0f} dB" for frequency, depth in sorted(found)))
        test = self.parameters_at(self.temp, self.vdd, trim, "test")
        f_oscillator, _ = oscillation(Ladder(test))
        figures["f_oscillator_mhz"] = f_oscillator / 1e6
        trim_oscillator, _ = oscillation(Ladder(self.parameters_at(blocks.TRIM_TEMP, blocks.TRIM_VDD, trim, "test")))
        figures["f_oscillator_trim_mhz"] = trim_oscillator / 1e6
        self.lines.append(f"test-mode oscillation at this corner {f_oscillator / 1e6:.4f} MHz, at the trim conditions {trim_oscillator / 1e6:.4f} MHz")

        # drift over temperature at this supply
        drift = {}
        for temp in blocks.TEMPERATURES:
            drift[temp] = notch(Ladder(self.parameters_at(temp, self.vdd, trim, "normal")))
            figures[f"f_model_{_temp_name(temp)}_mhz"] = drift[temp] / 1e6
        figures["drift_pct"] = 100 * (max(drift.values()) - min(drift.values())) / drift[27.0]

        # cheap budget figures
        for mismatch in A_MISMATCH:
            q, ringing = a_node_q(normal, mismatch)
            label = "plus" if mismatch > 0 else "minus"
            figures[f"a2_q_{label}10"] = q
            figures[f"a2_ringing_{label}10_mhz"] = ringing / 1e6
        shares = noise_shares(ladder)
        for name, value in shares.items():
            figures[f"noise_{name}_pa2"] = value * 1e24
        figures["noise_ladder_pa_rthz"] = math.sqrt(sum(shares.values())) * 1e12
        sensitivity = phase_sensitivity(normal)
        for (name, frequency), values in sensitivity.items():
            for key, value in values.items():
                figures[f"phase_{name}_{frequency / 1e6:g}m_{key}"] = value

        self._write(figures)
        return figures

    def _write(self, figures):
        saved = {f"{key[3]}_{_temp_name(key[0])}_{key[1]:g}v_trim{key[2]}": value for key, value in self.sets.items()}
        (self.folder / "model_parameters.json").write_text(json.dumps(saved, indent=1, sort_keys=True) + "\n")

    def report_lines(self):
        return self.lines


def _temp_name(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"
