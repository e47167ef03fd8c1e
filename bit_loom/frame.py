from .geometry import TOLERANCE, GeometryError, snap


def draw_frame(cell, template, tap_fill=False):
    """Rails, taps, well, straps with their stacks, and the analog crossings."""
    rules = template.rules
    width, height = template.width, template.height
    half_rail = template.rail_width / 2
    half_tap = template.tap_height / 2
    bottom, top = template.rail_nets["bottom"], template.rail_nets["top"]
    rail = template.rail_layer

    # NWELL
    cell.add("nwell", 0, template.nwell_bottom, width, height + template.nwell_top_overhang)

    # RAILS
    cell.add(rail, 0, -half_rail, width, half_rail, net=bottom)
    cell.add(rail, 0, height - half_rail, width, height + half_rail, net=top)

    # TAP STRIPS
    ptap, ntap = template.ptap_inset, template.ntap_inset
    cell.add("psd", ptap, -half_tap, width - ptap, half_tap, net=bottom)
    cell.add("nsd", ntap, height - half_tap, width - ntap, height + half_tap, net=top)
    cell.hint("PSD", 0, -half_tap - rules["pSD_c1"], width, half_tap + rules["pSD_c1"])
    contact = rules["Cnt_a"]
    for x in tap_contacts(template, ptap):
        cell.add("psc", x - contact / 2, -contact / 2, x + contact / 2, contact / 2, net=bottom)
    for x in tap_contacts(template, ntap):
        cell.add("nsc", x - contact / 2, height - contact / 2, x + contact / 2,
                 height + contact / 2, net=top)

    if tap_fill:
        _fill_taps(cell, template)

    # STRAPS AND STACKS
    for strap in template.straps:
        cell.add(strap.layer, strap.x - strap.width / 2, 0, strap.x + strap.width / 2, height,
                 net=strap.net)
    for stack in template.stacks:
        for metal, cut in stack.levels:
            cell.add(metal, *stack.pad, net=stack.strap.net)
            cell.add(cut, *stack.cuts, net=stack.strap.net)
        cell.add(stack.strap.layer, *stack.pad, net=stack.strap.net)

    # ANALOG CROSSINGS
    for crossing in template.crossings:
        cell.add(crossing.layer, crossing.x - crossing.width / 2, 0,
                 crossing.x + crossing.width / 2, height, net=crossing.net)

    # LABELS
    cell.label(bottom, rail, width / 2, 0)
    cell.label(top, rail, width / 2, height)
    for strap in template.straps:
        cell.label(strap.net, strap.layer, strap.x, height / 2)
    for crossing in template.crossings:
        cell.label(crossing.net, crossing.layer, crossing.x, height / 2)


def tap_contacts(template, inset):
    """Contact centres along a tap strip, symmetric about the slice centre."""
    rules = template.rules
    pitch = template.tap_pitch
    centre = template.width / 2
    limit = centre - inset - rules["Cnt_c"] - rules["Cnt_a"] / 2
    count = int(limit / pitch + TOLERANCE)
    return [snap(centre + k * pitch) for k in range(-count, count + 1)]


def _fill_taps(cell, template):
    """The guard slice: ptap below the well and ntap inside it, contacted on a grid."""
    rules = template.rules
    height = template.height
    contact = rules["Cnt_a"]
    enclosure = rules["Cnt_c"]
    pitch = template.tap_pitch
    ptap_top = template.nwell_bottom - rules["NW_f"]
    ntap_bottom = template.nwell_bottom + rules["NW_e"]

    bottom, top = template.rail_nets["bottom"], template.rail_nets["top"]
    cell.add("psd", template.ptap_inset, 0, template.width - template.ptap_inset, ptap_top, net=bottom)
    cell.add("nsd", template.ntap_inset, ntap_bottom, template.width - template.ntap_inset, height,
             net=top)
    cell.hint("PSD", 0, 0, template.width, ptap_top + rules["pSD_c1"])

    # columns clear of any stack pad that reaches out of its rail
    barred = [k.box for k in template.keepouts_on(template.rail_layer) if k.net is None]
    columns = [x for x in tap_contacts(template, max(template.ptap_inset, template.ntap_inset))
               if not any(box[0] < x + contact / 2 and x - contact / 2 < box[2] for box in barred)]

    # contact rows from each rail inward, joined to the rail by Metal1 columns
    ptap_rows = _rows(pitch, ptap_top - enclosure - contact, upward=True, template=template)
    ntap_rows = _rows(pitch, ntap_bottom + enclosure, upward=False, template=template)
    if not ptap_rows or not ntap_rows:
        raise GeometryError("guard slice has no room for a contact row")
    ptap_column = (0, ptap_rows[-1] + contact + rules["M1_c1"])
    ntap_column = (ntap_rows[-1] - rules["M1_c1"], height)
    for x in columns:
        left, right = x - contact / 2, x + contact / 2
        for y in ptap_rows:
            cell.add("psc", left, y, right, y + contact, net=bottom)
        for y in ntap_rows:
            cell.add("nsc", left, y, right, y + contact, net=top)
        cell.add(template.rail_layer, left, ptap_column[0], right, ptap_column[1], net=bottom)
        cell.add(template.rail_layer, left, ntap_column[0], right, ntap_column[1], net=top)


def _rows(pitch, limit, upward, template):
    """Bottom edges of contact rows stepping away from a rail up to limit."""
    rules = template.rules
    contact = rules["Cnt_a"]
    first = template.rail_width / 2 + rules["Cnt_b"]
    rows = []
    if upward:
        y = first
        while y <= limit + TOLERANCE:
            rows.append(snap(y))
            y += pitch
    else:
        y = template.height - first - contact
        while y >= limit - TOLERANCE:
            rows.append(snap(y))
            y -= pitch
    return rows
