import math
import threading
import time
from dataclasses import dataclass, field
from importlib import metadata

import networkx as nx
from ortools.sat.python import cp_model

from .errors import BitLoomError
from .geometry import TOLERANCE
from .netlist import MODELS

ROWS = ("n", "p")
ROW_NAMES = {"n": "NMOS", "p": "PMOS"}

# CP-SAT runs on one worker with a fixed seed and stops at a conflict count, never at a time,
# so the same netlist gives the same order on every machine with the pinned packages.
SEED = 7
# The LP relaxation proves break counts quickly but slows the wire steps several times over.
NO_LP = {"component ends", "component wire", "row wire"}
CONFLICTS = {
    "component breaks": 200_000,
    "component ends": 20_000,
    "component wire": 20_000,
    "row breaks": 100_000,
    "row wire": 20_000,
    "row tracks": 100_000,
    "row slots": 100_000,
}
PROVEN, LIMIT, NONE = "proven", "at its limit", "no order"
FREE = "free"             # a row model's channel: tracks counted but not bounded


class OrderError(BitLoomError):
    pass


def solver_versions():
    return ", ".join(f"{name} {metadata.version(name)}" for name in ("ortools", "networkx"))


@dataclass(frozen=True)
class Finger:
    name: str              # device name, with /k for the fingers of a split device
    device: object
    row: str
    gate: str
    source: str
    drain: str
    w: float
    l: float


@dataclass(frozen=True)
class Placed:
    finger: Finger
    left: str              # net on the left diffusion
    right: str

    def mirrored(self):
        return Placed(self.finger, self.right, self.left)


@dataclass(frozen=True)
class Slot:
    gate: str | None       # None for the gap that a diffusion break needs
    n: Placed | None
    p: Placed | None

    def side(self, row):
        return self.n if row == "n" else self.p

    def mirrored(self):
        return Slot(self.gate, self.n and self.n.mirrored(), self.p and self.p.mirrored())


@dataclass(frozen=True)
class Step:
    name: str              # component name or "row", and the step
    status: str            # PROVEN, LIMIT or NONE
    figure: int | None
    conflicts: int
    seconds: float


@dataclass(frozen=True)
class Stack:
    net: str               # inner node
    fingers: tuple


@dataclass
class Order:
    name: str
    slots: list
    breaks: dict                  # diffusion breaks in each row
    split: list                   # stacks whose fingers do not share their inner node
    wire: int                     # estimated wire length, in half gate pitches
    tracks: int                   # most net spans over one point
    channel: int                  # tracks the slice can route
    bounds: dict                  # fewest breaks each row allows, from its trail cover
    components: list = field(default_factory=list)
    steps: list = field(default_factory=list)

    @property
    def total_breaks(self):
        return sum(self.breaks.values())

    def gates(self):
        return [slot.gate for slot in self.slots if slot.gate is not None]

    def log(self):
        """The build log's lines on ordering: each step's state and the split stacks."""
        component_steps = [step for step in self.steps if not step.name.startswith("row")]
        counts = {state: sum(step.status == state for step in component_steps) for state in (PROVEN, LIMIT)}
        largest = max(len(component.fingers) for component in self.components)
        seconds = sum(step.seconds for step in component_steps)
        lines = [f"order: {len(self.components)} components (largest {largest} fingers), "
                 f"{len(component_steps)} steps in {seconds:.1f} s: {counts[PROVEN]} proven, "
                 f"{counts[LIMIT]} at their limit"]
        for step in component_steps:
            if step.status != PROVEN:
                lines.append(f"order: {step.name} {step.status} ({step.conflicts} conflicts)")
        for step in self.steps:
            if step.name.startswith("row"):
                lines.append(f"order: {step.name} {step.status}, {step.figure} "
                             f"({step.conflicts} conflicts, {step.seconds:.1f} s)")
        split = ", ".join(f"{stack.net} ({' '.join(stack.fingers)})" for stack in self.split) or "none"
        lines.append(f"order: tracks {self.tracks} of the channel's {self.channel}, split stacks {split}")
        return lines

    def describe(self):
        lines = [f"{self.name}: {len(self.slots)} slots, diffusion breaks NMOS {self.breaks['n']} "
                 f"PMOS {self.breaks['p']} (fewest possible {self.bounds['n']} and {self.bounds['p']}), "
                 f"split stacks {len(self.split)}, wire estimate {self.wire}, tracks {self.tracks}"]
        for row in ("p", "n"):
            cells = []
            for slot in self.slots:
                placed = slot.side(row)
                cells.append(f"{placed.left}|{placed.finger.name}|{placed.right}" if placed else "--")
            lines.append(f"  {ROW_NAMES[row]}  " + "  ".join(cells))
        return "\n".join(lines)


