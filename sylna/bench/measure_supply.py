"""Supply bench: average supply current with the sampler clocked and test mode off."""

import numpy as np

from .deck import MAX_STEP, SUPPLY_RUN, SUPPLY_WINDOW, BenchError


def measure(channel):
    channel.apply(channel.at_corner(clock=True))
    time_values, waves = channel.transient(SUPPLY_RUN, MAX_STEP, ["vsupply#branch"])
    current = -waves["vsupply#branch"]
    late = time_values >= SUPPLY_RUN - SUPPLY_WINDOW
    if np.count_nonzero(late) < 10:
        raise BenchError("too few points in the supply current window")
    span = time_values[late][-1] - time_values[late][0]
    average = np.trapezoid(current[late], time_values[late]) / span
    return {"idd_ma": average * 1e3}
