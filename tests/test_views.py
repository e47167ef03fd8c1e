from pathlib import Path

import pytest

from bit_loom.characterise.liberty import cell_group, read_library, text, timing_tables, write_liberty
from bit_loom.compare import CompareError, fanout_stage
from bit_loom.specify import SpecifyError, specify_block, write_verilog
from test_characterise import TYPICAL, fake_result

CASES = Path("tests/cases")


# KIT COMPARISON ARITHMETIC

def test_fanout_of_four_by_hand():
    stage = fanout_stage(cell_group(read_library(CASES / "fo4_inverter.lib"), "hand_inv"), "A", "Y")
    # load 4 x 2 fF; the chain settles at input slews of 0.10 (rise) and 0.05 ns (fall) at once
    assert stage.load_pf == pytest.approx(0.008)
    assert (stage.rise_slew_ns, stage.fall_slew_ns) == pytest.approx((0.1, 0.05))

    # an inverter's output rises on the input's fall, at slew 0.05 (an eighth of the slew step)
    x_rise, x_fall, y = (0.05 - 0.04) / 0.08, (0.10 - 0.04) / 0.08, 0.5
    rise = (1 - x_rise) * (1 - y) * 0.10 + x_rise * (1 - y) * 0.14 + (1 - x_rise) * y * 0.20 + x_rise * y * 0.30
    fall = (1 - x_fall) * (1 - y) * 0.08 + x_fall * (1 - y) * 0.12 + (1 - x_fall) * y * 0.16 + x_fall * y * 0.26
    assert (rise, fall) == pytest.approx((0.15875, 0.1725))
    assert stage.rise_ns == pytest.approx(rise, rel=1e-9)
    assert stage.fall_ns == pytest.approx(fall, rel=1e-9)
    assert stage.delay_ns == pytest.approx(0.165625, rel=1e-9)

    energy_rise = 0.4375 * 0.002 + 0.0625 * 0.004 + 0.4375 * 0.003 + 0.0625 * 0.005
    energy_fall = 0.125 * 0.001 + 0.375 * 0.002 + 0.125 * 0.001 + 0.375 * 0.002
    assert stage.energy_pj == pytest.approx((energy_rise + energy_fall) / 2, rel=1e-9)


def test_fanout_load_outside_the_table_fails(tmp_path):
    text = (CASES / "fo4_inverter.lib").read_text().replace("capacitance : 0.002;", "capacitance : 0.004;")
    path = tmp_path / "wide_load.lib"
    path.write_text(text)
    with pytest.raises(CompareError, match="outside the table"):
        fanout_stage(cell_group(read_library(path), "hand_inv"), "A", "Y")


# SPECIFY

@pytest.fixture
def liberty(tmp_path):
    result, slews, loads = fake_result()
    return write_liberty(tmp_path / "test_typ.lib", "test", TYPICAL, [result], slews, loads, "a test")


def test_specify_takes_cell_rise_then_cell_fall(liberty, monkeypatch):
    monkeypatch.setattr("bit_loom.specify.SLEW_NS", 0.2)
    monkeypatch.setattr("bit_loom.specify.LOAD_PF", 0.01)
    tables = timing_tables(cell_group(read_library(liberty), "inv"), "Y", "A")
    rise, fall = tables[("rise", "delay")][2][1][1], tables[("fall", "delay")][2][1][1]
    assert (rise, fall) == pytest.approx((0.09, 0.095))
    assert "(A => Y) = (0.090, 0.095);" in specify_block(liberty, "inv")


def test_specify_reads_between_the_grid_points(liberty, monkeypatch):
    # a quarter of the slew step and half the load step, read as a timer reads the table
    monkeypatch.setattr("bit_loom.specify.SLEW_NS", 0.125)
    monkeypatch.setattr("bit_loom.specify.LOAD_PF", 0.0055)
    rise = 0.75 * 0.5 * (0.05 + 0.06) + 0.25 * 0.5 * (0.07 + 0.09)
    fall = rise + 0.005
    assert f"(A => Y) = ({rise:.3f}, {fall:.3f});" in specify_block(liberty, "inv")


def test_specify_point_outside_the_tables_fails(liberty):
    # the test tables run from 0.1 to 0.2 ns, so the default 0.0966 ns lies outside
    with pytest.raises(SpecifyError, match="lies outside the table"):
        specify_block(liberty, "inv")


def test_specify_block_is_replaced_not_added(liberty, tmp_path, monkeypatch):
    monkeypatch.setattr("bit_loom.specify.SLEW_NS", 0.1)
    monkeypatch.setattr("bit_loom.specify.LOAD_PF", 0.001)
    model = tmp_path / "inv.v"
    model.write_text("// Inverter.\nmodule inv (A, Y);\n    input A;\n    output Y;\n\n    not (Y, A);\nendmodule\n")
    once = write_verilog(model, liberty, tmp_path / "once" / "inv.v")
    twice = write_verilog(once, liberty, tmp_path / "twice" / "inv.v")
    assert once.read_text() == twice.read_text()
    assert once.read_text().count("endspecify") == 1


