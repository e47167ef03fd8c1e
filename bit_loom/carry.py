import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .characterise.deck import header, spiceinit
from .characterise.function import Function
from .characterise.liberty import LibertyError, find, interpolate, read_cell, text, timing_tables
from .characterise.library import configured_corners, load_library
from .characterise.pool import ERROR, FAILED, NUMBER
from .errors import BitLoomError
from .paths import BUILD, ROOT, shown

DECK = ROOT / "benches" / "adders" / "carry4.sp"
CONFIG = ROOT / "signoff" / "bitloom.toml"
ADDER = "bl_fa_1"
SLICES = 4
PATTERNS = tuple(range(2 ** SLICES))
RISE, FALL = 1, 0
EDGES = {RISE: "rise", FALL: "fall"}
FIGURES = ("ci_co3_ps", "worst_edge", "worst_pattern", "ci_slew_ps")
MINUTES = 10  # time-out of one run

# signoff run leaves the bench's log of each corner in CORNER/run.log under here
SIGNOFF_RUNS = BUILD / "signoff" / "bitloom" / "spec" / "carry4"

# CO3 lies within this share of vdd of its rail at the end of each window
SETTLED = 0.02

# The Liberty sum may differ from the bench by these shares of the bench's delay and CO3 slew.
# On bl_fa_1 (the bench at both corners on e742a30) every case of the sum lies 0.4 % to 4.0 %
# under it, and in the draft of the tests one doubled arc of the four adds 26 to 28 %, so 10 %
# keeps clear of both. CO3's slew agrees within 7.2 %, and 20 % still catches a halved or
# doubled transition table.
TOLERANCE = 0.10
SLEW_TOLERANCE = 0.20

FIGURE = re.compile(r"^\s*(\w+)\s*=(.*)$")
PATTERN_LINE = re.compile(r"^carry4 pattern (\S+) delays (\S+) (\S+) inputs (\S+) (\S+) outputs (\S+) (\S+) "
                          r"settled (\S+) (\S+)\s*$")
INSTANCE = re.compile(r"^x\S*\s", re.IGNORECASE)
DROPPED = re.compile(r"^\.(?:lib|include|inc)\b", re.IGNORECASE)
OWN_CORNER = re.compile(r"^\.(?:temp\b|(?:param|csparam)\b.*\bvdd\s*=)", re.IGNORECASE)
DONE = re.compile(r"^ngspice\S* done\s*$")
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)


class CarryError(BitLoomError):
    pass


class CarryMismatch(CarryError):
    def __init__(self, message, rows):
        super().__init__(message)
        self.rows = rows  # the agreements outside tolerance


@dataclass(frozen=True)
class Case:
    """One CI0 edge through the chain in one pattern; bit i of pattern is A of slice i."""

    edge: int  # RISE or FALL, of CI0 and CO3 alike
    pattern: int
    delay_ps: float  # CI0 to CO3, 50 % to 50 %
    slew_ps: float  # CI0, 20 % to 80 %
    output_ps: float  # CO3, 20 % to 80 %

    @property
    def name(self):
        return f"{EDGES[self.edge]}, pattern {self.pattern}"


@dataclass
class Bench:
    worst: Case  # as the deck printed it
    cases: list  # every edge of every pattern, from the deck's pattern lines


@dataclass(frozen=True)
class Agreement:
    bench: Case
    liberty: Case

    @property
    def error(self):
        return self.liberty.delay_ps / self.bench.delay_ps - 1

    @property
    def slew_error(self):
        return self.liberty.output_ps / self.bench.output_ps - 1


def worst(cases):
    """The slowest case; of equal ones the first."""
    if not cases:
        raise CarryError("no case to choose from")
    return max(cases, key=lambda case: case.delay_ps)


def levels(pattern, position):
    level = (pattern >> position) & 1
    return {"A": level, "B": 1 - level}


# READING THE BENCH
def _number(word, what, where):
    if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
        raise CarryError(f"{where}: {what} is '{word}', not a number")
    return float(word)


def _whole(value, last, what, where):
    if value != round(value) or not 0 <= value <= last:
        raise CarryError(f"{where}: {what} is {value:g}, not a whole number from 0 to {last}")
    return round(value)


