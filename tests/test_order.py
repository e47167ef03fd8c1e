import os
import subprocess
import sys
from pathlib import Path

import networkx as nx
import pytest

from bit_loom.netlist import read_cdl
from bit_loom import order
from bit_loom.netlist import Device, Subckt
from bit_loom.order import (LIMIT, PROVEN, OrderError, Placed, Slot, channel_components, diffusion_graphs,
                            fingers, least_breaks, least_slots, order_devices, pieces, series_stacks, track_count,
                            trail_cover)
from bit_loom.template import load_template

CASES = Path("tests/cases")
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def template():
    return load_template()


def order_of(name, template):
    path = Path(name) if "/" in name else CASES / name
    return order_devices(read_cdl(path), template)


# SERIES-PARALLEL DUALS

@pytest.mark.parametrize("name", ["nand2.cdl", "nor2.cdl", "nand3.cdl", "aoi21.cdl", "nor3.cdl", "oai21.cdl"])
def test_dual_gate_is_one_unbroken_strip(template, name):
    order = order_of(name, template)
    assert order.breaks == {"n": 0, "p": 0}
    assert all(slot.gate is not None for slot in order.slots)
    for row in ("n", "p"):
        assert len(pieces(order, row)) == 1
    for slot in order.slots:
        assert slot.n.finger.gate == slot.p.finger.gate == slot.gate


# Each network of the AOI221 has one Euler trail. The PMOS trail must run B, A, A, B, C by its gates,
# since p2 (B1, B2, C) and Y (C) are its odd vertices, and no NMOS trail follows that order with both
# NMOS stacks whole, so a common gate order costs one break or one split stack.
def test_dual_gate_with_no_common_trail_takes_one_break(template):
    order = order_of("aoi221.cdl", template)
    assert order.bounds == {"n": 0, "p": 0}
    assert order.total_breaks + len(order.split) == 1
    assert all(step.status == PROVEN for step in order.steps)


def test_nand3_stack_runs_in_its_series_order(template):
    order = order_of("nand3.cdl", template)
    nets = [order.slots[0].n.left] + [slot.n.right for slot in order.slots]
    assert nets in (["Y", "n1", "n2", "VSS"], ["VSS", "n2", "n1", "Y"])


# HALF ADDER

# Worked out from the netlist. The NMOS graph has edges X-n1 (A), n1-VSS (B), CO-VSS (X),
# Y-n2 (A), Y-n2 (B), n2-VSS (X) and S-VSS (Y). Its odd vertices are X, CO, n2 and S, so no
# single trail covers it and the NMOS row needs at least one break. The PMOS graph has edges
# VDD-X (A), VDD-X (B), VDD-CO (X), VDD-p1 (A), p1-Y (B), VDD-Y (X) and VDD-S (Y). Its odd
# vertices are CO and S alone, so one trail from CO to S covers it, for example
# CO-VDD-X-VDD-p1-Y-VDD-S by the gates X, B, A, A, B, X, Y. The NMOS row can follow that gate
# order in two trails, CO-VSS-n1-X by X, B, A and n2-Y-n2-VSS-S by A, B, X, Y, with the
# break between them, while the PMOS diffusion runs on through the gap on VDD. One break
# in all.
HALF_ADDER_BREAKS = {"n": 1, "p": 0}


def test_half_adder_break_count_is_the_hand_count(template):
    order = order_of("cells/bl_ha_1.cdl", template)
    assert order.breaks == HALF_ADDER_BREAKS
    assert order.bounds == HALF_ADDER_BREAKS
    assert all(step.status == PROVEN for step in order.steps)
    assert sum(slot.gate is None for slot in order.slots) == 1


# The half adder's channel-connected components are the NAND of A and B (MN0, MN1, MP0, MP1, joined
# on X and n1), the CO inverter, the stage that drives Y (MN3 to MN5, MP3 to MP5) and the S inverter.
def test_half_adder_components(template):
    subckt = read_cdl("cells/bl_ha_1.cdl")
    groups = channel_components(fingers(subckt, template), set(template.supplies))
    assert [[f.name for f in group] for group in groups] == [
        ["MN0", "MN1", "MP0", "MP1"], ["MN2", "MP2"], ["MN3", "MN4", "MN5", "MP3", "MP4", "MP5"], ["MN6", "MP6"]]


