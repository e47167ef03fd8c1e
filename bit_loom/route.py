import heapq
import random
from dataclasses import dataclass, field

import klayout.db as db

from .errors import BitLoomError
from .geometry import TOLERANCE, Rect, overlap, snap
from .layers import BY_MAGIC, carriers, spacing_rule

# conductors the router draws on, for its own spacing check
ROUTING = ("poly", "metal1", "metal2")

# Move costs per step. Metal1 runs along the tracks and Metal2 across them.
COST = {
    ("metal1", "along"): 2, ("metal1", "across"): 3,
    ("metal2", "across"): 2, ("metal2", "along"): 4,
    ("poly", "across"): 1, "via1": 6, "pc": 6,
}
ATTEMPTS = 200             # rounds of net orders before the router gives up


class RouteError(BitLoomError):
    pass


@dataclass
class Net:
    name: str
    terminals: list        # lists of nodes that are already joined in the layout
    pin: bool


@dataclass
class Wiring:
    edges: dict = field(default_factory=dict)     # net -> set of node pairs on one layer
    vias: dict = field(default_factory=dict)      # net -> set of (column, track)
    contacts: dict = field(default_factory=dict)  # net -> set of (column, track) with a pc
    pins: dict = field(default_factory=dict)      # net -> (column, track), spanning two tracks
    owner: dict = field(default_factory=dict)     # node -> net

    def tracks(self):
        """Tracks that carry a run of wire along them, on either metal."""
        return sorted({first[2] for edges in self.edges.values() for first, second in edges
                       if first[2] == second[2]})


# GRID

def strip(contact, template):
    """A contact's Metal1, run on to its rail where it is on the row's supply."""
    endcap = template.rules["M1_c1"]
    x1, y1, x2, y2 = contact.cut
    y1, y2 = y1 - endcap, y2 + endcap
    if contact.supply:
        if contact.row == "n":
            y1 = 0.0
        else:
            y2 = template.height
    return (x1, snap(y1), x2, snap(y2))