# FINGERS

def fingers(subckt, template):
    """Every device as the fingers that fit its row; a device wider than the row is split. A device
    or a row that needs more slots than the widest device window holds is refused here, before any
    model is built."""
    most = template.most_slots()
    result = []
    for device in subckt.devices:
        row = MODELS[device.model]
        limit = float(template.devices[f"{row}mos_max_width"])
        count = max(device.ng, math.ceil(device.w / limit - TOLERANCE))
        if count * device.m > most:
            raise OrderError(f"{device.name}: {device.w:g} um needs {count * device.m} fingers of at most "
                             f"{limit:g} um, and the widest device window holds {most} slots "
                             f"({template.widest_window():.2f} um)")
        width = round(device.w / count, 6)
        if width + TOLERANCE < template.rules["Act_a"]:
            raise OrderError(f"{device.name}: a finger of {width} um is under Act_a")
        names = [device.name] if count * device.m == 1 else \
            [f"{device.name}/{k}" for k in range(count * device.m)]
        for name in names:
            result.append(Finger(name, device, row, device.gate, device.source, device.drain,
                                 width, device.l))
    return result


def least_slots(items, graphs):
    """Slots that every order needs at the least, with how they are counted: a gate net needs as many
    columns as it has fingers in either row, and a row needs a place for each finger and a place
    without one for each break that its trail cover forces."""
    gates = sorted({f.gate for f in items})
    columns = sum(max(sum(f.row == row and f.gate == gate for f in items) for row in ROWS) for gate in gates)
    counts = [(columns, f"{columns} gate columns")]
    for row in ROWS:
        count = sum(f.row == row for f in items)
        breaks = least_breaks(graphs[row])
        counts.append((count + breaks, f"{ROW_NAMES[row]} {count} fingers and {breaks} breaks"))
    return max(counts, key=lambda count: count[0])


# DIFFUSION GRAPHS

def diffusion_graphs(items):
    """One multigraph a row: nets as vertices, fingers as edges keyed by name."""
    graphs = {row: nx.MultiGraph() for row in ROWS}
    for finger in sorted(items, key=lambda f: f.name):
        graphs[finger.row].add_edge(finger.source, finger.drain, key=finger.name, gate=finger.gate)
    return graphs


def trail_cover(graph):
    """The fewest trails that use every edge once.

    A virtual vertex joined to every odd vertex makes each component Eulerian, and the
    circuit through it splits at the virtual edges into as many trails as the component
    needs (half its odd vertices, at least one).
    """
    trails = []
    for nodes in sorted(nx.connected_components(graph), key=lambda c: sorted(c)):
        component = nx.MultiGraph(graph.subgraph(nodes))
        odd = sorted(v for v in component if component.degree(v) % 2)
        if not odd:
            start = sorted(component)[0]
            trails.append([(u, v, k) for u, v, k in nx.eulerian_circuit(component, start, keys=True)])
            continue
        virtual = ("virtual",)
        for vertex in odd:
            component.add_edge(virtual, vertex, key=("virtual", vertex))
        trail = []
        for u, v, key in nx.eulerian_circuit(component, virtual, keys=True):
            if virtual in (u, v):
                if trail:
                    trails.append(trail)
                trail = []
            else:
                trail.append((u, v, key))
        if trail:
            trails.append(trail)
    return trails


def least_breaks(graph):
    return max(len(trail_cover(graph)) - 1, 0) if graph.number_of_edges() else 0


def channel_components(items, supplies):
    """Fingers joined through source and drain, supplies aside, in order of their first name."""
    graph = nx.Graph()
    for finger in items:
        graph.add_node(finger.name)
        for end in (finger.source, finger.drain):
            if end not in supplies:
                graph.add_edge(finger.name, ("net", end))
    by_name = {finger.name: finger for finger in items}
    groups = []
    for nodes in nx.connected_components(graph):
        names = sorted(node for node in nodes if not isinstance(node, tuple))
        groups.append([by_name[name] for name in names])
    return sorted(groups, key=lambda group: group[0].name)


