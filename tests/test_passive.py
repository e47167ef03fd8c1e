from pathlib import Path

import pytest

from bit_loom.characterise.function import Function
from bit_loom.characterise.library import CellSpec, register_of
from bit_loom.characterise.liberty import LibertyError, cell_group, find, read_library, text, write_liberty
from bit_loom.characterise.passive import extracted_capacitance, held_states, passive_capacitance, passive_deck
from bit_loom.characterise.pool import RunError, parse
from bit_loom.characterise.sequential import leakage_states
from test_characterise import TYPICAL, fake_result

KIT = Path("/kit")
BIAS = {"VDD": "vdd", "VSS": "0", "VDDA": "vdd", "VBIAS": "0.6"}


def nand(netlist=Path("nand.spice")):
    return CellSpec("nand", ["A", "B", "Y", "VDD", "VSS", "VDDA", "VBIAS"], {"Y": Function("!(A&B)")}, netlist,
                    5.0, dict(BIAS))


def counter_bit():
    register = register_of("bl_tcnt_1", {"state": "IQ IQN", "clocked_on": "CLK", "next_state": "T^IQ",
                                          "clear": "!RESET_B"})
    return CellSpec("bl_tcnt_1", ["T", "CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS", "VDDA", "VBIAS"],
                    {"Q": Function("IQ"), "Q_N": Function("IQN")}, Path("bl_tcnt_1.spice"), 277.2, dict(BIAS),
                    40, register)


def state_line(number, rise, fall):
    return f"bitloom-state {number} charge_r={rise} charge_f={fall} bitloom-end"


# DECK

def test_deck_ramps_each_port_in_every_state_with_the_other_at_its_bias():
    cell = nand()
    deck = passive_deck(cell, TYPICAL, KIT, 0.1, held_states(cell, 1.2))
    assert deck.points == list(range(8))  # 4 states, 2 ports
    assert deck.measured[:2] == [("VDDA", "A=0 B=0"), ("VBIAS", "A=0 B=0")]
    assert "vvdd vdd 0 1.2" in deck.text and "vvss vss 0 0" in deck.text
    assert "vvdda vdda 0 pwl(0 0 1 0)" in deck.text and "vvbias vbias 0 pwl(0 0 1 0)" in deck.text
    probes = deck.text.split(".control")[1].split("destroy all")[:-1]
    assert len(probes) == 8
    assert "alter @vvbias[pwl] = [ 0 0.6 1 0.6 ]" in probes[0] and "integ i(vvdda)" in probes[0]
    assert "alter @vvdda[pwl] = [ 0 1.2 1 1.2 ]" in probes[1] and "integ i(vvbias)" in probes[1]
    assert "alter @va[pwl] = [ 0 1.2 ]" in probes[-1] and "alter @vb[pwl] = [ 0 1.2 ]" in probes[-1]
    assert "alter @va[pwl] = [ 0 0 ]" in probes[0]


def test_deck_ramp_is_the_slew_over_the_threshold_span():
    cell = nand()
    deck = passive_deck(cell, TYPICAL, KIT, 0.0966, held_states(cell, 1.2))
    ramp = deck.text.split("alter @vvdda[pwl] = [ ")[1].split(" ]")[0].split()
    times = [float(value) for value in ramp[::2]]
    assert [float(value) for value in ramp[1::2]] == [0, 0, 1.2, 1.2, 0]
    assert times[2] - times[1] == pytest.approx(0.161e-9)
    assert times[4] - times[3] == pytest.approx(0.161e-9)


def test_register_is_measured_in_every_leakage_state_after_its_prelude():
    cell = counter_bit()
    states = held_states(cell, 1.2)
    assert len(states) == len(leakage_states(cell)) == 12
    label, sources, start = states[-1]
    assert label == "T=1 CLK=1 RESET_B=1 holding 1"
    assert start > 2.0
    assert sources["CLK"].split()[-1] == "1.2" and sources["RESET_B"].split()[-1] == "1.2"


def test_cell_with_no_inputs_has_one_state():
    tap = CellSpec("bl_tap", ["VDD", "VSS", "VDDA", "VBIAS"], {}, Path("bl_tap.spice"), 277.2, dict(BIAS))
    deck = passive_deck(tap, TYPICAL, KIT, 0.1, held_states(tap, 1.2))
    assert deck.measured == [("VDDA", "no inputs"), ("VBIAS", "no inputs")]


# READING

def two_states():
    deck = passive_deck(nand(), TYPICAL, KIT, 0.1, held_states(nand(), 1.2)[:2])
    assert [port for port, _ in deck.measured] == ["VDDA", "VBIAS", "VDDA", "VBIAS"]
    return deck


