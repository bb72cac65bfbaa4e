import numpy as np
import pytest

from sylna import DeadOscillatorError, MeasurementError
from sylna.code import code_error, counted_period, expected_code, frequency_from_code

CLK_PERIOD = 1 / 32e6


def edge_train(frequency, count=40, delay=7e-9):
    return delay + np.arange(count) / frequency


def test_two_megahertz_gives_256():
    edges = edge_train(2.0e6)
    assert counted_period(edges, CLK_PERIOD, 0.0) == pytest.approx(256)
    assert expected_code(edges, CLK_PERIOD, 0.0) == 256
    assert code_error(256, edges, CLK_PERIOD, 0.0) == pytest.approx(0, abs=1e-9)
    assert frequency_from_code(256) == pytest.approx(2.0e6)


def test_rounding_follows_clock_phase():
    edges = edge_train(1.8e6)
    assert counted_period(edges, CLK_PERIOD, 0.0) == pytest.approx(284.444, abs=1e-3)
    codes = {expected_code(edges, CLK_PERIOD, 0.0, phase * CLK_PERIOD) for phase in np.linspace(0, 1, 50)}
    assert codes == {284, 285}


def test_start_time_skips_early_edges():
    edges = np.concatenate([[1e-6, 1.2e-6], 21e-6 + np.arange(20) / 2.0e6])
    assert counted_period(edges, CLK_PERIOD, 20e-6) == pytest.approx(256)
    assert counted_period(edges, CLK_PERIOD, 0.0) != pytest.approx(256)


def test_factor_of_two_and_swaps_caught():
    edges = edge_train(2.0e6)
    assert code_error(128, edges, CLK_PERIOD, 0.0) == pytest.approx(128)
    assert code_error(512, edges, CLK_PERIOD, 0.0) == pytest.approx(256)
    assert code_error(257, edges, CLK_PERIOD, 0.0) == pytest.approx(1)
    assert counted_period(edge_train(4.0e6), CLK_PERIOD, 0.0) == pytest.approx(128)
    assert frequency_from_code(128) == pytest.approx(4.0e6)

    with pytest.raises(MeasurementError):
        code_error(edges, 256, CLK_PERIOD, 0.0)
    with pytest.raises(MeasurementError):
        counted_period(edges, 0.0, CLK_PERIOD)
    with pytest.raises(MeasurementError):
        counted_period(CLK_PERIOD, edges, 0.0)
    with pytest.raises(MeasurementError):
        frequency_from_code(32e6)


def test_too_few_edges_fail():
    with pytest.raises(MeasurementError):
        counted_period(edge_train(2.0e6, count=16), CLK_PERIOD, 0.0)
    with pytest.raises(MeasurementError):
        counted_period(edge_train(2.0e6, count=40), CLK_PERIOD, 15e-6)
    assert counted_period(edge_train(2.0e6, count=17), CLK_PERIOD, 0.0) == pytest.approx(256)


@pytest.mark.parametrize("edges", [None, [], [1e-6, np.nan, 2e-6], [2e-6, 1e-6, 3e-6], "abc"])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasurementError):
        counted_period(edges, CLK_PERIOD, 0.0)


def test_timeout_code_is_not_a_frequency():
    with pytest.raises(DeadOscillatorError):
        frequency_from_code(1023)
    with pytest.raises(DeadOscillatorError):
        code_error(1023, edge_train(2.0e6), CLK_PERIOD, 0.0)
    with pytest.raises(MeasurementError):
        frequency_from_code(0)
