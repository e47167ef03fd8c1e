import time
from dataclasses import dataclass, field
from pathlib import Path

from ..paths import BUILD
from .arcs import NEGATIVE, POSITIVE, arcs, pin_states
from .deck import arc_deck, leakage_deck, node
from .measure import field as measured
from .passive import held_states, passive_capacitance, passive_deck
from .pool import Progress, RunError, run_decks, workers
from . import sequential

# Pin capacitance is reported at the grid point nearest this one, the kit's second slew and
# smallest load; its range covers the whole grid.
CAPACITANCE_SLEW_NS = 0.0966
CAPACITANCE_LOAD_PF = 0.001

# An output is settled within this share of the supply of its rail at the end of a window.
# A point that has not settled runs again with windows twice, four and eight times as long.
SETTLED = 0.02
SETTLE_RETRIES = 3


@dataclass
class Tables:
    """One output edge of an arc, on the grid: delay and slew in ns, internal energy in pJ."""

    delay: list
    slew: list
    energy: list


@dataclass
class ArcResult:
    arc: object
    rise: Tables  # the output rises
    fall: Tables


@dataclass
class CellResult:
    cell: object
    corner: object
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)  # pin: {rise, fall, rise_range, fall_range} in pF
    leakage: list = field(default_factory=list)  # (state as {pin: level}, pW)
    slews: tuple = ()
    loads: tuple = ()
    sequential: object = None  # SequentialResult of a registered cell


@dataclass
class Part:
    """One library's share of a pool run: its corners, its cells (all when None) and its grid."""

    library: object
    corners: list
    slews: tuple
    loads: tuple
    cells: list = None
    arcs_only: bool = False  # registers: their delay and slew tables alone, no constraint or energy


@dataclass
class Pool:
    """One pool run: its time, the time its workers spent in ngspice, and its workers."""

    seconds: float = 0.0
    ngspice_seconds: float = 0.0  # wall time of the decks, summed
    ngspice_cpu: float = 0.0  # CPU time of the decks, summed
    jobs: int = 1
    points: int = 0

    def merge(self, other):
        self.seconds += other.seconds
        self.ngspice_seconds += other.ngspice_seconds
        self.ngspice_cpu += other.ngspice_cpu
        self.points += other.points

    @property
    def busy(self):
        """The share of the workers' time spent in ngspice."""
        return self.ngspice_seconds / (self.seconds * self.jobs) if self.seconds else 0.0


@dataclass
class Run:
    results: dict  # corner name: [CellResult]
    decks: dict  # corner name: number of decks
    transient_points: dict
    operating_points: dict
    pool: Pool = field(default_factory=Pool)
    cells: dict = field(default_factory=dict)  # cell name: [transient points, CPU seconds], both corners


def characterise(library, corners, kit, slews, loads, build=BUILD, jobs=None, cells=None, write=None):
    """Every cell of the library at the given corners, from fresh ngspice runs on one pool."""
    (run,) = characterise_parts([Part(library, corners, tuple(slews), tuple(loads), cells)], kit, build, jobs,
                                write)
    return run


