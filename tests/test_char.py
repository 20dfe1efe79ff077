import itertools
import re
from pathlib import Path

import numpy
import pytest

from rulix.char import deck, liberty, logic, measure, read
from rulix.char.deck import Corner, Run, Wave
from rulix.char.logic import Cell, CharError, Expression

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
VDD = 1.2
TIMES = numpy.linspace(0.0, 4.0, 4001)
CORNER = Corner("tt", "tt", VDD, 25.0)


def toml_cell(name):
    return logic.from_toml(CELLS / f"{name}.toml", 1.0)


def truth_table(expression, names):
    return [expression(dict(zip(names, levels))) for levels in itertools.product((0, 1), repeat=len(names))]


def pair_cell(function):
    return Cell(name="t", ports=("A", "A_N", "B", "B_N", "Y", "VDD", "VSS"), inputs=("A", "A_N", "B", "B_N"),
                outputs=("Y",), function={"Y": function}, area=1.0, legal="(A ^ A_N) & (B ^ B_N)")


def sampled(wave):
    times, levels = zip(*wave.points)
    return numpy.interp(TIMES, times, levels) * VDD


def ramp(rising, middle=1.5, final=None):
    """One output edge, straight over 1 ns around its middle, ending at final volts."""
    end = final if final is not None else (VDD if rising else 0.0)
    begin = 0.0 if rising else VDD
    return numpy.interp(TIMES, [middle - 0.5, middle + 0.5], [begin, end])


def bump(base, height, at=2.0):
    """A level with a triangular glitch of height volts, toward the other rail."""
    sign = 1.0 if base == 0.0 else -1.0
    return base + sign * numpy.interp(TIMES, [at - 0.1, at, at + 0.1], [0.0, height, 0.0])


# EXPRESSIONS
@pytest.mark.parametrize("text, reference", [
    ("!A & B", lambda a, b, c: (1 - a) & b),
    ("A ^ B & C", lambda a, b, c: a ^ (b & c)),
    ("A | B ^ C", lambda a, b, c: a | (b ^ c)),
    ("!A & B ^ C | A & C", lambda a, b, c: (((1 - a) & b) ^ c) | (a & c)),
])
def test_not_binds_before_and_before_xor_before_or(text, reference):
    names = ("A", "B", "C")
    expected = [reference(*levels) for levels in itertools.product((0, 1), repeat=3)]
    assert truth_table(Expression(text), names) == expected


def test_liberty_binds_xor_before_and():
    values = {"A": 1, "B": 0, "C": 1}
    # A & B ^ C is (A & B) ^ C in the cell tables and A & (B ^ C) in Liberty
    assert Expression("A & B ^ C")(values) == 1
    assert Expression("A & B ^ C", liberty=True)(values) == 1
    values = {"A": 0, "B": 0, "C": 1}
    assert Expression("A & B ^ C")(values) == 1
    assert Expression("A & B ^ C", liberty=True)(values) == 0


def test_bracketed_text_reads_the_same_in_either_order():
    expression = Expression("!A | B & C ^ D")
    text = expression.bracketed()
    assert text == "(!A | ((B & C) ^ D))"
    for levels in range(16):
        values = {name: (levels >> bit) & 1 for bit, name in enumerate("ABCD")}
        assert Expression(text, liberty=True)(values) == expression(values)


def test_liberty_star_and_plus_are_and_and_or():
    names = ("A", "B", "C")
    assert truth_table(Expression("A * B + C"), names) == truth_table(Expression("A & B | C"), names)
    assert truth_table(Expression("A + B * C"), names) == truth_table(Expression("A | (B & C)"), names)


@pytest.mark.parametrize("text", ["A $ B", "A &", "& A", "A B", "", "  ", "!"])
def test_garbled_expression_fails(text):
    with pytest.raises(CharError):
        Expression(text)


@pytest.mark.parametrize("text", ["(A & B", "A & B)", "(A B)", "((A)", "A)("])
def test_unbalanced_brackets_fail(text):
    with pytest.raises(CharError):
        Expression(text)


def test_missing_variable_fails():
    with pytest.raises(CharError, match="needs a value for B"):
        Expression("A & B")({"A": 1})


def test_complementary_pairs_in_order_written():
    assert logic.complementary_pairs("(A ^ A_N) & (B_N ^ B)") == {"A": "A_N", "A_N": "A", "B_N": "B", "B": "B_N"}


@pytest.mark.parametrize("legal", ["(A ^ A_N) & (A_N ^ B)", "(A ^ B) & (A ^ C)", "(A ^ A)"])
def test_pin_in_two_pairs_fails(legal):
    with pytest.raises(CharError, match="in two pairs"):
        logic.complementary_pairs(legal)