def series_stacks(items, ports, supplies):
    """Inner nodes of series stacks: a net on exactly two diffusion terminals, both in one row, and
    on no gate and no port."""
    terminals = {}
    for finger in items:
        for end in (finger.source, finger.drain):
            terminals.setdefault(end, []).append(finger)
    gates = {finger.gate for finger in items}
    stacks = []
    for net in sorted(terminals):
        pair = terminals[net]
        if net in supplies or net in gates or net in ports or len(pair) != 2:
            continue
        if pair[0].row == pair[1].row and pair[0] is not pair[1]:
            stacks.append(Stack(net, tuple(sorted(f.name for f in pair))))
    return stacks


# CHECKS

def check_inputs(subckt, items, supplies, row_rail):
    """Refuse what the slice cannot draw: each row reaches only its own rail, straight gates
    need a net in both rows and one length, and a gate on a supply has no column."""
    gates = {row: sorted({f.gate for f in items if f.row == row}) for row in ROWS}
    if gates["n"] and gates["p"] and not set(gates["n"]) & set(gates["p"]):
        raise OrderError(
            f"{subckt.name}: its PMOS and NMOS share no gate net, so no gate column holds both "
            f"(NMOS gates {', '.join(gates['n'])}; PMOS gates {', '.join(gates['p'])})")
    for finger in items:
        rail = row_rail[finger.row]
        if finger.gate in supplies:
            raise OrderError(f"{finger.name}: gate on supply {finger.gate} is not placed")
        for end in ("source", "drain"):
            net = getattr(finger, end)
            if net in supplies and net != rail:
                raise OrderError(f"{finger.name}: {end} on supply {net}, but the {ROW_NAMES[finger.row]} "
                                 f"row reaches only its rail {rail}")
        if finger.device.bulk != rail:
            raise OrderError(f"{finger.name}: bulk on {finger.device.bulk}, but the "
                             f"{ROW_NAMES[finger.row]} row's tap is on {rail}")
    lengths = sorted({f.l for f in items})
    if len(lengths) > 1:
        raise OrderError(f"{subckt.name}: gate lengths differ ({', '.join(f'{l:g}' for l in lengths)} um); "
                         "straight gates through both rows need one length")


# SOLVING

