import re
from pathlib import Path

import pytest

from bit_loom.characterise.liberty import cell_group, read_cell, read_library
from bit_loom.compare import (FANOUT, PAIRS, START_SLEW_NS, CompareError, Register, RegisterRow, area_rows, compare,
                              flop_figures, write_report)
from bit_loom.paths import kit_root

CASES = Path("tests/cases")
COUNTER = CASES / "bl_tcnt_1_typ.lib"
COUNTER_HAND = CASES / "bl_tcnt_1_hand.lib"
KIT_FLOP = CASES / "sg13g2_dfrbp_1_hand.lib"
COUNTER_BIT = Register("bl_tcnt_1", "sg13g2_dfrbp_1", "T", "D")
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"

# Coefficients (a, b, c, d) of a + b x + c y + d x y in each case's tables, x the first index and y
# the second, and (a, b) of a + b x in its one-index tables. A bilinear reading of them is exact.
COUNTER_PLANES = {
    ("Q", "rise"): (0.20, 0.30, 4.0, 2.0), ("Q", "fall"): (0.22, 0.25, 3.0, 1.5),
    ("setup", "rise"): (0.05, 0.2, 0.1, 1.0), ("setup", "fall"): (0.06, 0.25, 0.05, 0.5),
    ("hold", "rise"): (-0.02, 0.1, 0.15, 0.4), ("hold", "fall"): (-0.03, 0.12, 0.2, 0.3),
    ("Q", "rise_power"): (0.004, 0.002, 0.01, 0.0), ("Q", "fall_power"): (0.003, 0.001, 0.008, 0.0),
    ("Q_N", "rise_power"): (0.005, 0.002, 0.012, 0.0), ("Q_N", "fall_power"): (0.0035, 0.001, 0.009, 0.0),
    ("CLK", "fall_power"): (0.002, 0.001),
}
COUNTER_CLK_PF = 0.0032
KIT_PLANES = {
    ("Q", "rise"): (0.12, 0.25, 3.0, 1.0), ("Q", "fall"): (0.14, 0.20, 2.5, 1.2),
    ("setup", "rise"): (0.08, 0.3, -0.1, 0.5), ("setup", "fall"): (0.07, 0.2, -0.15, 0.4),
    ("hold", "rise"): (-0.01, 0.05, 0.1, 0.2), ("hold", "fall"): (0.0, 0.08, 0.12, 0.1),
    ("Q", "rise_power"): (0.003, 0.002, 0.012, 0.001), ("Q", "fall_power"): (0.0027, 0.0015, 0.011, 0.002),
    ("Q_N", "rise_power"): (0.0027, 0.0015, 0.011, 0.002), ("Q_N", "fall_power"): (0.003, 0.002, 0.012, 0.001),
    ("CLK", "fall_power"): (0.0015, 0.002),
}
KIT_CLK_PF = 0.0028


def plane(coefficients, x, y):
    a, b, c, d = coefficients
    return a + b * x + c * y + d * x * y


def hand_figures(planes, clock_pf):
    """Delay, setup, hold and energy per toggle worked from the coefficients."""
    x, load = START_SLEW_NS, FANOUT * clock_pf
    delay = (plane(planes[("Q", "rise")], x, load) + plane(planes[("Q", "fall")], x, load)) / 2
    setup = max(plane(planes[("setup", way)], x, x) for way in ("rise", "fall"))
    hold = max(plane(planes[("hold", way)], x, x) for way in ("rise", "fall"))
    up = plane(planes[("Q", "rise_power")], x, load) + plane(planes[("Q_N", "fall_power")], x, load)
    down = plane(planes[("Q", "fall_power")], x, load) + plane(planes[("Q_N", "rise_power")], x, load)
    clock = planes[("CLK", "fall_power")][0] + planes[("CLK", "fall_power")][1] * x
    return load, delay, setup, hold, (up + down) / 2 + clock


def figures(path, cell="bl_tcnt_1", data="T", **options):
    return flop_figures(cell_group(read_library(path), cell), "CLK", data, "Q", "Q_N", where=str(path), **options)


def edited(tmp_path, source, old, new, count=1):
    text = Path(source).read_text()
    assert text.count(old) == count, old
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new))
    return path


