import itertools
import os
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from bit_loom.characterise.arcs import NEGATIVE, POSITIVE, PinState, arcs, pin_states
from bit_loom.characterise.centres import LIMIT, Centres, Miss, centres
from bit_loom.characterise.deck import Deck, arc_deck, leakage_deck
from bit_loom.characterise.function import Function, FunctionError
from bit_loom.characterise.grid import GridError, load_grid
from bit_loom.characterise.library import CellSpec, Corner, Library, LibraryError, load_library, volts
from bit_loom.characterise.liberty import (LibertyError, cell_group, cell_span, interpolate, power_tables,
                                           read_library, splice, timing_tables, write_liberty)
from bit_loom.characterise.pool import Progress, RunError, longest_first, parse, run_decks
from bit_loom.characterise.run import ArcResult, CellResult, Tables, _edges, unsettled
from bit_loom.cli import main
from bit_loom.paths import GRID, MissingInputError

TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
CASES = Path("tests/cases")


def functions(**outputs):
    return {output: Function(text) for output, text in outputs.items()}


def spec(name="inv", ports=("A", "Y", "VDD", "VSS"), **outputs):
    return CellSpec(name, list(ports), functions(**(outputs or {"Y": "!A"})), Path("inv.spice"), 5.0,
                    {"VDD": "vdd", "VSS": "0"})


# FUNCTIONS

@pytest.mark.parametrize("text, truth", [
    ("!A", lambda a, b, c: not a),
    ("A'", lambda a, b, c: not a),
    ("A B + C", lambda a, b, c: (a and b) or c),
    ("!(A&B)|C", lambda a, b, c: not (a and b) or c),
    ("A^B*C", lambda a, b, c: (a ^ b) and c),  # xor binds before and
    ("(A+B)*!C", lambda a, b, c: (a or b) and not c),
])
def test_function_follows_liberty_operators(text, truth):
    function = Function(text)
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert function({"A": a, "B": b, "C": c}) == int(bool(truth(a, b, c)))


