import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

from ..errors import BitLoomError
from .deck import spiceinit
from .measure import MEASUREMENTS

# Each result line ends in a marker, so a line cut inside its last number is refused.
POINT = re.compile(r"^bitloom-point (\S+ \S+) (.*) bitloom-end\s*$")
STATE = re.compile(r"^bitloom-state (\S+) (.*) bitloom-end\s*$")
UNDEFINED = re.compile(r"^Error: &(\w+): no such variable")
FIELD = re.compile(r"(\w+)=(\S*)")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
FAILED = re.compile(r"^\s*(?:meas\s+\w+\s+(\w+)\b.*failed!|Error: measure\s+(\w+))", re.IGNORECASE | re.MULTILINE)
ERROR = re.compile(r"^\s*(?:error|fatal)\b.*|.*(?:simulation\(s\) aborted|timestep too small|"
                   r"could not find|unknown model|no such vector|no such variable).*",
                   re.IGNORECASE | re.MULTILINE)


class RunError(BitLoomError):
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
            except Exception as error:  # a crash in a worker thread must still stop the run
                with lock:
                    failures.append(RunError(f"{deck.name}: {type(error).__name__}: {error}"))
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
    missing = [deck.name for deck in decks if deck.stem not in results]
    if missing:
        raise RunError(f"{missing[0]}: no result from the pool")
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
    """Every expected point of the deck with a number for every field, or RunError.

    In an arc deck a point whose measures failed is returned as {"failed": [names]}, so that
    it can run again with longer windows. Anything else that is missing, cut short or
    garbled raises RunError naming the deck.
    """
    if deck.kind == "arc":
        expected = [f"{name}_{tag}" for tag in ("r", "f") for name in MEASUREMENTS]
        pattern, marker = POINT, "bitloom-point"
    else:
        expected = ["power"]
        pattern, marker = STATE, "bitloom-state"

    # a failed measure leaves its vector undefined, and the echo that follows complains of it
    failed = {match.group(1) or match.group(2) for match in FAILED.finditer(log)}
    if failed and deck.kind != "arc":
        raise RunError(f"{deck.name}: measure {', '.join(sorted(failed))} failed")
    for error in ERROR.finditer(log):
        line = error.group(0).strip()
        undefined = UNDEFINED.match(line)
        if not (undefined and undefined.group(1) in failed) and not FAILED.match(line):
            raise RunError(f"{deck.name}: {line}")

    found = {}
    for line in log.splitlines():
        if not line.startswith(marker):
            continue
        match = pattern.match(line)
        if not match:
            raise RunError(f"{deck.name}: a result line is cut short: '{line[:60]}'")
        try:
            key = tuple(round(float(word)) for word in match.group(1).split())
        except ValueError:
            raise RunError(f"{deck.name}: cannot read the point in '{line[:60]}'") from None
        found[key if len(key) > 1 else key[0]] = match.group(2)

    values = {}
    for point in deck.points:
        if point not in found:
            raise RunError(f"{deck.name}: no result for point {point}; the output is missing or cut short")
        fields = dict(FIELD.findall(found[point]))
        empty = [name for name in expected if fields.get(name, None) == ""]
        for name in expected:
            text = fields.get(name)
            if text is None or (text and not NUMBER.match(text)):
                raise RunError(f"{deck.name}: point {point}: {name} is '{text or ''}', not a number")
        if empty:
            if deck.kind != "arc":
                raise RunError(f"{deck.name}: point {point}: no value for {', '.join(empty)}")
            values[point] = {"failed": empty}
        else:
            values[point] = {name: float(fields[name]) for name in expected}
    extra = set(found) - set(deck.points)
    if extra:
        raise RunError(f"{deck.name}: results for points that were not asked: {sorted(extra)}")
    return values
