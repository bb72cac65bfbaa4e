"""Block simulations that feed the model, one ngspice session per corner."""

import math
import re
from pathlib import Path

import numpy as np

from .. import MeasurementError
from ..ngspice import Session
from ..trim import TRIM_TEMP, TRIM_VDD

ROOT = Path(__file__).resolve().parents[2]

# OTA roles: each output is (sign, gate), gate None for a plain copy, else the
# line that turns a gated copy on ("run" in normal mode, "test_en" in test mode)
ROLES = {
    "int1": [(-1, None), (-1, None), (+1, None), (+1, None)],
    "res": [(-1, None)],
    "dif1": [(+1, None), (-1, None), (+1, None), (+1, None)],
    "int2": [(-1, None), (-1, None), (+1, None), (+1, None), (+1, "test_en")],
    "dif2": [(+1, "run"), (+1, "run"), (-1, None), (-1, None), (+1, None), (+1, None), (+1, "test_en")],
    "int3": [(-1, None), (-1, None), (-1, None), (-1, None), (+1, None)],
    "dif3": [(+1, None), (-1, None), (-1, None), (-1, None), (+1, None)],
}

# output copies driven from their output, to read their admittance
LOAD_COPIES = {
    "plain_plus": (+1, None),
    "plain_minus": (-1, None),
    "gated_run": (+1, "run"),
    "gated_test": (+1, "test_en"),
}

# capacitor geometries of the core's unit and the dampers (um); the end
# sections' own sizes are read from their netlist
MIM_SIZES = {"core_unit": 11.99, "damper": 5.6}
SECTIONS = ROOT / "netlist" / "section.spice"
SECTION_NODES = ("i1", "c1", "i3", "c3")
DAMPER_LENGTH = 17.2

AC_START = 100e3
AC_STOP = 100e6
AC_POINTS_PER_DECADE = 20
REFERENCE = 100e3
PHASE_AT = 2e6
FIT_AT = 100e6
NOISE_AT = 700e3
TEMPERATURES = (-40.0, 27.0, 85.0)


class BlockError(MeasurementError):
    """A block simulation failed or gave a figure that can't be used."""


def _gate_lines(gate):
    return ("run", "test_en") if gate == "run" else ("test_en", "run")


def copy_line(name, out, sign, gate, prefix):
    gp, gn = (f"{prefix}_gp1", f"{prefix}_gn2") if sign < 0 else (f"{prefix}_gp2", f"{prefix}_gn1")
    if gate is None:
        return f"x{name} vdd 0 {out} {gp} {gn} vbpc vbnc ota_output"
    on, off = _gate_lines(gate)
    return f"x{name} vdd 0 {out} {gp} {gn} vbpc vbnc {on} {off} ota_output_gated"


# The drawn core's own OTAs, each copy read at its node: (driven port, {OTA: [(copy, node, sign)]})
CORE_PORTS = ("i2", "a2", "c2", "i1", "a1", "i3", "a3")
CORE_DRIVES = {
    "int2": ("i2", {"int2": [(0, "i1", -1), (1, "a1", -1), (2, "i3", +1), (3, "a3", +1), (4, "c2", +1)]}),
    "dif2p": ("a2", {"dif2": [(0, "c2", +1), (2, "i1", -1), (3, "a1", -1), (4, "i3", +1), (5, "a3", +1), (6, "i2", +1)]}),
    "dif2n": ("c2", {"dif2": [(1, "a2", -1)]}),
}


def core_lines(name, driven):
    lines = [f"xcore_{name} vdd 0 " + " ".join(f"{name}_{port}" for port in CORE_PORTS) + " vcmx vbn vbp vbpc vbpf vbnc run test_en resonator_core"]
    for port in CORE_PORTS:
        source = " ac 1" if port == driven else ""
        lines.append(f"v{name}_{port} {name}_{port} vcmx dc 0{source}")
    return lines


