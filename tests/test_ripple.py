import re

import pytest

from bit_loom import ripple
from bit_loom.characterise.liberty import find, interpolate, read_cell, text, timing_tables
from bit_loom.characterise.library import KIT_LIBERTY
from bit_loom.paths import ROOT, kit_root
from bit_loom.ripple import Arrival, RippleError, parse_paths, parse_statistics, synthesise, time_adder, worst

LIBERTY = ROOT / "lib" / "bitloom_typ_1p20V_25C.lib"
SLEW_NS = 0.0966
LOAD_PF = 0.0234

STATISTICS = """
8. Printing statistics.

=== rca4 ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |
       20        - wires
        5        - ports
        3   27.216 cells
        2   18.144   sg13g2_and2_1
        1    9.072   sg13g2_or2_1

   Chip area for module '\\rca4': 27.216000
     of which used for sequential elements: 0.000000 (0.00%)
"""


def section(end, edge, arrival):
    mark = "^" if edge == "rise" else "v"
    return f"""path CI {end} {edge}
Startpoint: CI (input port)
Endpoint: {end} (output port)
Path Group: unconstrained
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000 ^ input external delay
   0.0100    0.0966    0.0000    0.0000 ^ CI (in)
   0.0101    0.0880    0.1125    0.1125 v _21_/Y (sg13g2_a21oi_1)
   0.0234    0.2622    {arrival - 0.1125:.4f}    {arrival:.4f} {mark} _30_/Y (sg13g2_o21ai_1)
             0.2622    0.0000    {arrival:.4f} {mark} {end} (out)
                                 {arrival:.4f}   data arrival time
-------------------------------------------------------------------------------
(Path is unconstrained)

"""


def report():
    times = {("CO", "rise"): 0.65, ("CO", "fall"): 0.56, ("S[3]", "rise"): 0.61, ("S[3]", "fall"): 0.60}
    return "".join(section(end, edge, time) for (end, edge), time in times.items())


@pytest.fixture(scope="module")
def kit():
    return kit_root()


# STATISTICS
def test_statistics_read():
    assert parse_statistics(STATISTICS) == ({"sg13g2_and2_1": 2, "sg13g2_or2_1": 1}, 27.216)


@pytest.mark.parametrize("line, message", [
    ("   Chip area for module '\\rca4': 27.216000", "no chip area"),
    ("=== rca4 ===", ":8: unparsed line: 20        - wires"),
    ("        3   27.216 cells", ":11: unparsed line: 2   18.144   sg13g2_and2_1"),
    ("        1    9.072   sg13g2_or2_1", "2 cells listed by kind, 3 in all"),
])
def test_statistics_missing_section(line, message):
    with pytest.raises(RippleError, match=re.escape(message)):
        parse_statistics(STATISTICS.replace(line + "\n", ""))


def test_statistics_garbled_number():
    with pytest.raises(RippleError, match=r":12: '18\.1x4' is not a number"):
        parse_statistics(STATISTICS.replace("18.144", "18.1x4"))
    with pytest.raises(RippleError, match=r"'27\.2l6000' is not a number"):
        parse_statistics(STATISTICS.replace("27.216000", "27.2l6000"))


# PATHS
def test_paths_read():
    arrivals = parse_paths(report())
    carry = arrivals[("CO", "rise")]
    assert carry.time_ns == 0.65 and carry.edge == "rise"
    assert [stage.pin for stage in carry.stages] == ["CI", "_21_/Y", "_30_/Y", "CO"]
    assert carry.stages[1].cell == "sg13g2_a21oi_1" and carry.stages[1].cap_pf == 0.0101


def test_paths_missing_section():
    text = report()
    missing = text[:text.index("path CI S[3] fall")]
    with pytest.raises(RippleError, match=r"no report of the path from CI to S\[3\] \(fall\)"):
        parse_paths(missing)
    no_arrival = text.replace("0.5600   data arrival time\n", "")
    with pytest.raises(RippleError, match=r"CO \(fall\): no data arrival time"):
        parse_paths(no_arrival)


def test_paths_garbled_number():
    with pytest.raises(RippleError, match=r":14: '0\.65O0' is not a number"):
        parse_paths(report().replace("0.6500   data arrival time", "0.65O0   data arrival time"))


def test_paths_unparsed_line_and_no_path():
    warning = "Warning 198: rca4_bitloom.v line 11, module bl_fa_1 not found. Creating black box for bit0.\n"
    with pytest.raises(RippleError, match=r":1: unparsed line: Warning 198"):
        parse_paths(warning + report())
    empty = report().replace(section("CO", "rise", 0.65), "path CI CO rise\nNo paths found.\n")
    with pytest.raises(RippleError, match=r"no path from CI to CO \(rise\)"):
        parse_paths(empty)


