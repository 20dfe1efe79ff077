import itertools
import os
import shutil
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from rulix import netlist
from rulix.char import __main__ as char
from rulix.char import deck, liberty, logic, measure, read
from rulix.char.deck import Corner, Run, Wave
from rulix.char.logic import CharError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "register"
CORNER = Corner("tt", "tt", 1.2, 25.0)
SLAVE_NETS = ("x0.xslave.f", "x0.xslave.f_n")
MASTER_NETS = ("x0.xmaster.f", "x0.xmaster.f_n")


def counter():
    cell = logic.from_toml(CELLS / "ru_cnt_bit_1.toml", 1.0)
    cell.storage = {"master": MASTER_NETS, "slave": SLAVE_NETS}
    return cell


@pytest.fixture
def dff(tmp_path):
    """The test register of two latches, with the latch's toml beside it."""
    shutil.copy(CASES / "ru_test_dff.toml", tmp_path)
    shutil.copy(CELLS / "ru_culg_lat_1.toml", tmp_path)
    return tmp_path / "ru_test_dff.toml"


# LOGIC
def test_register_phases_are_led_by_the_slave_clock():
    cell = counter()
    assert cell.related == ("EN", "CLR", "PHI2")
    assert cell.state == "IQ"
    assert cell.state_outputs == ("Q", "Q_N")


def test_next_state_of_the_counter_bit():
    cell = counter()
    for en, clr, stored in itertools.product((0, 1), repeat=3):
        assert cell.next_state({"EN": en, "CLR": clr}, stored) == (1 - clr) & (stored ^ en)


def test_register_takes_its_next_state_as_the_slave_clock_rises():
    cell = counter()
    low = {"EN": 1, "CLR": 0, "PHI2": 0}
    high = {**low, "PHI2": 1}
    assert cell.stored_after(low, high, 0) == 1
    assert cell.stored_after(low, high, 1) == 0
    assert cell.stored_after(high, low, 1) == 1
    assert cell.stored_after(low, {**low, "EN": 0}, 1) == 1
    # The next state is the one from before the edge
    assert cell.stored_after(low, {**high, "EN": 0}, 0) == 1


def test_register_step_without_its_slave_clock_fails():
    with pytest.raises(CharError, match="no level for PHI2"):
        counter().stored_after({"EN": 1, "CLR": 0}, {"EN": 1, "CLR": 0, "PHI2": 1}, 0)


def test_only_en_carries_combinational_arcs_with_the_state_high():
    arcs = {(arc.pin, arc.output): arc for arc in logic.combinational_arcs(counter())}
    assert sorted(arcs) == [("EN", "CO"), ("EN", "CO_N")]
    assert arcs["EN", "CO"].sense == "positive_unate"
    assert arcs["EN", "CO_N"].sense == "negative_unate"
    for arc in arcs.values():
        assert arc.states == ((("CLR", 0), ("IQ", 1), ("PHI2", 0)),)


def test_clock_cases_are_every_side_state_and_level_that_moves_the_state():
    assert sorted(logic.clock_cases(counter())) == [
        ((("CLR", 0), ("EN", 1)), 0), ((("CLR", 0), ("EN", 1)), 1),
        ((("CLR", 1), ("EN", 0)), 1), ((("CLR", 1), ("EN", 1)), 1)]


def register_cell(**changes):
    fields = dict(name="r", ports=("D", "D_N", "PHI1", "PHI2", "Q", "VDD", "VSS"), inputs=("D", "D_N", "PHI1", "PHI2"),
                  outputs=("Q",), function={"Q": "IQ"}, area=1.0, legal="(D ^ D_N) & (PHI1 ^ PHI2)",
                  register={"state": "IQ", "next": "D", "master": "PHI1", "slave": "PHI2"})
    return logic.Cell(**{**fields, **changes})


def test_register_whose_clocks_are_no_pair_fails():
    assert register_cell().related == ("D", "PHI2")
    with pytest.raises(CharError, match="legal must tie PHI1 and PHI2"):
        register_cell(legal="(D ^ D_N)")