def characterise_parts(parts, kit, build=BUILD, jobs=None, write=None):
    """Every cell of every part at its corners, all decks on one pool, longest first.

    A deck drives one pin in one state of the other inputs, sweeps the grid and measures every
    output that the pin switches there; each arc takes its tables from the deck of its state.
    Returns a Run for each part, each holding the shared Pool. write, when given, takes
    progress lines.
    """
    jobs = jobs or workers()
    folder = Path(build) / "characterise"
    plans = []
    registered = []  # (part, corner, cell, GridPlan) of each cell with a register
    swept = {}
    leakages = {}
    passives = {}
    owner = {}  # deck stem: the Counts of its part
    owners = {}  # (cell, corner) name: the Counts of a register's part
    counts = []
    pool = Pool(jobs=jobs)

    def runner(decks):
        """Runs register decks outside the main sweep, counting them as the sweep's own."""
        begun = time.monotonic()
        values, times = run_decks(decks, folder, kit, jobs)
        for deck in decks:
            owners[(deck.cell.name, deck.corner.name)].add(deck, times.cpu[deck.stem])
        pool.seconds += time.monotonic() - begun
        pool.ngspice_seconds += sum(times.wall.values())
        pool.ngspice_cpu += sum(times.cpu.values())
        pool.points += sum(len(deck.points) for deck in decks)
        return values, times

    book = sequential.StateBook(kit, runner)
    for part in parts:
        chosen = [cell for cell in part.library.cells if part.cells is None or cell.name in part.cells]
        counted = Counts(part.corners)
        counts.append(counted)
        for corner in part.corners:
            for cell in chosen:
                if cell.passive and not part.arcs_only:
                    slew = part.slews[_nearest(part.slews, CAPACITANCE_SLEW_NS)]
                    deck = passives[(corner.name, cell.name)] = passive_deck(
                        cell, corner, kit, slew, held_states(cell, corner.vdd))
                    owner[deck.stem] = counted
                if cell.register:
                    plan = sequential.grid_plan(cell, corner, kit, part.slews, part.loads, part.arcs_only, book)
                    registered.append((part, corner, cell, plan))
                    owners[(cell.name, corner.name)] = counted
                    continue
                cell_arcs = arcs(cell.name, cell.functions, cell.inputs)
                of_state = pin_states(cell.name, cell.functions, cell.inputs)
                plans.append((part, corner, cell, cell_arcs, of_state))
                for state in dict.fromkeys(of_state[arc.state] for arc in cell_arcs):
                    deck = arc_deck(cell, state, corner, kit, part.slews, part.loads)
                    swept[(corner.name, state)] = deck
                    owner[deck.stem] = counted
                deck = leakages[(corner.name, cell.name)] = leakage_deck(cell, corner, kit)
                owner[deck.stem] = counted
    label = ", ".join(dict.fromkeys(part.library.name for part in parts))
    progress = (lambda every: Progress(f"characterise {label}: decks", every, write)) if write else None
    book.settle([need for *_, plan in registered for need in plan.needs])
    registers = [deck for *_, plan in registered for deck in plan.finish()]
    for deck in registers:
        owner[deck.stem] = owners[(deck.cell.name, deck.corner.name)]
    values, swept_pool = _run(list(swept.values()) + registers + list(passives.values()) + list(leakages.values()),
                              folder, kit, jobs, owner, progress)
    pool.merge(swept_pool)
    searched = _constraints(registered, kit, book, runner, pool, write)

    runs = {id(part): Run({corner.name: [] for corner in part.corners}, counted.decks, counted.transient,
                          counted.operating, pool, counted.cells) for part, counted in zip(parts, counts)}
    for part, corner, cell, cell_arcs, of_state in plans:
        slews, loads = part.slews, part.loads
        result = CellResult(cell, corner, slews=slews, loads=loads)
        edges = {}
        for arc in cell_arcs:
            deck = swept[(corner.name, of_state[arc.state])]
            if deck.stem not in edges:
                edges[deck.stem] = _edges(deck, values[deck.stem], corner.vdd, slews, loads)
            figures = edges[deck.stem]["outputs"][arc.output]
            result.arcs.append(ArcResult(arc, Tables(**figures["rise"]), Tables(**figures["fall"])))
        result.capacitance = _capacitance(cell, [swept[key] for key in swept if key[0] == corner.name
                                                 and key[1].cell == cell.name], edges, slews, loads)
        result.capacitance.update(_passive(passives, values, corner, cell))
        leakage = values[leakages[(corner.name, cell.name)].stem]
        for number in sorted(leakage):
            levels = {pin: (number >> (len(cell.inputs) - 1 - position)) & 1
                      for position, pin in enumerate(cell.inputs)}
            result.leakage.append((levels, leakage[number]["power"] * 1e12))
        runs[id(part)].results[corner.name].append(result)
    for part, corner, cell, plan in registered:
        result = CellResult(cell, corner, slews=part.slews, loads=part.loads)
        at = (_nearest(part.slews, CAPACITANCE_SLEW_NS), _nearest(part.loads, CAPACITANCE_LOAD_PF))
        figures = sequential.read_grid(plan, values, part.slews, part.loads, at, part.arcs_only)
        figures.constraint_slews = sequential.constraint_slews(part.slews)
        if not part.arcs_only:
            sequential.take_constraints(figures, searched[(cell.name, corner.name)])
        result.sequential = figures
        result.capacitance = {**figures.capacitance, **_passive(passives, values, corner, cell)}
        result.leakage = figures.leakage
        runs[id(part)].results[corner.name].append(result)
    return [runs[id(part)] for part in parts]