class Grid:
    """Routing nodes (layer, column, track) on the pin columns and the horizontal tracks,
    with the nets that the fixed shapes and keep-outs leave each node and step to."""

    def __init__(self, placement, template):
        self.template = template
        self.rules = template.rules
        self.xs = placement.columns
        rows = round(template.height / template.grid["track_pitch"])
        self.ys = [snap(template.track_y(k)) for k in range(rows)]
        self.fixed = []                            # (conductor, box, net)
        self.cut_boxes = []                        # diffusion contacts, where no Via1 may stand
        self.diffusion = [d.box for d in placement.diffusion]

        for contact in placement.contacts:
            self.fixed.append(("metal1", strip(contact, template), contact.net))
            self.cut_boxes.append(contact.cut)
        for gate in placement.gates:
            self.fixed.append(("poly", gate.box, gate.net))

        self.conflicts = {}
        for layer in ("metal1", "metal2"):
            for c in range(len(self.xs)):
                for t in range(len(self.ys)):
                    self.conflicts[layer, c, t] = self._blockers(layer, self.pad(layer, c, t))
                    if c + 1 < len(self.xs):
                        self.conflicts[layer, c, t, c + 1, t] = self._blockers(
                            layer, self.wire(layer, (layer, c, t), (layer, c + 1, t)), run=True)
                    if t + 1 < len(self.ys):
                        self.conflicts[layer, c, t, c, t + 1] = self._blockers(
                            layer, self.wire(layer, (layer, c, t), (layer, c, t + 1)), run=True)

        # strip nodes: where a contact's Metal1 already stands
        self.strip_nodes = {}
        for conductor, box, net in self.fixed:
            if conductor != "metal1":
                continue
            nodes = [("metal1", c, t) for c, x in enumerate(self.xs) for t, y in enumerate(self.ys)
                     if box[0] - TOLERANCE <= x <= box[2] + TOLERANCE
                     and box[1] - TOLERANCE <= y <= box[3] + TOLERANCE]
            self.strip_nodes.setdefault(net, []).append((box, nodes))

        # gate columns and the tracks where their poly contact fits
        self.gate_nodes = {}
        for gate in placement.gates:
            c = self.column(gate.x)
            tracks = [t for t in range(len(self.ys)) if self._pc_fits(gate, c, t)]
            self.gate_nodes.setdefault(gate.net, []).append((gate, [("poly", c, t) for t in tracks]))

    def column(self, x):
        for c, value in enumerate(self.xs):
            if abs(value - x) < TOLERANCE:
                return c
        raise RouteError(f"x {x:.3f} is not a routing column")

    # shapes of nodes and steps

    def pad(self, layer, c, t):
        half_x, half_y = self.template.via_metal1 if layer == "metal1" else self.template.via_metal2
        x, y = self.xs[c], self.ys[t]
        return (snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))

    def wire(self, layer, first, second):
        """A step of wire. Metal2 is drawn as wide as its via pads, and a step across the tracks
        ends as the pads do, so that a single step holds Mn_d. A step along a track ends at its
        half width, because a pad's endcap there would come within Mn_b of the next column."""
        (_, c1, t1), (_, c2, t2) = sorted((first, second))
        if layer == "metal2":
            side, end = self.template.via_metal2
            if t1 == t2:
                return (snap(self.xs[c1] - side), snap(self.ys[t1] - side),
                        snap(self.xs[c2] + side), snap(self.ys[t1] + side))
            return (snap(self.xs[c1] - side), snap(self.ys[t1] - end),
                    snap(self.xs[c1] + side), snap(self.ys[t2] + end))
        half = self.template.wire_width[layer] / 2
        return (snap(self.xs[c1] - half), snap(self.ys[t1] - half),
                snap(self.xs[c2] + half), snap(self.ys[t2] + half))

    def _blockers(self, layer, box, run=False):
        """Nets that keep a shape here for themselves; '*' where no net may stand."""
        limit = self.rules[spacing_rule(layer)]
        nets = set()
        for conductor, shape, net in self.fixed:
            if conductor == layer and Rect("metal1", *box).spacing(Rect("metal1", *shape)) + TOLERANCE < limit:
                nets.add(net)
        for keepout in self.template.keepouts_on(layer):
            if overlap(box, keepout.box) or (run and keepout.wide and overlap(box, keepout.wide)):
                nets.add(keepout.net or "*")
        # the flipped neighbour's shapes across the slice edge
        if box[1] < limit / 2 - TOLERANCE or box[3] > self.template.height - limit / 2 + TOLERANCE:
            nets.add("*")
        return frozenset(nets)

    def _pc_fits(self, gate, c, t):
        rules = self.rules
        x, y = self.xs[c], self.ys[t]
        half = rules["Cnt_a"] / 2
        cut = Rect("pc", x - half, y - half, x + half, y + half)
        pad = Rect("poly", x - self.template.pc_poly, y - self.template.pc_poly,
                   x + self.template.pc_poly, y + self.template.pc_poly)
        if not (gate.box[1] <= pad.y1 and pad.y2 <= gate.box[3]):
            return False
        for box in self.diffusion:
            diffusion = Rect("ndiff", *box)
            if cut.spacing(diffusion) + TOLERANCE < rules["Cnt_e"]:
                return False
            if pad.spacing(diffusion) + TOLERANCE < rules["Gat_d"]:
                return False
        for box in self.cut_boxes:
            if cut.spacing(Rect("ndc", *box)) + TOLERANCE < rules["Cnt_b"]:
                return False
        for conductor, box, net in self.fixed:
            if conductor == "poly" and net != gate.net and pad.spacing(Rect("poly", *box)) + TOLERANCE < rules["Gat_b"]:
                return False
        return True

    def on_contact(self, c, t):
        x, y = self.xs[c], self.ys[t]
        return any(b[0] - TOLERANCE <= x <= b[2] + TOLERANCE and b[1] - TOLERANCE <= y <= b[3] + TOLERANCE
                   for b in self.cut_boxes)


# ROUTER