def _solve(model, step, limit, steps, lp=True):
    """One CP-SAT run in a thread of its own, so that an interrupt reaches Python at once: the search
    is stopped and the interrupt goes on, instead of the solver taking it as a limit."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = limit
    solver.parameters.catch_sigint_signal = False
    if not lp:
        solver.parameters.linearization_level = 0
    outcome = {}

    def run():
        try:
            outcome["status"] = solver.Solve(model)
        except BaseException as error:
            outcome["error"] = error

    start = time.monotonic()
    thread = threading.Thread(target=run, daemon=True)
    thread.start()
    try:
        while thread.is_alive():
            thread.join(0.1)
    except KeyboardInterrupt:
        solver.StopSearch()
        thread.join()
        raise
    if "error" in outcome:
        raise OrderError(f"{step}: the solver failed: {outcome['error']}")

    status = outcome["status"]
    found = status in (cp_model.OPTIMAL, cp_model.FEASIBLE)
    state = PROVEN if status == cp_model.OPTIMAL else LIMIT if found else NONE
    figure = round(solver.ObjectiveValue()) if found else None
    steps.append(Step(step, state, figure, solver.NumConflicts(), time.monotonic() - start))
    if status == cp_model.MODEL_INVALID:
        raise OrderError(f"{step}: the model is invalid")
    return solver if found else None, status


def _keep(model, solver, variables):
    model.ClearHints()
    for var in variables:
        model.AddHint(var, solver.Value(var))


def _no_order(step, status):
    proof = "proven infeasible" if status == cp_model.INFEASIBLE else "none found within its conflict limit"
    return OrderError(f"no gate order found in the {step} step ({proof})")


# LEVEL 1: ONE COMPONENT

class _ComponentModel:
    """The gate order of one channel-connected component as a CP-SAT model.

    Slot k holds at most one finger of each row, both on one gate net. A finger may be
    flipped. Two neighbours in a row share their diffusion when the facing nets agree;
    two neighbours that do not share need a gap slot between them, and an empty place in
    a row is a gap of its own. Net spans are measured on a half-slot grid: gate k at 2k,
    its left and right diffusion at 2k - 1 and 2k + 1, each gap slot moving the rest on.
    """

    def __init__(self, items, stacks, supplies, row_rail):
        self.items = sorted(items, key=lambda f: (f.row, f.name))
        gates = sorted({f.gate for f in self.items})
        count = {(row, g): sum(1 for f in self.items if f.row == row and f.gate == g)
                 for row in ROWS for g in gates}
        self.size = sum(max(count["n", g], count["p", g]) for g in gates)
        model = self.model = cp_model.CpModel()
        slots = range(self.size)

        self.x = {(f.name, k): model.NewBoolVar(f"x_{f.name}_{k}") for f in self.items for k in slots}
        self.flip = {f.name: model.NewBoolVar(f"flip_{f.name}") for f in self.items}
        slot_gate = {(k, g): model.NewBoolVar(f"gate_{k}_{g}") for k in slots for g in gates}

        for f in self.items:
            model.AddExactlyOne(self.x[f.name, k] for k in slots)
        for k in slots:
            model.AddExactlyOne(slot_gate[k, g] for g in gates)
            model.AddBoolOr([self.x[f.name, k] for f in self.items])
            for row in ROWS:
                model.AddAtMostOne(self.x[f.name, k] for f in self.items if f.row == row)
            for f in self.items:
                model.AddImplication(self.x[f.name, k], slot_gate[k, f.gate])

        # an order and its mirror image cost the same, so the first finger stays in the left half
        first = self.items[0].name
        model.Add(sum(k * self.x[first, k] for k in slots) <= (self.size - 1) // 2)

        # orientation at each slot: y[f, k, 0] unflipped there, y[f, k, 1] flipped
        self.y = {}
        for f in self.items:
            for k in slots:
                unflipped = model.NewBoolVar("")
                flipped = model.NewBoolVar("")
                model.Add(unflipped + flipped == self.x[f.name, k])
                model.AddImplication(flipped, self.flip[f.name])
                model.AddImplication(unflipped, self.flip[f.name].Not())
                self.y[f.name, k, 0], self.y[f.name, k, 1] = unflipped, flipped

        # shared diffusion between neighbours, kept by net for the stacks
        occupied = {(row, k): sum(self.x[f.name, k] for f in self.items if f.row == row)
                    for row in ROWS for k in slots}
        share, match = {}, {}
        for row in ROWS:
            nets = sorted({n for f in self.items if f.row == row for n in (f.source, f.drain)})
            for k in range(self.size - 1):
                matches = []
                for net in nets:
                    right = self._side(row, k, net, "right")
                    left = self._side(row, k + 1, net, "left")
                    if right is None or left is None:
                        continue
                    both = model.NewBoolVar("")
                    model.Add(both <= right)
                    model.Add(both <= left)
                    matches.append(both)
                    match.setdefault((row, net), []).append(both)
                share[row, k] = model.NewBoolVar(f"share_{row}_{k}")
                model.Add(share[row, k] == sum(matches))

        # diffusion pieces, and the gaps that unshared neighbours need
        self.pieces = {}
        for row in ROWS:
            starts = []
            for k in slots:
                start = model.NewBoolVar("")
                if k == 0:
                    model.Add(start == occupied[row, 0])
                else:
                    model.Add(start >= occupied[row, k] - share[row, k - 1])
                    model.Add(start <= occupied[row, k])
                starts.append(start)
            self.pieces[row] = sum(starts)
        self.gap = {}
        for k in range(self.size - 1):
            gap = model.NewBoolVar(f"gap_{k}")
            for row in ROWS:
                model.Add(gap >= occupied[row, k] + occupied[row, k + 1] - 1 - share[row, k])
            self.gap[k] = gap

        # stacks: whole when the inner node is shared at some boundary
        self.split = []
        for stack in stacks:
            row = next(f.row for f in self.items if f.name == stack.fingers[0])
            whole = sum(match.get((row, stack.net), []))
            self.split.append(1 - whole)

        # row ends that cannot share with a neighbour, which only a rail net can
        self.ends = []
        for row in ROWS:
            if not any(f.row == row for f in self.items):
                continue
            rail = row_rail[row]
            for k, side in ((0, "left"), (self.size - 1, "right")):
                on_rail = self._side(row, k, rail, side)
                self.ends.append(1 - on_rail if on_rail is not None else 1)

        # positions on the half-slot grid, and the span of each signal net
        last = 2 * self.size - 2
        position = {}
        for f in self.items:
            position[f.name] = model.NewIntVar(0, last, f"pos_{f.name}")
            for k in slots:
                model.Add(position[f.name] == k + sum(self.gap[j] for j in range(k))).OnlyEnforceIf(
                    self.x[f.name, k])
        spans = []
        signal = sorted({n for f in self.items for n in (f.gate, f.source, f.drain)} - set(supplies))
        for net in signal:
            points = []
            for f in self.items:
                at, flip = position[f.name], self.flip[f.name]
                if f.gate == net:
                    points.append(2 * at)
                if f.source == net:
                    points.append(2 * at - 1 + 2 * flip)
                if f.drain == net:
                    points.append(2 * at + 1 - 2 * flip)
            if len(points) < 2:
                continue
            low = model.NewIntVar(-1, 2 * last + 1, f"low_{net}")
            high = model.NewIntVar(-1, 2 * last + 1, f"high_{net}")
            model.AddMinEquality(low, points)
            model.AddMaxEquality(high, points)
            spans.append(high - low)
        self.wire = sum(spans)
        rows = sum(1 for row in ROWS if any(f.row == row for f in self.items))
        self.cost = sum(self.pieces.values()) - rows + sum(self.split)

    def _side(self, row, k, net, side):
        """1 when the finger at slot k of the row has net on that side."""
        terms = []
        for f in self.items:
            if f.row != row:
                continue
            if f.source == net:
                terms.append(self.y[f.name, k, 0 if side == "left" else 1])
            if f.drain == net:
                terms.append(self.y[f.name, k, 1 if side == "left" else 0])
        return sum(terms) if terms else None

    def hint(self, trails):
        """Start from the NMOS trail cover, in order."""
        by_name = {f.name: f for f in self.items}
        slot = 0
        for trail in trails:
            for u, _, key in trail:
                if slot >= self.size:
                    return
                for k in range(self.size):
                    self.model.AddHint(self.x[key, k], k == slot)
                self.model.AddHint(self.flip[key], by_name[key].source != u)
                slot += 1

    def variables(self):
        return list(self.x.values()) + list(self.flip.values())

    def slots(self, solver):
        by_name = {f.name: f for f in self.items}
        columns = {}
        for (name, k), var in self.x.items():
            if solver.Value(var):
                finger = by_name[name]
                flipped = bool(solver.Value(self.flip[name]))
                left, right = (finger.drain, finger.source) if flipped else (finger.source, finger.drain)
                columns.setdefault(k, {})[finger.row] = Placed(finger, left, right)
        slots = []
        for k in range(self.size):
            sides = columns[k]
            gate = (sides.get("n") or sides.get("p")).finger.gate
            slots.append(Slot(gate, sides.get("n"), sides.get("p")))
            if k < self.size - 1 and solver.Value(self.gap[k]):
                slots.append(Slot(None, None, None))
        return slots


@dataclass
class Component:
    name: str                     # its first finger's name
    fingers: list
    slots: list                   # as ordered, before any mirroring

    def oriented(self, mirrored):
        return [slot.mirrored() for slot in reversed(self.slots)] if mirrored else list(self.slots)

    def end(self, row, mirrored, side):
        """The net on one end of a row, None where the end slot holds no finger of the row."""
        slots = self.oriented(mirrored)
        placed = (slots[0] if side == "left" else slots[-1]).side(row)
        if placed is None:
            return None
        return placed.left if side == "left" else placed.right


def _points(slots):
    """Half-slot points of every net's gates and diffusion terminals."""
    points = {}
    for k, slot in enumerate(slots):
        if slot.gate is not None:
            points.setdefault(slot.gate, []).append(2 * k)
        for row in ROWS:
            placed = slot.side(row)
            if placed:
                points.setdefault(placed.left, []).append(2 * k - 1)
                points.setdefault(placed.right, []).append(2 * k + 1)
    return points