# CELLS
@pytest.mark.parametrize("function, related", [("!(A_N & B)", ("A_N", "B")), ("!(A & B_N)", ("A", "B_N"))])
def test_related_pins_lead_with_the_named_pin(function, related):
    assert pair_cell(function).related == related


def test_function_naming_both_pins_of_a_pair_fails():
    with pytest.raises(CharError, match="names both A and A_N"):
        pair_cell("A & A_N").related


def test_function_naming_an_unknown_pin_fails():
    with pytest.raises(CharError, match="names C"):
        pair_cell("A & C")


def test_nand3_arcs_move_the_outputs_only_with_the_other_inputs_high():
    arcs = {(arc.pin, arc.output): arc for arc in logic.combinational_arcs(toml_cell("ru_culg_nand3_1"))}
    assert sorted(arcs) == [(pin, out) for pin in "ABC" for out in ("Y", "Y_N")]
    for (pin, out), arc in arcs.items():
        others = tuple((other, 1) for other in "ABC" if other != pin)
        assert arc.sense == ("negative_unate" if out == "Y" else "positive_unate")
        assert arc.states == (others,)


def test_xor3_arcs_are_non_unate_at_every_side_state():
    arcs = logic.combinational_arcs(toml_cell("ru_culg_xor3_1"))
    assert len(arcs) == 6
    for arc in arcs:
        others = [pin for pin in "ABC" if pin != arc.pin]
        assert arc.sense == "non_unate"
        assert arc.states == tuple(tuple(zip(others, levels)) for levels in itertools.product((0, 1), repeat=2))


def test_open_latch_stores_data_and_closed_latch_keeps_stored():
    latch = toml_cell("ru_culg_lat_1")
    assert latch.related == ("D", "PHI1")
    for data, stored in itertools.product((0, 1), repeat=2):
        assert latch.settled("Q", {"PHI1": 1, "D": data}, stored) == data
        assert latch.settled("Q_N", {"PHI1": 1, "D": data}, stored) == 1 - data
        assert latch.settled("Q", {"PHI1": 0, "D": data}, stored) == stored
        assert latch.settled("Q_N", {"PHI1": 0, "D": data}, stored) == 1 - stored


def test_latch_state_without_enable_fails():
    with pytest.raises(CharError):
        toml_cell("ru_culg_lat_1").settled("Q", {"D": 1}, 0)


# WAVES
def test_edge_is_centred_on_its_middle_and_its_ramp_is_slew_over_0_6():
    wave = Wave(0).edge(2.0, 0.6, 1)
    assert wave.points == pytest.approx([(0.0, 0.0), (1.5, 0.0), (2.5, 1.0)])
    assert deck.transition(TIMES, sampled(wave), VDD, True, 1.0, 4.0) == pytest.approx((2.0, 0.6))


def test_edge_starting_at_the_previous_point_fails():
    with pytest.raises(CharError, match="starts before"):
        Wave(0).edge(1.0, 0.6, 1).edge(2.0, 0.6, 0)
    with pytest.raises(CharError, match="starts before"):
        Wave(0).edge(0.5, 0.6, 1)
    assert Wave(0).edge(1.0, 0.6, 1).edge(2.001, 0.6, 0).level == 0.0


def test_edge_that_keeps_the_level_fails():
    with pytest.raises(CharError, match="does not change the level"):
        Wave(1).edge(1.0, 0.6, 1)


@pytest.mark.parametrize("base, peak", [(0, 0.75), (1, 0.25)])
def test_short_pulse_is_a_triangle_with_its_50_percent_points_width_apart(base, peak):
    wave = Wave(base).pulse(2.0, 0.5, 0.6)
    assert wave.points == pytest.approx([(0.0, base), (1.5, base), (2.25, peak), (3.0, base)])
    assert deck.crossing(TIMES, sampled(wave), VDD / 2, base == 0, 1.0, 4.0) == pytest.approx(2.0)
    assert deck.crossing(TIMES, sampled(wave), VDD / 2, base == 1, 2.25, 4.0) == pytest.approx(2.5)


def test_pulse_just_short_of_a_full_edge_stops_below_the_rail():
    wave = Wave(0).pulse(2.0, 0.999, 0.6)
    assert max(level for _, level in wave.points) == pytest.approx(0.9995)


def test_pulse_just_past_a_full_edge_reaches_the_rail():
    wave = Wave(0).pulse(2.0, 1.001, 0.6)
    assert [level for _, level in wave.points] == [0.0, 0.0, 1.0, 1.0, 0.0]