def test_next_state_naming_an_unknown_pin_fails():
    with pytest.raises(CharError, match="next state names E"):
        register_cell(register={"state": "IQ", "next": "D & E", "master": "PHI1", "slave": "PHI2"})


def test_storage_nets_are_the_inputs_of_the_output_inverters():
    assert logic.storage_nets(netlist.load(CELLS / "ru_culg_lat_1.toml")) == ("f", "f_n")


def test_latch_output_driven_by_two_gates_fails():
    latch = netlist.load(CELLS / "ru_culg_lat_1.toml")
    devices = tuple(replace(d, gate="m") if d.name == "nout" else d for d in latch.devices)
    with pytest.raises(CharError, match="Q is not driven by one inverter"):
        logic.storage_nets(replace(latch, devices=devices))


def test_latch_without_a_complement_output_fails():
    latch = netlist.load(CELLS / "ru_culg_lat_1.toml")
    with pytest.raises(CharError, match="no outputs of both"):
        logic.storage_nets(replace(latch, outputs=("Q",)))


def test_register_latches_by_the_clock_that_opens_them(dff):
    assert logic.from_toml(dff, 1.0).latches == {"master": ("master", "f", "f_n"), "slave": ("slave", "f", "f_n")}


def test_register_without_a_slave_latch_fails(dff):
    cell = netlist.load(dff)
    with pytest.raises(CharError, match="no slave latch"):
        logic.register_latches(replace(cell, parts=cell.parts[:1]))


def test_latch_on_neither_register_clock_fails(dff):
    cell = netlist.load(dff)
    with pytest.raises(CharError, match="opens on PHI1, which is neither register clock"):
        logic.register_latches(replace(cell, register={**cell.register, "master": "D_N"}))


# NETLISTS
FLAT = """\
* extracted
.subckt ru_test_dff D D_N PHI1 PHI2 Q Q_N VDD VSS
X0 xmaster_f_n D xmaster_m VSS sg13_lv_nmos w=0.55u l=0.13u
X1 xmaster_f D_N xmaster_m VSS sg13_lv_nmos w=0.55u l=0.13u
X2 Xslave_f_n m xslave_m VSS sg13_lv_nmos w=0.55u l=0.13u
X3 xslave_f m_n xslave_m VSS sg13_lv_nmos w=0.55u l=0.13u
Cw0 m 0 1e-16
.ends
"""


def test_storage_of_a_hierarchical_netlist_is_reached_through_the_instances(dff, tmp_path):
    path = tmp_path / "dff.spice"
    path.write_text(netlist.spice(netlist.load(dff), "t"))
    assert deck.storage_paths(path, logic.from_toml(dff, 1.0)) == {"master": MASTER_NETS, "slave": SLAVE_NETS}


def test_storage_of_a_flat_netlist_is_reached_by_the_joined_names(dff, tmp_path):
    path = tmp_path / "dff.spice"
    path.write_text(FLAT)
    assert deck.storage_paths(path, logic.from_toml(dff, 1.0)) == {
        "master": ("x0.xmaster_f", "x0.xmaster_f_n"), "slave": ("x0.xslave_f", "x0.Xslave_f_n")}


def test_flat_netlist_without_a_storage_net_fails(dff, tmp_path):
    path = tmp_path / "dff.spice"
    path.write_text(FLAT.replace("Xslave_f_n", "slave_fn"))
    with pytest.raises(CharError, match="neither an instance xslave nor a net xslave_f_n"):
        deck.storage_paths(path, logic.from_toml(dff, 1.0))


def test_storage_of_a_missing_subcircuit_fails(dff, tmp_path):
    path = tmp_path / "dff.spice"
    path.write_text(FLAT.replace("ru_test_dff", "other"))
    with pytest.raises(CharError, match="no .subckt ru_test_dff"):
        deck.storage_paths(path, logic.from_toml(dff, 1.0))


