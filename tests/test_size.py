import os
import shutil
from pathlib import Path

import pytest

from rulix import netlist, size
from rulix.spice_run import BenchError, measurements

ROOT = Path(__file__).resolve().parents[1]
NAND3 = ROOT / "cells" / "ru_culg_nand3_1.toml"
XOR3 = ROOT / "cells" / "ru_culg_xor3_1.toml"
LATCH = ROOT / "cells" / "ru_culg_lat_1.toml"
TOMLS = (NAND3, XOR3, LATCH)
COLD = size.Point("mos_sf", 1.08, -40.0)
HOT = size.Point("mos_ss", 1.08, 125.0)
TARGET = 0.7
NS = 1e-9


def needs_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def ratio_text(cases: str, devices='["na", "nb", "nc"]') -> str:
    return NAND3.read_text().split("# RATIOED PULL-DOWNS")[0] + f"""
[[ratio]]
group = "series"
devices = {devices}
pair = ["q", "q_n"]
cases = [
{cases}
]
set_by = ""
"""


SERIES = '  { name = "series_all", falls = "q", start = { A = 0, B = 0, C = 0 }, edges = ["A B C"] },'


def write(tmp_path, text):
    path = tmp_path / "ru_culg_nand3_1.toml"
    path.write_text(text)
    return path


# THE CASES
def test_the_three_cells_read():
    cells = {path.name: size.load(path) for path in TOMLS}
    nand3 = cells["ru_culg_nand3_1.toml"]
    assert [group.name for group in nand3.groups] == ["series", "parallel"]
    series = nand3.group("series").cases[0]
    assert series.start == {"A": 0, "A_N": 1, "B": 0, "B_N": 1, "C": 0, "C_N": 1}
    assert series.edges == (("A", "B", "C", "A_N", "B_N", "C_N"),)
    assert len(cells["ru_culg_xor3_1.toml"].group("tree").cases) == 24


def test_latch_phases_are_no_dual_rail_pair():
    latch = size.load(LATCH)
    sample = latch.group("sample").cases[0]
    assert sample.start["PHI2"] == 1 and sample.start["D_N"] == 1
    assert sample.edges == (("PHI2",), ("PHI1",))
    # PHI2 falls first, so both phases are low for a while
    assert sample.level("PHI1", 1) == 0 and sample.level("PHI2", 1) == 0


def test_case_whose_node_does_not_fall_fails(tmp_path):
    path = write(tmp_path, ratio_text(SERIES.replace('falls = "q"', 'falls = "q_n"')))
    with pytest.raises(size.SizeError, match="does not fall"):
        size.load(path)


def test_case_that_names_a_complement_fails(tmp_path):
    path = write(tmp_path, ratio_text(SERIES.replace("C = 0 }", "C = 0, C_N = 1 }")))
    with pytest.raises(size.SizeError, match="not a true input"):
        size.load(path)


def test_case_without_an_input_fails(tmp_path):
    path = write(tmp_path, ratio_text(SERIES.replace(", C = 0 }", " }").replace("A B C", "A B")))
    with pytest.raises(size.SizeError, match="no level for C"):
        size.load(path)


def test_input_toggling_twice_fails(tmp_path):
    path = write(tmp_path, ratio_text(SERIES.replace('["A B C"]', '["A B C", "A"]')))
    with pytest.raises(size.SizeError, match="toggles twice"):
        size.load(path)


def test_group_of_unequal_widths_fails(tmp_path):
    width = next(device.width for device in netlist.load(NAND3).devices if device.name == "na")
    before = f'name = "na"\ntype = "nmos"\nd = "q"\ng = "A"\ns = "n1"\nw = {width:g}'
    text = ratio_text(SERIES)
    assert before in text
    text = text.replace(before, before.replace(f"w = {width:g}", f"w = {width + 0.05:g}"))
    with pytest.raises(size.SizeError, match="do not share one width"):
        size.load(write(tmp_path, text))