# FULL ADDER

# Worked out from the netlist, each folded device counting once per finger. The NMOS graph has
# edges n1-VSS (A twice, B twice), X-n1 (CI twice), n2-VSS (A), X-n2 (B), CO-VSS (X twice),
# n3-VSS (A, B, CI), Z-n3 (X), n4-VSS (A), n5-n4 (B), Z-n5 (CI) and S-VSS (Z). VSS has degree
# 12, n1 6, n3 4, and n2, n4, n5, Z and CO 2, so X (3) and S (1) are its only odd vertices and
# one trail from X to S covers the row. The PMOS graph is its mirror on VDD, p1 to p5, with the
# same two odd vertices. Neither row needs a break, and the order puts every gate column over
# both rows, so the mirror stages, though not duals, lose nothing to their shape.
FULL_ADDER_BREAKS = {"n": 0, "p": 0}


def test_full_adder_break_count_is_the_hand_count(template):
    order = order_of("cells/bl_fa_1.cdl", template)
    assert order.breaks == FULL_ADDER_BREAKS
    assert order.bounds == FULL_ADDER_BREAKS
    assert all(step.status == PROVEN for step in order.steps)
    assert all(slot.n and slot.p for slot in order.slots)


# DETERMINISM

SCRIPT = """
import sys
from bit_loom.netlist import read_cdl
from bit_loom.order import order_devices
from bit_loom.template import load_template
print(order_devices(read_cdl(sys.argv[1]), load_template()).describe())
"""


@pytest.mark.parametrize("name", ["tests/cases/nand2.cdl", "cells/bl_ha_1.cdl", "cells/bl_fa_1.cdl",
                                  "tests/cases/tff_nand.cdl"])
def test_equal_cost_orders_give_one_result_on_every_run(name):
    # NAND2 has two mirror orders of equal cost; hash seeds change the order of Python's sets
    results = set()
    for seed in ("0", "1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        done = subprocess.run([sys.executable, "-c", SCRIPT, name], cwd=ROOT, env=environment,
                              capture_output=True, text=True, check=True)
        results.add(done.stdout)
    assert len(results) == 1


def test_listing_order_does_not_change_the_cost(template):
    first = order_of("nand2.cdl", template)
    second = order_of("nand2_swapped.cdl", template)
    assert (first.total_breaks, first.wire, first.tracks) == (second.total_breaks, second.wire, second.tracks)


# TRAIL COVER

def test_path_needs_one_trail():
    graph = nx.MultiGraph()
    graph.add_edge("a", "b", key="M0")
    graph.add_edge("b", "c", key="M1")
    assert len(trail_cover(graph)) == 1
    assert least_breaks(graph) == 0


def test_star_of_four_needs_two_trails():
    graph = nx.MultiGraph()
    for leaf in "abcd":
        graph.add_edge("hub", leaf, key=f"M{leaf}")
    trails = trail_cover(graph)
    assert len(trails) == 2
    assert sorted(key for trail in trails for _, _, key in trail) == ["Ma", "Mb", "Mc", "Md"]


def test_two_components_need_two_trails():
    graph = nx.MultiGraph()
    graph.add_edge("a", "b", key="M0")
    graph.add_edge("c", "d", key="M1")
    assert least_breaks(graph) == 1


# FINGERS

def test_device_wider_than_its_row_is_split(template):
    subckt = read_cdl(CASES / "inv_wide_pmos.cdl")
    pmos = [f for f in fingers(subckt, template) if f.row == "p"]
    assert [f.w for f in pmos] == [0.8, 0.8]
    order = order_devices(subckt, template)
    assert order.breaks == {"n": 0, "p": 0}
    assert [slot.n is None for slot in order.slots].count(True) == 1