class Router:
    def __init__(self, grid, nets):
        self.grid = grid
        self.nets = nets

    def run(self):
        """Routes the nets in order of most terminals first. A net that fails moves to the front
        and all are routed again; once that repeats an order, the orders are shuffled with fixed
        seeds, so the same cell always takes the same orders."""
        order = sorted(self.nets, key=lambda net: (-len(net.terminals), net.name))
        tried = set()
        failure = None
        for attempt in range(ATTEMPTS):
            names = tuple(net.name for net in order)
            if names in tried:
                order = list(self.nets)
                random.Random(attempt).shuffle(order)
                names = tuple(net.name for net in order)
                if names in tried:
                    continue
            tried.add(names)
            wiring = Wiring()
            failure = None
            for net in order:
                problem = self._route(net, wiring)
                if problem:
                    failure = (net, problem)
                    break
            if failure is None:
                return wiring
            order = [failure[0]] + [net for net in order if net is not failure[0]]
        net, problem = failure
        raise RouteError(f"net {net.name}: {problem} (tried {len(tried)} net orders)")

    # legality

    def _free(self, node, net, wiring):
        grid = self.grid
        if node[0] == "poly":
            return True
        if not grid.conflicts[node] <= {net}:
            return False
        if wiring.owner.get(node, net) != net:
            return False
        if node[0] == "metal2":
            layer, c, t = node
            for other in ((layer, c, t - 1), (layer, c, t + 1)):
                if wiring.owner.get(other, net) != net:
                    return False
        return True

    def _moves(self, node, net, wiring):
        grid = self.grid
        layer, c, t = node
        if layer == "poly":
            for gate, nodes in grid.gate_nodes.get(net, []):
                if node in nodes:
                    index = nodes.index(node)
                    for other in nodes[max(index - 1, 0):index + 2]:
                        if other != node:
                            yield other, COST["poly", "across"] * abs(other[2] - t)
                    upper = ("metal1", c, t)
                    if self._free(upper, net, wiring) and (c, t) not in self._vias(wiring):
                        yield upper, COST["pc"]
            return

        steps = ((c - 1, t, "along"), (c + 1, t, "along"), (c, t - 1, "across"), (c, t + 1, "across"))
        for c2, t2, direction in steps:
            if not (0 <= c2 < len(grid.xs) and 0 <= t2 < len(grid.ys)):
                continue
            other = (layer, c2, t2)
            key = (layer, *sorted([(c, t), (c2, t2)])[0], *sorted([(c, t), (c2, t2)])[1])
            if self._free(other, net, wiring) and grid.conflicts[key] <= {net}:
                yield other, COST[layer, direction]

        # a Via1 never stands on a contact, nor where this net could put its poly contact,
        # because a path may not join both at one node
        pc_site = any(("poly", c, t) in nodes for _, nodes in grid.gate_nodes.get(net, []))
        via_fits = not grid.on_contact(c, t) and not pc_site and (c, t) not in self._contacts(wiring)
        if layer == "metal1":
            upper = ("metal2", c, t)
            if via_fits and self._free(upper, net, wiring):
                yield upper, COST["via1"]
            if pc_site and (c, t) not in self._vias(wiring):
                yield ("poly", c, t), COST["pc"]
        else:
            lower = ("metal1", c, t)
            if via_fits and self._free(lower, net, wiring):
                yield lower, COST["via1"]

    @staticmethod
    def _vias(wiring):
        return {node for nodes in wiring.vias.values() for node in nodes}

    @staticmethod
    def _contacts(wiring):
        return {node for nodes in wiring.contacts.values() for node in nodes}

    # search

    def _search(self, net, tree, targets, wiring):
        """Cheapest path from the tree to any target node, or None."""
        heap = []
        cost = {}
        previous = {}
        for node in sorted(tree):
            cost[node] = 0
            heapq.heappush(heap, (0, node))
        while heap:
            value, node = heapq.heappop(heap)
            if value > cost[node]:
                continue
            if node in targets:
                path = [node]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return path[::-1]
            for other, step in self._moves(node, net.name, wiring):
                total = value + step
                if total < cost.get(other, float("inf")):
                    cost[other] = total
                    previous[other] = node
                    heapq.heappush(heap, (total, other))
        return None

    def _route(self, net, wiring):
        name = net.name
        tree = set(net.terminals[0])
        for node in tree:
            if node[0] != "poly":
                wiring.owner[node] = name
        pending = [set(terminal) for terminal in net.terminals[1:]]
        while pending:
            targets = set().union(*pending)
            path = self._search(net, tree, targets, wiring)
            if path is None:
                return "no route between its terminals"
            self._commit(name, path, wiring)
            reached = next(terminal for terminal in pending if path[-1] in terminal)
            pending.remove(reached)
            tree |= set(path) | reached
            for node in reached:
                if node[0] != "poly":
                    wiring.owner[node] = name

        if net.pin:
            sites = set()
            for c in range(len(self.grid.xs)):
                for t in range(len(self.grid.ys) - 1):
                    low, high = ("metal2", c, t), ("metal2", c, t + 1)
                    if (self._free(low, name, wiring) and self._free(high, name, wiring)
                            and self.grid.conflicts["metal2", c, t, c, t + 1] <= {name}):
                        sites.add(low)
            path = self._search(net, tree, sites, wiring)
            if path is None:
                return "no room for its pin"
            self._commit(name, path, wiring)
            _, c, t = path[-1]
            self._commit(name, [path[-1], ("metal2", c, t + 1)], wiring)
            wiring.pins[name] = (c, t)
        return None

    def _commit(self, name, path, wiring):
        for first, second in zip(path, path[1:]):
            for node in (first, second):
                if node[0] != "poly":
                    wiring.owner[node] = name
            layers = {first[0], second[0]}
            position = (first[1], first[2])
            if layers == {"metal1", "metal2"}:
                wiring.vias.setdefault(name, set()).add(position)
            elif layers == {"poly", "metal1"}:
                wiring.contacts.setdefault(name, set()).add(position)
            elif layers == {"metal1"} or layers == {"metal2"}:
                wiring.edges.setdefault(name, set()).add(tuple(sorted((first, second))))


