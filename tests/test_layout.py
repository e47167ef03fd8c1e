from pathlib import Path

import pytest

from bit_loom.build import layout_cell
from bit_loom.geometry import Cell
from bit_loom.netlist import NetlistError, read_cdl
from bit_loom.paths import TEMPLATE
from bit_loom.order import OrderError, order_devices
from bit_loom.place import PlaceError, place
from bit_loom.route import RouteError, check_spacing
from bit_loom.template import load_template

CASES = Path("tests/cases")


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def inverter(template):
    return layout_cell(read_cdl("cells/bl_inv_1.cdl"), template)


# Stacks 1.0 um from the edge reach into both rows and leave two windows:
# 2.00 to 8.17 and 16.83 to 38.17
@pytest.fixture(scope="module")
def deep_stacks(tmp_path_factory):
    return patched_template(tmp_path_factory, (("edge_clearance = 0.105", "edge_clearance = 1.0"),
                                               ("least_window = 33.00", "least_window = 15.00")))


# A device margin of 22.00 leaves one window, 22.00 to 33.00
@pytest.fixture(scope="module")
def narrow_window(tmp_path_factory):
    return patched_template(tmp_path_factory, (("margin = 2.00", "margin = 22.00"),
                                               ("least_window = 33.00", "least_window = 10.00")))


def patched_template(tmp_path_factory, changes):
    text = TEMPLATE.read_text()
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path_factory.mktemp("template") / "slice.toml"
    path.write_text(text)
    return load_template(path)


def placement_of(path, template):
    subckt = read_cdl(path)
    return place(order_devices(subckt, template), subckt, template)


def shapes_of(cell, layer, net):
    return [rect for index, rect in enumerate(cell.rects)
            if rect.layer == layer and cell.nets.get(index) == net]


def layout_case(name, template):
    return layout_cell(read_cdl(CASES / name), template)


# PINS

@pytest.mark.parametrize("net", ["A", "Y"])
def test_signal_pin_on_the_pin_grid(template, inverter, net):
    (label,) = [label for label in inverter.labels if label.text == net]
    assert label.layer == "metal2"
    index = (label.x - 0.25) / 0.5
    assert index == pytest.approx(round(index), abs=1e-6)

    under = [rect for rect in shapes_of(inverter, "metal2", net) if rect.x1 <= label.x <= rect.x2]
    assert any(rect.y1 <= label.y <= rect.y2 for rect in under)
    rows = round(template.height / template.grid["track_pitch"])
    tracks = [template.track_y(k) for k in range(rows)]
    covered = [y for y in tracks if any(rect.y1 <= y <= rect.y2 for rect in under)]
    assert len(covered) >= template.grid["pin_tracks"]


# SLICE OUTLINE

def test_slice_is_exactly_one_pitch_wide(template, inverter):
    xs = [x for rect in inverter.rects for x in (rect.x1, rect.x2)]
    xs += [x for boxes in inverter.hints.values() for box in boxes for x in (box[0], box[2])]
    xs += [label.x for label in inverter.labels]
    assert min(xs) == 0.0
    assert max(xs) == template.width == 55.0


@pytest.mark.parametrize("cdl", ["cells/bl_inv_1.cdl", "cells/bl_tap.cdl"])
@pytest.mark.parametrize("kind", ["psc", "nsc"])
def test_tap_contacts_are_symmetric(template, cdl, kind):
    cell = layout_cell(read_cdl(cdl), template)
    doubled = sorted(round(rect.x1 + rect.x2, 3) for rect in cell.on(kind))
    assert doubled
    assert sorted(round(2 * template.width - x, 3) for x in doubled) == doubled


# PLACEMENT IN WINDOWS

def test_inverter_takes_the_first_window(template):
    placement = placement_of("cells/bl_inv_1.cdl", template)
    assert placement.columns[0] == 2.25
    left, _ = placement.extent(template)
    assert left >= template.windows[0][0]


@pytest.mark.parametrize("cdl", ["cells/bl_inv_1.cdl", "tests/cases/five_inverters.cdl"])
def test_drawn_devices_stay_in_the_placed_extent(template, cdl):
    left, right = placement_of(cdl, template).extent(template)
    cell = layout_cell(read_cdl(cdl), template)
    for rect in cell.rects[cell.frame:]:
        assert left - 1e-6 <= rect.x1 and rect.x2 <= right + 1e-6, rect


def test_cell_wider_than_the_first_window_takes_the_wide_one(deep_stacks):
    placement = placement_of(CASES / "five_inverters.cdl", deep_stacks)
    left, right = placement.extent(deep_stacks)
    first, wide = deep_stacks.windows[0], deep_stacks.windows[1]
    assert right - left > first[1] - first[0]
    assert wide[0] <= left and right <= wide[1]
    layout_cell(read_cdl(CASES / "five_inverters.cdl"), deep_stacks)


# An 11.00 um window holds 9 slots: 9 gate pitches and a routing column beyond each end make 10.00,
# with a pad of 0.15 beyond each column, and a tenth slot would need 11.30.
def test_row_wider_than_every_window_is_refused_before_ordering(narrow_window):
    assert narrow_window.most_slots() == 9
    # twelve NMOS on one VSS node, whose twelve odd outputs force 5 breaks
    with pytest.raises(OrderError, match=r"every order needs at least 17 slots \(NMOS 12 fingers and 5 breaks\), "
                                         r"and the widest device window holds 9 \(11.00 um\)"):
        placement_of(CASES / "twelve_inverters.cdl", narrow_window)


