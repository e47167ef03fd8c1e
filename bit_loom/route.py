from .geometry import TOLERANCE, overlap, snap
from .layers import BY_MAGIC, carriers, spacing_rule

# conductors the router draws on, for its own spacing check
ROUTING = ("poly", "metal1", "metal2")


class RouteError(Exception):
    pass


def draw_devices(cell, columns, template):
    """Diffusion, gates and contacts of every column."""
    rules = template.rules
    contact, enclosure = rules["Cnt_a"], rules["Cnt_c"]
    for column in columns:
        left = column.source_x - enclosure
        right = column.drain_x + contact + enclosure
        for side, diffusion, kind in ((column.nmos, "ndiff", "ndc"), (column.pmos, "pdiff", "pdc")):
            if side.y1 - side.y0 - 2 * enclosure + TOLERANCE < contact:
                raise RouteError(f"{side.device.name}: too narrow for a contact")
            cell.add(diffusion, left, side.y0, right, side.y1)
            cell.add(kind, column.source_x, side.y0 + enclosure, column.source_x + contact,
                     side.y1 - enclosure, net=side.rail_net)
            cell.add(kind, column.drain_x, side.y0 + enclosure, column.drain_x + contact,
                     side.y1 - enclosure, net=side.out_net)
        cell.add("poly", column.gate_x, column.nmos.y0 - rules["Gat_c"],
                 column.gate_x + column.length, column.pmos.y1 + rules["Gat_c"],
                 net=column.gate_net)


def route(cell, columns, subckt, template):
    rules = template.rules
    contact, enclosure, endcap = rules["Cnt_a"], rules["Cnt_c"], rules["M1_c1"]
    ports = set(subckt.ports)
    pins = {}

    for column in columns:
        n, p = column.nmos, column.pmos
        n_top = n.y1 - enclosure + endcap
        p_bottom = p.y0 + enclosure - endcap

        # rail-side contacts straight onto the rails
        cell.add("metal1", column.source_x, 0, column.source_x + contact, n_top, net=n.rail_net)
        cell.add("metal1", column.source_x, p_bottom, column.source_x + contact, template.height,
                 net=p.rail_net)

        # output strip from NMOS to PMOS drain
        cell.add("metal1", column.drain_x, n.y0 + enclosure - endcap, column.drain_x + contact,
                 p.y1 - enclosure + endcap, net=n.out_net)

        # gate contact between the rows, on the first free track
        # clear of the rail-side metal, the Activ (Cnt_e) and, by its poly pad, the gate ends (Gat_d)
        clearance = max((endcap - enclosure) + rules["M1_b"] + endcap + contact / 2,
                        rules["Cnt_e"] + contact / 2,
                        rules["Gat_d"] + contact / 2 + rules["Cnt_d"])
        lowest = n.y1 + clearance
        highest = p.y0 - clearance
        track = _first_track(template, lowest, highest, column.gate_net)
        pc_right = column.drain_x - rules["M1_b"]
        pc_left = pc_right - contact
        poly_enclosure = rules["Cnt_d"]
        cell.add("poly", pc_left - poly_enclosure, track - contact / 2 - poly_enclosure,
                 max(pc_right + poly_enclosure, column.gate_x + column.length),
                 track + contact / 2 + poly_enclosure, net=column.gate_net)
        cell.add("pc", pc_left, track - contact / 2, pc_right, track + contact / 2,
                 net=column.gate_net)
        cell.add("metal1", pc_left, track - contact / 2 - endcap, pc_right,
                 track + contact / 2 + endcap, net=column.gate_net)

        # input: along Metal1 to a Via1 under its pin
        _need_port(column.gate_net, ports)
        cell.add("metal1", column.input_pin_x, track - contact / 2, pc_right,
                 track + contact / 2, net=column.gate_net)
        _pin(cell, template, column.gate_net, column.input_pin_x, track, pins)

        # output: a Via1 on the strip two tracks higher
        _need_port(n.out_net, ports)
        output_track = snap(track + template.columns["output_track"] * template.grid["track_pitch"])
        if output_track > p.y1 - enclosure + TOLERANCE:
            raise RouteError(f"net {n.out_net}: no track for its pin on the output strip")
        _pin(cell, template, n.out_net, column.output_pin_x, output_track, pins)

    missing = [port for port in subckt.ports if port not in template.supplies and port not in pins]
    if missing:
        raise RouteError(f"{subckt.name}: ports with no pin: {', '.join(missing)}")
    check_spacing(cell, template)
    return pins


def _need_port(net, ports):
    if net not in ports:
        raise RouteError(f"net {net}: internal nets are not routed by the column router yet")


def _first_track(template, lowest, highest, net):
    index = 0
    while template.track_y(index) < lowest - TOLERANCE:
        index += 1
    track = template.track_y(index)
    if track > highest + TOLERANCE:
        raise RouteError(f"net {net}: no free track between the rows for its gate contact")
    return snap(track)


def _pin(cell, template, net, x, track, pins):
    """Via1 at (x, track) and a vertical Metal2 pin spanning pin_tracks tracks."""
    if net in pins:
        raise RouteError(f"net {net}: a second pin is not supported")
    half_cut = template.via_half
    metal1 = template.pin_metal1
    metal2 = template.pin_metal2
    top = snap(track + (template.grid["pin_tracks"] - 1) * template.grid["track_pitch"])
    end = template.pin_endcap
    cell.add("metal1", x - metal1[0], track - metal1[1], x + metal1[0], track + metal1[1], net=net)
    cell.add("via1", x - half_cut, track - half_cut, x + half_cut, track + half_cut, net=net)
    cell.add("metal2", x - metal2, track - end, x + metal2, top + end, net=net)
    cell.label(net, "metal2", x, (track + top) / 2)
    pins[net] = (x, track, top)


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
