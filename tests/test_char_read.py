from pathlib import Path

import pytest

from rulix.char import read, reference
from rulix.char.__main__ import kit_index, kit_library
from rulix.char.logic import CharError
from rulix.verilog import specify

ROOT = Path(__file__).resolve().parents[1]
LATCH = ROOT / "tests" / "cases" / "char" / "latch.lib"
DELAYS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

TABLE = """\
library (t) {
  lu_table_template (delay_2x3) {
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.05, 0.1");
  }
  cell (c) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.05, 0.1");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
"""


def timing(text):
    library = read.parse(text)
    return library.one("cell", "c").one("pin", "Y").one("timing"), read.templates(library)


# LIBERTY READER
def test_table_rows_run_along_index_1():
    group, templates = timing(TABLE)
    table = read.table(group.one("cell_rise"), templates)
    assert (table.index_1, table.index_2) == ([0.1, 1.0], [0.01, 0.05, 0.1])
    assert table.values == [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]
    assert table.at(1.0, 0.01) == 4.0 and table.at(0.1, 0.1) == 3.0


def test_template_fills_a_table_without_its_own_index():
    text = TABLE.replace('          index_1 ("0.1, 1");\n          index_2 ("0.01, 0.05, 0.1");\n', "")
    group, templates = timing(text)
    assert templates == {"delay_2x3": {"index_1": [0.1, 1.0], "index_2": [0.01, 0.05, 0.1]}}
    table = read.table(group.one("cell_rise"), templates)
    assert (table.index_1, table.index_2) == ([0.1, 1.0], [0.01, 0.05, 0.1])
    assert table.at(1.0, 0.05) == 5.0


def test_table_without_index_or_template_fails():
    text = TABLE.replace('          index_1 ("0.1, 1");\n', "").replace("cell_rise (delay_2x3)", "cell_rise (none)")
    group, templates = timing(text)
    with pytest.raises(CharError, match="no index_1"):
        read.table(group.one("cell_rise"), templates)


@pytest.mark.parametrize("values", ['"1, 2, 3", "4, 5, 6", "7, 8, 9"', '"1, 2, 3", "4, 5"', '"1, 2, 3, 4, 5, 6"',
                                    '"1, 2", "3, 4"'])
def test_values_that_do_not_fit_the_index_fail(values):
    group, templates = timing(TABLE.replace('"1, 2, 3", "4, 5, 6"', values))
    with pytest.raises(CharError, match="do not fit"):
        read.table(group.one("cell_rise"), templates)


def test_values_that_are_not_numbers_fail():
    group, templates = timing(TABLE.replace('"4, 5, 6"', '"4, five, 6"'))
    with pytest.raises(CharError, match="not a list of numbers"):
        read.table(group.one("cell_rise"), templates)


def test_table_without_values_fails():
    group, templates = timing(TABLE.replace('          values ("1, 2, 3", "4, 5, 6");\n', ""))
    with pytest.raises(CharError, match="no values"):
        read.table(group.one("cell_rise"), templates)


def test_point_off_the_index_fails():
    group, templates = timing(TABLE)
    table = read.table(group.one("cell_rise"), templates)
    # A point within a millionth of an index point reads that point
    assert table.at(0.1 + 0.9e-6, 0.05) == 2.0
    with pytest.raises(CharError, match="not an index point"):
        table.at(0.1 + 1.1e-6, 0.05)
    with pytest.raises(CharError, match="not an index point"):
        table.at(1.0, 0.02)
    with pytest.raises(CharError, match="read at one index"):
        table.at(1.0)


def test_one_dimensional_table_from_one_string():
    text = TABLE.replace('          index_2 ("0.01, 0.05, 0.1");\n', "").replace(
        '"1, 2, 3", "4, 5, 6"', '"7, 8"').replace("cell_rise (delay_2x3)", "cell_rise (none)")
    group, templates = timing(text)
    table = read.table(group.one("cell_rise"), templates)
    assert table.values == [[7.0], [8.0]]
    assert table.at(1.0) == 8.0


