import re
from pathlib import Path

import pytest

from bit_loom.carry import (DECK, FALL, RISE, SLEW_TOLERANCE, TOLERANCE, Agreement, Case, CarryError, CarryMismatch,
                            adder_cell, bench_deck, check_signoff_run, compare, farthest, liberty_sum, main,
                            read_output, run_bench, worst)
from bit_loom.characterise.library import Corner
from bit_loom.errors import BitLoomError
from bit_loom.paths import kit_root

CORNER = "typ_1p20V_25C"
TYPICAL = Corner(CORNER, "tt", 1.2, 25)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125)

# A run of the bench on a draft of bl_fa_1 (ngspice's progress lines left out) and the CI and
# CO pins of that draft's Liberty, both from the same extracted netlist
DRAFT_LOG = Path("tests/cases/carry4_typ.out")
DRAFT_LIBERTY = Path("tests/cases/bl_fa_1_carry_typ.lib")

# The bench's log at the slow corner as signoff run left it in the 2-core CI run of a7c805f
SIGNOFF_LOG = Path("tests/cases/carry4_slow.out")


@pytest.fixture(scope="module")
def draft_log():
    return DRAFT_LOG.read_text()


@pytest.fixture(scope="module")
def draft(draft_log):
    return read_output(draft_log)


# READING THE BENCH

@pytest.mark.parametrize("line, name", [
    ("ci_co3_ps = ", "ci_co3_ps"), ("worst_pattern = ", "worst_pattern"), ("ci_slew_ps = ", "ci_slew_ps"),
    ("carry4 pattern 11 ", "pattern 11"), ("ngspice-45 done", "cut short"),
])
def test_missing_line_fails(draft_log, line, name):
    kept = [text for text in draft_log.splitlines() if not text.startswith(line)]
    assert len(kept) == len(draft_log.splitlines()) - 1
    with pytest.raises(CarryError, match=name):
        read_output("\n".join(kept))


@pytest.mark.parametrize("old, new, name", [
    ("ci_co3_ps = 7.285260e+02", "ci_co3_ps = 7.2852.60e+02", "ci_co3_ps"),
    ("ci_slew_ps = 8.225580e+01", "ci_slew_ps = nan", "ci_slew_ps"),
    ("worst_edge = 0.000000e+00", "worst_edge = ", "worst_edge"),
    ("worst_pattern = 0.000000e+00", "worst_pattern = 1.600000e+01", "worst_pattern"),
    ("carry4 pattern 3 delays 6.17837E-10", "carry4 pattern 3 delays 6.17837E-10x", "pattern 3"),
    ("carry4 pattern 3 delays 6.17837E-10", "carry4 pattern 3 delays", "pattern line"),
])
def test_garbled_output_fails(draft_log, old, new, name):
    assert draft_log.count(old) == 1
    with pytest.raises(CarryError, match=name):
        read_output(draft_log.replace(old, new))


@pytest.mark.parametrize("line", [
    "Error: measure  chain_rise  trig(TARG) : out of interval",
    " meas tran chain_fall trig v(ci0) val=0.6 fall=1 targ v(co3) val=0.6 fall=1 failed!",
    "Error: no such vector co3",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node xadd2.x",
])
def test_ngspice_error_voids_every_figure(draft_log, line):
    lines = draft_log.splitlines()
    with pytest.raises(CarryError, match="ci_co3_ps"):
        read_output("\n".join(lines[:40] + [line] + lines[40:]))


@pytest.mark.parametrize("end", ["ci_slew_ps = 8.225580e+01\n", "ci_slew_ps = 8.2255", "carry4 pattern 7 delays 6.21",
                                 "Note: No compatibility mode selected!\n"])
def test_log_cut_short_fails(draft_log, end):
    cut = draft_log[:draft_log.index(end) + len(end)]
    with pytest.raises(CarryError, match="cut short"):
        read_output(cut)


def test_printed_worst_must_be_the_slowest_pattern_line(draft_log):
    # pattern 15 is the fastest fall
    with pytest.raises(CarryError, match="worst_pattern"):
        read_output(draft_log.replace("worst_pattern = 0.000000e+00", "worst_pattern = 1.500000e+01"))
    with pytest.raises(CarryError, match="ci_co3_ps"):
        read_output(draft_log.replace("ci_co3_ps = 7.285260e+02", "ci_co3_ps = 7.253000e+02"))