def test_group_with_a_load_fails(tmp_path):
    with pytest.raises(size.SizeError, match="not an NMOS pull-down"):
        size.load(write(tmp_path, ratio_text(SERIES, '["na", "nb", "nc", "pq"]')))


# JUDGING AND THE WIDTH SCAN
def test_a_time_at_the_target_meets_it_and_one_just_beyond_does_not():
    assert size.meets(TARGET * NS, TARGET)
    assert not size.meets(TARGET * NS * 1.001, TARGET)


def test_a_case_that_never_switches_fails():
    assert not size.meets(None, TARGET)
    values = {"supply_level": 1.08, "c_t": size.WINDOW, "c_e": 1.0, "c_h": 1.08, "d_t": 2e-10, "d_e": 0.2,
              "d_h": 1.08, "e_t": 2e-10, "e_e": 0.0, "e_h": 1.08, "f_t": 2e-10, "f_e": 0.0, "f_h": 0.9}
    assert size.switching_times(values, ["c", "d", "e", "f"], 1.08) == {"c": None, "d": None, "e": 2e-10, "f": None}


def test_no_switch_is_worst_in_both_orders():
    assert size.worst({COLD: {"a": 9e-10, "all": None}})[1:] == ("all", None)
    assert size.worst({COLD: {"all": None, "a": 9e-10}})[1:] == ("all", None)


def test_worst_point_in_both_orders():
    results = {COLD: {"all": 3e-10}, HOT: {"all": 2e-10}}
    assert size.worst(results) == (COLD, "all", 3e-10)
    assert size.worst(dict(reversed(results.items()))) == (COLD, "all", 3e-10)


def scan(simulate, points=(COLD, HOT)):
    return size.scan(simulate, points, 0.15, TARGET, jobs=1, log=lambda line: None)


def test_width_just_short_of_the_target_fails_and_the_one_at_it_passes():
    def simulate(width, point):
        return {"all": TARGET * NS * (1.001 if width < 0.5 else 1.0)}

    chosen, trials = scan(simulate)
    assert chosen.width == 0.5
    assert [trial.passed for trial in trials][-2:] == [False, True]


def test_the_worst_point_sets_the_width_in_both_orders():
    # COLD meets the target from 0.45 um, HOT from 0.3 um
    def simulate(width, point):
        first = 0.45 if point == COLD else 0.3
        return {"all": (0.5 if width >= first - 1e-9 else 2.0) * NS}

    for points in ((COLD, HOT), (HOT, COLD)):
        chosen, _ = scan(simulate, points)
        assert chosen.width == 0.45


def test_a_case_that_never_switches_never_passes():
    with pytest.raises(size.SizeError, match="no width up to"):
        scan(lambda width, point: {"all": None, "a": 1e-10})


def test_a_miss_stops_the_other_points():
    runs = []

    def simulate(point):
        runs.append(point)
        return {"all": None}

    results, passed = size.evaluate_points(simulate, (COLD, HOT), TARGET, jobs=1)
    assert not passed and runs == [COLD] and list(results) == [COLD]


def test_grid_starts_at_the_kit_minimum():
    assert size.grid(0.15)[:3] == [0.15, 0.2, 0.25]
    assert len(size.grid(0.15)) == size.WIDTH_STEPS


