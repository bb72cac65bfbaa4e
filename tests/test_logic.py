import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic import LogicError, run_bench, summary  # noqa: E402

def test_summary_known_answer():
    log = "reads = 43\nchecks = 123\nfailures = 7\nrun.sv:1: $finish called\n"
    assert summary(log, "failures") == 7
    assert summary(log, "reads") == 43


@pytest.mark.parametrize("log", [
    "",
    "reads = 43\n",
    "failures = 0\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "reset_failures = 0\n",
])
def test_summary_missing_or_garbled_fails(log):
    with pytest.raises(LogicError):
        summary(log, "failures")


def bench(tmp_path, body):
    source = tmp_path / "bench.sv"
    source.write_text(f"module bench; initial begin {body} end endmodule\n")
    return [str(source)]


def test_bench_runs(tmp_path):
    sources = bench(tmp_path, '$display("failures = 3"); $finish;')
    assert run_bench("failures", sources, tmp_path, rtl=[]) == 3


@pytest.mark.parametrize("body", [
    '$display("checks = 1"); $finish;',
    '$fatal(1, "stopped"); $display("failures = 0");',
    'this is not verilog;',
])
def test_broken_bench_fails(tmp_path, body):
    with pytest.raises(LogicError):
        run_bench("failures", bench(tmp_path, body), tmp_path, rtl=[])
