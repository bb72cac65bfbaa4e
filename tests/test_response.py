import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "response.py"
sys.path.insert(0, str(ROOT / "benches"))

from response import read_response  # noqa: E402


def write_csv(path, rows):
    path.write_text("frequency_hz,gain_db\n" + "".join(f"{f},{g}\n" for f, g in rows))


def test_reads_both_columns_in_order(tmp_path):
    rows = [(1e5 * (k + 1), -6.0 - k) for k in range(20)]
    write_csv(tmp_path / "r.csv", rows)
    frequency, gain = read_response(tmp_path / "r.csv")
    assert frequency[0] == 1e5 and frequency[-1] == 2e6
    assert gain[0] == -6.0 and gain[-1] == -25.0


def test_plot_written(tmp_path):
    write_csv(tmp_path / "r.csv", [(1e5 * (k + 1), -6.0) for k in range(20)])
    subprocess.run([sys.executable, SCRIPT, tmp_path / "r.csv", "--out", tmp_path / "p.png"], check=True)
    assert (tmp_path / "p.png").stat().st_size > 1000


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.csv", "--out", tmp_path / "p.png"])
    assert done.returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "r.csv").write_text("frequency_hz,gain_db\n1e5,abc\n")
    with pytest.raises(ValueError):
        read_response(tmp_path / "r.csv")


def test_too_few_points_fail(tmp_path):
    write_csv(tmp_path / "r.csv", [(1e5, -6.0), (2e5, -6.0)])
    with pytest.raises(ValueError):
        read_response(tmp_path / "r.csv")
