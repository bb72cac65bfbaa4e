"""Benches of a trimmed channel, each in one ngspice session."""

from .channel import TrimmedChannel, corner_from_environment, run
from .deck import (
    BENCHES, CLK_PERIOD, CLK_PHASE, EDGE, F_CLK, OSCILLATOR_OFFSET_PCT, SETTLE_CYCLES, TEST_DELAY, TEST_RISE,
    TIMEOUT_CYCLES, TRIM_EXPONENT, TRIM_TEMP, TRIM_VDD, BenchError, Conditions, Deck, counter_image,
)
from .session import DeckSession
from .waveform import counter_code, deepest_frequency, envelope, rising_edges, window_start

__all__ = [
    "BENCHES", "CLK_PERIOD", "CLK_PHASE", "EDGE", "F_CLK", "OSCILLATOR_OFFSET_PCT", "SETTLE_CYCLES",
    "TEST_DELAY", "TEST_RISE", "TIMEOUT_CYCLES", "TRIM_EXPONENT", "TRIM_TEMP", "TRIM_VDD",
    "BenchError", "Conditions", "Deck", "DeckSession", "TrimmedChannel",
    "corner_from_environment", "counter_code", "counter_image", "deepest_frequency", "envelope",
    "rising_edges", "run", "window_start",
]