def without(tmp_path, source, after, header):
    """The Liberty without the first group whose header starts with header past the text after."""
    text = Path(source).read_text()
    start = text.index(header, text.index(after))
    first = text.rfind("\n", 0, start) + 1
    depth = 0
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    path = tmp_path / Path(source).name
    path.write_text(text[:first] + text[end + 2:])
    return path


# READING BY HAND

def test_counter_bit_by_hand():
    load, delay, setup, hold, energy = hand_figures(COUNTER_PLANES, COUNTER_CLK_PF)
    # the case's setup is worse on T falling and its hold on T rising
    assert plane(COUNTER_PLANES[("setup", "fall")], 0.0966, 0.0966) > plane(COUNTER_PLANES[("setup", "rise")],
                                                                            0.0966, 0.0966)
    assert plane(COUNTER_PLANES[("hold", "rise")], 0.0966, 0.0966) > plane(COUNTER_PLANES[("hold", "fall")],
                                                                          0.0966, 0.0966)
    assert (load, delay, setup, hold, energy) == pytest.approx((0.0128, 0.28352884, 0.09364578, 0.007882624, 0.010386),
                                                               rel=1e-6)

    flop = figures(COUNTER)
    assert flop.load_pf == pytest.approx(load, rel=1e-9)
    assert flop.delay_ns == pytest.approx(delay, rel=1e-6)
    assert flop.setup_ns == pytest.approx(setup, rel=1e-6)
    assert flop.hold_ns == pytest.approx(hold, rel=1e-6)
    assert flop.energy_pj == pytest.approx(energy, rel=1e-6)


def test_kit_flip_flop_by_hand():
    load, delay, setup, hold, energy = hand_figures(KIT_PLANES, KIT_CLK_PF)
    # the other way round from the counter bit: setup worse on D rising, hold on D falling
    assert plane(KIT_PLANES[("setup", "rise")], 0.0966, 0.0966) > plane(KIT_PLANES[("setup", "fall")], 0.0966, 0.0966)
    assert plane(KIT_PLANES[("hold", "fall")], 0.0966, 0.0966) > plane(KIT_PLANES[("hold", "rise")], 0.0966, 0.0966)
    flop = figures(KIT_FLOP, "sg13g2_dfrbp_1", "D")
    assert (flop.load_pf, flop.delay_ns, flop.setup_ns, flop.hold_ns, flop.energy_pj) == pytest.approx(
        (load, delay, setup, hold, energy), rel=1e-6)


def test_linear_hand_case_by_hand():
    # 4 x 4.2 fF; every table of this case is linear in each index, from its first entry
    flop = figures(COUNTER_HAND, energy=False)
    dx, dy, dc = 0.0966 - 0.0186, 0.0168 - 0.001, 0.0966 - 0.0186
    rise = 0.18865 + 0.25 * dx + 4.0 * dy
    fall = 0.167592 + 0.22 * dx + 3.5 * dy
    assert flop.delay_ns == pytest.approx((rise + fall) / 2, rel=1e-5)
    # setup falling 144.3 ps over rising 129.3, hold falling -16.5 ps over rising -23.6
    assert flop.setup_ns == pytest.approx(0.12872 + 0.28 * dc - 0.08 * dc, rel=1e-5)
    assert flop.hold_ns == pytest.approx(-0.027396 + 0.04 * dc + 0.1 * dc, rel=1e-5)
    assert flop.energy_pj is None


def test_kit_own_liberty_by_hand():
    path = kit_root() / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{TYPICAL}.lib"
    flop = flop_figures(read_cell(path, "sg13g2_dfrbp_1"), "CLK", "D", "Q", "Q_N", energy=False)
    # 0.0966 ns is the kit's second slew, so the delay is read along the load alone
    load = 4 * 0.00279631
    y = (load - 0.001) / (0.0234 - 0.001)
    rise = 0.227802 + y * (0.286641 - 0.227802)
    fall = 0.210076 + y * (0.261551 - 0.210076)
    assert flop.load_pf == pytest.approx(load, rel=1e-9)
    assert flop.delay_ns == pytest.approx((rise + fall) / 2, rel=1e-9)

    # the same share of the first slew step on both pins of a 4 x 4 table
    x = (0.0966 - 0.0186) / (0.51636 - 0.0186)

    def corner(first, across, down, diagonal):
        return (1 - x) ** 2 * first + x * (1 - x) * (across + down) + x * x * diagonal

    setup = max(corner(0.112479, 0.0401797, 0.271798, 0.185892), corner(0.114924, -0.0122326, 0.294261, 0.170613))
    hold = max(corner(-0.0562394, -0.00274232, -0.189436, -0.137509), corner(-0.0317875, 0.0696366, -0.189436,
                                                                             -0.094219))
    assert flop.setup_ns == pytest.approx(setup, rel=1e-9)
    assert flop.hold_ns == pytest.approx(hold, rel=1e-9)