# MEASUREMENTS AND MODELS
NGSPICE = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
supply_level        =  1.080000e+00
culg_nand3_series_all_t=  2.65022e-10
culg_nand3_series_all_e=  7.813878e-08
culg_nand3_series_all_h=  1.079000e+00
"""
NAMES = ["culg_nand3_series_all"]


def read(output):
    return size.switching_times(measurements(output, size.measure_list(NAMES), -40.0), NAMES, 1.08)


def test_measurements_read():
    assert read(NGSPICE) == {"culg_nand3_series_all": 2.65022e-10}


def test_missing_measurement_fails():
    with pytest.raises(BenchError, match="missing"):
        read(NGSPICE.replace("culg_nand3_series_all_e", "culg_nand3_series_a_e"))


def test_garbled_measurement_fails():
    with pytest.raises(BenchError, match="unreadable"):
        read(NGSPICE.replace("2.65022e-10", "2.65.22e-10"))


def test_failed_crossing_counts_as_no_switch():
    output = NGSPICE.replace("culg_nand3_series_all_t=  2.65022e-10",
                             " .meas tran culg_nand3_series_all_t param='x' failed!")
    assert read(output) == {"culg_nand3_series_all": None}


def test_wrong_supply_fails():
    with pytest.raises(size.SizeError, match="not 1.08 V"):
        read(NGSPICE.replace("1.080000e+00", "1.030000e+00"))


def test_crossing_before_the_edge_fails():
    with pytest.raises(size.SizeError, match="before its edge"):
        read(NGSPICE.replace("2.65022e-10", "-1e-11"))


def test_missing_model_section_fails(tmp_path):
    lib = tmp_path / "cornerMOSlv.lib"
    lib.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_ss\n.ENDL mos_ss\n")
    size.check_sections(lib, [HOT])
    with pytest.raises(size.SizeError, match="no section mos_sf"):
        size.check_sections(lib, size.POINTS)


def test_the_kit_has_every_section():
    needs_kit()
    size.check_sections(size.kit_folder() / "models" / size.CORNER_LIB, size.POINTS)


# WRITING THE WIDTHS
def test_only_w_and_set_by_lines_change():
    text = NAND3.read_text()
    written = size.write_widths(text, {"na": 0.7, "nb": 0.7, "nc": 0.7}, {"series": "mos_sf, -40 C"}, "nand3")
    changed = [(old, new) for old, new in zip(text.split("\n"), written.split("\n")) if old != new]
    assert len(text.split("\n")) == len(written.split("\n"))
    assert [new for _, new in changed] == ["w = 0.7"] * 3 + ['set_by = "mos_sf, -40 C"']


def test_missing_set_by_line_fails():
    text = NAND3.read_text().replace("set_by =", "# set_by =")
    with pytest.raises(size.SizeError, match="set_by of series"):
        size.write_widths(text, {}, {"series": "x"}, "nand3")


# THE DECK
def test_committed_bench_deck_is_the_generated_one(monkeypatch):
    needs_kit()
    monkeypatch.chdir(ROOT)
    deck = size.bench_deck([size.load(path) for path in sorted(Path("cells").glob("*.toml"))])
    assert (ROOT / "benches" / "ratio" / "ratio.sp").read_text() == deck


def test_bench_deck_prints_one_figure_a_cell_and_leaves_corners_to_signoff():
    needs_kit()
    deck = size.bench_deck([size.load(path) for path in TOMLS])
    assert deck.startswith("* Generated by rulix.size")
    for tag in ("culg_nand3", "culg_xor3", "culg_lat"):
        assert f"\n.meas tran {tag}_ns param='max(" in deck
    assert ".temp" not in deck and ".lib" not in deck and ".include" not in deck
    assert "sg13g2_buf_1" in deck
    assert f"? {size.NO_SWITCH_NS} :" in deck


def test_a_stack_that_never_switches_fails_in_ngspice(tmp_path):
    needs_kit()
    rcell = size.load(NAND3)
    group = rcell.group("series")
    widths = {device.name: device.width for device in rcell.cell.devices}
    runner = size.Runner(tmp_path, jobs=1)
    narrow = runner.simulate(rcell, [group], widths | dict.fromkeys(group.devices, 0.15), COLD, tmp_path / "narrow")
    assert narrow["culg_nand3_series_all"] is None
    figure = [line for line in (tmp_path / "narrow" / "ngspice.log").read_text().splitlines()
              if line.startswith("culg_nand3_ns")]
    assert float(figure[0].split("=")[1]) == size.NO_SWITCH_NS
    chosen = runner.simulate(rcell, [group], widths, COLD, tmp_path / "chosen")
    assert all(size.meets(time, size.TARGET_NS) for time in chosen.values())


class CountingRunner:
    jobs = 1
    out = Path("unused")

    def __init__(self):
        self.calls = []

    def simulate(self, rcell, groups, widths, point, folder):
        self.calls.append((tuple(group.name for group in groups), tuple(sorted(widths.items())), point))
        series = widths["na"]
        return {f"{rcell.tag}_{case.name}": (0.5 if series >= 0.3 else 2.0) * NS
                for group in groups for case in group.cases}


def test_a_later_round_runs_no_trial_twice():
    runner = CountingRunner()
    sized = size.size_cell(size.load(NAND3), runner, (COLD, HOT), 0.15, TARGET, log=lambda text: None)
    assert sized["series"][0] == 0.3 and sized["parallel"][0] == 0.15
    assert len(runner.calls) == len(set(runner.calls))


# COMPOSITES
COUNTER_BIT = ROOT / "cells" / "ru_cnt_bit_1.toml"


def composite_copy(tmp_path, old: str, new: str):
    shutil.copytree(ROOT / "cells" / "parts", tmp_path / "parts")
    shutil.copy(LATCH, tmp_path / LATCH.name)
    text = COUNTER_BIT.read_text()
    assert old in text
    path = tmp_path / COUNTER_BIT.name
    path.write_text(text.replace(old, new, 1))
    return path


def test_counter_bit_cases_probe_the_parts_and_force_the_latches():
    rcell = size.load(COUNTER_BIT)
    assert [group.name for group in rcell.groups] == ["sum", "carry"]
    group = rcell.group("sum")
    lines, _ = size.case_lines(rcell, group, group.cases[0], 30e-9, 29e-9)
    text = "\n".join(lines)
    assert "ccnt_bit_sum_en_000_sum_s xcnt_bit_sum_en_000.s 0 5f" in text
    assert (".ic v(xcnt_bit_sum_en_000.s_n)={vdd} v(xcnt_bit_sum_en_000.s)=0 "
            "v(xcnt_bit_sum_en_000.xslave.f_n)={vdd} v(xcnt_bit_sum_en_000.xslave.f)=0") in text
    assert ".nodeset" not in text


def test_a_composite_case_on_no_node_of_the_part_fails(tmp_path):
    path = composite_copy(tmp_path, 'pair = ["sum.S", "sum.S_N"]', 'pair = ["sum.S", "sum.c_n"]')
    with pytest.raises(size.SizeError, match="sum.c_n is no node of a part"):
        size.load(path)


def test_a_composite_state_on_an_unknown_part_fails(tmp_path):
    path = composite_copy(tmp_path, '"slave.f_n" = 1', '"spare.f_n" = 1')
    with pytest.raises(size.SizeError, match="spare.f_n is no node of a part"):
        size.load(path)


def test_a_composite_state_that_is_no_level_fails(tmp_path):
    path = composite_copy(tmp_path, '"slave.f_n" = 1', '"slave.f_n" = 2')
    with pytest.raises(size.SizeError, match="is not 0 or 1"):
        size.load(path)


def test_a_composite_group_with_devices_fails(tmp_path):
    path = composite_copy(tmp_path, 'group = "carry"', 'group = "carry"\ndevices = ["nen"]')
    with pytest.raises(size.SizeError, match="names no devices"):
        size.load(path)


def test_a_state_on_a_plain_cell_fails(tmp_path):
    text = LATCH.read_text().replace('edges = ["D"] },', 'edges = ["D"], state = { f = 1 } },', 1)
    path = tmp_path / LATCH.name
    path.write_text(text)
    with pytest.raises(size.SizeError, match="only a composite's case sets inner nodes"):
        size.load(path)


def test_a_composite_is_not_sized_here(tmp_path):
    assert size.main(["size", str(COUNTER_BIT), "--out", str(tmp_path)]) == 2