def test_pulse_one_full_edge_wide_reaches_the_rail():
    wave = Wave(0).pulse(2.0, 1.0, 0.6)
    assert max(level for _, level in wave.points) == pytest.approx(1.0)
    assert deck.crossing(TIMES, sampled(wave), VDD / 2, False, 2.5, 4.0) == pytest.approx(3.0)


def test_pulse_of_no_width_fails():
    with pytest.raises(CharError, match="a pulse of 0 ns"):
        Wave(0).pulse(2.0, 0.0, 0.6)
    assert Wave(0).pulse(2.0, 1e-6, 0.6).level == 0.0


def test_complement_mirrors_the_levels_and_keeps_the_original():
    wave = Wave(0).edge(1.0, 0.6, 1)
    assert wave.complement().points == pytest.approx([(0.0, 1.0), (0.5, 1.0), (1.5, 0.0)])
    assert wave.points == pytest.approx([(0.0, 0.0), (0.5, 0.0), (1.5, 1.0)])


# EDGE MEASUREMENTS
@pytest.mark.parametrize("rising", [True, False])
def test_linear_ramp_delay_and_slew(rising):
    # Straight from 1 ns to 2 ns: 50 % at 1.5 ns, 20 % and 80 % at 1.2 ns and 1.8 ns
    values = ramp(rising)
    assert deck.crossing(TIMES, values, VDD / 2, rising, 0.5, 4.0) == pytest.approx(1.5)
    assert deck.transition(TIMES, values, VDD, rising, 0.5, 4.0) == pytest.approx((1.5, 0.6))


@pytest.mark.parametrize("rising", [True, False])
def test_output_settled_just_inside_the_limit_passes(rising):
    final = VDD * (1 - 0.049) if rising else VDD * 0.049
    deck.transition(TIMES, ramp(rising, final=final), VDD, rising, 0.5, 4.0)


@pytest.mark.parametrize("rising", [True, False])
def test_output_starting_just_inside_the_limit_passes(rising):
    start = VDD * 0.049 if rising else VDD * (1 - 0.049)
    values = ramp(rising)
    values[TIMES <= 1.0] = start
    deck.transition(TIMES, values, VDD, rising, 0.5, 4.0)


@pytest.mark.parametrize("rising", [True, False])
def test_output_starting_just_past_the_limit_fails(rising):
    start = VDD * 0.051 if rising else VDD * (1 - 0.051)
    values = ramp(rising)
    values[TIMES <= 1.0] = start
    with pytest.raises(CharError, match="not settled"):
        deck.transition(TIMES, values, VDD, rising, 0.5, 4.0)


@pytest.mark.parametrize("rising", [True, False])
def test_output_settled_just_past_the_limit_fails(rising):
    final = VDD * (1 - 0.051) if rising else VDD * 0.051
    with pytest.raises(CharError, match="has not settled"):
        deck.transition(TIMES, ramp(rising, final=final), VDD, rising, 0.5, 4.0)


def test_output_settled_at_nan_fails():
    values = ramp(True)
    values[-1] = numpy.nan
    with pytest.raises(CharError):
        deck.transition(TIMES, values, VDD, True, 0.5, 4.0)


def test_output_that_never_crosses_fails():
    with pytest.raises(CharError, match="not settled low"):
        deck.transition(TIMES, numpy.full(TIMES.shape, VDD), VDD, True, 0.5, 4.0)
    with pytest.raises(CharError, match="does not fall"):
        deck.crossing(TIMES, ramp(True), VDD / 2, False, 0.5, 4.0)


# Sampled each nanosecond: 0 V at 1 ns, half the supply at 2 ns, the full supply from 3 ns
SAMPLED_AT = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
SAMPLED = numpy.array([0.0, 0.0, 0.5, 1.0, 1.0]) * VDD


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_between_the_last_sample_before_start_and_the_first_inside(rising):
    # 30 % rising or 70 % falling is passed at 1.6 ns, after start but before the first sample inside
    values = SAMPLED if rising else VDD - SAMPLED
    level = (0.3 if rising else 0.7) * VDD
    assert deck.crossing(SAMPLED_AT, values, level, rising, 1.5, 4.0) == pytest.approx(1.6)
    with pytest.raises(CharError, match="does not"):
        deck.crossing(SAMPLED_AT, values, level, rising, 1.7, 4.0)