def test_unsettled_output_fails(draft_log):
    line = next(line for line in draft_log.splitlines() if line.startswith("carry4 pattern 5 "))
    with pytest.raises(CarryError, match="pattern 5.*not settled"):
        read_output(draft_log.replace(line, re.sub(r"settled \S+", "settled 0.95", line)))


# PICKING THE WORST

@pytest.mark.parametrize("order", [1, -1], ids=["slowest first", "slowest second"])
def test_worst_takes_the_slowest(order):
    slow, fast = Case(FALL, 6, 731.0, 82.0, 57.0), Case(RISE, 15, 625.0, 85.0, 50.0)
    assert worst([slow, fast][::order]) == slow


@pytest.mark.parametrize("order", [1, -1], ids=["rise first", "rise second"])
def test_liberty_worst_takes_the_slower_edge(draft, order):
    cell = adder_cell(DRAFT_LIBERTY)
    sums = [liberty_sum(cell, edge, 0, 82.0) for edge in (RISE, FALL)][::order]
    assert sums[0].delay_ps != sums[1].delay_ps
    assert worst(sums).edge == FALL  # the draft's fall is the slower


def test_bench_worst_is_the_printed_case(draft):
    assert (draft.worst.edge, draft.worst.pattern) == (FALL, 0)
    assert worst(draft.cases).delay_ps == pytest.approx(draft.worst.delay_ps, rel=1e-4)
    assert len(draft.cases) == 32


# THE LIBERTY SUM AGAINST THE BENCH

def test_draft_liberty_agrees_with_its_bench(draft):
    rows = compare(draft, adder_cell(DRAFT_LIBERTY))
    assert len(rows) == 32
    assert max(abs(row.error) for row in rows) < TOLERANCE
    assert max(abs(row.slew_error) for row in rows) < SLEW_TOLERANCE


def carry_timing_text(text):
    start = text.index('related_pin : "CI"')
    start = text.rfind("timing ()", 0, start)
    start = text.rfind("\n", 0, start) + 1
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return start, position + 2
        position += 1


def scaled(group, factor, tables=("cell_rise", "cell_fall")):
    def rows(match):
        numbers = re.sub(r"[-\d.e+]+", lambda number: f"{float(number.group()) * factor:.6g}", match.group(2))
        return match.group(1) + numbers
    for table in tables:
        start = group.index(f"{table} (")
        end = group.index(");", group.index("values (", start))
        group = group[:start] + re.sub(r"(values \( \\\n)(.*)", rows, group[start:end], flags=re.S) + group[end:]
    return group


def split_liberty(path, factor):
    """The draft with its CO from CI group split by the state of A and B, the one for A&!B scaled."""
    text = DRAFT_LIBERTY.read_text()
    start, end = carry_timing_text(text)
    group = text[start:end]
    mark = "        timing_sense"
    first = scaled(group, factor).replace(mark, '        when : "A&!B";\n' + mark, 1)
    second = group.replace(mark, '        when : "!A&B";\n' + mark, 1)
    path.write_text(text[:start] + first + second + text[end:])
    return path


def test_one_doubled_arc_fails(draft, tmp_path):
    compare(draft, adder_cell(split_liberty(tmp_path / "split.lib", 1.0)))
    with pytest.raises(CarryMismatch) as raised:
        compare(draft, adder_cell(split_liberty(tmp_path / "doubled.lib", 2.0)))

    # in patterns 1, 2, 4 and 8 exactly one slice of the four is in A&!B
    failed = {(row.bench.edge, row.bench.pattern) for row in raised.value.rows}
    assert {(edge, pattern) for edge in (RISE, FALL) for pattern in (1, 2, 4, 8)} <= failed
    assert (FALL, 0) not in failed


@pytest.mark.parametrize("tables, factor", [
    (("cell_fall",), 2.0),
    (("rise_transition", "fall_transition"), 0.5),
    (("rise_transition", "fall_transition"), 2.0),
], ids=["doubled fall delay", "halved slews", "doubled slews"])
def test_scaled_table_fails(draft, tmp_path, tables, factor):
    text = DRAFT_LIBERTY.read_text()
    start, end = carry_timing_text(text)
    path = tmp_path / "scaled.lib"
    path.write_text(text[:start] + scaled(text[start:end], factor, tables) + text[end:])
    with pytest.raises(CarryMismatch):
        compare(draft, adder_cell(path))


