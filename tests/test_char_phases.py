import re
from pathlib import Path

import pytest
from conftest import schematic_in

from rulix import spice_run
from rulix.char import __main__ as char
from rulix.char import deck, logic, phases, read
from rulix.char.logic import CharError

ROOT = Path(__file__).resolve().parents[1]
LATCH = ROOT / "cells" / "ru_culg_lat_1.toml"
COUNTER = ROOT / "cells" / "ru_cnt_bit_1.toml"
SETTINGS = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
            "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run"}

LIBERTY = """\
library (t) {
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.001, 0.0648, 0.3");
  }
  cell (lat) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "PHI1";
        timing_type : rising_edge;
        cell_rise (delay_3x3) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); }
        cell_fall (delay_3x3) { values ("11, 12, 13", "14, 15, 16", "17, 18, 19"); }
        rise_transition (delay_3x3) { values ("21, 22, 23", "24, 25, 26", "27, 28, 29"); }
        fall_transition (delay_3x3) { values ("31, 32, 33", "34, 35, 36", "37, 38, 39"); }
      }
    }
  }
}
"""


def comparison(simulated, table, groups=("two_phase",), use="u"):
    return phases.Comparison(use, groups, 0.0186, 0.001, "Q", True, "delay", simulated, table)


# SETTINGS
def test_corner_is_read_from_signoffs_settings():
    corner = phases.corner_from(SETTINGS)
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("tt", "tt", 1.2, 25.0)
    assert corner.liberty_name == "rulix_tt_1p20V_25C"


@pytest.mark.parametrize("name", phases.SETTINGS)
def test_a_missing_setting_fails(name):
    settings = dict(SETTINGS)
    del settings[name]
    with pytest.raises(CharError, match=name):
        phases.corner_from(settings)


def test_a_garbled_supply_fails():
    with pytest.raises(CharError, match="not a number"):
        phases.corner_from({**SETTINGS, "SIGNOFF_VDD": "1.2V"})


