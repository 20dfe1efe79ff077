import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rulix.char import read
from rulix.char.logic import CharError
from rulix.netlist import Cell, NetlistError, load
from rulix.verilog import expression, model, polarity, specify

ROOT = Path(__file__).resolve().parents[1]
NAND3 = ROOT / "cells" / "ru_culg_nand3_1.toml"
LATCH = ROOT / "cells" / "ru_culg_lat_1.toml"
# Timing groups of one pin of cell c: (timing type, related pin, figure) each
PIN = 'library (t) {{ cell (c) {{ pin ({pin}) {{ direction : {direction}; {groups} }} }} }}'


def timing_groups(*groups, pin="D", direction="input"):
    tables = ("rise_constraint", "fall_constraint") if direction == "input" else ("cell_rise", "cell_fall")
    text = "".join(f'timing () {{ related_pin : "{related}"; timing_type : {kind}; '
                   + "".join(f'{table} (s) {{ index_1 ("0.1"); values ("{figure}"); }} ' for table in tables) + "} "
                   for kind, related, figure in groups)
    return specify(read.parse(PIN.format(pin=pin, direction=direction, groups=text)), "c")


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


def test_setup_and_hold_against_two_related_pins_give_one_check_each():
    groups = [("setup_falling", "PHI1", 0.1), ("setup_falling", "PHI2", 0.3),
              ("hold_falling", "PHI2", 0.4), ("hold_falling", "PHI1", 0.2)]
    assert timing_groups(*groups) == ["  specify", "    $setuphold(negedge PHI1, D, 0.100, 0.200);",
                                      "    $setuphold(negedge PHI2, D, 0.300, 0.400);", "  endspecify"]


@pytest.mark.parametrize("groups", [
    [("setup_falling", "PHI1", 0.1), ("hold_falling", "PHI2", 0.2)],
    [("setup_falling", "PHI1", 0.1), ("hold_falling", "PHI1", 0.2), ("setup_falling", "PHI2", 0.3)],
    [("setup_falling", "PHI1", 0.1), ("hold_falling", "PHI1", 0.2), ("hold_falling", "PHI2", 0.3)],
])
def test_setup_or_hold_without_its_partner_from_the_same_pin_fails(groups):
    with pytest.raises(CharError, match="setup and hold come in pairs"):
        timing_groups(*groups)


def test_two_setups_from_one_related_pin_fail():
    groups = [("setup_falling", "PHI1", 0.1), ("hold_falling", "PHI1", 0.2), ("setup_falling", "PHI1", 0.3)]
    with pytest.raises(CharError, match="two setup_falling groups from PHI1"):
        timing_groups(*groups)


def test_every_combinational_group_gives_a_path():
    groups = [("combinational", "A", 0.1), ("combinational", "B", 0.2)]
    assert timing_groups(*groups, pin="Y", direction="output") == [
        "  specify", "    (A => Y) = (0.100, 0.100);", "    (B => Y) = (0.200, 0.200);", "  endspecify"]


COUNTER = ROOT / "cells" / "ru_cnt_bit_1.toml"


def counter_levels(tmp_path, steps):
    """Q and CO of the counter bit's model after each step of (PHI1, PHI2, EN, CLR)."""
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    (tmp_path / "cell.v").write_text(model(load(COUNTER), "cells/ru_cnt_bit_1.toml"))
    bench = ["module bench;", "reg EN, CLR, PHI1, PHI2;", "wire Q, Q_N, CO, CO_N;",
             "ru_cnt_bit_1 dut(.EN(EN), .EN_N(~EN), .CLR(CLR), .PHI1(PHI1), .PHI2(PHI2), .Q(Q), .Q_N(Q_N), "
             ".CO(CO), .CO_N(CO_N));", "initial begin"]
    for phi1, phi2, en, clr in steps:
        bench.append(f"  {{PHI1, PHI2, EN, CLR}} = 4'b{phi1}{phi2}{en}{clr}; #1 "
                     '$display("%b%b%b%b", Q, Q_N, CO, CO_N);')
    bench += ["end", "endmodule"]
    (tmp_path / "bench.v").write_text("\n".join(bench))
    subprocess.run(["iverilog", "-o", tmp_path / "sim", tmp_path / "cell.v", tmp_path / "bench.v"], check=True)
    out = subprocess.run(["vvp", tmp_path / "sim"], check=True, capture_output=True, text=True).stdout
    return re.findall(r"^([01x]{4})$", out, re.M)


