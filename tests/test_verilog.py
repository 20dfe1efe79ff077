import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rulix.netlist import Cell, NetlistError, load
from rulix.verilog import expression, model

ROOT = Path(__file__).resolve().parents[1]
NAND3 = ROOT / "cells" / "ru_culg_nand3_1.toml"
LATCH = ROOT / "cells" / "ru_culg_lat_1.toml"


def test_expression_maps_not_to_tilde():
    assert expression("!(A & B & C)", ("A", "B", "C"), "t") == "~(A & B & C)"


def test_unknown_name_fails():
    with pytest.raises(NetlistError, match="'D' is not an input"):
        expression("A & D", ("A",), "t")


def test_garbled_expression_fails():
    with pytest.raises(NetlistError, match="cannot read"):
        expression("A + B", ("A", "B"), "t")


def test_output_without_function_fails():
    cell = load(NAND3)
    broken = Cell(**{**cell.__dict__, "function": {"Y": "!(A & B & C)"}})
    with pytest.raises(NetlistError, match="no function for Y_N"):
        model(broken, "t")


def test_nand3_model_truth_table(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    (tmp_path / "cell.v").write_text(model(load(NAND3), "cells/ru_culg_nand3_1.toml"))
    bench = ["module bench;", "reg A, B, C;", "wire Y, Y_N;",
             "ru_culg_nand3_1 dut(.A(A), .A_N(~A), .B(B), .B_N(~B), .C(C), .C_N(~C), .Y(Y), .Y_N(Y_N));",
             "initial begin"]
    for a, b, c in itertools.product((0, 1), repeat=3):
        bench.append(f'  A = {a}; B = {b}; C = {c}; #1 $display("%b%b%b %b%b", A, B, C, Y, Y_N);')
    bench += ["end", "endmodule"]
    (tmp_path / "bench.v").write_text("\n".join(bench))
    subprocess.run(["iverilog", "-o", tmp_path / "sim", tmp_path / "cell.v", tmp_path / "bench.v"], check=True)
    out = subprocess.run(["vvp", tmp_path / "sim"], check=True, capture_output=True, text=True).stdout

    rows = re.findall(r"^([01]{3}) ([01])([01])$", out, re.M)
    assert len(rows) == 8
    for inputs, y, y_n in rows:
        nand = "0" if inputs == "111" else "1"
        assert (y, y_n) == (nand, "1" if nand == "0" else "0")


def test_latch_model_follows_and_holds(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    (tmp_path / "cell.v").write_text(model(load(LATCH), "cells/ru_culg_lat_1.toml"))
    steps = [(1, 0, 1), (1, 0, 0), (0, 1, 1), (1, 0, 1), (0, 1, 0)]
    bench = ["module bench;", "reg D, PHI1, PHI2;", "wire Q, Q_N;",
             "ru_culg_lat_1 dut(.D(D), .D_N(~D), .PHI1(PHI1), .PHI2(PHI2), .Q(Q), .Q_N(Q_N));",
             "initial begin"]
    for phi1, phi2, d in steps:
        bench.append(f'  PHI1 = {phi1}; PHI2 = {phi2}; D = {d}; #1 $display("%b%b", Q, Q_N);')
    bench += ["end", "endmodule"]
    (tmp_path / "bench.v").write_text("\n".join(bench))
    subprocess.run(["iverilog", "-o", tmp_path / "sim", tmp_path / "cell.v", tmp_path / "bench.v"], check=True)
    out = subprocess.run(["vvp", tmp_path / "sim"], check=True, capture_output=True, text=True).stdout

    assert re.findall(r"^([01][01])$", out, re.M) == ["10", "01", "01", "10", "10"]
