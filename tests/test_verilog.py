import os
import re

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


# SEQUENTIAL SPECIFY BLOCK

import shutil
import subprocess
from pathlib import Path

from bit_loom.characterise.liberty import cell_span, read_cell
from bit_loom.specify import SLEW_NS, LOAD_PF, SpecifyError, specify_block, write_verilog

ROOT = Path(__file__).resolve().parents[1]
COUNTER = ROOT / "tests" / "cases" / "bl_tcnt_1_typ.lib"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# The coefficients (a, b, c, d) of a + b x + c y + d x y that the case's tables hold; a bilinear
# reading of such a table is exact anywhere inside it.
DELAYS = {("Q", "rise"): (0.20, 0.30, 4.0, 2.0), ("Q", "fall"): (0.22, 0.25, 3.0, 1.5),
          ("Q_N", "rise"): (0.24, 0.28, 4.5, 2.5), ("Q_N", "fall"): (0.26, 0.27, 3.2, 1.8),
          ("Q", "clear"): (0.15, 0.20, 3.5, 1.0), ("Q_N", "preset"): (0.17, 0.22, 3.8, 1.2)}
CONSTRAINTS = {("setup", "rise"): (0.05, 0.2, 0.1, 1.0), ("setup", "fall"): (0.06, 0.25, 0.05, 0.5),
               ("hold", "rise"): (-0.02, 0.1, 0.15, 0.4), ("hold", "fall"): (-0.03, 0.12, 0.2, 0.3),
               ("recovery", "rise"): (0.08, 0.3, 0.2, 0.6), ("removal", "rise"): (-0.05, 0.1, 0.2, 0.5)}
WIDTHS = {("CLK", "rise"): (0.10, 0.5), ("CLK", "fall"): (0.12, 0.4), ("RESET_B", "fall"): (0.15, 0.6)}


def plane(coefficients, x, y):
    a, b, c, d = coefficients
    return a + b * x + c * y + d * x * y


def edited(tmp_path, old, new, source=COUNTER):
    text = Path(source).read_text()
    assert text.count(old) == 1, old
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new))
    return path


def without_group(tmp_path, marker, after=None, source=COUNTER):
    """The Liberty without the group whose header line holds marker (the first one past after), or
    with after alone, without the group that encloses after."""
    text = Path(source).read_text()
    if marker:
        position = text.index(marker, text.index(after) if after else 0)
        opening = text.index("{", position)
    else:
        depth, opening = 0, text.index(after)
        while True:
            opening -= 1
            if text[opening] == "}":
                depth += 1
            elif text[opening] == "{":
                if depth == 0:
                    break
                depth -= 1
    start = text.rfind("\n", 0, opening) + 1
    depth = 0
    for end in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    path = tmp_path / Path(source).name
    path.write_text(text[:start] + text[end + 2:])
    return path


def specify_error(path):
    with pytest.raises(SpecifyError) as caught:
        specify_block(path, "bl_tcnt_1")
    return str(caught.value)


def test_sequential_block_has_every_form():
    block = specify_block(COUNTER, "bl_tcnt_1")
    lines = [line.strip() for line in block.splitlines()]
    x, y = SLEW_NS, LOAD_PF

    def at(key):
        return plane(DELAYS[key], x, y)

    def check(name, way):
        return plane(CONSTRAINTS[(name, way)], x, x)

    def width(pin, way):
        a, b = WIDTHS[(pin, way)]
        return a + b * x

    expected = [
        f"(posedge CLK => (Q : (T^Q))) = ({at(('Q', 'rise')):.3f}, {at(('Q', 'fall')):.3f});",
        f"(negedge RESET_B => (Q : 1'b0)) = ({at(('Q', 'clear')):.3f});",
        f"(posedge CLK => (Q_N : (T^Q))) = ({at(('Q_N', 'rise')):.3f}, {at(('Q_N', 'fall')):.3f});",
        f"(negedge RESET_B => (Q_N : 1'b1)) = ({at(('Q_N', 'preset')):.3f});",
        f"$setuphold (posedge CLK, posedge T, {check('setup', 'rise'):.3f}, {check('hold', 'rise'):.3f}, "
        "notifier,,, delayed_CLK, delayed_T);",
        f"$setuphold (posedge CLK, negedge T, {check('setup', 'fall'):.3f}, {check('hold', 'fall'):.3f}, "
        "notifier,,, delayed_CLK, delayed_T);",
        f"$recrem (posedge RESET_B, posedge CLK, {check('recovery', 'rise'):.3f}, {check('removal', 'rise'):.3f}, "
        "notifier,,, delayed_RESET_B, delayed_CLK);",
        f"$width (posedge CLK, {width('CLK', 'rise'):.3f}, 0, notifier);",
        f"$width (negedge CLK, {width('CLK', 'fall'):.3f}, 0, notifier);",
        f"$width (negedge RESET_B, {width('RESET_B', 'fall'):.3f}, 0, notifier);",
    ]
    assert lines[lines.index("specify") + 1:lines.index("endspecify")] == expected
    # the removal is negative, and the rise and fall of every arc differ, so an exchange shows
    assert check("removal", "rise") < 0
    assert "$period" not in block


