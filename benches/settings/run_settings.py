import argparse
import hashlib
import json
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from bit_loom.characterise.arcs import POSITIVE, pin_states
from bit_loom.characterise.deck import SETTINGS, Settings, arc_deck
from bit_loom.characterise.grid import load_grid
from bit_loom.characterise.library import load_library
from bit_loom.characterise.pool import RunError, run_decks, workers
from bit_loom.characterise.run import SETTLE_RETRIES, _edges, unsettled
from bit_loom.errors import BitLoomError
from bit_loom.paths import BUILD, kit_root, shown

LIBRARY = Path("signoff/bitloom.toml")
OTHER = {"rise": "fall", "fall": "rise"}
FOLDER = BUILD / "settings"
STUDY_GRID = Path(__file__).resolve().parents[1] / "grids" / "today_9x11.toml"

# Every delay of every deck must lie within this share of the reference, in per cent
BAR_PERCENT = 1.0

# The pin states studied: cell, switching pin and the other inputs held
STATES = (
    ("bl_inv_1", "A", ()),
    ("bl_ha_1", "A", (("B", 1),)),
    ("bl_fa_1", "CI", (("A", 0), ("B", 1))),
)

# SETTINGS
IN_USE = "in_use"
REFERENCE = "reference"
GEAR = ".option method=gear reltol=1e-4 chgtol=1e-16"
TRAP = ".option method=trap reltol=1e-4 chgtol=1e-16"
CATALOGUE = {
    REFERENCE: Settings(".option method=gear reltol=1e-6 chgtol=1e-16", 2000),
    IN_USE: SETTINGS,
    "trtol1": Settings(f"{GEAR} trtol=1", 50),
    "trtol3": Settings(f"{GEAR} trtol=3", 50),
    "trtol10": Settings(f"{GEAR} trtol=10", 50),
    "trtol20": Settings(f"{GEAR} trtol=20", 50),
    # ngspice-45 only ever raises the order from 1 to 2 (DCtran), so these run exactly as the
    # setting in use
    "maxord3": Settings(f"{GEAR} maxord=3", 50),
    "maxord4": Settings(f"{GEAR} maxord=4", 50),
    "maxord6": Settings(f"{GEAR} maxord=6", 50),
    "trap": Settings(TRAP, 50),
    "trap_trtol3": Settings(f"{TRAP} trtol=3", 50),
    # the edge of the bar
    "trtol8": Settings(f"{GEAR} trtol=8", 50),
    "step25": Settings(GEAR, 25),
    "trtol3_step25": Settings(f"{GEAR} trtol=3", 25),
    "trtol5_step25": Settings(f"{GEAR} trtol=5", 25),
    "step10": Settings(GEAR, 10),
    "trtol8_step25": Settings(f"{GEAR} trtol=8", 25),
    # a check of the reference itself, five times finer in step and ten in reltol
    "converged": Settings(".option method=gear reltol=1e-7 chgtol=1e-16", 10000),
}
STUDY = [name for name in CATALOGUE if name != "converged"]

# WORK COUNTS
# ngspice keeps its counts over every analysis of a circuit, so the counts printed after a
# deck's last transient hold the work of all its points.
COUNTS = {"iterations": "traniter", "points": "tranpoints", "accepted": "accept", "rejected": "rejected"}
COUNT_LINE = re.compile(r"^\s*(Transient iterations|Transient timepoints|Accepted timepoints|Rejected timepoints)"
                        r"\s*=\s*(\S+)\s*$", re.MULTILINE)
COUNT_NAMES = {"Transient iterations": "iterations", "Transient timepoints": "points",
               "Accepted timepoints": "accepted", "Rejected timepoints": "rejected"}


class StudyError(BitLoomError):
    pass


@dataclass
class Outcome:
    """One setting's run: its figures by point, its work by deck and what went wrong."""

    name: str
    options: str
    steps: int
    digest: str = ""
    figures: dict = field(default_factory=dict)  # point: {delay, slew, energy, capacitance}
    work: dict = field(default_factory=dict)  # deck stem: {iterations, points, accepted, rejected}
    cpu: dict = field(default_factory=dict)  # deck stem: CPU seconds
    wall: float = 0.0
    retried: dict = field(default_factory=dict)  # deck stem: points run again, at each longer window
    failed: str = ""


# COMPARISON
def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where} is {value!r}, not a number")
    return float(value)