def test_netlist_fingers_share_their_diffusion(template):
    order = order_of("inv_two_fingers.cdl", template)
    nmos = [slot.n for slot in order.slots if slot.n]
    assert [placed.finger.w for placed in nmos] == [0.8, 0.8]
    assert order.breaks["n"] == 0


# BAD INPUT

def test_no_shared_gate_fails_clearly(template):
    with pytest.raises(OrderError) as caught:
        order_of("no_shared_gate.cdl", template)
    message = str(caught.value)
    assert "share no gate net" in message
    assert "NMOS gates A" in message and "PMOS gates B" in message


@pytest.mark.parametrize("name, message", [
    ("thin_fingers.cdl", "MN0: a finger of 0.14 um is under Act_a"),
    ("gate_on_supply.cdl", "MN0: gate on supply VDD"),
    ("mixed_lengths.cdl", r"gate lengths differ \(0.13, 0.2 um\)"),
    ("drain_on_vdda.cdl", "MP0: source on supply VDDA, but the PMOS row reaches only its rail VDD"),
    ("nmos_bulk_on_vbias.cdl", "MN0: bulk on VBIAS, but the NMOS row's tap is on VSS"),
])
def test_netlist_the_order_refuses(template, name, message):
    with pytest.raises(OrderError, match=message):
        order_of(name, template)


def test_graphs_hold_every_finger(template):
    subckt = read_cdl("cells/bl_ha_1.cdl")
    graphs = diffusion_graphs(fingers(subckt, template))
    assert graphs["n"].number_of_edges() == graphs["p"].number_of_edges() == 7


def test_netlist_wider_than_the_window_is_refused_before_ordering(template):
    with pytest.raises(OrderError, match=r"MN0: 500 um needs 385 fingers of at most 1.3 um, and the widest "
                                         r"device window holds 43 slots \(44.80 um\)"):
        order_of("huge_device.cdl", template)