def _passive(passives, values, corner, cell):
    deck = passives.get((corner.name, cell.name))
    return passive_capacitance(deck, values[deck.stem]) if deck else {}


def _nearest(values, value):
    return min(range(len(values)), key=lambda index: abs(values[index] - value))


def _constraints(registered, kit, book, runner, pool, write=None):
    """Every constraint search of the registered cells, a round at a time on the pool through
    runner; the searches of each cell and corner, by (cell, corner) name."""
    found = {}
    for part, corner, cell, _ in registered:
        if part.arcs_only:
            continue
        slews = sequential.constraint_slews(part.slews)
        found[(cell.name, corner.name)] = (sequential.searches_of(cell, corner, slews)
                                           + sequential.period_searches(cell, corner, sequential.period_slew(part.slews)))
    every = [search for searches in found.values() for search in searches]
    if not every:
        return found
    start = time.monotonic()

    def progress(record, done, total):
        if write and record.rounds % 10 == 0:
            write(f"characterise constraints: round {record.rounds}, {record.probes} probes, {done} of {total} "
                  f"searches done, {time.monotonic() - start:.0f} s")

    pool.searches = sequential.run_searches(every, kit, runner, progress, book)
    return found


class Counts:
    """Decks and points run at each corner, retries included."""

    def __init__(self, corners):
        self.decks = {corner.name: 0 for corner in corners}
        self.transient = {corner.name: 0 for corner in corners}
        self.operating = {corner.name: 0 for corner in corners}
        self.cells = {}  # cell name: [transient points, CPU seconds]

    def add(self, deck, cpu):
        self.decks[deck.corner.name] += 1
        transient = deck.kind != "leakage"
        kind = self.transient if transient else self.operating
        kind[deck.corner.name] += len(deck.points)
        cell = self.cells.setdefault(deck.cell.name, [0, 0.0])
        cell[0] += len(deck.points) if transient else 0
        cell[1] += cpu


def _run(decks, folder, kit, jobs, owner, progress=None):
    """Runs decks on the pool; points whose output had not settled, or whose measures failed,
    run again with longer windows. owner gives the Counts that each deck's stem adds to."""
    pool = Pool(jobs=jobs)
    if not decks:
        return {}, pool
    start = time.monotonic()
    values, times = run_decks(decks, folder, kit, jobs, progress(decks) if progress else None)
    retried = []
    for deck in decks:
        owner[deck.stem].add(deck, times.cpu[deck.stem])
    for attempt in range(1, SETTLE_RETRIES + 1):
        again = []
        for deck in decks:
            if deck.kind == "arc":
                late = unsettled(deck, values[deck.stem])
                if late:
                    again.append((deck, arc_deck(deck.cell, deck.state, deck.corner, kit, deck.slews, deck.loads,
                                                 late, 2 ** attempt)))
            elif getattr(deck, "late", None):
                late = deck.late(deck, values[deck.stem])
                if late:
                    again.append((deck, deck.retry(deck, late, 2 ** attempt)))
        if not again:
            break
        retried += [retry for _, retry in again]
        more, more_times = run_decks([retry for _, retry in again], folder, kit, jobs)
        for deck, retry in again:
            values[deck.stem].update(more[retry.stem])
            counted = owner[deck.stem]
            counted.add(retry, more_times.cpu[retry.stem])
            counted.decks[retry.corner.name] -= 1  # a retry is no deck of its own
        times.update(more_times)
    pool.seconds = time.monotonic() - start
    pool.ngspice_seconds = sum(times.wall.values())
    pool.ngspice_cpu = sum(times.cpu.values())
    pool.points = sum(len(deck.points) for deck in decks) + sum(len(retry.points) for retry in retried)
    return values, pool


def _rails(deck, sense):
    """The rail that an output settles to after the input's rise (r) and fall (f)."""
    positive = sense == POSITIVE
    high = deck.corner.vdd
    return {"r": high if positive else 0.0, "f": 0.0 if positive else high}


def unsettled(deck, points):
    """The points of an arc deck whose measures failed or where an output is not within SETTLED
    of its rail at a window's end."""
    limit = SETTLED * deck.corner.vdd
    rails = [(measured("settled", tag, node(output)), rail) for output, sense in deck.state.outputs
             for tag, rail in _rails(deck, sense).items()]
    return [point for point, value in sorted(points.items())
            if "failed" in value or any(abs(value[name] - rail) > limit for name, rail in rails)]