# THE WORSE OF RISE AND FALL

@pytest.mark.parametrize("source, cell, data", [(COUNTER, "bl_tcnt_1", "T"), (KIT_FLOP, "sg13g2_dfrbp_1", "D")])
def test_worse_constraint_in_both_orders(tmp_path, source, cell, data):
    text = source.read_text()
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text.replace("rise_constraint", "@").replace("fall_constraint", "rise_constraint")
                       .replace("@", "fall_constraint"))
    original, turned = figures(source, cell, data), figures(swapped, cell, data)
    assert (turned.setup_ns, turned.hold_ns) == pytest.approx((original.setup_ns, original.hold_ns), rel=1e-12)


@pytest.mark.parametrize("way", ["rise", "fall"])
def test_worse_constraint_follows_a_raised_entry(tmp_path, way):
    # raising one constraint's table above the other moves the result to it
    header = f"{way}_constraint (bitloom_constraint_3x3)"
    text = COUNTER.read_text()
    start = text.index("values", text.index(header, text.index("timing_type : setup_rising")))
    end = text.index(";", start)
    values = re.sub(r"-?\d+\.\d+", lambda number: f"{float(number.group()) + 1:.6g}", text[start:end])
    raised = text[:start] + values + text[end:]
    path = tmp_path / "raised.lib"
    path.write_text(raised)
    setup = figures(path).setup_ns
    assert setup == pytest.approx(1.0 + plane(COUNTER_PLANES[("setup", way)], 0.0966, 0.0966), rel=1e-6)


# MISSING AND GARBLED TABLES

@pytest.mark.parametrize("after, header, message", [
    ("pin (Q) {", "cell_fall (", "Q from CLK: no cell_fall"),
    ("pin (Q) {", "cell_rise (", "Q from CLK: no cell_rise"),
    ("timing_type : setup_rising", "fall_constraint (", "T setup_rising: no fall_constraint"),
    ("timing_type : hold_rising", "rise_constraint (", "T hold_rising: no rise_constraint"),
    ("pin (Q) {", "internal_power ()", "no internal_power of Q from CLK"),
    ("pin (Q_N) {", "fall_power (", "Q_N from CLK has no fall_power"),
    ('when : "RESET_B&T";', "fall_power (", "CLK internal_power has no fall_power"),
    ('when : "!RESET_B|(RESET_B&!T)";', "internal_power ()",
     "0 internal_power groups of CLK hold while it toggles the state"),
])
def test_missing_table_fails_naming_it(tmp_path, after, header, message):
    path = without(tmp_path, COUNTER, after, header)
    with pytest.raises(CompareError, match=message):
        figures(path)


def test_hand_case_without_energy_fails_naming_it():
    with pytest.raises(CompareError, match="bl_tcnt_1: no internal_power of Q from CLK"):
        figures(COUNTER_HAND)


def test_missing_timing_group_fails(tmp_path):
    path = edited(tmp_path, COUNTER, "timing_type : hold_rising;", "timing_type : hold_falling;")
    with pytest.raises(CompareError, match="0 hold_rising timing groups of T from CLK"):
        figures(path)


def test_missing_or_garbled_clock_capacitance_fails(tmp_path):
    path = edited(tmp_path, COUNTER, "      capacitance : 0.0032;\n", "")
    with pytest.raises(CompareError, match="CLK has no capacitance"):
        figures(path)
    path = edited(tmp_path, COUNTER, "capacitance : 0.0032;", "capacitance : fast;")
    with pytest.raises(CompareError, match="CLK capacitance 'fast' is not a number"):
        figures(path)


def test_garbled_table_fails(tmp_path):
    path = edited(tmp_path, COUNTER, '"0.21004, 0.2868, 1.014"', '"0.21004, 0.2868"')
    with pytest.raises(CompareError, match="Q from CLK, cell_rise: cannot read the table"):
        figures(path)