def test_kit_flip_flop_read_between_its_grid_points(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIBERTY
    if not kit.is_file():
        pytest.fail(f"the kit's Liberty is needed: {kit}")
    source = kit.read_text()
    start, end = cell_span(source, "sg13g2_dfrbp_1")
    path = tmp_path / "dfrbp.lib"
    path.write_text(f"library (part) {{\n{source[start:end]}\n}}\n")
    block = specify_block(path, "sg13g2_dfrbp_1")

    # the kit's constraint index runs 0.0186, 0.51636, ..., so SLEW_NS lies inside the first step
    group = read_cell(kit, "sg13g2_dfrbp_1")
    data = group.get_groups("pin", "D")[0]
    timings = {str(timing["timing_type"]): timing for timing in data.get_groups("timing")}

    def bilinear(table):
        first = [float(value) for value in table.get_array("index_1")[0]]
        second = [float(value) for value in table.get_array("index_2")[0]]
        values = [[float(value) for value in row] for row in table.get_array("values")]
        assert first[0] < SLEW_NS < first[1] and second[0] < SLEW_NS < second[1]
        u = (SLEW_NS - first[0]) / (first[1] - first[0])
        v = (SLEW_NS - second[0]) / (second[1] - second[0])
        return ((1 - u) * (1 - v) * values[0][0] + u * (1 - v) * values[1][0]
                + (1 - u) * v * values[0][1] + u * v * values[1][1])

    setup = bilinear(timings["setup_rising"].get_groups("fall_constraint")[0])
    hold = bilinear(timings["hold_rising"].get_groups("fall_constraint")[0])
    line = f"$setuphold (posedge CLK, negedge D, {setup:.3f}, {hold:.3f}, notifier,,, delayed_CLK, delayed_D);"
    assert line in block
    assert "(negedge RESET_B => (Q : 1'b0))" in block and "(negedge RESET_B => (Q_N : 1'b1))" in block
    assert "$recrem (posedge RESET_B, posedge CLK," in block
    assert block.count("$width") == 3


def test_combinational_block_is_unchanged_by_the_checks():
    block = specify_block(ROOT / "lib" / "bitloom_typ_1p20V_25C.lib", "bl_inv_1")
    assert "timing checks" not in block and "$" not in block
    assert block.splitlines()[1].endswith("load 0.0234 pF")


# LIMITS

@pytest.mark.parametrize("first, passes", [("0.0966", True), ("0.0967", False)])
def test_constraint_index_edge(tmp_path, first, passes):
    # the setup table's constrained pin index starting just at and just past the reading point
    marker = ('timing_type : setup_rising;\n        rise_constraint (bitloom_constraint_3x3) {\n'
              '          index_1 ("0.02,')
    path = edited(tmp_path, marker, marker.replace('"0.02,', f'"{first},'))
    if passes:
        assert "$setuphold (posedge CLK, posedge T," in specify_block(path, "bl_tcnt_1")
    else:
        message = specify_error(path)
        assert "bl_tcnt_1 T setup_rising from CLK, rise_constraint" in message and "outside the table" in message


@pytest.mark.parametrize("first, passes", [("0.0966", True), ("0.0967", False)])
def test_pulse_width_index_edge(tmp_path, first, passes):
    marker = 'fall_constraint (bitloom_width_3) {\n          index_1 ("0.02, 0.1, 0.5");\n          values ("0.162'
    path = edited(tmp_path, marker, marker.replace('"0.02,', f'"{first},'))
    if passes:
        assert "$width (negedge RESET_B," in specify_block(path, "bl_tcnt_1")
    else:
        message = specify_error(path)
        assert "bl_tcnt_1 RESET_B min_pulse_width from RESET_B, fall_constraint" in message
        assert "outside the table" in message


# FAULTS

def test_missing_constraint_table_names_the_arc(tmp_path):
    path = without_group(tmp_path, "fall_constraint (", after="timing_type : setup_rising;")
    assert specify_error(path).endswith("bl_tcnt_1 T setup_rising from CLK: no fall_constraint")


def test_missing_partner_names_the_arc(tmp_path):
    path = without_group(tmp_path, None, after="timing_type : removal_rising;")
    message = specify_error(path)
    assert "bl_tcnt_1 RESET_B recovery_rising from CLK: no removal_rising rise_constraint" in message


def test_missing_reset_delay_names_the_arc(tmp_path):
    path = without_group(tmp_path, "cell_fall (", after="timing_type : clear;")
    assert specify_error(path).endswith("bl_tcnt_1 Q clear from RESET_B: no cell_fall")


@pytest.mark.parametrize("old, new", [
    ('"-0.01484, -0.0022, 0.061"', '"-0.01484, -0.0022"'),
    ('"-0.01484, -0.0022, 0.061"', '"-0.01484, late, 0.061"')])
def test_garbled_constraint_table_names_the_arc(tmp_path, old, new):
    message = specify_error(edited(tmp_path, old, new))
    assert "bl_tcnt_1 T hold_rising from CLK, rise_constraint" in message


def test_garbled_width_table_names_the_arc(tmp_path):
    values = 'values ("0.11, 0.15, 0.35");'
    message = specify_error(edited(tmp_path, values, 'values ("0.11, 0.15");'))
    assert "bl_tcnt_1 CLK min_pulse_width from CLK, rise_constraint" in message


def test_missing_related_pin_names_the_arc(tmp_path):
    marker = 'related_pin : "CLK";\n        timing_type : hold_rising;'
    path = edited(tmp_path, marker, "timing_type : hold_rising;")
    assert specify_error(path).endswith("bl_tcnt_1 T hold_rising: no related_pin")


def test_pulse_width_of_another_pin_fails(tmp_path):
    marker = 'related_pin : "RESET_B";\n        timing_type : min_pulse_width;'
    message = specify_error(edited(tmp_path, marker, marker.replace('"RESET_B"', '"CLK"')))
    assert "bl_tcnt_1 RESET_B min_pulse_width from CLK: a pulse width must be related to its own pin" in message


def test_unknown_timing_type_fails(tmp_path):
    message = specify_error(edited(tmp_path, "timing_type : removal_rising;", "timing_type : nochange_high_high;"))
    assert "bl_tcnt_1 RESET_B nochange_high_high from CLK: timing_type nochange_high_high is not supported" in message


def test_unreadable_next_state_fails(tmp_path):
    message = specify_error(edited(tmp_path, 'next_state : "(T^IQ)";', 'next_state : "(T^IQ^S)";'))
    assert "next_state names S" in message


# MODEL

RESULT = re.compile(r"^(\w+) Q=(\S) Q_N=(\S)$", re.MULTILINE)

COUNTER_BENCH = """`timescale 1ns / 1ps
module testbench;
    reg T, CLK, RESET_B;
    wire Q, Q_N;

    bl_tcnt_1 dut (.T(T), .CLK(CLK), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));

    task cycle(input [8 * 8 - 1:0] label);
        begin
            #2 CLK = 1;
            #2 $display("%0s Q=%b Q_N=%b", label, Q, Q_N);
            #1 CLK = 0;
        end
    endtask

    initial begin
        T = 0; CLK = 0; RESET_B = 1;
        #1 $display("start Q=%b Q_N=%b", Q, Q_N);
        RESET_B = 0;
        #2 $display("clear Q=%b Q_N=%b", Q, Q_N);
        T = 1;
        cycle("cleared");
        #1 RESET_B = 1;
        cycle("toggle1");
        cycle("toggle2");
        cycle("toggle3");
        T = 0;
        cycle("hold1");
        cycle("hold2");
        dut.notifier = 0;
        #1 $display("violation Q=%b Q_N=%b", Q, Q_N);
        RESET_B = 0;
        #2 $display("again Q=%b Q_N=%b", Q, Q_N);
        $finish;
    end
endmodule
"""

EXPECTED = [("start", "x", "x"), ("clear", "0", "1"), ("cleared", "0", "1"), ("toggle1", "1", "0"),
            ("toggle2", "0", "1"), ("toggle3", "1", "0"), ("hold1", "1", "0"), ("hold2", "1", "0"),
            ("violation", "x", "x"), ("again", "0", "1")]


def simulate_counter(tmp_path, model):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH (Icarus Verilog)")
    built = write_verilog(model, COUNTER, tmp_path / "built" / "bl_tcnt_1.v")
    bench = tmp_path / "testbench.v"
    bench.write_text(COUNTER_BENCH)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(bench), str(built)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True)
    return RESULT.findall(done.stdout)


def test_counter_model_clears_toggles_holds_and_takes_x_on_a_violation(tmp_path):
    assert simulate_counter(tmp_path, ROOT / "verilog" / "bl_tcnt_1.v") == EXPECTED


def test_counter_model_that_holds_on_t_is_caught(tmp_path):
    model = tmp_path / "bl_tcnt_1.v"
    model.write_text((ROOT / "verilog" / "bl_tcnt_1.v").read_text().replace(": 0     : 1 ;", ": 0     : 0 ;"))
    found = simulate_counter(tmp_path, model)
    assert len(found) == len(EXPECTED) and found != EXPECTED


def test_counter_block_is_replaced_not_added(tmp_path):
    once = write_verilog(ROOT / "verilog" / "bl_tcnt_1.v", COUNTER, tmp_path / "once" / "bl_tcnt_1.v")
    twice = write_verilog(once, COUNTER, tmp_path / "twice" / "bl_tcnt_1.v")
    assert once.read_text() == twice.read_text()
    assert once.read_text().count("endspecify") == 1 and once.read_text().count("endprimitive") == 1


def test_counter_ports():
    assert read_ports(ROOT / "verilog" / "bl_tcnt_1.v") == {
        "T": "INPUT", "CLK": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"}
