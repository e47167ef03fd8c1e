import importlib.util
from pathlib import Path

import pytest

from bit_loom.characterise.deck import Deck

ROOT = Path(__file__).resolve().parents[1]


def load(script):
    spec = importlib.util.spec_from_file_location(script, ROOT / "benches" / "settings" / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load("run_settings")


def point(delay=0.1, slew=0.05, energy=0.002, capacitance=0.001):
    return {"delay": delay, "slew": slew, "energy": energy, "capacitance": capacitance}


REFERENCE = {"a": point(), "b": point()}


# THE BAR
@pytest.mark.parametrize("share, passes", [(1.011, False), (0.989, True)])
def test_a_delay_just_past_the_bar_fails_and_just_inside_passes(share, passes):
    measured = {"a": point(delay=0.1 * (1 + share / 100)), "b": point()}
    worst = study.compare(REFERENCE, measured)
    assert worst["delay_percent"][0] == pytest.approx(share)
    assert worst["delay_percent"][1] == "a"
    assert study.holds(worst) is passes


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_worst_point_is_picked_in_either_order(order):
    off = {"a": point(delay=0.1005, slew=0.0502, energy=0.0021, capacitance=0.00102),
           "b": point(delay=0.1009, slew=0.0501, energy=0.0025, capacitance=0.00101)}
    worst = study.compare({name: REFERENCE[name] for name in order}, {name: off[name] for name in order})
    assert worst["delay_percent"] == (pytest.approx(0.9), "b")
    assert worst["delay_ps"] == (pytest.approx(0.9), "b")
    assert worst["slew_percent"] == (pytest.approx(0.4), "a")
    assert worst["slew_ps"] == (pytest.approx(0.2), "a")
    assert worst["energy_fj"] == (pytest.approx(0.5), "b")
    assert worst["capacitance_percent"] == (pytest.approx(2.0), "a")


# MISSING AND GARBLED FIGURES
def test_a_missing_point_fails():
    with pytest.raises(study.StudyError, match="b: no figures"):
        study.compare(REFERENCE, {"a": point()})


def test_a_point_not_in_the_reference_fails():
    with pytest.raises(study.StudyError, match="c: not a point"):
        study.compare(REFERENCE, {**REFERENCE, "c": point()})


def test_an_empty_reference_fails():
    with pytest.raises(study.StudyError, match="no points"):
        study.compare({}, {})


@pytest.mark.parametrize("value", [None, "0.1", float("nan"), float("inf"), True])
def test_a_garbled_delay_fails(value):
    with pytest.raises(study.StudyError, match="a: delay is"):
        study.compare(REFERENCE, {"a": point(delay=value), "b": point()})


def test_a_missing_figure_fails():
    figures = point()
    del figures["slew"]
    with pytest.raises(study.StudyError, match="a: slew is None"):
        study.compare(REFERENCE, {"a": figures, "b": point()})


def test_a_garbled_reference_fails():
    with pytest.raises(study.StudyError, match="b: reference energy is"):
        study.compare({"a": point(), "b": point(energy="x")}, REFERENCE)


def test_a_zero_reference_delay_fails():
    with pytest.raises(study.StudyError, match="reference delay is 0"):
        study.compare({"a": point(delay=0.0)}, {"a": point()})


def test_a_bar_with_no_delay_fails():
    with pytest.raises(study.StudyError, match="no delay"):
        study.holds({"delay_percent": (-1.0, None)})


# WORK COUNTS
LOG = """bitloom-point 0 0 delay_r_y=1e-11 bitloom-end
Transient iterations = 4210
Transient timepoints = 1602
Accepted timepoints = 1500
Rejected timepoints = 102
"""


def test_work_counts_are_read():
    assert study.work(LOG, "deck") == {"iterations": 4210, "points": 1602, "accepted": 1500, "rejected": 102}


def test_a_missing_count_fails():
    with pytest.raises(study.StudyError, match="no count of rejected"):
        study.work(LOG.replace("Rejected timepoints = 102\n", ""), "deck")


def test_a_garbled_count_fails():
    with pytest.raises(study.StudyError, match="not a count"):
        study.work(LOG.replace("= 4210", "= 42x0"), "deck")


def test_a_count_printed_twice_fails():
    with pytest.raises(study.StudyError, match="printed twice"):
        study.work(LOG + "Transient iterations = 5\n", "deck")


def test_the_counts_go_before_quit_once():
    deck = Deck("deck", "deck", "* deck\n.control\ntran 1p 1n\nquit\n.endc\n.end\n", "arc")
    lines = study.counted(deck).text.splitlines()
    assert lines[lines.index("quit") - 1] == "rusage traniter tranpoints accept rejected"


def test_a_deck_without_quit_fails():
    deck = Deck("deck", "deck", "* deck\n.control\ntran 1p 1n\n.endc\n.end\n", "arc")
    with pytest.raises(study.StudyError, match="one quit line"):
        study.counted(deck)