def deck_lines(header, cells, sizes=None):
    lines = [
        "SYLNA model block simulations",
        f".include {Path(header).resolve()}",
        f".include {Path(cells).resolve()}",
        "",
        "* supply, test mode and trim",
        f"vsupply vdd 0 dc {TRIM_VDD:g}",
        "vtest test_en 0 dc 0",
    ]
    lines += [f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(4)]
    lines += [
        "",
        "* temperature check, carries no current",
        "vtemperature temperature 0 dc 0",
        "rtemperature temperature 0 1k",
        "",
        "* bias, trim mirror and OTA bias lines as in the channel",
        "xbias vdd 0 vcm iref isq iptat bias",
        "viref iref iref_in dc 0",
        "xtrim vdd 0 trim0 trim1 trim2 trim3 test_en iref_in t_ota t_in t_tia trim",
        "vtail t_ota vbn dc 0",
        "xotabias vdd 0 vcm test_en run vbn vbp vbn_s vbp_s vbpc vbpf vbnc ota_bias",
        "",
        "* testbench copy of VCM for the terminations, so they do not load the bias cell",
        "evcm vcmx 0 vcm 0 1",
    ]

    # one OTA per role, driven at its positive input, each copy into a 0 V ammeter at VCM
    for role, outputs in ROLES.items():
        lines += ["", f"* {role}"]
        lines.append(f"x{role} vdd 0 {role}_p {role}_n vbn vbp vbpc vbpf vbnc {role}_gn1 {role}_gn2 {role}_gp1 {role}_gp2 ota")
        lines.append(f"v{role}_p {role}_p vcmx dc 0 ac 1")
        lines.append(f"v{role}_n {role}_n vcmx dc 0")
        for index, (sign, gate) in enumerate(outputs):
            name = f"{role}_o{index}"
            lines.append(copy_line(name, name, sign, gate, role))
            lines.append(f"v{name} {name} vcmx dc 0")

    # the drawn core's INT2 and DIF2, driven at one input each
    lines += ["", "* the drawn core, once for each input driven"]
    for name, (driven, _copies) in CORE_DRIVES.items():
        lines += core_lines(name, driven)

    # the negative input, for its capacitance
    lines += [
        "",
        "* an OTA driven at its negative input",
        "xinn vdd 0 inn_p inn_n vbn vbp vbpc vbpf vbnc inn_gn1 inn_gn2 inn_gp1 inn_gp2 ota",
        "vinn_p inn_p vcmx dc 0",
        "vinn_n inn_n vcmx dc 0 ac 1",
        copy_line("inn_o0", "inn_o0", -1, None, "inn"),
        "vinn_o0 inn_o0 vcmx dc 0",
    ]

    # output admittance of each kind of copy
    lines += ["", "* copies driven at their outputs"]
    lines.append("xload vdd 0 vcmx vcmx vbn vbp vbpc vbpf vbnc load_gn1 load_gn2 load_gp1 load_gp2 ota")
    for kind, (sign, gate) in LOAD_COPIES.items():
        lines.append(copy_line(f"load_{kind}", f"load_{kind}", sign, gate, "load"))
        lines.append(f"vload_{kind} load_{kind} vcmx dc 0 ac 1")

    # capacitors and dampers
    lines += ["", "* one capacitor of each size, and the A-node damper"]
    for name, size in (capacitor_sizes() if sizes is None else sizes).items():
        lines.append(f"vmim_{name} mim_{name} 0 dc 0 ac 1")
        lines.append(f"xmim_{name} mim_{name} 0 sky130_fd_pr__cap_mim_m3_1 W={size} L={size} MF=1 m=1")
    lines += [
        "vdamper damper vcmx dc 0 ac 1",
        f"xrdamper damper damper_mid 0 sky130_fd_pr__res_high_po W=0.35 L={DAMPER_LENGTH} mult=1 m=1",
        f"xcdamper damper_mid 0 sky130_fd_pr__cap_mim_m3_1 W={MIM_SIZES['damper']} L={MIM_SIZES['damper']} MF=1 m=1",
    ]

    # current noise of one copy of each role, and of a copy alone with noiseless gates
    lines += ["", "* noise outputs: 1 V per ampere in each copy's ammeter"]
    for role in ROLES:
        lines.append(f"hnoise_{role} noise_{role} 0 v{role}_o0 1")
    lines += [
        "xown vdd 0 own own_gp own_gn vbpc vbnc ota_output",
        "vown own vcmx dc 0",
        "vown_gp own_gp 0 dc 0",
        "vown_gn own_gn 0 dc 0",
        "hnoise_own noise_own 0 vown 1",
    ]

    # the input stage and the TIA on their own trim-mirror outputs, each fed an AC current
    lines += [
        "",
        "* input stage into two ammeters at VCM, and the TIA",
        "xinput vdd 0 input_in input_oa input_ob t_in input_stage",
        "iinput 0 input_in dc 0 ac 1",
        "vinput_oa input_oa vcmx dc 0",
        "vinput_ob input_ob vcmx dc 0",
        "xtia vdd 0 tia_in tia_out vcmx t_tia tia",
        "itia 0 tia_in dc 0 ac 1",
    ]

    # c2's own load: the test cell and the squarer
    lines += [
        "",
        "* c2 with its test cell and the squarer",
        "vc2 c2 vcmx dc 0 ac 1",
        "xc2test vdd 0 c2 vcmx iptat test_en run c2_test",
        "xsquarer vdd 0 c2 vcmx test_en isq clk_osc squarer",
        ".end",
    ]
    return lines