@pytest.mark.parametrize("width, refused", [(55.9, False), (55.91, True)])
def test_device_of_as_many_fingers_as_the_window_holds(template, width, refused):
    # 43 fingers of 1.30 um fill the 43 slots of the widest window; one more does not fit
    device = Device("MN0", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", width, 0.13)
    subckt = Subckt("wide", ["A", "Y"], [device])
    if refused:
        with pytest.raises(OrderError, match="MN0: 55.91 um needs 44 fingers"):
            fingers(subckt, template)
    else:
        assert len(fingers(subckt, template)) == 43


@pytest.mark.parametrize("name, least, counted", [
    ("cla_group.cdl", 46, "PMOS 40 fingers and 6 breaks"),
    ("tff_reset.cdl", 23, "PMOS 19 fingers and 4 breaks"),
    ("mux4.cdl", 14, "14 gate columns"),
])
def test_least_slots_counts_columns_and_each_row(template, name, least, counted):
    items = fingers(read_cdl(CASES / name), template)
    assert least_slots(items, diffusion_graphs(items)) == (least, counted)


def test_netlist_over_the_window_by_its_least_slots_is_refused_before_ordering(template):
    # 80 devices in 40 gate columns, but the PMOS graph's 14 odd vertices force 6 breaks
    with pytest.raises(OrderError, match=r"cla_group: every order needs at least 46 slots \(PMOS 40 fingers and "
                                         r"6 breaks\), and the widest device window holds 43"):
        order_of("cla_group.cdl", template)


# SERIES STACKS

def test_stacks_are_two_terminal_inner_nodes(template):
    subckt = read_cdl("tests/cases/tff_reset.cdl")
    stacks = series_stacks(fingers(subckt, template), set(subckt.ports), set(template.supplies))
    assert [(stack.net, stack.fingers) for stack in stacks] == [
        ("x1", ("MN3", "MN4")), ("x2", ("MN5", "MN6")), ("x3", ("MN8", "MN9")), ("x4", ("MN10", "MN11")),
        ("x5", ("MN14", "MN15")), ("x6", ("MN15", "MN16")), ("y2", ("MP10", "MP11")), ("y3", ("MP14", "MP16"))]


# In the slave's clocked NAND, s2 drives one NMOS and one PMOS, so it has one gate column. Its NMOS
# stack runs clkn, s2, RESET_B (inner nodes x5 and x6), so the columns beside s2 hold clkn and
# RESET_B, while its PMOS stack of s2 and clkp (inner node y3) wants clkp beside s2 as well. One of
# the three must split in every order. The cell needs 8 tracks, one over the channel, so the test
# orders it in a channel of 8.
def test_flip_flop_orders_with_its_split_stacks_named(template):
    order = order_devices(read_cdl(CASES / "tff_reset.cdl"), template, channel=8)
    split = {stack.net for stack in order.split}
    assert split & {"x5", "x6", "y3"}
    line = next(line for line in order.log() if "split stacks" in line)
    for stack in order.split:
        assert f"{stack.net} ({' '.join(stack.fingers)})" in line


def test_flip_flop_that_routes_names_its_one_split_stack(template):
    # one of the slave's clocked-inverter stacks, a4 (MN15 MN16) or b4 (MP15 MP16), splits
    found = order_of("tff_nand.cdl", template)
    (stack,) = found.split
    assert stack.net in ("a4", "b4")
    assert found.log()[-1] == (f"order: tracks {found.tracks} of the channel's 7, split stacks "
                               f"{stack.net} ({' '.join(stack.fingers)})")


@pytest.mark.parametrize("name", ["mirror_adder.cdl", "nand3.cdl"])
def test_stacks_that_can_stay_whole_are_not_split(template, name):
    order = order_of(name, template)
    assert order.split == []
    assert order.log()[-1].endswith("split stacks none")


# STEPS AND LIMITS

def test_every_step_of_the_half_adder_is_logged(template):
    order = order_of("cells/bl_ha_1.cdl", template)
    names = [step.name for step in order.steps]
    assert names[-2:] == ["row breaks", "row wire"]
    assert len(names) == 3 * 4 + 2
    assert order.log()[0].startswith("order: 4 components (largest 6 fingers), 12 steps")


def test_step_stopped_at_its_limit_keeps_its_order_and_says_so(template, monkeypatch):
    monkeypatch.setitem(order.CONFLICTS, "component breaks", 50)
    found = order_of("mirror_adder.cdl", template)
    stopped = [step for step in found.steps if step.status == LIMIT]
    assert stopped and all(step.conflicts <= 60 for step in stopped)
    assert any(line.endswith(f"{LIMIT} ({stopped[0].conflicts} conflicts)") for line in found.log())


def test_search_with_too_few_conflicts_fails_naming_its_step(template, monkeypatch):
    # the flip-flop's row needs the channel's bound, and one conflict cannot prove that it fails
    monkeypatch.setitem(order.CONFLICTS, "row breaks", 1)
    with pytest.raises(OrderError, match=r"no gate order found in the row in channel breaks step \(none found "
                                         r"within its conflict limit\)"):
        order_of("tff_reset.cdl", template)


def test_flip_flop_over_the_channel_is_refused_with_the_fewest_tracks(template):
    with pytest.raises(OrderError, match=r"no order keeps within the routing channel of 7 tracks \(proven in the "
                                         r"row in channel breaks step\); the fewest tracks: 8$"):
        order_of("tff_reset.cdl", template)


# The mirror adder's best order needs 6 tracks. Bounded by a channel of 5, the row step gives up
# wire (97 to 112 half pitches) to keep within it; no order of its components fits in 4.
@pytest.mark.parametrize("channel, refused", [(5, False), (4, True)])
def test_order_over_the_channel_is_refused_before_routing(template, channel, refused):
    subckt = read_cdl(CASES / "mirror_adder.cdl")
    if refused:
        with pytest.raises(OrderError, match="no order keeps within the routing channel of 4 tracks .* "
                                             "the fewest tracks: 5$"):
            order_devices(subckt, template, channel=channel)
    else:
        found = order_devices(subckt, template, channel=channel)
        assert (found.tracks, found.total_breaks, found.wire) == (5, 2, 112)
        assert [step.name for step in found.steps[-2:]] == ["row in channel breaks", "row in channel wire"]


def window_from(margin, tmp_path_factory):
    """The template with its device window the given margin in from each side."""
    text = (ROOT / "template" / "slice.toml").read_text()
    text = text.replace("margin = 2.00", f"margin = {margin:.2f}").replace("least_window = 33.00", "least_window = 5.00")
    path = tmp_path_factory.mktemp("template") / "slice.toml"
    path.write_text(text)
    return load_template(path)


@pytest.mark.parametrize("margin, slots, refused", [(23.5, 6, False), (24.0, 5, True)])
def test_cell_of_one_component_is_held_to_the_window(tmp_path_factory, margin, slots, refused):
    # the AOI221 is one component of 5 gate columns, and its order takes a gap slot as well
    template = window_from(margin, tmp_path_factory)
    assert template.most_slots() == slots
    if refused:
        with pytest.raises(OrderError, match="the order needs 6 slots, over the 5 that the widest device window"):
            order_of("aoi221.cdl", template)
    else:
        assert len(order_of("aoi221.cdl", template).slots) == 6


@pytest.mark.parametrize("margin, slots, refused", [(19.5, 14, False), (20.0, 13, True)])
def test_least_slots_just_past_the_window(tmp_path_factory, margin, slots, refused):
    # the multiplexer needs at least 14 slots for its gate columns
    template = window_from(margin, tmp_path_factory)
    assert template.most_slots() == slots
    expected = ("every order needs at least 14 slots" if refused else
                f"no order fits the widest device window of {slots} slots")
    with pytest.raises(OrderError, match=expected):
        order_of("mux4.cdl", template)


def test_order_wider_than_the_window_is_refused_with_the_fewest_slots(tmp_path_factory):
    # the multiplexer's 14 gate columns fit a 17-slot window, but its order needs 20 slots
    template = window_from(18.0, tmp_path_factory)
    assert template.most_slots() == 17
    with pytest.raises(OrderError, match=r"no order fits the widest device window of 17 slots \(proven in the row "
                                         r"breaks step\); the fewest slots: 20$"):
        order_of("mux4.cdl", template)


# MEASURES

def slots_of(*spans):
    """One NMOS finger a slot, with the given nets on its left and right."""
    return [Slot(gate, Placed(order.Finger(f"M{k}", None, "n", gate, left, right, 1.0, 0.13), left, right), None)
            for k, (gate, left, right) in enumerate(spans)]


@pytest.mark.parametrize("reverse", [False, True])
def test_track_count_takes_the_most_spans_over_one_point(reverse):
    # a spans points 0..1 alone, while b (4..7) and c (5..6) overlap at the far end
    slots = slots_of(("a", "VSS", "a"), ("x1", "VSS", "VSS"), ("b", "VSS", "c"), ("c", "VSS", "b"))
    if reverse:
        slots = [slot.mirrored() for slot in reversed(slots)]
    assert track_count(slots, {"VSS"}) == 2


def test_track_count_of_three_nested_spans():
    # b spans -1..6, a 0..5 and c 1..5, so all three cover points 1 to 5
    slots = slots_of(("a", "b", "c"), ("x1", "VSS", "VSS"), ("x2", "VSS", "c"), ("b", "a", "VSS"))
    assert track_count(slots, {"VSS"}) == 3


@pytest.mark.parametrize("reverse", [False, True])
def test_mirror_image_with_the_first_names_is_kept(reverse):
    slots = slots_of(("a", "VSS", "y"), ("b", "y", "VSS"))
    if reverse:
        slots = [slot.mirrored() for slot in reversed(slots)]
    kept = order._canonical(slots)
    assert [slot.n.finger.name for slot in kept] == ["M0", "M1"]