def order_component(items, stacks, graphs, template, steps):
    supplies = set(template.supplies)
    name = items[0].name
    own = {f.name for f in items}
    own_stacks = [stack for stack in stacks if stack.fingers[0] in own]
    model = _ComponentModel(items, own_stacks, supplies, template.row_rail)

    sub = {row: nx.MultiGraph() for row in ROWS}
    for row in ROWS:
        for u, v, key in graphs[row].edges(keys=True):
            if key in own:
                sub[row].add_edge(u, v, key=key)
    for row in ROWS:
        if sub[row].number_of_edges():
            model.model.Add(model.pieces[row] >= least_breaks(sub[row]) + 1)
    model.hint(trail_cover(sub["n"]) if sub["n"].number_of_edges() else trail_cover(sub["p"]))

    for step, objective in (("breaks", model.cost), ("ends", sum(model.ends)), ("wire", model.wire)):
        label = f"component {name} {step}"
        model.model.Minimize(objective)
        solver, status = _solve(model.model, label, CONFLICTS[f"component {step}"], steps,
                                lp=f"component {step}" not in NO_LP)
        if solver is None:
            raise _no_order(label, status)
        model.model.Add(objective == round(solver.ObjectiveValue()))
        _keep(model.model, solver, model.variables())
    return Component(name, items, _canonical(model.slots(solver)))


