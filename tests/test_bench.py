import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sylna import MeasurementError
from sylna.bench import (
    CLK_PERIOD, CLK_PHASE, OSCILLATOR_OFFSET_PCT, SETTLE_CYCLES, counter_code, counter_image,
    deepest_frequency, envelope, rising_edges, window_start,
)
from sylna.bench.measure_noise import write_spectrum
from sylna.bench.measure_testmode import fold_peak
from sylna.bench.waveform import decimate
from sylna.trim import TIMEOUT_CODE, target_code

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trimmed.py"
STAND_IN = ROOT / "tests" / "cases" / "stand_in_channel.spice"
BOLTZMANN = 1.380649e-23
Q = 0.4


# stand-in parts and runs
def part(folder, **params):
    """Copy of the stand-in with other default parameters."""
    text = STAND_IN.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    path = folder / "part.spice"
    path.write_text(text)
    return path


def run_bench(folder, bench, netlist, temp=27, vdd=1.8, options=()):
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    header = folder / "header.spice"
    header.write_text(f"* corner of the test\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n")
    cells = folder / "cells.spice"
    cells.write_text("* no cells\n")

    environment = {
        **os.environ,
        "SPICE_USERINIT_DIR": str(init),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(cells),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_TEMP": str(temp),
        "SIGNOFF_VDD": str(vdd),
    }
    result = subprocess.run(
        [sys.executable, str(SCRIPT), bench, "--netlist", str(netlist), *options],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def passed(result):
    assert result.returncode == 0, result.stderr
    return result


def notch_frequency(f6, trim, temp=27, vdd=1.8, tempco=0.0, supply_coeff=0.0):
    return f6 * ((2.5 + trim) / 8.5) ** 0.4 * (1 + tempco * (temp - 27)) * (1 + supply_coeff * (vdd - 1.8))


def best_trim(f6, **conditions):
    codes = {trim: 16 * 32e6 / notch_frequency(f6, trim, **conditions) for trim in range(16)}
    target = target_code(OSCILLATOR_OFFSET_PCT)
    return min(codes, key=lambda trim: abs(codes[trim] - target))


def notch_db(f0, frequency):
    return 20 * math.log10(abs((f0**2 - frequency**2) / complex(f0**2 - frequency**2, frequency * f0 / Q)))


# trim and notch
@pytest.mark.parametrize(
    "f6, temp, vdd, tempco, supply_coeff",
    [
        (2.5e6, 27, 1.8, 0.0, 0.0),
        (1.75e6, -40, 1.62, 2e-3, 0.05),
        (1.3e6, 85, 1.98, 2e-3, 0.05),
    ],
    ids=["fast", "slow_cold", "very_slow_hot"],
)
def test_trim_and_notch(tmp_path, f6, temp, vdd, tempco, supply_coeff):
    netlist = part(tmp_path, f6=f6, tempco=tempco, supply_coeff=supply_coeff)
    result, figures = run_bench(tmp_path, "notch", netlist, temp=temp, vdd=vdd)
    passed(result)

    # trimmed at 27 C and 1.8 V whatever the corner
    trim = best_trim(f6, tempco=tempco, supply_coeff=supply_coeff)
    assert figures["trim"] == trim
    assert 1 <= figures["trim_reads"] <= 3
    assert figures["trim_code"] == pytest.approx(16 * 32e6 / notch_frequency(f6, trim), abs=1)

    # measured at the corner
    f0 = notch_frequency(f6, trim, temp, vdd, tempco, supply_coeff)
    assert figures["f_notch_mhz"] == pytest.approx(f0 / 1e6, rel=1e-4)
    assert figures["null_count"] == 1
    assert figures["null1_mhz"] == pytest.approx(f0 / 1e6, rel=2e-5)
    assert figures["null1_db"] > 60
    reference = notch_db(f0, 0.1e6)
    assert figures["atten_2m_db"] == pytest.approx(reference - notch_db(f0, 2e6), abs=0.05)
    assert figures["dev_0m5_db"] == pytest.approx(notch_db(f0, 0.5e6) - reference, abs=0.01)
    assert figures["dev_8m_db"] == pytest.approx(notch_db(f0, 8e6) - reference, abs=0.01)
    assert figures["cpu_s"] > 0


def source_share(frequency, rin):
    """Share of the mixer's Norton current that reaches a resistive input through the coupling."""
    omega = 2 * math.pi * frequency
    mixer = 1 / complex(1 / 20e3, omega * 2e-12)
    return mixer / (mixer + 1 / complex(0, omega * 10e-9) + rin)


def test_gain_from_the_mixer_current(tmp_path):
    # A 20 kohm input takes half the mixer current at 100 kHz and about a third
    # at 8 MHz, where the mixer's 2 pF shunts it. A gain divided by the current
    # into iin would miss that 3.0 dB.
    rin = 20e3
    result, figures = run_bench(tmp_path, "notch", part(tmp_path, rin=rin))
    passed(result)

    f0 = notch_frequency(2e6, figures["trim"])
    loss = {frequency: 20 * math.log10(abs(source_share(frequency, rin))) for frequency in (0.1e6, 0.5e6, 8e6)}
    reference = notch_db(f0, 0.1e6) + loss[0.1e6]
    assert loss[8e6] - loss[0.1e6] == pytest.approx(-3.0, abs=0.2)
    assert figures["dev_8m_db"] == pytest.approx(notch_db(f0, 8e6) + loss[8e6] - reference, abs=0.02)
    assert figures["dev_0m5_db"] == pytest.approx(notch_db(f0, 0.5e6) + loss[0.5e6] - reference, abs=0.02)


def test_dead_oscillator_fails(tmp_path):
    result, figures = run_bench(tmp_path, "notch", part(tmp_path, dead=1))
    assert result.returncode != 0
    assert "dead oscillator" in result.stderr
    assert "atten_2m_db" not in figures


def test_missing_netlist_fails(tmp_path):
    result, _ = run_bench(tmp_path, "notch", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "missing netlist file" in result.stderr


def test_simulation_error_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* defines no channel\n")
    result, _ = run_bench(tmp_path, "supply", netlist)
    assert result.returncode != 0
    assert result.stderr.strip()


# other benches
def test_noise(tmp_path):
    result, figures = run_bench(tmp_path, "noise", STAND_IN)
    passed(result)

    # mixer resistor and the stand-in's 100 kohm, the latter behind the coupling
    omega = 2 * math.pi * 0.7e6
    mixer = 1 / complex(1 / 20e3, omega * 2e-12)
    coupling = mixer / (mixer + 1 / complex(0, omega * 10e-9))
    kt4 = 4 * BOLTZMANN * 300.15
    expected = math.sqrt(kt4 / 20e3 + kt4 / 100e3 / abs(coupling) ** 2) * 1e12
    assert figures["in_pa_rthz"] == pytest.approx(expected, rel=0.01)
    assert figures["in_pa_rthz"] < figures["folded_estimate_pa_rthz"] < 3 * figures["in_pa_rthz"]

    # the spectrum beside it, in pA/rtHz
    spectrum = np.loadtxt(tmp_path / "noise.csv", delimiter=",", skiprows=1)
    assert (tmp_path / "noise.csv").read_text().startswith("frequency_hz,in_pa_rthz\n")
    assert spectrum[0, 0] == pytest.approx(100e3) and 39e6 < spectrum[-1, 0] <= 40e6
    assert np.interp(0.7e6, spectrum[:, 0], spectrum[:, 1]) == pytest.approx(expected, rel=0.01)


def test_thd(tmp_path):
    result, figures = run_bench(tmp_path, "thd", part(tmp_path, hd2=0.1))
    passed(result)

    # 3 uA peak into the 100 kohm stand-in, then its own notch at 700 kHz
    f0 = notch_frequency(2e6, figures["trim"])
    amplitude = 3e-6 * 100e3 * 10 ** (notch_db(f0, 0.7e6) / 20)
    assert figures["thd_pct"] == pytest.approx(100 * 0.1 * amplitude / 2, rel=0.02)


def test_testmode(tmp_path):
    result, figures = run_bench(tmp_path, "testmode", part(tmp_path, offset_pct=1.0, rise_us=6))
    passed(result)
    assert figures["f_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["amp_error_20us_pct"] == pytest.approx(100 * math.exp(-20 / 6), abs=0.2)
    assert 0 <= figures["code_error"] <= 1
    assert figures["fold_peak_pct"] == pytest.approx(0, abs=1e-6)

    # start-up of c2: 50 mV final amplitude around 0.9 V, rising with 6 us
    startup = np.loadtxt(tmp_path / "c2_startup.csv", delimiter=",", skiprows=1)
    assert (tmp_path / "c2_startup.csv").read_text().startswith("time_us,c2_mv\n")
    assert 1000 < startup.shape[0] <= 4001
    assert np.all(np.diff(startup[:, 0]) > 0)
    assert startup[-1, 0] == pytest.approx(61.0105, abs=1e-3)
    late = startup[startup[:, 0] > 50, 1]
    assert late.max() - 900 == pytest.approx(50, rel=0.05)
    assert 900 - late.min() == pytest.approx(50, rel=0.05)
    early = startup[(startup[:, 0] > 1.5) & (startup[:, 0] < 3), 1]
    assert early.max() - 900 < 20


@pytest.mark.parametrize("first, second", [(45.0, 20.0), (20.0, 45.0)])
def test_testmode_fold_peak(tmp_path, first, second):
    result, figures = run_bench(tmp_path, "testmode", part(tmp_path, fold1_pct=first, fold2_pct=second))
    passed(result)
    assert figures["fold_peak_pct"] == pytest.approx(45.0, rel=0.01)
    assert figures["amp_final_mv"] == pytest.approx(50, rel=0.02)


def test_testmode_without_fold_sources_fails(tmp_path):
    path = part(tmp_path)
    text = path.read_text()
    path.write_text(text.replace("xnotch swing vss stand_in_notch", "* xnotch swing vss stand_in_notch"))
    result, _ = run_bench(tmp_path, "testmode", path)
    assert result.returncode != 0
    assert "fold sources are not in the circuit" in result.stderr


def fold_waves(rest=17e-3, share=(0.3, 0.5), frequency=2e6, stop=60e-6):
    time_values = np.linspace(0, stop, 60001)
    swing = np.where(time_values > 1e-6, np.sin(2 * np.pi * frequency * time_values), 0.0)
    return time_values, [rest * (1 + share[0] * swing), rest * (1 - share[1] * swing)]


def test_fold_peak_of_known_sides():
    time_values, sides = fold_waves()
    assert fold_peak(time_values, sides, 0.5e-6) == pytest.approx(50.0, rel=1e-3)
    assert fold_peak(time_values, sides[::-1], 0.5e-6) == pytest.approx(50.0, rel=1e-3)


def test_fold_peak_reads_only_the_final_periods():
    # a 90 % swing that has died out before the final ten periods does not count
    time_values, sides = fold_waves()
    early = (time_values > 1e-6) & (time_values < 20e-6)
    sides[0] = np.where(early, 17e-3 * (1 + 0.9 * np.sin(2 * np.pi * 2e6 * time_values)), sides[0])
    assert fold_peak(time_values, sides, 0.5e-6) == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("damage", ["no_rest", "short", "nan", "one_side", "length"])
def test_fold_peak_refuses_bad_input(damage):
    time_values, sides = fold_waves()
    period = 0.5e-6
    if damage == "no_rest":
        sides[1] = sides[1] - 17e-3
    elif damage == "short":
        time_values, sides = time_values[::200], [side[::200] for side in sides]
    elif damage == "nan":
        sides[0][-5] = np.nan
    elif damage == "one_side":
        sides = sides[:1]
    elif damage == "length":
        sides[1] = sides[1][:-1]
    with pytest.raises(MeasurementError):
        fold_peak(time_values, sides, period)


def test_supply(tmp_path):
    result, figures = run_bench(tmp_path, "supply", part(tmp_path, idd="0.8m"), vdd=1.98)
    passed(result)
    assert figures["idd_ma"] == pytest.approx(0.8 * 1.98 / 1.8, rel=1e-3)


def test_tempco(tmp_path):
    result, figures = run_bench(tmp_path, "tempco", part(tmp_path, tempco=1e-3), temp=-40)
    passed(result)
    assert figures["spread_pct"] == pytest.approx(6.7, rel=1e-3)


@pytest.mark.parametrize("ripple", [0.0, 2e-3])
def test_ladder_step(tmp_path, ripple):
    result, figures = run_bench(tmp_path, "ladder_short", part(tmp_path, ripple=ripple))
    passed(result)

    # 1 uA into the 100 kohm stand-in pulls out down by 100 mV
    assert figures["step_mv"] == pytest.approx(-100, abs=0.5)
    assert figures["late_ripple_mv"] == pytest.approx(2e3 * ripple, abs=0.01)


# whole channel with the counter in d_cosim
def test_channel(tmp_path):
    # trims to 1.95 MHz, so 2.0 MHz sits on the notch's flank
    f6 = 2.05e6
    result, figures = run_bench(tmp_path, "channel", part(tmp_path, f6=f6))
    passed(result)

    trim = best_trim(f6)
    assert figures["trim"] == trim
    assert 2 <= figures["trim_reads"] <= 3
    assert figures["trim_code"] == pytest.approx(16 * 32e6 / notch_frequency(f6, trim), abs=1)
    assert figures["code_check_counts"] <= 1
    assert abs(figures["channel_code"] - figures["trim_code"]) <= 1
    assert re.search(rf"code at trim {trim}: \d+ on the test-mode core, \d+ on the whole channel", result.stdout)

    # equal tones from the mixer, then the stand-in's notch alone
    f0 = notch_frequency(f6, trim)
    expected = notch_db(f0, 0.7e6) - notch_db(f0, 2e6)
    assert figures["rejection_db"] == pytest.approx(expected, abs=0.3)
    assert figures["ac_rejection_db"] == pytest.approx(expected, abs=0.01)

    # the counted read runs in a child process, whose time is in cpu_s too
    phases = figures["trim_cpu_s"] + figures["counted_read_cpu_s"] + figures["record_cpu_s"]
    assert min(figures["trim_cpu_s"], figures["counted_read_cpu_s"], figures["record_cpu_s"]) > 0
    assert phases <= figures["cpu_s"] <= phases + 1


def test_channel_dead_oscillator_fails(tmp_path):
    result, figures = run_bench(tmp_path, "channel", part(tmp_path, dead=1))
    assert result.returncode != 0
    assert "dead oscillator" in result.stderr
    assert "6: 1023" in result.stderr
    assert "rejection_db" not in figures


def test_dead_whole_channel_fails(tmp_path):
    # the test-mode core trims, and the whole channel's counted read times out
    result, figures = run_bench(tmp_path, "channel", part(tmp_path, whole_dead=1))
    assert result.returncode != 0
    assert "dead oscillator in the whole channel" in result.stderr
    assert "code 1023" in result.stderr
    assert "rejection_db" not in figures


@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_whole_channel_apart_from_the_core_fails(tmp_path, offset):
    # 3 % moves the code by about 8 counts either way
    result, figures = run_bench(tmp_path, "channel", part(tmp_path, whole_offset_pct=offset))
    assert result.returncode != 0
    assert "counts apart" in result.stderr
    assert "rejection_db" not in figures


def test_missing_counter_image_fails(tmp_path):
    options = ("--counter", str(tmp_path / "absent.vvp"))
    result, figures = run_bench(tmp_path, "channel", STAND_IN, options=options)
    assert result.returncode != 0
    assert "counter image" in result.stderr and "make rtl" in result.stderr
    assert not figures


@pytest.mark.parametrize("request_text", ["", "{\"trim\": 6}", "not json"])
def test_counted_read_refuses_a_garbled_request(tmp_path, request_text):
    request = tmp_path / "request.json"
    request.write_text(request_text)
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "counted_read.py"), str(request)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 1
    assert "counted read:" in result.stderr


def test_counter_image_needs_a_lowercase_path(tmp_path):
    image = tmp_path / "Counter.vvp"
    image.write_text("")
    with pytest.raises(MeasurementError, match="capitals"):
        counter_image(image)


# helpers
def test_rising_edges_need_rearming():
    time = np.linspace(0, 10, 1001)
    square = 1.8 * (np.sin(2 * np.pi * time) > 0)
    ripple = 0.9 + 0.2 * np.sin(2 * np.pi * 7 * time)
    edges = rising_edges(time, np.where(time < 5.25, square, ripple), 1.8)
    assert edges.size == 6
    assert np.allclose(np.diff(edges), 1.0, atol=0.011)


def test_counter_window_and_timeout():
    start = window_start(1.0105e-6)
    first = CLK_PHASE + 33 * CLK_PERIOD
    assert start == pytest.approx(first + SETTLE_CYCLES * CLK_PERIOD)

    edges = start + 3e-9 + 500e-9 * np.arange(20)
    assert counter_code(edges, start) == 256
    assert counter_code(edges[:16], start) == TIMEOUT_CODE
    slow = start + 3e-9 + 2.1e-6 * np.arange(20)
    assert counter_code(slow, start) == TIMEOUT_CODE


def test_deepest_frequency_between_points():
    freq = np.linspace(1e6, 4e6, 301)
    gain = (freq - 2.0123e6) / 1e6 + 1e-4j
    assert deepest_frequency(freq, gain) == pytest.approx(2.0123e6, rel=1e-9)
    with pytest.raises(MeasurementError):
        deepest_frequency(freq, freq - 0.5e6)


def test_envelope_of_a_rising_sine():
    time = np.linspace(0, 40e-6, 40001)
    values = 0.9 + 0.05 * (1 - np.exp(-time / 5e-6)) * np.sin(2 * np.pi * 2e6 * time)
    centres, amplitudes = envelope(time, values, 0.0, 0.5e-6)
    assert amplitudes[-1] == pytest.approx(0.05 * (1 - np.exp(-centres[-1] / 5e-6)), rel=2e-3)


def test_resonator(tmp_path):
    # 2 % fast oscillator on a 1.8 MHz part, trimmed at 27 C, read at -40 C
    f6 = 1.8e6
    result, figures = run_bench(tmp_path, "resonator", part(tmp_path, f6=f6, offset_pct=2.0, tempco=1e-3), temp=-40)
    passed(result)
    trim = figures["trim"]
    expected = notch_frequency(f6, trim, temp=-40, tempco=1e-3) * 1.02
    assert figures["f_osc_mhz"] == pytest.approx(expected / 1e6, rel=1e-3)


def test_decimate_keeps_the_ends():
    time = np.arange(10001) * 1e-9
    kept_time, kept_values = decimate(time, 2 * time, 4000)
    assert 3000 < kept_time.size <= 4001
    assert kept_time[0] == 0 and kept_time[-1] == time[-1]
    assert np.allclose(kept_values, 2 * kept_time)
    with pytest.raises(MeasurementError):
        decimate(time, time[:-1], 4000)


def test_noise_spectrum_needs_matching_vectors(tmp_path):
    with pytest.raises(MeasurementError):
        write_spectrum(tmp_path / "noise.csv", np.array([1e5, 1e6]), np.array([1e-12]))
    with pytest.raises(MeasurementError):
        write_spectrum(tmp_path / "noise.csv", np.array([1e6, 1e5]), np.array([1e-12, 2e-12]))
