import math
from pathlib import Path

import pytest

from bit_loom.characterise import sequential
from bit_loom.characterise.function import Function
from bit_loom.characterise.library import CellSpec, Corner, LibraryError, register_of
from bit_loom.characterise.liberty import cell_group, find, read_library, text, write_liberty
from bit_loom.characterise.pool import RunError, parse, Times
from bit_loom.characterise.run import CellResult
from bit_loom.characterise.sequential import (Bisection, Probe, Search, SequentialError, SequentialResult, Trial,
                                              clock_conditions, merged,
                                              TimingTables, Waves, constraint_tables, judge, leakage_states,
                                              prelude, run_searches, worst)

TOGGLE = {"state": "IQ IQN", "clocked_on": "CLK", "next_state": "T^IQ", "clear": "!RESET_B"}
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def counter_bit(ff=None):
    register = register_of("bl_tcnt_1", ff or TOGGLE)
    return CellSpec("bl_tcnt_1", ["T", "CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS"],
                    {"Q": Function("IQ"), "Q_N": Function("IQN")}, Path("bl_tcnt_1.spice"), 277.2,
                    {"VDD": "vdd", "VSS": "0"}, 38, register)


def search_to_end(bisection, passes):
    while not bisection.done:
        for value in bisection.wanted():
            bisection.record(value, passes(value), {"Q": 0.3})
    return bisection.value


# REGISTERS
def test_register_reads_the_toggle_group():
    register = register_of("bl_tcnt_1", TOGGLE)
    assert (register.clock, register.data, register.clear, register.clear_level) == ("CLK", ["T"], "RESET_B", 0)
    assert register.pins == ["CLK", "T", "RESET_B"]
    assert [register.next({"T": level}, stored) for level in (0, 1) for stored in (0, 1)] == [0, 1, 1, 0]


@pytest.mark.parametrize("change, says", [
    ({"clocked_on": "!CLK"}, "rising edge"),
    ({"clear": "!RESET_B&T"}, "one pin"),
    ({"clear": ""}, "neither clear nor preset"),
    ({"state": "IQ"}, "state and its complement"),
    ({"next_state": "T^"}, "next_state"),
    ({"next_state": "CLK^IQ"}, "reads the clock"),
    ({"next_state": ""}, "no next_state"),
])
def test_register_refuses_what_no_deck_can_drive(change, says):
    with pytest.raises(LibraryError, match=says):
        register_of("bl_tcnt_1", {**TOGGLE, **change})


def test_counter_bit_inputs_come_from_its_register():
    assert counter_bit().inputs == ["T", "CLK", "RESET_B"]
    assert counter_bit().outputs == ["Q", "Q_N"]


# WAVES AND PRELUDES
def test_an_edge_before_the_last_point_is_refused():
    waves = Waves({"CLK": 0})
    waves.edge("CLK", 1.0, 0.06, 1)
    with pytest.raises(SequentialError, match="before its last point"):
        waves.edge("CLK", 1.02, 0.06, 0)
    with pytest.raises(SequentialError, match="at 1 already"):
        waves.edge("CLK", 3.0, 0.06, 1)


def test_prelude_clocks_a_toggle_once_to_hold_one():
    register = counter_bit().register
    waves, start = prelude(register, 1, 0, {"T": 0}, 0.0234)
    clock = waves.points["CLK"]
    assert [level for _, level in clock] == [0, 0, 1, 1, 0]
    assert waves.points["RESET_B"][0][1] == 0 and waves.level("RESET_B") == 1
    assert waves.points["T"][0][1] == 1 and waves.level("T") == 0  # T high for the toggle, then held low
    assert start > max(points[-1][0] for points in waves.points.values())


def test_prelude_holds_the_state_over_a_clock_left_high():
    register = counter_bit().register
    waves, _ = prelude(register, 0, 1, {"T": 1}, 0.0234)
    rise = waves.points["CLK"][2][0]
    raised = [time for time, level in waves.points["T"] if level == 1]
    assert waves.level("CLK") == 1 and waves.level("T") == 1
    assert max(raised) > rise  # T is back high only once the clock is


def test_prelude_fails_where_no_data_reaches_the_state():
    register = register_of("stuck", {**TOGGLE, "next_state": "T&!T"})
    with pytest.raises(SequentialError, match="no data takes the register from 0 to 1"):
        prelude(register, 1, 0, {"T": 0}, 0.001)


