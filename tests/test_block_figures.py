import json
import shutil

import pytest

from conftest import CASES, block_def
from rulix import block

METRICS = CASES / "block_figures"
COMPONENTS = [("counter_bit_0", "ru_cnt_bit_1"), ("counter_bit_1", "ru_cnt_bit_1"),
              ("enable_gate", "ru_culg_nand3_1"), ("sync_master", "sg13g2_dlhq_1"),
              ("FILLER_0_0", "sg13g2_fill_2")]
# The last lines of ORFS's global and detailed routing logs
LOGS = {
    "5_1_grt.log": "[INFO GRT-0018] Total wirelength: 3005 um\n"
                   "Elapsed time: 2:13.63[h:]min:sec. CPU time: user 509.79 sys 0.41 (381%). "
                   "Peak memory: 194992KB.\n",
    "5_2_route.log": "[INFO DRT-0198] Complete detail routing.\n"
                     "Elapsed time: 1:03:22.89[h:]min:sec. CPU time: user 657.79 sys 1.04 (324%). "
                     "Peak memory: 795348KB.\n",
}


def copy(tmp_path):
    """A run folder with the flow's metrics and logs, the block's DEF and the cells' LEF sizes."""
    folder = tmp_path / "logs"
    shutil.copytree(METRICS, folder)
    for name, text in LOGS.items():
        (folder / name).write_text(text)
    (folder / "block.def").write_text(block_def(COMPONENTS))
    return folder


def figures(folder, def_file=None, lefs=None):
    return block.figures(folder, def_file or folder / "block.def", lefs or [folder / "cells.lef"])


def test_figures_of_a_routed_block(tmp_path):
    found = figures(copy(tmp_path))
    assert found["die_area_um2"] == 1600.0 and found["core_area_um2"] == 400.0
    assert found["utilisation"] == pytest.approx(0.548856)
    assert found["drt_violations_by_iteration"] == [83, 37, 0] and found["drt_violations"] == 0
    assert found["instances"] == {"ours": {"ru_cnt_bit_1": 2, "ru_culg_nand3_1": 1},
                                  "kit": {"sg13g2_dlhq_1": 1}, "fill": {"sg13g2_fill_2": 1}}


def test_route_time_adds_global_and_detailed_routing(tmp_path):
    found = figures(copy(tmp_path))
    # 2 min 13.63 s and 1 h 3 min 22.89 s of wall time; user and system time of both
    assert found["route_wall_s"] == pytest.approx(133.63 + 3802.89, abs=0.1)
    assert found["route_cpu_s"] == pytest.approx(509.79 + 0.41 + 657.79 + 1.04, abs=0.1)


def test_violations_left_after_routing_are_reported(tmp_path):
    folder = copy(tmp_path)
    route = json.loads((folder / "5_2_route.json").read_text())
    route["detailedroute__route__drc_errors__iter:2"] = 1
    route["detailedroute__route__drc_errors"] = 1
    (folder / "5_2_route.json").write_text(json.dumps(route))
    found = figures(folder)
    assert found["drt_violations"] == 1
    assert "1 violations left after 3 iterations" in block.summary(found)[2]


@pytest.mark.parametrize("name, text, error", [
    ("6_report.json", '{"finish__design__die__area": 1.0}', "finish__design__core__area"),
    ("6_report.json", '{"finish__design__die__area": 1600.0, "finish__design__core__area": 400.0, '
                      '"finish__design__instance__utilization": "N/A"}', "not a number"),
    ("5_2_route.json", '{"detailedroute__route__drc_errors": 0}', "no violation count"),
    ("5_2_route.json", "{", "not JSON"),
    ("5_1_grt.log", "[INFO GRT-0018] Total wirelength: 3005 um\n", "no elapsed time"),
])
def test_a_broken_metric_or_log_fails(tmp_path, name, text, error):
    folder = copy(tmp_path)
    (folder / name).write_text(text)
    with pytest.raises(block.BlockError, match=error):
        figures(folder)


def test_a_missing_log_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "5_2_route.log").unlink()
    with pytest.raises(block.BlockError):
        figures(folder)


def test_a_master_of_neither_library_fails(tmp_path):
    folder = copy(tmp_path)
    path = tmp_path / "other.def"
    path.write_text((folder / "block.def").read_text().replace("sg13g2_dlhq_1", "nokit_dlhq_1"))
    with pytest.raises(block.BlockError, match="nokit_dlhq_1"):
        figures(folder, def_file=path)


# CROSS-CHECKS
# The die is 40 by 40 um in the DEF, and the four placed cells take
# 2 x 85.2768 + 19.9584 + 29.0304 = 219.5424 um2 of the 400 um2 core.
def report_with(tmp_path, **values):
    folder = copy(tmp_path)
    data = json.loads((folder / "6_report.json").read_text())
    data.update({f"finish__design__{key}": value for key, value in values.items()})
    (folder / "6_report.json").write_text(json.dumps(data))
    return folder


def test_a_die_area_just_past_the_tolerance_fails(tmp_path):
    folder = report_with(tmp_path, die__area=1600.0 * 1.0011)
    with pytest.raises(block.BlockError, match="die area"):
        figures(folder)


def test_a_die_area_within_the_tolerance_passes(tmp_path):
    folder = report_with(tmp_path, die__area=1600.0 * 1.0009)
    assert figures(folder)["die_area_um2"] == pytest.approx(1601.44)


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_a_utilisation_just_past_the_tolerance_either_way_fails(tmp_path, factor):
    folder = report_with(tmp_path, instance__utilization=0.548856 * factor)
    with pytest.raises(block.BlockError, match="utilisation"):
        figures(folder)


def test_a_placed_cell_without_a_lef_size_fails(tmp_path):
    folder = copy(tmp_path)
    lef = tmp_path / "cells.lef"
    lef.write_text((folder / "cells.lef").read_text().replace("MACRO sg13g2_dlhq_1", "MACRO sg13g2_dlhq_2"))
    with pytest.raises(block.BlockError, match="no LEF size for sg13g2_dlhq_1"):
        figures(folder, lefs=[lef])


def test_a_def_without_its_die_area_fails(tmp_path):
    folder = copy(tmp_path)
    path = tmp_path / "nodie.def"
    path.write_text((folder / "block.def").read_text().replace("DIEAREA ( 0 0 ) ( 40000 40000 ) ;\n", ""))
    with pytest.raises(block.BlockError, match="DIEAREA"):
        figures(folder, def_file=path)
