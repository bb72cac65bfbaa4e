import os
import subprocess
import sys
import textwrap

import numpy as np
import pytest

from sylna.ngspice import NgspiceError, Session

R = 1e3
C = 1e-9
TAU = R * C


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    folder = tmp_path_factory.mktemp("userinit")
    (folder / ".spiceinit").write_text("set num_threads=1\nset sylna_userinit=yes\n")

    # a .spiceinit in the working folder must lose to SPICE_USERINIT_DIR
    working = tmp_path_factory.mktemp("working")
    (working / ".spiceinit").write_text("set sylna_userinit=working\n")

    previous = os.environ.get("SPICE_USERINIT_DIR")
    here = os.getcwd()
    try:
        os.chdir(working)
        created = Session(userinit_dir=str(folder))
        os.chdir(here)
        yield created
    finally:
        os.chdir(here)
        if previous is None:
            os.environ.pop("SPICE_USERINIT_DIR", None)
        else:
            os.environ["SPICE_USERINIT_DIR"] = previous


def rc(*analysis):
    return [
        "rc low-pass",
        "v1 in 0 dc 0 ac 1 pulse(0 1 0 1p 1p 1 2)",
        f"r1 in out {R}",
        f"c1 out 0 {C}",
        *analysis,
        ".end",
    ]


def test_userinit_folder_is_read(session):
    assert session.command("echo $sylna_userinit") == ["yes"]


def test_rc_time_constant(session):
    session.load(rc(".tran 5n 5u", ".meas tran v_tau find v(out) at=1u"))
    session.run()
    assert session.figure("v_tau") == pytest.approx(1 - np.exp(-1), rel=2e-3)

    time = session.vector("time")
    out = session.vector("out")
    assert out.dtype == float
    assert np.interp(3 * TAU, time, out) == pytest.approx(1 - np.exp(-3), rel=2e-3)


def test_rc_pole(session):
    session.load(rc(".ac dec 200 1k 100meg"))
    session.run()
    freq = session.vector("frequency").real
    gain = np.abs(session.vector("out"))
    assert np.iscomplexobj(session.vector("out"))
    corner = np.interp(3.0103, -20 * np.log10(gain), freq)
    assert corner == pytest.approx(1 / (2 * np.pi * TAU), rel=5e-3)


def test_print_is_parsed(session):
    session.load(["divider", "v1 in 0 1", "r1 in out 3k", "r2 out 0 1k", ".op", ".end"])
    session.run()
    assert session.figures(session.command("print v(out)")) == {"v(out)": pytest.approx(0.25)}
    with pytest.raises(NgspiceError):
        session.figure("v_missing")


@pytest.mark.parametrize(
    "netlist",
    [
        ["garbled", "v1 in 0 1", "qq## in out !!", ".op"],
        ["no value", "v1 in 0 1", "r1 in out", "c1 out 0 1n", ".op"],
        ["no subckt", "v1 in 0 1", "x1 in out nosuch", ".op"],
        ["bad analysis", "v1 in 0 1", "r1 in 0 1k", ".tran abc"],
    ],
)
def test_garbled_netlist_raises(session, netlist):
    with pytest.raises(NgspiceError):
        session.load(netlist)
        session.run()


def test_failed_measure_raises(session):
    session.load(rc(".tran 5n 5u", ".meas tran t_high when v(out)=2"))
    with pytest.raises(NgspiceError, match="t_high"):
        session.run()

    session.load(rc(".tran 5n 5u", ".meas tran v_tau find v(out) at=1u"))
    session.run()
    session.load(rc(".tran 5n 5u", ".meas tran t_high when v(out)=2"))
    session.run(may_fail=["t_high"])
    with pytest.raises(NgspiceError):
        session.figure("t_high")
    with pytest.raises(NgspiceError):
        session.figure("v_tau")


def test_bad_requests_raise(session):
    session.load(rc(".tran 5n 1u"))
    with pytest.raises(NgspiceError):
        session.command("bg_run")
    with pytest.raises(NgspiceError):
        session.vector("v_nowhere")
    with pytest.raises(NgspiceError):
        session.load("not a list")
    with pytest.raises(NgspiceError):
        session.load([])


def test_quit_is_detected(tmp_path):
    script = textwrap.dedent(
        """
        from sylna.ngspice import NgspiceError, Session
        session = Session()
        for command in ("quit", "echo alive"):
            try:
                session.command(command)
            except NgspiceError as error:
                print("raised:", error)
        """
    )
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    result = subprocess.run(
        [sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
        timeout=60, env={**os.environ, "PYTHONPATH": root},
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("raised: ngspice has exited") == 2