def test_crossing_at_start_counts_and_just_before_start_does_not():
    assert deck.crossing(SAMPLED_AT, SAMPLED, VDD / 2, True, 2.0, 4.0) == 2.0
    for start in (2.0 + 1e-9, 3.0):
        with pytest.raises(CharError, match="does not rise"):
            deck.crossing(SAMPLED_AT, SAMPLED, VDD / 2, True, start, 4.0)


def test_window_with_one_sample_fails():
    with pytest.raises(CharError, match="no samples"):
        deck.crossing(TIMES, ramp(True), VDD / 2, True, 1.0, 1.0005)


def test_stop_just_past_the_last_sample():
    # The last sample may fall short of the stop time by up to a millionth of it
    deck.transition(TIMES, ramp(True), VDD, True, 0.5, 4.0 + 3.9e-6)
    with pytest.raises(CharError, match="outside the simulation"):
        deck.transition(TIMES, ramp(True), VDD, True, 0.5, 4.0 + 4.1e-6)


def test_charge_of_a_constant_current():
    # 1 mA out of the plus node for 2 ns is 2 pC
    current = numpy.full(TIMES.shape, -1e-3)
    assert deck.charge(TIMES, current, 1.0, 3.0) == pytest.approx(2.0)
    assert deck.charge(TIMES, current, 1.0005, 1.2505) == pytest.approx(0.25)


def test_charge_over_a_window_past_the_simulation_fails():
    with pytest.raises(CharError):
        deck.charge(TIMES, numpy.full(TIMES.shape, -1e-3), 5.0, 6.0)


# SIMULATION DATA
def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_data_columns_by_vector(tmp_path):
    path = write(tmp_path, "run.txt", "0 0.1 1.2\n1e-9 0.2 1.1\n2e-9 0.3 1.0\n")
    result = deck.read_data(path, ["v(n_y)", "i(vdd)"])
    assert result.time == pytest.approx([0.0, 1.0, 2.0])
    assert result["v(n_y)"] == pytest.approx([0.1, 0.2, 0.3])
    assert result["i(vdd)"] == pytest.approx([1.2, 1.1, 1.0])


@pytest.mark.parametrize("vectors", [["v(n_y)"], ["v(n_y)", "i(vdd)", "i(v_a)"]])
def test_data_with_another_column_count_fails(tmp_path, vectors):
    path = write(tmp_path, "run.txt", "0 0.1 1.2\n1e-9 0.2 1.1\n2e-9 0.3 1.0\n")
    with pytest.raises(CharError, match="3 columns, expected"):
        deck.read_data(path, vectors)


@pytest.mark.parametrize("text", ["0 0.1 1.2\n1e-9 0.2 oops\n2e-9 0.3 1.0\n", "0 0.1 1.2\n1e-9 0.2\n", ""])
def test_garbled_data_fails(tmp_path, text):
    with pytest.raises(CharError):
        deck.read_data(write(tmp_path, "run.txt", text), ["v(n_y)", "i(vdd)"])


def test_data_with_two_time_points_fails(tmp_path):
    with pytest.raises(CharError, match="only 2 time points"):
        deck.read_data(write(tmp_path, "run.txt", "0 0.1 1.2\n1e-9 0.2 1.1\n"), ["v(n_y)", "i(vdd)"])


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(CharError, match="cannot read the waveforms"):
        deck.read_data(tmp_path / "run.txt", ["v(n_y)", "i(vdd)"])


def test_data_with_nan_fails(tmp_path):
    with pytest.raises(CharError):
        deck.read_data(write(tmp_path, "run.txt", "0 0.1 1.2\n1e-9 nan 1.1\n2e-9 0.3 1.0\n"), ["v(n_y)", "i(vdd)"])


# NETLISTS
NETLIST = """\
* two cells, extracted
.subckt other A Y VDD VSS
X0 Y A m VSS sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt cell A Y VDD VSS
X0 q A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 q A VDD VDD sg13_lv_pmos w=1.12u l=0.13u

X2 Y q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 q 0 1.1e-16
Rw0 Y y_1 10
Cw1 y_1 VSS 2e-17
.ends cell
"""


def test_internal_nets_of_the_named_subcircuit(tmp_path):
    assert deck.internal_nets(write(tmp_path, "cell.spice", NETLIST), "cell") == ["q", "y_1"]
    assert deck.internal_nets(write(tmp_path, "cell.spice", NETLIST), "other") == ["m"]


