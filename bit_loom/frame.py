from .geometry import GeometryError, snap

STACK_LAYERS = (("metal1", "via1"), ("metal2", "via2"), ("metal3", "via3"))


def draw_frame(cell, template, tap_fill=False):
    """Rails, taps, well, straps with their stacks, and the analog crossings."""
    rules = template.rules
    width, height = template.width, template.height
    half_rail = template.rail_width / 2
    half_tap = template.tap_height / 2

    # NWELL
    cell.add("nwell", 0, template.nwell_bottom, width, height + template.nwell_top_overhang)

    # RAILS
    cell.add("metal1", 0, -half_rail, width, half_rail, net="VSS")
    cell.add("metal1", 0, height - half_rail, width, height + half_rail, net="VDD")

    # TAP STRIPS
    ptap, ntap = template.ptap_inset, template.ntap_inset
    cell.add("psd", ptap, -half_tap, width - ptap, half_tap, net="VSS")
    cell.add("nsd", ntap, height - half_tap, width - ntap, height + half_tap, net="VDD")
    cell.hint("PSD", 0, -half_tap - rules["pSD_c1"], width, half_tap + rules["pSD_c1"])
    contact = rules["Cnt_a"]
    for x in tap_contacts(template, ptap):
        cell.add("psc", x - contact / 2, -contact / 2, x + contact / 2, contact / 2, net="VSS")
    for x in tap_contacts(template, ntap):
        cell.add("nsc", x - contact / 2, height - contact / 2, x + contact / 2,
                 height + contact / 2, net="VDD")

    if tap_fill:
        _fill_taps(cell, template)

    # STRAPS AND STACKS
    for strap in template.straps:
        cell.add(strap.layer, strap.x - strap.width / 2, 0, strap.x + strap.width / 2, height,
                 net=strap.net)
        _stack(cell, template, strap)

    # ANALOG CROSSINGS
    for crossing in template.crossings:
        cell.add(crossing.layer, crossing.x - crossing.width / 2, 0,
                 crossing.x + crossing.width / 2, height, net=crossing.net)

    # LABELS
    cell.label("VSS", "metal1", width / 2, 0)
    cell.label("VDD", "metal1", width / 2, height)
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
    count = int(limit / pitch + 1e-9)
    return [snap(centre + k * pitch) for k in range(-count, count + 1)]


def _stack(cell, template, strap):
    """Rail-to-strap via stack inside the slice, against the rail's edge."""
    height = template.height
    pad_half = strap.width / 2
    region_half = template.stack_region_width / 2
    clearance = template.stack["edge_clearance"]
    region = template.stack_region_height
    if strap.net == "VSS":
        pad = (0, template.stack_height)
        cut = (clearance, clearance + region)
    else:
        pad = (height - template.stack_height, height)
        cut = (height - clearance - region, height - clearance)
    for metal, via in STACK_LAYERS:
        cell.add(metal, strap.x - pad_half, pad[0], strap.x + pad_half, pad[1], net=strap.net)
        cell.add(via, strap.x - region_half, cut[0], strap.x + region_half, cut[1], net=strap.net)


def _fill_taps(cell, template):
    """The guard slice: ptap below the well and ntap inside it, contacted on a grid."""
    rules = template.rules
    height = template.height
    contact = rules["Cnt_a"]
    enclosure = rules["Cnt_c"]
    pitch = template.tap_pitch
    ptap_top = template.nwell_bottom - rules["NW_f"]
    ntap_bottom = template.nwell_bottom + rules["NW_e"]

    cell.add("psd", template.ptap_inset, 0, template.width - template.ptap_inset, ptap_top, net="VSS")
    cell.add("nsd", template.ntap_inset, ntap_bottom, template.width - template.ntap_inset, height,
             net="VDD")
    cell.hint("PSD", 0, 0, template.width, ptap_top + rules["pSD_c1"])

    columns = tap_contacts(template, max(template.ptap_inset, template.ntap_inset))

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
            cell.add("psc", left, y, right, y + contact, net="VSS")
        for y in ntap_rows:
            cell.add("nsc", left, y, right, y + contact, net="VDD")
        cell.add("metal1", left, ptap_column[0], right, ptap_column[1], net="VSS")
        cell.add("metal1", left, ntap_column[0], right, ntap_column[1], net="VDD")


def _rows(pitch, limit, upward, template):
    """Bottom edges of contact rows stepping away from a rail up to limit."""
    rules = template.rules
    contact = rules["Cnt_a"]
    first = template.rail_width / 2 + rules["Cnt_b"]
    rows = []
    if upward:
        y = first
        while y <= limit + 1e-9:
            rows.append(snap(y))
            y += pitch
    else:
        y = template.height - first - contact
        while y >= limit - 1e-9:
            rows.append(snap(y))
            y -= pitch
    return rows
