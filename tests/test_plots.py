import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "plots.py"
sys.path.insert(0, str(ROOT / "benches"))

from plots import read_columns, read_response  # noqa: E402


def write_csv(path, header, rows):
    path.write_text(header + "\n" + "".join(",".join(str(v) for v in row) + "\n" for row in rows))


def test_reads_columns_by_name_in_order(tmp_path):
    rows = [(-6.0 - k, 1e5 * (k + 1)) for k in range(20)]
    write_csv(tmp_path / "r.csv", "gain_db,frequency_hz", rows)
    frequency, gain = read_response(tmp_path / "r.csv")
    assert frequency[0] == 1e5 and frequency[-1] == 2e6
    assert gain[0] == -6.0 and gain[-1] == -25.0


@pytest.mark.parametrize("kind,header", [
    ("response", "frequency_hz,gain_db"),
    ("noise", "frequency_hz,in_pa_rthz"),
    ("startup", "time_us,c2_mv"),
])
def test_plot_written(tmp_path, kind, header):
    write_csv(tmp_path / "a.csv", header, [(1e5 * (k + 1), 10.0 + k) for k in range(20)])
    write_csv(tmp_path / "b.csv", header, [(1e5 * (k + 1), 20.0 + k) for k in range(20)])
    subprocess.run([sys.executable, SCRIPT, kind, f"tt={tmp_path / 'a.csv'}", f"ss={tmp_path / 'b.csv'}",
                    "--out", tmp_path / "p.png", "--title", "t"], check=True)
    assert (tmp_path / "p.png").stat().st_size > 1000


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "response", f"tt={tmp_path / 'none.csv'}",
                           "--out", tmp_path / "p.png", "--title", "t"])
    assert done.returncode != 0
    assert not (tmp_path / "p.png").exists()


def test_curve_without_label_fails(tmp_path):
    write_csv(tmp_path / "a.csv", "frequency_hz,gain_db", [(1e5 * (k + 1), -6.0) for k in range(20)])
    done = subprocess.run([sys.executable, SCRIPT, "response", str(tmp_path / "a.csv"),
                           "--out", tmp_path / "p.png", "--title", "t"], capture_output=True)
    assert done.returncode != 0


def test_garbled_value_fails(tmp_path):
    (tmp_path / "r.csv").write_text("frequency_hz,gain_db\n1e5,abc\n")
    with pytest.raises(ValueError, match="gain_db"):
        read_response(tmp_path / "r.csv")


def test_wrong_column_fails(tmp_path):
    write_csv(tmp_path / "r.csv", "frequency_hz,gain", [(1e5 * (k + 1), -6.0) for k in range(20)])
    with pytest.raises(ValueError, match="no column gain_db"):
        read_response(tmp_path / "r.csv")


def test_non_finite_value_fails(tmp_path):
    write_csv(tmp_path / "r.csv", "time_us,c2_mv", [(k, "nan" if k == 5 else 1.0) for k in range(20)])
    with pytest.raises(ValueError, match="not finite"):
        read_columns(tmp_path / "r.csv", ("time_us", "c2_mv"))


def test_too_few_points_fail(tmp_path):
    write_csv(tmp_path / "r.csv", "frequency_hz,gain_db", [(1e5, -6.0), (2e5, -6.0)])
    with pytest.raises(ValueError, match="at least"):
        read_response(tmp_path / "r.csv")
