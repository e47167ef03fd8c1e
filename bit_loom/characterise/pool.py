import os
import queue
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import BitLoomError
from .deck import spiceinit

# Each result line ends in a marker, so a line cut inside its last number is refused.
POINT = re.compile(r"^bitloom-point (\S+ \S+) (.*) bitloom-end\s*$")
STATE = re.compile(r"^bitloom-state (\S+) (.*) bitloom-end\s*$")
UNDEFINED = re.compile(r"^Error: &(\w+): no such variable")
FIELD = re.compile(r"(\w+)=(\S*)")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
FAILED = re.compile(r"^\s*(?:meas\s+\w+\s+(\w+)\b.*failed!|Error: measure\s+(\w+))", re.IGNORECASE | re.MULTILINE)
# A leading .* would make the search quadratic in a log's length, so the match is widened
# to its line afterwards.
ERROR = re.compile(r"^[ \t]*(?:error|fatal)\b|simulation\(s\) aborted|timestep too small|could not find|"
                   r"unknown model|no such vector|no such variable|undefined parameter", re.IGNORECASE | re.MULTILINE)


# Deck kinds whose points may come back with failed measures, for their readers to judge
MEASURED = ("arc", "sequential", "probe")


class RunError(BitLoomError):
    pass


def workers():
    """One worker for each core that this process may run on; under taskset that is fewer than
    the machine has."""
    return len(os.sched_getaffinity(0)) or 1


@dataclass
class Times:
    """Wall and CPU seconds of each deck's ngspice process."""

    wall: dict = field(default_factory=dict)
    cpu: dict = field(default_factory=dict)

    def update(self, other):
        self.wall.update(other.wall)
        self.cpu.update(other.cpu)


class Progress:
    """A line at every tenth of a pool's decks: decks done, points and seconds since the start."""

    def __init__(self, label, decks, write=print):
        self.label, self.total, self.write = label, len(decks), write
        self.done = self.points = self.tenths = 0
        self.start = time.monotonic()

    def add(self, deck):
        self.done += 1
        self.points += len(deck.points)
        tenths = 10 * self.done // self.total
        if tenths > self.tenths:
            self.tenths = tenths
            self.write(f"{self.label}: {self.done} of {self.total} decks, {self.points} points, "
                       f"{time.monotonic() - self.start:.0f} s")


def longest_first(decks):
    """Transient decks by falling cost, then the operating-point decks, so that no worker is left
    with a long deck while the others idle."""
    return sorted(decks, key=lambda deck: (deck.kind == "leakage", -deck.cost))


def run_decks(decks, folder, kit, jobs=None, progress=None):
    """Runs every deck on a pool of workers, each with its own folder and one ngspice thread,
    the longest decks first.

    Returns {deck.stem: parsed values} and the Times of the decks; the first failure raises
    RunError naming its deck. progress, a Progress, is told of every deck done.
    """
    folder = Path(folder)
    jobs = max(1, min(jobs or workers(), len(decks) or 1))
    waiting = queue.Queue()
    for deck in longest_first(decks):
        waiting.put(deck)
    results, times, failures = {}, Times(), []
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
                log, cpu = simulate(deck, place)
                values = parse(deck, log)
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
                times.wall[deck.stem] = time.monotonic() - begun
                times.cpu[deck.stem] = cpu
                if progress:
                    progress.add(deck)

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
    return results, times


def simulate(deck, place):
    """ngspice on one deck: its log (standard output and error together) and its CPU seconds."""
    path = place / f"{deck.stem}.sp"
    path.write_text(deck.text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(place), OMP_NUM_THREADS="1")
    try:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=place, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise RunError(f"{deck.name}: ngspice is not on PATH") from None
    with process.stdout:
        log = process.stdout.read().decode(errors="replace")

    # the process is reaped here and not by Popen, to read its own CPU time
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    (place / f"{deck.stem}.log").write_text(log)
    if process.returncode != 0:
        raise RunError(f"{deck.name}: ngspice exit code {process.returncode} (see {place / deck.stem}.log)")
    return log, usage.ru_utime + usage.ru_stime


def parse(deck, log):
    """Every expected point of the deck with a number for every field, or RunError.

    In an arc deck a point whose measures failed is returned as {"failed": [names]}, so that
    it can run again with longer windows. Anything else that is missing, cut short or
    garbled raises RunError naming the deck.
    """
    expected = deck.fields
    pattern, marker = (POINT, "bitloom-point") if deck.kind == "arc" else (STATE, "bitloom-state")

    # a failed measure leaves its vector undefined, and the echo that follows complains of it
    failed = {match.group(1) or match.group(2) for match in FAILED.finditer(log)}
    if failed and deck.kind not in MEASURED:
        raise RunError(f"{deck.name}: measure {', '.join(sorted(failed))} failed")
    for error in ERROR.finditer(log):
        start = log.rfind("\n", 0, error.start()) + 1
        end = log.find("\n", error.end())
        line = log[start:end if end >= 0 else len(log)].strip()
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
        if isinstance(deck.fields, dict):
            expected = deck.fields[point]
        if point not in found:
            raise RunError(f"{deck.name}: no result for point {point}; the output is missing or cut short")
        fields = dict(FIELD.findall(found[point]))
        empty = [name for name in expected if fields.get(name, None) == ""]
        for name in expected:
            text = fields.get(name)
            if text is None or (text and not NUMBER.match(text)):
                raise RunError(f"{deck.name}: point {point}: {name} is '{text or ''}', not a number")
        if empty:
            if deck.kind not in MEASURED:
                raise RunError(f"{deck.name}: point {point}: no value for {', '.join(empty)}")
            values[point] = {"failed": empty}
        else:
            values[point] = {name: float(fields[name]) for name in expected}
    extra = set(found) - set(deck.points)
    if extra:
        raise RunError(f"{deck.name}: results for points that were not asked: {sorted(extra)}")
    return values
