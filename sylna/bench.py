"""Benches of a trimmed channel, each in one ngspice session."""

import math
import os
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import DeadOscillatorError, MeasurementError, finite_array, finite_number
from .code import PERIODS, code_error, expected_code
from .ngspice import Session
from .noise import folded_noise_estimate, input_noise_pa_rthz
from .spectrum import rejection_db, thd_pct
from .trim import FIRST_TRIM, TIMEOUT_CODE, TRIM_OFFSET, TrimSearch, check_trim, target_code

ROOT = Path(__file__).resolve().parents[1]

# channel netlists, included after the cells in this order
CHANNEL_NETLISTS = (
    "netlist/section.spice",
    "netlist/resonator.spice",
    "netlist/notch.spice",
    "netlist/channel.spice",
)
CHANNEL_PINS = (
    "vdd", "vss", "iin", "out", "hold", "clk32", "test_en",
    "trim0", "trim1", "trim2", "trim3", "clk_osc", "c2probe",
)

# trim conditions and characterisation
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
# oscillator against notch at tt on the extracted core (testmode, run build/sim/g4_testmode_tt)
OSCILLATOR_OFFSET_PCT = -2.4
TRIM_EXPONENT = 0.4

# clocks and test mode
CLK_PERIOD = 31.25e-9
EDGE = 1e-9
CLK_PHASE = EDGE / 2
SETTLE_CYCLES = 640
TIMEOUT_CYCLES = 1023
TEST_DELAY = 1.01e-6
TEST_RISE = TEST_DELAY + EDGE / 2
F_CLK = 1.0 / CLK_PERIOD

# The first read is sized for a part 27 % slow and later reads follow the last
# code. A read that ends too early is repeated over the counter's whole window.
FIRST_READ_FREQUENCY = 1.45e6
READ_MARGIN = 1.05

# mixer: Norton source, AC-coupled with its corner near 0.8 kHz
MIXER_RESISTANCE = 20e3
MIXER_CAPACITANCE = 2e-12
COUPLING = 10e-9
MIXER_AC = 1.0

# measurements
MAX_STEP = 10e-9
THD_MAX_STEP = 5e-9
TONE = 0.7e6
TONE_PEAK = 3e-6
THD_SETTLE = 10e-6
THD_WINDOW = 10e-6
SUPPLY_RUN = 5e-6
SUPPLY_WINDOW = 2e-6
TESTMODE_RUN = 60e-6
RESONATOR_RUN = 40e-6
AMPLITUDE_AT = 20e-6
FREQUENCY_WINDOW = 20e-6
FINAL_PERIODS = 10
NOISE_START = 100e3
NOISE_STOP = 40e6
NOISE_POINTS_PER_DECADE = 50
NOTCH_LOW = 1e6
NOTCH_HIGH = 4e6
NOTCH_POINTS = 3001
GRID_STEP = 0.1e6
REFERENCE = 0.1e6
PASSBAND_LOW = 0.5e6
SPUR = 2.0e6
PASSBAND_HIGH = 8e6
TEMPCO_TEMPS = (-40.0, 27.0, 85.0)

# ladder stability: a step straight into iin with the sampler held
LADDER_STEP = 1e-6
LADDER_STEP_AT = 0.5e-6
LADDER_MAX_STEP = 0.2e-9
LADDER_WINDOWS = {"ladder": (20.5e-6, 25.5e-6), "ladder_short": (4.5e-6, 6.5e-6)}

# channel bench
COUNTER_IMAGE = ROOT / "build" / "rtl" / "counter.vvp"
COUNTER_BITS = 10
RESET_RELEASE = 0.2e-6
READ_HOLD = 2 * CLK_PERIOD
READ_CLEAR = 8 * CLK_PERIOD
READ_SPAN = TEST_DELAY + (SETTLE_CYCLES + TIMEOUT_CYCLES + 32) * CLK_PERIOD
MAX_READS = 3
TWO_TONE_PEAK = 1.5e-6
REJECTION_SETTLE = 15e-6
REJECTION_WINDOW = 10e-6
REJECTION_MAX_STEP = 5e-9
REJECTION_RELTOL = 1e-4
SAMPLE_MATCH = 1e-6

BENCHES = ("notch", "thd", "noise", "testmode", "supply", "tempco", "channel", "ladder", "ladder_short", "resonator")


class BenchError(MeasurementError):
    """A bench can't be set up or its result can't be trusted."""


