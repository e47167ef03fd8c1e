from dataclasses import dataclass, field

from .errors import BitLoomError
from .geometry import TOLERANCE, snap
from .order import ROWS, pieces


class PlaceError(BitLoomError):
    pass


@dataclass(frozen=True)
class Diffusion:
    row: str
    box: tuple


@dataclass(frozen=True)
class Contact:
    row: str
    net: str
    x: float
    cut: tuple             # contact region; Magic fills it with cuts
    supply: bool           # joined straight to the row's rail


@dataclass(frozen=True)
class Gate:
    net: str
    x: float
    box: tuple             # straight poly through both rows


@dataclass
class Placement:
    name: str
    order: object
    diffusion: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)     # routing columns, on the pin grid

    def shifted(self, dx):
        def move(box):
            return (snap(box[0] + dx), box[1], snap(box[2] + dx), box[3])
        return Placement(
            self.name, self.order,
            [Diffusion(d.row, move(d.box)) for d in self.diffusion],
            [Contact(c.row, c.net, snap(c.x + dx), move(c.cut), c.supply) for c in self.contacts],
            [Gate(g.net, snap(g.x + dx), move(g.box)) for g in self.gates],
            [snap(x + dx) for x in self.columns])

    def extent(self, template):
        """Leftmost and rightmost x that devices and routing may reach."""
        pad = template.route_pad()
        return self.columns[0] - pad, self.columns[-1] + pad


# ROWS

def _row_span(template, row, width):
    if row == "n":
        return template.nmos_bottom, snap(template.nmos_bottom + width)
    return snap(template.pmos_top - width), template.pmos_top


def _terminals(order, subckt, template):
    """How many things each net joins: diffusion nodes, gates and a port pin."""
    count = {}
    for row in ROWS:
        for piece in pieces(order, row):
            nets = [order.slots[piece[0]].side(row).left]
            nets += [order.slots[index].side(row).right for index in piece]
            for net in nets:
                count[net] = count.get(net, 0) + 1
    for slot in order.slots:
        if slot.gate is not None:
            count[slot.gate] = count.get(slot.gate, 0) + 1
    for port in subckt.ports:
        if port not in template.supplies:
            count[port] = count.get(port, 0) + 1
    return count


def place(order, subckt, template):
    """Slots at the gate pitch with contacts midway, moved into the first device window
    that holds them with their routing columns."""
    rules = template.rules
    pitch = template.gate_pitch
    half = pitch / 2
    end = template.diffusion_end
    lengths = {f.l for slot in order.slots for f in (slot.n and slot.n.finger, slot.p and slot.p.finger) if f}
    (length,) = lengths
    if length + TOLERANCE < rules["Gat_a"]:
        raise PlaceError(f"{order.name}: gate length {length} um is under Gat_a")
    longest = pitch - 2 * rules["Cnt_f"] - rules["Cnt_a"]
    if length > longest + TOLERANCE:
        raise PlaceError(f"{order.name}: gate length {length} um leaves no room for the contacts between "
                         f"gates at the {pitch:.2f} um gate pitch; the longest that fits is {longest:.2f} um "
                         "(pitch - 2 Cnt_f - Cnt_a)")

    placement = Placement(order.name, order)
    x0 = template.pin_x(0) + half
    gate_x = [snap(x0 + index * pitch) for index in range(len(order.slots))]
    terminals = _terminals(order, subckt, template)
    poly_low = template.nmos_bottom - rules["Gat_c"]
    poly_high = template.pmos_top + rules["Gat_c"]

    for row in ROWS:
        rail = template.row_rail[row]
        for piece in pieces(order, row):
            # each device with its two contact columns, and the diffusion through a gap slot
            nodes = []
            for position, index in enumerate(piece):
                placed = order.slots[index].side(row)
                span = _row_span(template, row, placed.finger.w)
                x = gate_x[index]
                placement.diffusion.append(Diffusion(row, (snap(x - half - end), span[0],
                                                           snap(x + half + end), span[1])))
                name = placed.finger.name
                if position == 0:
                    nodes.append((placed.left, [snap(x - half)], [span], [name]))
                if position > 0 and index - piece[position - 1] > 1:
                    previous = nodes[-1]
                    previous[1].append(snap(x - half))
                    previous[2].append(span)
                    previous[3].append(name)
                    gap_left = snap(gate_x[piece[position - 1]] + half)
                    narrow = min(previous[2], key=lambda s: s[1] - s[0])
                    placement.diffusion.append(Diffusion(row, (snap(gap_left - end), narrow[0],
                                                               snap(x - half + end), narrow[1])))
                elif position > 0:
                    nodes[-1][2].append(span)
                    nodes[-1][3].append(name)
                nodes.append((placed.right, [snap(x + half)], [span], [name]))

            for net, xs, spans, names in nodes:
                low = max(s[0] for s in spans) + rules["Cnt_c"]
                high = min(s[1] for s in spans) - rules["Cnt_c"]
                if high - low + TOLERANCE < rules["Cnt_a"]:
                    need = rules["Cnt_a"] + 2 * rules["Cnt_c"]
                    raise PlaceError(f"{order.name}: the diffusion of net {net} at {' and '.join(names)} is "
                                     f"{high - low + 2 * rules['Cnt_c']:.2f} um wide, and a contact needs "
                                     f"{need:.2f} um (Cnt_a + 2 Cnt_c)")
                if net != rail and terminals.get(net, 0) < 2:
                    continue
                for x in xs:
                    cut = (snap(x - rules["Cnt_a"] / 2), snap(low), snap(x + rules["Cnt_a"] / 2), snap(high))
                    placement.contacts.append(Contact(row, net, x, cut, net == rail))

    for index, slot in enumerate(order.slots):
        if slot.gate is not None:
            x = gate_x[index]
            placement.gates.append(Gate(slot.gate, x, (snap(x - length / 2), snap(poly_low),
                                                        snap(x + length / 2), snap(poly_high))))

    first, last = template.slot_columns(len(order.slots))
    step = template.grid["pin_pitch"]
    placement.columns = [snap(first + k * step) for k in range(round((last - first) / step) + 1)]
    return _into_window(placement, template)


def _into_window(placement, template):
    left, right = placement.extent(template)
    shift = template.window_shift(left, right)
    if shift is not None:
        return placement.shifted(shift)
    raise PlaceError(f"{placement.name}: its devices and routing are {right - left:.3f} um wide, and the "
                     f"widest device window is {template.widest_window():.3f} um")