@pytest.mark.parametrize("text, message", [
    ('library (t) { area : ; }', "area has no value"),
    ('library (t) { cell (c) { area : 1; }', "ends inside a statement"),
    ('library (t) { name : "open; }', "cannot read Liberty"),
    ('library (t) { } cell (c) { }', "text after the last group"),
    ('library (t) { cell (c) x }', "'x' is followed by '}'"),
    ('area : 1;', "must start with a group"),
    ('{ }', "unexpected '{'"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(CharError, match=message):
        read.parse(text)


def test_library_file(tmp_path):
    library = read.library(LATCH)
    assert library.arguments == ["small"]
    assert library.one("cell", "lat").number("area") == 20.0
    (tmp_path / "cell.lib").write_text("cell (c) { area : 1; }\n")
    with pytest.raises(CharError, match="the first group is cell, not library"):
        read.library(tmp_path / "cell.lib")
    with pytest.raises(CharError):
        read.library(tmp_path / "none.lib")


def test_group_lookups_that_miss_fail():
    library = read.library(LATCH)
    with pytest.raises(CharError, match="0 groups cell \\(nand\\)"):
        library.one("cell", "nand")
    with pytest.raises(CharError, match="3 groups lu_table_template"):
        library.one("lu_table_template")
    with pytest.raises(CharError, match="no leakage"):
        library.one("cell", "lat").number("leakage")


# REFERENCE CELLS
KIT = """\
library (kit) {
  lu_table_template (delay_2x2) {
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1");
  }
  cell (k_inv) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("RISE, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.05, 0.15", "0.25, 0.35"); }
        cell_fall (delay_2x2) { values ("0.12, 0.22", "0.32, 0.42"); }
        fall_transition (delay_2x2) { values ("0.06, 0.16", "0.26, 0.36"); }
      }
    }
  }
}
"""
KIT_TABLES = {"cell_rise": [[0.1, 0.2], [0.3, 0.4]], "rise_transition": [[0.05, 0.15], [0.25, 0.35]],
              "cell_fall": [[0.12, 0.22], [0.32, 0.42]], "fall_transition": [[0.06, 0.16], [0.26, 0.36]]}


def kit(rise="0.1"):
    library = read.parse(KIT.replace("RISE", rise))
    return library, read.templates(library)


def record(tables=None, pin="A", slews=(0.1, 1.0), loads=(0.01, 0.1)):
    tables = tables or {name: [row[:] for row in rows] for name, rows in KIT_TABLES.items()}
    return {"cell": "k_inv", "slews": list(slews), "loads": list(loads),
            "arcs": [{"pin": pin, "output": "Y", "timing_type": "combinational", "tables": tables}]}


def test_errors_against_the_kit_entry_at_the_same_point():
    ours = record()
    ours["arcs"][0]["tables"]["cell_rise"][0][0] = 0.11
    ours["arcs"][0]["tables"]["fall_transition"][1][0] = 0.13
    found = reference.errors(ours, *kit())
    assert [len(found["delay"]), len(found["slew"])] == [8, 8]
    assert found["delay"][0] == (pytest.approx(0.1), "A-Y cell_rise at 0.1 ns, 0.01 pF")
    assert found["slew"][6] == (pytest.approx(-0.5), "A-Y fall_transition at 1 ns, 0.01 pF")
    assert [error for error, _ in found["delay"][1:] + found["slew"][:6] + found["slew"][7:]] == \
        pytest.approx([0.0] * 14)


def test_errors_on_a_part_of_the_kit_index():
    ours = record(tables={name: [[rows[1][1]]] for name, rows in KIT_TABLES.items()}, slews=(1.0,), loads=(0.1,))
    found = reference.errors(ours, *kit())
    assert [label for _, label in found["delay"]] == ["A-Y cell_rise at 1 ns, 0.1 pF", "A-Y cell_fall at 1 ns, 0.1 pF"]


def test_missing_kit_arc_fails():
    with pytest.raises(CharError, match="0 kit arcs combinational from B to Y"):
        reference.errors(record(pin="B"), *kit())
    rising = record()
    rising["arcs"][0]["timing_type"] = "rising_edge"
    with pytest.raises(CharError, match="0 kit arcs rising_edge"):
        reference.errors(rising, *kit())


def test_table_that_does_not_fit_its_index_fails():
    tables = {name: [row[:] for row in rows] for name, rows in KIT_TABLES.items()}
    tables["cell_fall"] = tables["cell_fall"][:1]
    with pytest.raises(CharError, match="cell_fall from A does not fit its index"):
        reference.errors(record(tables=tables), *kit())
    tables = {name: [row[:] for row in rows] for name, rows in KIT_TABLES.items()}
    tables["rise_transition"][1].append(0.5)
    with pytest.raises(CharError, match="rise_transition from A does not fit its index"):
        reference.errors(record(tables=tables), *kit())


def test_point_off_the_kit_index_fails():
    ours = record(tables={name: [[rows[1][1]]] for name, rows in KIT_TABLES.items()}, slews=(0.5,), loads=(0.1,))
    with pytest.raises(CharError, match="0.5 is not an index point"):
        reference.errors(ours, *kit())


def test_kit_entry_that_is_not_positive_fails():
    assert reference.errors(record(), *kit(rise="1e-9"))["delay"][0][0] == pytest.approx(0.1 / 1e-9 - 1)
    with pytest.raises(CharError, match="the kit's cell_rise is 0"):
        reference.errors(record(), *kit(rise="0"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_the_largest_magnitude_with_its_sign(order):
    found = {"delay": [(0.05, "a"), (-0.2, "b"), (0.1, "c")][::order],
             "slew": [(-0.1, "d"), (0.3, "e"), (0.04, "f"), (-0.02, "g")][::order]}
    figures = reference.summary(found)
    assert figures["delay"] == {"median_pct": 10.0, "worst_pct": -20.0, "worst_at": "b", "entries": 3}
    assert figures["slew"] == {"median_pct": 7.0, "worst_pct": 30.0, "worst_at": "e", "entries": 4}


def test_summary_of_an_empty_kind_fails():
    with pytest.raises(CharError, match="no slew entries"):
        reference.summary({"delay": [(0.1, "a")], "slew": []})


def test_kit_inverter_against_its_own_tables_in_the_kit_liberty():
    # Fails rather than skips without PDK_ROOT, since kit_library raises then
    library = read.library(kit_library("tt"))
    templates = read.templates(library)
    slews, loads = kit_index(library)
    kit_timing = library.one("cell", "sg13g2_inv_1").one("pin", "Y").one("timing")
    tables = {}
    for name in DELAYS:
        table = read.table(kit_timing.one(name), templates)
        tables[name] = [[1.05 * table.at(slew, load) for load in loads] for slew in slews]
    ours = {"cell": "sg13g2_inv_1", "slews": slews, "loads": loads,
            "arcs": [{"pin": "A", "output": "Y", "timing_type": "combinational", "tables": tables}]}

    figures = reference.summary(reference.errors(ours, library, templates))
    for kind in ("delay", "slew"):
        assert (figures[kind]["median_pct"], figures[kind]["worst_pct"], figures[kind]["entries"]) == (5.0, 5.0, 50)


# SPECIFY BLOCKS
def test_specify_takes_the_middle_entry_of_each_table():
    assert specify(read.library(LATCH), "lat") == [
        "  specify",
        "    $setuphold(negedge PHI1, D, 0.350, 0.085);",
        "    $width(posedge PHI1, 0.320);",
        "    (D => Q) = (1.120, 2.120);",
        "    (posedge PHI1 => (Q +: D)) = (3.120, 4.120);",
        "    (posedge PHI1 => (Q_N -: D)) = (5.120, 6.120);",
        "  endspecify",
    ]


CHECKS = """\
library (t) {
  cell (c) {
    pin (PHI1) {
      direction : input;
      OTHER
      timing () {
        related_pin : "PHI1";
        timing_type : setup_falling;
        rise_constraint (s) { index_1 ("0.1"); values ("0.2"); }
        fall_constraint (s) { index_1 ("0.1"); values ("0.3"); }
      }
    }
  }
}
"""
WIDTH = """timing () {
        related_pin : "PHI1";
        timing_type : min_pulse_width;
        rise_constraint (s) { index_1 ("0.1"); values ("0.4"); }
      }"""


def test_setup_without_hold_fails():
    with pytest.raises(CharError, match="setup and hold come in pairs"):
        specify(read.parse(CHECKS.replace("OTHER", "")), "c")


def test_setup_without_hold_beside_a_pulse_width_fails():
    with pytest.raises(CharError, match="setup and hold come in pairs"):
        specify(read.parse(CHECKS.replace("OTHER", WIDTH)), "c")


def test_timing_type_without_a_verilog_form_fails():
    text = CHECKS.replace("setup_falling", "recovery_rising").replace("OTHER", "")
    with pytest.raises(CharError, match="no Verilog form for recovery_rising"):
        specify(read.parse(text), "c")
