"""Test-mode benches: oscillation against the notch, its start-up, and the resonator's frequency."""

import numpy as np

from .. import DeadOscillatorError, finite_array, finite_number
from ..code import code_error
from ..trim import TIMEOUT_CODE
from .deck import (
    AMPLITUDE_AT, CLK_PERIOD, FINAL_PERIODS, FOLD_SOURCES, FREQUENCY_WINDOW, MAX_STEP, RESONATOR_RUN,
    STARTUP_POINTS, TEST_RISE, TESTMODE_RUN, BenchError,
)
from .waveform import counter_code, decimate, envelope, rising_edges, window_start


def oscillate(channel, run, optional=()):
    """Test-mode transient at the corner: clk_osc edges, the counter's code and the late frequency."""
    channel.apply(channel.at_corner(test=True))
    stop = TEST_RISE + run
    time_values, waves = channel.transient(stop, MAX_STEP, ["clk_osc", "c2probe"], optional)
    edges = rising_edges(time_values, waves["clk_osc"], channel.corner.vdd)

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


def measure(channel):
    channel.apply(channel.at_corner())
    f_notch = channel.notch_frequency()

    # clk32 stays still here as in the trim reads. The sampler doesn't load
    # the resonator in test mode, and the counter is reproduced from the
    # clk_osc edges (the channel bench runs the real counter in d_cosim).
    probes = [name for pair in FOLD_SOURCES for name in pair]
    time_values, waves, edges, code, period = oscillate(channel, TESTMODE_RUN, probes)
    f_osc = 1.0 / period
    write_startup(channel.folder / "c2_startup.csv", time_values, waves["c2probe"])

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
        "fold_peak_pct": fold_peak(time_values, fold_sides(waves), period),
    }


def fold_sides(waves):
    """DIF2's two fold-side waves, under whichever core's names the run has."""
    for pair in FOLD_SOURCES:
        if all(name in waves for name in pair):
            return [waves[name] for name in pair]
    names = ", ".join(" and ".join(pair) for pair in FOLD_SOURCES)
    raise BenchError(f"DIF2's fold sources are not in the circuit (looked for {names})")


def fold_peak(time_values, sides, period, periods=FINAL_PERIODS):
    """Largest excursion of either fold side over the final periods, in % of its rest value.

    Each side is the voltage over its degeneration resistor, so the ratio is
    that of the currents. The rest value is the first point, the operating
    point before test_en rises.
    """
    time_values = finite_array("time", time_values, min_size=2, increasing=True)
    period = finite_number("period", period, positive=True)
    if len(sides) != 2:
        raise BenchError(f"DIF2 has two fold sides, {len(sides)} were given")
    late = time_values >= time_values[-1] - periods * period
    if np.count_nonzero(late) < 8 * periods:
        raise BenchError(f"only {np.count_nonzero(late)} points in the final {periods} periods")
    peaks = []
    for index, side in enumerate(sides):
        side = finite_array(f"fold side {index + 1}", side, min_size=2)
        if side.size != time_values.size:
            raise BenchError(f"fold side {index + 1} has {side.size} points against {time_values.size} of time")
        rest = side[0]
        if not rest > 0:
            raise BenchError(f"fold side {index + 1} carries no rest current ({rest:.3g} V over its resistor)")
        peaks.append(100.0 * np.max(np.abs(side[late] - rest)) / rest)
    return float(max(peaks))


def measure_resonator(channel):
    """Test-mode frequency alone, after the one-point trim through the same oscillation."""
    _, _, _, code, period = oscillate(channel, RESONATOR_RUN)
    return {"f_osc_mhz": 1e-6 / period, "code": code}


def write_startup(path, time_values, c2, points=STARTUP_POINTS):
    """c2 against simulation time (test_en rises at 1.01 us), decimated for the datasheet's plot."""
    time_values = finite_array("time", time_values, min_size=2, increasing=True)
    kept_time, kept_c2 = decimate(time_values, c2, points)
    with open(path, "w") as file:
        file.write("time_us,c2_mv\n")
        for moment, value in zip(kept_time, kept_c2):
            file.write(f"{moment * 1e6:.5f},{value * 1e3:.4f}\n")
