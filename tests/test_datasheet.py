import re
import shutil
import subprocess
import sys

import pytest

from bit_loom.characterise.liberty import cell_group, interpolate, read_library, text, timing_tables
from bit_loom.datasheet import SLEW_NS, delay_figure
from bit_loom.paths import MissingInputError, require
from bit_loom.paths import BUILD, ROOT
from pathlib import Path
from test_cli import bit_loom, one_line_error

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
LIBERTIES = [ROOT / "lib" / f"bitloom_{corner}.lib" for corner in CORNERS]


# DELAY PLOT

def test_delay_plot_has_a_row_of_panels_for_each_output():
    groups = {corner: cell_group(read_library(path), "bl_ha_1") for corner, path in zip(CORNERS, LIBERTIES)}
    outputs = [pin for pin in groups[CORNERS[0]].get_groups("pin") if text(pin["direction"]) == "output"]
    figure = delay_figure(groups, outputs, "bl_ha_1")
    titles = [axis.get_title() for axis in figure.axes]
    assert titles == [f"{output} at {corner}" for output in ("CO", "S") for corner in CORNERS]

    # a rise and a fall line for each arc, CO from A and B, S from A and B under two conditions each
    assert [len(axis.get_lines()) for axis in figure.axes] == [4, 4, 8, 8]
    table = timing_tables(groups[CORNERS[0]], "CO", "A")[("rise", "delay")]
    rise = figure.axes[0].get_lines()[0].get_ydata()
    assert list(rise) == pytest.approx([interpolate(table, SLEW_NS, load) * 1e3 for load in table[1]])

    # each row's legend lies right of its panels and inside the figure
    figure.draw_without_rendering()
    for row in (figure.axes[1], figure.axes[3]):
        legend = row.get_legend().get_window_extent()
        assert legend.x0 > row.get_window_extent().x1
        assert legend.x1 <= figure.bbox.x1 and legend.y0 >= figure.bbox.y0


# PICTURES

@pytest.fixture(scope="module")
def two_builds(tmp_path_factory):
    """Two build folders with the same inverter views and committed Liberty files."""
    from bit_loom.build import build_cell
    from bit_loom.paths import RULE_TABLE, TEMPLATE, kit_root
    from bit_loom.rules import RuleTable
    from bit_loom.template import load_template

    root = tmp_path_factory.mktemp("pictures")
    one = root / "one"
    build_cell(ROOT / "cells" / "bl_inv_1.cdl", load_template(TEMPLATE, RuleTable.load(RULE_TABLE)), kit_root(),
               build=one)
    (one / "lib").mkdir()
    for path in LIBERTIES:
        shutil.copy(path, one / "lib")
    shutil.copytree(one, root / "two")
    return one, root / "two"