def test_counter_model_clears_then_toggles_as_phi2_rises(tmp_path):
    # Each step moves the phases together, as the legal pair does
    steps = [(1, 0, 1, 1), (0, 1, 1, 1), (1, 0, 1, 0), (0, 1, 1, 0), (1, 0, 1, 0), (0, 1, 1, 0),
             (1, 0, 0, 0), (0, 1, 0, 0), (1, 0, 1, 0), (1, 0, 0, 0), (0, 1, 0, 0)]
    assert counter_levels(tmp_path, steps) == [
        "xxxx", "0101", "0101", "1010", "1010", "0101", "0101", "0101", "0101", "0101", "0101"]


def test_counter_model_holds_while_phi1_is_high_and_stores_at_its_fall(tmp_path):
    # The master follows EN while PHI1 is high; PHI1 falls before PHI2 rises in the last steps
    steps = [(1, 0, 0, 1), (0, 1, 0, 1), (1, 0, 1, 0), (1, 0, 0, 0), (1, 0, 1, 0), (0, 0, 1, 0), (0, 0, 0, 0),
             (0, 1, 0, 0)]
    # CO is known while EN is low, whatever the state
    assert counter_levels(tmp_path, steps) == [
        "xx01", "0101", "0101", "0101", "0101", "0101", "0101", "1001"]


def register_groups():
    text = ('library (t) { cell (c) { ff (IQ, IQN) { next_state : "(!CLR & (IQ ^ EN))"; clocked_on : "!PHI1"; '
            'clocked_on_also : "PHI2"; } ')
    for pin, function in (("Q", "IQ"), ("Q_N", "IQN"), ("CO", "(IQ & EN)"), ("CO_N", "!(IQ & EN)")):
        text += (f'pin ({pin}) {{ direction : output; function : "{function}"; timing () {{ related_pin : "PHI2"; '
                 'timing_type : rising_edge; cell_rise (s) { index_1 ("0.1"); values ("0.2"); } '
                 'cell_fall (s) { index_1 ("0.1"); values ("0.3"); } } } ')
    return read.parse(text + "} }")


def test_register_edge_paths_follow_the_state_from_the_master():
    assert specify(register_groups(), "c") == [
        "  specify", "    (posedge PHI2 => (Q +: master)) = (0.200, 0.300);",
        "    (posedge PHI2 => (Q_N -: master)) = (0.200, 0.300);",
        "    (posedge PHI2 => (CO +: master)) = (0.200, 0.300);",
        "    (posedge PHI2 => (CO_N -: master)) = (0.200, 0.300);", "  endspecify"]


@pytest.mark.parametrize("function, sense", [("IQ ^ EN", ":"), ("!(IQ | EN)", "-:"), ("EN", ":"), ("IQN * EN", "-:")])
def test_polarity_of_an_output_to_its_state(function, sense):
    assert polarity(function, "IQ") == sense


def test_edge_arc_without_a_storage_group_fails():
    text = ('library (t) { cell (c) { pin (Q) { direction : output; function : "IQ"; timing () { related_pin : "C"; '
            'timing_type : rising_edge; cell_rise (s) { index_1 ("0.1"); values ("0.2"); } '
            'cell_fall (s) { index_1 ("0.1"); values ("0.3"); } } } } }')
    with pytest.raises(CharError, match="needs one latch or ff group, found 0"):
        specify(read.parse(text), "c")
