import math
from dataclasses import dataclass, replace

from .geometry import TOLERANCE, snap


class PlaceError(Exception):
    pass


@dataclass
class Side:
    device: object
    rail_net: str          # the terminal on the rail
    out_net: str           # the other terminal
    y0: float              # diffusion bottom
    y1: float              # diffusion top


@dataclass
class Column:
    gate_net: str
    nmos: Side
    pmos: Side
    gate_x: float          # left edge of the gate
    length: float
    source_x: float        # left edge of the rail-side contact
    drain_x: float         # left edge of the output-side contact
    input_pin_x: float
    output_pin_x: float


def pair_devices(subckt):
    """One NMOS and one PMOS per gate net, in the netlist's order."""
    from .netlist import MODELS

    columns = {}
    for device in subckt.devices:
        kind = MODELS[device.model]
        columns.setdefault(device.gate, {}).setdefault(kind, []).append(device)
    pairs = []
    for gate, sides in columns.items():
        if len(sides.get("n", [])) != 1 or len(sides.get("p", [])) != 1:
            raise PlaceError(f"{subckt.name}: gate net {gate} needs exactly one NMOS and one PMOS "
                             "for the column placer")
        pairs.append((gate, sides["n"][0], sides["p"][0]))
    return pairs


def _side(device, kind, template):
    rail = template.row_rail[kind]
    if device.ng != 1 or device.m != 1:
        raise PlaceError(f"{device.name}: fingers and multipliers are not placed yet")
    if rail == device.source:
        out = device.drain
    elif rail == device.drain:
        out = device.source
    else:
        raise PlaceError(f"{device.name}: neither source nor drain is on {rail}")
    limit = template.devices[f"{kind}mos_max_width"]
    if device.w > limit + TOLERANCE:
        raise PlaceError(f"{device.name}: w={device.w} um is wider than the row ({limit} um)")
    if kind == "n":
        return Side(device, rail, out, template.nmos_bottom, snap(template.nmos_bottom + device.w))
    return Side(device, rail, out, snap(template.pmos_top - device.w), template.pmos_top)


def _column(gate, nmos, pmos, input_x, template):
    """Input pin, then the output pin with the drain contact centred on it."""
    rules = template.rules
    if abs(nmos.l - pmos.l) > TOLERANCE:
        raise PlaceError(f"{nmos.name} and {pmos.name} share a gate but differ in length")
    if nmos.l + TOLERANCE < rules["Gat_a"]:
        raise PlaceError(f"{nmos.name}: l={nmos.l} um is under Gat_a")
    n_side, p_side = _side(nmos, "n", template), _side(pmos, "p", template)
    if n_side.out_net != p_side.out_net:
        raise PlaceError(f"{gate}: NMOS and PMOS outputs differ ({n_side.out_net}, {p_side.out_net})")
    if rules["Cnt_f"] + rules["Cnt_a"] + rules["Cnt_c"] + TOLERANCE < rules["Act_c"]:
        raise PlaceError("contacted diffusion is shorter than Act_c")

    output_x = snap(input_x + template.columns["output_pin"] * template.grid["pin_pitch"])
    drain_x = snap(output_x - rules["Cnt_a"] / 2)
    gate_x = snap(drain_x - rules["Cnt_f"] - nmos.l)
    source_x = snap(gate_x - rules["Cnt_f"] - rules["Cnt_a"])
    return Column(gate, n_side, p_side, gate_x, nmos.l, source_x, drain_x, input_x, output_x)


def footprint(columns, template):
    """Leftmost and rightmost x that the columns' devices, contacts and pins reach."""
    rules = template.rules
    pad = max(template.pin_metal1[0], template.pin_metal2)
    left = min(min(c.input_pin_x - pad, c.source_x - rules["Cnt_c"]) for c in columns)
    right = max(max(c.output_pin_x + pad, c.drain_x + rules["Cnt_a"] + rules["Cnt_c"]) for c in columns)
    return left, right


def _shifted(column, dx):
    return replace(column, gate_x=snap(column.gate_x + dx), source_x=snap(column.source_x + dx),
                   drain_x=snap(column.drain_x + dx), input_pin_x=snap(column.input_pin_x + dx),
                   output_pin_x=snap(column.output_pin_x + dx))


def place(subckt, template):
    """Gate columns at the pin pitch, moved into the first device window that holds them."""
    step = template.columns["pitch"]
    columns = [_column(gate, nmos, pmos, template.pin_x(index * step), template)
               for index, (gate, nmos, pmos) in enumerate(pair_devices(subckt))]
    left, right = footprint(columns, template)

    pitch = template.grid["pin_pitch"]
    for window_left, window_right in template.windows:
        shift = max(0, math.ceil((window_left - left) / pitch - TOLERANCE)) * pitch
        if right + shift <= window_right + TOLERANCE:
            return [_shifted(column, shift) for column in columns]
    raise PlaceError(f"{subckt.name}: its gate columns are {right - left:.3f} um wide, and the widest "
                     f"device window is {template.widest_window():.3f} um")
