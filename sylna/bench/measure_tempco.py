"""Tempco bench: notch frequency at the temperature ends against 27 C."""

from .deck import TEMPCO_TEMPS, TRIM_TEMP


def measure(channel):
    notches = {}
    for temp in TEMPCO_TEMPS:
        channel.apply(channel.at_corner(temp=temp))
        notches[temp] = channel.notch_frequency()
    reference = notches[TRIM_TEMP]
    spread = max(abs(value - reference) for value in notches.values()) / reference
    return {"spread_pct": 100.0 * spread}
