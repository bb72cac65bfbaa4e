"""The trimmed channel of every bench: trim, then the bench's own measurement."""

import os
import time
from dataclasses import replace
from pathlib import Path

from .. import DeadOscillatorError, finite_number
from ..code import PERIODS
from ..trim import TIMEOUT_CODE, TRIM_OFFSET, TrimSearch, check_trim, target_code
from . import (
    measure_channel, measure_ladder, measure_noise, measure_notch, measure_supply, measure_tempco,
    measure_testmode, measure_thd,
)
from .deck import (
    BENCHES, CHANNEL_NETLISTS, CLK_PERIOD, F_CLK, FIRST_READ_FREQUENCY, LADDER_WINDOWS, MAX_STEP,
    OSCILLATOR_OFFSET_PCT, READ_MARGIN, ROOT, TEST_RISE, TIMEOUT_CYCLES, TRIM_EXPONENT, TRIM_TEMP, TRIM_VDD,
    BenchError, Conditions, Deck, counter_image,
)
from .counted_read import read_apart
from .session import DeckSession
from .waveform import counter_code, rising_edges, window_start

MEASUREMENTS = {
    "notch": measure_notch.measure,
    "thd": measure_thd.measure,
    "noise": measure_noise.measure,
    "testmode": measure_testmode.measure,
    "resonator": measure_testmode.measure_resonator,
    "supply": measure_supply.measure,
    "tempco": measure_tempco.measure,
    "channel": measure_channel.measure,
    "ladder": measure_ladder.measure,
    "ladder_short": measure_ladder.measure,
}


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


def netlist_files(header, cells, netlists=None):
    """Header, cells and channel netlists as absolute paths, all of which must exist."""
    files = [Path(header), Path(cells)]
    files += [ROOT / name for name in (CHANNEL_NETLISTS if netlists is None else netlists)]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError("missing netlist file: " + ", ".join(missing))
    return tuple(path.resolve() for path in files)


class TrimmedChannel(DeckSession):
    """The channel in its bench, loaded once, trimmed and then measured.

    The channel bench trims on the test-mode core with the counter in d_cosim.
    Every other bench trims and measures the whole channel, reading the code
    from the clk_osc edges.
    """

    def __init__(self, bench, header, cells, folder, temp, vdd, netlists=None, counter=None):
        if bench not in BENCHES:
            raise BenchError(f"unknown bench '{bench}', expected one of {', '.join(BENCHES)}")
        self.bench = bench
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise BenchError(f"run folder {self.folder} does not exist")
        self.includes = netlist_files(header, cells, netlists)

        title = f"SYLNA trimmed channel, {bench} bench"
        self.channel_deck = Deck(
            title, self.includes, spur=bench == "channel", step=bench in LADDER_WINDOWS, sparse=bench == "noise",
        )
        if bench == "channel":
            image = counter_image(counter)
            self.counter_deck = replace(self.channel_deck, counter=image)
            self.counter_file = self.folder / f"trimmed_{bench}_counter.sp"
            self.core_deck = Deck(f"SYLNA test-mode core, {bench} bench trim read", self.includes, core=True, counter=image)
            self.core_file = self.folder / f"trimmed_{bench}_core.sp"
        super().__init__(self.channel_deck, self.folder / f"trimmed_{bench}.sp", temp, vdd)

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

    def read_core(self, trim):
        """Counter code at one trim on the test-mode core with the counter, in a process of its own."""
        answer = read_apart(self.core_deck, self.core_file, check_trim(trim), TRIM_TEMP, TRIM_VDD)
        code = answer["code"]
        if answer["code_check"] is not None:
            self.code_check = max(self.code_check or 0, answer["code_check"])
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

    def run_trim(self):
        read = self.read_core if self.bench == "channel" else self.read
        search = TrimSearch(read, target_code(OSCILLATOR_OFFSET_PCT), TRIM_EXPONENT)
        try:
            result = search.run()
        except DeadOscillatorError as error:
            reads = ", ".join(f"trim {trim}: {code}" for trim, code in self.reads.items())
            raise DeadOscillatorError(f"dead oscillator in the trim read ({reads}): {error}") from None
        self.trim = result.trim
        return result

    def measure(self):
        figures = MEASUREMENTS[self.bench](self)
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
    children = os.times()
    trim_cpu = time.process_time() + children.children_user + children.children_system
    figures = channel.measure()
    figures.update(trim=result.trim, trim_code=result.code, trim_reads=len(result.reads), trim_cpu_s=trim_cpu)

    # the counted read runs in a child process, whose time counts too
    children = os.times()
    figures["cpu_s"] = time.process_time() + children.children_user + children.children_system
    return figures, result.reads
