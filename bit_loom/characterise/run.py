import time
from dataclasses import dataclass, field
from pathlib import Path

from ..paths import BUILD
from .arcs import NEGATIVE, POSITIVE, arcs, pin_states
from .deck import arc_deck, leakage_deck, node
from .grid import LOADS_PF, SLEWS_NS
from .measure import field as measured
from .pool import Progress, RunError, Times, run_decks

# Pin capacitance is reported at the grid point nearest this one; its range covers the whole grid.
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
    slews: tuple = SLEWS_NS
    loads: tuple = LOADS_PF


@dataclass
class Run:
    results: dict  # corner name: [CellResult]
    decks: dict  # corner name: number of decks
    transient_points: dict
    operating_points: dict
    seconds: float
    ngspice_seconds: float  # wall time of the decks, summed
    ngspice_cpu: float  # CPU time of the decks, summed

    @property
    def points(self):
        return sum(self.transient_points.values()) + sum(self.operating_points.values())


def characterise(library, corners, kit, build=BUILD, jobs=None, slews=SLEWS_NS, loads=LOADS_PF, cells=None,
                 write=None):
    """Every cell of the library at the given corners, from fresh ngspice runs on one pool.

    A deck drives one pin in one state of the other inputs, sweeps the grid and measures every
    output that the pin switches there; each arc takes its tables from the deck of its state.
    write, when given, takes progress lines.
    """
    start = time.monotonic()
    chosen = [cell for cell in library.cells if cell.name in cells] if cells is not None else library.cells
    folder = Path(build) / "characterise" / library.name
    counted = Counts(corners)
    plans = []
    swept = {}
    for corner in corners:
        for cell in chosen:
            cell_arcs = arcs(cell.name, cell.functions, cell.inputs)
            of_state = pin_states(cell.name, cell.functions, cell.inputs)
            plans.append((corner, cell, cell_arcs, of_state))
            for arc in cell_arcs:
                swept.setdefault((corner.name, of_state[arc.state]),
                                 arc_deck(cell, of_state[arc.state], corner, kit, slews, loads))
    leakages = {(corner.name, cell.name): leakage_deck(cell, corner, kit) for corner in corners for cell in chosen}
    values, times = _run(list(swept.values()) + list(leakages.values()), folder, kit, jobs, slews, loads, counted,
                         _progress(library, "decks", write))

    results = {corner.name: [] for corner in corners}
    for corner, cell, cell_arcs, of_state in plans:
        result = CellResult(cell, corner, slews=tuple(slews), loads=tuple(loads))
        edges = {}
        for arc in cell_arcs:
            deck = swept[(corner.name, of_state[arc.state])]
            if deck.stem not in edges:
                edges[deck.stem] = _edges(deck, values[deck.stem], corner.vdd, slews, loads)
            figures = edges[deck.stem]["outputs"][arc.output]
            result.arcs.append(ArcResult(arc, Tables(**figures["rise"]), Tables(**figures["fall"])))
        result.capacitance = _capacitance(cell, [swept[key] for key in swept if key[0] == corner.name
                                                 and key[1].cell == cell.name], edges, slews, loads)
        leakage = values[leakages[(corner.name, cell.name)].stem]
        for number in sorted(leakage):
            levels = {pin: (number >> (len(cell.inputs) - 1 - position)) & 1
                      for position, pin in enumerate(cell.inputs)}
            result.leakage.append((levels, leakage[number]["power"] * 1e12))
        results[corner.name].append(result)

    return Run(results, counted.decks, counted.transient, counted.operating, time.monotonic() - start,
               sum(times.wall.values()), sum(times.cpu.values()))


def _progress(library, stage, write):
    return (lambda decks: Progress(f"characterise {library.name}: {stage}", decks, write)) if write else None


class Counts:
    """Decks and points run at each corner, retries included."""

    def __init__(self, corners):
        self.decks = {corner.name: 0 for corner in corners}
        self.transient = {corner.name: 0 for corner in corners}
        self.operating = {corner.name: 0 for corner in corners}

    def add(self, deck):
        self.decks[deck.corner.name] += 1
        kind = self.transient if deck.kind == "arc" else self.operating
        kind[deck.corner.name] += len(deck.points)


def _run(decks, folder, kit, jobs, slews, loads, counted, progress=None):
    """Runs decks on the pool; points whose output had not settled, or whose measures failed,
    run again with longer windows."""
    if not decks:
        return {}, Times()
    values, times = run_decks(decks, folder, kit, jobs, progress(decks) if progress else None)
    for deck in decks:
        counted.add(deck)
    for attempt in range(1, SETTLE_RETRIES + 1):
        again = []
        for deck in decks:
            if deck.kind == "arc":
                late = unsettled(deck, values[deck.stem])
                if late:
                    again.append((deck, arc_deck(deck.cell, deck.state, deck.corner, kit, slews, loads,
                                                 late, 2 ** attempt)))
        if not again:
            break
        more, more_times = run_decks([retry for _, retry in again], folder, kit, jobs)
        for deck, retry in again:
            values[deck.stem].update(more[retry.stem])
            counted.add(retry)
            counted.decks[retry.corner.name] -= 1  # a retry is no deck of its own
        times.update(more_times)
    return values, times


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