def test_internal_nets_of_subcircuit_instances_with_any_number_of_nets(tmp_path):
    # A bipolar with three nets, a capacitor with two and one of our own with no parameters
    lines = "X3 c q e npn13G2 nx=1\nX4 y_1 e cap_cmim w = 1u l=1u\nX5 q A Y y_1 k VSS inner"
    path = write(tmp_path, "cell.spice", NETLIST.replace("Rw0 Y y_1 10", lines))
    assert deck.internal_nets(path, "cell") == ["q", "c", "e", "y_1", "k"]


@pytest.mark.parametrize("line", ["X3 w=1u l=1u", "X3 sg13_lv_nmos", "X3 q A VSS VSS w=1u",
                                  "X3 q A c sg13_lv_nmos w=1u VSS", "X3 c q e c nx=1",
                                  "X3 q A y_1 w=1u"])
def test_subcircuit_instance_without_nets_or_subcircuit_name_fails(tmp_path, line):
    path = write(tmp_path, "cell.spice", NETLIST.replace("Rw0 Y y_1 10", line))
    with pytest.raises(CharError, match="cannot read"):
        deck.internal_nets(path, "cell")


@pytest.mark.parametrize("line", ["+ w=1u", ".param w=1u", "L0 q Y 1n"])
def test_unreadable_netlist_line_fails(tmp_path, line):
    path = write(tmp_path, "cell.spice", NETLIST.replace("Rw0 Y y_1 10", line))
    with pytest.raises(CharError, match="cannot read"):
        deck.internal_nets(path, "cell")


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(CharError, match="no .subckt nand"):
        deck.internal_nets(write(tmp_path, "cell.spice", NETLIST), "nand")
    with pytest.raises(CharError):
        deck.internal_nets(tmp_path / "none.spice", "cell")


def test_subcircuit_ports(tmp_path):
    path = write(tmp_path, "cell.spice", NETLIST)
    assert logic.subckt_ports(path, "cell") == ("A", "Y", "VDD", "VSS")
    with pytest.raises(CharError, match="no .subckt nand"):
        logic.subckt_ports(path, "nand")


# DECKS
NAND2 = Cell(name="nand2", ports=("A", "B", "Y", "VDD", "VSS"), inputs=("A", "B"), outputs=("Y",),
             function={"Y": "!(A & B)"}, area=1.0)


def runs():
    first = Run(waves={"A": Wave(0).edge(1.0, 0.06, 1), "B": Wave(1)}, load=0.01, stop=3.0, step=0.01,
                largest_step=0.06)
    second = Run(waves={"A": Wave(1), "B": Wave(1).edge(1.0, 0.3, 0)}, load=0.02, stop=4.0, step=0.05,
                 largest_step=0.08, current_pins=("A",))
    return [first, second]


def test_deck_has_one_instance_and_one_transient_a_run(tmp_path):
    text, files = deck.deck_text(NAND2, CORNER, tmp_path / "nand2.spice", runs(), "nand2_arc", Path("/models"))
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("x")] == ["x0 n_a n_b n_y vdd 0 nand2"]
    assert "c_y n_y 0 0.01p" in lines
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    alters = [index for index, line in enumerate(lines) if line.startswith("alter ")]
    assert len(transients) == 2
    assert len(alters) == 3 and transients[0] < min(alters) and max(alters) < transients[1]
    assert f"alter @v_b[pwl] = [ {runs()[1].waves['B'].pwl(VDD)} ]" in lines
    assert "alter c_y = 2.000000e-14" in lines
    assert files == [("nand2_arc.0.txt", ["v(n_y)", "i(vdd)"]),
                     ("nand2_arc.1.txt", ["v(n_y)", "i(vdd)", "i(v_a)"])]


def test_run_missing_a_wave_fails(tmp_path):
    broken = runs()
    del broken[1].waves["B"]
    with pytest.raises(CharError, match="drives no wave on B"):
        deck.deck_text(NAND2, CORNER, tmp_path / "nand2.spice", broken, "nand2_arc", Path("/models"))


def test_deck_without_runs_fails(tmp_path):
    with pytest.raises(CharError, match="no runs"):
        deck.deck_text(NAND2, CORNER, tmp_path / "nand2.spice", [], "nand2_arc", Path("/models"))


# LATCH JUDGEMENTS
@pytest.mark.parametrize("height, works", [(0.49 * VDD, True), (0.51 * VDD, False)])
def test_glitch_against_half_the_swing(height, works):
    waves = {"Q": bump(0.0, height), "Q_N": bump(VDD, 0.1)}
    assert measure.stands(TIMES, waves, {"Q": 0, "Q_N": 1}, 1.0, VDD) is works
    waves = {"Q": bump(0.0, 0.1), "Q_N": bump(VDD, height)}
    assert measure.stands(TIMES, waves, {"Q": 0, "Q_N": 1}, 1.0, VDD) is works


