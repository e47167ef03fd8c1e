import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "grids"))

from make_grids import CANDIDATES, log_spaced  # noqa: E402
from scan_inverters import worst_of  # noqa: E402

from bit_loom.characterise.grid import load_grid  # noqa: E402
from bit_loom.paths import GRID  # noqa: E402


def printed(first, second):
    lines = []
    for library in ("bitloom", "kitref"):
        for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
            lines.append(f"centres {library} {corner}: 144 table cell centres, 0 over 5%")
            lines += [f"  {first:+.1%} bl_inv_1 A-Y rise delay at slew 1.8 ns, load 0.08 pF: table 1 ps, ngspice 1 ps",
                      f"  {second:+.1%} bl_inv_1 A-Y fall slew at slew 0.05 ns, load 0.002 pF: table 1 ps, ngspice 1 ps"]
    return "\n".join(lines + ["centres bitloom, kitref: 576 ngspice points"])


@pytest.mark.parametrize("first, second", [(-0.043, 0.021), (0.021, -0.043)])
def test_scan_takes_the_largest_error_in_either_order(first, second):
    assert [error for _, error in worst_of(printed(first, second), "test")] == [-4.3] * 4


@pytest.mark.parametrize("change", [
    lambda text: text.replace("  -4.3% bl_inv_1", "  -4.3x bl_inv_1", 1),
    lambda text: "\n".join(text.splitlines()[3:]),
    lambda text: text.replace("centres kitref slow", "centres kitref"),
], ids=["garbled centre", "missing corner", "garbled summary"])
def test_scan_output_garbled_or_cut_fails(change):
    with pytest.raises(SystemExit):
        worst_of(change(printed(-0.043, 0.021)), "test")


def test_offsets_keep_the_ends_and_rise():
    for offset in (0.0, 0.005, 0.2):
        points = log_spaced(0.0186, 2.5074, 8, offset)
        assert (points[0], points[-1], len(points)) == (0.0186, 2.5074, 8)
        assert all(low < high for low, high in zip(points, points[1:]))


def test_committed_grid_is_a_candidate_of_the_study():
    grid = load_grid(GRID)
    assert any((grid.slews, grid.loads) == (tuple(slews), tuple(loads)) for _, slews, loads in CANDIDATES.values())