def _branch(session, name):
    return np.asarray(session.vector(f"{name}#branch"), dtype=complex)


class BlockBench:
    """The bias chain, one OTA per role and the passive parts, in one session."""

    def __init__(self, header, cells, folder):
        self.folder = Path(folder)
        deck = self.folder / "model_blocks.sp"
        self.sizes = capacitor_sizes()
        deck.write_text("\n".join(deck_lines(header, cells, self.sizes)) + "\n")
        self.session = Session()
        self.session.load(deck.read_text().splitlines())

    def _set(self, temp, vdd, trim, test):
        commands = [f"option temp={temp:g}", f"alter vsupply dc={vdd:g}", f"alter vtest dc={vdd if test else 0.0:g}"]
        commands += [f"alter vtrim{bit} dc={vdd if trim >> bit & 1 else 0.0:g}" for bit in range(4)]
        for command in commands:
            self.session.command(command)

    def _check_temp(self, temp):
        lines = self.session.command("print @rtemperature[temp]")
        for line in lines:
            match = re.search(r"=\s*([-+0-9.eE]+)", line)
            if match and abs(float(match.group(1)) - temp) < 1e-6:
                return
        raise BlockError(f"the devices did not take temperature {temp:g} C: {' '.join(lines)}")

    def _noise(self, gates):
        """Output current noise at 700 kHz of one copy of each role, and of a lone copy."""
        self.session.command(f"alter vown_gp dc={gates['gp2']:.9g}")
        self.session.command(f"alter vown_gn dc={gates['gn1']:.9g}")
        densities = {}
        for name in list(ROLES) + ["own"]:
            self.session.command("destroy all")
            self.session.command(f"noise v(noise_{name}) vint1_p lin 1 {NOISE_AT:g} {NOISE_AT:g}")
            self.session.command("setplot noise1")
            value = float(np.real(self.session.vector("onoise_spectrum")[0])) ** 2
            if not (value > 0 and math.isfinite(value)):
                raise BlockError(f"noise of {name} at {NOISE_AT:g} Hz is {value}")
            densities[name] = value
        return densities

    def measure(self, temp, vdd, trim, test, with_noise=False):
        """Every block figure at one temperature, supply, trim code and mode."""
        self._set(temp, vdd, trim, test)
        self.session.command("destroy all")
        self.session.command("op")
        self._check_temp(temp)
        tail = float(np.real(_branch(self.session, "vtail")[0]))
        iref = float(np.real(_branch(self.session, "viref")[0]))
        vcm = float(np.real(self.session.vector("vcm")[0]))
        if not (tail > 0 and iref > 0):
            raise BlockError(f"bias chain dead at {temp:g} C, {vdd:g} V, trim {trim}: tail {tail:g} A, iref {iref:g} A")

        gates = {name: float(np.real(self.session.vector(f"int1_{name}")[0])) for name in ("gp2", "gn1")}
        noise = self._noise(gates) if with_noise else None

        self.session.command("destroy all")
        self.session.command(f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}")
        freq = np.real(self.session.vector("frequency"))

        roles = {}
        for role, outputs in ROLES.items():
            copies = [_branch(self.session, f"v{role}_o{index}") for index in range(len(outputs))]
            admittance = -_branch(self.session, f"v{role}_p")
            roles[role] = {"copies": copies, "input": admittance}
        core = {}
        for name, (driven, reads) in CORE_DRIVES.items():
            for ota, copies in reads.items():
                for index, node, sign in copies:
                    core[(ota, index)] = _branch(self.session, f"v{name}_{node}") * (-1 if name == "dif2n" else 1)
        periphery = {
            "input_oa": _branch(self.session, "vinput_oa"),
            "input_ob": _branch(self.session, "vinput_ob"),
            "input_impedance": np.asarray(self.session.vector("input_in"), dtype=complex),
            "transimpedance": np.asarray(self.session.vector("tia_out"), dtype=complex),
        }
        inn = -_branch(self.session, "vinn_n")
        loads = {kind: -_branch(self.session, f"vload_{kind}") for kind in LOAD_COPIES}
        mims = {name: -_branch(self.session, f"vmim_{name}") for name in self.sizes}
        damper = -_branch(self.session, "vdamper")
        c2_load = -_branch(self.session, "vc2")
        for name, values in [("c2 load", c2_load), ("damper", damper)] + list(mims.items()):
            if not np.all(np.isfinite(values)):
                raise BlockError(f"{name} admittance is not finite")
        return {
            "freq": freq, "tail": tail, "iref": iref, "vcm": vcm, "roles": roles, "inn": inn,
            "loads": loads, "mims": mims, "mim_sizes": dict(self.sizes), "damper": damper, "c2_load": c2_load, "noise": noise,
            "core": core, "periphery": periphery,
        }


