import re
from pathlib import Path

import pytest

from bit_loom.counter import (EDGES, HAND_FACTOR, PULSES, RAMP_NS, SETTLED, CounterError, count_errors, hand_check, hand_sum,
                              main, min_period, missed_toggles, model_counts, period, period_deck, read_period,
                              read_ripple, signoff_inputs, slower)

# A run of ripple4 on the schematic of a probe flip-flop at the typical corner, as signoff sim left it
RIPPLE_LOG = Path("tests/cases/ripple4_typ.out")

# The period run of bl_tcnt_1 at the slow corner in signoff run: 0.7793 ns, the Liberty's
# min_period, where it toggles on every edge, and 0.7 of it, where it misses 10 of 16
PERIOD_LOG = Path("tests/cases/tcnt_period_slow.out")
SHORT_LOG = Path("tests/cases/tcnt_short_slow.out")

# Made-up tables, linear in every index: clock to Q 0.20815 ns (rise) and 0.184752 ns (fall) at
# 0.0966 ns and 0.001 pF, setup of T 0.12932 ns (rise) and 0.14432 ns (fall), min_period 0.42 ns
HAND_LIBERTY = Path("tests/cases/bl_tcnt_1_hand.lib")
HAND_TOTAL = 0.20815 + 0.14432


@pytest.fixture(scope="module")
def ripple_log():
    return RIPPLE_LOG.read_text()


def pulse_line(log, pulse):
    return next(line for line in log.splitlines() if line.startswith(f"ripple4 pulse {pulse} "))


def with_levels(log, pulse, levels):
    return log.replace(pulse_line(log, pulse), f"ripple4 pulse {pulse} levels " + " ".join(map(str, levels)))


# RIPPLE4

def test_model_counts_from_reset_mod_16():
    counts = model_counts()
    assert counts[:3] == [0, 1, 2] and counts[15:] == [15, 0, 1, 2, 3, 4]
    assert len(counts) == PULSES + 1


def test_good_log_counts_every_pulse(ripple_log):
    readings = read_ripple(ripple_log)
    assert [reading.count for reading in readings] == model_counts()
    assert count_errors(readings) == []


@pytest.mark.parametrize("line, name", [
    ("ripple4 pulse 0 ", "pulse 0"), ("ripple4 pulse 13 ", "pulse 13"), ("ripple4 pulse 20 ", "pulse 20"),
    ("ripple4 read 21 pulses", "cut short"), ("ngspice-45 done", "cut short"),
])
def test_missing_line_fails(ripple_log, line, name):
    kept = [text for text in ripple_log.splitlines() if not text.startswith(line)]
    assert len(kept) == len(ripple_log.splitlines()) - 1
    with pytest.raises(CounterError, match=name):
        read_ripple("\n".join(kept))


@pytest.mark.parametrize("levels, name", [
    ("1 6.47016E-08 6.46993E-08", "garbled"),
    ("1 6.47016E-08 6.46993E-08 6.46993E-08 1", "garbled"),
    ("1 6.47016E-08 6.4.6993E-08 6.46993E-08", "6.4.6993E-08"),
    ("1 6.47016E-08 nan 6.46993E-08", "nan"),
    ("1 6.47016E-08  6.46993E-08", "garbled"),
], ids=["three levels", "five levels", "two points", "nan", "empty level"])
def test_garbled_line_fails(ripple_log, levels, name):
    line = pulse_line(ripple_log, 1)
    with pytest.raises(CounterError, match=name):
        read_ripple(ripple_log.replace(line, f"ripple4 pulse 1 levels {levels}"))


@pytest.mark.parametrize("number", ["21", "3.5", "-1", "x"])
def test_bad_pulse_number_fails(ripple_log, number):
    with pytest.raises(CounterError, match="pulse number"):
        read_ripple(ripple_log.replace("ripple4 pulse 7 ", f"ripple4 pulse {number} "))


def test_repeated_pulse_fails(ripple_log):
    line = pulse_line(ripple_log, 4)
    with pytest.raises(CounterError, match="pulse 4 is printed twice"):
        read_ripple(ripple_log.replace(line, f"{line}\n{line}"))


@pytest.mark.parametrize("line", [
    "Error: no such vector q3",
    " meas tran level0 find v(q0) at=9.5e-08 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22: trouble with node xbit2.s1",
])
def test_ngspice_error_fails(ripple_log, line):
    lines = ripple_log.splitlines()
    with pytest.raises(CounterError):
        read_ripple("\n".join(lines[:14] + [line] + lines[14:]))