# DECKS
def runs(initial):
    return [Run(waves={pin: Wave(level) for pin, level in (("D", 0), ("D_N", 1), ("PHI1", 1), ("PHI2", 0))},
                load=0.001, stop=1.0, step=0.01, largest_step=0.02, initial=held)
            for held in initial]


def test_deck_sets_the_holding_latch_by_ic(tmp_path):
    held = {SLAVE_NETS[0]: 1, SLAVE_NETS[1]: 0}
    text, _ = deck.deck_text(register_cell(), CORNER, tmp_path / "r.spice", runs([held, held]), "r", Path("/models"))
    assert [line for line in text.splitlines() if line.startswith(".ic")] == [
        ".ic v(x0.xslave.f)=1.2", ".ic v(x0.xslave.f_n)=0"]


def test_runs_from_different_stored_levels_in_one_deck_fail(tmp_path):
    one, zero = {SLAVE_NETS[0]: 1, SLAVE_NETS[1]: 0}, {SLAVE_NETS[0]: 0, SLAVE_NETS[1]: 1}
    with pytest.raises(CharError, match="different stored states"):
        deck.deck_text(register_cell(), CORNER, tmp_path / "r.spice", runs([one, zero]), "r", Path("/models"))


def test_node_voltages_as_wrnodev_writes_them(tmp_path):
    path = tmp_path / "r.nodes"
    path.write_text("* Intermediate Transient Solution\n.ic v(x0.xslave.f) = 1.2\n.ic v(n_q) = 6.9e-08\n")
    assert deck.read_nodes(path) == {"x0.xslave.f": 1.2, "n_q": 6.9e-08}


@pytest.mark.parametrize("text", [".ic v(n_q) = oops\n", ".ic n_q = 1\n", "* nothing\n", ".ic v(n_q) = nan\n"])
def test_garbled_node_voltages_fail(tmp_path, text):
    path = tmp_path / "r.nodes"
    path.write_text(text)
    with pytest.raises(CharError):
        deck.read_nodes(path)


def test_missing_node_voltages_fail(tmp_path):
    with pytest.raises(CharError, match="cannot read the node voltages"):
        deck.read_nodes(tmp_path / "r.nodes")