def test_leakage_states_leave_out_a_set_state_under_clear():
    states = leakage_states(counter_bit())
    assert len(states) == 12
    assert not [levels for levels, stored in states if levels["RESET_B"] == 0 and stored == 1]


# BISECTION
@pytest.mark.parametrize("threshold", [0.1234, -0.3, 0.9991])
@pytest.mark.parametrize("seed", [None, 0.0, 0.5, -0.6])
def test_bisection_finds_the_least_passing_value(threshold, seed):
    value = search_to_end(Bisection("setup", -1.0, 1.0, seed), lambda x: x >= threshold)
    assert threshold <= value <= threshold + 0.001


def test_a_search_that_never_passes_fails_with_its_name():
    with pytest.raises(SequentialError, match="setup of T rise.*fails even relaxed"):
        search_to_end(Bisection("setup of T rise", -1.0, 1.0), lambda x: False)


def test_a_search_that_always_passes_fails_after_its_widenings():
    with pytest.raises(SequentialError, match="hold of T.*no failing value"):
        search_to_end(Bisection("hold of T", -1.0, 1.0), lambda x: True)


def test_widening_reaches_four_times_and_no_further():
    tried = []
    bisection = Bisection("hold", -1.0, 1.0)
    with pytest.raises(SequentialError):
        while True:
            for value in bisection.wanted():
                tried.append(value)
                bisection.record(value, True, {})
    reached = min(tried)
    assert search_to_end(Bisection("hold", -1.0, 1.0), lambda x: x >= reached + 0.01) == pytest.approx(
        reached + 0.01, abs=0.001)
    with pytest.raises(SequentialError, match="no failing value"):
        search_to_end(Bisection("hold", -1.0, 1.0), lambda x: x >= reached - 0.01)


def run_with_margin(bisection, margin):
    count = 0
    while not bisection.done:
        for value in bisection.wanted():
            count += 1
            bisection.record(value, margin(value) > 0, {"Q": 0.3}, None if value == bisection.far else margin(value))
    return bisection.value, count


@pytest.mark.parametrize("threshold", [0.1234, -0.3, 0.51])
@pytest.mark.parametrize("seed", [None, 0.11, 0.2])
def test_a_saturating_margin_still_finds_the_edge(threshold, seed):
    value, count = run_with_margin(Bisection("setup", -1.0, 1.0, seed, half=0.05),
                                   lambda value: 0.54 * math.tanh(20 * (value - threshold)))
    assert threshold <= value <= threshold + 0.001
    assert count <= 16


@pytest.mark.parametrize("threshold", [0.1234, -0.3, 0.51])
def test_a_straight_margin_ends_in_few_values(threshold):
    value, count = run_with_margin(Bisection("setup", -1.0, 1.0), lambda value: value - threshold)
    assert threshold <= value <= threshold + 0.001
    assert count <= 7  # a bisection of this bracket takes 13


def test_a_margin_that_contradicts_its_verdict_is_refused():
    bisection = Bisection("setup", -1.0, 1.0)
    with pytest.raises(SequentialError, match="margin"):
        bisection.record(1.0, True, {}, -0.1)


def test_a_pulse_that_passes_at_its_floor_is_the_floor():
    assert search_to_end(Bisection("width", 0.05, 2.0, floor=0.05), lambda x: True) == 0.05


def test_a_verdict_out_of_order_is_refused():
    bisection = Bisection("setup", -1.0, 1.0)
    with pytest.raises(SequentialError, match="before the relaxed one"):
        bisection.record(0.0, True)


# WORST STATE
@pytest.mark.parametrize("values, expected", [({0: 0.12, 1: 0.15}, (0.15, 1)), ({0: 0.15, 1: 0.12}, (0.15, 0)),
                                              ({0: -0.02, 1: -0.05}, (-0.02, 0))])
def test_worst_is_the_greater_in_either_order(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [{}, {0: 0.1, 1: None}])
def test_worst_of_nothing_fails(values):
    with pytest.raises(SequentialError):
        worst(values)