def test_pictures_are_rebuilt_byte_for_byte(two_builds):
    # separate processes, so that hash order or a cache cannot hide a difference
    runs = [subprocess.Popen([sys.executable, "-m", "bit_loom.cli", "datasheet", "bl_inv_1", "--build", build],
                             cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
            for build in two_builds]
    for run in runs:
        assert run.wait() == 0, run.stderr.read()
    one, two = (build / "datasheets" for build in two_builds)
    for name in ("bl_inv_1_layout.png", "bl_inv_1_delay.png"):
        assert (one / name).read_bytes() == (two / name).read_bytes()
        assert len((one / name).read_bytes()) < 200_000
    sheet = (one / "bl_inv_1.md").read_text()
    assert "](bl_inv_1_layout.png)" in sheet and "](bl_inv_1_delay.png)" in sheet


# MISSING INPUTS

def test_missing_input_in_build_names_the_make_target():
    with pytest.raises(MissingInputError, match=r"^build/lib/none\.lib is missing: run make lib$"):
        require(BUILD / "lib" / "none.lib", "bit-loom characterise signoff/bitloom.toml", "lib")


@pytest.mark.parametrize("liberty, target", [(False, "make lib"), (True, "make cells")])
def test_datasheet_without_its_inputs_names_the_target(tmp_path, liberty, target):
    if liberty:
        (tmp_path / "lib").mkdir()
        for path in LIBERTIES:
            shutil.copy(path, tmp_path / "lib")
    line = one_line_error(bit_loom("datasheet", "bl_inv_1", "--build", tmp_path, cwd=ROOT))
    missing = "lef/bl_inv_1.lef" if liberty else "lib/bitloom_typ_1p20V_25C.lib"
    assert line.startswith(f"bit-loom: {tmp_path / missing} is missing: run ")
    assert f"({target} for build/)" in line


def test_compare_before_the_kit_run_names_make_kitref(tmp_path):
    (tmp_path / "lib").mkdir()
    for path in LIBERTIES:
        shutil.copy(path, tmp_path / "lib")
    line = one_line_error(bit_loom("compare", "--build", tmp_path, cwd=ROOT))
    assert f"{tmp_path}/lib/kitref_typ_1p20V_25C.lib is missing" in line
    assert "bit-loom characterise signoff/kitref.toml" in line and "(make kitref for build/)" in line


# SEQUENTIAL DATASHEET

from bit_loom.datasheet import DatasheetError, LOADS_PF, write_datasheet
from test_verilog import CONSTRAINTS, COUNTER, DELAYS, KIT_LIBERTY, WIDTHS, edited, plane, without_group

COUNTER_PINS = (("T", "INPUT"), ("CLK", "INPUT"), ("RESET_B", "INPUT"), ("Q", "OUTPUT"), ("Q_N", "OUTPUT"))


def counter_sheet(tmp_path, typical=COUNTER):
    """The sheet at two corners, the slow one a copy with its own period and leakage."""
    lef = tmp_path / "bl_tcnt_1.lef"
    lef.write_text("".join(f"  PIN {pin}\n    DIRECTION {way} ;\n    USE SIGNAL ;\n  END {pin}\n"
                           for pin, way in COUNTER_PINS))
    slow = tmp_path / "slow" / "bl_tcnt_1_slow.lib"
    slow.parent.mkdir(exist_ok=True)
    slow.write_text(Path(typical).read_text().replace("min_period : 0.55;", "min_period : 0.7;"))
    libraries = {"typ_1p20V_25C": typical, "slow_1p08V_125C": slow}
    return write_datasheet("bl_tcnt_1", "toggle flip-flop", libraries, lef, (55.0, 5.04, 9.0),
                           tmp_path / "bl_tcnt_1.md").read_text()


def test_counter_sheet_has_every_sequential_figure(tmp_path):
    sheet = counter_sheet(tmp_path)
    x = SLEW_NS
    load = LOADS_PF[2]
    assert f"| CLK rising to Q | delay, rise (ps) | " in sheet
    row = next(line for line in sheet.splitlines() if line.startswith("| CLK rising to Q_N | delay, fall (ps) |"))
    assert row.split(" | ")[4] == f"{plane(DELAYS[('Q_N', 'fall')], x, load) * 1e3:.1f}"
    row = next(line for line in sheet.splitlines() if line.startswith("| RESET_B falling to Q (clear) | delay, fall"))
    assert row.split(" | ")[2] == f"{plane(DELAYS[('Q', 'clear')], x, LOADS_PF[0]) * 1e3:.1f}"
    assert "RESET_B falling to Q (clear) | delay, rise" not in sheet
    assert "| RESET_B falling to Q_N (preset) | delay, rise (ps) |" in sheet

    def check(name, way):
        return f"{plane(CONSTRAINTS[(name, way)], x, x) * 1e3:.1f}"

    for label, value in (("setup, T rising to CLK rising", check("setup", "rise")),
                         ("setup, T falling to CLK rising", check("setup", "fall")),
                         ("hold, T rising to CLK rising", check("hold", "rise")),
                         ("hold, T falling to CLK rising", check("hold", "fall")),
                         ("recovery, RESET_B rising to CLK rising", check("recovery", "rise")),
                         ("removal, RESET_B rising to CLK rising", check("removal", "rise"))):
        assert f"| {label} | {value} | {value} |" in sheet
    for label, (pin, way) in (("CLK high", ("CLK", "rise")), ("CLK low", ("CLK", "fall")),
                              ("RESET_B low", ("RESET_B", "fall"))):
        a, b = WIDTHS[(pin, way)]
        assert f"| pulse width, {label} | {(a + b * x) * 1e3:.1f} |" in sheet
    # the corners differ in their period, so the columns cannot be exchanged unseen
    assert "| period, CLK | 550.0 | 700.0 |" in sheet


def test_counter_energy_per_toggle_by_hand(tmp_path):
    sheet = counter_sheet(tmp_path)
    x = SLEW_NS
    # the clock pin's own energy while toggling, a 1-D table a + b x, and each output's energy
    # a + b x + c y (pJ)
    # the toggling group's rise is 0, as the characteriser writes it
    clock = 0.002 + 0.001 * x
    outputs = {("Q", "rise"): (0.004, 0.002, 0.01), ("Q", "fall"): (0.003, 0.001, 0.008),
               ("Q_N", "rise"): (0.005, 0.002, 0.012), ("Q_N", "fall"): (0.0035, 0.001, 0.009)}
    values = []
    for load in LOADS_PF:
        energy = {key: a + b * x + c * load for key, (a, b, c) in outputs.items()}
        values.append(clock + (energy[("Q", "rise")] + energy[("Q_N", "fall")]
                               + energy[("Q", "fall")] + energy[("Q_N", "rise")]) / 2)
    assert ("| CLK rising, outputs toggling | energy per toggle (fJ) | "
            + " | ".join(f"{value * 1e3:.2f}" for value in values) + " |") in sheet


@pytest.mark.parametrize("marker, after, message", [
    (None, "min_period : 0.55;", "CLK has no min_period"),
    (None, "timing_type : removal_rising;", "0 removal_rising timing groups of RESET_B from CLK"),
    (None, "timing_type : hold_rising;", "0 hold_rising timing groups of T from CLK"),
    (None, "timing_type : clear;", "0 clear timing groups of Q from RESET_B"),
    (None, "timing_type : preset;", "0 preset timing groups of Q_N from RESET_B"),
    ("fall_constraint (", "timing_type : setup_rising;", "bl_tcnt_1 T setup_rising from CLK: no fall_constraint"),
    ("fall_constraint (", 'related_pin : "CLK";\n        timing_type : min_pulse_width;',
     "bl_tcnt_1 CLK min_pulse_width from CLK: no fall_constraint"),
    ("internal_power (", 'when : "!RESET_B|(RESET_B&!T)";',
     "0 internal_power groups of CLK hold while it toggles the state"),
])
def test_counter_sheet_with_a_figure_missing_fails(tmp_path, marker, after, message):
    if marker is None and after.startswith("min_period"):
        path = edited(tmp_path, "      min_period : 0.55;\n", "")
    else:
        path = without_group(tmp_path, marker, after=after)
    with pytest.raises(DatasheetError, match=re.escape(message)):
        counter_sheet(tmp_path, path)


def test_counter_sheet_with_a_garbled_clock_energy_fails(tmp_path):
    path = edited(tmp_path, 'values ("0, 0, 0, 0', 'values ("0, 0, high, 0')
    with pytest.raises(DatasheetError, match="CLK internal_power, rise_power: cannot read the table"):
        counter_sheet(tmp_path, path)


def test_kit_flip_flop_without_min_period_fails(tmp_path):
    import os
    from bit_loom.characterise.liberty import cell_span
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIBERTY
    if not kit.is_file():
        pytest.fail(f"the kit's Liberty is needed: {kit}")
    source = kit.read_text()
    start, end = cell_span(source, "sg13g2_dfrbp_1")
    path = tmp_path / "dfrbp.lib"
    path.write_text(f"library (part) {{\n{source[start:end]}\n}}\n")
    lef = tmp_path / "dfrbp.lef"
    lef.write_text("  PIN D\n    DIRECTION INPUT ;\n  END D\n")
    with pytest.raises(DatasheetError, match="sg13g2_dfrbp_1: CLK has no min_period"):
        write_datasheet("sg13g2_dfrbp_1", "flip-flop", {"typ_1p20V_25C": path}, lef, (1.0, 1.0, 1.0),
                        tmp_path / "dfrbp.md")


def test_counter_delay_plot_draws_one_line_for_a_reset_arc():
    groups = {"typ_1p20V_25C": cell_group(read_library(COUNTER), "bl_tcnt_1")}
    outputs = [pin for pin in groups["typ_1p20V_25C"].get_groups("pin") if text(pin["direction"]) == "output"]
    figure = delay_figure(groups, outputs, "bl_tcnt_1")
    # a rise and a fall line from CLK, one falling line from RESET_B on Q and one rising on Q_N
    assert [len(axis.get_lines()) for axis in figure.axes] == [3, 3]
    assert [line.get_linestyle() for line in figure.axes[0].get_lines()] == ["-", "--", "--"]
    assert [line.get_linestyle() for line in figure.axes[1].get_lines()] == ["-", "--", "-"]
