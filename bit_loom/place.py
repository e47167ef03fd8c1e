from dataclasses import dataclass

from .geometry import snap

RAILS = {"n": "VSS", "p": "VDD"}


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
    rail = RAILS[kind]
    if device.ng != 1 or device.m != 1:
        raise PlaceError(f"{device.name}: fingers and multipliers are not placed yet")
    if rail == device.source:
        out = device.drain
    elif rail == device.drain:
        out = device.source
    else:
        raise PlaceError(f"{device.name}: neither source nor drain is on {rail}")
    limit = template.devices[f"{kind}mos_max_width"]
    if device.w > limit + 1e-9:
        raise PlaceError(f"{device.name}: w={device.w} um is wider than the row ({limit} um)")
    if kind == "n":
        return Side(device, rail, out, template.nmos_bottom, snap(template.nmos_bottom + device.w))
    return Side(device, rail, out, snap(template.pmos_top - device.w), template.pmos_top)


def place(subckt, template):
    rules = template.rules
    pitch = template.grid["pin_pitch"]
    columns = []
    pin_index = 0
    while template.pin_x(pin_index) < template.devices["first_x"] - 1e-9:
        pin_index += 1

    for gate, nmos, pmos in pair_devices(subckt):
        if abs(nmos.l - pmos.l) > 1e-9:
            raise PlaceError(f"{nmos.name} and {pmos.name} share a gate but differ in length")
        if nmos.l + 1e-9 < rules["Gat_a"]:
            raise PlaceError(f"{nmos.name}: l={nmos.l} um is under Gat_a")
        n_side, p_side = _side(nmos, "n", template), _side(pmos, "p", template)
        if n_side.out_net != p_side.out_net:
            raise PlaceError(f"{gate}: NMOS and PMOS outputs differ ({n_side.out_net}, {p_side.out_net})")

        # input pin, then two pitches on the output pin with the drain contact centred on it
        input_x = template.pin_x(pin_index)
        output_x = snap(input_x + 2 * pitch)
        drain_x = snap(output_x - rules["Cnt_a"] / 2)
        gate_x = snap(drain_x - rules["Cnt_f"] - nmos.l)
        source_x = snap(gate_x - rules["Cnt_f"] - rules["Cnt_a"])
        extension = rules["Cnt_f"] + rules["Cnt_a"] + rules["Cnt_c"]
        if extension + 1e-9 < rules["Act_c"]:
            raise PlaceError("contacted diffusion is shorter than Act_c")
        columns.append(Column(gate, n_side, p_side, gate_x, nmos.l, source_x, drain_x,
                              input_x, output_x))
        pin_index += 4

    _check_clear_of_stacks(columns, template)
    return columns


def _check_clear_of_stacks(columns, template):
    rules = template.rules
    margin = max(rules["M1_b"], rules["Mn_b"])
    for column in columns:
        left = min(column.input_pin_x, column.source_x) - rules["Cnt_c"] - margin
        right = column.output_pin_x + rules["Cnt_a"] + margin
        for strap in template.straps:
            if left < strap.x + strap.width / 2 and strap.x - strap.width / 2 < right:
                raise PlaceError(f"column {column.gate_net} runs into the {strap.net} stack at {strap.x}")