# SEARCHES ON A POOL
def fake_search(cell, state, threshold, name="bl_tcnt_1 setup of T rise"):
    def build(value, reference):
        waves = Waves({pin: 0 for pin in cell.inputs})
        probe = Probe(waves, 0.0234, 2.0)
        probe.threshold = threshold
        test = Trial(probe, {"Q": (1, 0.5)}, {}, reference is None)
        names = ["delay_q", "end_q"] if test.reference else ["check_q", "end_q"]
        probe.measures = [(name, "find v(q) at=1n") for name in names]
        return test
    return Search(cell, CORNER, "setup", ("T", "setup_rising", "rise"), state, (0, 0), f"{name} Q = {state}",
                  build, -1.0, 1.0)


def fake_runner(decks):
    values, times = {}, Times()
    for deck in decks:
        values[deck.stem] = {}
        for key, probe in zip(deck.points, deck.probes):
            passed = probe.value >= probe.threshold
            values[deck.stem][key] = {"delay_q": 3e-10, "end_q": 1.2 if passed else 0.0,
                                      "check_q": 1.2 if passed else 0.0}
        times.cpu[deck.stem] = times.wall[deck.stem] = 0.1
    return values, times


@pytest.mark.parametrize("thresholds", [(0.080, 0.095), (0.095, 0.080)])
def test_searches_give_the_worse_of_both_stored_states(thresholds):
    cell = counter_bit()
    searches = [fake_search(cell, state, threshold) for state, threshold in enumerate(thresholds)]
    record = run_searches(searches, Path("nokit"), fake_runner)
    (value, state), = constraint_tables(searches)[("T", "setup_rising", "rise")].values()
    assert value == pytest.approx(0.095, abs=0.001)
    assert state == thresholds.index(0.095)
    assert record.probes > 10 and record.rounds > 5


def test_a_search_on_the_pool_that_never_passes_names_its_arc():
    cell = counter_bit()
    with pytest.raises(SequentialError, match="setup of T rise Q = 1: fails even relaxed"):
        run_searches([fake_search(cell, 0, 0.08), fake_search(cell, 1, 5.0)], Path("nokit"), fake_runner)


def test_judge_needs_every_measure():
    test = Trial(Probe(Waves({}), 0.0, 1.0), {"Q": (1, 0.5)}, {"Q_N": 0}, False)
    good = {"check_q": 1.1, "end_q": 1.2, "max_q_n": 0.05, "min_q_n": 0.0, "end_q_n": 0.0}
    assert judge(test, good, 1.2)[:2] == (True, {})
    assert judge(test, good, 1.2)[2] == pytest.approx(0.07)
    assert judge(test, {**good, "max_q_n": 0.13}, 1.2)[0] is False  # a glitch just past 10 %
    assert judge(test, {**good, "check_q": 0.59}, 1.2)[0] is False  # short of half swing at the check
    with pytest.raises(KeyError):
        judge(test, {key: value for key, value in good.items() if key != "end_q"}, 1.2)
    with pytest.raises(SequentialError, match="failed"):
        judge(test, {"failed": ["check_q"]}, 1.2)


# PARSING PROBE DECKS
def probe_deck_of(cell):
    probes = []
    for names in (["delay_q", "end_q"], ["check_q", "end_q"]):
        probe = Probe(Waves({pin: 0 for pin in cell.inputs}), 0.0234, 2.0)
        probe.measures = [(name, "find v(q) at=1n") for name in names]
        probes.append(probe)
    return sequential.probe_deck(cell, CORNER, Path("nokit"), probes, "bl_tcnt_1 setup round 1", "setup", "probe")


def test_probe_decks_are_read_by_each_probes_own_measures():
    deck = probe_deck_of(counter_bit())
    log = ("bitloom-state 0 delay_q=3e-10 end_q=1.2 bitloom-end\n"
           "bitloom-state 1 check_q=1.1 end_q=1.19 bitloom-end\n")
    assert parse(deck, log) == {0: {"delay_q": 3e-10, "end_q": 1.2}, 1: {"check_q": 1.1, "end_q": 1.19}}


@pytest.mark.parametrize("log, says", [
    ("bitloom-state 0 delay_q=3e-10 end_q=1.2 bitloom-end\n", "no result for point 1"),
    ("bitloom-state 0 delay_q=3e-10 end_q=1.2 bitloom-end\nbitloom-state 1 check_q=1.1 bitloom-end\n",
     "end_q is ''"),
    ("bitloom-state 0 delay_q=3e-10 end_q=1.2 bitloom-end\nbitloom-state 1 check_q=1.1x end_q=1 bitloom-end\n",
     "not a number"),
    ("bitloom-state 0 delay_q=3e-10 end_q=1.2 bitloom-end\nbitloom-state 1 check_q=1.1 end_q=1.1",
     "cut short"),
])
def test_a_missing_or_garbled_probe_fails(log, says):
    with pytest.raises(RunError, match=says):
        parse(probe_deck_of(counter_bit()), log)