def _at(freq, values, frequency):
    """Complex value at one frequency, interpolated in log frequency."""
    x = np.log(freq)
    target = math.log(frequency)
    return complex(np.interp(target, x, values.real), np.interp(target, x, values.imag))


def capacitance(freq, admittance, frequency=PHASE_AT):
    value = _at(freq, admittance, frequency)
    return value.imag / (2 * math.pi * frequency)


def conductance(freq, admittance, frequency=REFERENCE):
    return _at(freq, admittance, frequency).real


def copy_figures(freq, current, sign, high=FIT_AT):
    """gm at 100 kHz, and a pole and a delay that give the copy's droop and phase at high."""
    low = _at(freq, current, REFERENCE) * sign
    if not (low.real > 0 and abs(low.imag) < 0.2 * low.real):
        raise BlockError(f"copy gm at {REFERENCE:g} Hz is {low:.4g}, expected a positive real value with sign {sign:+d}")
    gm = abs(low)
    top = _at(freq, current, high) * sign
    droop = abs(top) / gm
    pole = high / math.sqrt(1 / droop**2 - 1) if droop < 0.999 else None
    phase = -math.atan2(top.imag, top.real)
    if pole is not None:
        phase -= math.atan(high / pole)
    return gm, phase / (2 * math.pi * high), pole


