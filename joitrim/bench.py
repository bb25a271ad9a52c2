"""Running ngspice from the command benches, which write their own decks."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    """A simulation that failed or gave nothing to read."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run(folder, name, text, cwd=ROOT):
    """Writes folder/name.sp, runs it and returns its log; any ngspice error fails."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|too small|aborted", output, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    return output
