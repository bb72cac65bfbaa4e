"""One deck in the process's ngspice: its sources, analyses and the counted trim reads."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import finite_number
from ..code import expected_code
from ..ngspice import NgspiceError, Session
from ..trim import TIMEOUT_CODE, check_trim
from .deck import (
    CLK_PERIOD, CLK_PHASE, COUNTER_BITS, DONE_LEVEL, MAX_STEP, MIXER_AC, NOTCH_HIGH, NOTCH_LOW, NOTCH_POINTS,
    READ_SPAN, SPUR, TEST_RISE, TIMEOUT_CYCLES, TONE, TRIM_TEMP, TRIM_VDD, BenchError, Conditions, clock_pulse,
    step_pwl, test_pulse, trim_commands,
)
from .waveform import deepest_frequency, rising_edges, window_start


class DeckSession:
    """One deck loaded into the process's ngspice, with its sources and analyses."""

    def __init__(self, deck, path, temp, vdd):
        self.corner = Conditions(temp=finite_number("temp", temp), vdd=finite_number("vdd", vdd, positive=True))
        self.session = Session()
        self.conditions = None
        self.trim = None
        self.reads = {}
        self.now = None
        self.first_point = None
        self.code_check = None
        self.load(deck, path)

    def load(self, deck, path):
        """Write deck to path and load it, which starts a fresh transient."""
        path = Path(path)
        path.write_text("\n".join(deck.lines()) + "\n")
        self.session.load(path.read_text().splitlines())
        self.deck = deck
        self.deck_path = path
        self.conditions = None
        self.now = None

    def apply(self, conditions):
        """Set temperature, supply and every source for the next analysis."""
        check_trim(conditions.trim)
        vdd = conditions.vdd
        commands = [
            f"option temp={conditions.temp:g}",
            f"alter vsupply dc={vdd:g}",
            f"alter @vtest[pulse] = [ {test_pulse(vdd if conditions.test else 0.0)} ]",
        ]
        if not self.deck.core:
            commands += [
                f"alter @vclk32[pulse] = [ {clock_pulse(vdd if conditions.clock else 0.0)} ]",
                f"alter @isignal[sin] = [ 0 {conditions.tone:g} {TONE:g} 0 0 0 ]",
            ]
        elif conditions.clock or conditions.tone or conditions.spur or conditions.step:
            raise BenchError("the test-mode core has no clk32, mixer or step")
        if self.deck.spur:
            commands.append(f"alter @ispur[sin] = [ 0 {conditions.spur:g} {SPUR:g} 0 0 0 ]")
        if self.deck.step:
            commands.append(f"alter @istep[pwl] = [ {step_pwl(conditions.step)} ]")
        commands += trim_commands(conditions.trim, vdd)
        for command in commands:
            self.session.command(command)
        self.conditions = conditions

    def at_corner(self, **changes):
        return replace(self.corner, trim=self.trim, **changes)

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

    def transient(self, stop, max_step, saved, optional=()):
        """Time and the saved vectors. A name in optional may be missing from the circuit."""
        self._prepare(list(saved) + list(optional))
        self._analyse(f"tran {max_step:g} {stop:g} 0 {max_step:g}")
        waves = {name: self.session.vector(name) for name in saved}
        for name in optional:
            try:
                waves[name] = self.session.vector(name)
            except NgspiceError:
                pass
        return self.session.vector("time"), waves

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

    # trim through the co-simulated counter
    def read_counter(self, trim):
        """Code of the counter at one trim, the only read of this process.

        Icarus runs only once in a process, and it can't step back when
        ngspice rejects a step after Icarus has run on. Each resume after a
        stop did that ("time reversal"), and any such error voids the run. So
        a read has a process of its own and halts for good once done has
        settled high, where the code lines, which change on the same clock
        edge through equal bridges, have settled too.
        """
        if self.deck.counter is None:
            raise BenchError("this deck has no counter")
        if self.now is not None:
            raise BenchError("the counter has already run in this process")
        trim = check_trim(trim)
        vdd = TRIM_VDD
        self.apply(Conditions(temp=TRIM_TEMP, vdd=vdd, trim=trim, test=True))
        probes = [] if self.deck.core else ["out"]
        self._prepare(["clk_osc", "done", "vsupply#branch"] + probes + [f"code{bit}" for bit in range(COUNTER_BITS)])
        limit = window_start(TEST_RISE) + (TIMEOUT_CYCLES + 4) * CLK_PERIOD

        # test_en high until done
        self._run_until(f"v(done) > {DONE_LEVEL:g}", f"time > {limit:.12g}")
        time_values = self.session.vector("time")
        done = self.session.vector("done")
        if done[-1] <= DONE_LEVEL:
            raise BenchError(f"done never rose in the read at trim {trim}")
        rises = rising_edges(time_values, done, 1.0)
        if rises.size != 1 or rises[0] <= TEST_RISE:
            raise BenchError(f"done rose {rises.size} times in the read at trim {trim}")
        code = 0
        for bit in range(COUNTER_BITS):
            level = float(self.session.vector(f"code{bit}")[-1])
            if 0.1 < level < 0.9:
                raise BenchError(f"code bit {bit} is undefined ({level:.3g} V) in the read at trim {trim}")
            code |= (level > 0.5) << bit

        # the code against the clk_osc edges, and the operating point for the sample check
        if code != TIMEOUT_CODE:
            names = ["vsupply#branch"] + probes
            self.first_point = {name: float(self.session.vector(name)[0]) for name in names}
            edges = rising_edges(time_values, self.session.vector("clk_osc"), vdd)
            expected = expected_code(edges, CLK_PERIOD, window_start(TEST_RISE), CLK_PHASE)
            self.code_check = abs(code - expected)
        self.reads[trim] = code
        return code

    def _run_until(self, *conditions):
        """Run the counter transient until a condition holds, and return its time."""
        for condition in conditions:
            self.session.command(f"stop when {condition}")
        output = self._analyse(f"tran {MAX_STEP:g} {READ_SPAN:g} 0 {MAX_STEP:g}")
        warnings = [line for line in output if "co-simulator" in line]
        if warnings:
            raise BenchError("the counter image did not load into d_cosim:\n" + "\n".join(warnings))
        self.now = float(self.session.vector("time")[-1])
        return self.now
