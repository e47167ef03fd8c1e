import os
import re
import subprocess
from pathlib import Path

import pytest

from bit_loom.characterise.liberty import find, read_cell

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "counter" / "min_period.tcl"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", re.MULTILINE)


def min_period(liberty):
    value = find(read_cell(liberty, "bl_tcnt_1"), "pin", "CLK")["min_period"]
    assert value is not None, f"{liberty}: no min_period on bl_tcnt_1 CLK"
    return float(value)


def slack(liberty, period):
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                         env=dict(os.environ, LIBERTY=str(liberty), PERIOD=f"{period:.4f}"), timeout=60)
    assert run.returncode == 0, run.stderr
    found = SLACK.findall(run.stdout)
    assert len(found) == 1, run.stdout
    return float(found[0][0]), found[0][1]


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_refuses_a_clock_faster_than_the_minimum_period(corner):
    liberty = ROOT / "lib" / f"bitloom_{corner}.lib"
    period = min_period(liberty)
    assert slack(liberty, 0.95 * period)[1] == "VIOLATED"
    assert slack(liberty, 1.05 * period)[1] == "MET"


def test_a_liberty_without_the_period_is_caught(tmp_path):
    liberty = ROOT / "lib" / f"bitloom_{CORNERS[0]}.lib"
    bare = tmp_path / "bare.lib"
    bare.write_text(re.sub(r"^\s*min_period : [\d.]+;\n", "", liberty.read_text(), flags=re.MULTILINE))
    with pytest.raises(AssertionError, match="no min_period"):
        min_period(bare)
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                         env=dict(os.environ, LIBERTY=str(bare), PERIOD="0.1"), timeout=60)
    assert not SLACK.findall(run.stdout)