def read_output(log, where="carry4"):
    """The bench's figures and pattern lines from its ngspice log, or CarryError naming what is
    missing, repeated, garbled or voided by an ngspice error."""
    lines = log.splitlines()

    # errors void every figure
    for line in lines:
        failed = FAILED.match(line)
        if failed:
            raise CarryError(f"{where}: measure {failed.group(1) or failed.group(2)} failed, so "
                             f"{', '.join(FIGURES)} are void: {line.strip()}")
        if ERROR.search(line):
            raise CarryError(f"{where}: ngspice error, so {', '.join(FIGURES)} are void: {line.strip()}")

    # ngspice's closing line follows the figures, so a log without it was cut short
    last = -1
    for index, line in enumerate(lines):
        match = FIGURE.match(line)
        if line.startswith("carry4 pattern") or match and match.group(1) in FIGURES:
            last = index
    if not any(DONE.match(line) for line in lines[last + 1:]):
        raise CarryError(f"{where}: no 'ngspice done' line after the figures, so the log is cut short")

    # printed figures
    found = {name: [] for name in FIGURES}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2).strip())
    figures = {}
    for name, words in found.items():
        if not words:
            raise CarryError(f"{where}: figure {name} is missing")
        if len(words) > 1:
            raise CarryError(f"{where}: figure {name} is printed {len(words)} times")
        figures[name] = _number(words[0], f"figure {name}", where)

    # pattern lines
    rows = {}
    for line in lines:
        if not line.startswith("carry4 pattern"):
            continue
        match = PATTERN_LINE.match(line)
        if not match:
            raise CarryError(f"{where}: a pattern line is garbled: '{line[:80]}'")
        number = _whole(_number(match.group(1), "a pattern number", where), PATTERNS[-1], "a pattern number", where)
        if number in rows:
            raise CarryError(f"{where}: pattern {number} is printed twice")
        rows[number] = [_number(word, f"pattern {number}", where) for word in match.groups()[1:]]
    missing = [number for number in PATTERNS if number not in rows]
    if missing:
        raise CarryError(f"{where}: no line for pattern {', '.join(map(str, missing))}")
    cases = []
    for number in PATTERNS:
        rise, fall, rise_input, fall_input, rise_output, fall_output, high, low = rows[number]
        if high < 1 - SETTLED or low > SETTLED:
            raise CarryError(f"{where}: pattern {number}: CO3 ends its windows at {high:.3f} and {low:.3f} of vdd, "
                             f"not settled; the windows are too short")
        cases += [Case(RISE, number, rise * 1e12, rise_input * 1e12, rise_output * 1e12),
                  Case(FALL, number, fall * 1e12, fall_input * 1e12, fall_output * 1e12)]
    for case in cases:
        if min(case.delay_ps, case.slew_ps, case.output_ps) <= 0:
            raise CarryError(f"{where}: {case.name}: delay {case.delay_ps:g} ps, CI0 slew {case.slew_ps:g} ps, "
                             f"CO3 slew {case.output_ps:g} ps")

    # the deck's own choice against the pattern lines
    edge = _whole(figures["worst_edge"], 1, "figure worst_edge", where)
    pattern = _whole(figures["worst_pattern"], PATTERNS[-1], "figure worst_pattern", where)
    (own,) = [case for case in cases if (case.edge, case.pattern) == (edge, pattern)]
    printed = Case(edge, pattern, figures["ci_co3_ps"], figures["ci_slew_ps"], own.output_ps)
    slowest = worst(cases)
    if not math.isclose(printed.delay_ps, slowest.delay_ps, rel_tol=1e-4):
        raise CarryError(f"{where}: figure ci_co3_ps is {printed.delay_ps:g}, but the slowest pattern line is "
                         f"{slowest.delay_ps:g} ps ({slowest.name})")
    if not math.isclose(printed.delay_ps, own.delay_ps, rel_tol=1e-4):
        raise CarryError(f"{where}: figures worst_edge and worst_pattern name {own.name}, which takes "
                         f"{own.delay_ps:g} ps, not ci_co3_ps {printed.delay_ps:g}")
    if not math.isclose(printed.slew_ps, own.slew_ps, rel_tol=1e-4):
        raise CarryError(f"{where}: figure ci_slew_ps is {printed.slew_ps:g}, but {own.name} has a CI0 slew "
                         f"of {own.slew_ps:g} ps")
    return Bench(printed, cases)


