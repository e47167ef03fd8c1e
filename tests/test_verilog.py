import pytest

from bit_loom.verilog import VerilogError, read_ports


def write(tmp_path, text):
    path = tmp_path / "cell.v"
    path.write_text(text)
    return path


def error_of(tmp_path, text, module=None):
    with pytest.raises(VerilogError) as caught:
        read_ports(write(tmp_path, text), module)
    return str(caught.value)


# HEADERS

def test_ansi(tmp_path):
    path = write(tmp_path, "module bl_inv (input wire A, B, output Y, inout VDD);\nendmodule\n")
    assert read_ports(path) == {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT", "VDD": "INOUT"}


def test_non_ansi(tmp_path):
    text = "module bl_inv (A, Y, VDD);\n  input A;\n  output wire Y;\n  inout VDD;\nendmodule\n"
    assert read_ports(write(tmp_path, text)) == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT"}


def test_comments(tmp_path):
    text = (
        "module bl_inv (A, Y);\n"
        "  // output A;\n"
        "  /* output\n     A; */\n"
        "  input A;\n"
        "  output Y;\n"
        "endmodule\n"
    )
    assert read_ports(write(tmp_path, text)) == {"A": "INPUT", "Y": "OUTPUT"}


def test_named_module(tmp_path):
    text = "module one (input A);\nendmodule\nmodule two (output Y);\nendmodule\n"
    assert read_ports(write(tmp_path, text), "two") == {"Y": "OUTPUT"}


# ERRORS

def test_missing_direction(tmp_path):
    message = error_of(tmp_path, "module bl_inv (A, Y);\n  input A;\nendmodule\n")
    assert "cell.v" in message and "port Y has no direction" in message


def test_no_module(tmp_path):
    message = error_of(tmp_path, "// module bl_inv (input A);\n")
    assert "cell.v" in message and "no module" in message


def test_missing_module(tmp_path):
    message = error_of(tmp_path, "module one (input A);\nendmodule\n", "two")
    assert "no module two" in message


def test_bus_rejected(tmp_path):
    message = error_of(tmp_path, "module bl_reg (input [3:0] D);\nendmodule\n")
    assert "bus port" in message