def compare(reference, measured):
    """The worst departure from the reference of each figure over every point, as
    {measure: (value, point)}: delay and slew in per cent, slew in ps, energy in fJ and input
    capacitance in per cent. A point missing on either side, or a figure that is not a number,
    raises StudyError."""
    if not reference:
        raise StudyError("the reference holds no points")
    missing = [point for point in reference if point not in measured]
    if missing:
        raise StudyError(f"{missing[0]}: no figures")
    extra = [point for point in measured if point not in reference]
    if extra:
        raise StudyError(f"{extra[0]}: not a point of the reference")

    worst = {name: (-1.0, None) for name in ("delay_percent", "delay_ps", "slew_percent", "slew_ps", "energy_fj",
                                              "capacitance_percent")}
    for point, base in reference.items():
        values = measured[point]
        if not isinstance(base, dict) or not isinstance(values, dict):
            raise StudyError(f"{point}: figures are garbled")
        pairs = {}
        for name in ("delay", "slew", "energy", "capacitance"):
            pairs[name] = (number(base.get(name), f"{point}: reference {name}"),
                           number(values.get(name), f"{point}: {name}"))
        for name in ("delay", "slew", "capacitance"):
            if pairs[name][0] == 0 or (name != "delay" and pairs[name][0] < 0):
                raise StudyError(f"{point}: reference {name} is {pairs[name][0]!r}")

        errors = {
            "delay_percent": percent(*pairs["delay"]),
            "delay_ps": 1e3 * abs(pairs["delay"][1] - pairs["delay"][0]),
            "slew_percent": percent(*pairs["slew"]),
            "slew_ps": 1e3 * abs(pairs["slew"][1] - pairs["slew"][0]),
            "energy_fj": 1e3 * abs(pairs["energy"][1] - pairs["energy"][0]),
            "capacitance_percent": percent(*pairs["capacitance"]),
        }
        for name, error in errors.items():
            if error > worst[name][0]:
                worst[name] = (error, point)
    return worst


def percent(base, value):
    return 100.0 * abs(value - base) / abs(base)


def holds(worst, bar=BAR_PERCENT):
    """Whether the worst delay lies within the bar of the reference."""
    value, point = worst["delay_percent"]
    if point is None:
        raise StudyError("no delay was compared")
    return number(value, "the worst delay error") <= bar


def figures(deck, points):
    """Delay and slew in ns, energy in pJ and input capacitance in pF at every point and output
    edge of an arc deck, as the characteriser takes them."""
    tables = _edges(deck, points, deck.corner.vdd, deck.slews, deck.loads)
    found = {}
    for output, ways in tables["outputs"].items():
        for way, table in ways.items():
            input_way = way if dict(deck.state.outputs)[output] == POSITIVE else OTHER[way]
            for i, slew in enumerate(deck.slews):
                for j, load in enumerate(deck.loads):
                    point = f"{deck.stem} {output} {way} {slew:g}ns {load:g}pF"
                    found[point] = {name: table[name][i][j] for name in ("delay", "slew", "energy")}
                    found[point]["capacitance"] = tables["charge"][input_way][i][j]
    return found


# WORK
def counted(deck):
    """The deck with its work counts printed after its last transient."""
    lines = deck.text.split("\n")
    if lines.count("quit") != 1:
        raise StudyError(f"{deck.name}: expected one quit line in the deck")
    at = lines.index("quit")
    lines[at:at] = [f"rusage {' '.join(COUNTS.values())}"]
    return replace(deck, text="\n".join(lines))


def work(log, where):
    """The transient work counts of a deck's log, each printed exactly once."""
    found = {}
    for match in COUNT_LINE.finditer(log):
        name = COUNT_NAMES[match.group(1)]
        if name in found:
            raise StudyError(f"{where}: {match.group(1)} printed twice")
        text = match.group(2)
        if not re.fullmatch(r"\d+", text):
            raise StudyError(f"{where}: {match.group(1)} is '{text}', not a count")
        found[name] = int(text)
    missing = [name for name in COUNTS if name not in found]
    if missing:
        raise StudyError(f"{where}: no count of {', '.join(missing)} in the log")
    if found["iterations"] <= 0 or found["points"] <= 0:
        raise StudyError(f"{where}: no transient work counted")
    return found


