"""Expected test-mode code from clk_osc edge times."""

import numpy as np

from . import MeasurementError, finite_array, finite_number
from .trim import check_code

PERIODS = 16


def _edges_after(edge_times, start, periods=PERIODS):
    edges = finite_array("edge_times", edge_times, min_size=2, increasing=True)
    start = finite_number("start", start)
    later = edges[edges > start]
    if later.size < periods + 1:
        raise MeasurementError(
            f"{later.size} clk_osc edges after {start:.6g} s, {periods + 1} needed"
        )
    return later[0], later[periods]


def counted_period(edge_times, clk_period, start):
    """16 clk_osc periods in clk32 cycles, as a real number (16 * T_osc / T_clk)."""
    clk_period = finite_number("clk_period", clk_period, positive=True)
    first, last = _edges_after(edge_times, start)
    return (last - first) / clk_period


def expected_code(edge_times, clk_period, start, clk_phase=0.0):
    """Code that the counter returns for these edges, as a whole count.

    Both edges are caught by the first clk32 rising edge after them, and clk32
    rises at clk_phase + n * clk_period. The code is the number of clk32 edges
    in (first, 17th], which is floor or ceil of counted_period depending on the
    clock phase, never further off.
    """
    clk_period = finite_number("clk_period", clk_period, positive=True)
    clk_phase = finite_number("clk_phase", clk_phase)
    first, last = _edges_after(edge_times, start)
    caught = np.floor((np.array([first, last]) - clk_phase) / clk_period)
    return int(caught[1] - caught[0])


def code_error(counter_code, edge_times, clk_period, start):
    """Counter code against the counted period, in counts (absolute)."""
    code = check_code(counter_code)
    return abs(code - counted_period(edge_times, clk_period, start))


def frequency_from_code(code, f_clk=32e6, periods=PERIODS):
    """clk_osc frequency in Hz that a code stands for."""
    code = check_code(code)
    f_clk = finite_number("f_clk", f_clk, positive=True)
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasurementError(f"periods must be a positive integer, got {periods!r}")
    return periods * f_clk / code
