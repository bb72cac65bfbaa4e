"""Counter bench and reset test in Icarus, printed as failures and reset_unknowns."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/counter.sv"]
BENCHES = {
    "failures": ["rtl/tb/counter_model.sv", "rtl/tb/counter_tb.sv"],
    "reset_unknowns": ["rtl/tb/counter_reset_tb.sv"],
}


class LogicError(Exception):
    pass


def summary(log, name):
    """The count a bench printed as 'name = N', exactly once."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", log, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"{len(values)} summary lines for {name}")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise LogicError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def run_bench(name, sources, folder, rtl=RTL):
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *rtl, *sources],
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed on {name}:\n{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode} on {name}:\n{log[-2000:]}")
    return summary(log, name)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"missing tool: {tool}", file=sys.stderr)
            return 1

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        counts = {name: run_bench(name, sources, folder) for name, sources in BENCHES.items()}
    except LogicError as error:
        print(error, file=sys.stderr)
        return 1

    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
