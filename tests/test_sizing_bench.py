import importlib.util
import itertools
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZING = Path("benches/sizing")


def load(script):
    spec = importlib.util.spec_from_file_location(script, ROOT / SIZING / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[script] = module  # as an import would, so that a runner can hand itself on
    spec.loader.exec_module(module)
    return module


# the benches' own scripts
bench = load("run_inv_ratio")
half_adder = load("run_ha_size")
full_adder = load("run_fa_size")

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

INVERTER_ARGUMENTS = ["--corners", "tt", "--wn", "0.74", "--wp", "1.45", "1.45", "0.01", "--jobs", "1"]
# the candidate in doc/sizing.md and cells/bl_ha_1.cdl
CHOSEN_HALF_ADDER = ("n3", "o4", "i1")
HALF_ADDER_ARGUMENTS = ["--corners", "tt", "--nand", "n3", "--oai", "o4", "--inverter", "i1", "--jobs", "1"]
# the candidate in doc/sizing.md and cells/bl_fa_1.cdl
CHOSEN_FULL_ADDER = ("c14", "i3", "s3")
FULL_ADDER_ARGUMENTS = ["--corners", "tt", "--carry", "c14", "--inverter", "i3", "--sum", "s3", "--jobs", "1"]


def garble(line):
    return line.replace(" targ ", " tarq ")


def remove(line):
    return ""


@pytest.mark.parametrize("runner, arguments, measure, damage", [
    (bench, INVERTER_ARGUMENTS, "tphl", garble),
    (bench, INVERTER_ARGUMENTS, "fall_slew", remove),
    (half_adder, HALF_ADDER_ARGUMENTS, "b_s_rise_a1", garble),
    (half_adder, HALF_ADDER_ARGUMENTS, "a_co_fall_slew", remove),
    (full_adder, FULL_ADDER_ARGUMENTS, "q_co_fall", garble),
], ids=["inverter garbled", "inverter missing", "half adder garbled", "half adder missing", "full adder garbled"])
def test_broken_measure_fails_the_run(kit, tmp_path, monkeypatch, capsys, runner, arguments, measure, damage):
    # copy with one measure broken
    deck = (ROOT / runner.DECK).read_text()
    line = next(line for line in deck.splitlines() if line.startswith(f".meas tran {measure} "))
    (tmp_path / SIZING).mkdir(parents=True)
    (tmp_path / runner.DECK).write_text(deck.replace(line, damage(line)))

    # script on the copied tree
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", [Path(runner.__file__).name, *arguments])
    assert runner.main() != 0

    error = capsys.readouterr().err
    assert str(runner.DECK) in error
    assert f"measure {measure} " in error


# HALF ADDER SELECTION

def half_adder_measures(**changes):
    values = dict.fromkeys(half_adder.ARCS, 200e-12)
    values.update(dict.fromkeys((f"{arc}_slew" for arc in half_adder.ARCS), 100e-12))
    values.update(dict.fromkeys(half_adder.INPUT_SLEWS, 90e-12))
    values.update(dict.fromkeys(half_adder.CAPACITANCES, 7e-15))
    values.update(changes)
    return values


def test_every_candidate_fits_the_rows():
    for candidate in itertools.product(half_adder.NAND, half_adder.OAI, half_adder.INVERTER):
        for parameter, width in half_adder.widths(candidate).items():
            limit = 1.30 if parameter.startswith("wn") else 1.50
            assert 0.15 <= width <= limit, f"{half_adder.name(candidate)} {parameter} {width}"


@pytest.mark.parametrize("measure, inside, outside, reason", [
    ("b_s_rise_a1_slew", 124.9e-12, 125.1e-12, "S rise/fall"),
    ("a_s_fall_b0_slew", 124.9e-12, 125.1e-12, "S rise/fall"),
    ("a_co_rise_slew", 124.9e-12, 125.1e-12, "CO rise/fall"),
    ("b_co_fall_slew", 124.9e-12, 125.1e-12, "CO rise/fall"),
    ("cin_a_b1", 8.27e-15, 8.29e-15, "Cin A"),
    ("cin_b_a0", 8.27e-15, 8.29e-15, "Cin B"),
])
def test_value_past_a_limit_is_refused(measure, inside, outside, reason):
    assert half_adder.refusals(half_adder.figures(half_adder_measures(**{measure: inside}))) == []
    assert half_adder.refusals(half_adder.figures(half_adder_measures(**{measure: outside}))) == [reason]


@pytest.mark.parametrize("other", [
    half_adder_measures(b_s_rise_a1=290e-12),
    half_adder_measures(b_s_rise_a1=270e-12, cin_a_b1=8.5e-15),
    half_adder_measures(a_co_fall=270e-12, a_co_fall_slew=130e-12),
], ids=["slower", "faster with heavy input", "faster with unequal slews"])
@pytest.mark.parametrize("order", [1, -1], ids=["chosen first", "chosen second"])
def test_selection_takes_the_fastest_within_limits(other, order):
    chosen = half_adder_measures(b_s_rise_a1=280e-12)
    points = {label: half_adder.figures(values) for label, values in [("chosen", chosen), ("other", other)][::order]}
    assert half_adder.choose(points) == "chosen"


def test_slice_netlist_is_the_bench_at_the_chosen_widths():
    widths = half_adder.widths(CHOSEN_HALF_ADDER)
    deck = (ROOT / half_adder.DECK).read_text()
    start = deck.index(".subckt half_adder")
    bench_devices = {}
    for line in deck[start:deck.index(".ends", start)].splitlines():
        fields = line.split()
        if fields and fields[0].startswith("xm"):
            width = f"{widths[fields[6][3:-1]]:.2f}u"
            bench_devices[fields[0][1:].upper()] = ([net.upper() for net in fields[1:5]], fields[5], width, fields[7:])

    cell_devices = {}
    for line in (ROOT / "cells/bl_ha_1.cdl").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("M"):
            cell_devices[fields[0]] = ([net.upper() for net in fields[1:5]], fields[5], fields[6][2:], fields[7:])
    assert cell_devices == bench_devices


def test_selection_without_a_passing_candidate():
    assert half_adder.choose({"heavy": half_adder.figures(half_adder_measures(cin_b_a1=9e-15))}) is None


# FULL ADDER SELECTION

def full_adder_measures(**changes):
    values = dict.fromkeys(full_adder.CARRY_ARCS, 600e-12)
    values.update(dict.fromkeys(full_adder.SUM_ARCS, 800e-12))
    values.update(dict.fromkeys(full_adder.SLEWS, 100e-12))
    values.update(dict.fromkeys(full_adder.CAPACITANCES, 10e-15))
    values.update(changes)
    return values


def test_every_full_adder_candidate_fits_the_rows():
    for candidate in itertools.product(full_adder.CARRY, full_adder.CARRY_INVERTER, full_adder.SUM):
        widths, counts = full_adder.parameters(candidate)
        for parameter, width in widths.items():
            row = parameter[1]
            group = parameter[3:]
            count = counts.get(f"ng{row}_{group}", 1)
            assert 0.15 <= width / count <= full_adder.ROW_LIMIT[row], f"{full_adder.name(candidate)} {parameter}"


def test_folded_group_takes_the_fingers_of_its_wider_row():
    widths, counts = full_adder.parameters(CHOSEN_FULL_ADDER)
    assert (widths["wn_carry_ci"], widths["wp_carry_ci"]) == (1.60, 3.00)
    assert counts["ngn_carry_ci"] == counts["ngp_carry_ci"] == 2
    assert counts["ngn_carry_g"] == counts["ngp_carry_g"] == 1


@pytest.mark.parametrize("measure, inside, outside, reason", [
    ("p_co_rise_slew", 124.9e-12, 125.1e-12, "CO rise/fall"),
    ("q_co_fall_slew", 124.9e-12, 125.1e-12, "CO rise/fall"),
    ("p_s_rise_slew", 124.9e-12, 125.1e-12, "S rise/fall"),
    ("p_s_fall_slew", 124.9e-12, 125.1e-12, "S rise/fall"),
    ("cin_a", 12.41e-15, 12.43e-15, "Cin A"),
    ("cin_b", 12.41e-15, 12.43e-15, "Cin B"),
])
def test_full_adder_value_past_a_limit_is_refused(measure, inside, outside, reason):
    assert full_adder.refusals(full_adder.figures(full_adder_measures(**{measure: inside}))) == []
    assert full_adder.refusals(full_adder.figures(full_adder_measures(**{measure: outside}))) == [reason]


@pytest.mark.parametrize("other", [
    full_adder_measures(q_co_fall=650e-12),
    full_adder_measures(p_co_rise=590e-12, cin_a=13e-15),
    full_adder_measures(q_co_rise=590e-12, q_co_rise_slew=130e-12),
], ids=["slower", "faster with heavy input", "faster with unequal slews"])
@pytest.mark.parametrize("order", [1, -1], ids=["chosen first", "chosen second"])
def test_full_adder_selection_takes_the_fastest_carry_within_limits(other, order):
    chosen = full_adder_measures(p_co_fall=620e-12)
    points = {label: full_adder.figures(values) for label, values in [("chosen", chosen), ("other", other)][::order]}
    assert full_adder.choose(points) == "chosen"


def test_full_adder_netlist_is_the_bench_at_the_chosen_widths():
    widths, counts = full_adder.parameters(CHOSEN_FULL_ADDER)
    deck = (ROOT / full_adder.DECK).read_text()
    start = deck.index(".subckt full_adder")
    bench_devices = {}
    for line in deck[start:deck.index(".ends", start)].splitlines():
        fields = line.split()
        if fields and fields[0].startswith("xm"):
            width = f"{widths[fields[6][3:-1]]:.2f}u"
            fingers = fields[8][3:]
            fingers = str(counts[fingers[1:-1]]) if fingers.startswith("{") else fingers
            bench_devices[fields[0][1:].upper()] = ([net.upper() for net in fields[1:5]], fields[5], width, fingers)

    cell_devices = {}
    for line in (ROOT / "cells/bl_fa_1.cdl").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("M"):
            cell_devices[fields[0]] = ([net.upper() for net in fields[1:5]], fields[5], fields[6][2:], fields[8][3:])
    assert cell_devices == bench_devices


# CARRY-LOOKAHEAD CASE SELECTION

lookahead = load("run_cla2_size")
CHOSEN_LOOKAHEAD = ("x1", "y9", "i2")


def lookahead_measures(**changes):
    values = dict.fromkeys(lookahead.ARCS, 300e-12)
    values.update(dict.fromkeys((f"{arc}_slew" for arc in lookahead.ARCS), 100e-12))
    values.update(dict.fromkeys(lookahead.CAPACITANCES, 6e-15))
    values.update(changes)
    return values


def test_every_lookahead_candidate_fits_the_rows():
    for candidate in itertools.product(lookahead.FIRST, lookahead.SECOND, lookahead.INVERTER):
        for parameter, width in lookahead.widths(candidate).items():
            limit = 1.30 if parameter.startswith("wn") else 1.50
            assert 0.15 <= width <= limit, f"{lookahead.name(candidate)} {parameter} {width}"


@pytest.mark.parametrize("measure, inside, outside, reason", [
    ("c0_c2_rise_slew", 124.9e-12, 125.1e-12, "C2 rise/fall"),
    ("g1_c2_fall_slew", 124.9e-12, 125.1e-12, "C2 rise/fall"),
    ("p0_c1_rise_slew", 124.9e-12, 125.1e-12, "C1 rise/fall"),
    ("cin_c0", 8.27e-15, 8.29e-15, "Cin C0"),
    ("cin_g0_pc01", 8.27e-15, 8.29e-15, "Cin G0"),
])
def test_lookahead_value_past_a_limit_is_refused(measure, inside, outside, reason):
    assert lookahead.refusals(lookahead.figures(lookahead_measures(**{measure: inside}))) == []
    assert lookahead.refusals(lookahead.figures(lookahead_measures(**{measure: outside}))) == [reason]


@pytest.mark.parametrize("other", [
    lookahead_measures(c0_c2_fall=320e-12),
    lookahead_measures(g0_pc00_c2_rise=280e-12, cin_p1=9e-15),
    lookahead_measures(g0_pc10_c2_rise=280e-12, g0_pc10_c2_rise_slew=130e-12),
], ids=["slower", "faster with heavy input", "faster with unequal slews"])
@pytest.mark.parametrize("order", [1, -1], ids=["chosen first", "chosen second"])
def test_lookahead_selection_takes_the_fastest_carry_within_limits(other, order):
    chosen = lookahead_measures(c0_c2_rise=310e-12)
    points = {label: lookahead.figures(values) for label, values in [("chosen", chosen), ("other", other)][::order]}
    assert lookahead.choose(points) == "chosen"


def test_lookahead_selection_without_a_passing_candidate():
    assert lookahead.choose({"heavy": lookahead.figures(lookahead_measures(cin_p0=9e-15))}) is None


@pytest.mark.parametrize("missing", ["c0_c2_rise", "cin_g1"])
def test_lookahead_figures_need_every_measure(missing):
    values = lookahead_measures()
    del values[missing]
    with pytest.raises(KeyError):
        lookahead.figures(values)


def test_lookahead_case_is_the_bench_at_the_chosen_widths():
    widths = lookahead.widths(CHOSEN_LOOKAHEAD)
    deck = (ROOT / lookahead.DECK).read_text()
    start = deck.index(".subckt cla2")
    bench_devices = {}
    for line in deck[start:deck.index(".ends", start)].splitlines():
        fields = line.split()
        if fields and fields[0].startswith("xm"):
            width = f"{widths[fields[6][3:-1]]:.2f}u"
            bench_devices[fields[0][1:].upper()] = ([net.upper() for net in fields[1:5]], fields[5], width, fields[7:])

    cell_devices = {}
    for line in (ROOT / "tests/cases/cla2.cdl").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("M"):
            cell_devices[fields[0]] = ([net.upper() for net in fields[1:5]], fields[5], fields[6][2:], fields[7:])
    assert cell_devices == bench_devices


# COUNTER BIT SELECTION

counter = load("run_tcnt_size")
CHOSEN_COUNTER = ("k1", "g4", "f1", "o2", "y2")
COUNTER_ARGUMENTS = ["--corners", "tt", "--clock", "k1", "--gate", "g4", "--feedback", "f1", "--output", "o2",
                     "--y-inverter", "y2", "--jobs", "1"]


def counter_measures(**changes):
    vdd = counter.CORNERS["ss"][0]
    values = dict.fromkeys(counter.DELAYS, 300e-12)
    values.update(dict.fromkeys(counter.SLEWS, 100e-12))
    values.update(cin_clk=3e-15, period=500e-12, vdd=vdd, m1_threshold=0.55, s1_threshold=0.55)
    values.update(dict.fromkeys(counter.RESET_WINDOWS, vdd))
    for sample, logic in counter.SAMPLES.items():
        values[f"q_{sample}"], values[f"qn_{sample}"] = (vdd, 0.0) if logic else (0.0, vdd)
    for level, logic in counter.LOOP_LEVELS.items():
        values[level] = vdd if logic else 0.0
    for write, (_, logic) in counter.WRITES.items():
        values[write] = 0.75 if logic else 0.35
    values.update(changes)
    return values


@pytest.mark.parametrize("measure, inside, outside, reason", [
    ("q_rise_slew", 124.9e-12, 125.1e-12, "Q rise/fall"),
    ("qn_fall_slew", 124.9e-12, 125.1e-12, "Q_N rise/fall"),
    ("cin_clk", 8.27e-15, 8.29e-15, "Cin CLK"),
    ("slave_write1", 0.551, 0.549, "write"),
    ("master_write0", 0.549, 0.551, "write"),
    ("sloop1_high", 0.973, 0.971, "write"),
    ("q_rise5", 0.107, 0.109, "function"),
    ("qn_fall27", 0.107, 0.109, "function"),
])
def test_counter_value_past_a_limit_is_refused(measure, inside, outside, reason):
    assert counter.refusals(counter.figures(counter_measures(**{measure: inside}))) == []
    assert counter.refusals(counter.figures(counter_measures(**{measure: outside}))) == [reason]


@pytest.mark.parametrize("other", [
    counter_measures(clk_qn_rise=320e-12),
    counter_measures(clk_q_fall=290e-12, slave_write1=0.50),
    counter_measures(clk_q_rise=290e-12, q_rise_slew=130e-12),
], ids=["slower", "faster with a lost write", "faster with unequal slews"])
@pytest.mark.parametrize("order", [1, -1], ids=["chosen first", "chosen second"])
def test_counter_selection_takes_the_fastest_within_limits(other, order):
    chosen = counter_measures(clk_q_fall=310e-12)
    points = {label: counter.figures(values) for label, values in [("chosen", chosen), ("other", other)][::order]}
    assert counter.choose(points) == "chosen"


def test_counter_selection_without_a_passing_candidate():
    assert counter.choose({"lost": counter.figures(counter_measures(q_rise19=0.5))}) is None


@pytest.mark.parametrize("low", counter.RESET_WINDOWS)
@pytest.mark.parametrize("others", [(1.07, 1.03), (1.03, 1.07)], ids=["falling", "rising"])
def test_counter_reset_level_is_the_least_window(low, others):
    rest = [window for window in counter.RESET_WINDOWS if window != low]
    values = counter_measures(**{low: 0.92}, **dict(zip(rest, others)))
    assert counter.figures(values)["qn_reset_min"] == 0.92


@pytest.mark.parametrize("limit", [437, 440, 210])
def test_period_search_finds_the_grid_step_above_the_limit(limit):
    tried = []

    def passes(period):
        tried.append(period)
        return period >= limit

    assert counter.shortest_period(passes) == -(-limit // 10) * 10
    assert all(period % 10 == 0 for period in tried)


def test_period_search_fails_when_the_short_period_passes():
    with pytest.raises(counter.BenchError):
        counter.shortest_period(lambda period: True)


@pytest.mark.parametrize("text", [
    "qn_reset1_min = 1.1\n",
    "".join(f"{level} = 0.5\n" for level in counter.LEVELS).replace("qn_reset3_min = 0.5\n", ""),
    "".join(f"{level} = 0.5\n" for level in counter.LEVELS).replace("q_rise10 = 0.5", "q_rise10 = failed"),
], ids=["missing", "missing reset window", "garbled"])
def test_counter_levels_need_every_sample(text):
    with pytest.raises(counter.BenchError):
        counter.read_levels(text, "deck")


def test_counter_levels_keep_their_sign():
    text = "".join(f"{level} = 0.5\n" for level in counter.LEVELS).replace("q_rise3 = 0.5", "q_rise3 = -7.9e-06")
    assert counter.read_levels(text, "deck")["q_rise3"] == -7.9e-06


@pytest.mark.parametrize("measure, damage", [("clk_q_rise", garble), ("q_rise10", remove)])
def test_broken_counter_measure_fails_the_run(kit, tmp_path, monkeypatch, capsys, measure, damage):
    deck = (ROOT / counter.DECK).read_text()
    line = next(line for line in deck.splitlines() if line.startswith(f".meas tran {measure} "))
    (tmp_path / SIZING).mkdir(parents=True)
    (tmp_path / counter.DECK).write_text(deck.replace(line, damage(line)))

    monkeypatch.setattr(counter, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", [Path(counter.__file__).name, *COUNTER_ARGUMENTS])
    assert counter.main() != 0

    error = capsys.readouterr().err
    assert str(counter.DECK) in error
    assert f"measure {measure} " in error


def test_every_counter_candidate_fits_the_rows():
    groups = (counter.CLOCK, counter.GATE, counter.FEEDBACK, counter.OUTPUT, counter.Y_INVERTER)
    for candidate in itertools.product(*groups):
        for parameter, width in counter.widths(candidate).items():
            limit = 1.30 if parameter.startswith("wn") else 1.50
            assert 0.15 <= width <= limit, f"{counter.name(candidate)} {parameter} {width}"


def test_counter_netlist_is_the_bench_at_the_chosen_widths():
    widths = counter.widths(CHOSEN_COUNTER)
    deck = (ROOT / counter.DECK).read_text()
    start = deck.index(".subckt counter_bit")
    bench_devices = {}
    for line in deck[start:deck.index(".ends", start)].splitlines():
        fields = line.split()
        if fields and fields[0].startswith("xm"):
            width = f"{widths[fields[6][3:-1]]:.2f}u"
            bench_devices[fields[0][1:].upper()] = ([net.upper() for net in fields[1:5]], fields[5], width, fields[7:])

    cell_devices = {}
    for line in (ROOT / "cells/bl_tcnt_1.cdl").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("M"):
            cell_devices[fields[0]] = ([net.upper() for net in fields[1:5]], fields[5], fields[6][2:], fields[7:])
    assert cell_devices == bench_devices