@pytest.mark.parametrize("levels, readable", [
    ([1, SETTLED, 0, 1], True), ([1, SETTLED + 1e-3, 0, 1], False),
    ([1, 0, 0, 1 - SETTLED], True), ([1, 0, 0, 1 - SETTLED - 1e-3], False), ([1, 0, 0, 0.5], False),
], ids=["low at the limit", "low past it", "high at the limit", "high past it", "half way"])
def test_level_at_neither_rail_cannot_be_read(ripple_log, levels, readable):
    log = with_levels(ripple_log, 9, levels)
    if readable:
        assert read_ripple(log)[9].count == 9
    else:
        with pytest.raises(CounterError, match="pulse 9 Q of bit [13] .* neither rail"):
            read_ripple(log)


def test_wrong_count_is_an_error_not_a_crash(ripple_log, tmp_path, capsys):
    log = with_levels(ripple_log, 5, [1, 1, 1, 0])  # 7 where the model has 5
    log = with_levels(log, 16, [0, 0, 0, 0.95])  # 8 where the model has 0
    wrong = count_errors(read_ripple(log))
    assert [(reading.pulse, reading.count) for reading in wrong] == [(5, 7), (16, 8)]

    path = tmp_path / "run.log"
    path.write_text(log)
    assert main(["ripple", "--log", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["ripple4 pulse 5: count 7, the model 5", "ripple4 pulse 16: count 8, the model 0",
                     "count_errors = 2"]


def test_post_reads_the_run_folder(ripple_log, tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(ripple_log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ripple"]) == 0
    assert capsys.readouterr().out == "count_errors = 0\n"


@pytest.mark.parametrize("damage", [
    lambda log: None,
    lambda log: log[:log.index("ripple4 pulse 12")],
    lambda log: log.replace("ripple4 pulse 3 levels 1 1", "ripple4 pulse 3 levels 1 1.0.0"),
    lambda log: with_levels(log, 3, [1, 0.45, 0, 0]),
], ids=["missing", "cut short", "garbled", "unreadable"])
def test_post_prints_no_figure_on_a_bad_log(ripple_log, tmp_path, monkeypatch, capsys, damage):
    log = damage(ripple_log)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ripple"]) == 1
    captured = capsys.readouterr()
    assert "count_errors" not in captured.out and captured.err.startswith("ripple: ")


def test_post_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["ripple"]) == 1
    assert capsys.readouterr().out == ""


# PERIOD RUN

def test_period_logs_are_read():
    assert missed_toggles(read_period(PERIOD_LOG.read_text())) == 0
    assert missed_toggles(read_period(SHORT_LOG.read_text())) == 10


@pytest.mark.parametrize("levels, misses", [
    ([0, 1, 0, 1], 0),
    ([0, 1, 1, 0], 1),
    ([0, 0.5, 1, 0], 1),
    ([0, 0.51, 0.49, 0.51], 0),
    ([0, 1, 0.95, 0.03], 1),
    ([0, 0, 0, 0], 3),
], ids=["toggles", "one stuck", "one at half swing", "just past half swing", "one settled but wrong", "none"])
def test_missed_toggles(levels, misses):
    assert missed_toggles(levels) == misses


@pytest.mark.parametrize("first", [1.0, 0.501])
def test_reset_that_did_not_clear_q_fails(first):
    with pytest.raises(CounterError, match="reset did not clear"):
        missed_toggles([first, 0, 1])


@pytest.mark.parametrize("damage, name", [
    (lambda log: re.sub(r"period edge 9 level \S+\n", "", log), "edge 9"),
    (lambda log: re.sub(r"period edge 9 level (\S+)", r"period edge 9 level \1 2", log), "garbled"),
    (lambda log: re.sub(r"period edge 9 level (\S+)", r"period edge 9 level 1..0", log), "1..0"),
    (lambda log: re.sub(r"period edge 9 ", "period edge 8 ", log), "edge 8 is printed twice"),
    (lambda log: log[:log.index("period edge 12")], "cut short"),
    (lambda log: log.replace("ngspice-45 done", ""), "cut short"),
    (lambda log: log.replace("period edge 3 ", "Error: no such vector q\nperiod edge 3 "), "no such vector"),
], ids=["missing edge", "two levels", "garbled level", "repeated edge", "cut short", "no done line", "error"])
def test_bad_period_log_fails(damage, name):
    with pytest.raises(CounterError, match=name):
        read_period(damage(PERIOD_LOG.read_text()))


def test_min_period_is_read(tmp_path):
    assert min_period(HAND_LIBERTY) == pytest.approx(0.42)
    for value in ("0", "-0.42"):
        path = tmp_path / "bad.lib"
        path.write_text(HAND_LIBERTY.read_text().replace("min_period : 0.42;", f"min_period : {value};"))
        with pytest.raises(CounterError, match="min_period"):
            min_period(path)


def test_missing_min_period_fails(tmp_path):
    path = tmp_path / "no_period.lib"
    path.write_text(HAND_LIBERTY.read_text().replace("      min_period : 0.42;\n", ""))
    with pytest.raises(CounterError, match="no min_period"):
        min_period(path)
    with pytest.raises(CounterError, match="no min_period"):
        hand_check(path)
    with pytest.raises(CounterError, match="no cell bl_tcnt_1"):
        min_period(Path("tests/cases/fo4_inverter.lib"))


def test_period_deck():
    deck = period_deck(0.42, "head.spice", "cells.spice", "period")
    assert deck.splitlines()[0].startswith("* period: ")
    assert '.include "head.spice"' in deck and '.include "cells.spice"' in deck
    high = 0.21 - RAMP_NS
    assert f"{RAMP_NS}n {RAMP_NS}n {high:.6g}n 0.42n)" in deck  # 50 % duty at the ramps' 50 % points
    assert "cq q 0 23.4f" in deck and "cq_n q_n 0 23.4f" in deck
    assert f"foreach edge {' '.join(map(str, range(1, EDGES + 2)))}\n" in deck
    with pytest.raises(CounterError, match="no time between"):
        period_deck(0.2, "head.spice", "cells.spice", "short")


def signoff_folder(tmp_path, cells=("bl_tcnt_1",)):
    folder = tmp_path / "run"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* typ_1p20V_25C\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text("".join(f".subckt {cell} A\n.ends {cell}\n" for cell in cells))
    return {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_DIR": str(folder),
            "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}


def fake_ngspice(tmp_path, monkeypatch, logs, code=0):
    """An ngspice on PATH that prints the log given for its deck's name."""
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, log in logs.items():
        (tools / f"{name}.out").write_text(log)
    script = tools / "ngspice"
    script.write_text(f'#!/bin/sh\ncat "{tools}/$(basename "$2" .sp).out" || exit 1\nexit {code}\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{Path('/usr/bin')}:{Path('/bin')}")


def liberty_folder(tmp_path, value="0.42"):
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "bitloom_typ_1p20V_25C.lib").write_text(
        HAND_LIBERTY.read_text().replace("min_period : 0.42;", f"min_period : {value};"))
    return folder


def test_period_command_prints_both_figures(tmp_path, monkeypatch, capsys):
    environment = signoff_folder(tmp_path)
    fake_ngspice(tmp_path, monkeypatch, {"period": PERIOD_LOG.read_text(), "short": SHORT_LOG.read_text()})
    period(liberty_folder(tmp_path), environment, kit=tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["period_misses = 0", "short_misses = 10"]
    assert lines[0].startswith("period run at 0.42 ns") and lines[1].startswith("short run at 0.294 ns")
    assert "0.294n" in (Path(environment["SIGNOFF_DIR"]) / "short.sp").read_text()


@pytest.mark.parametrize("logs, code, name", [
    ({"period": PERIOD_LOG}, 0, "short.log: no line 'period read 17 edges'"),
    ({"period": PERIOD_LOG, "short": PERIOD_LOG}, 1, "exit code 1"),
], ids=["short run missing", "ngspice failed"])
def test_period_command_fails_with_no_figure(tmp_path, monkeypatch, capsys, logs, code, name):
    environment = signoff_folder(tmp_path)
    fake_ngspice(tmp_path, monkeypatch, {key: path.read_text() for key, path in logs.items()}, code)
    with pytest.raises(CounterError, match=name):
        period(liberty_folder(tmp_path), environment, kit=tmp_path)
    assert "misses =" not in capsys.readouterr().out


def test_period_command_needs_signoff_inputs(tmp_path):
    environment = signoff_folder(tmp_path)
    with pytest.raises(CounterError, match="SIGNOFF_HEADER not set"):
        signoff_inputs({key: value for key, value in environment.items() if key != "SIGNOFF_HEADER"})
    with pytest.raises(CounterError, match="no bl_tcnt_1"):
        signoff_inputs(signoff_folder(tmp_path / "one", cells=("bl_inv_1",)))
    with pytest.raises(CounterError, match="bitloom_typ_1p20V_25C.lib"):
        period(tmp_path / "no_lib", environment, kit=tmp_path)


# HAND CHECK

def test_hand_sum_of_the_made_up_tables():
    total = hand_sum(HAND_LIBERTY)
    assert (total.clock_to_q, total.clock_edge) == (pytest.approx(0.20815), "rise")
    assert (total.setup, total.setup_edge) == (pytest.approx(0.14432), "fall")
    assert total.total == pytest.approx(HAND_TOTAL)
    assert hand_check(HAND_LIBERTY).ratio == pytest.approx(0.42 / HAND_TOTAL)


def group_span(source, start_mark, end_mark):
    start = source.index(start_mark)
    return start, source.index(end_mark, start)


def swapped(source, first, second, start_mark, end_mark):
    """The Liberty with two tables of one group trading places by name."""
    start, end = group_span(source, start_mark, end_mark)
    group = source[start:end].replace(first, "swap_").replace(second, first).replace("swap_", second)
    return source[:start] + group + source[end:]


@pytest.mark.parametrize("order", [1, -1], ids=["slower first", "slower second"])
def test_slower_takes_the_larger(order):
    assert slower([(0.20815, "rise"), (0.184752, "fall")][::order]) == (0.20815, "rise")


def test_slower_edges_are_found_in_either_order(tmp_path):
    source = HAND_LIBERTY.read_text()
    source = swapped(source, "cell_rise (", "cell_fall (", "pin (Q) {", "related_pin : \"RESET_B\"")
    source = swapped(source, "rise_constraint (", "fall_constraint (", "timing_type : setup_rising", "pin (CLK)")
    path = tmp_path / "swapped.lib"
    path.write_text(source)
    total = hand_sum(path)
    assert (total.clock_to_q, total.clock_edge) == (pytest.approx(0.20815), "fall")
    assert (total.setup, total.setup_edge) == (pytest.approx(0.14432), "rise")


def liberty_with(tmp_path, value, name="bitloom_typ_1p20V_25C.lib"):
    path = tmp_path / name
    path.write_text(HAND_LIBERTY.read_text().replace("min_period : 0.42;", f"min_period : {value:.9g};"))
    return path


@pytest.mark.parametrize("value, holds", [
    (HAND_TOTAL * HAND_FACTOR * 0.999, True), (HAND_TOTAL * HAND_FACTOR * 1.001, False),
    (HAND_TOTAL / HAND_FACTOR * 1.001, True), (HAND_TOTAL / HAND_FACTOR * 0.999, False),
    (0.84, False), (0.21, False),
], ids=["just under 1.5", "just past 1.5", "just over 1/1.5", "just past 1/1.5", "doubled", "halved"])
def test_hand_check_limits(tmp_path, value, holds):
    path = liberty_with(tmp_path, value)
    if holds:
        hand_check(path)
    else:
        with pytest.raises(CounterError, match="outside a factor of 1.5"):
            hand_check(path)


def test_hand_check_needs_the_rising_edge_arc(tmp_path):
    path = tmp_path / "no_arc.lib"
    path.write_text(HAND_LIBERTY.read_text().replace("timing_type : rising_edge;", "timing_type : combinational;"))
    with pytest.raises(CounterError, match="0 rising_edge timing groups of Q from CLK"):
        hand_check(path)


def test_hand_command_at_both_corners(tmp_path, capsys):
    liberty_with(tmp_path, 0.42)
    liberty_with(tmp_path, 0.42, "bitloom_slow_1p08V_125C.lib")
    assert main(["hand", "--liberty", str(tmp_path), "--config", "signoff/bitloom.toml"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["bl_tcnt_1 at typ_1p20V_25C", "bl_tcnt_1 at slow_1p08V_125C"]

    liberty_with(tmp_path, 0.84, "bitloom_slow_1p08V_125C.lib")
    assert main(["hand", "--liberty", str(tmp_path), "--config", "signoff/bitloom.toml"]) == 1
    captured = capsys.readouterr()
    assert captured.out.startswith("bl_tcnt_1 at typ_1p20V_25C")
    assert captured.err.startswith("bl_tcnt_1 at slow_1p08V_125C: ") and "2.38 times" in captured.err
