import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RESULT = re.compile(r"^vector A=([01]) B=([01]) CI=([01]) S=(\S+) CO=(\S+)$", re.MULTILINE)

TESTBENCH = """`timescale 1ns / 1ps
module testbench;
    reg A, B, CI;
    wire S, CO;
    integer vector;

    bl_fa_1 dut (.A(A), .B(B), .CI(CI), .S(S), .CO(CO));

    initial begin
        for (vector = 0; vector < 8; vector = vector + 1) begin
            {A, B, CI} = vector;
            #5 $display("vector A=%b B=%b CI=%b S=%b CO=%b", A, B, CI, S, CO);
        end
        $finish;
    end
endmodule
"""


def full_adder(a, b, carry):
    total = a + b + carry
    return total & 1, total >> 1


def simulate(tmp_path, model):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH (Icarus Verilog)")
    bench = tmp_path / "testbench.v"
    bench.write_text(TESTBENCH)
    # -gspecify makes Icarus take the specify delays, so the block from the Liberty is read too
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(bench), str(model)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True)
    return {(int(a), int(b), int(c)): (s, co) for a, b, c, s, co in RESULT.findall(done.stdout)}


def test_full_adder_model_against_python_on_every_vector(tmp_path):
    found = simulate(tmp_path, ROOT / "verilog/bl_fa_1.v")
    vectors = list(itertools.product((0, 1), repeat=3))
    assert sorted(found) == vectors
    for vector in vectors:
        assert found[vector] == tuple(str(bit) for bit in full_adder(*vector)), vector


def test_full_adder_model_with_its_outputs_swapped_is_caught(tmp_path):
    swapped = tmp_path / "bl_fa_1.v"
    text = (ROOT / "verilog/bl_fa_1.v").read_text()
    swapped.write_text(text.replace("or (CO,", "or (SWAP,").replace("xor (S,", "xor (CO,").replace("or (SWAP,", "or (S,"))
    found = simulate(tmp_path, swapped)
    assert len(found) == 8
    assert any(found[vector] != tuple(str(bit) for bit in full_adder(*vector)) for vector in found)
