from pathlib import Path

import pytest

from bit_loom.build import layout_cell
from bit_loom.geometry import Cell
from bit_loom.netlist import NetlistError, read_cdl
from bit_loom.place import PlaceError
from bit_loom.route import RouteError, check_spacing
from bit_loom.template import load_template

CASES = Path("tests/cases")


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def inverter(template):
    return layout_cell(read_cdl("cells/bl_inv_1.cdl"), template)


def shapes_of(cell, layer, net):
    return [rect for index, rect in enumerate(cell.rects)
            if rect.layer == layer and cell.nets.get(index) == net]


def layout_case(name, template):
    return layout_cell(read_cdl(CASES / name), template)


# PINS

@pytest.mark.parametrize("net", ["A", "Y"])
def test_signal_pin_on_the_pin_grid(template, inverter, net):
    (pin,) = shapes_of(inverter, "metal2", net)
    centre = (pin.x1 + pin.x2) / 2
    index = (centre - 0.25) / 0.5
    assert index == pytest.approx(round(index), abs=1e-6)

    rows = round(template.height / template.grid["track_pitch"])
    tracks = [template.track_y(k) for k in range(rows)]
    assert sum(pin.y1 <= y <= pin.y2 for y in tracks) >= template.grid["pin_tracks"]

    (label,) = [label for label in inverter.labels if label.text == net]
    assert label.layer == "metal2"
    assert pin.x1 <= label.x <= pin.x2 and pin.y1 <= label.y <= pin.y2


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


# ROUTER SPACING CHECK

def metal1_pair(gap, second_net):
    cell = Cell("spacing")
    cell.add("metal1", 0, 0, 1, 0.2, net="left")
    cell.add("metal1", 1 + gap, 0, 2 + gap, 0.2, net=second_net)
    return cell


def test_spacing_under_m1_b_names_both_nets(template):
    gap = template.rules["M1_b"] - 0.005
    with pytest.raises(RouteError) as caught:
        check_spacing(metal1_pair(gap, "right"), template.rules)
    message = str(caught.value)
    assert "left" in message and "right" in message and "M1_b" in message


def test_spacing_at_m1_b_passes(template):
    check_spacing(metal1_pair(template.rules["M1_b"], "right"), template.rules)


def test_same_net_closer_passes(template):
    check_spacing(metal1_pair(0.05, "left"), template.rules)


# NETLISTS THE GENERATOR REFUSES

def test_pmos_wider_than_row_fails(template):
    with pytest.raises(PlaceError, match="MP_WIDE"):
        layout_case("inv_wide_pmos.cdl", template)


def test_devices_as_wide_as_rows_are_placed(template):
    cell = layout_case("inv_row_width.cdl", template)
    (pdiff,) = cell.on("pdiff")
    assert pdiff.height == 1.5


def test_gate_with_two_nmos_fails(template):
    with pytest.raises(PlaceError, match="gate net A needs exactly one NMOS"):
        layout_case("gate_two_nmos.cdl", template)


def test_internal_net_is_not_routed(template):
    with pytest.raises(RouteError, match="net mid: internal net"):
        layout_case("two_inverters.cdl", template)


def test_unknown_model_fails():
    with pytest.raises(NetlistError, match="nokit_nmos"):
        read_cdl(CASES / "unknown_model.cdl")