# LEVEL 2: THE ROW

class _RowModel:
    """Position and orientation of every component along the row.

    Neighbours share a row's diffusion when both have a finger at the facing ends and the
    nets there agree; a gap slot stands between them where a row has fingers on both sides
    that do not share. Each net's span runs over its outermost points in each component.
    With a channel given, the tracks at each net's left end (every span that covers that
    point) are bounded by it. That part grows with the square of the nets, so it is built
    only for a cell whose best order without it needs more tracks than the channel.
    """

    def __init__(self, components, supplies, most=None, channel=None):
        self.components = components
        count = len(components)
        model = self.model = cp_model.CpModel()
        positions = range(count)
        self.at = {(i, j): model.NewBoolVar(f"at_{i}_{j}") for i in positions for j in positions}
        self.mirror = [model.NewBoolVar(f"mirror_{i}") for i in positions]
        for i in positions:
            model.AddExactlyOne(self.at[i, j] for j in positions)
        for j in positions:
            model.AddExactlyOne(self.at[i, j] for i in positions)
        z = {}
        for i in positions:
            for j in positions:
                plain, mirrored = model.NewBoolVar(""), model.NewBoolVar("")
                model.Add(plain + mirrored == self.at[i, j])
                model.AddImplication(mirrored, self.mirror[i])
                model.AddImplication(plain, self.mirror[i].Not())
                z[i, j, False], z[i, j, True] = plain, mirrored

        # shares and gaps where positions j and j + 1 meet
        shares, gaps = [], []
        for j in range(count - 1):
            gap = model.NewBoolVar(f"gap_{j}")
            for row in ROWS:
                right, left = {}, {}
                for i, component in enumerate(components):
                    for flip in (False, True):
                        net = component.end(row, flip, "right")
                        if net is not None:
                            right.setdefault(net, []).append(z[i, j, flip])
                        net = component.end(row, flip, "left")
                        if net is not None:
                            left.setdefault(net, []).append(z[i, j + 1, flip])
                matches = []
                for net in sorted(set(right) & set(left)):
                    both = model.NewBoolVar("")
                    model.Add(both <= sum(right[net]))
                    model.Add(both <= sum(left[net]))
                    matches.append(both)
                present = sum(sum(terms) for terms in right.values()) + sum(sum(terms) for terms in left.values())
                model.Add(gap >= present - 1 - sum(matches))
                shares += matches
            gaps.append(gap)
        pieces = sum(len(_pieces(component.slots, row)) for component in components for row in ROWS)
        rows = sum(1 for row in ROWS if any(slot.side(row) for component in components for slot in component.slots))
        self.breaks = pieces - rows - sum(shares)

        # where each position and each component begins, in slots
        widths = [len(component.slots) for component in components]
        total = sum(widths) + count - 1
        start = [model.NewIntVar(0, total, f"start_{j}") for j in positions]
        model.Add(start[0] == 0)
        for j in range(count - 1):
            model.Add(start[j + 1] == start[j] + sum(self.at[i, j] * widths[i] for i in positions) + gaps[j])
        self.width = model.NewIntVar(0, total, "slots")
        model.Add(self.width == start[-1] + sum(self.at[i, count - 1] * widths[i] for i in positions))
        if most is not None:
            model.Add(self.width <= most)
        begin = []
        for i in positions:
            first = model.NewIntVar(0, total, f"begin_{i}")
            for j in positions:
                model.Add(first == start[j]).OnlyEnforceIf(self.at[i, j])
            begin.append(first)

        # spans of every signal net that spreads over more than one point
        reach = {}
        for i, component in enumerate(components):
            for flip in (False, True):
                for net, points in _points(component.oriented(flip)).items():
                    if net not in supplies:
                        reach.setdefault(net, {}).setdefault(i, {})[flip] = (min(points), max(points))
        self.spans = {}
        top = self.top = 2 * total + 1
        for net in sorted(reach):
            owners = reach[net]
            if len(owners) == 1:
                (low, high), = {owners[i][False] for i in owners}
                if low == high:
                    continue
            lows, highs = [], []
            for i, both in sorted(owners.items()):
                (low0, high0), (low1, high1) = both[False], both[True]
                lows.append(2 * begin[i] + low0 + (low1 - low0) * self.mirror[i])
                highs.append(2 * begin[i] + high0 + (high1 - high0) * self.mirror[i])
            low = model.NewIntVar(-1, top, f"low_{net}")
            high = model.NewIntVar(-1, top, f"high_{net}")
            model.AddMinEquality(low, lows)
            model.AddMaxEquality(high, highs)
            self.spans[net] = (low, high)
        self.wire = sum(high - low for low, high in self.spans.values())

        self.tracks = None
        if channel is not None:
            self._bound_tracks(None if channel == FREE else channel)

    def _bound_tracks(self, channel):
        """The spans as intervals on the half-slot grid, no more of them over one point than the
        channel. A channel of None leaves the bound free, as the figure to minimise."""
        model = self.model
        self.tracks = model.NewIntVar(0, len(self.spans), "tracks")
        intervals = []
        for net, (low, high) in sorted(self.spans.items()):
            size = model.NewIntVar(1, self.top + 2, f"size_{net}")
            model.Add(size == high + 1 - low)
            intervals.append(model.NewIntervalVar(low, size, high + 1, f"span_{net}"))
        model.AddCumulative(intervals, [1] * len(intervals), self.tracks)
        if channel is not None:
            model.Add(self.tracks <= channel)

    def variables(self):
        return list(self.at.values()) + self.mirror

    def hint(self):
        """Start from the components in name order, each as it was ordered."""
        for (i, j), var in self.at.items():
            self.model.AddHint(var, i == j)
        for var in self.mirror:
            self.model.AddHint(var, False)

    def slots(self, solver):
        count = len(self.components)
        slots = []
        for j in range(count):
            i = next(i for i in range(count) if solver.Value(self.at[i, j]))
            oriented = self.components[i].oriented(bool(solver.Value(self.mirror[i])))
            if slots and _meeting(slots, oriented)[1]:
                slots.append(Slot(None, None, None))
            slots += oriented
        return slots