def test_outside_signoff_the_bench_fails(monkeypatch, capsys):
    for name in phases.SETTINGS:
        monkeypatch.delenv(name, raising=False)
    assert phases.main([str(LATCH)]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


# ALLOWANCE
def test_five_percent_is_allowed_and_just_past_it_is_not():
    assert comparison(1.0499, 1.0).share < 1.0
    assert comparison(1.0501, 1.0).share > 1.0
    assert comparison(0.9501, 1.0).share < 1.0
    assert comparison(0.9499, 1.0).share > 1.0


def test_two_picoseconds_are_allowed_on_a_short_entry():
    # 5 % of 30 ps is 1.5 ps, so the 2 ps floor sets the allowance
    assert comparison(0.0319, 0.030).share < 1.0
    assert comparison(0.0321, 0.030).share > 1.0
    assert comparison(0.0281, 0.030).share < 1.0
    assert comparison(0.0279, 0.030).share > 1.0


def test_error_keeps_its_sense():
    assert comparison(1.1, 1.0).percent == pytest.approx(10.0)
    assert comparison(0.9, 1.0).percent == pytest.approx(-10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_share_in_either_order(order):
    slow = comparison(1.07, 1.0, use="slow")
    fast = comparison(0.92, 1.0, use="fast")
    assert phases.worst([slow, fast][::order], "two_phase").use == "fast"


def test_worst_takes_only_its_group():
    inside = comparison(1.01, 1.0)
    outside = comparison(1.5, 1.0, groups=("parked",))
    assert phases.worst([inside, outside], "two_phase") is inside
    with pytest.raises(CharError, match="slow_fall"):
        phases.worst([inside, outside], "slow_fall")


def test_figures_give_each_group_its_share_and_signed_percent():
    found = phases.figures([comparison(1.03, 1.0, groups=("bound", "two_phase")), comparison(0.94, 1.0),
                            comparison(1.2, 1.0, groups=("parked",))])
    assert found["bound_share"] == pytest.approx(0.6)
    assert found["bound_pct"] == pytest.approx(3.0)
    assert found["two_phase_share"] == pytest.approx(1.2)
    assert found["two_phase_pct"] == pytest.approx(-6.0)
    assert found["parked_share"] == pytest.approx(4.0)
    assert found["parked_pct"] == pytest.approx(20.0)


# TABLES
def test_the_arc_tables_are_read_at_the_points():
    tables = phases.arc_tables(read.parse(LIBERTY), "lat", "PHI1", "Q")
    assert phases.points(tables) == [(2.5074, 0.001), (0.0186, 0.001), (0.3294, 0.0648)]
    assert phases.table_value(tables, "delay", True, 2.5074, 0.001) == 7.0
    assert phases.table_value(tables, "delay", False, 0.3294, 0.0648) == 15.0
    assert phases.table_value(tables, "slew", True, 0.0186, 0.3) == 23.0
    assert phases.table_value(tables, "slew", False, 2.5074, 0.0648) == 38.0


def test_a_missing_arc_fails():
    with pytest.raises(CharError, match="0 rising_edge arcs from PHI2"):
        phases.arc_tables(read.parse(LIBERTY), "lat", "PHI2", "Q")


def test_a_missing_table_fails():
    text = LIBERTY.replace('        fall_transition (delay_3x3) { values ("31, 32, 33", "34, 35, 36", "37, 38, 39"); }\n',
                           "")
    with pytest.raises(CharError, match="fall_transition"):
        phases.arc_tables(read.parse(text), "lat", "PHI1", "Q")


def test_a_garbled_table_fails():
    text = LIBERTY.replace('"1, 2, 3", "4, 5, 6", "7, 8, 9"', '"1, 2, 3", "4, 5", "7, 8, 9"')
    with pytest.raises(CharError, match="do not fit"):
        phases.arc_tables(read.parse(text), "lat", "PHI1", "Q")


def test_a_point_off_the_grid_fails():
    tables = phases.arc_tables(read.parse(LIBERTY), "lat", "PHI1", "Q")
    with pytest.raises(CharError, match="not an index point"):
        phases.table_value(tables, "delay", True, 1.263, 0.001)


def test_a_grid_without_a_middle_fails():
    text = LIBERTY.replace('index_1 ("0.0186, 0.3294, 2.5074")', 'index_1 ("0.0186, 2.5074")').replace(
        '"1, 2, 3", "4, 5, 6", "7, 8, 9"', '"1, 2, 3", "7, 8, 9"')
    tables = {"cell_rise": read.table(read.parse(text).one("cell", "lat").one("pin", "Q").one("timing")
                                      .one("cell_rise"), read.templates(read.parse(text)))}
    with pytest.raises(CharError, match="no middle point"):
        phases.points(tables)


# PHASES
def test_the_latch_opens_on_phi1_and_the_register_shows_on_phi2():
    assert phases.phases(logic.from_toml(LATCH, 1.0)) == ("PHI1", "PHI2")
    assert phases.phases(logic.from_toml(COUNTER, 1.0)) == ("PHI2", "PHI1")


def test_a_combinational_cell_has_no_phases():
    with pytest.raises(CharError, match="neither a latch nor a register"):
        phases.phases(logic.from_toml(ROOT / "cells" / "ru_culg_nand3_1.toml", 1.0))


def test_the_other_phase_is_fully_low_before_the_latch_opens():
    cell = logic.from_toml(LATCH, 1.0)
    for use in phases.USES:
        run, opened = phases.latch_run(cell, use, 2.5074, 0.001, 0, 0.0186, phases.fall_slew(use, 2.5074,
                                                                                              [0.0186, 2.5074]))
        enable = run.waves["PHI1"].points
        other = run.waves["PHI2"].points
        begins = opened - 2.5074 / 0.6 / 2
        assert any(abs(t - begins) < 1e-9 for t, _ in enable)
        if use.parked:
            assert all(v == 0.0 for _, v in other)
        else:
            low_from, level = other[-1]
            assert level == 0.0 and low_from + use.gap == pytest.approx(begins)


def test_the_master_clock_is_fully_low_before_the_slave_clock_rises():
    cell = logic.from_toml(COUNTER, 1.0)
    cell.storage = {"slave": ("x0.one", "x0.zero"), "master": ("x0.mone", "x0.mzero")}
    run, opened = phases.register_run(cell, (("CLR", 0), ("EN", 1)), 0, 0.3294, 0.0648, 0.0186, 0.0186, 0.2)
    master, slave = run.waves["PHI1"].points, run.waves["PHI2"].points
    assert master[-1] == (pytest.approx(opened - 0.3294 / 0.6 / 2 - 0.2), 0.0)
    assert slave[1] == (pytest.approx(opened - 0.3294 / 0.6 / 2), 0.0)
    assert run.initial == {"x0.one": 0, "x0.zero": 1}


# SECOND SIMULATION
@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("phases_second")
    return folder, schematic_in(folder, LATCH)


def test_the_latchs_delay_agrees_with_a_deck_of_its_own(schematic):
    """PHI1 to Q rising at the slowest slew and least load, with PHI2 falling at the fastest
    slew 0.2 ns before PHI1 begins to rise, from the bench and from a deck written here apart
    from rulix.char."""
    folder, path = schematic
    corner = next(c for c in char.corners(ROOT / "signoff" / "rulix.limits.toml") if c.name == "tt")
    cell = logic.from_toml(LATCH, 1.0)
    cell.ports = logic.subckt_ports(path, cell.name)
    use = phases.USES[0]
    assert (use.fall, use.gap, use.parked, use.groups) == ("fastest", 0.2, False, ("bound", "two_phase"))
    slew, load, fast = 2.5074, 0.001, 0.0186
    run, opened = phases.latch_run(cell, use, slew, load, 0, fast, fast)
    (result,), _ = deck.simulate(cell, corner, path, [run], folder / "bench", "bench")
    found = phases.measured(cell, corner, result, opened, slew, {"Q": 0, "Q_N": 1}, {"Q": 1, "Q_N": 0})
    delay, _ = found[("Q", True)]

    vdd = corner.vdd
    full, edge = slew / 0.6, fast / 0.6

    def pwl(*points):
        return " ".join(f"{t * 1e-9:.6e} {v * vdd:g}" for t, v in points)

    # The latch writes 0, closes, PHI2 holds it while D rises, PHI2 falls and PHI1 opens
    close, hold, moved = 0.2, 0.4, 0.8
    phi2_low = 1.2
    begins = phi2_low + 0.2
    middle = begins + full / 2
    models = spice_run.kit_folder() / "models"
    lines = [
        "* second simulation of the PHI1 arc",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        ".temp 25",
        f".include {path}",
        ".option klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 abstol=1e-12",
        "x0 d d_n phi1 phi2 q q_n vdd 0 ru_culg_lat_1",
        f"vdd vdd 0 {vdd:g}",
        f"vphi1 phi1 0 pwl({pwl((0, 1), (close, 1), (close + edge, 0), (begins, 0), (begins + full, 1))})",
        f"vphi2 phi2 0 pwl({pwl((0, 0), (hold, 0), (hold + edge, 1), (phi2_low - edge, 1), (phi2_low, 0))})",
        f"vd d 0 pwl({pwl((0, 0), (moved, 0), (moved + edge, 1))})",
        f"vd_n d_n 0 pwl({pwl((0, 1), (moved, 1), (moved + edge, 0))})",
        f"cq q 0 {load:g}p",
        f"cq_n q_n 0 {load:g}p",
        f".tran {edge / 10 * 1e-9:.4e} {(middle + full + 2) * 1e-9:.4e}",
        f".meas tran reach when v(q)={vdd / 2:g} rise=1",
        ".end",
    ]
    (folder / "hand").mkdir(exist_ok=True)
    spice_run.write_spiceinit(folder / "hand")
    (folder / "hand" / "hand.sp").write_text("\n".join(lines) + "\n")
    output = spice_run.run_ngspice(folder / "hand", "hand.sp")
    reach = float(re.search(r"^reach\s*=\s*(\S+)", output, re.MULTILINE).group(1)) * 1e9
    assert delay == pytest.approx(reach - middle, rel=0.01)
