import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_budget.py"
sys.path.insert(0, str(ROOT / "benches"))

from noise_budget import BudgetError, figures, read_report  # noqa: E402

GAIN = 1e5  # V/A from the mixer current to out
NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"

# input-referred pA/rtHz of each source
SOURCES = {
    f"onoise.m.xdut.xnotch.xsection1.xint1.xm3.{NFET}": 3.0,
    f"onoise.m.xdut.xnotch.xresonator.xdif2.xm4.{NFET}": 4.0,
    f"onoise.m.xdut.xnotch.xsection1.xint1_i1.xm4.{NFET}": 12.0,
    f"onoise.m.xdut.xnotch.xsection3.xint3.xm15.{PFET}": 2.0,
    "onoise_r.xdut.xnotch.xsection1.xrd1.rbody": 1.0,
    f"onoise.m.xdut.xnotch.xresonator.xtest.xm1.{NFET}": 0.5,
    f"onoise.m.xdut.xnotch.xbias.xm1.{NFET}": 0.8,
    f"onoise.m.xdut.xinput.xm1.{NFET}": 6.0,
    f"onoise.m.xdut.xtia.xm1.{PFET}": 1.5,
    "onoise_rmixer": 0.9,
}


def report(sources=SOURCES, total=None, extra=(), gain=GAIN):
    power = sum(value ** 2 for value in sources.values())
    total = math.sqrt(power) if total is None else total
    lines = ["frequency = 7.0e+05", f"inoise_spectrum = {total * 1e-12:.10e}"]
    for name, value in sources.items():
        lines.append(f"{name} = {value * 1e-12 * gain:.10e}")
        lines.append(f"{name}{'_thermal' if name.startswith('onoise_') else '.id'} = {value * 1e-12 * gain:.10e}")
    lines.append(f"onoise_spectrum = {total * 1e-12 * gain:.10e}")
    lines += list(extra)
    return "\n".join(lines) + "\n"


def test_known_split():
    result = figures(read_report(report()))
    assert result["ladder_pair_pa_rthz"] == pytest.approx(5.0, rel=1e-6)
    assert result["ladder_nmos_mirror_pa_rthz"] == pytest.approx(12.0, rel=1e-6)
    assert result["ladder_pmos_pa_rthz"] == pytest.approx(2.0, rel=1e-6)
    assert result["ladder_resistor_pa_rthz"] == pytest.approx(1.0, rel=1e-6)
    assert result["ladder_test_cells_pa_rthz"] == pytest.approx(0.5, rel=1e-6)
    assert result["ladder_pa_rthz"] == pytest.approx(math.sqrt(9 + 16 + 144 + 4 + 1 + 0.25), rel=1e-6)
    assert result["bias_trim_pa_rthz"] == pytest.approx(0.8, rel=1e-6)
    assert result["input_stage_pa_rthz"] == pytest.approx(6.0, rel=1e-6)
    assert result["tia_pa_rthz"] == pytest.approx(1.5, rel=1e-6)
    assert result["mixer_pa_rthz"] == pytest.approx(0.9, rel=1e-6)
    assert result["sampler_pa_rthz"] == 0.0


def test_gain_is_taken_from_the_report():
    assert figures(read_report(report(gain=3e5)))["input_stage_pa_rthz"] == pytest.approx(6.0, rel=1e-6)
    sources = {name: 2 * value for name, value in SOURCES.items()}
    assert figures(read_report(report(sources)))["input_stage_pa_rthz"] == pytest.approx(12.0, rel=1e-6)


def test_sum_must_match_the_total():
    with pytest.raises(BudgetError):
        figures(read_report(report(total=2 * math.sqrt(sum(v ** 2 for v in SOURCES.values())))))


def test_unknown_source_fails():
    with pytest.raises(BudgetError):
        figures(read_report(report(extra=["onoise.q.xdut.xq1 = 1e-9"])))


@pytest.mark.parametrize("case", ["no_total", "text", "nan", "no_equals"])
def test_garbled_report_fails(case):
    text = report()
    if case == "no_total":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("inoise"))
    elif case == "text":
        text += "onoise_rclk = abc\n"
    elif case == "nan":
        text += "onoise_rclk = nan\n"
    elif case == "no_equals":
        text += "onoise_rclk 1e-9\n"
    with pytest.raises(BudgetError):
        figures(read_report(text))


def test_command_prints_figures(tmp_path):
    (tmp_path / "r.txt").write_text(report())
    done = subprocess.run([sys.executable, SCRIPT, tmp_path / "r.txt"], capture_output=True, text=True)
    assert done.returncode == 0
    assert "ladder_pair_pa_rthz = 5" in done.stdout


def test_command_fails_on_missing_report(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.txt"], capture_output=True, text=True)
    assert done.returncode != 0
