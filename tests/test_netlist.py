from pathlib import Path

import pytest

from bit_loom.netlist import NetlistError, check_connections, read_cdl

INVERTER = """\
* inverter
.SUBCKT bl_inv A Y VDD VSS
.PININFO A:I Y:O VDD:P VSS:G
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u m=3
.ENDS bl_inv
"""


def write(tmp_path, text):
    path = tmp_path / "cell.cdl"
    path.write_text(text)
    return path


def error_of(tmp_path, text):
    with pytest.raises(NetlistError) as caught:
        read_cdl(write(tmp_path, text))
    return caught.value


# READING

def test_inverter(tmp_path):
    cell = read_cdl(write(tmp_path, INVERTER))
    assert cell.name == "bl_inv"
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    pmos, nmos = cell.devices
    assert (pmos.name, pmos.model, pmos.w, pmos.l, pmos.ng, pmos.m) == ("MP0", "sg13_lv_pmos", 1.12, 0.13, 2, 1)
    assert pmos.finger_w == 0.56
    assert (nmos.drain, nmos.gate, nmos.source, nmos.bulk) == ("Y", "A", "VSS", "VSS")
    assert (nmos.w, nmos.l, nmos.ng, nmos.m) == (0.74, 0.13, 1, 3)
    assert cell.by_model("sg13_lv_nmos") == [nmos]


def test_continuation_and_comments(tmp_path):
    cell = read_cdl(write(tmp_path, """\
.subckt bl_buf A Y VDD VSS $ buffer
XM1 mid A VSS VSS $ first stage
* a comment between continuation lines
+ sg13_lv_nmos w=0.74u
+ l=0.13u
M$2 Y mid VSS VSS sg13_lv_nmos w = 0.74u l = 0.13u $ KLayout name
.ends
"""))
    first, second = cell.devices
    assert (first.name, first.drain, first.model, first.l) == ("XM1", "mid", "sg13_lv_nmos", 0.13)
    assert second.name == "M$2"
    assert cell.nets() == ["A", "Y", "VDD", "VSS", "mid"]


@pytest.mark.parametrize("w, l", [
    ("0.74u", "0.13u"), ("740n", "130n"), ("7.4e-07", "1.3e-7"), ("0.74U", "130N"),
])
def test_si_suffixes(tmp_path, w, l):
    cell = read_cdl(write(tmp_path, f".subckt c A VSS\nMN0 A A VSS VSS sg13_lv_nmos w={w} l={l}\n.ends\n"))
    assert (cell.devices[0].w, cell.devices[0].l) == (0.74, 0.13)


def test_empty_tap(tmp_path):
    cell = read_cdl(write(tmp_path, ".subckt bl_tap VDD VSS VDDA VBIAS\n.ends\n"))
    assert cell.ports == ["VDD", "VSS", "VDDA", "VBIAS"]
    assert cell.devices == []


# ERRORS

def test_garbled_device(tmp_path):
    error = error_of(tmp_path, ".subckt c A VSS\n\nMN0 A A VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert ":3:" in str(error)
    assert "too few terminals" in str(error)


def test_unknown_model(tmp_path):
    error = error_of(tmp_path, ".subckt c A VSS\nMN0 A A VSS VSS nokit_nmos w=1u l=0.13u\n.ends\n")
    assert ":2:" in str(error)
    assert "nokit_nmos" in str(error)


def test_missing_ends(tmp_path):
    error = error_of(tmp_path, "* cell\n.subckt c A VSS\nMN0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
    assert error.line == 2
    assert ".ends" in str(error)


def test_duplicate_port(tmp_path):
    error = error_of(tmp_path, "* cell\n\n.subckt c A VSS A\n.ends\n")
    assert error.line == 3
    assert "duplicate port A" in str(error)


def test_w_out_of_range(tmp_path):
    error = error_of(tmp_path, ".subckt c A VSS\nMN0 A A VSS VSS sg13_lv_nmos w=0.13 l=0.13u\n.ends\n")
    assert error.line == 2
    assert "outside" in str(error)


@pytest.mark.parametrize("name", ["../bl_inv_1", "bl-inv", "1inv"])
def test_subckt_name_that_is_no_plain_cell_name(tmp_path, name):
    error = error_of(tmp_path, f".subckt {name} A VSS\n.ends\n")
    assert error.line == 1 and f".subckt name {name} is not a plain cell name" in error.what


def test_connections_refuse_an_undriven_gate_net_and_warn_of_a_lone_drain(tmp_path):
    cell = read_cdl(write(tmp_path, ".subckt c A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                                    "MN1 n2 A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                                    "MN2 Y n3 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"))
    with pytest.raises(NetlistError, match="net n3 drives the gates of MN2, but no source, drain or port drives it"):
        check_connections(cell, ["VDD", "VSS"])
    cell.devices.pop()
    assert check_connections(cell, ["VDD", "VSS"]) == ["net n2 is on one diffusion terminal of MN1 and nothing else"]


def test_nets_that_differ_only_in_case_are_refused():
    # the sizing bench of the lookahead case merged such a pair, and the router kept them apart
    with pytest.raises(NetlistError, match="net p1 differs from net P1 only in case") as raised:
        read_cdl(Path("tests/cases/case_clash.cdl"))
    assert raised.value.line == 3


@pytest.mark.parametrize("text, line", [
    (".subckt c A a VSS\n.ends\n", 1),
    (".subckt c A VSS\nMN0 A A vss VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n", 2),
], ids=["two ports", "a supply"])
def test_port_spelt_in_two_cases_is_refused(tmp_path, text, line):
    error = error_of(tmp_path, text)
    assert error.line == line and "only in case" in error.what