# RUNNING THE BENCH
def bench_deck(source, kit, corner, netlists, where="carry4"):
    """The deck as signoff runs it: our header with models, temperature and vdd of the corner,
    the netlists of the cells it uses, and its own copies of models and cells left out."""
    lines = source.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise CarryError(f"{where}: the first line must be a title")

    # a continued card is read whole, so that an instance's cell is its last word
    cards = lines[:1]
    for line in lines[1:]:
        if line.lstrip().startswith("+") and len(cards) > 1:
            cards[-1] += " " + line.lstrip()[1:].strip()
        else:
            cards.append(line)
    lines = cards
    title = lines[0].strip().lstrip("*").strip()
    body, used, inside = [], [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".subckt"):
            inside = True
        if inside:
            inside = not word.startswith(".ends")
            continue
        if DROPPED.match(word) or word == ".end":
            continue
        if OWN_CORNER.match(word):
            raise CarryError(f"{where}: the deck sets '{line.strip()}' itself, which the corner gives")
        if INSTANCE.match(word):
            cell = [field for field in line.split() if "=" not in field][-1]
            if cell not in used:
                used.append(cell)
        body.append(line)

    unknown = [cell for cell in used if cell not in netlists]
    if unknown:
        raise CarryError(f"{where}: no netlist of {', '.join(unknown)}")
    absent = [netlists[cell] for cell in used if not Path(netlists[cell]).is_file()]
    if absent:
        raise CarryError(f"{where}: {', '.join(shown(path) for path in absent)} is missing: run make extract")
    first, *others = [Path(netlists[cell]).resolve() for cell in used]
    return "\n".join(header(title, kit, corner, first) + [f'.include "{path}"' for path in others]
                     + body + [".end"]) + "\n"