@pytest.mark.parametrize("first, second", [(1.2e-15, 0.96e-15), (0.96e-15, 1.2e-15)])
def test_each_edge_takes_its_greatest_state_in_either_order(first, second):
    deck = two_states()
    log = "\n".join([state_line(0, -first, second), state_line(1, -0.6e-15, 0.6e-15),
                     state_line(2, -second, first), state_line(3, -0.6e-15, 0.6e-15)])
    found = passive_capacitance(deck, parse(deck, log))
    assert found["VDDA"]["rise"] == pytest.approx(1.0e-3)  # 1.2 fF over 1.2 V
    assert found["VDDA"]["fall"] == pytest.approx(1.0e-3)
    assert found["VDDA"]["rise_range"] == pytest.approx((0.8e-3, 1.0e-3))
    assert found["VBIAS"]["rise_range"] == pytest.approx((0.5e-3, 0.5e-3))


@pytest.mark.parametrize("rise, fall, says", [(0.0, 1e-15, "VDDA rise with A=0 B=0: charge of the wrong sign"),
                                              (-1e-15, -1e-21, "VDDA fall with A=0 B=0: charge of the wrong sign")])
def test_charge_of_the_wrong_sign_fails(rise, fall, says):
    deck = two_states()
    rest = [state_line(number, -1e-15, 1e-15) for number in (1, 2, 3)]
    with pytest.raises(RunError, match=says):
        passive_capacitance(deck, parse(deck, "\n".join([state_line(0, rise, fall)] + rest)))
    tiny = parse(deck, "\n".join([state_line(0, -1e-21, 1e-21)] + rest))
    assert passive_capacitance(deck, tiny)["VDDA"]["rise_range"][0] == pytest.approx(1e-21 / 1.2 * 1e12)


def test_failed_measure_or_missing_state_fails():
    deck = two_states()
    rest = [state_line(number, -1e-15, 1e-15) for number in (1, 2, 3)]
    log = " meas tran charge_r integ i(vvdda) failed!\n" + "\n".join([state_line(0, "", 1e-15)] + rest)
    with pytest.raises(RunError, match="measure charge_r failed"):
        parse(deck, log)
    with pytest.raises(RunError, match="no result for point 0"):
        parse(deck, "\n".join(rest))
    with pytest.raises(RunError, match="no result for VDDA with A=0 B=0"):
        passive_capacitance(deck, {number: {"charge_r": -1e-15, "charge_f": 1e-15} for number in (1, 2, 3)})


# LIBERTY

def test_passive_port_is_an_inout_pin_with_its_capacitance(tmp_path):
    result, slews, loads = fake_result()
    path = write_liberty(tmp_path / "test_typ.lib", "test", TYPICAL, [result], slews, loads, "a test")
    pin = find(cell_group(read_library(path), "inv"), "pin", "VDDA")
    assert text(pin["direction"]) == "inout"
    assert float(pin["capacitance"]) == pytest.approx(0.0008)
    assert float(pin["rise_capacitance"]) == pytest.approx(0.0008)


def test_passive_port_without_a_measured_capacitance_is_refused(tmp_path):
    result, slews, loads = fake_result()
    del result.capacitance["VDDA"]
    with pytest.raises(LibertyError, match="inv: VDDA has no measured capacitance"):
        write_liberty(tmp_path / "test_typ.lib", "test", TYPICAL, [result], slews, loads, "a test")


# HAND SUM OF THE EXTRACTED CAPACITORS

NETLIST = """* nand, extracted
.subckt nand A B Y VDD VSS VDDA VBIAS
X0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
C0 VDDA VSS 3e-16
C1 VBIAS VDDA 0.25f
C2 VDD VDDA 1.5e-16
C3 A VSS 2e-16
.ends nand
.subckt other VDDA VSS
C0 VDDA VSS 1e-12
.ends other
"""


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "nand.spice"
    path.write_text(text)
    return path


def test_hand_sum_takes_every_capacitor_on_the_port_of_that_cell(tmp_path):
    path = netlist(tmp_path)
    assert extracted_capacitance(path, "nand", "VDDA") == pytest.approx(0.7e-3)
    assert extracted_capacitance(path, "nand", "VBIAS") == pytest.approx(0.25e-3)


@pytest.mark.parametrize("change, says", [
    (("C1 VBIAS VDDA 0.25f", "C1 VBIAS VDDA 0.25x"), r"nand.spice:5: cannot read the capacitor"),
    (("C1 VBIAS VDDA 0.25f", "C1 VBIAS VDDA"), r"nand.spice:5: cannot read the capacitor"),
    (("X0 Y A n1 VSS", "X0 Y A VDDA VSS"), r"nand.spice:3: X0 touches VDDA"),
    (("C3 A VSS 2e-16", "+ VDDA"), r"nand.spice:7: a continued line"),
    (("subckt nand A", "subckt nor A"), r"no .subckt nand"),
    (("Y VDD VSS VDDA VBIAS", "Y VDD VSS VBIAS"), r"nand has no port VDDA"),
])
def test_garbled_or_unfit_netlist_fails(tmp_path, change, says):
    path = netlist(tmp_path, NETLIST.replace(*change, 1))
    with pytest.raises(RunError, match=says):
        extracted_capacitance(path, "nand", "VDDA")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RunError, match="nand.spice"):
        extracted_capacitance(tmp_path / "nand.spice", "nand", "VDDA")