# LIBERTY
def fake_result(cell):
    slews, loads = (0.02, 0.1, 0.5), (0.001, 0.02, 0.2)
    grid = [[0.2 + 0.1 * i + j for j in range(3)] for i in range(3)]
    tables = {way: {"delay": grid, "slew": grid, "energy": grid} for way in ("rise", "fall")}
    figures = SequentialResult(constraint_slews=slews)
    figures.arcs = {"Q": [TimingTables("CLK", "rising_edge", "non_unate", tables),
                          TimingTables("RESET_B", "clear", "positive_unate", {"fall": tables["fall"]})],
                    "Q_N": [TimingTables("CLK", "rising_edge", "non_unate", tables),
                            TimingTables("RESET_B", "preset", "negative_unate", {"rise": tables["rise"]})]}
    figures.passive = {"CLK": [("", {"rise": [0.01] * 3, "fall": [0.012] * 3})],
                       "T": [("!CLK", {"rise": [0.01] * 3, "fall": [0.01] * 3}),
                             ("CLK", {"rise": [0.002] * 3, "fall": [0.008] * 3})],
                       "RESET_B": [("", {"rise": [0.004] * 3})]}
    entry = {"rise": 0.003, "fall": 0.0029, "rise_range": (0.0028, 0.003), "fall_range": (0.0028, 0.0029)}
    figures.capacitance = {pin: entry for pin in cell.inputs}
    figures.leakage = [({"CLK": 0, "T": 0, "RESET_B": 1, "Q": 0, "Q_N": 1}, 2600.0)]
    figures.constraints = {("T", "setup_rising"): {"rise": grid, "fall": grid},
                           ("T", "hold_rising"): {"rise": grid, "fall": grid},
                           ("RESET_B", "recovery_rising"): {"rise": grid},
                           ("RESET_B", "removal_rising"): {"rise": grid}}
    figures.widths = {"CLK": {"rise": [0.2, 0.3, 0.5], "fall": [0.25, 0.3, 0.5]}, "RESET_B": {"fall": [0.3] * 3}}
    figures.period = 0.61
    result = CellResult(cell, CORNER, slews=slews, loads=loads, sequential=figures)
    result.capacitance, result.leakage = figures.capacitance, figures.leakage
    return result, slews, loads


def test_liberty_of_a_register_holds_the_kits_forms(tmp_path):
    cell = counter_bit()
    result, slews, loads = fake_result(cell)
    path = write_liberty(tmp_path / "bitloom_typ.lib", "bitloom", CORNER, [result], slews, loads, "fake runs")
    group = cell_group(read_library(path), "bl_tcnt_1")
    flop = find(group, "ff")
    assert [str(name) for name in flop.args] == ["IQ", "IQN"]
    assert (text(flop["clocked_on"]), text(flop["next_state"]), text(flop["clear"])) == ("CLK", "T^IQ", "!RESET_B")
    clock = find(group, "pin", "CLK")
    assert float(clock["min_period"]) == pytest.approx(0.61)
    assert text(clock["clock"]) == "true"
    kinds = {(str(pin.args[0]), text(timing["timing_type"])) for pin in group.get_groups("pin")
             for timing in pin.get_groups("timing")}
    assert kinds == {("Q", "rising_edge"), ("Q", "clear"), ("Q_N", "rising_edge"), ("Q_N", "preset"),
                     ("T", "setup_rising"), ("T", "hold_rising"), ("RESET_B", "recovery_rising"),
                     ("RESET_B", "removal_rising"), ("RESET_B", "min_pulse_width"), ("CLK", "min_pulse_width")}
    clear = [timing for timing in find(group, "pin", "Q").get_groups("timing")
             if text(timing["timing_type"]) == "clear"][0]
    assert find(clear, "cell_fall") is not None and find(clear, "cell_rise") is None


