"""Ladder stability: peak-to-peak out in a late window after a 1 uA step, with the sampler held."""

import numpy as np

from .deck import LADDER_MAX_STEP, LADDER_STEP, LADDER_STEP_AT, LADDER_WINDOWS, BenchError


def measure(channel):
    start, stop = LADDER_WINDOWS[channel.bench]
    channel.apply(channel.at_corner(step=LADDER_STEP))
    time_values, waves = channel.transient(stop, LADDER_MAX_STEP, ["out"])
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