def _edges(deck, points, vdd, slews, loads):
    """Per output and output edge, tables of delay, slew and internal energy; per input edge,
    charge over swing."""
    for output, sense in deck.state.outputs:
        if sense not in (POSITIVE, NEGATIVE):
            raise RunError(f"{deck.name}: unknown sense {sense} of {output}")
    shape = [[None] * len(loads) for _ in slews]
    out = {output: {way: {name: [row[:] for row in shape] for name in ("delay", "slew", "energy")}
                    for way in ("rise", "fall")} for output, _ in deck.state.outputs}
    charge = {way: [row[:] for row in shape] for way in ("rise", "fall")}

    for (i, j), point in points.items():
        load = loads[j] * 1e-12
        if "failed" in point:
            raise RunError(f"{deck.name}: slew {slews[i]:g} ns, load {loads[j]:g} pF: measure "
                           f"{', '.join(point['failed'])} failed, with windows up to {2 ** SETTLE_RETRIES} "
                           "times the first")
        for tag, input_way in (("r", "rise"), ("f", "fall")):
            where = f"{deck.name}: slew {slews[i]:g} ns, load {loads[j]:g} pF, input {input_way}"
            rising = 0
            for output, sense in deck.state.outputs:
                net = node(output)
                output_rises = (input_way == "rise") == (sense == POSITIVE)
                way = "rise" if output_rises else "fall"
                rail = vdd if output_rises else 0.0
                settled = point[measured("settled", tag, net)]
                if abs(settled - rail) > SETTLED * vdd:
                    raise RunError(f"{where}: {output} at {settled:.4g} V at the window's end, not settled to "
                                   f"{rail:g} V, with windows up to {2 ** SETTLE_RETRIES} times the first")
                slew = point[measured("slew", tag, net)]
                if slew <= 0:
                    raise RunError(f"{where}: slew of {output} is {slew:.4g} s")
                out[output][way]["delay"][i][j] = point[measured("delay", tag, net)] * 1e9
                out[output][way]["slew"][i][j] = slew * 1e9
                rising += output_rises

            # an event that switches several outputs is shared among them, so that a power tool
            # summing the outputs' entries counts it once
            leakage = 0.5 * (point[f"leakstart_{tag}"] + point[f"leakend_{tag}"]) * point[f"window_{tag}"]
            energy = point[f"energy_{tag}"] - leakage - rising * load * vdd * vdd
            for output, sense in deck.state.outputs:
                way = "rise" if (input_way == "rise") == (sense == POSITIVE) else "fall"
                out[output][way]["energy"][i][j] = energy / deck.state.switching * 1e12

            sign = -1.0 if input_way == "rise" else 1.0
            capacitance = sign * point[f"charge_{tag}"] / vdd
            if capacitance <= 0:
                raise RunError(f"{where}: input charge of the wrong sign ({point[f'charge_{tag}']:.4g} C)")
            charge[input_way][i][j] = capacitance * 1e12
    return {"outputs": out, "charge": charge}


def _capacitance(cell, decks, edges, slews, loads):
    """Each input's charge over swing from its swept decks: the worst state at the reporting
    point, and the range over the whole grid."""
    i = min(range(len(slews)), key=lambda index: abs(slews[index] - CAPACITANCE_SLEW_NS))
    j = min(range(len(loads)), key=lambda index: abs(loads[index] - CAPACITANCE_LOAD_PF))
    found = {}
    for deck in decks:
        data = edges[deck.stem]
        entry = found.setdefault(deck.state.pin, {"rise": [], "fall": [], "rise_all": [], "fall_all": []})
        for way in ("rise", "fall"):
            entry[way].append(data["charge"][way][i][j])
            entry[f"{way}_all"] += [value for row in data["charge"][way] for value in row]
    capacitance = {}
    for pin in cell.inputs:
        if pin not in found:
            raise RunError(f"{cell.name}: input {pin} switches no output, so its capacitance is unmeasured")
        entry = found[pin]
        capacitance[pin] = {
            "rise": max(entry["rise"]), "fall": max(entry["fall"]),
            "rise_range": (min(entry["rise_all"]), max(entry["rise_all"])),
            "fall_range": (min(entry["fall_all"]), max(entry["fall_all"])),
        }
    return capacitance