def test_liberty_of_two_registers_on_other_slews_is_refused(tmp_path):
    first, slews, loads = fake_result(counter_bit())
    second, _, _ = fake_result(counter_bit())
    second.sequential.constraint_slews = (0.02, 0.2, 0.5)
    with pytest.raises(Exception, match="different constraint slews"):
        write_liberty(tmp_path / "bitloom_typ.lib", "bitloom", CORNER, [first, second], slews, loads, "fake runs")


# CLOCK ENERGY CONDITIONS
def test_merged_states_keep_the_same_set():
    states = [{"T": 1, "Q": 0}, {"T": 1, "Q": 1}, {"T": 0, "Q": 1}]
    assert merged(states) == [{"Q": 1, "T": 0}, {"T": 1}]
    assert merged([{"T": 1, "Q": 0}]) == [{"Q": 0, "T": 1}]


def test_clock_conditions_of_a_toggle_and_a_data_register():
    assert clock_conditions(counter_bit()) == ("!RESET_B|(RESET_B&!T)", "RESET_B&T")
    flop = counter_bit({**TOGGLE, "next_state": "D"})
    flop.ports = ["D", "CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS"]
    idle, toggling = clock_conditions(flop)
    assert toggling == "(!D&Q&RESET_B)|(D&!Q&RESET_B)"
    levels = [{"D": d, "Q": q, "RESET_B": r} for d in (0, 1) for q in (0, 1) for r in (0, 1)]
    assert all(Function(idle)(state) != Function(toggling)(state) for state in levels)


def test_clock_conditions_need_an_output_that_is_the_state():
    cell = counter_bit()
    cell.functions = {"Q_N": Function("IQN")}
    with pytest.raises(SequentialError, match="no output is the state"):
        clock_conditions(cell)