def test_model_with_two_modules_fails(liberty, tmp_path):
    model = tmp_path / "inv.v"
    model.write_text("module inv (A, Y);\nendmodule\nmodule other ();\nendmodule\n")
    with pytest.raises(SpecifyError, match="one endmodule"):
        write_verilog(model, liberty, tmp_path / "out.v")


def test_committed_specify_delays_are_the_liberty_read_at_their_point():
    from bit_loom.characterise.liberty import interpolate
    from bit_loom.specify import LOAD_PF, SLEW_NS
    liberty = Path("lib/bitloom_typ_1p20V_25C.lib")
    tables = timing_tables(cell_group(read_library(liberty), "bl_inv_1"), "Y", "A")
    rise, fall = (interpolate(tables[(way, "delay")], SLEW_NS, LOAD_PF) for way in ("rise", "fall"))
    assert f"(A => Y) = ({rise:.3f}, {fall:.3f});" in Path("verilog/bl_inv_1.v").read_text()


# COMMITTED LIBERTY

@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_every_inout_pin_of_the_committed_liberty_has_a_capacitance(corner):
    library = read_library(Path(f"lib/bitloom_{corner}.lib"))
    inout = [(str(cell.args[0]), pin) for cell in library.get_groups("cell") for pin in cell.get_groups("pin")
             if text(pin["direction"] or "") == "inout"]
    assert inout, "no inout pin at all"
    bare = [f"{cell}/{pin.args[0]}" for cell, pin in inout if pin["capacitance"] is None]
    assert not bare, f"{len(bare)} of {len(inout)} inout pins without a capacitance: {' '.join(bare)}"


# ARCS SPLIT BY WHEN

@pytest.fixture
def xor_liberty(tmp_path):
    from bit_loom.characterise.arcs import arcs
    from bit_loom.characterise.run import ArcResult, CellResult, Tables
    from test_characterise import spec

    slews, loads = (0.02, 0.2), (0.001, 0.01)
    cell = spec("xor", ("A", "B", "X", "VDD", "VSS"), X="A^B")
    results = []
    # each arc gets its own delay and energy, 10 to 40 ps and 1 to 4 fJ
    for number, arc in enumerate(arcs("xor", cell.functions), start=1):
        tables = Tables([[0.01 * number] * 2] * 2, [[0.03] * 2] * 2, [[0.001 * number] * 2] * 2)
        results.append(ArcResult(arc, tables, tables))
    result = CellResult(cell, TYPICAL, results,
                        {pin: {"rise": 0.001, "fall": 0.001, "rise_range": (0.001, 0.001),
                               "fall_range": (0.001, 0.001)} for pin in "AB"},
                        [({"A": a, "B": b}, 10.0) for a in (0, 1) for b in (0, 1)], slews, loads)
    path = write_liberty(tmp_path / "xor_typ.lib", "test", TYPICAL, [result], slews, loads, "a test")
    return path, {(arc.arc.pin, arc.arc.when): number for number, arc in enumerate(results, start=1)}


def test_power_and_datasheet_follow_when(xor_liberty, tmp_path, monkeypatch):
    from bit_loom.characterise.liberty import power_tables
    from bit_loom.datasheet import write_datasheet

    path, numbers = xor_liberty
    group = cell_group(read_library(path), "xor")
    for (pin, when), number in numbers.items():
        assert power_tables(group, "X", pin, when=when)["rise"][2][0][0] == pytest.approx(0.001 * number)

    monkeypatch.setattr("bit_loom.datasheet.SLEW_NS", 0.02)
    monkeypatch.setattr("bit_loom.datasheet.LOADS_PF", (0.001, 0.01))
    lef = tmp_path / "xor.lef"
    lef.write_text("".join(f"  PIN {pin}\n    DIRECTION {way} ;\n    USE SIGNAL ;\n  END {pin}\n"
                           for pin, way in (("A", "INPUT"), ("B", "INPUT"), ("X", "OUTPUT"))))
    sheet = write_datasheet("xor", "exclusive or", {"typ_1p20V_25C": path}, lef, (55.0, 5.04, 3.0),
                            tmp_path / "xor.md").read_text()
    number = numbers[("A", "B")]
    assert f"| A to X when B | energy, rise (fJ) | {number:.2f} | {number:.2f} |" in sheet
    assert f"| A to X when B | delay, rise (ps) | {10 * number:.1f} |" in sheet


def test_fanout_of_four_takes_the_slowest_when_group(xor_liberty):
    path, numbers = xor_liberty
    stage = fanout_stage(cell_group(read_library(path), "xor"), "A", "X")
    slowest = max(number for (pin, _), number in numbers.items() if pin == "A")
    assert stage.delay_ns == pytest.approx(0.01 * slowest)