def test_load_at_the_table_edge_reads_and_past_it_fails(tmp_path):
    # four clock pins of 50 fF load the outputs with 0.2 pF, the last load of the tables
    path = edited(tmp_path, COUNTER, "capacitance : 0.0032;", "capacitance : 0.05;")
    assert figures(path).load_pf == pytest.approx(0.2)
    path = edited(tmp_path, COUNTER, "capacitance : 0.0032;", "capacitance : 0.05001;")
    with pytest.raises(CompareError, match="outside the table"):
        figures(path)


def test_slew_at_the_clock_energy_edge_reads_and_past_it_fails(tmp_path):
    # the clock's own energy starts at 0.02 ns, the other tables too
    assert figures(COUNTER, slew=0.02).energy_pj > 0
    with pytest.raises(CompareError, match="outside the table"):
        figures(COUNTER, slew=0.0199)


# ROWS AND REPORT

def test_register_pair_is_in_the_comparison():
    assert PAIRS[0].slice == "bl_inv_1"
    assert COUNTER_BIT in PAIRS
    assert COUNTER_BIT.kit_cells == ("sg13g2_dfrbp_1",)


def test_counter_bit_rows_at_both_corners(tmp_path):
    slow = edited(tmp_path, COUNTER, "capacitance : 0.0032;", "capacitance : 0.0036;")
    ours = {TYPICAL: COUNTER, SLOW: slow}
    kit = {TYPICAL: KIT_FLOP, SLOW: KIT_FLOP}
    rows = compare([TYPICAL, SLOW], ours, kit, kit, (COUNTER_BIT,))
    assert [row.corner for row in rows] == [TYPICAL, SLOW]
    assert all(isinstance(row, RegisterRow) for row in rows)
    typical, slower = rows
    _, delay, _, _, energy = hand_figures(COUNTER_PLANES, COUNTER_CLK_PF)
    _, kit_delay, _, _, kit_energy = hand_figures(KIT_PLANES, KIT_CLK_PF)
    assert typical.delay_ratio == pytest.approx(delay / kit_delay, rel=1e-6)
    assert typical.energy_ratio == pytest.approx(energy / kit_energy, rel=1e-6)
    assert slower.flop.load_pf == pytest.approx(0.0144)
    assert typical.kit_own.delay_ns == pytest.approx(kit_delay, rel=1e-6)
    assert typical.kit_own.energy_pj is None

    areas = area_rows({"bl_tcnt_1": (277.2, 26.3, 5.04)}, KIT_FLOP, (COUNTER_BIT,))
    assert areas == [("bl_tcnt_1", 277.2, 26.3, pytest.approx(26.3 * 5.04), "sg13g2_dfrbp_1", 52.6176)]
    text = write_report(tmp_path / "kit_comparison.md", rows, areas, [("slices", "made-up")]).read_text()
    assert "| bl_tcnt_1 | 277.2 | 26.30 | 132.55 | sg13g2_dfrbp_1 | 52.62 | 5.3 | 2.52 |" in text
    assert "## Counter bit against the kit's flip-flop" in text
    assert (f"| bl_tcnt_1 CLK to Q | sg13g2_dfrbp_1 CLK to Q | {TYPICAL} | 12.80 / 11.20 | {delay * 1e3:.1f} "
            f"| {kit_delay * 1e3:.1f} | {kit_delay * 1e3:.1f} | {delay / kit_delay:.2f} | {energy * 1e3:.2f} "
            f"| {kit_energy * 1e3:.2f} | {energy / kit_energy:.2f} |") in text
    assert f"| bl_tcnt_1 | sg13g2_dfrbp_1 | {TYPICAL} | 93.6 / 104.0 / 104.0 | 7.9 / 20.3 / 20.3 |" in text


def test_counter_bit_missing_from_our_liberty_fails(tmp_path):
    kit = {TYPICAL: KIT_FLOP}
    with pytest.raises(CompareError, match="no cell bl_tcnt_1"):
        compare([TYPICAL], {TYPICAL: KIT_FLOP}, kit, kit, (COUNTER_BIT,))
    with pytest.raises(CompareError, match="no cell sg13g2_dfrbp_1"):
        compare([TYPICAL], {TYPICAL: COUNTER}, {TYPICAL: COUNTER}, kit, (COUNTER_BIT,))