# SETTLED STATES
def test_inner_nets_leave_out_ports_and_parameters(tmp_path):
    cell = counter_bit()
    cell.netlist = tmp_path / "bl_tcnt_1.spice"
    cell.netlist.write_text(".subckt other A B\nX0 n9 A B B sg13_lv_nmos w=1u l=0.13u\n.ends\n"
                            ".subckt bl_tcnt_1 T CLK RESET_B Q Q_N VDD VSS\n"
                            "X0 s2 s1 VDD VDD sg13_lv_pmos ad=0.3p w=0.84u l=0.13u\n"
                            "X1 Q s2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                            "C0 s1 VSS 1.2f\n.ends\n")
    assert sequential.inner_nets(cell) == ["s2", "s1"]
    cell.netlist.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(SequentialError, match="no device of bl_tcnt_1"):
        sequential.inner_nets(cell)


def test_a_deck_needs_one_settled_state():
    cell = counter_bit()
    probes = [Probe(Waves({pin: 0 for pin in cell.inputs}), 0.0234, 1.0, state=state) for state in ((0, ()), (1, ()))]
    with pytest.raises(SequentialError, match="from 2 states"):
        sequential.probe_deck(cell, CORNER, Path("nokit"), probes, "mixed", "mixed", "probe")
    with pytest.raises(SequentialError, match="no settled state"):
        sequential.probe_deck(cell, CORNER, Path("nokit"), probes[:1], "alone", "alone", "probe")
    book = sequential.StateBook(Path("nokit"), None)
    with pytest.raises(SequentialError, match="not settled yet"):
        sequential.probe_deck(cell, CORNER, Path("nokit"), probes[:1], "alone", "alone", "probe", book=book)
    book.found[("bl_tcnt_1", CORNER.name, (0, ()))] = [("s2", 1.2), ("s1", 0.0)]
    deck = sequential.probe_deck(cell, CORNER, Path("nokit"), probes[:1], "alone", "alone", "probe", book=book)
    assert ".nodeset v(xdut.s2)=1.2" in deck.text and ".nodeset v(xdut.s1)=0" in deck.text


# GRID TABLES
def fake_grid(plan, cell, delays):
    """Measures for every probe of a plan: outputs settled where the events leave them, and each
    switching output's delay from delays(role, tag, output) in ns."""
    vdd = CORNER.vdd
    values = {}
    for role, deck in plan.decks.items():
        values[deck.stem] = {}
        for key in deck.points:
            events = plan.events[deck.stem][key]
            point = {}
            if isinstance(events, tuple):
                for output, level in sequential.levels_of(cell, events[1]).items():
                    point[f"settled_{output.lower()}"] = level * vdd
                point["power"] = 1e-9
            else:
                for event in events:
                    tag = event.tag
                    for output, level in event.after.items():
                        point[f"settled_{tag}_{output.lower()}"] = level * vdd
                        if event.before[output] != level:
                            point[f"delay_{tag}_{output.lower()}"] = delays(role, tag, output) * 1e-9
                            point[f"slew_{tag}_{output.lower()}"] = 50e-12
                    point.update({f"energy_{tag}": 1e-14, f"leakstart_{tag}": 0.0, f"leakend_{tag}": 0.0,
                                  f"charge_{tag}": -3e-15 if event.rises else 3e-15})
            values[deck.stem][key] = point
    return values


def settled_plan(cell, slews, loads):
    book = sequential.StateBook(Path("nokit"), None)
    plan = sequential.grid_plan(cell, CORNER, Path("nokit"), slews, loads, book=book)
    for _, _, state in plan.needs:
        if state is not None:
            book.found[("bl_tcnt_1", CORNER.name, state)] = []
    plan.finish()
    return plan


@pytest.mark.parametrize("slow", ["RESET_B_CLK0", "RESET_B_CLK1"])
def test_clear_tables_take_the_slowest_state_in_either_order(slow):
    cell = counter_bit()
    slews, loads = (0.02, 0.5), (0.001, 0.2)
    plan = settled_plan(cell, slews, loads)

    def delays(role, tag, output):
        return 0.30 if role.startswith(slow) else 0.25

    result = sequential.read_grid(plan, fake_grid(plan, cell, delays), slews, loads, (0, 0))
    clear = [arc for arc in result.arcs["Q"] if arc.related == "RESET_B"][0]
    assert (clear.kind, clear.sense) == ("clear", "positive_unate")
    assert clear.tables["fall"]["delay"] == [[pytest.approx(0.30)] * 2] * 2  # ns
    preset = [arc for arc in result.arcs["Q_N"] if arc.related == "RESET_B"][0]
    assert (preset.kind, preset.sense, list(preset.tables)) == ("preset", "negative_unate", ["rise"])


def test_an_output_short_of_its_rail_fails_the_grid():
    cell = counter_bit()
    slews, loads = (0.02, 0.5), (0.001, 0.2)
    plan = settled_plan(cell, slews, loads)
    values = fake_grid(plan, cell, lambda role, tag, output: 0.3)
    deck = plan.decks["clock"]
    values[deck.stem][0]["settled_a_q"] = 0.97 * CORNER.vdd  # 3 % short of the rail
    with pytest.raises(SequentialError, match="Q at 1.164 V at the window's end"):
        sequential.read_grid(plan, values, slews, loads, (0, 0))
    values[deck.stem][0] = {"failed": ["delay_a_q"]}
    with pytest.raises(SequentialError, match="measures delay_a_q failed"):
        sequential.read_grid(plan, values, slews, loads, (0, 0))


def test_a_settled_state_whose_output_is_off_its_rail_is_refused():
    cell = counter_bit()

    def runner(decks):
        values, times = {}, Times()
        for deck in decks:
            values[deck.stem] = {key: {**{name: 0.5 for name in deck.names[key]}, "settled_q": 0.0,
                                       "settled_q_n": 1.0} for key in deck.points}
            times.cpu[deck.stem] = 0.1
        return values, times

    cell.netlist = Path("tests/cases/bl_tcnt_1_states.spice")
    book = sequential.StateBook(Path("nokit"), runner)
    state = (0, (("CLK", 0), ("RESET_B", 1), ("T", 0)))
    with pytest.raises(SequentialError, match="Q_N at 1 V"):
        book.settle([(cell, CORNER, state)])


def test_a_period_trial_at_exactly_half_swing_fails():
    expected, final = [("at1_q", 1), ("at2_q", 0)], [("end_q", 0)]
    good = {"at1_q": 0.61, "at2_q": 0.2, "end_q": 0.01}
    assert sequential.judge_period(expected, final, good, 1.2) == (True, pytest.approx(0.01))
    assert sequential.judge_period(expected, final, {**good, "at1_q": 0.6}, 1.2) == (False, 0.0)
    assert sequential.judge_period(expected, final, {**good, "end_q": 0.03}, 1.2) == (False, None)
    with pytest.raises(SequentialError, match="failed"):
        sequential.judge_period(expected, final, {"failed": ["at1_q"]}, 1.2)
