import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

from .deck import spiceinit
from .measure import MEASUREMENTS

POINT = re.compile(r"^bitloom-point (\S+) (\S+) (.*)$", re.MULTILINE)
STATE = re.compile(r"^bitloom-state (\d+) (.*)$", re.MULTILINE)
FIELD = re.compile(r"(\w+)=(\S*)")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
FAILED = re.compile(r"^\s*(?:meas\s+\w+\s+(\w+)\b.*failed!|Error: measure\s+(\w+))", re.IGNORECASE | re.MULTILINE)
ERROR = re.compile(r"^\s*(?:error|fatal)\b.*|.*(?:simulation\(s\) aborted|timestep too small|"
                   r"could not find|unknown model|no such vector|no such variable).*",
                   re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    pass


def workers():
    return os.cpu_count() or 1


def run_decks(decks, folder, kit, jobs=None):
    """Runs every deck on a pool of workers, each with its own folder and one ngspice thread.

    Returns {deck.stem: parsed values} and {deck.stem: seconds in ngspice}; the first failure
    raises RunError naming its deck.
    """
    folder = Path(folder)
    jobs = max(1, min(jobs or workers(), len(decks) or 1))
    waiting = queue.Queue()
    for deck in decks:
        waiting.put(deck)
    results, seconds, failures = {}, {}, []
    lock = threading.Lock()

    def work(number):
        place = folder / f"worker{number}"
        place.mkdir(parents=True, exist_ok=True)
        (place / ".spiceinit").write_text(spiceinit(kit))
        while not failures:
            try:
                deck = waiting.get_nowait()
            except queue.Empty:
                return
            begun = time.monotonic()
            try:
                values = parse(deck, simulate(deck, place))
            except RunError as error:
                with lock:
                    failures.append(error)
                return
            with lock:
                results[deck.stem] = values
                seconds[deck.stem] = time.monotonic() - begun

    threads = [threading.Thread(target=work, args=(number,)) for number in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    return results, seconds


def simulate(deck, place):
    path = place / f"{deck.stem}.sp"
    path.write_text(deck.text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(place), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=place, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError(f"{deck.name}: ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (place / f"{deck.stem}.log").write_text(log)
    if done.returncode != 0:
        raise RunError(f"{deck.name}: ngspice exit code {done.returncode} (see {place / deck.stem}.log)")
    return log


def parse(deck, log):
    """Every expected point of the deck with a number for every field, or RunError."""
    failed = [match.group(1) or match.group(2) for match in FAILED.finditer(log)]
    if failed:
        raise RunError(f"{deck.name}: measure {', '.join(dict.fromkeys(failed))} failed")
    error = ERROR.search(log)
    if error:
        raise RunError(f"{deck.name}: {error.group(0).strip()}")

    if deck.kind == "arc":
        expected = [f"{name}_{tag}" for tag in ("r", "f") for name in MEASUREMENTS]
        found = {}
        for match in POINT.finditer(log):
            try:
                found[(round(float(match.group(1))), round(float(match.group(2))))] = match.group(3)
            except ValueError:
                raise RunError(f"{deck.name}: cannot read the point in '{match.group(0)[:60]}'") from None
    else:
        expected = ["power"]
        found = {int(match.group(1)): match.group(2) for match in STATE.finditer(log)}

    values = {}
    for point in deck.points:
        if point not in found:
            raise RunError(f"{deck.name}: no result for point {point}; the output is missing or cut short")
        fields = dict(FIELD.findall(found[point]))
        for name in expected:
            text = fields.get(name, "")
            if not NUMBER.match(text):
                raise RunError(f"{deck.name}: point {point}: {name} is '{text}', not a number")
        values[point] = {name: float(fields[name]) for name in expected}
    extra = set(found) - set(deck.points)
    if extra:
        raise RunError(f"{deck.name}: results for points that were not asked: {sorted(extra)}")
    return values