@dataclass(frozen=True)
class Conditions:
    temp: float
    vdd: float
    trim: int = FIRST_TRIM
    test: bool = False
    clock: bool = False
    tone: float = 0.0
    spur: float = 0.0
    step: float = 0.0


# waveform helpers
def rising_edges(time_values, values, high):
    """Times where values rise through high/2, each after a dip below 0.3 of high."""
    time_values = finite_array("time", time_values, min_size=2, increasing=True)
    values = finite_array("values", values, min_size=2)
    if time_values.size != values.size:
        raise MeasurementError(f"time has {time_values.size} points but values has {values.size}")
    level = high / 2
    low = 0.3 * high

    edges = []
    armed = values[0] < low
    for index in range(1, values.size):
        if values[index] < low:
            armed = True
        elif armed and values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(time_values[index - 1] + fraction * (time_values[index] - time_values[index - 1]))
            armed = False
    return np.array(edges)


def window_start(test_rise):
    """Time after which the counter takes clk_osc edges, for test_en crossing at test_rise.

    test_en passes two flops and then starts 640 cycles of settling, and a
    clk_osc edge reaches the counting logic two clk32 edges after it is caught.
    Together the window opens 640 cycles after the first clk32 edge that sees
    test_en high.
    """
    first = CLK_PHASE + math.ceil((test_rise - CLK_PHASE) / CLK_PERIOD) * CLK_PERIOD
    return first + SETTLE_CYCLES * CLK_PERIOD


def counter_code(edges, start):
    """Code the counter gives for these clk_osc edges, 1023 when it times out."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > start]
    if later.size < PERIODS + 1 or later[PERIODS] > start + TIMEOUT_CYCLES * CLK_PERIOD:
        return TIMEOUT_CODE
    return expected_code(edges, CLK_PERIOD, start, CLK_PHASE)


def deepest_frequency(freq, gain):
    """Frequency of the smallest |gain|, refined by a parabola through |gain|^2.

    Near a notch the response is close to linear in frequency, so its power is
    a parabola even where dB is not.
    """
    freq = finite_array("frequency", freq, min_size=3, increasing=True)
    power = finite_array("gain", np.abs(gain), min_size=3) ** 2
    if freq.size != power.size:
        raise MeasurementError(f"frequency has {freq.size} points but gain has {power.size}")
    index = int(np.argmin(power))
    if index in (0, freq.size - 1):
        raise MeasurementError(
            f"the deepest point lies on the sweep's edge at {freq[index]:.6g} Hz, so there is no notch inside"
        )
    step = freq[index + 1] - freq[index]
    below, centre, above = power[index - 1:index + 2]
    curvature = below - 2 * centre + above
    if curvature <= 0:
        return float(freq[index])
    offset = 0.5 * (below - above) / curvature
    return float(freq[index] + np.clip(offset, -1, 1) * step)


def envelope(time_values, values, start, period):
    """Half the peak-to-peak of values in each whole period from start, at each period's centre."""
    time_values = finite_array("time", time_values, min_size=2, increasing=True)
    values = finite_array("values", values, min_size=2)
    period = finite_number("period", period, positive=True)
    count = int(np.floor((time_values[-1] - start) / period))
    if count < 2:
        raise MeasurementError("the record holds fewer than two oscillation periods")

    bounds = start + period * np.arange(count + 1)
    slots = np.searchsorted(bounds, time_values, side="right") - 1
    centres = []
    amplitudes = []
    for slot in range(count):
        inside = values[slots == slot]
        if inside.size < 8:
            raise MeasurementError(f"only {inside.size} points in oscillation period {slot}")
        centres.append(bounds[slot] + period / 2)
        amplitudes.append((inside.max() - inside.min()) / 2)
    return np.array(centres), np.array(amplitudes)


def db(value):
    magnitude = abs(complex(value))
    if not magnitude > 0:
        raise MeasurementError("gain is zero, so it has no dB value")
    return 20.0 * math.log10(magnitude)


def corner_from_environment(environment=None):
    """Header, cells, run folder, temperature and supply that signoff passes."""
    environment = os.environ if environment is None else environment
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not environment.get(name):
            raise BenchError(f"{name} is not set, so this is not a signoff command bench run")
        values[name] = environment[name]
    return {
        "header": Path(values["SIGNOFF_HEADER"]),
        "cells": Path(values["SIGNOFF_NETLIST"]),
        "folder": Path(values["SIGNOFF_DIR"]),
        "temp": finite_number("SIGNOFF_TEMP", values["SIGNOFF_TEMP"]),
        "vdd": finite_number("SIGNOFF_VDD", values["SIGNOFF_VDD"], positive=True),
    }


