import os
import re
import shlex
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .characterise.liberty import LibertyError, read_cell
from .characterise.pool import NUMBER
from .errors import BitLoomError
from .paths import ROOT, shown

BENCH = ROOT / "benches" / "adders"
BEHAVIOURAL = BENCH / "rca4.v"
STRUCTURAL = BENCH / "rca4_bitloom.v"
SYNTHESIS = BENCH / "rca4_kit.tcl"
TIMING = BENCH / "rca4_sta.tcl"

START = "CI"
CARRY = "CO"
SUM = "S[3]"
EDGES = {"^": "rise", "v": "fall"}
TIMEOUT_S = 300
AREA_TOLERANCE_UM2 = 0.01  # yosys prints the areas rounded

MARK = re.compile(r"^path (\S+) (\S+) (rise|fall)$")
ROW = re.compile(r"^(?P<numbers>[-+\d.eE]+(?:\s+[-+\d.eE]+)*)\s+(?P<edge>[\^v])\s+(?P<what>\S.*)$")
PIN = re.compile(r"^(?P<pin>\S+) \((?P<cell>[\w$]+)\)$")
ARRIVAL = re.compile(r"^(?P<time>\S+)\s+data arrival time$")
TABLE_HEAD = re.compile(r"^(?:Cap\s+)?(?:Slew\s+)?Delay\s+Time\s+Description$")
STAT_HEAD = re.compile(r"^\d+\. Printing statistics\.$")
STAT_MODULE = re.compile(r"^=== (\S+) ===$")
STAT_ROW = re.compile(r"^(?P<count>\S+)\s+(?P<area>\S+)\s+(?P<name>\S.*)$")
CHIP_AREA = re.compile(r"^Chip area for module '\\?(\S+)': (\S+)$")
SEQUENTIAL = re.compile(r"^of which used for sequential elements: \S+ \(\S+%\)$")


class RippleError(BitLoomError):
    pass


@dataclass(frozen=True)
class Stage:
    pin: str
    cell: str      # "in" and "out" for ports
    edge: str
    cap_pf: float
    slew_ns: float
    delay_ns: float
    time_ns: float


@dataclass(frozen=True)
class Arrival:
    start: str
    end: str
    edge: str      # at the end
    time_ns: float
    stages: tuple


@dataclass(frozen=True)
class Timing:
    carry: Arrival  # the worse edge at CO
    sum: Arrival    # the worse edge at S[3]
    arrivals: dict  # (end, edge): Arrival
    command: str
    seconds: float


@dataclass(frozen=True)
class Mapping:
    netlist: Path
    cells: dict     # kit cell: count
    area_um2: float
    command: str
    seconds: float


def display(path, pdk_root=None):
    """A path as the document shows it: from the project root, or from $PDK_ROOT."""
    if pdk_root is not None:
        try:
            return "$PDK_ROOT/" + Path(path).resolve().relative_to(Path(pdk_root).resolve()).as_posix()
        except ValueError:
            pass
    return shown(path)


def _need(path, what):
    if not Path(path).is_file():
        raise RippleError(f"{shown(path)} is missing ({what})")


