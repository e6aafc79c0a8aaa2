"""Running ngspice in batch mode and reading what it prints and writes."""

import contextlib
import fcntl
import math
import os
import re
import subprocess
import tempfile
import threading
import time
from pathlib import Path

from . import MeasureError

ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|^undefined parameter|unable to open input file|"
    r"could not find a valid modelname|^too (few|many) parameters for subcircuit",
    re.I | re.M,
)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def check_log(text):
    """Raise on the first line of an ngspice log that makes its results worthless."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise MeasureError(f"ngspice reported: {line.strip()[:200]}")


SLOTS = Path(tempfile.gettempdir()) / f"culmen-count-slots-{os.getuid()}"
PRIORITY = 0
# The environment variable that tells tools/timed/ngspice that its caller already holds a slot.
HELD = "CULMEN_COUNT_SLOT"
# Decks that signoff runs itself take a slot through tools/timed/ngspice ahead of every bench's own runs: signoff
# starts them only when its queue reaches them, and the power deck, the longest single run, is among them.
DECK_PRIORITY = 999999


def set_priority(clocks):
    """Let this bench's simulations go ahead of those of shorter benches while they wait for a slot."""
    global PRIORITY
    PRIORITY = int(clocks)


def _alive(ticket):
    try:
        os.kill(int(ticket.name.split("-")[2]), 0)
    except (ProcessLookupError, ValueError, IndexError):
        return False
    except PermissionError:
        pass
    return True


@contextlib.contextmanager
def slot(slots=None, folder=SLOTS, poll=0.2, priority=None):
    """Hold one of as many simulation slots as the machine has cores, shared by every bench on the machine.

    signoff runs several benches at once, and an inl run starts five simulations of its own. More one-thread
    simulations than cores raised the CPU of each time point up to three times, so the extra ones wait here.
    The longest bench goes first, because the leak bench's 1,000 clocks once waited behind every inl run.
    """
    slots = slots or os.cpu_count() or 1
    priority = PRIORITY if priority is None else priority
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    ticket = queue / f"{999999 - priority:06d}-{time.monotonic_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    ticket.touch()
    try:
        while True:
            waiting = sorted(queue.iterdir())
            first = next((other for other in waiting if _alive(other)), ticket)
            for other in waiting[:waiting.index(first)]:
                other.unlink(missing_ok=True)
            if first == ticket:
                for number in range(slots):
                    stream = open(folder / f"slot{number}", "w")
                    try:
                        fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        stream.close()
                        continue
                    ticket.unlink(missing_ok=True)
                    try:
                        yield number
                    finally:
                        fcntl.flock(stream, fcntl.LOCK_UN)
                        stream.close()
                    return
            time.sleep(poll)
    finally:
        ticket.unlink(missing_ok=True)


def run(deck, log):
    """Run one deck in batch mode, in its own folder, and return the checked log."""
    deck, log = Path(deck), Path(log)
    with slot() as number, open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=os.environ | {HELD: str(number)})
    text = log.read_text(errors="replace")
    check_log(text)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    return text


def values(text, names):
    """{name: value} of the last line 'name = number' printed for each name."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not lines:
            raise MeasureError(f"ngspice printed no line '{name} = number'")
        word = lines[-1].rstrip(",")
        if not NUMBER.fullmatch(word):
            raise MeasureError(f"{name} is '{word}', not a number: its measure failed")
        value = float(word)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {word}")
        found[name] = value
    return found


def read_table(path, width):
    """Rows of floats from a wrdata file, each row exactly width numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise MeasureError(f"{path}, line {number}: {len(words)} columns, {width} expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number: {line.strip()[:80]}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}, line {number}: {line.strip()[:80]}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return rows