def run_bench(corner_name, kit, folder, config=CONFIG, build=BUILD, deck=DECK):
    """The bench at one corner on the extracted netlists of build, in folder."""
    library = load_library(config, kit, build=Path(build).resolve())
    corner = library.corner(corner_name)
    netlists = {cell.name: cell.netlist for cell in library.cells}
    where = f"{shown(deck)} at {corner.name}"
    text_of_deck = bench_deck(Path(deck).read_text(), kit, corner, netlists, where)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "carry4.sp").write_text(text_of_deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "carry4.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise CarryError(f"{where}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CarryError(f"{where}: ngspice took over {MINUTES} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    where = f"{where} (see {shown(folder / 'run.log')})"
    result = read_output(log, where)
    if done.returncode != 0:
        raise CarryError(f"{where}: ngspice exit code {done.returncode}")
    return result


# THE LIBERTY SUM
def adder_cell(path, cell=ADDER):
    return read_cell(path, cell)


def pin_capacitance(cell, pin, edge, where="Liberty"):
    group = find(cell, "pin", pin)
    if group is None:
        raise CarryError(f"{where}: no pin {pin}")
    for name in (f"{EDGES[edge]}_capacitance", "capacitance"):
        if group[name] is not None:
            return float(text(group[name]))
    raise CarryError(f"{where}: pin {pin} has no capacitance")


def carry_timing(cell, state, where="Liberty"):
    """The CI to CO timing group for one state of A and B: the one whose when allows it, else
    the one without a when."""
    output = find(cell, "pin", "CO")
    if output is None:
        raise CarryError(f"{where}: no pin CO")
    groups = [group for group in output.get_groups("timing") if "CI" in text(group["related_pin"] or "").split()]
    allowed = []
    for group in groups:
        if group["when"] is not None:
            try:
                holds = Function(text(group["when"]))(state)
            except BitLoomError as error:
                raise CarryError(f"{where}: CO from CI: {error}") from None
            if holds:
                allowed.append(group)
    allowed = allowed or [group for group in groups if group["when"] is None]
    state_name = "&".join(pin if level else f"!{pin}" for pin, level in state.items())
    if len(allowed) != 1:
        raise CarryError(f"{where}: {len(allowed)} timing groups of CO from CI allow {state_name}, "
                         f"where one is expected")
    (group,) = allowed
    if text(group["timing_sense"] or "") != "positive_unate":
        raise CarryError(f"{where}: CO from CI is not positive_unate when {state_name}")
    return group


def liberty_sum(cell, edge, pattern, slew_ps, where="Liberty"):
    """CI0 to CO3 through the four slices from the tables: each slice takes the slew that the one
    before gave and drives the CI pin of the next."""
    kind = EDGES[edge]
    load = pin_capacitance(cell, "CI", edge, where)
    slew, total = slew_ps / 1000, 0.0
    for position in range(SLICES):
        group = carry_timing(cell, levels(pattern, position), where)
        try:
            tables = timing_tables(cell, "CO", "CI", where, text(group["when"] or ""))
        except LibertyError as error:
            raise CarryError(str(error)) from None
        total += interpolate(tables[(kind, "delay")], slew, load)
        slew = interpolate(tables[(kind, "slew")], slew, load)
    return Case(edge, pattern, total * 1000, slew_ps, slew * 1000)


def compare(bench, cell, tolerance=TOLERANCE, slew_tolerance=SLEW_TOLERANCE, where="Liberty"):
    """The Liberty sum of every edge and pattern against the bench's, each from the CI0 slew of
    that run. Every case is held to tolerance, so the worst of each side is held to the other's."""
    rows = [Agreement(case, liberty_sum(cell, case.edge, case.pattern, case.slew_ps, where)) for case in bench.cases]
    outside = [row for row in rows if abs(row.error) > tolerance or abs(row.slew_error) > slew_tolerance]
    if outside:
        outside.sort(key=lambda row: -max(abs(row.error) / tolerance, abs(row.slew_error) / slew_tolerance))
        far = outside[0]
        raise CarryMismatch(
            f"{where}: {len(outside)} of {len(rows)} cases of the Liberty sum are off the carry4 bench by more than "
            f"{tolerance:.0%} in delay or {slew_tolerance:.0%} in CO3 slew, the farthest {far.bench.name}: delay "
            f"{far.bench.delay_ps:.1f} ps on the bench, {far.liberty.delay_ps:.1f} ps in the Liberty "
            f"({far.error:+.1%}), slew {far.bench.output_ps:.1f} ps and {far.liberty.output_ps:.1f} ps "
            f"({far.slew_error:+.1%})" +
            "".join(f"; {row.bench.name} {row.error:+.1%}, {row.slew_error:+.1%}" for row in outside[1:]), outside)
    return rows


# THE SIGNOFF RUN
def farthest(rows, error=lambda row: row.error):
    """The agreement farthest off the bench; of equal ones the first."""
    if not rows:
        raise CarryError("no agreement to choose from")
    return max(rows, key=lambda row: abs(error(row)))


def check_signoff_run(log, liberty, corner):
    """The Liberty sum against the bench's log of one corner of the last signoff run: the bench and
    the agreements, or CarryError for a log that is missing, cut short, garbled or of another
    corner, and for a sum off the bench."""
    where = shown(log)
    try:
        output = Path(log).read_text()
    except FileNotFoundError:
        raise CarryError(f"{where} is missing: run signoff run {shown(CONFIG)}") from None
    except OSError as error:
        raise CarryError(f"{where}: {error.strerror}") from None
    bench = read_output(output, where)

    # the two corners differ in temperature, so a log of the other one is caught here; ngspice
    # prints it with six decimals
    temperatures = ANALYSIS.findall(output)
    wrong = [value for value in temperatures if value != f"{corner.temp:.6f}"]
    if not temperatures:
        raise CarryError(f"{where}: no 'Doing analysis at TEMP' line")
    if wrong:
        raise CarryError(f"{where}: the bench ran at {', '.join(sorted(set(wrong)))} C, not at the "
                         f"{corner.temp:g} C of {corner.name}")

    try:
        cell = adder_cell(liberty)
    except LibertyError as error:
        raise CarryError(str(error)) from None
    return bench, compare(bench, cell, where=f"{shown(liberty)} against {where}")


def summary(corner, bench, rows):
    delay, slew = farthest(rows), farthest(rows, lambda row: row.slew_error)
    (own,) = [row for row in rows if (row.bench.edge, row.bench.pattern) == (bench.worst.edge, bench.worst.pattern)]
    return (f"carry4 at {corner.name}: {len(rows)} cases of the Liberty sum within {TOLERANCE:.0%} of the bench "
            f"in delay (farthest {delay.error:+.1%}, {delay.bench.name}) and {SLEW_TOLERANCE:.0%} in CO3 slew "
            f"(farthest {slew.slew_error:+.1%}, {slew.bench.name}); worst {bench.worst.delay_ps:.1f} ps on the bench "
            f"({bench.worst.name}), {own.liberty.delay_ps:.1f} ps in the Liberty")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bit_loom.carry",
                                     description="The Liberty sum along the carry chain against the carry4 bench "
                                                 "of the last signoff run, at every corner of the configuration.")
    parser.add_argument("--runs", type=Path, default=SIGNOFF_RUNS, help="the bench's folder in the signoff run")
    parser.add_argument("--liberty", type=Path, default=ROOT / "lib", help="folder of the Liberty files")
    parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration of the library")
    args = parser.parse_args(argv)
    try:
        name, corners = configured_corners(args.config)
    except BitLoomError as error:
        print(f"carry4: {error}", file=sys.stderr)
        return 1

    failed = 0
    for corner in corners:
        liberty = args.liberty / f"{name}_{corner.name}.lib"
        try:
            bench, rows = check_signoff_run(args.runs / corner.name / "run.log", liberty, corner)
        except BitLoomError as error:
            print(f"carry4 at {corner.name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(summary(corner, bench, rows))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