def test_glitch_before_the_window_is_not_judged():
    waves = {"Q": bump(0.0, 0.9 * VDD, at=0.5)}
    assert measure.stands(TIMES, waves, {"Q": 0}, 1.0, VDD)
    assert not measure.stands(TIMES, waves, {"Q": 0}, 0.3, VDD)


def test_output_standing_at_the_wrong_level_fails():
    assert not measure.stands(TIMES, {"Q": numpy.full(TIMES.shape, VDD)}, {"Q": 0}, 1.0, VDD)
    assert not measure.stands(TIMES, {"Q": ramp(False)}, {"Q": 1}, 3.0, VDD)


def test_stands_with_no_output_fails():
    with pytest.raises(CharError):
        measure.stands(TIMES, {}, {}, 1.0, VDD)


def test_stands_from_past_the_simulation_fails():
    with pytest.raises(CharError):
        measure.stands(TIMES, {"Q": numpy.zeros(TIMES.shape)}, {"Q": 0}, 5.0, VDD)


def test_stands_with_a_nan_sample_fails():
    wave = numpy.zeros(TIMES.shape)
    wave[2000] = numpy.nan
    with pytest.raises(CharError):
        measure.stands(TIMES, {"Q": wave}, {"Q": 0}, 1.0, VDD)


def edges_of_a_latch():
    # Q rises through 50 % at 1.5 ns and Q_N falls at 1.7 ns, for an input at 1 ns
    return {"Q": ramp(True, middle=1.5), "Q_N": ramp(False, middle=1.7)}


def test_captured_delays_without_a_reference():
    works, delays = measure.captured(TIMES, edges_of_a_latch(), {"Q": 1, "Q_N": 0}, 1.0, 0.5, VDD, None)
    assert works
    assert delays == pytest.approx((0.5, 0.7))


@pytest.mark.parametrize("reference, works", [
    ((0.5 / 1.009, 0.7 / 1.009), True),
    ((0.5 / 1.011, 0.7 / 1.009), False),
    ((0.5 / 1.009, 0.7 / 1.011), False),
])
def test_push_out_against_one_percent(reference, works):
    found, _ = measure.captured(TIMES, edges_of_a_latch(), {"Q": 1, "Q_N": 0}, 1.0, 0.5, VDD, reference)
    assert found is works


def test_captured_at_the_wrong_level_fails():
    works, _ = measure.captured(TIMES, edges_of_a_latch(), {"Q": 0, "Q_N": 1}, 1.0, 0.5, VDD, None)
    assert not works
    waves = {"Q": numpy.full(TIMES.shape, VDD), "Q_N": numpy.zeros(TIMES.shape)}
    works, _ = measure.captured(TIMES, waves, {"Q": 1, "Q_N": 0}, 1.0, 0.5, VDD, None)
    assert not works


def test_captured_with_no_output_fails():
    with pytest.raises(CharError):
        measure.captured(TIMES, {}, {}, 1.0, 0.5, VDD, None)


# TABLES
def edge(delay, slew, energy, rises=True, point=(0.1, 0.01), moving=("Y",)):
    outputs = {out: (rises, delay, slew) for out in moving}
    return {"slew": point[0], "load": point[1], "input_rises": rises, "outputs": outputs, "energy": energy,
            "window": 2.0}


def both_directions(first, second):
    """Rising and falling output edges of two side states."""
    return [edge(*first), edge(*first, rises=False), edge(*second), edge(*second, rises=False)]


@pytest.mark.parametrize("order", [1, -1])
def test_arc_tables_take_the_slowest_delay_and_slew(order):
    states = [(0.2, 0.05, 0.04), (0.3, 0.04, 0.06)][::order]
    tables = liberty.arc_tables({"A": both_directions(*states)}, "A", "Y", (0.1,), (0.01,), "t")
    for name in ("cell_rise", "cell_fall"):
        assert tables[name] == [[0.3]]
    for name in ("rise_transition", "fall_transition"):
        assert tables[name] == [[0.05]]


@pytest.mark.parametrize("order", [1, -1])
def test_arc_energy_is_the_mean_share_less_leakage(order):
    # 1 uW over the 2 ns window takes 0.002 pJ off each edge before it is shared
    edges = [edge(0.2, 0.05, 0.04, moving=("Y", "Y_N")), edge(0.3, 0.04, 0.06, moving=("Y", "Y_N"))][::order]
    edges += [edge(0.2, 0.05, 0.01, rises=False)]
    tables = liberty.arc_tables({"A": edges}, "A", "Y", (0.1,), (0.01,), "t", leakage=1e-6)
    assert tables["rise_power"] == [[pytest.approx(0.024)]]
    assert tables["fall_power"] == [[pytest.approx(0.008)]]


