import json
from pathlib import Path

import pytest

from rulix import landing
from rulix.tech import LayoutError, Rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "landing"
RULES_PATH = ROOT / "tests" / "cases" / "layout_rules.json"
RULES = json.loads(RULES_PATH.read_text())
GRID = 5
TECH_LEF = CASES / "tech.lef"
COMMITTED = sorted((ROOT / "lef").glob("*.lef"))


def counts(*names):
    results = landing.check([CASES / name for name in names], Rules(RULES), GRID)
    return {(result.cell, result.pin): result.count for result in results}


def command(capsys, *lefs, rules=RULES_PATH, extra=()):
    status = landing.main(["--rules", str(rules), "--tech-lef", str(TECH_LEF), *extra,
                           *(str(CASES / lef) for lef in lefs)])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


# ONE PIN
def test_bar_with_room_for_two_cuts_passes(capsys):
    assert counts("two_landings.lef") == {("ru_landing_two", "A"): 2}
    status, lines, _ = command(capsys, "two_landings.lef")
    assert status == 0
    assert lines[0] == "ru_landing_two A: 2 landings, x freedom 0.000 um, first (1.200, 1.145) (1.200, 1.555)"
    assert lines[-1] == "rulix.landing: 0 of 1 signal pins have fewer than 2 landings"


def test_bar_one_grid_step_short_gives_one(capsys):
    assert counts("short_bar.lef") == {("ru_landing_short", "A"): 1}
    status, lines, _ = command(capsys, "short_bar.lef")
    assert status == 1
    assert lines[-1].endswith(": ru_landing_short A")


def test_metal2_one_grid_step_inside_the_space_takes_the_upper_landing(capsys):
    assert counts("metal2_near.lef") == {("ru_landing_metal2_near", "A"): 1}
    status, _, _ = command(capsys, "metal2_near.lef")
    assert status == 1


def test_metal2_at_the_space_leaves_both_landings():
    assert counts("metal2_at_space.lef") == {("ru_landing_metal2_at_space", "A"): 2}


def test_obstruction_with_a_design_rule_width_still_takes_the_upper_landing():
    assert counts("rule_width.lef") == {("ru_landing_rule_width", "A"): 1}


def test_l_shaped_pins_give_the_same_count_and_freedom_in_either_rect_order():
    results = landing.check([CASES / "l_shapes.lef"], Rules(RULES), GRID)
    assert [(result.pin, result.count, result.freedom) for result in results] == [("A", 3, 655), ("B", 3, 655)]


# The pick from the lower left meets the tab first on the left-hand bar and
# last on the right-hand one, so each bar needs a different corner
@pytest.mark.parametrize("lef", ["tab_bar.lef", "tab_bar_right.lef"])
def test_bar_with_a_side_tab_keeps_both_ends(lef):
    results = landing.check([CASES / lef], Rules(RULES), GRID)
    assert [result.count for result in results] == [2]


# PIN AND FILE ORDER
@pytest.mark.parametrize("lef, short", [
    ("good_then_short.lef", "ru_landing_good_then_short B"),
    ("short_then_good.lef", "ru_landing_short_then_good A"),
])
def test_the_short_pin_is_named_in_either_pin_order(capsys, lef, short):
    results = landing.check([CASES / lef], Rules(RULES), GRID)
    assert [f"{result.cell} {result.pin}" for result in results if result.short] == [short]
    status, lines, _ = command(capsys, lef)
    assert status == 1
    assert lines[-1] == f"rulix.landing: 1 of 2 signal pins have fewer than 2 landings: {short}"


@pytest.mark.parametrize("lefs", [("two_landings.lef", "short_bar.lef"), ("short_bar.lef", "two_landings.lef")])
def test_the_short_cell_is_named_in_either_file_order(capsys, tmp_path, lefs):
    record_path = tmp_path / "landing.json"
    status, lines, _ = command(capsys, *lefs, extra=("--json", str(record_path)))
    assert status == 1
    assert lines[-1] == "rulix.landing: 1 of 2 signal pins have fewer than 2 landings: ru_landing_short A"

    record = json.loads(record_path.read_text())
    assert next(iter(record)) == "generator" and record["generator"] == "rulix.landing"
    assert record["short"] == ["ru_landing_short A"]
    assert record["cells"]["ru_landing_two"]["A"] == {
        "landings": 2, "freedom_um": 0.0, "kept_um": [[1.2, 1.145], [1.2, 1.555]]}
    assert record["cells"]["ru_landing_short"]["A"]["landings"] == 1


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("lef, words", [
    ("missing.lef", "cannot read the LEF"),
    ("unknown_statement.lef", "unknown_statement.lef:15: statement not understood in PIN A"),
    ("three_numbers.lef", "three_numbers.lef:17: RECT takes 4 values"),
    ("no_metal1.lef", "no_metal1.lef:12: signal pin A has no Metal1 RECT"),
    ("no_size.lef", "no_size.lef:5: MACRO ru_landing_no_size has no SIZE"),
    ("no_macro.lef", "no MACRO"),
    ("no_rule_width.lef", "no_rule_width.lef:21: LAYER takes 3 values"),
    ("zero_rule_width.lef", "zero_rule_width.lef:21: DESIGNRULEWIDTH is not positive"),
])
def test_missing_or_garbled_lef_fails(capsys, lef, words):
    with pytest.raises(LayoutError, match=words):
        landing.check([CASES / "two_landings.lef", CASES / lef], Rules(RULES), GRID)
    status, lines, err = command(capsys, "two_landings.lef", lef)
    assert status == 2
    assert lines == []
    assert words in err


def test_rule_table_without_metal1_endcap_fails(capsys, tmp_path):
    table = json.loads(json.dumps(RULES))
    del table["values"]["V1.c1"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    with pytest.raises(LayoutError, match="rule V1.c1 is missing"):
        landing.check([CASES / "two_landings.lef"], Rules(table), GRID)
    status, lines, err = command(capsys, "two_landings.lef", rules=path)
    assert status == 2
    assert lines == []
    assert "rule V1.c1 is missing" in err


# COMMITTED CELLS
def test_every_committed_signal_pin_has_two_landings():
    results = landing.check(COMMITTED, Rules(RULES), GRID)
    assert results
    assert [f"{result.cell} {result.pin}" for result in results if result.short] == []


# WAYS OUT
# Metal2 below and above the bar leaves the lower landing no way out within
# 5 nm, so it must move up and comes too near the upper one
def test_a_landing_without_a_way_out_is_lost():
    assert counts("escape_blocked.lef") == {("ru_landing_escape_blocked", "A"): 1}


def test_a_way_out_at_the_space_keeps_both_landings():
    assert counts("escape_at_space.lef") == {("ru_landing_escape_at_space", "A"): 2}


# CUTS OF THE CELL
def test_a_cut_of_the_pin_is_a_landing_and_keeps_others_at_its_space():
    assert counts("own_cut.lef") == {("ru_landing_own_cut", "A"): 1}


def test_an_obstruction_cut_on_the_bar_leaves_no_landing():
    assert counts("obstruction_cut.lef") == {("ru_landing_other_cut", "A"): 0}