@pytest.mark.parametrize("text", ["", "A &", "A $ B", "(A|B", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(text)


# ARCS AND SIDE STATES

def test_inverter_has_one_negative_arc():
    (arc,) = arcs("inv", functions(Y="!A"))
    assert (arc.pin, arc.output, arc.sense, arc.when) == ("A", "Y", NEGATIVE, "")
    assert arc.state.held == ()


def test_xor_splits_by_sense_with_when():
    found = {(arc.pin, arc.sense): arc for arc in arcs("xor", functions(X="A^B"))}
    assert found[("A", POSITIVE)].when == "!B"
    assert found[("A", NEGATIVE)].when == "B"
    assert found[("B", POSITIVE)].when == "!A"


def test_pin_with_several_held_states_gets_a_group_for_each():
    found = [arc for arc in arcs("aoi", functions(Y="!((A1&A2)|B1)")) if arc.pin == "B1"]
    assert [dict(arc.state.held) for arc in found] == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert [arc.when for arc in found] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert {arc.sense for arc in found} == {NEGATIVE}


def test_full_adder_arcs_each_hold_one_state_under_its_own_when():
    cell = functions(CO="(A&B)|(A&CI)|(B&CI)", S="A^B^CI")
    found = arcs("fa", cell, ["A", "B", "CI"])
    assert len(found) == 18  # S from each input in 4 states, CO in 2
    for arc in found:
        when = Function(arc.when)
        others = [pin for pin in ("A", "B", "CI") if pin != arc.pin]
        admitted = [held for held in cell[arc.output].states(others) if when(held)]
        assert admitted == [dict(arc.state.held)], arc
    carry = [arc.when for arc in found if (arc.pin, arc.output) == ("CI", "CO")]
    assert carry == ["!A&B", "A&!B"]


def test_half_adder_pin_deck_measures_every_output_its_edge_switches():
    of_state = pin_states("ha", functions(S="A^B", CO="A&B"), ["A", "B"])
    decks = {(state.pin, state.output, state.held): pin_state for state, pin_state in of_state.items()}
    assert decks[("A", "S", (("B", 1),))].outputs == (("S", NEGATIVE), ("CO", POSITIVE))  # S falls as CO rises
    assert decks[("A", "S", (("B", 1),))] == decks[("A", "CO", (("B", 1),))]
    assert decks[("A", "S", (("B", 0),))].outputs == (("S", POSITIVE),)
    assert decks[("A", "S", (("B", 1),))].switching == 2
    assert len(set(of_state.values())) == 4  # six side states, four decks


def test_inputs_that_a_function_does_not_read_are_held_low():
    cell = functions(C1="G0|P0&CI", G="G0&G1")
    of_state = pin_states("cla", cell, ["CI", "G0", "G1", "P0"])
    (state,) = [state for state in of_state if (state.pin, state.output) == ("CI", "C1")]
    assert state.held == (("G0", 0), ("P0", 1)) and state.fixed == (("G1", 0),)
    assert of_state[state].held == (("G0", 0), ("G1", 0), ("P0", 1))
    deck = arc_deck(spec("cla", ("CI", "G0", "G1", "P0", "C1", "G", "VDD", "VSS"), C1="G0|P0&CI", G="G0&G1"),
                    of_state[state], TYPICAL, Path("/kit"), slews=[0.1], loads=[0.001])
    assert "vg1 g1 0 0" in deck.text and "vp0 p0 0 1.2" in deck.text


# NGSPICE OUTPUT

def point_line(i, j, **changes):
    values = {name: 1e-11 for name in small_deck().fields}
    values["settled_f_y"] = 1.2  # an inverter's output ends high after the input falls
    values.update(changes)
    return f"bitloom-point {i} {j} " + " ".join(f"{name}={value}" for name, value in values.items()) + " bitloom-end"


def small_deck(points=((0, 0), (0, 1))):
    state = PinState("inv", "A", (), (("Y", NEGATIVE),))
    return Deck("inv.A at typ", "typ_inv_A", "", "arc", list(points), state, TYPICAL, spec())


def test_complete_output_is_read():
    log = "\n".join([point_line(0, 0), point_line(0, 1, delay_r_y=2.5e-11)])
    values = parse(small_deck(), log)
    assert values[(0, 1)]["delay_r_y"] == pytest.approx(2.5e-11)


def test_missing_point_fails_with_the_deck_name():
    with pytest.raises(RunError, match=r"inv\.A at typ: no result for point \(0, 1\)"):
        parse(small_deck(), point_line(0, 0))


def test_truncated_output_fails():
    cut = point_line(0, 1)[:60]
    with pytest.raises(RunError, match="inv.A at typ: a result line is cut short"):
        parse(small_deck(), point_line(0, 0) + "\n" + cut)


def test_line_cut_inside_its_last_number_fails():
    # the last field, settled_f_y=1.2, cut to settled_f_y=1. still reads as a number
    cut = point_line(0, 1)[:-len(" bitloom-end") - 1]
    assert cut.endswith("settled_f_y=1.")
    with pytest.raises(RunError, match="cut short"):
        parse(small_deck(), point_line(0, 0) + "\n" + cut)


def test_garbled_value_fails():
    with pytest.raises(RunError, match="delay_f_y is 'abc'"):
        parse(small_deck(), point_line(0, 0) + "\n" + point_line(0, 1, delay_f_y="abc"))


def test_failed_measure_runs_again_then_fails():
    log = (point_line(0, 0) + "\n meas tran slew_r_y trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1 failed!\n"
           "Error: &slew_r_y: no such variable.\n" + point_line(0, 1, slew_r_y=""))
    values = parse(small_deck(), log)
    assert values[(0, 1)] == {"failed": ["slew_r_y"]}
    assert unsettled(small_deck(), values) == [(0, 1)]
    with pytest.raises(RunError, match=r"inv.A at typ: slew 0.1 ns, load 0.02 pF: measure slew_r_y failed"):
        _edges(small_deck(), {(0, 1): values[(0, 1)]}, 1.2, [0.1], [0.01, 0.02])


def test_failed_measure_in_a_leakage_deck_fails():
    deck = Deck("inv leakage at typ", "typ_inv_leakage", "", "leakage", [0], None, TYPICAL, spec())
    with pytest.raises(RunError, match="measure power failed"):
        parse(deck, " meas op power find i(vvdd) failed!\nbitloom-state 0 power= bitloom-end\n")


def test_simulator_error_fails():
    with pytest.raises(RunError, match="timestep too small"):
        parse(small_deck(), point_line(0, 0) + "\nError: tran simulation(s) aborted, timestep too small\n")


def test_point_that_was_not_asked_fails():
    log = "\n".join([point_line(0, 0), point_line(0, 1), point_line(3, 3)])
    with pytest.raises(RunError, match="not asked"):
        parse(small_deck(), log)


def test_leakage_output_needs_every_state():
    deck = Deck("inv leakage at typ", "typ_inv_leakage", "", "leakage", [0, 1], None, TYPICAL, spec())
    log = "bitloom-state 0 power=4e-11 bitloom-end\nbitloom-state 1 power=9e-11 bitloom-end\n"
    assert parse(deck, log)[1]["power"] == 9e-11
    with pytest.raises(RunError, match="no result for point 1"):
        parse(deck, "bitloom-state 0 power=4e-11 bitloom-end\n")


def test_crash_in_a_worker_stops_the_run(monkeypatch, tmp_path):
    def crash(deck, place):
        raise OSError("disk full")
    monkeypatch.setattr("bit_loom.characterise.pool.simulate", crash)
    with pytest.raises(RunError, match=r"inv.A at typ: OSError: disk full"):
        run_decks([small_deck()], tmp_path, Path("/kit"), jobs=2)


def test_workers_follow_the_processor_affinity():
    # the child narrows its own affinity, because a preexec_fn is unsafe in a threaded process
    # such as a pytest-xdist worker
    cores = sorted(os.sched_getaffinity(0))
    assert len(cores) > 1, "the test needs two cores"
    one = cores[0]
    script = (f"import os; os.sched_setaffinity(0, {{{one}}}); "
              "from bit_loom.characterise.pool import workers; print(workers())")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert done.stdout.split() == ["1"], done.stderr


def test_progress_lines_at_every_tenth_of_the_decks(monkeypatch, tmp_path):
    monkeypatch.setattr("bit_loom.characterise.pool.simulate",
                        lambda deck, place: ("\n".join(point_line(i, j) for i, j in deck.points), 0.5))
    decks = [small_deck() for _ in range(12)]
    for number, deck in enumerate(decks):
        deck.stem += str(number)
    lines = []
    run_decks(decks, tmp_path, Path("/kit"), jobs=3, progress=Progress("characterise test", decks, lines.append))
    assert len(lines) == 10
    assert lines[-1].startswith("characterise test: 12 of 12 decks, 24 points, ")
    assert [int(line.split()[2]) for line in lines] == [2, 3, 4, 5, 6, 8, 9, 10, 11, 12]


def test_few_decks_give_a_line_each(tmp_path):
    lines = []
    progress = Progress("centres test", [small_deck()] * 3, lines.append)
    for deck in [small_deck()] * 3:
        progress.add(deck)
    assert [line.split(",")[0] for line in lines] == [f"centres test: {done} of 3 decks" for done in (1, 2, 3)]


def named_deck(name, points, devices=2, kind="arc"):
    deck = small_deck(points=tuple((0, j) for j in range(points)))
    deck.name = deck.stem = name
    deck.kind = kind
    deck.cell = spec()
    deck.cell.devices = devices
    return deck


@pytest.mark.parametrize("order", [1, -1], ids=["short first", "long first"])
def test_pool_takes_the_longest_deck_first(monkeypatch, tmp_path, order):
    taken = []

    def simulate(deck, place):
        taken.append(deck.name)
        return "\n".join(point_line(i, j) for i, j in deck.points), 0.1
    monkeypatch.setattr("bit_loom.characterise.pool.simulate", simulate)
    decks = [named_deck("short", 2), named_deck("long", 3)][::order]
    run_decks(decks, tmp_path, Path("/kit"), jobs=1)
    assert taken == ["long", "short"]


@pytest.mark.parametrize("order", [1, -1], ids=["small cell first", "large cell first"])
def test_longest_first_weighs_points_by_the_cell_size(order):
    # 3 points of a 2-transistor cell against 2 points of a 14-transistor cell
    decks = [named_deck("inverter", 3, devices=2), named_deck("adder", 2, devices=14)][::order]
    assert [deck.name for deck in longest_first(decks)] == ["adder", "inverter"]


def test_operating_point_decks_go_last():
    decks = [named_deck("leakage", 16, devices=36, kind="leakage"), named_deck("arc", 1)]
    assert [deck.name for deck in longest_first(decks)] == ["arc", "leakage"]


# FIGURES FROM ONE POINT

def raw_point(**changes):
    values = {
        "delay_r_y": 40e-12, "slew_r_y": 30e-12, "energy_r": 1.0e-15, "leakstart_r": 1e-10, "leakend_r": 3e-10,
        "charge_r": -4.8e-15, "settled_r_y": 0.001, "window_r": 1e-9,
        "delay_f_y": 50e-12, "slew_f_y": 35e-12, "energy_f": 20.0e-15, "leakstart_f": 3e-10, "leakend_f": 1e-10,
        "charge_f": 4.2e-15, "settled_f_y": 1.199, "window_f": 2e-9,
    }
    values.update(changes)
    return values


def test_edges_map_input_edges_to_output_edges():
    # inverter: the input's rise makes the output fall
    deck = small_deck(points=((0, 0),))
    load_pf = 0.010
    figures = _edges(deck, {(0, 0): raw_point()}, 1.2, [0.1], [load_pf])
    output = figures["outputs"]["Y"]
    assert output["fall"]["delay"][0][0] == pytest.approx(0.040)
    assert output["rise"]["delay"][0][0] == pytest.approx(0.050)

    # fall: 1.0 fJ less (1e-10 + 3e-10) / 2 W over 1 ns; rise: 20 fJ less 0.4 aJ over 2 ns, less C V2
    assert output["fall"]["energy"][0][0] == pytest.approx((1.0e-15 - 2e-19) * 1e12)
    load_energy = load_pf * 1e-12 * 1.2 ** 2
    assert output["rise"]["energy"][0][0] == pytest.approx((20.0e-15 - 4e-19 - load_energy) * 1e12)

    # charge over swing: 4.8 fC into the input on its rise, 4.2 fC back on its fall
    assert figures["charge"]["rise"][0][0] == pytest.approx(0.004)
    assert figures["charge"]["fall"][0][0] == pytest.approx(0.0035)


def test_event_that_switches_two_outputs_is_shared_less_the_rising_load():
    # half adder, A with B high: S falls as CO rises on A's rise, and the other way on its fall
    state = PinState("ha", "A", (("B", 1),), (("S", NEGATIVE), ("CO", POSITIVE)))
    deck = Deck("ha.A_B1 at typ", "typ_ha_A_B1", "", "arc", [(0, 0)], state, TYPICAL, spec())
    point = raw_point(delay_r_s=40e-12, slew_r_s=30e-12, settled_r_s=0.001, delay_f_s=50e-12, slew_f_s=35e-12,
                      settled_f_s=1.199, delay_r_co=60e-12, slew_r_co=45e-12, settled_r_co=1.199,
                      delay_f_co=70e-12, slew_f_co=55e-12, settled_f_co=0.001)
    figures = _edges(deck, {(0, 0): point}, 1.2, [0.1], [0.010])["outputs"]
    load_energy = 0.010e-12 * 1.2 ** 2
    shared_rise = (1.0e-15 - 2e-19 - load_energy) / 2 * 1e12
    shared_fall = (20.0e-15 - 4e-19 - load_energy) / 2 * 1e12
    assert figures["S"]["fall"]["energy"][0][0] == pytest.approx(shared_rise)
    assert figures["CO"]["rise"]["energy"][0][0] == pytest.approx(shared_rise)
    assert figures["S"]["rise"]["energy"][0][0] == pytest.approx(shared_fall)
    assert figures["CO"]["fall"]["delay"][0][0] == pytest.approx(0.070)
    assert figures["S"]["fall"]["delay"][0][0] == pytest.approx(0.040)


def test_output_that_has_not_settled_fails():
    deck = small_deck(points=((0, 0),))
    with pytest.raises(RunError, match=r"inv.A at typ: slew 0.1 ns, load 0.01 pF, input fall: Y at 1.17 V.*8 times"):
        _edges(deck, {(0, 0): raw_point(settled_f_y=1.17)}, 1.2, [0.1], [0.01])
    _edges(deck, {(0, 0): raw_point(settled_f_y=1.177)}, 1.2, [0.1], [0.01])


def test_second_output_that_has_not_settled_runs_again():
    state = PinState("ha", "A", (("B", 1),), (("S", NEGATIVE), ("CO", POSITIVE)))
    deck = Deck("ha.A_B1 at typ", "typ_ha_A_B1", "", "arc", [(0, 0)], state, TYPICAL, spec())
    settled = {"settled_r_s": 0.0, "settled_f_s": 1.2, "settled_r_co": 1.2, "settled_f_co": 0.0}
    assert unsettled(deck, {(0, 0): settled}) == []
    assert unsettled(deck, {(0, 0): {**settled, "settled_r_co": 1.0}}) == [(0, 0)]


def test_input_charge_of_the_wrong_sign_fails():
    deck = small_deck(points=((0, 0),))
    with pytest.raises(RunError, match="wrong sign"):
        _edges(deck, {(0, 0): raw_point(charge_r=4.8e-15)}, 1.2, [0.1], [0.01])


# DECKS

def test_arc_deck_holds_the_side_inputs_and_sweeps_the_grid():
    cell = spec("nand", ("A", "B", "Y", "VDD", "VSS"), Y="!(A&B)")
    (state,) = {pin_state for state, pin_state in pin_states("nand", cell.functions, ["A", "B"]).items()
                if state.pin == "A"}
    deck = arc_deck(cell, state, TYPICAL, Path("/kit"), slews=[0.1, 0.2], loads=[0.001])
    assert "vb b 0 1.2" in deck.text
    assert "compose slews values 1e-10 2e-10 0" in deck.text
    assert ".lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" in deck.text
    assert deck.points == [(0, 0), (1, 0)]


def test_leakage_deck_counts_gate_leakage_of_high_inputs():
    deck = leakage_deck(spec(), TYPICAL, Path("/kit"))
    state_one = deck.text.split("alter va dc = 1.2")[1].split("destroy all")[0]
    assert "1.2*i(va)" in state_one
    assert deck.points == [0, 1]


# LIBRARY CONFIGURATION

def test_bias_expressions():
    assert volts("vdd - 0.3", 1.2, "here") == pytest.approx(0.9)
    assert volts("0.6", 1.08, "here") == pytest.approx(0.6)
    with pytest.raises(LibraryError, match="cannot use 'open'"):
        volts("open", 1.2, "here")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LibraryError, match="extracted netlist of bl_inv_1: run make extract"):
        load_library("signoff/bitloom.toml", Path("/kit"), build=tmp_path)


def test_relative_build_folder_gives_netlists_the_workers_can_reach(tmp_path, monkeypatch):
    # the decks run in folders of their own, so a netlist path relative to the caller breaks them
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    for cell in ("bl_inv_1", "bl_ha_1", "bl_fa_1", "bl_tcnt_1", "bl_tap"):
        ports = {"bl_inv_1": "A Y", "bl_ha_1": "A B CO S", "bl_fa_1": "A B CI S CO", "bl_tcnt_1": "T CLK RESET_B Q Q_N",
                 "bl_tap": ""}[cell]
        (extracted / f"{cell}.spice").write_text(f".subckt {cell} {ports} VDD VSS VDDA VBIAS\n.ends\n")
    monkeypatch.chdir(tmp_path)
    library = load_library(Path(__file__).parents[1] / "signoff/bitloom.toml", Path("/kit"), build=Path("build"))
    assert all(cell.netlist.is_absolute() and cell.netlist.is_file() for cell in library.cells)


def test_centres_without_a_liberty_name_the_command_that_makes_it(tmp_path):
    library = Library("bitloom", Path("signoff/bitloom.toml"), [TYPICAL], [spec()])
    with pytest.raises(MissingInputError, match=r"bitloom_typ_1p20V_25C\.lib is missing: run bit-loom characterise "
                                                 r"signoff/bitloom\.toml --build"):
        centres([(library, TYPICAL)], Path("/kit"), tmp_path)


def test_port_with_no_bias_fails(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "bl_inv_1.spice").write_text(".subckt bl_inv_1 A Y VDD VSS VDDA VBIAS SPARE\n.ends\n")
    (extracted / "bl_tap.spice").write_text(".subckt bl_tap VDD VSS VDDA VBIAS\n.ends\n")
    with pytest.raises(LibraryError, match="no signal and no bias: SPARE"):
        load_library("signoff/bitloom.toml", Path("/kit"), build=tmp_path)


# LIBERTY

def fake_result(delay=0.05):
    slews, loads = (0.1, 0.2), (0.001, 0.01)
    cell = spec("inv", ("A", "Y", "VDD", "VSS", "VDDA"))
    cell.bias["VDDA"] = "vdd"

    def tables(offset):
        return Tables([[delay + offset, delay + 0.01 + offset], [delay + 0.02 + offset, delay + 0.04 + offset]],
                      [[0.03, 0.06], [0.05, 0.08]], [[0.002, 0.0021], [0.0025, 0.003]])

    (arc,) = arcs("inv", cell.functions)
    result = CellResult(cell, TYPICAL, [ArcResult(arc, tables(0.0), tables(0.005))],
                        {"A": {"rise": 0.003, "fall": 0.0032, "rise_range": (0.0029, 0.0031),
                               "fall_range": (0.003, 0.0033)},
                         "VDDA": {"rise": 0.0008, "fall": 0.0008, "rise_range": (0.0008, 0.0008),
                                  "fall_range": (0.0008, 0.0008)}},
                        [({"A": 0}, 40.0), ({"A": 1}, 90.0)], slews, loads)
    return result, slews, loads


def test_liberty_reads_back(tmp_path):
    result, slews, loads = fake_result()
    path = write_liberty(tmp_path / "test_typ.lib", "test", TYPICAL, [result], slews, loads, "a test")
    group = cell_group(read_library(path), "inv")
    tables = timing_tables(group, "Y", "A")
    assert tables[("rise", "delay")][2] == [[0.05, 0.06], [0.07, 0.09]]
    assert tables[("fall", "delay")][2][1][1] == pytest.approx(0.095)
    assert power_tables(group, "Y", "A")["rise"][2][0][0] == pytest.approx(0.002)
    assert float(group["cell_leakage_power"]) == pytest.approx(65.0)
    assert path.read_text().splitlines()[0].startswith("/* Generated by bit-loom characterise")


def test_liberty_with_a_missing_cell_or_table_fails(tmp_path):
    result, slews, loads = fake_result()
    path = write_liberty(tmp_path / "test_typ.lib", "test", TYPICAL, [result], slews, loads, "a test")
    with pytest.raises(LibertyError, match="no cell nand"):
        cell_group(read_library(path), "nand", path)
    broken = tmp_path / "broken.lib"
    broken.write_text(path.read_text().replace("cell_rise", "cell_rose"))
    with pytest.raises(LibertyError, match="no cell_rise"):
        timing_tables(cell_group(read_library(broken), "inv"), "Y", "A")
    broken.write_text(path.read_text()[:-40])
    with pytest.raises(LibertyError, match="not readable"):
        read_library(broken)


def test_splice_replaces_exactly_that_cell(tmp_path):
    committed = Path("lib/bitloom_typ_1p20V_25C.lib").read_text()
    result, slews, loads = fake_result(delay=0.5)
    result.cell.name = "bl_inv_1"
    new = write_liberty(tmp_path / "new.lib", "bitloom", TYPICAL, [result], slews, loads, "a test").read_text()
    spliced = splice(committed, new, ["bl_inv_1"])

    start, end = cell_span(committed, "bl_inv_1")
    new_start, new_end = cell_span(spliced, "bl_inv_1")
    assert spliced[:new_start] == committed[:start] and spliced[new_end:] == committed[end:]
    assert spliced[new_start:new_end] == new[slice(*cell_span(new, "bl_inv_1"))]
    assert timing_tables(cell_group(parse_liberty(spliced), "bl_inv_1"), "Y", "A")[("rise", "delay")][2][0][0] \
        == pytest.approx(0.5)
    for cell in ("bl_ha_1", "bl_tap"):
        assert spliced[slice(*cell_span(spliced, cell))] == committed[slice(*cell_span(committed, cell))]


def test_unchanged_cell_spliced_back_leaves_the_file_equal():
    committed = Path("lib/bitloom_slow_1p08V_125C.lib").read_text()
    assert splice(committed, committed, ["bl_inv_1", "bl_ha_1"]) == committed


def test_splice_of_a_cell_that_is_not_there_fails(tmp_path):
    committed = Path("lib/bitloom_typ_1p20V_25C.lib").read_text()
    with pytest.raises(LibertyError, match="new: no cell bl_nand2_1"):
        splice(committed, committed, ["bl_nand2_1"], "lib")
    result, slews, loads = fake_result()
    new = write_liberty(tmp_path / "new.lib", "bitloom", TYPICAL, [result], slews, loads, "a test").read_text()
    with pytest.raises(LibertyError, match="^lib: no cell inv"):
        splice(committed, new, ["inv"], "lib")
    with pytest.raises(LibertyError, match="not closed"):
        splice(committed[:-40], committed, ["bl_tcnt_1"], "lib")  # the last cell of the file


def test_interpolation_is_bilinear():
    table = ([0.1, 0.3], [0.0, 1.0], [[1.0, 3.0], [2.0, 8.0]])
    # at a quarter of the slew step and half the load step
    assert interpolate(table, 0.15, 0.5) == pytest.approx(0.75 * 0.5 * (1.0 + 3.0) + 0.25 * 0.5 * (2.0 + 8.0))
    with pytest.raises(LibertyError, match="outside"):
        interpolate(table, 0.35, 0.5)


# GRID

def grid_file(tmp_path, text):
    path = tmp_path / "grid.toml"
    path.write_text(text)
    return path


SLEWS = "slews_ns = [0.0186, 0.1, 2.5074]\n"
LOADS = "loads_pf = [0.001, 0.01, 0.3]\n"


def test_committed_grid_spans_the_kit_range():
    grid = load_grid(GRID)
    assert (grid.slews[0], grid.slews[-1], grid.loads[0], grid.loads[-1]) == (0.0186, 2.5074, 0.001, 0.3)


def test_grid_file_is_read(tmp_path):
    grid = load_grid(grid_file(tmp_path, SLEWS + LOADS))
    assert grid.slews == (0.0186, 0.1, 2.5074) and grid.loads == (0.001, 0.01, 0.3)


@pytest.mark.parametrize("text, message", [
    (SLEWS, "no loads_pf"),
    (LOADS, "no slews_ns"),
    ("slews_ns = [0.0186, 0.2, 0.1, 2.5074]\n" + LOADS, "not in rising order at 0.2, 0.1"),
    ("slews_ns = [0.0186, 0.1, 0.1, 2.5074]\n" + LOADS, "not in rising order at 0.1, 0.1"),
    (SLEWS + "loads_pf = [0.001, 0.3]\nloads_pf = [0.001, 0.3]\n", "grid.toml"),
    (SLEWS + "loads_pf = [0.001, \"0.01\", 0.3]\n", "'0.01', not a positive number"),
    (SLEWS + "loads_pf = [0.001, 0.01, 0.299]\n", "not over the kit's range"),
    (SLEWS + "loads_pf = [0.0011, 0.01, 0.3]\n", "not over the kit's range"),
    (SLEWS + "loads_pf = [0.3]\n", "two or more"),
    (SLEWS + LOADS + "points = 3\n", "unknown key points"),
    ("slews_ns = [0.0186, 0.1, 2.5\n" + LOADS, "grid.toml"),
], ids=["no loads", "no slews", "unsorted", "repeated point", "key twice", "string", "short of the range",
        "past the range start", "one point", "unknown key", "garbled"])
def test_bad_grid_file_fails(tmp_path, text, message):
    with pytest.raises(GridError, match=message):
        load_grid(grid_file(tmp_path, text))


def test_missing_grid_file_fails(tmp_path):
    with pytest.raises(GridError, match="No such file"):
        load_grid(tmp_path / "none.toml")


# CENTRES CHECK

def miss(error):
    return Miss("inv", "A-Y", "rise delay", 0.1, 0.01, 0.1 * (1 + error), 0.1)


@pytest.mark.parametrize("error, over", [(0.051, True), (-0.051, True), (0.049, False), (-0.049, False)])
def test_centre_past_the_limit_is_over(error, over):
    assert LIMIT == 0.05
    assert bool(Centres("test", "typ", [miss(error)]).over) == over


@pytest.mark.parametrize("errors, status", [((0.03, 0.051), 1), ((0.051, 0.03), 1), ((0.03, 0.049), 0)],
                         ids=["miss second", "miss first", "none over"])
def test_centres_command_fails_on_a_table_past_the_limit(monkeypatch, tmp_path, capsys, errors, status):
    (tmp_path / "ihp-sg13g2").mkdir()
    library = Library("bitloom", Path("signoff/bitloom.toml"), [TYPICAL], [spec()])
    monkeypatch.setattr("bit_loom.characterise.library.load_library", lambda config, kit, build, functions: library)
    found = [Centres("bitloom", TYPICAL.name, [miss(error) for error in errors])]
    monkeypatch.setattr("bit_loom.characterise.centres.centres", lambda sets, kit, build, jobs, cells, write: (found, None, []))
    assert main(["centres", "--pdk-root", str(tmp_path)]) == status
    printed = capsys.readouterr().out
    assert f"{sum(abs(error) > LIMIT for error in errors)} over 5%" in printed


def test_library_counts_the_transistors_of_each_extracted_netlist(tmp_path):
    # two fingers of one device are two lines of the extraction; capacitors and the next
    # subcircuit are not counted
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "bl_inv_1.spice").write_text(
        ".subckt bl_inv_1 A Y VDD VSS VDDA VBIAS\n"
        "X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nX1 Y A VDD VDD sg13_lv_pmos w=0.72u l=0.13u\n"
        "X2 Y A VDD VDD sg13_lv_pmos w=0.73u l=0.13u\nCw0 A VDD 1e-16\n.ends bl_inv_1\n"
        ".subckt other A\nX0 A A A A sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    (extracted / "bl_tap.spice").write_text(".subckt bl_tap VDD VSS VDDA VBIAS\nCw0 VDD VSS 1e-15\n.ends\n")
    config = tmp_path / "lib.toml"
    config.write_text('name = "small"\n[library]\ncells = ["bl_inv_1", "bl_tap"]\nlef = ["lef/{cell}.lef"]\n'
                      '[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                      '[library.bias]\nVDDA = "vdd"\nVBIAS = "0.6"\n')
    library = load_library(config, Path("/kit"), build=tmp_path)
    assert {cell.name: cell.devices for cell in library.cells} == {"bl_inv_1": 3, "bl_tap": 0}
