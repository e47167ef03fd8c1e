import shutil
import subprocess
import sys

import pytest

from bit_loom.characterise.liberty import cell_group, interpolate, read_library, text, timing_tables
from bit_loom.datasheet import SLEW_NS, delay_figure
from bit_loom.paths import MissingInputError, require
from bit_loom.paths import BUILD, ROOT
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