def operating_point(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(deck, "kit_models", lambda: tmp_path)
    monkeypatch.setattr(deck, "run_deck", lambda cell, text, root, name: (printed, tmp_path, 0.0))
    state = {"D": 0, "D_N": 1, "PHI1": 1, "PHI2": 0}
    return deck.operating_points(register_cell(), CORNER, tmp_path / "r.spice", [state], tmp_path, "r",
                                 {"x0.xslave.f": 0.0}, [{"Q": 0}])


def test_operating_point_output_just_inside_a_tenth_of_the_supply_passes(monkeypatch, tmp_path):
    powers, _ = operating_point(monkeypatch, tmp_path, "leakage0 = -5e-12\nlevel0_q = 0.119\n")
    assert powers == [5e-12]


def test_operating_point_output_just_past_a_tenth_of_the_supply_fails(monkeypatch, tmp_path):
    with pytest.raises(CharError, match="Q is 0.121 V at operating point 0, where the state gives 0"):
        operating_point(monkeypatch, tmp_path, "leakage0 = -5e-12\nlevel0_q = 0.121\n")


@pytest.mark.parametrize("printed", ["leakage0 = -5e-12\n", "leakage0 = -5e-12\nlevel0_q = high\n"])
def test_operating_point_without_a_readable_output_level_fails(monkeypatch, tmp_path, printed):
    with pytest.raises(CharError):
        operating_point(monkeypatch, tmp_path, printed)


# STARTING STATES
@pytest.mark.parametrize("phases, nets", [({"PHI1": 1.0, "PHI2": 0.0}, SLAVE_NETS),
                                          ({"PHI1": 0.0, "PHI2": 1.0}, MASTER_NETS)])
def test_register_starts_from_the_latch_that_holds(phases, nets):
    assert measure.register_start(counter(), phases, 1) == {nets[0]: 1, nets[1]: 0}
    assert measure.register_start(counter(), phases, 0) == {nets[0]: 0, nets[1]: 1}


@pytest.mark.parametrize("phases", [{"PHI1": 1.0, "PHI2": 1.0}, {"PHI1": 0.0, "PHI2": 0.0}, {"PHI1": 1.0}])
def test_register_start_without_one_clock_high_fails(phases):
    with pytest.raises(CharError, match="one clock high and the other low"):
        measure.register_start(counter(), phases, 0)


def test_register_start_without_a_stored_level_or_its_nets_fails():
    with pytest.raises(CharError, match="needs its stored level"):
        measure.register_start(counter(), {"PHI1": 1.0, "PHI2": 0.0}, None)
    cell = counter()
    cell.storage = {"master": MASTER_NETS}
    with pytest.raises(CharError, match="no nets of the slave latch"):
        measure.register_start(cell, {"PHI1": 1.0, "PHI2": 0.0}, 0)


def test_register_run_starts_from_its_stored_level():
    run = measure.run_for(counter(), {"PHI2": Wave(0).edge(1.0, 0.1, 1)}, 0.001, 3.0, 0.1, stored=1)
    assert run.initial == {SLAVE_NETS[0]: 1, SLAVE_NETS[1]: 0}
    assert run.waves["PHI1"].points[0][1] == 1.0


# CAPACITANCE CASES
def test_register_capacitance_cases_start_from_one_clock_phase():
    cell = counter()
    low = measure.register_capacitance_cases(cell, 0)
    high = measure.register_capacitance_cases(cell, 1)
    assert sorted((pin, tuple(sorted(side.items()))) for pin, _, side in low) == [
        ("CLR", (("EN", 0), ("PHI2", 0))), ("CLR", (("EN", 1), ("PHI2", 0))),
        ("EN", (("CLR", 0), ("PHI2", 0))), ("EN", (("CLR", 1), ("PHI2", 0))),
        ("PHI2", (("CLR", 0), ("EN", 0))), ("PHI2", (("CLR", 0), ("EN", 1))),
        ("PHI2", (("CLR", 1), ("EN", 0))), ("PHI2", (("CLR", 1), ("EN", 1)))]
    assert sorted(pin for pin, _, _ in high) == ["CLR", "CLR", "EN", "EN"]
    assert all(level == 0 for _, level, _ in low + high)


@pytest.mark.parametrize("pin, side, stored, moves", [
    ("PHI2", {"EN": 1, "CLR": 0}, 0, True),
    ("PHI2", {"EN": 0, "CLR": 0}, 1, False),
    ("PHI2", {"EN": 0, "CLR": 1}, 0, False),
    ("PHI2", {"EN": 0, "CLR": 1}, 1, True),
    ("EN", {"CLR": 0, "PHI2": 0}, 1, True),
    ("EN", {"CLR": 0, "PHI2": 0}, 0, False),
    ("CLR", {"EN": 1, "PHI2": 1}, 1, False),
])
def test_register_edges_that_move_an_output(pin, side, stored, moves):
    assert measure.moves_output(counter(), pin, 0, side, stored) is moves


# CONSTRAINT JUDGEMENTS
VDD = 1.2
TIMES = numpy.linspace(0.0, 4.0, 4001)


def edge(rising, middle=1.5):
    """One output edge, straight over 1 ns around its middle."""
    return numpy.interp(TIMES, [middle - 0.5, middle + 0.5], [0.0, VDD] if rising else [VDD, 0.0])


def glitch(level, height, at=2.0):
    sign = 1.0 if level == 0 else -1.0
    return level * VDD + sign * numpy.interp(TIMES, [at - 0.1, at, at + 0.1], [0.0, height, 0.0])


@pytest.mark.parametrize("reference, works", [((0.5 / 1.009,), True), ((0.5 / 1.011,), False), (None, True)])
def test_register_output_that_moves_against_one_percent_of_push_out(reference, works):
    # Q rises through 50 % at 1.5 ns, 0.5 ns after the clock edge, while Q_N stays high
    waves = {"Q": edge(True), "Q_N": glitch(1, 0.1)}
    ok, delays = measure.register_judged(TIMES, waves, {"Q": 0, "Q_N": 1}, {"Q": 1, "Q_N": 1}, 1.0, 0.5, VDD,
                                         reference)
    assert ok is works
    if works:
        assert delays == pytest.approx((0.5,))


@pytest.mark.parametrize("height, works", [(0.49 * VDD, True), (0.51 * VDD, False)])
def test_register_output_that_stays_against_half_the_swing(height, works):
    waves = {"Q": glitch(0, height), "Q_N": glitch(1, 0.0)}
    ok, delays = measure.register_judged(TIMES, waves, {"Q": 0, "Q_N": 1}, {"Q": 0, "Q_N": 1}, 1.0, 0.5, VDD,
                                         (0.3,))
    assert ok is works and delays == ()


def test_register_output_that_should_move_and_stays_fails():
    waves = {"Q": glitch(0, 0.0), "Q_N": glitch(1, 0.0)}
    ok, _ = measure.register_judged(TIMES, waves, {"Q": 0, "Q_N": 1}, {"Q": 1, "Q_N": 0}, 1.0, 0.5, VDD, None)
    assert not ok


def test_register_output_that_moves_where_it_should_stay_fails():
    waves = {"Q": edge(True), "Q_N": glitch(1, 0.0)}
    ok, _ = measure.register_judged(TIMES, waves, {"Q": 0, "Q_N": 1}, {"Q": 0, "Q_N": 1}, 1.0, 0.5, VDD, None)
    assert not ok


def test_register_judgement_without_an_expected_level_fails():
    with pytest.raises(CharError, match="no level to judge Q by"):
        measure.register_judged(TIMES, {"Q": edge(True)}, {"Q": 0}, {}, 1.0, 0.5, VDD, None)


# PLAN
def test_register_plan_runs_each_deck_from_one_stored_level():
    cell = counter()
    base = measure.Job(kind="arc", cell=cell, corner=CORNER, netlist=Path("r.spice"), root=Path("runs"),
                       slews=(0.02, 0.1, 0.3), loads=(0.001, 0.01, 0.1), fast=0.02)
    jobs = char.plan(cell, CORNER, Path("r.spice"), Path("runs"), base.slews, base.loads, 0.02, False)
    kinds = {}
    for job in jobs:
        kinds.setdefault(job.kind, []).append(job)
        assert job.stored in (0, 1)
    assert {kind: len(found) for kind, found in kinds.items()} == {
        "clock": 4, "arc": 1, "constraints": 2, "capacitance": 4, "leakage": 4}
    assert kinds["arc"][0].state == (("CLR", 0), ("PHI2", 0)) and kinds["arc"][0].stored == 1
    for job in kinds["constraints"]:
        assert job.slews == job.related_slews == (0.1,)
        assert len(job.races) == 8
        assert {race[0] for race in job.races} == {"EN", "CLR"}
    assert len({job.name for job in jobs}) == len(jobs)
    reference = char.plan(cell, CORNER, Path("r.spice"), Path("runs"), base.slews, base.loads, 0.02, True)
    assert sorted({job.kind for job in reference}) == ["arc", "clock"]


# TABLES
def constraint_outcome(stored, value):
    return {"job": f"c{stored}", "kind": "constraints", "stored": stored, "seconds": 1.0,
            "values": [((pin, kind, rising, ()), 0.1, 0.1, value + 0.01 * number)
                       for number, (pin, kind, rising) in enumerate(
                           itertools.product(("EN", "CLR"), ("setup", "hold"), (True, False)))]}


def leakage_outcome():
    return {"job": "l", "kind": "leakage", "seconds": 1.0,
            "leakage": [((("CLR", 0), ("EN", 0), ("IQ", 0), ("PHI2", 0)), 6e-10)]}


def capacitance_outcome():
    return {"job": "c", "kind": "capacitance", "seconds": 1.0, "passive": [],
            "capacitance": [(pin, 0.002, 0.002) for pin in ("EN", "EN_N", "CLR", "PHI1", "PHI2")]}


def register_tables(outcomes):
    cell = replace(counter(), outputs=("Q",), function={"Q": "IQ"})
    return char.cell_tables(cell, outcomes + [leakage_outcome(), capacitance_outcome()], (0.1,), (0.01,),
                            (0.02, 0.1, 0.3), "r")


@pytest.mark.parametrize("order", [1, -1])
def test_register_constraint_is_the_largest_of_the_stored_levels(order):
    tables = register_tables([constraint_outcome(0, 0.2), constraint_outcome(1, 0.3)][::order])
    assert tables.constraint_slews == (0.1,)
    found = {(pin, timing_type): entry for pin, related, timing_type, entry in tables.constraints}
    assert set(found) == {(pin, kind) for pin in ("EN", "CLR") for kind in ("setup_falling", "hold_falling")}
    assert all(related == "PHI1" for _, related, _, _ in tables.constraints)
    assert found["EN", "setup_falling"]["rise_constraint"] == [[pytest.approx(0.3)]]
    assert found["CLR", "hold_falling"]["fall_constraint"] == [[pytest.approx(0.37)]]


def test_register_constraint_without_a_direction_fails():
    outcome = constraint_outcome(0, 0.2)
    outcome["values"] = [entry for entry in outcome["values"] if entry[0][2]]
    with pytest.raises(CharError, match="setup_falling of EN lacks a direction"):
        register_tables([outcome])


def test_register_liberty_is_an_ff_on_the_master_clock_with_both_clocks_marked():
    tables = register_tables([constraint_outcome(0, 0.2)])
    assert tables.functions == {"Q": "IQ"}
    text = liberty.library_text("t", CORNER, [tables], "t")
    group = read.parse(text).one("cell", "ru_cnt_bit_1")
    assert group.one("ff").arguments == ["IQ", "IQN"]
    assert group.one("ff").attributes == {"next_state": "(!CLR & (IQ ^ EN))", "clocked_on": "!PHI1"}
    assert [pin.arguments[0] for pin in group.each("pin") if pin.attributes.get("clock") == "true"] == ["PHI1", "PHI2"]
    setup = [t for t in group.one("pin", "EN").each("timing") if t.attributes["timing_type"] == "setup_falling"]
    assert setup[0].one("rise_constraint").arguments == ["constraint_1x1"]


def test_two_constraint_grids_of_one_size_fail():
    first = register_tables([constraint_outcome(0, 0.2)])
    second = replace(first, name="other", constraint_slews=(0.2,))
    with pytest.raises(CharError, match="two constraint grids of 1 points"):
        liberty.library_text("t", CORNER, [first, second], "t")


# SIMULATION
def needs_ngspice():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_clock_moves_the_test_register_both_ways(dff, tmp_path):
    needs_ngspice()
    path = tmp_path / "ru_test_dff.spice"
    path.write_text(netlist.spice(netlist.load(dff), "t"))
    cell = logic.from_toml(dff, 1.0)
    cell.storage = deck.storage_paths(path, cell)
    for side, stored in logic.clock_cases(cell):
        job = measure.Job(kind="clock", cell=cell, corner=CORNER, netlist=path, root=tmp_path / "runs", pin="PHI2",
                          state=side, slews=(0.0186,), loads=(0.001,), fast=0.0186, stored=stored)
        edge, = measure.run(job)["edges"]
        assert sorted(edge["outputs"]) == ["Q", "Q_N"]
        rises, delay, slew = edge["outputs"]["Q"]
        assert rises is (stored == 0)
        assert 0.0 < delay < 1.0 and 0.0 < slew < 1.0