def _meeting(left, right):
    """Rows that share diffusion where two slot lists meet, and whether a gap slot is needed."""
    shared, gap = 0, 0
    for row in ROWS:
        ending, starting = left[-1].side(row), right[0].side(row)
        if ending is None or starting is None:
            continue
        if ending.right == starting.left:
            shared += 1
        else:
            gap = 1
    return shared, gap


def order_row(components, template, channel, steps):
    if len(components) == 1:
        return components[0].oriented(False)
    supplies = set(template.supplies)
    most = template.most_slots()
    slots = _solve_row(components, supplies, most, None, steps, "row")
    if track_count(slots, supplies) <= channel:
        return slots
    return _solve_row(components, supplies, most, channel, steps, "row in channel")


def _solve_row(components, supplies, most, channel, steps, name):
    row = _RowModel(components, supplies, most, channel)
    row.hint()
    row.model.Minimize(row.breaks)
    solver, status = _solve(row.model, f"{name} breaks", CONFLICTS["row breaks"], steps)
    if solver is None:
        if status == cp_model.INFEASIBLE:
            raise OrderError(_refusal(components, supplies, most, channel, steps, name))
        raise _no_order(f"{name} breaks", status)
    row.model.Add(row.breaks == round(solver.ObjectiveValue()))
    _keep(row.model, solver, row.variables())
    row.model.Minimize(row.wire)
    solver, status = _solve(row.model, f"{name} wire", CONFLICTS["row wire"], steps, lp=False)
    if solver is None:
        raise _no_order(f"{name} wire", status)
    return row.slots(solver)


def _least(solver, status):
    if solver is None:
        return "none found within the step's conflict limit"
    return f"{round(solver.ObjectiveValue())}{'' if status == cp_model.OPTIMAL else ' or fewer'}"


def _refusal(components, supplies, most, channel, steps, name):
    """Why the row step found no order: the slots that the fewest gaps still need, or the tracks."""
    loose = _RowModel(components, supplies)
    loose.model.Minimize(loose.width)
    solver, status = _solve(loose.model, "row slots", CONFLICTS["row slots"], steps)
    if solver is None or round(solver.ObjectiveValue()) > most:
        return (f"no order fits the widest device window of {most} slots (proven in the {name} breaks "
                f"step); the fewest slots: {_least(solver, status)}")
    loose = _RowModel(components, supplies, most, FREE)
    loose.model.Minimize(loose.tracks)
    solver, status = _solve(loose.model, "row tracks", CONFLICTS["row tracks"], steps)
    return (f"no order keeps within the routing channel of {channel} tracks (proven in the {name} "
            f"breaks step); the fewest tracks: {_least(solver, status)}")


# MEASURES OF A SLOT LIST