def test_carry_arc_must_be_positive_unate(draft, tmp_path):
    path = tmp_path / "negative.lib"
    path.write_text(DRAFT_LIBERTY.read_text().replace("timing_sense : positive_unate", "timing_sense : negative_unate"))
    with pytest.raises(CarryError, match="positive_unate"):
        compare(draft, adder_cell(path))


# THE DECK AS SIGNOFF RUNS IT

def test_deck_takes_the_corner_and_our_netlists(tmp_path):
    kit = Path("/kit")
    corner = Corner("slow_1p08V_125C", "ss", 1.08, 125)
    netlists = {"bl_fa_1": tmp_path / "bl_fa_1.spice", "bl_inv_1": tmp_path / "bl_inv_1.spice"}
    for path in netlists.values():
        path.write_text("")
    source = ("* own title\n.lib models.lib mos_tt\n.subckt bl_inv_1 A Y VDD VSS VDDA VBIAS\n"
              "m1 Y A VSS VSS nmos\n.ends\nv1 vdd 0 {vdd}\nx1 a y vdd vss vdda vbias bl_inv_1\n"
              "x2 a b c s co vdd vss vdda vbias bl_fa_1\n.end\n")
    text = bench_deck(source, kit, corner, netlists)
    assert text.splitlines()[0].startswith("* own title at slow_1p08V_125C")
    assert ".param vdd=1.08" in text and ".temp 125" in text and "mos_ss" in text
    assert "mos_tt" not in text and ".subckt" not in text
    assert text.count(".include") == 3  # the bond pad models and both cells
    assert text.rstrip().endswith(".end") and text.count("\n.end\n") == 1

    for own in (".temp 25", ".param vdd=1.2"):
        with pytest.raises(CarryError, match=re.escape(own)):
            bench_deck(source.replace(".lib models.lib mos_tt", own), kit, corner, netlists)
    netlists["bl_fa_1"].unlink()
    with pytest.raises(CarryError, match="bl_fa_1.spice is missing"):
        bench_deck(source, kit, corner, netlists)


def test_instance_continued_on_a_second_line_names_its_cell(tmp_path):
    netlists = {"bl_fa_1": tmp_path / "bl_fa_1.spice"}
    netlists["bl_fa_1"].write_text("")
    source = "* title\nx1 a b c s co\n+ vdd vss vdda vbias bl_fa_1\nx2 a y vdd vss vdda vbias\n+ bl_inv_1\n.end\n"
    with pytest.raises(CarryError, match="no netlist of bl_inv_1"):
        bench_deck(source, Path("/kit"), Corner("typ_1p20V_25C", "tt", 1.2, 25), netlists)


def test_ngspice_error_of_a_real_run_fails(tmp_path):
    deck = tmp_path / "carry4.sp"
    deck.write_text(DECK.read_text().replace("vvbias vbias 0 0.6", "vvbias vbias 0 {bias}"))
    with pytest.raises(CarryError, match=r"ci_co3_ps.*Undefined parameter \[bias\]"):
        run_bench(CORNER, kit_root(), tmp_path / "run", deck=deck)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BitLoomError, match=r"extracted/\w+\.spice is missing"):
        run_bench(CORNER, kit_root(), tmp_path / "run", build=tmp_path)


# THE SIGNOFF RUN AGAINST THE LIBERTY

def signoff_runs(folder, logs):
    """A bench folder as signoff run leaves it, with a run.log for each corner."""
    for corner, log in logs.items():
        (folder / corner).mkdir(parents=True)
        (folder / corner / "run.log").write_text(log)
    return folder


def hot(log):
    """The draft's log as if it had run at the slow corner."""
    assert log.count("TEMP = 25.000000") == 16
    return log.replace("TEMP = 25.000000", "TEMP = 125.000000")


def test_signoff_log_is_read():
    bench = read_output(SIGNOFF_LOG.read_text())
    assert (bench.worst.edge, bench.worst.pattern) == (FALL, 6)
    assert bench.worst.delay_ps == pytest.approx(750.5, abs=0.1)
    assert len(bench.cases) == 32