def _run(tool, argv, env, out=None):
    try:
        done = subprocess.run(argv, env={**os.environ, **env}, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise RippleError(f"{tool} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RippleError(f"{tool} did not finish in {TIMEOUT_S} s") from None
    if out is not None:
        Path(out).write_text(done.stdout)
    if done.returncode != 0:
        lines = (done.stderr + done.stdout).strip().splitlines()
        raise RippleError(f"{tool} exit code {done.returncode}: {lines[-1] if lines else 'no message'}")
    return done.stdout


def _command(env, argv, out=None, pdk_root=None):
    def word(value):
        if not isinstance(value, Path):
            return shlex.quote(value)
        text = display(value, pdk_root)
        return f'"{text}"' if text.startswith("$PDK_ROOT/") else shlex.quote(text)
    words = [f"{name}={word(value)}" for name, value in env.items()] + [word(value) for value in argv]
    if out is not None:
        words += [">", word(out)]
    return " ".join(words)


# KIT MAPPING
def synthesise(liberty, build, pdk_root=None):
    """Maps the behavioural adder onto the kit's cells of one Liberty, into build."""
    liberty, build = Path(liberty).resolve(), Path(build).resolve()
    _need(liberty, "the kit's Liberty")
    _need(BEHAVIOURAL, "the behavioural adder")
    build.mkdir(parents=True, exist_ok=True)
    netlist, report, log = build / "rca4_kit.v", build / "rca4_kit.stat", build / "rca4_kit.log"
    for old in (netlist, report):
        old.unlink(missing_ok=True)

    # ABC hangs with a long TMPDIR or with TERM unset or dumb, so yosys always gets /tmp and a plain
    # terminal type, also under CI.
    env = {"TMPDIR": "/tmp"}
    if os.environ.get("TERM") in (None, "", "dumb"):
        env["TERM"] = "xterm"
    argv = ["yosys", "-q", "-l", log, "-c", SYNTHESIS, "--", liberty, netlist, report]
    started = time.monotonic()
    _run("yosys", [str(value) for value in argv], env)
    seconds = time.monotonic() - started

    _need(netlist, "the mapped netlist that yosys writes")
    _need(report, "the statistics that yosys writes")
    cells, stat_area = parse_statistics(report.read_text(), shown(report))
    area = 0.0
    for cell, count in cells.items():
        try:
            area += count * float(read_cell(liberty, cell)["area"])
        except (LibertyError, TypeError) as error:
            raise RippleError(f"{shown(liberty)}: area of {cell}: {error}") from None
    if abs(area - stat_area) > AREA_TOLERANCE_UM2:
        raise RippleError(f"{shown(report)}: chip area {stat_area} um2, but the cells have {area:.4f} um2 in "
                          f"{shown(liberty)}")
    return Mapping(netlist, cells, area, _command({"TMPDIR": "/tmp"}, argv, pdk_root=pdk_root), seconds)


def parse_statistics(text, where="yosys statistics"):
    """(cell: count, chip area) from the report of yosys stat -liberty on the one module rca4."""
    module = chip_area = total = None
    cells = {}
    in_cells = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or STAT_HEAD.match(line) or line[0] in "+|" or SEQUENTIAL.match(line):
            continue
        if match := STAT_MODULE.match(line):
            if module is not None:
                raise RippleError(f"{where}:{number}: a second module {match.group(1)}")
            module = match.group(1)
            continue
        if match := CHIP_AREA.match(line):
            chip_area = _float(match.group(2), where, number)
            in_cells = False
            continue
        match = STAT_ROW.match(line)
        if match is None or module is None:
            raise RippleError(f"{where}:{number}: unparsed line: {line}")
        count = _int(match.group("count"), where, number)
        name = match.group("name")
        if name == "cells":
            _float(match.group("area"), where, number)
            total = count
            in_cells = True
        elif in_cells:
            _float(match.group("area"), where, number)
            cells[name] = count
        elif match.group("area") != "-":
            raise RippleError(f"{where}:{number}: unparsed line: {line}")

    if module != "rca4":
        raise RippleError(f"{where}: no statistics of module rca4")
    if total is None:
        raise RippleError(f"{where}: no cell count")
    if chip_area is None:
        raise RippleError(f"{where}: no chip area")
    if not cells or sum(cells.values()) != total:
        raise RippleError(f"{where}: {sum(cells.values())} cells listed by kind, {total} in all")
    return cells, chip_area


# TIMING
def time_adder(liberty, netlist, report, pdk_root=None):
    """Worst rise or fall arrival at CO and at S[3] from CI, by OpenSTA on one netlist and Liberty."""
    liberty, netlist, report = Path(liberty).resolve(), Path(netlist).resolve(), Path(report).resolve()
    _need(liberty, "the Liberty to time with")
    _need(netlist, "the adder's netlist")
    _need(TIMING, "the timing script")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)

    env = {"LIBERTY": liberty, "NETLIST": netlist}
    argv = ["sta", "-no_init", "-no_splash", "-exit", TIMING]
    started = time.monotonic()
    text = _run("sta", [str(value) for value in argv], {name: str(value) for name, value in env.items()}, report)
    seconds = time.monotonic() - started

    arrivals = parse_paths(text, shown(report))
    return Timing(worst(arrivals[(CARRY, "rise")], arrivals[(CARRY, "fall")]),
                  worst(arrivals[(SUM, "rise")], arrivals[(SUM, "fall")]), arrivals,
                  _command(env, argv, report, pdk_root), seconds)


def worst(*arrivals):
    """The latest of the arrivals; the first of equal ones."""
    if not arrivals:
        raise RippleError("no arrival to take the worst of")
    return max(arrivals, key=lambda arrival: arrival.time_ns)


def parse_paths(text, where="sta report"):
    """Every path that rca4_sta.tcl reports, by (end, edge). Each must be there and read in full."""
    sections = {}
    lines = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if match := MARK.match(line):
            key = (match.group(2), match.group(3))
            if match.group(1) != START or key in sections:
                raise RippleError(f"{where}:{number}: unexpected path {line[5:]}")
            lines = sections[key] = []
            continue
        if lines is None:
            raise RippleError(f"{where}:{number}: unparsed line: {line}")
        lines.append((number, line))

    arrivals = {}
    for end in (CARRY, SUM):
        for edge in EDGES.values():
            if (end, edge) not in sections:
                raise RippleError(f"{where}: no report of the path from {START} to {end} ({edge})")
            arrivals[(end, edge)] = _path(sections[(end, edge)], end, edge, where)
    extra = sorted(set(sections) - set(arrivals))
    if extra:
        raise RippleError(f"{where}: unexpected path to {extra[0][0]} ({extra[0][1]})")
    return arrivals


def _path(lines, end, edge, where):
    start = finish = arrival = None
    stages = []
    for number, line in lines:
        if line == "No paths found.":
            raise RippleError(f"{where}:{number}: no path from {START} to {end} ({edge})")
        if line.startswith("Startpoint:"):
            start = line.split(":", 1)[1].strip()
        elif line.startswith("Endpoint:"):
            finish = line.split(":", 1)[1].strip()
        elif (line.startswith(("Path Group:", "Path Type: max")) or TABLE_HEAD.match(line)
              or set(line) == {"-"} or line == "(Path is unconstrained)"):
            continue
        elif match := ARRIVAL.match(line):
            arrival = _float(match.group("time"), where, number)
        elif match := ROW.match(line):
            numbers = [_float(value, where, number) for value in match.group("numbers").split()]
            what = match.group("what")
            if what == "input external delay" and len(numbers) == 2:
                continue
            pin = PIN.match(what)
            if pin is None or len(numbers) < 3:
                raise RippleError(f"{where}:{number}: unparsed line: {line}")
            cap = numbers[-4] if len(numbers) == 4 else 0.0
            stages.append(Stage(pin.group("pin"), pin.group("cell"), EDGES[match.group("edge")], cap,
                                numbers[-3], numbers[-2], numbers[-1]))
        else:
            raise RippleError(f"{where}:{number}: unparsed line: {line}")

    name = f"path from {START} to {end} ({edge})"
    if start != f"{START} (input port)":
        raise RippleError(f"{where}: {name}: no start point {START}")
    if finish != f"{end} (output port)":
        raise RippleError(f"{where}: {name}: no end point {end}")
    if arrival is None:
        raise RippleError(f"{where}: {name}: no data arrival time")
    if len(stages) < 3 or stages[0].pin != START or stages[-1].pin != end or stages[-1].cell != "out":
        raise RippleError(f"{where}: {name}: the path table does not run from {START} to {end}")
    if stages[-1].edge != edge:
        raise RippleError(f"{where}: {name}: the path ends with a {stages[-1].edge}")
    if abs(stages[-1].time_ns - arrival) > 1e-9:
        raise RippleError(f"{where}: {name}: arrival {arrival} ns, but the table ends at {stages[-1].time_ns} ns")
    return Arrival(START, end, edge, arrival, tuple(stages))


def _float(value, where, number):
    if not NUMBER.match(value):
        raise RippleError(f"{where}:{number}: {value!r} is not a number")
    return float(value)


def _int(value, where, number):
    try:
        return int(value)
    except ValueError:
        raise RippleError(f"{where}:{number}: {value!r} is not a count") from None