def test_worst_of_rise_and_fall():
    rise = Arrival("CI", "CO", "rise", 0.65, ())
    fall = Arrival("CI", "CO", "fall", 0.56, ())
    assert worst(rise, fall) is rise
    assert worst(fall, rise) is rise
    later_fall = Arrival("CI", "CO", "fall", 0.70, ())
    assert worst(rise, later_fall) is later_fall
    assert worst(later_fall, rise) is later_fall


# MISSING INPUTS
def test_missing_inputs_named(tmp_path, kit):
    liberty = kit / KIT_LIBERTY.format(corner="typ_1p20V_25C")
    with pytest.raises(RippleError, match=r"none\.lib is missing \(the Liberty to time with\)"):
        time_adder(tmp_path / "none.lib", ripple.STRUCTURAL, tmp_path / "out.sta")
    with pytest.raises(RippleError, match=r"none\.v is missing \(the adder's netlist\)"):
        time_adder(liberty, tmp_path / "none.v", tmp_path / "out.sta")
    with pytest.raises(RippleError, match=r"none\.lib is missing \(the kit's Liberty\)"):
        synthesise(tmp_path / "none.lib", tmp_path)


def test_sta_failure_raises(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (garbled) {\n  cell (\n")
    with pytest.raises(RippleError, match=r"^sta exit code [1-9]"):
        time_adder(garbled, ripple.STRUCTURAL, tmp_path / "out.sta")


# REAL FLOW
def test_kit_adder_typical(tmp_path, kit):
    liberty = kit / KIT_LIBERTY.format(corner="typ_1p20V_25C")
    mapping = synthesise(liberty, tmp_path)
    assert sum(mapping.cells.values()) > 0
    assert all(cell.startswith("sg13g2_") for cell in mapping.cells)
    assert mapping.area_um2 > 0
    timing = time_adder(liberty, mapping.netlist, tmp_path / "kit.sta")
    assert 0.1 < timing.carry.time_ns < 5
    assert 0.1 < timing.sum.time_ns < 5


def test_carry_chain_is_the_sum_of_four_arcs(tmp_path):
    """STA's CI to CO3 against a second computation: the CI to CO tables of bl_fa_1, each stage loaded by
    the next CI and fed the slew of the stage before. With no case set, STA takes at each stage the
    greatest delay and slew of the CI to CO groups, one for each held state of A and B, and it carries
    the worst slew at a pin over all its arcs, so the slew at each CO is also that of A and B to CO from
    their input transition."""
    cell = read_cell(LIBERTY, "bl_fa_1")
    where = f"{LIBERTY.name}: bl_fa_1"
    groups = [group for group in find(cell, "pin", "CO").get_groups("timing") if text(group["related_pin"]) == "CI"]
    assert {text(group["timing_sense"]) for group in groups} == {"positive_unate"}
    whens = [text(group["when"]) for group in groups]
    assert len(whens) == 2
    tables = [timing_tables(cell, "CO", "CI", where, when) for when in whens]
    sides = [timing_tables(cell, "CO", pin, where, text(group["when"]))
             for pin in ("A", "B") for group in find(cell, "pin", "CO").get_groups("timing")
             if text(group["related_pin"]) == pin]
    assert len(sides) == 4
    carry_in = find(cell, "pin", "CI")

    timed = time_adder(LIBERTY, ripple.STRUCTURAL, tmp_path / "ours.sta")
    totals = []
    for edge in ("rise", "fall"):
        # STA loads a net by the top of each pin's capacitance range in a max path
        next_ci = max(carry_in[f"{edge}_capacitance_range"])
        slew, total = SLEW_NS, 0.0
        for bit in range(4):
            load = next_ci if bit < 3 else LOAD_PF
            total += max(interpolate(table[(edge, "delay")], slew, load) for table in tables)
            slew = max([interpolate(table[(edge, "slew")], slew, load) for table in tables]
                       + [interpolate(table[(edge, "slew")], SLEW_NS, load) for table in sides])
        arrival = timed.arrivals[("CO", edge)]
        assert [stage.cell for stage in arrival.stages[1:-1]] == ["bl_fa_1"] * 4
        assert arrival.time_ns == pytest.approx(total, rel=0.01), edge
        totals.append(total)
    assert timed.carry.time_ns == pytest.approx(max(totals), rel=0.01)