# RUNS
def studied_decks(library, kit, grid, settings):
    decks = []
    for cell_name, pin, held in STATES:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if len(cells) != 1:
            raise StudyError(f"{library.config}: no cell {cell_name}")
        (cell,) = cells
        states = {state for state in pin_states(cell.name, cell.functions, cell.inputs).values()
                  if state.pin == pin and state.held == held}
        if len(states) != 1:
            raise StudyError(f"{cell_name}: no pin state of {pin} with {held}")
        (state,) = states
        for corner in library.corners:
            decks.append(arc_deck(cell, state, corner, kit, grid.slews, grid.loads, settings=settings))
    return decks


def digest(decks):
    text = "\n".join(deck.text for deck in decks)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def run_setting(name, settings, library, kit, grid, folder):
    outcome = Outcome(name, settings.options, settings.steps)
    decks = studied_decks(library, kit, grid, settings)
    outcome.digest = digest(decks)
    shutil.rmtree(folder, ignore_errors=True)
    start = time.monotonic()
    try:
        values, times = run_decks([counted(deck) for deck in decks], folder, kit)
        for attempt in range(1, SETTLE_RETRIES + 1):
            again = []
            for deck in decks:
                late = unsettled(deck, values[deck.stem])
                if late:
                    outcome.retried.setdefault(deck.stem, []).append(len(late))
                    again.append((deck, arc_deck(deck.cell, deck.state, deck.corner, kit, deck.slews, deck.loads,
                                                 late, 2 ** attempt, settings)))
            if not again:
                break
            more, more_times = run_decks([counted(retry) for _, retry in again], folder, kit)
            for deck, retry in again:
                values[deck.stem].update(more[retry.stem])
            times.update(more_times)
        outcome.cpu = dict(times.cpu)
        for stem in times.cpu:
            logs = sorted(folder.glob(f"worker*/{stem}.log"))
            if len(logs) != 1:
                raise StudyError(f"{name}: {len(logs)} logs of {stem} under {shown(folder)}")
            outcome.work[stem] = work(logs[0].read_text(), shown(logs[0]))
        for deck in decks:
            outcome.figures.update(figures(deck, values[deck.stem]))
    except (RunError, StudyError) as error:
        outcome.failed = str(error)
    outcome.wall = time.monotonic() - start
    return outcome


def saved(path):
    """A setting's saved run, or None when the record cannot be read."""
    try:
        return Outcome(**json.loads(path.read_text()))
    except (ValueError, TypeError):
        return None


# REPORT
def total(outcome, name):
    return sum(counts[name] for counts in outcome.work.values())


def row(outcome, reference, in_use):
    label = f"| {outcome.name} | `{outcome.options.removeprefix('.option ')}`, step 1/{outcome.steps} |"
    if outcome.failed:
        return f"{label} failed: {outcome.failed} |" + " |" * 9
    cpu = sum(outcome.cpu.values())
    ratios = [f"{total(outcome, 'iterations') / total(in_use, 'iterations'):.2f}",
              f"{total(outcome, 'points') / total(in_use, 'points'):.2f}",
              f"{cpu:.0f} ({cpu / sum(in_use.cpu.values()):.2f})"]
    if outcome is reference:
        return f"{label} {' | '.join(ratios)} | reference |" + " |" * 5 + f" {retries(outcome)} |"
    worst = compare(reference.figures, outcome.figures)
    verdict = "holds" if holds(worst) else "fails"
    errors = [f"{worst['delay_percent'][0]:.2f} ({verdict})"]
    errors += [f"{worst[name][0]:.2f}" for name in ("delay_ps", "slew_percent", "slew_ps", "energy_fj",
                                                   "capacitance_percent")]
    return f"{label} {' | '.join(ratios)} | {' | '.join(errors)} | {retries(outcome)} |"


def retries(outcome):
    if not outcome.retried:
        return "none"
    return ", ".join(f"{stem} {' then '.join(map(str, counts))}" for stem, counts in sorted(outcome.retried.items()))


def deck_ratios(outcome, in_use):
    found = []
    for stem in sorted(in_use.work):
        if stem in outcome.work:
            found.append(outcome.work[stem]["iterations"] / in_use.work[stem]["iterations"])
    return f"{min(found):.2f} to {max(found):.2f}" if found else "-"


def worst_points(outcome, reference):
    worst = compare(reference.figures, outcome.figures)
    return [f"  {name}: {value:.3f} at {point}" for name, (value, point) in worst.items()]