# LAYOUT

def draw_devices(cell, placement, template):
    """Diffusion, contacts, their Metal1 and the straight gates."""
    for diffusion in placement.diffusion:
        cell.add("ndiff" if diffusion.row == "n" else "pdiff", *diffusion.box)
    for contact in placement.contacts:
        cell.add("ndc" if contact.row == "n" else "pdc", *contact.cut, net=contact.net)
        cell.add("metal1", *strip(contact, template), net=contact.net)
    for gate in placement.gates:
        cell.add("poly", *gate.box, net=gate.net)


def nets_to_route(placement, grid, subckt, template):
    """Each signal net with its terminals (contact strips and gate columns) and whether it
    needs a pin."""
    supplies = set(template.supplies)
    names = sorted({c.net for c in placement.contacts} | {g.net for g in placement.gates}
                   | {p for p in subckt.ports if p not in supplies})
    nets = []
    for name in names:
        if name in supplies:
            continue
        terminals = []
        for box, nodes in grid.strip_nodes.get(name, []):
            if not nodes:
                raise RouteError(f"net {name}: its contact at x {box[0]:.3f} lies on no track")
            terminals.append(nodes)
        for gate, nodes in grid.gate_nodes.get(name, []):
            if not nodes:
                raise RouteError(f"net {name}: no track between the rows takes a poly contact "
                                 f"on its gate at x {gate.x:.3f}")
            terminals.append(nodes)
        pin = name in subckt.ports
        if not terminals:
            raise RouteError(f"net {name}: port with no device")
        if len(terminals) == 1 and not pin:
            continue
        nets.append(Net(name, terminals, pin))
    return nets


def route(cell, placement, subckt, template):
    """Routes every signal net inside the slice, draws the wiring and pins, and checks it."""
    grid = Grid(placement, template)
    nets = nets_to_route(placement, grid, subckt, template)
    wiring = Router(grid, nets).run()
    _draw(cell, grid, wiring, template)

    missing = [port for port in subckt.ports if port not in template.supplies and port not in wiring.pins]
    if missing:
        raise RouteError(f"{subckt.name}: ports with no pin: {', '.join(missing)}")
    check_spacing(cell, template)
    check_area(cell, template)
    return wiring


