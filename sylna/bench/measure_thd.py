"""THD bench: a 3 uA peak 700 kHz tone into iin, measured at out with the sampler switching."""

import numpy as np

from ..spectrum import thd_pct
from .deck import THD_MAX_STEP, THD_SETTLE, THD_WINDOW, TONE, TONE_PEAK, BenchError


def measure(channel):
    # source level for exactly 3 uA peak into iin
    channel.apply(channel.at_corner())
    _, current = channel.source_gain(TONE)
    if abs(current) == 0:
        raise BenchError("no mixer current reaches iin at 700 kHz")
    tone = TONE_PEAK / abs(current)

    channel.apply(channel.at_corner(clock=True, tone=tone))
    stop = THD_SETTLE + THD_WINDOW
    time_values, waves = channel.transient(stop, THD_MAX_STEP, ["out"])
    first = max(0, int(np.searchsorted(time_values, stop - THD_WINDOW, side="right")) - 1)
    return {"thd_pct": thd_pct(time_values[first:], waves["out"][first:], TONE)}