def test_signoff_run_agrees_with_its_liberty(draft_log, tmp_path):
    runs = signoff_runs(tmp_path, {CORNER: draft_log})
    bench, rows = check_signoff_run(runs / CORNER / "run.log", DRAFT_LIBERTY, TYPICAL)
    assert (bench.worst.edge, bench.worst.pattern) == (FALL, 0)
    assert len(rows) == 32


def test_missing_signoff_run_fails(tmp_path):
    with pytest.raises(CarryError, match=r"run\.log is missing: run signoff run signoff/bitloom\.toml"):
        check_signoff_run(tmp_path / CORNER / "run.log", DRAFT_LIBERTY, TYPICAL)


@pytest.mark.parametrize("log, corner", [(DRAFT_LOG, SLOW), (SIGNOFF_LOG, TYPICAL)], ids=["typical log", "slow log"])
def test_log_of_the_other_corner_fails(tmp_path, log, corner):
    runs = signoff_runs(tmp_path, {corner.name: log.read_text()})
    with pytest.raises(CarryError, match=f"not at the {corner.temp:g} C of {corner.name}"):
        check_signoff_run(runs / corner.name / "run.log", DRAFT_LIBERTY, corner)


def test_log_without_its_temperature_fails(draft_log, tmp_path):
    kept = [line for line in draft_log.splitlines() if not line.startswith("Doing analysis")]
    runs = signoff_runs(tmp_path, {CORNER: "\n".join(kept)})
    with pytest.raises(CarryError, match="no 'Doing analysis at TEMP' line"):
        check_signoff_run(runs / CORNER / "run.log", DRAFT_LIBERTY, TYPICAL)


def test_liberty_without_the_adder_fails(draft_log, tmp_path):
    runs = signoff_runs(tmp_path, {CORNER: draft_log})
    with pytest.raises(CarryError, match="bl_fa_1"):
        check_signoff_run(runs / CORNER / "run.log", Path("tests/cases/fo4_inverter.lib"), TYPICAL)


@pytest.mark.parametrize("order", [1, -1], ids=["farther first", "farther second"])
def test_farthest_takes_the_largest_error_of_either_sign(draft, order):
    case = draft.cases[0]
    under, over = (Agreement(case, Case(case.edge, case.pattern, case.delay_ps * factor, case.slew_ps,
                                        case.output_ps * (2 - factor))) for factor in (0.95, 1.03))
    assert farthest([under, over][::order]) == under
    assert farthest([under, over][::order], lambda row: row.slew_error) == under


def liberty_folder(folder):
    folder.mkdir()
    for corner in (TYPICAL, SLOW):
        (folder / f"bitloom_{corner.name}.lib").write_text(DRAFT_LIBERTY.read_text())
    return folder


def test_check_of_both_corners(draft_log, tmp_path, capsys):
    # the draft's log and Liberty stand in for both corners
    runs = signoff_runs(tmp_path / "runs", {CORNER: draft_log, SLOW.name: hot(draft_log)})
    assert main(["--runs", str(runs), "--liberty", str(liberty_folder(tmp_path / "lib"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [f"carry4 at {CORNER}", f"carry4 at {SLOW.name}"]
    assert "worst 728.5 ps on the bench (fall, pattern 0)" in lines[0]


@pytest.mark.parametrize("damage, message", [
    (lambda log: None, "run.log is missing"),
    (lambda log: log[:log.index("ci_co3_ps")], "cut short"),
    (lambda log: log.replace("ci_co3_ps = 7.285260e+02", "ci_co3_ps = 7.285.260e+02"), "figure ci_co3_ps is '7.285.260e+02'"),
], ids=["missing", "cut short", "garbled"])
def test_check_fails_on_one_bad_corner(draft_log, tmp_path, capsys, damage, message):
    slow = damage(hot(draft_log))
    runs = signoff_runs(tmp_path / "runs", {CORNER: draft_log} | ({SLOW.name: slow} if slow else {}))
    assert main(["--runs", str(runs), "--liberty", str(liberty_folder(tmp_path / "lib"))]) == 1
    captured = capsys.readouterr()
    assert captured.out.startswith(f"carry4 at {CORNER}: 32 cases")
    (error,) = captured.err.splitlines()
    assert error.startswith(f"carry4 at {SLOW.name}: ") and message in error