def report(outcomes, write=print):
    reference, in_use = outcomes[REFERENCE], outcomes[IN_USE]
    for needed in (reference, in_use):
        if needed.failed:
            raise StudyError(f"{needed.name} failed, so nothing can be compared: {needed.failed}")
    write("| setting | options | iterations | time points | CPU s | delay % | delay ps | slew % | slew ps | "
          "energy fJ | input capacitance % | points run again |")
    write("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for outcome in outcomes.values():
        write(row(outcome, reference, in_use))
    write("")
    write("Work and the worst points. Ratios are against the setting in use, deck by deck.")
    for outcome in outcomes.values():
        if outcome.failed:
            continue
        write(f"{outcome.name}: {total(outcome, 'iterations')} iterations, {total(outcome, 'points')} time points "
              f"({total(outcome, 'rejected')} rejected), {sum(outcome.cpu.values()):.1f} s CPU, "
              f"{outcome.wall:.0f} s wall, iterations {deck_ratios(outcome, in_use)}")
        if outcome is not reference:
            for line in worst_points(outcome, reference):
                write(line)
    passing = [outcome for outcome in outcomes.values() if outcome is not reference and not outcome.failed
               and holds(compare(reference.figures, outcome.figures))]
    best = min(passing, key=lambda outcome: total(outcome, "iterations"), default=None)
    write("")
    if best is None:
        write("no setting holds the bar")
    elif best is in_use:
        write("no setting that holds the bar takes fewer iterations than the setting in use")
    else:
        write(f"fewest iterations within the bar: {best.name}, "
              f"{total(best, 'iterations') / total(in_use, 'iterations'):.2f} of the setting in use")


def main():
    parser = argparse.ArgumentParser(description="Run the characteriser's decks with each simulator setting and "
                                                 "compare every figure with a converged reference.")
    parser.add_argument("settings", nargs="*", default=STUDY, help=f"from {', '.join(CATALOGUE)}")
    parser.add_argument("--build", type=Path, default=BUILD,
                        help="the build folder whose extracted/ holds the netlists")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="where the runs go")
    parser.add_argument("--grid", type=Path, default=STUDY_GRID,
                        help="index points of the decks (the study ran on the 9 by 11 grid of a7c805f)")
    parser.add_argument("--reuse", action="store_true",
                        help="take a setting's saved run when its decks are unchanged")
    args = parser.parse_args()
    unknown = [name for name in args.settings if name not in CATALOGUE]
    if unknown:
        parser.error(f"unknown setting {', '.join(unknown)}")
    names = list(dict.fromkeys([REFERENCE, IN_USE, *args.settings]))

    start = time.monotonic()
    try:
        kit = kit_root()
        library = load_library(LIBRARY, kit, build=args.build)
        grid = load_grid(args.grid)
        outcomes = {}
        for name in names:
            folder = args.folder / name
            record = folder / "outcome.json"
            settings = CATALOGUE[name]
            if args.reuse and record.is_file():
                outcome = saved(record)
                if outcome and outcome.digest == digest(studied_decks(library, kit, grid, settings)) \
                        and not outcome.failed:
                    print(f"{name}: saved run of {shown(record)}", file=sys.stderr)
                    outcomes[name] = outcome
                    continue
            outcome = run_setting(name, settings, library, kit, grid, folder)
            record.parent.mkdir(parents=True, exist_ok=True)
            record.write_text(json.dumps(outcome.__dict__, indent=1))
            print(f"{name}: {outcome.wall:.0f} s wall, {sum(outcome.cpu.values()):.0f} s CPU"
                  + (f", failed: {outcome.failed}" if outcome.failed else ""), file=sys.stderr)
            outcomes[name] = outcome
        report(outcomes)
    except (BitLoomError, OSError) as error:
        print(f"run_settings: {error}", file=sys.stderr)
        return 1
    cpu = sum(sum(outcome.cpu.values()) for outcome in outcomes.values())
    print(f"\n{len(outcomes)} settings on {workers()} workers in {time.monotonic() - start:.0f} s wall, "
          f"{cpu:.0f} s of ngspice CPU in the runs reported")
    failed = [outcome.name for outcome in outcomes.values() if outcome.failed]
    if failed:
        print(f"run_settings: {', '.join(failed)} failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