def _pieces(slots, row):
    """Runs of slots joined by shared diffusion in one row, as lists of slot indices. A row's
    diffusion runs on through a gap slot where the nets on both sides of it agree."""
    pieces = []
    previous = None
    for index, slot in enumerate(slots):
        if slot.gate is None:
            continue
        placed = slot.side(row)
        if placed is None:
            previous = None
            continue
        if previous is not None and previous.right == placed.left:
            pieces[-1].append(index)
        else:
            pieces.append([index])
        previous = placed
    return pieces


def pieces(order, row):
    return _pieces(order.slots, row)


def spans(slots, supplies):
    """Each signal net's span on the half-slot grid, for nets on more than one point."""
    result = {}
    for net, points in _points(slots).items():
        if net not in supplies and max(points) > min(points):
            result[net] = (min(points), max(points))
    return result


def track_count(slots, supplies):
    """The most spans that cover one point."""
    found = spans(slots, supplies)
    return max((sum(low <= point <= high for low, high in found.values())
                for point, _ in found.values()), default=0)


def split_stacks(slots, stacks):
    """Stacks whose two fingers do not share their inner node."""
    shared = set()
    for row in ROWS:
        for run in _pieces(slots, row):
            for first, second in zip(run, run[1:]):
                left = slots[first].side(row)
                shared.add((row, left.right, frozenset((left.finger.name, slots[second].side(row).finger.name))))
    split = []
    for stack in stacks:
        row = "n" if any(slot.n and slot.n.finger.name == stack.fingers[0] for slot in slots) else "p"
        if (row, stack.net, frozenset(stack.fingers)) not in shared:
            split.append(stack)
    return split


def _canonical(slots):
    """An order and its mirror image cost the same; the one whose device names come first is kept."""
    def names(sequence):
        return [(slot.n.finger.name if slot.n else "", slot.p.finger.name if slot.p else "")
                for slot in sequence]
    mirrored = [slot.mirrored() for slot in reversed(slots)]
    return mirrored if names(mirrored) < names(slots) else slots


# ORDER

def order_devices(subckt, template, channel=None):
    """The common gate order of both rows, by the one objective: no more tracks than the channel,
    then fewest diffusion breaks and split stacks, then shortest estimated wire."""
    supplies = set(template.supplies)
    channel = template.channel_capacity if channel is None else channel
    items = fingers(subckt, template)
    if not items:
        raise OrderError(f"{subckt.name}: no devices to order")
    check_inputs(subckt, items, supplies, template.row_rail)

    graphs = diffusion_graphs(items)
    bounds = {row: least_breaks(graphs[row]) for row in ROWS}
    least, counted = least_slots(items, graphs)
    most = template.most_slots()
    if least > most:
        raise OrderError(f"{subckt.name}: every order needs at least {least} slots ({counted}), and the "
                         f"widest device window holds {most} ({template.widest_window():.2f} um)")
    stacks = series_stacks(items, set(subckt.ports), supplies)
    steps = []
    components = [order_component(group, stacks, graphs, template, steps)
                  for group in channel_components(items, supplies)]
    slots = _canonical(order_row(components, template, channel, steps))

    # a cell of one component skips the row step and its limits
    tracks = track_count(slots, supplies)
    if tracks > channel:
        raise OrderError(f"{subckt.name}: the order needs {tracks} tracks, over the routing channel's "
                         f"{channel}")
    if len(slots) > most:
        raise OrderError(f"{subckt.name}: the order needs {len(slots)} slots, over the {most} that the widest "
                         f"device window holds")
    found = {row: max(len(_pieces(slots, row)) - 1, 0) for row in ROWS}
    wire = sum(high - low for low, high in spans(slots, supplies).values())
    order = Order(subckt.name, slots, found, split_stacks(slots, stacks), wire, tracks, channel, bounds,
                  components, steps)
    _check_order(order, graphs)
    return order


def _check_order(order, graphs):
    """Every finger once, both rows on one gate per slot, and each piece a trail of its graph."""
    for row in ROWS:
        placed = [slot.side(row).finger.name for slot in order.slots if slot.side(row)]
        expected = sorted(key for _, _, key in graphs[row].edges(keys=True))
        if sorted(placed) != expected:
            raise OrderError(f"{order.name}: {ROW_NAMES[row]} row holds {sorted(placed)}, not {expected}")
    for slot in order.slots:
        if slot.n and slot.p and slot.n.finger.gate != slot.p.finger.gate:
            raise OrderError(f"{order.name}: a slot holds gates {slot.n.finger.gate} and {slot.p.finger.gate}")
        if slot.gate is None and (slot.n or slot.p):
            raise OrderError(f"{order.name}: a gap slot holds a device")