def test_arc_tables_skip_edges_where_the_output_stays():
    edges = both_directions((0.2, 0.05, 0.04), (0.2, 0.05, 0.04)) + [edge(0.9, 0.9, 0.9, moving=("Y_N",))]
    tables = liberty.arc_tables({"A": edges}, "A", "Y", (0.1,), (0.01,), "t")
    assert tables["cell_rise"] == [[0.2]]


def test_arc_table_missing_a_point_fails():
    edges = both_directions((0.2, 0.05, 0.04), (0.3, 0.04, 0.06))
    with pytest.raises(CharError, match="no cell_rise figure at slew 0.1 ns, load 0.02 pF"):
        liberty.arc_tables({"A": edges}, "A", "Y", (0.1,), (0.01, 0.02), "t")
    with pytest.raises(CharError, match="no cell_rise figure"):
        liberty.arc_tables({"A": edges}, "B", "Y", (0.1,), (0.01,), "t")


@pytest.mark.parametrize("values", [(1.0, 4.0), (4.0, 1.0), (4.0, 2.0, 1.0)])
def test_middle_of_range_is_the_geometric_middle_of_the_extremes(values):
    assert liberty.middle_of_range(values) == pytest.approx(2.0)


def test_middle_of_range_of_a_non_positive_figure_fails():
    assert liberty.middle_of_range((1e-30, 1.0)) == pytest.approx(1e-15)
    for values in ((0.0, 1.0), (1.0, -1.0)):
        with pytest.raises(CharError, match="must be positive"):
            liberty.middle_of_range(values)


def test_middle_of_range_of_nothing_fails():
    with pytest.raises(CharError, match="no figures"):
        liberty.middle_of_range([])


def test_leakage_names_a_latch_state_through_an_output():
    state = (("D", 0), ("IQ", 1), ("PHI1", 0))
    entries = [(state, 2e-12), ((("D", 1), ("IQ", 1), ("PHI1", 1)), 5e-12), (state, 4e-12)]
    assert liberty.leakages(entries, {"IQ": "Q"}) == [("!D&Q&!PHI1", pytest.approx(3e-12)),
                                                       ("D&Q&PHI1", pytest.approx(5e-12))]
    assert liberty.leakages(entries[:1], {"IQ": "!Q_N"}) == [("!D&!Q_N&!PHI1", pytest.approx(2e-12))]


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_number_that_is_not_finite_fails(value):
    with pytest.raises(CharError, match="cannot be written"):
        liberty.number(value)


# LIBERTY WRITER
SLEWS = (0.02, 0.3)
LOADS = (0.001, 0.05, 0.2)
STEPS = (0.02, 0.3)


def rows(base, first=SLEWS, second=LOADS):
    return [[round(base + 0.01 * row + 0.001 * column, 4) for column in range(len(second))]
            for row in range(len(first))]


def nand_tables(loads=LOADS, leakage=True):
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
    arcs = [liberty.Arc(pin, "Y", "negative_unate", "combinational",
                        {name: rows(number + 0.1 * offset, second=loads) for number, name in enumerate(names, 1)})
            for offset, pin in enumerate(("A", "B"))]
    return liberty.CellTables(
        name="t_nand2", area=4.5, inputs=("A", "B"), outputs=("Y",), functions={"Y": "!(A & B)"},
        slews=SLEWS, loads=loads, constraint_slews=STEPS, arcs=arcs,
        capacitance={"A": (0.0021, 0.002, 0.0022), "B": (0.0031, 0.003, 0.0032)},
        leakage=[("!A&!B", 2e-11), ("A&B", 4e-11)] if leakage else [])


def latch_tables():
    arcs = [liberty.Arc(pin, "Q", sense, timing_type,
                        {name: rows(10 + number) for number, name in enumerate(
                            ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power",
                             "fall_power"))})
            for pin, sense, timing_type in (("D", "positive_unate", "combinational"),
                                            ("PHI1", "non_unate", "rising_edge"))]
    constraint = {"rise_constraint": rows(20, STEPS, STEPS), "fall_constraint": rows(21, STEPS, STEPS)}
    return liberty.CellTables(
        name="t_lat", area=20.0, inputs=("D", "PHI1"), outputs=("Q",), functions={"Q": "IQ"},
        slews=SLEWS, loads=LOADS, constraint_slews=STEPS, arcs=arcs,
        capacitance={"D": (0.002, 0.002, 0.002), "PHI1": (0.003, 0.003, 0.003)},
        leakage=[("!D&!PHI1&!Q", 3e-11)], constraints=[("D", "PHI1", "setup_falling", constraint)],
        pulses=[("PHI1", [0.15, 0.25])], latch={"state": "IQ", "enable": "PHI1", "data": "D"}, clocks=("PHI1",))