def count_core_capacitance(cells, size=MIM_SIZES["core_unit"]):
    """MIM units and extracted wiring capacitance of the drawn core, by node."""
    text = Path(cells).read_text()
    match = re.search(r"^\.subckt\s+resonator_core\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise BlockError(f"{cells} holds no resonator_core")
    units = {}
    wiring = {}
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Xx" and any("cap_mim_m3_1" in field for field in fields):
            widths = [float(field.split("=")[1]) for field in fields if field.lower().startswith("w=")]
            if not widths or abs(widths[0] - size) > 1e-6:
                raise BlockError(f"core capacitor of unexpected size: {line}")
            if fields[2] not in ("vss", "0"):
                raise BlockError(f"core capacitor not grounded: {line}")
            if fields[1] not in ("vss", "0"):
                units[fields[1]] = units.get(fields[1], 0) + 1
        elif fields[0][0] in "Cc" and len(fields) >= 4:
            value = _spice_number(fields[3])
            for node in fields[1:3]:
                if node not in ("vss", "0"):
                    wiring[node] = wiring.get(node, 0.0) + value
    return units, wiring


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip(), re.IGNORECASE)
    if match is None:
        raise BlockError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def copy_counts(paths, table):
    """How many ota_output instances each copy of the OTA table has in the ladder netlists.

    A copy is known by its output node and its gates (gp1 with gn2 for -1, gp2
    with gn1 for +1). OTAs that the netlists hold none of are left out.
    """
    counts = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            fields = line.split()
            if len(fields) != 9 or fields[-1] != "ota_output":
                continue
            out, gp, gn = fields[3], fields[4], fields[5]
            match_p = re.fullmatch(r"(\w+)_gp([12])", gp)
            match_n = re.fullmatch(r"(\w+)_gn([12])", gn)
            if not match_p or not match_n or match_p.group(1) != match_n.group(1) or match_p.group(2) == match_n.group(2):
                raise BlockError(f"{path}: copy with gates {gp} and {gn} is neither a +1 nor a -1 copy: {line}")
            ota = match_p.group(1)
            sign = -1 if match_p.group(2) == "1" else +1
            if ota not in table:
                raise BlockError(f"{path}: copy of unknown OTA {ota}: {line}")
            places = [index for index, (copy_sign, node, _gate) in enumerate(table[ota][1]) if copy_sign == sign and node == out]
            if not places:
                raise BlockError(f"{path}: {ota} has no {sign:+d} copy to {out} in the signal-flow table: {line}")
            counts.setdefault(ota, {})
            counts[ota][places[0]] = counts[ota].get(places[0], 0) + 1
    return {
        (ota, index): found.get(index, 0)
        for ota, found in counts.items() for index in range(len(table[ota][1]))
    }


def section_capacitors(path=SECTIONS):
    """Ladder capacitor sizes of the end sections as {node: width}."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xc") and "cap_mim_m3_1" in line:
            widths = [float(field.split("=")[1]) for field in fields if field.startswith("W=")]
            lengths = [float(field.split("=")[1]) for field in fields if field.startswith("L=")]
            if not widths or lengths != widths:
                raise BlockError(f"{path}: ladder capacitor is not a square of known width: {line}")
            if fields[1] in sizes:
                raise BlockError(f"{path}: node {fields[1]} has two ladder capacitors")
            sizes[fields[1]] = widths[0]
    missing = [node for node in SECTION_NODES if node not in sizes]
    if missing:
        raise BlockError(f"{path}: no ladder capacitor on {', '.join(missing)}")
    return sizes


def capacitor_sizes(sections=SECTIONS):
    """Every MIM size the block bench simulates, the sections' own by node."""
    sizes = dict(MIM_SIZES)
    for node, width in section_capacitors(sections).items():
        if node in SECTION_NODES:
            sizes[f"section_{node}"] = width
    return sizes
