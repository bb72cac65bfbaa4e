"""Channel bench: one counted whole-channel read at the chosen trim, then the two-tone record."""

import math
import os
import time

import numpy as np

from .. import DeadOscillatorError
from ..spectrum import rejection_db
from ..trim import TIMEOUT_CODE
from .counted_read import read_apart
from .deck import (
    CLK_PERIOD, CODE_AGREEMENT, REJECTION_MAX_STEP, REJECTION_RELTOL, REJECTION_SETTLE, REJECTION_WINDOW,
    SAMPLE_MATCH, SPUR, TONE, TRIM_TEMP, TRIM_VDD, TWO_TONE_PEAK, BenchError, Conditions,
)
from .waveform import db


def measure(channel):
    core_code = channel.reads[channel.trim]
    before = os.times()
    whole = read_apart(channel.counter_deck, channel.counter_file, channel.trim, TRIM_TEMP, TRIM_VDD)
    after = os.times()
    counted_cpu = after.children_user + after.children_system - before.children_user - before.children_system
    code = whole["code"]
    print(f"code at trim {channel.trim}: {core_code} on the test-mode core, {code} on the whole channel")
    if code == TIMEOUT_CODE or whole["first_point"] is None:
        raise DeadOscillatorError(
            f"dead oscillator in the whole channel at trim {channel.trim}: code {code}, "
            f"where the test-mode core read {core_code}"
        )
    if abs(code - core_code) > CODE_AGREEMENT:
        raise BenchError(
            f"the whole channel reads {code} at trim {channel.trim} and the test-mode core {core_code}, "
            f"more than {CODE_AGREEMENT} counts apart"
        )

    # The tones go into this process's copy of the whole channel, which has no
    # counter. The same seed gives the same mismatch sample, which the
    # operating point of the counted read confirms.
    record_start = time.process_time()
    channel.apply(Conditions(temp=TRIM_TEMP, vdd=TRIM_VDD, trim=channel.trim, test=True))
    channel._prepare(list(whole["first_point"]))
    channel._analyse("op")
    for name, value in whole["first_point"].items():
        copy = channel.session.vector(name)[0]
        if not math.isclose(copy, value, rel_tol=SAMPLE_MATCH, abs_tol=1e-12):
            raise BenchError(
                f"{name} is {copy:.9g} without the counter and {value:.9g} with it, so the copies differ"
            )

    # equal tones of 1.5 uA peak from the mixer
    channel.apply(channel.at_corner())
    levels = {frequency: TWO_TONE_PEAK for frequency in (TONE, SPUR)}
    gains = {}
    for frequency in (TONE, SPUR):
        out, current = channel.source_gain(frequency)
        if abs(current) == 0:
            raise BenchError(f"no mixer current reaches iin at {frequency / 1e6:g} MHz")
        gains[frequency] = out

    # The default reltol of 1e-3 leaves a spur floor near 50 dB down that
    # moves with the solver, so this run takes a tighter one.
    channel.apply(channel.at_corner(clock=True, tone=levels[TONE], spur=levels[SPUR]))
    channel.session.command(f"option reltol={REJECTION_RELTOL:g}")
    stop = REJECTION_SETTLE + REJECTION_WINDOW
    time_values, waves = channel.transient(stop, REJECTION_MAX_STEP, ["hold"])

    # The sampler holds while clk32 is low, so the ADC sees hold as it is
    # just before each rising edge of clk32.
    first = math.ceil(REJECTION_SETTLE / CLK_PERIOD - 1e-6)
    last = math.floor(stop / CLK_PERIOD + 1e-6)
    sample_times = CLK_PERIOD * np.arange(first, last + 1)
    held = np.interp(sample_times, time_values, waves["hold"])
    checks = [value for value in (channel.code_check, whole["code_check"]) if value is not None]
    if len(checks) != 2:
        raise BenchError("a counted read has no code check against its clk_osc edges")
    return {
        "rejection_db": rejection_db(sample_times, held, TONE, SPUR),
        "ac_rejection_db": db(gains[TONE]) - db(gains[SPUR]),
        "channel_code": code,
        "code_check_counts": max(checks),
        "counted_read_cpu_s": counted_cpu,
        "record_cpu_s": time.process_time() - record_start,
    }