def counter_image(path=None):
    """Absolute path of the compiled counter, checked before ngspice sees it.

    A missing image can leave ngspice hanging instead of failing, and ngspice
    lowers the case of sim_args, so both are caught here.
    """
    image = Path(COUNTER_IMAGE if path is None else path).resolve()
    if not image.is_file():
        raise BenchError(f"counter image {image} is missing, run `make rtl` first")
    if str(image) != str(image).lower():
        raise BenchError(f"counter image path {image} has capitals, and ngspice lowers sim_args")
    return image


class TrimmedChannel:
    """The channel in its bench, loaded once, trimmed and then measured."""

    def __init__(self, bench, header, cells, folder, temp, vdd, netlists=None, counter=None):
        if bench not in BENCHES:
            raise BenchError(f"unknown bench '{bench}', expected one of {', '.join(BENCHES)}")
        self.bench = bench
        self.corner = Conditions(temp=finite_number("temp", temp), vdd=finite_number("vdd", vdd, positive=True))
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise BenchError(f"run folder {self.folder} does not exist")

        files = [Path(header), Path(cells)]
        files += [ROOT / name for name in (CHANNEL_NETLISTS if netlists is None else netlists)]
        missing = [str(path) for path in files if not path.is_file()]
        if missing:
            raise BenchError("missing netlist file: " + ", ".join(missing))
        self.includes = [path.resolve() for path in files]

        image = counter_image(counter) if bench == "channel" else None

        self.deck = self.folder / f"trimmed_{bench}.sp"
        self.deck.write_text("\n".join(self.deck_lines()) + "\n")
        self.session = Session()
        if image is None:
            self.session.load(self.deck.read_text().splitlines())
        else:
            self.counter_deck = self.folder / f"trimmed_{bench}_counter.sp"
            self.counter_deck.write_text("\n".join(self.deck_lines(image)) + "\n")
            self.session.load(self.counter_deck.read_text().splitlines())

        self.conditions = None
        self.reads = {}
        self.trim = None
        self.now = None
        self.first_point = None
        self.code_check = None

    def deck_lines(self, counter=None):
        lines = [f"SYLNA trimmed channel, {self.bench} bench"]
        lines += [f".include {path}" for path in self.includes]
        if self.bench == "noise":
            lines += ["", "* KLU can't run .noise", ".options sparse"]
        else:
            lines += ["", "* KLU runs the trim reads about a third faster", ".options klu"]
        lines += [
            "",
            "* supply",
            "vsupply vdd 0 dc {vdd}",
            "",
            "* mixer, Norton source with AC coupling, and a 0 V ammeter into iin",
            f"rmixer mixer 0 {MIXER_RESISTANCE:g}",
            f"cmixer mixer 0 {MIXER_CAPACITANCE:g}",
            f"iac 0 mixer dc 0 ac {MIXER_AC:g}",
            f"isignal 0 mixer dc 0 sin(0 0 {TONE:g} 0 0 0)",
        ]
        if self.bench == "channel":
            lines.append(f"ispur 0 mixer dc 0 sin(0 0 {SPUR:g} 0 0 0)")
        if self.bench in LADDER_WINDOWS:
            lines += [
                "",
                "* The step goes straight into iin, so it does not decay through the coupling.",
                f"istep 0 iin dc 0 pwl({self._step_pwl(0.0)})",
            ]
        lines += [
            f"ccouple mixer couple {COUPLING:g}",
            "vin couple iin dc 0",
            "",
            "* clock, test_en and trim",
            f"vclk32 clk32_source 0 pulse({self._clock_pulse(0.0)})",
            "rclk32 clk32_source clk32 50",
            f"vtest test_source 0 pulse({self._test_pulse(0.0)})",
            "rtest test_source test_en 50",
        ]
        lines += [f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(4)]
        lines += [
            "",
            "* temperature check, carries no current",
            "vtemperature temperature 0 dc 0",
            "rtemperature temperature 0 1k",
            "",
            "xchannel " + " ".join("0" if pin == "vss" else pin for pin in CHANNEL_PINS) + " channel",
        ]
        if counter is not None:
            lines += self._counter_lines(counter)
        lines.append(".end")
        return lines

    @staticmethod
    def _counter_lines(image):
        bits = range(COUNTER_BITS - 1, -1, -1)
        digital = " ".join(f"dcode{bit}" for bit in bits) + " ddone"
        analog = " ".join(f"code{bit}" for bit in bits) + " done"
        threshold = TRIM_VDD / 2
        return [
            "",
            "* counter in Icarus, out of reset before the first read",
            f'.model counter_rtl d_cosim simulation="ivlng" sim_args=["{image}"]',
            f"vreset reset_source 0 pulse(0 {TRIM_VDD:g} {RESET_RELEASE:g} {EDGE:g} {EDGE:g} 1 2)",
            "rreset reset_source rst_n 50",
            "",
            "* Equal thresholds keep every input out of X, because Icarus takes",
            "* 0 to X and X to 1 as two rising edges.",
            "acounter_in [clk32 rst_n test_en clk_osc] [dclk32 drst_n dtest_en dclk_osc] counter_in",
            f".model counter_in adc_bridge in_low={threshold:g} in_high={threshold:g}",
            f"acounter [dclk32 drst_n dtest_en dclk_osc] [{digital}] counter_rtl",
            f"acounter_out [{digital}] [{analog}] counter_out",
            ".model counter_out dac_bridge out_low=0 out_high=1 out_undef=0.5",
        ]

    # sources
    @staticmethod
    def _clock_pulse(high):
        # A still clock gets one long period, because every pulse corner is a
        # breakpoint that cuts the time step even at zero amplitude.
        if high == 0:
            return f"0 0 0 {EDGE:g} {EDGE:g} 1 2"
        width = CLK_PERIOD / 2 - EDGE
        return f"0 {high:g} 0 {EDGE:g} {EDGE:g} {width:g} {CLK_PERIOD:g}"

    @staticmethod
    def _test_pulse(high, delay=TEST_DELAY, start=0.0):
        return f"{start:g} {high:g} {delay:.12g} {EDGE:g} {EDGE:g} 1 2"

    @staticmethod
    def _step_pwl(step):
        return f"0 0 {LADDER_STEP_AT:g} 0 {LADDER_STEP_AT + EDGE:g} {step:g}"

    @staticmethod
    def _trim_commands(trim, vdd):
        return [f"alter vtrim{bit} dc={vdd if trim >> bit & 1 else 0.0:g}" for bit in range(4)]

    def apply(self, conditions):
        """Set temperature, supply and every source for the next analysis."""
        check_trim(conditions.trim)
        vdd = conditions.vdd
        commands = [
            f"option temp={conditions.temp:g}",
            f"alter vsupply dc={vdd:g}",
            f"alter @vclk32[pulse] = [ {self._clock_pulse(vdd if conditions.clock else 0.0)} ]",
            f"alter @vtest[pulse] = [ {self._test_pulse(vdd if conditions.test else 0.0)} ]",
            f"alter @isignal[sin] = [ 0 {conditions.tone:g} {TONE:g} 0 0 0 ]",
        ]
        if self.bench == "channel":
            commands.append(f"alter @ispur[sin] = [ 0 {conditions.spur:g} {SPUR:g} 0 0 0 ]")
        if self.bench in LADDER_WINDOWS:
            commands.append(f"alter @istep[pwl] = [ {self._step_pwl(conditions.step)} ]")
        commands += self._trim_commands(conditions.trim, vdd)
        for command in commands:
            self.session.command(command)
        self.conditions = conditions

    # analyses
    def _prepare(self, saved):
        self.session.command("destroy all")
        self.session.command("delete all")
        if saved:
            self.session.command("save " + " ".join(saved))

    def _analyse(self, command):
        output = self.session.command(command)

        # option temp only counts if the devices took it
        lines = self.session.command("print @rtemperature[temp]")
        try:
            printed = float(lines[-1].split("=")[1])
        except (IndexError, ValueError):
            raise BenchError(f"device temperature can't be read: {lines}") from None
        if not math.isclose(printed, self.conditions.temp, abs_tol=1e-6):
            raise BenchError(f"devices simulate at {printed:g} C instead of {self.conditions.temp:g} C")
        return output

    def transient(self, stop, max_step, saved):
        self._prepare(saved)
        self._analyse(f"tran {max_step:g} {stop:g} 0 {max_step:g}")
        return self.session.vector("time"), {name: self.session.vector(name) for name in saved}

    def ac(self, points, start, stop):
        """Transimpedance from the mixer's Norton current to out.

        The receiver sees the mixer's current, so the coupling and the source's
        own loss stay in the gain. Dividing by the current into iin would hide
        them.
        """
        self._prepare(["out"])
        self._analyse(f"ac lin {points} {start:g} {stop:g}")
        freq = self.session.vector("frequency").real
        return freq, self.session.vector("out") / MIXER_AC

    def source_gain(self, frequency):
        """out and the current into iin, each per ampere of mixer current, at one frequency."""
        self._prepare(["out", "vin#branch"])
        self._analyse(f"ac lin 1 {frequency:g} {frequency:g}")
        out = complex(self.session.vector("out")[0]) / MIXER_AC
        return out, complex(self.session.vector("vin#branch")[0]) / MIXER_AC

    def notch_frequency(self):
        freq, gain = self.ac(NOTCH_POINTS, NOTCH_LOW, NOTCH_HIGH)
        return deepest_frequency(freq, gain)

    # trim
    def read(self, trim):
        """Counter code at one trim, at the datasheet's temperature and supply."""
        trim = check_trim(trim)

        # clk32 stays still, since the code comes from the clk_osc edges
        self.apply(Conditions(temp=TRIM_TEMP, vdd=TRIM_VDD, trim=trim, test=True))
        start = window_start(TEST_RISE)
        full = start + (TIMEOUT_CYCLES + 2) * CLK_PERIOD
        short = min(start + (PERIODS + 1) * READ_MARGIN / self._expected_frequency(trim), full)
        for stop in (short, full):
            time_values, waves = self.transient(stop, MAX_STEP, ["clk_osc"])
            edges = rising_edges(time_values, waves["clk_osc"], TRIM_VDD)
            code = counter_code(edges, start)
            if code != TIMEOUT_CODE or stop >= full:
                break
        self.reads[trim] = code
        return code

    def _expected_frequency(self, trim):
        if not self.reads:
            return FIRST_READ_FREQUENCY
        last_trim, last_code = list(self.reads.items())[-1]
        if last_code == TIMEOUT_CODE:
            return FIRST_READ_FREQUENCY
        frequency = PERIODS * F_CLK / last_code
        return frequency * ((TRIM_OFFSET + trim) / (TRIM_OFFSET + last_trim)) ** TRIM_EXPONENT

    # trim through the co-simulated counter
    def read_counter(self, trim):
        """Code of the counter at one trim, read as one more stretch of a single transient.

        Icarus runs only once in a process, so every read continues the same
        transient. test_en rises, the run halts when done does, and test_en
        then falls so that done clears before the next read.
        """
        trim = check_trim(trim)
        vdd = TRIM_VDD
        if self.now is None:
            self.apply(Conditions(temp=TRIM_TEMP, vdd=vdd, trim=trim, test=True, clock=True))
            rise = TEST_DELAY
            self._prepare(["clk_osc", "done", "out", "vsupply#branch"]
                          + [f"code{bit}" for bit in range(COUNTER_BITS)])
        else:
            rise = self.now + TEST_DELAY
            for command in self._trim_commands(trim, vdd):
                self.session.command(command)
            self.session.command(f"alter @vtest[pulse] = [ {self._test_pulse(vdd, rise)} ]")
        begin = self.now or 0.0
        crossing = rise + EDGE / 2
        limit = window_start(crossing) + (TIMEOUT_CYCLES + 4) * CLK_PERIOD

        # test_en high until done
        halted = self._run_until("v(done) > 0.5", f"time > {limit:.12g}")
        if self.session.vector("done")[-1] <= 0.5:
            raise BenchError(f"done never rose in the read at trim {trim}")
        fall = halted + READ_HOLD
        self.session.command(f"alter @vtest[pulse] = [ {self._test_pulse(0.0, fall, start=vdd)} ]")
        self._run_until(f"time > {fall + READ_CLEAR:.12g}")

        # code at done
        time_values = self.session.vector("time")
        inside = time_values >= begin
        time_values = time_values[inside]
        done = self.session.vector("done")[inside]
        if done[-1] > 0.5:
            raise BenchError(f"done stays asserted after test_en fell in the read at trim {trim}")
        rises = rising_edges(time_values, done, 1.0)
        rises = rises[rises > crossing]
        if rises.size != 1:
            raise BenchError(f"done rose {rises.size} times in the read at trim {trim}")
        code = 0
        for bit in range(COUNTER_BITS):
            wave = self.session.vector(f"code{bit}")[inside]
            level = float(np.interp(rises[0] + CLK_PERIOD / 2, time_values, wave))
            if 0.1 < level < 0.9:
                raise BenchError(f"code bit {bit} is undefined ({level:.3g} V) in the read at trim {trim}")
            code |= (level > 0.5) << bit

        if not self.reads and code != TIMEOUT_CODE:
            self.first_point = {name: self.session.vector(name)[0] for name in ("out", "vsupply#branch")}
            edges = rising_edges(time_values, self.session.vector("clk_osc")[inside], vdd)
            expected = expected_code(edges, CLK_PERIOD, window_start(crossing), CLK_PHASE)
            self.code_check = abs(code - expected)
        self.reads[trim] = code
        return code

    def _run_until(self, *conditions):
        """Start or resume the counter transient until a condition holds, and return its time."""
        for condition in conditions:
            self.session.command(f"stop when {condition}")
        if self.now is None:
            output = self._analyse(f"tran {MAX_STEP:g} {MAX_READS * READ_SPAN:g} 0 {MAX_STEP:g}")
            warnings = [line for line in output if "co-simulator" in line]
            if warnings:
                raise BenchError("the counter image did not load into d_cosim:\n" + "\n".join(warnings))
        else:
            self.session.command("resume")

        # A stop stays armed after it fires. Breakpoints share their numbers
        # with the saves, so only the stops are deleted.
        for line in self.session.command("status"):
            match = re.match(r"\s*(\d+)\s+stop\b", line)
            if match:
                self.session.command(f"delete {match.group(1)}")
        self.now = float(self.session.vector("time")[-1])
        return self.now

    def run_trim(self):
        read = self.read_counter if self.bench == "channel" else self.read
        search = TrimSearch(read, target_code(OSCILLATOR_OFFSET_PCT), TRIM_EXPONENT)
        try:
            result = search.run()
        except DeadOscillatorError as error:
            reads = ", ".join(f"trim {trim}: {code}" for trim, code in self.reads.items())
            raise DeadOscillatorError(f"dead oscillator in the trim read ({reads}): {error}") from None
        self.trim = result.trim
        return result

    def at_corner(self, **changes):
        return replace(self.corner, trim=self.trim, **changes)

    # benches
    def measure_notch(self):
        self.apply(self.at_corner())
        points = int(round((PASSBAND_HIGH - REFERENCE) / GRID_STEP)) + 1
        freq, gain = self.ac(points, REFERENCE, PASSBAND_HIGH)
        levels = {}
        for frequency in (REFERENCE, PASSBAND_LOW, SPUR, PASSBAND_HIGH):
            index = int(np.argmin(np.abs(freq - frequency)))
            if not math.isclose(freq[index], frequency, rel_tol=1e-6):
                raise BenchError(f"the sweep missed {frequency:g} Hz")
            levels[frequency] = db(gain[index])
        self.write_response(freq, gain)
        figures = {
            "atten_2m_db": levels[REFERENCE] - levels[SPUR],
            "dev_0m5_db": levels[PASSBAND_LOW] - levels[REFERENCE],
            "dev_8m_db": levels[PASSBAND_HIGH] - levels[REFERENCE],
        }

        # A part with no notch still has a gain to report. Its notch frequency
        # is left out, so that row fails on the missing figure.
        try:
            figures["f_notch_mhz"] = self.notch_frequency() / 1e6
        except MeasurementError as error:
            print(f"no notch frequency: {error}", file=sys.stderr)
        return figures

    def write_response(self, freq, gain):
        with open(self.folder / "response.csv", "w") as file:
            file.write("frequency_hz,gain_db\n")
            for frequency, value in zip(freq, gain):
                file.write(f"{frequency:.6g},{db(value):.4f}\n")

    def measure_noise(self):
        self.apply(self.at_corner())
        gain, _ = self.source_gain(TONE)

        self._prepare([])
        self._analyse(f"noise v(out) iac dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}")
        totals = self.session.command("echo $curplot")[-1].strip()
        kind = totals.rstrip("0123456789")
        number = totals[len(kind):]
        if kind != "noise" or not number:
            raise BenchError(f"noise analysis left plot '{totals}'")
        self.session.command(f"setplot {kind}{int(number) - 1}")
        freq = self.session.vector("frequency").real
        inoise = self.session.vector("inoise_spectrum")
        onoise = self.session.vector("onoise_spectrum")

        # The folded figure is an estimate from .noise, since ngspice has no
        # periodic noise analysis.
        return {
            "in_pa_rthz": input_noise_pa_rthz(freq, inoise, TONE),
            "folded_estimate_pa_rthz": folded_noise_estimate(
                freq, onoise, fs=F_CLK, f_signal=TONE, gain_at_signal=abs(gain)
            ),
        }

    def measure_thd(self):
        # source level for exactly 3 uA peak into iin
        self.apply(self.at_corner())
        _, current = self.source_gain(TONE)
        if abs(current) == 0:
            raise BenchError("no mixer current reaches iin at 700 kHz")
        tone = TONE_PEAK / abs(current)

        self.apply(self.at_corner(clock=True, tone=tone))
        stop = THD_SETTLE + THD_WINDOW
        time_values, waves = self.transient(stop, THD_MAX_STEP, ["out"])
        first = max(0, int(np.searchsorted(time_values, stop - THD_WINDOW, side="right")) - 1)
        return {"thd_pct": thd_pct(time_values[first:], waves["out"][first:], TONE)}

    def measure_supply(self):
        self.apply(self.at_corner(clock=True))
        time_values, waves = self.transient(SUPPLY_RUN, MAX_STEP, ["vsupply#branch"])
        current = -waves["vsupply#branch"]
        late = time_values >= SUPPLY_RUN - SUPPLY_WINDOW
        if np.count_nonzero(late) < 10:
            raise BenchError("too few points in the supply current window")
        span = time_values[late][-1] - time_values[late][0]
        average = np.trapezoid(current[late], time_values[late]) / span
        return {"idd_ma": average * 1e3}

    def oscillate(self, run):
        """Test-mode transient at the corner: clk_osc edges, the counter's code and the late frequency."""
        self.apply(self.at_corner(test=True))
        stop = TEST_RISE + run
        time_values, waves = self.transient(stop, MAX_STEP, ["clk_osc", "c2probe"])
        edges = rising_edges(time_values, waves["clk_osc"], self.corner.vdd)

        start = window_start(TEST_RISE)
        code = counter_code(edges, start)
        if code == TIMEOUT_CODE:
            raise DeadOscillatorError(
                f"dead oscillator at the corner: {edges.size} clk_osc edges, the counter times out"
            )

        late = edges[edges > stop - FREQUENCY_WINDOW]
        if late.size < FINAL_PERIODS + 1:
            raise BenchError(f"only {late.size} clk_osc edges in the last {FREQUENCY_WINDOW * 1e6:g} us")
        period = (late[-1] - late[0]) / (late.size - 1)
        return time_values, waves, edges, code, period

    def measure_testmode(self):
        self.apply(self.at_corner())
        f_notch = self.notch_frequency()

        # clk32 stays still here as in the trim reads. The sampler doesn't load
        # the resonator in test mode, and the counter is reproduced from the
        # clk_osc edges (the channel bench runs the real counter in d_cosim).
        time_values, waves, edges, code, period = self.oscillate(TESTMODE_RUN)
        f_osc = 1.0 / period

        centres, amplitudes = envelope(time_values, waves["c2probe"], TEST_RISE, period)
        final = float(np.mean(amplitudes[-FINAL_PERIODS:]))
        if not final > 0:
            raise BenchError("c2probe has no oscillation at the end of the run")
        early = float(np.interp(TEST_RISE + AMPLITUDE_AT, centres, amplitudes))
        return {
            "f_error_pct": 100.0 * abs(f_osc - f_notch) / f_notch,
            "amp_error_20us_pct": 100.0 * abs(early - final) / final,
            "code_error": code_error(code, edges, CLK_PERIOD, window_start(TEST_RISE)),
            "code": code,
            "f_osc_mhz": f_osc / 1e6,
            "f_notch_mhz": f_notch / 1e6,
            "amp_final_mv": final * 1e3,
        }

    def measure_resonator(self):
        """Test-mode frequency alone, after the one-point trim through the same oscillation."""
        _, _, _, code, period = self.oscillate(RESONATOR_RUN)
        return {"f_osc_mhz": 1e-6 / period, "code": code}

    def measure_tempco(self):
        notches = {}
        for temp in TEMPCO_TEMPS:
            self.apply(self.at_corner(temp=temp))
            notches[temp] = self.notch_frequency()
        reference = notches[TRIM_TEMP]
        spread = max(abs(value - reference) for value in notches.values()) / reference
        return {"spread_pct": 100.0 * spread}

    def measure_channel(self):
        # The counter's Icarus engine can't run twice in one process, so the
        # tones go into a second copy of the channel without it. Loading with
        # the same seed gives the same mismatch sample, which the operating
        # point at the first read confirms.
        self.session.load(self.deck.read_text().splitlines())
        self.apply(Conditions(temp=TRIM_TEMP, vdd=TRIM_VDD, trim=FIRST_TRIM, test=True, clock=True))
        self._prepare(list(self.first_point))
        self._analyse("op")
        for name, value in self.first_point.items():
            copy = self.session.vector(name)[0]
            if not math.isclose(copy, value, rel_tol=SAMPLE_MATCH, abs_tol=1e-12):
                raise BenchError(
                    f"{name} is {copy:.9g} without the counter and {value:.9g} with it, so the copies differ"
                )

        # equal tones of 1.5 uA peak from the mixer
        self.apply(self.at_corner())
        levels = {frequency: TWO_TONE_PEAK for frequency in (TONE, SPUR)}
        gains = {}
        for frequency in (TONE, SPUR):
            out, current = self.source_gain(frequency)
            if abs(current) == 0:
                raise BenchError(f"no mixer current reaches iin at {frequency / 1e6:g} MHz")
            gains[frequency] = out

        # The default reltol of 1e-3 leaves a spur floor near 50 dB down that
        # moves with the solver, so this run takes a tighter one.
        self.apply(self.at_corner(clock=True, tone=levels[TONE], spur=levels[SPUR]))
        self.session.command(f"option reltol={REJECTION_RELTOL:g}")
        stop = REJECTION_SETTLE + REJECTION_WINDOW
        time_values, waves = self.transient(stop, REJECTION_MAX_STEP, ["hold"])

        # The sampler holds while clk32 is low, so the ADC sees hold as it is
        # just before each rising edge of clk32.
        first = math.ceil(REJECTION_SETTLE / CLK_PERIOD - 1e-6)
        last = math.floor(stop / CLK_PERIOD + 1e-6)
        sample_times = CLK_PERIOD * np.arange(first, last + 1)
        held = np.interp(sample_times, time_values, waves["hold"])
        return {
            "rejection_db": rejection_db(sample_times, held, TONE, SPUR),
            "ac_rejection_db": db(gains[TONE]) - db(gains[SPUR]),
            "code_check_counts": self.code_check,
        }

    def measure_ladder(self):
        """Peak-to-peak out in a late window after a 1 uA step, with the sampler held."""
        start, stop = LADDER_WINDOWS[self.bench]
        self.apply(self.at_corner(step=LADDER_STEP))
        time_values, waves = self.transient(stop, LADDER_MAX_STEP, ["out"])
        late = time_values >= start
        if np.count_nonzero(late) < 100:
            raise BenchError("too few points in the ladder's late window")
        out = waves["out"]
        settled = out[late]
        before = out[time_values < LADDER_STEP_AT]
        if before.size == 0:
            raise BenchError("no point before the ladder step")
        return {
            "late_ripple_mv": (settled.max() - settled.min()) * 1e3,
            "step_mv": (float(np.mean(settled)) - float(before[-1])) * 1e3,
        }

    measure_ladder_short = measure_ladder

    def measure(self):
        figures = getattr(self, f"measure_{self.bench}")()
        for name, value in figures.items():
            finite_number(name, value)
        return figures


def run(bench, netlists=None, environment=None, counter=None):
    """Trim and measure one bench at the corner that signoff sets, as {name: value}."""
    corner = corner_from_environment(environment)
    channel = TrimmedChannel(
        bench, corner["header"], corner["cells"], corner["folder"], corner["temp"], corner["vdd"],
        netlists=netlists, counter=counter,
    )
    result = channel.run_trim()
    figures = channel.measure()
    figures.update(trim=result.trim, trim_code=result.code, trim_reads=len(result.reads))
    figures["cpu_s"] = time.process_time()
    return figures, result.reads
