"""One counted read in a process of its own, started through benches/counted_read.py.

An Icarus d_cosim instance runs only once per ngspice process, so every read
of the channel bench, on the test-mode core or the whole channel, is a child
process. The request and the answer are JSON files in the run folder.
"""

import json
import subprocess
import sys
from pathlib import Path

from .. import MeasurementError
from .deck import ROOT, BenchError, Deck
from .session import DeckSession


def read_apart(deck, path, trim, temp, vdd):
    """Counter code, code check and first operating point of deck at trim, from a child process."""
    path = Path(path)
    request = path.with_name(f"{path.stem}_trim{trim}.json")
    answer = path.with_name(f"{path.stem}_trim{trim}_answer.json")
    answer.unlink(missing_ok=True)
    request.write_text(json.dumps({
        "title": deck.title,
        "includes": [str(include) for include in deck.includes],
        "core": deck.core,
        "counter": str(deck.counter),
        "deck": str(path),
        "trim": trim,
        "temp": temp,
        "vdd": vdd,
        "answer": str(answer),
    }) + "\n")
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "counted_read.py"), str(request)],
        cwd=ROOT, capture_output=True, text=True,
    )
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0 or not answer.is_file():
        raise BenchError(f"the counted read of {path.name} at trim {trim} failed (exit {result.returncode})")
    return json.loads(answer.read_text())


def read(request):
    deck = Deck(
        request["title"], tuple(Path(path) for path in request["includes"]),
        core=request["core"], counter=Path(request["counter"]),
    )
    channel = DeckSession(deck, request["deck"], request["temp"], request["vdd"])
    code = channel.read_counter(request["trim"])
    return {"code": code, "first_point": channel.first_point, "code_check": channel.code_check}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 benches/counted_read.py REQUEST.json", file=sys.stderr)
        return 2
    try:
        request = json.loads(Path(argv[0]).read_text())
        answer = read(request)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"counted read: {error}", file=sys.stderr)
        return 1
    Path(request["answer"]).write_text(json.dumps(answer) + "\n")
    return 0
