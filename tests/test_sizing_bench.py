import importlib.util
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZING = Path("benches/sizing")

# the bench's own script
spec = importlib.util.spec_from_file_location("run_inv_ratio", ROOT / SIZING / "run_inv_ratio.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CIN_DECK = SIZING / "inv_cin_ac.sp"
CURRENT_DECK = SIZING / "inv_on_current.sp"
WN, WP = 0.74, 1.45
VDD = bench.CORNERS["tt"][0]

# Averaged over an edge of its own kind a device works at about half its on-current,
# as in (I(Vgs=VDD, Vds=VDD/2) + I(Vgs=VDD/2, Vds=VDD)) / 2.
EFFECTIVE_CURRENT = 0.5

# The driver's own drain junctions and gate-drain overlap, the overlap counted twice
# because input and output swing apart.
SELF_LOAD = 0.5


def simulate(root, deck=bench.DECK, measures=bench.MEASURES, wn=WN, wp=WP):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(bench, "ROOT", root)
        patch.setattr(bench, "DECK", deck)
        patch.setattr(bench, "MEASURES", measures)
        _, _, _, values = bench.simulate("tt", wn, wp, (ROOT / deck).read_text(), bench.kit_spiceinit())
    return values


def input_capacitance(values):
    return (values["cin_rise"] + values["cin_fall"]) / 2


@pytest.fixture(scope="module")
def kit():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    bench.kit_spiceinit()


@pytest.fixture(scope="module")
def chosen(kit, tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("chosen"))


# SECOND SIMULATION

def test_input_capacitance_against_small_signal(chosen, tmp_path):
    cin = input_capacitance(chosen)
    small_signal = simulate(tmp_path, CIN_DECK, ("cin_ac",))["cin_ac"]

    # Both are the gate charge between the same two settled states; only the bias
    # steps over the Miller peak and the end of the bench's charge window differ.
    assert 0.95 < small_signal / cin < 1.05, \
        f"bench Cin {cin * 1e15:.2f} fF, small signal {small_signal * 1e15:.2f} fF"


# HAND CALCULATION

def test_delay_against_hand_estimate(chosen, tmp_path):
    current = simulate(tmp_path, CURRENT_DECK, ("ion_n", "ion_p"))
    cin = input_capacitance(chosen)

    # fanout of four and own drain
    load = 4 * cin + SELF_LOAD * cin
    fall_delay = load * VDD / (2 * EFFECTIVE_CURRENT * current["ion_n"])
    rise_delay = load * VDD / (2 * EFFECTIVE_CURRENT * current["ion_p"])

    # estimate against bench
    edges = (("tphl", fall_delay, current["ion_n"]), ("tplh", rise_delay, current["ion_p"]))
    for name, estimate, on_current in edges:
        arithmetic = (f"{name} {chosen[name] * 1e12:.1f} ps, estimate {estimate * 1e12:.1f} ps = "
                      f"(4 + {SELF_LOAD}) * {cin * 1e15:.2f} fF * {VDD} V / "
                      f"(2 * {EFFECTIVE_CURRENT} * {on_current * 1e6:.0f} uA)")
        assert 0.6 < chosen[name] / estimate < 1.6, arithmetic


# SENSE AND EDGE

def test_weak_pmos_slows_the_rise(chosen, tmp_path):
    weak = simulate(tmp_path, wn=0.74, wp=0.50)
    assert weak["rise_slew"] > weak["fall_slew"]

    # The shaping stages share the weak PMOS, so the input edge that starts the fall is
    # slow as well and tpLH only draws level with tpHL; the ratio must still move up.
    assert weak["tplh"] / weak["tphl"] > chosen["tplh"] / chosen["tphl"]


def test_weak_nmos_slows_the_fall(kit, tmp_path):
    weak = simulate(tmp_path, wn=0.30, wp=1.45)
    assert weak["fall_slew"] > weak["rise_slew"]
    assert weak["tphl"] > weak["tplh"]


# BROKEN MEASURES

@pytest.mark.parametrize("measure, damage", [
    ("tphl", lambda line: line.replace(" targ ", " tarq ")),
    ("fall_slew", lambda line: ""),
], ids=["garbled", "missing"])
def test_broken_measure_fails_the_run(kit, tmp_path, monkeypatch, capsys, measure, damage):
    # copy with one measure broken
    deck = (ROOT / bench.DECK).read_text()
    line = next(line for line in deck.splitlines() if line.startswith(f".meas tran {measure} "))
    (tmp_path / SIZING).mkdir(parents=True)
    (tmp_path / bench.DECK).write_text(deck.replace(line, damage(line)))

    # script on the copied tree
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["run_inv_ratio.py", "--corners", "tt", "--wn", "0.74",
                                      "--wp", "1.45", "1.45", "0.01", "--jobs", "1"])
    assert bench.main() != 0

    error = capsys.readouterr().err
    assert str(bench.DECK) in error
    assert f"measure {measure} " in error
