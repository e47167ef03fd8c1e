import time
from dataclasses import dataclass, field
from pathlib import Path

from ..paths import BUILD
from .arcs import NEGATIVE, POSITIVE, ArcError, arcs, slowest
from .deck import arc_deck, leakage_deck
from .grid import LOADS_PF, SLEWS_NS
from .pool import RunError, run_decks

# Pin capacitance is reported at the grid point nearest this one; its range covers the whole grid.
CAPACITANCE_SLEW_NS = 0.0966
CAPACITANCE_LOAD_PF = 0.001

# The swept states must come within this share of the slowest state's delay at every
# screening point. What holds at the table's corners and centre is taken to hold between.
SCREEN_MARGIN = 0.02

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
    states: list  # the side state that each entry was taken from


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
    slews: tuple = SLEWS_NS
    loads: tuple = LOADS_PF


@dataclass
class Run:
    results: dict  # corner name: [CellResult]
    decks: dict  # corner name: number of decks
    transient_points: dict
    operating_points: dict
    seconds: float
    ngspice_seconds: float  # summed over the decks

    @property
    def points(self):
        return sum(self.transient_points.values()) + sum(self.operating_points.values())


def screening_points(slews, loads):
    """The four corners of a table and its centre."""
    last_slew, last_load = len(slews) - 1, len(loads) - 1
    points = [(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), (last_slew // 2, last_load // 2)]
    return list(dict.fromkeys(points))


def screen(delays, margin=SCREEN_MARGIN):
    """The fewest states that come within margin of the slowest at every screening point and
    output edge, picked greedily (the state covering the most points first, ties in input order).

    delays maps a state's name to {(point, output edge): delay}. Returns names in input order.
    """
    if not delays:
        raise ArcError("no side state to screen")
    names = list(delays)
    keys = set(delays[names[0]])
    if any(set(table) != keys for table in delays.values()):
        raise ArcError("screened states were not run at the same points")
    slowest_delay = {key: max(table[key] for table in delays.values()) for key in keys}

    def covered(name, open_keys):
        return {key for key in open_keys if delays[name][key] >= slowest_delay[key] * (1 - margin)}

    kept, open_keys = set(), set(keys)
    while open_keys:
        best = max(names, key=lambda name: (len(covered(name, open_keys)), -names.index(name)))
        kept.add(best)
        open_keys -= covered(best, open_keys)
    return [name for name in names if name in kept]


def characterise(library, corners, kit, build=BUILD, jobs=None, slews=SLEWS_NS, loads=LOADS_PF, cells=None):
    """Every cell of the library at the given corners, from fresh ngspice runs on one pool.

    An arc with one side state is swept over the whole grid at once. An arc with several is
    first run at the screening points in every state, and then swept in the states that
    screen() keeps.
    """
    start = time.monotonic()
    chosen = [cell for cell in library.cells if cells is None or cell.name in cells]
    folder = Path(build) / "characterise" / library.name
    plans = []
    first, screens = [], []
    for corner in corners:
        for cell in chosen:
            cell_arcs = arcs(cell.name, cell.functions, cell.inputs)
            plans.append((corner, cell, cell_arcs))
            for arc in cell_arcs:
                if len(arc.states) == 1:
                    first.append(arc_deck(cell, arc.states[0], corner, kit, slews, loads))
                else:
                    points = screening_points(slews, loads)
                    screens += [arc_deck(cell, state, corner, kit, slews, loads, points, purpose="screening")
                                for state in arc.states]
            first.append(leakage_deck(cell, corner, kit))
    counted = Counts(corners)
    values, seconds = _run(first + screens, folder, kit, jobs, slews, loads, counted)

    # full sweeps of the states that can be the slowest
    swept = {(deck.corner.name, deck.state.name): deck for deck in first if deck.kind == "arc"}
    screened = {(deck.corner.name, deck.state.name): deck for deck in screens}
    second = []
    for corner, cell, cell_arcs in plans:
        for arc in cell_arcs:
            if len(arc.states) == 1:
                continue
            delays = {}
            for state in arc.states:
                deck = screened[(corner.name, state.name)]
                figures = _edges(deck, values[deck.stem], corner.vdd, slews, loads)["output"]
                delays[state.name] = {((i, j), way): figures[way]["delay"][i][j]
                                      for i, j in deck.points for way in ("rise", "fall")}
            kept = screen(delays)
            second += [arc_deck(cell, state, corner, kit, slews, loads) for state in arc.states
                       if state.name in kept]
    more, more_seconds = _run(second, folder, kit, jobs, slews, loads, counted)
    values.update(more)
    seconds.update(more_seconds)
    swept.update({(deck.corner.name, deck.state.name): deck for deck in second})
    leakages = {(deck.corner.name, deck.cell.name): deck for deck in first if deck.kind == "leakage"}

    results = {corner.name: [] for corner in corners}
    for corner, cell, cell_arcs in plans:
        result = CellResult(cell, corner, slews=tuple(slews), loads=tuple(loads))
        edges = {}
        for arc in cell_arcs:
            per_state = {}
            for state in arc.states:
                deck = swept.get((corner.name, state.name))
                if deck is not None:
                    per_state[state.name] = _edges(deck, values[deck.stem], corner.vdd, slews, loads)
                    edges[state] = per_state[state.name]
            result.arcs.append(ArcResult(arc, _worst(per_state, "rise"), _worst(per_state, "fall")))
        result.capacitance = _capacitance(cell, edges, slews, loads)
        leakage = values[leakages[(corner.name, cell.name)].stem]
        for number in sorted(leakage):
            levels = {pin: (number >> (len(cell.inputs) - 1 - position)) & 1
                      for position, pin in enumerate(cell.inputs)}
            result.leakage.append((levels, leakage[number]["power"] * 1e12))
        results[corner.name].append(result)

    return Run(results, counted.decks, counted.transient, counted.operating, time.monotonic() - start,
               sum(seconds.values()))


class Counts:
    """Decks and points run at each corner, retries and screening included."""

    def __init__(self, corners):
        self.decks = {corner.name: 0 for corner in corners}
        self.transient = {corner.name: 0 for corner in corners}
        self.operating = {corner.name: 0 for corner in corners}

    def add(self, deck):
        self.decks[deck.corner.name] += 1
        kind = self.transient if deck.kind == "arc" else self.operating
        kind[deck.corner.name] += len(deck.points)


def _run(decks, folder, kit, jobs, slews, loads, counted):
    """Runs decks on the pool; points whose output had not settled, or whose measures failed,
    run again with longer windows."""
    if not decks:
        return {}, {}
    values, seconds = run_decks(decks, folder, kit, jobs)
    for deck in decks:
        counted.add(deck)
    for attempt in range(1, SETTLE_RETRIES + 1):
        again = []
        for deck in decks:
            if deck.kind == "arc":
                late = unsettled(deck, values[deck.stem])
                if late:
                    again.append((deck, arc_deck(deck.cell, deck.state, deck.corner, kit, slews, loads,
                                                 late, 2 ** attempt, deck.purpose)))
        if not again:
            break
        more, more_seconds = run_decks([retry for _, retry in again], folder, kit, jobs)
        for deck, retry in again:
            values[deck.stem].update(more[retry.stem])
            counted.add(retry)
            counted.decks[retry.corner.name] -= 1  # a retry is no deck of its own
        seconds.update(more_seconds)
    return values, seconds


def _rails(deck):
    """The rail that the output settles to after the input's rise (r) and fall (f)."""
    positive = deck.state.sense == POSITIVE
    high = deck.corner.vdd
    return {"r": high if positive else 0.0, "f": 0.0 if positive else high}


def unsettled(deck, points):
    """The points of an arc deck whose measures failed or whose output is not within SETTLED of
    its rail at a window's end."""
    rails = _rails(deck)
    return [point for point, value in sorted(points.items())
            if "failed" in value or any(abs(value[f"settled_{tag}"] - rail) > SETTLED * deck.corner.vdd
                                        for tag, rail in rails.items())]


def _edges(deck, points, vdd, slews, loads):
    """Per output edge, tables of delay, slew and internal energy; per input edge, charge over swing."""
    positive = deck.state.sense == POSITIVE
    if deck.state.sense not in (POSITIVE, NEGATIVE):
        raise RunError(f"{deck.name}: unknown sense {deck.state.sense}")
    shape = [[None] * len(loads) for _ in slews]
    out = {way: {name: [row[:] for row in shape] for name in ("delay", "slew", "energy")}
           for way in ("rise", "fall")}
    charge = {way: [row[:] for row in shape] for way in ("rise", "fall")}

    for (i, j), point in points.items():
        load = loads[j] * 1e-12
        if "failed" in point:
            raise RunError(f"{deck.name}: slew {slews[i]:g} ns, load {loads[j]:g} pF: measure "
                           f"{', '.join(point['failed'])} failed, with windows up to {2 ** SETTLE_RETRIES} "
                           "times the first")
        for tag, input_way in (("r", "rise"), ("f", "fall")):
            output_rises = (input_way == "rise") == positive
            way = "rise" if output_rises else "fall"
            where = f"{deck.name}: slew {slews[i]:g} ns, load {loads[j]:g} pF, input {input_way}"
            rail = vdd if output_rises else 0.0
            if abs(point[f"settled_{tag}"] - rail) > SETTLED * vdd:
                raise RunError(f"{where}: output at {point[f'settled_{tag}']:.4g} V at the window's end, "
                               f"not settled to {rail:g} V, with windows up to {2 ** SETTLE_RETRIES} times "
                               "the first")
            for name in ("delay", "slew"):
                if point[f"{name}_{tag}"] <= 0 and name == "slew":
                    raise RunError(f"{where}: slew of {point[f'{name}_{tag}']:.4g} s")
                out[way][name][i][j] = point[f"{name}_{tag}"] * 1e9
            leakage = 0.5 * (point[f"leakstart_{tag}"] + point[f"leakend_{tag}"]) * point[f"window_{tag}"]
            energy = point[f"energy_{tag}"] - leakage - (load * vdd * vdd if output_rises else 0.0)
            # an event that switches several outputs is shared among them, so that a power tool
            # summing the outputs' entries counts it once
            out[way]["energy"][i][j] = energy / deck.state.switching * 1e12
            sign = -1.0 if input_way == "rise" else 1.0
            capacitance = sign * point[f"charge_{tag}"] / vdd
            if capacitance <= 0:
                raise RunError(f"{where}: input charge of the wrong sign ({point[f'charge_{tag}']:.4g} C)")
            charge[input_way][i][j] = capacitance * 1e12
    return {"output": out, "charge": charge}


def _worst(per_state, way):
    """The slowest state's delay at each point, with that state's slew and energy."""
    names = list(per_state)
    chosen = slowest({name: per_state[name]["output"][way]["delay"] for name in names})
    pick = {name: [[per_state[state]["output"][way][name][i][j] for j, state in enumerate(row)]
                   for i, row in enumerate(chosen)] for name in ("delay", "slew", "energy")}
    return Tables(pick["delay"], pick["slew"], pick["energy"], chosen)


def _capacitance(cell, edges, slews, loads):
    i = min(range(len(slews)), key=lambda index: abs(slews[index] - CAPACITANCE_SLEW_NS))
    j = min(range(len(loads)), key=lambda index: abs(loads[index] - CAPACITANCE_LOAD_PF))
    found = {}
    for state, data in edges.items():
        entry = found.setdefault(state.pin, {"rise": [], "fall": [], "rise_all": [], "fall_all": []})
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
