from pathlib import Path

import pytest

from bit_loom.characterise.liberty import cell_group, read_library, timing_tables, write_liberty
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


def test_specify_needs_its_grid_point(liberty):
    with pytest.raises(SpecifyError, match="no point 0.0966"):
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


def test_committed_specify_delays_are_the_liberty_entries():
    from bit_loom.specify import LOAD_PF, SLEW_NS
    liberty = Path("lib/bitloom_typ_1p20V_25C.lib")
    tables = timing_tables(cell_group(read_library(liberty), "bl_inv_1"), "Y", "A")
    slews, loads, rise = tables[("rise", "delay")]
    fall = tables[("fall", "delay")][2]
    i, j = slews.index(SLEW_NS), loads.index(LOAD_PF)
    assert f"(A => Y) = ({rise[i][j]:.3f}, {fall[i][j]:.3f});" in Path("verilog/bl_inv_1.v").read_text()