# Twelve inverters order into 17 slots, with a gap after each pair that shares a rail contact. Their
# routing columns span 18.00 and a pad of 0.15 stands beyond each end.
def test_placement_wider_than_every_window_names_both_widths(template, narrow_window):
    subckt = read_cdl(CASES / "twelve_inverters.cdl")
    with pytest.raises(PlaceError) as caught:
        place(order_devices(subckt, template), subckt, narrow_window)
    message = str(caught.value)
    assert "18.300 um wide" in message and "widest device window is 11.000 um" in message


# ROUTER SPACING CHECK

def metal1_pair(gap, second_net):
    cell = Cell("spacing")
    cell.add("metal1", 0, 1, 1, 1.2, net="left")
    cell.add("metal1", 1 + gap, 1, 2 + gap, 1.2, net=second_net)
    return cell


def test_spacing_under_m1_b_names_both_nets(template):
    gap = template.rules["M1_b"] - 0.005
    with pytest.raises(RouteError) as caught:
        check_spacing(metal1_pair(gap, "right"), template)
    message = str(caught.value)
    assert "left" in message and "right" in message and "M1_b" in message


def test_spacing_at_m1_b_passes(template):
    check_spacing(metal1_pair(template.rules["M1_b"], "right"), template)


def test_same_net_closer_passes(template):
    check_spacing(metal1_pair(0.05, "left"), template)


# the VSS stack at 14.25 bars Metal2 up to 0.52, the VSS rail Metal1 of other nets up to 0.49,
# and the crossing band every device from 46.80
@pytest.mark.parametrize("layer, box, net, name", [
    ("metal2", (14.0, 0.52, 14.2, 1.0), "A", "VSS stack at 14.25"),
    ("metal1", (20.0, 0.49, 20.2, 1.0), "A", "VSS rail"),
    ("ndiff", (46.0, 0.6, 46.8, 1.0), None, "crossing band"),
])
def test_wire_inside_a_keep_out_is_refused(template, layer, box, net, name):
    x1, y1, x2, y2 = box
    at_edge = Cell("edge")
    at_edge.add(layer, x1, y1, x2, y2, net=net)
    check_spacing(at_edge, template)

    inside = Cell("inside")
    if layer == "ndiff":
        inside.add(layer, x1 + 0.005, y1, x2 + 0.005, y2, net=net)
    else:
        inside.add(layer, x1, y1 - 0.005, x2, y2, net=net)
    with pytest.raises(RouteError, match=f"enters the {name} keep-out"):
        check_spacing(inside, template)


# Known miss, listed in signoff/pending as plan:check:router_same_net_notch. The check skips
# pairs of one net, so a notch between two pieces of one net (a tap column 0.06 beside the end
# of a stack pad in the first build of bl_tap) is left to the drc check of signoff.
@pytest.mark.xfail(strict=True, reason="same-net notches are not checked")
def test_same_net_notch_is_refused(template):
    cell = Cell("notch")
    cell.add("metal1", 20.0, 1.0, 22.0, 1.3, net="VSS")
    cell.add("metal1", 20.0, 1.0, 20.5, 2.0, net="VSS")
    cell.add("metal1", 20.56, 1.0, 21.0, 2.0, net="VSS")
    with pytest.raises(RouteError):
        check_spacing(cell, template)


# Beside wide metal the spacing grows to M1_e over a parallel run longer than M1_e_cr: a
# 2.00 um wire 0.18 above the 0.62 rail fails, and a 0.16 um drain landing there does not.
def test_long_run_beside_the_rail_is_refused(template):
    cell = Cell("run")
    cell.add("metal1", 20.0, 0.49, 22.0, 0.65, net="A")
    with pytest.raises(RouteError, match="runs 2.000 um beside the wide metal of the VSS rail"):
        check_spacing(cell, template)

    clear = Cell("run")
    clear.add("metal1", 20.0, 0.53, 22.0, 0.69, net="A")
    check_spacing(clear, template)

    short = Cell("landing")
    short.add("metal1", 20.0, 0.49, 20.16, 1.0, net="A")
    check_spacing(short, template)


def test_own_net_may_join_its_rail(template):
    cell = Cell("source")
    cell.add("metal1", 20.0, 0.0, 20.16, 1.0, net="VSS")
    check_spacing(cell, template)


# NETLISTS THE GENERATOR REFUSES

def test_pmos_wider_than_row_is_drawn_as_two_fingers(template):
    cell = layout_case("inv_wide_pmos.cdl", template)
    assert sorted(rect.height for rect in cell.on("pdiff")) == [0.8, 0.8]


def test_devices_as_wide_as_rows_are_placed(template):
    cell = layout_case("inv_row_width.cdl", template)
    (pdiff,) = cell.on("pdiff")
    assert pdiff.height == 1.5


def test_gate_with_two_nmos_takes_a_slot_of_its_own(template):
    order = order_devices(read_cdl(CASES / "gate_two_nmos.cdl"), template)
    assert sorted((slot.n is not None, slot.p is not None) for slot in order.slots) == [(True, False), (True, True)]
    layout_case("gate_two_nmos.cdl", template)


def test_longest_gate_the_pitch_holds_is_placed(template):
    layout_case("nand2_long_gate.cdl", template)


def test_gate_past_the_contacted_pitch_is_refused(template):
    with pytest.raises(PlaceError, match=r"gate length 0.63 um .* the longest that fits is 0.62 um"):
        layout_case("nand2_too_long_gate.cdl", template)


def test_narrowest_contacted_diffusion_is_placed(template):
    layout_case("inv_contacted_nmos.cdl", template)


def test_diffusion_too_narrow_for_a_contact_names_the_device(template):
    with pytest.raises(PlaceError, match=r"net VSS at MN0 is 0.29 um wide, and a contact needs 0.30 um"):
        layout_case("inv_narrow_nmos.cdl", template)


def test_unknown_model_fails():
    with pytest.raises(NetlistError, match="nokit_nmos"):
        read_cdl(CASES / "unknown_model.cdl")