def test_liberty_reads_back_equal():
    cells = [nand_tables(), latch_tables()]
    text = liberty.library_text("rulix_tt", CORNER, cells, "rulix.char")
    assert text.startswith("/* Generated by rulix.char")
    library = read.parse(text)
    templates = read.templates(library)
    assert library.kind == "library" and library.arguments == ["rulix_tt"]

    for tables in cells:
        group = library.one("cell", tables.name)
        assert group.number("area") == tables.area
        for arc in tables.arcs:
            pin = group.one("pin", arc.output)
            timing = [t for t in pin.each("timing") if t.attributes["related_pin"] == arc.pin]
            power = [p for p in pin.each("internal_power") if p.attributes["related_pin"] == arc.pin]
            assert len(timing) == 1 and len(power) == 1
            assert timing[0].attributes["timing_sense"] == arc.sense
            assert timing[0].attributes["timing_type"] == arc.timing_type
            for name, expected in arc.tables.items():
                found = read.table((power[0] if name.endswith("power") else timing[0]).one(name), templates)
                assert (found.index_1, found.index_2, found.values) == (list(SLEWS), list(LOADS), expected)
        for pin, (both, rise, fall) in tables.capacitance.items():
            group_pin = group.one("pin", pin)
            assert [group_pin.number(n) for n in ("capacitance", "rise_capacitance", "fall_capacitance")] == \
                [both, rise, fall]
        written = [(g.attributes["when"], g.number("value")) for g in group.each("leakage_power")]
        assert written == [(when, pytest.approx(watts / 1e-12)) for when, watts in tables.leakage]

    latch = library.one("cell", "t_lat")
    setup = latch.one("pin", "D").one("timing")
    for name, expected in latch_tables().constraints[0][3].items():
        assert read.table(setup.one(name), templates).values == expected
    width = read.table(latch.one("pin", "PHI1").one("timing").one("rise_constraint"), templates)
    assert (width.index_1, width.values) == (list(STEPS), [[0.15], [0.25]])
    assert latch.one("latch").attributes == {"enable": "PHI1", "data_in": "D"}
    assert latch.one("pin", "PHI1").attributes["clock"] == "true"


def test_cells_with_other_index_points_fail():
    with pytest.raises(CharError, match="t_nand2 has other index points than t_lat"):
        liberty.library_text("rulix_tt", CORNER, [latch_tables(), nand_tables(loads=(0.001, 0.05, 0.3))], "t")


def test_cell_without_leakage_fails():
    with pytest.raises(CharError, match="no leakage figures"):
        liberty.library_text("rulix_tt", CORNER, [nand_tables(leakage=False)], "t")


def test_input_without_capacitance_fails():
    tables = nand_tables()
    del tables.capacitance["B"]
    with pytest.raises(CharError, match="no capacitance for B"):
        liberty.library_text("rulix_tt", CORNER, [tables], "t")


def test_library_without_cells_fails():
    with pytest.raises(CharError, match="no cells"):
        liberty.library_text("rulix_tt", CORNER, [], "t")


# OPERATING POINTS
def operating_point_deck(monkeypatch, tmp_path):
    cell = pair_cell("A & B")
    written = []

    def run(cell, text, root, name):
        written.append(text)
        return "leakage0 = -4.89E-12\n", tmp_path, 0.0

    monkeypatch.setattr(deck, "kit_models", lambda: tmp_path)
    monkeypatch.setattr(deck, "run_deck", run)
    powers, _ = deck.operating_points(cell, CORNER, tmp_path / "t.spice", [{"A": 0, "A_N": 1, "B": 1, "B_N": 0}],
                                      tmp_path, "t")
    return powers, written[0]


def test_operating_points_are_solved_a_thousand_times_below_a_picoampere(monkeypatch, tmp_path):
    powers, text = operating_point_deck(monkeypatch, tmp_path)
    assert powers == [4.89e-12]
    settings = [float(value) for value in re.findall(r"abstol=(\S+)", text)]
    # ngspice keeps the last value an option is given
    assert settings and settings[-1] <= 1e-15