def _draw(cell, grid, wiring, template):
    rules = template.rules
    for name in sorted(wiring.edges):
        for first, second in sorted(wiring.edges[name]):
            cell.add(first[0], *grid.wire(first[0], first, second), net=name)
    for name in sorted(wiring.vias):
        for c, t in sorted(wiring.vias[name]):
            x, y = grid.xs[c], grid.ys[t]
            half = template.via_half
            cell.add("metal1", *grid.pad("metal1", c, t), net=name)
            cell.add("via1", x - half, y - half, x + half, y + half, net=name)
            cell.add("metal2", *grid.pad("metal2", c, t), net=name)
    for name in sorted(wiring.contacts):
        for c, t in sorted(wiring.contacts[name]):
            x, y = grid.xs[c], grid.ys[t]
            half = rules["Cnt_a"] / 2
            pad_x, pad_y = template.pc_metal1
            poly = template.pc_poly
            cell.add("poly", x - poly, y - poly, x + poly, y + poly, net=name)
            cell.add("pc", x - half, y - half, x + half, y + half, net=name)
            cell.add("metal1", x - pad_x, y - pad_y, x + pad_x, y + pad_y, net=name)
    for name in sorted(wiring.pins):
        c, t = wiring.pins[name]
        cell.label(name, "metal2", grid.xs[c], (grid.ys[t] + grid.ys[t + 1]) / 2)


# OWN CHECKS

def check_spacing(cell, template):
    """Different nets keep their layer's spacing rule, and no shape enters a keep-out."""
    rules = template.rules
    for conductor in ROUTING:
        rule = spacing_rule(conductor)
        limit = rules[rule]
        kinds = carriers(conductor)
        shapes = [(rect, cell.nets.get(index)) for index, rect in enumerate(cell.rects)
                  if rect.layer in kinds]
        for i, (first, first_net) in enumerate(shapes):
            for second, second_net in shapes[i + 1:]:
                if first_net is None or second_net is None or first_net == second_net:
                    continue
                gap = first.spacing(second)
                if gap + TOLERANCE < limit:
                    raise RouteError(
                        f"{conductor}: nets {first_net} and {second_net} are {gap:.3f} um apart, "
                        f"under {rule} ({limit})")

    for index, rect in enumerate(cell.rects[cell.frame:], cell.frame):
        net = cell.nets.get(index)
        for conductor in BY_MAGIC[rect.layer].carries:
            for keepout in template.keepouts_on(conductor):
                if net is None and keepout.net is not None:
                    continue
                if not keepout.bars(net):
                    continue
                owner = f"net {net}" if net else f"{rect.layer} shape"
                where = f"at ({rect.x1:.3f}, {rect.y1:.3f}) to ({rect.x2:.3f}, {rect.y2:.3f})"
                if overlap(rect.box, keepout.box):
                    raise RouteError(f"{conductor}: {owner} {where} enters the {keepout.name} keep-out")
                run = keepout.run_beside(rect.box)
                if keepout.wide and overlap(rect.box, keepout.wide) and run > keepout.run + TOLERANCE:
                    raise RouteError(
                        f"{conductor}: {owner} {where} runs {run:.3f} um beside the wide metal of "
                        f"the {keepout.name}, inside its keep-out for runs over {keepout.run:.2f} um")


AREA_RULES = {"metal1": "M1_d", "metal2": "Mn_d"}


def check_area(cell, template):
    """Each piece of Metal1 and Metal2 that the router drew keeps the layer's least area."""
    dbu = 0.001
    for conductor, rule in AREA_RULES.items():
        region = db.Region()
        kinds = carriers(conductor) if conductor == "metal2" else ("metal1",)
        for rect in cell.rects[cell.frame:]:
            if rect.layer in kinds:
                region.insert(db.Box(round(rect.x1 / dbu), round(rect.y1 / dbu),
                                     round(rect.x2 / dbu), round(rect.y2 / dbu)))
        for polygon in region.merged().each():
            area = polygon.area() * dbu * dbu
            if area + TOLERANCE < template.rules[rule]:
                box = polygon.bbox()
                raise RouteError(f"{conductor}: a piece at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
                                 f"has {area:.4f} um2, under {rule} ({template.rules[rule]})")
