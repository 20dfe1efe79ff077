import json
import shutil

import pytest

from conftest import CASES
from rulix import block

LOGS = CASES / "block_figures"
DEF = CASES / "uses_block.def"
LEFS = [LOGS / "cells.lef"]


def copy(tmp_path):
    folder = tmp_path / "logs"
    shutil.copytree(LOGS, folder)
    return folder


def test_figures_of_a_routed_block():
    found = block.figures(LOGS, DEF, LEFS)
    assert found["die_area_um2"] == 1600.0 and found["core_area_um2"] == 400.0
    assert found["utilisation"] == pytest.approx(0.548856)
    assert found["drt_violations_by_iteration"] == [83, 37, 0] and found["drt_violations"] == 0
    assert found["instances"] == {"ours": {"ru_cnt_bit_1": 2, "ru_culg_nand3_1": 1},
                                  "kit": {"sg13g2_dlhq_1": 1}, "fill": {"sg13g2_fill_2": 1}}


def test_route_time_adds_global_and_detailed_routing():
    found = block.figures(LOGS, DEF, LEFS)
    # 2 min 13.63 s and 1 h 3 min 22.89 s of wall time; user and system time of both
    assert found["route_wall_s"] == pytest.approx(133.63 + 3802.89, abs=0.1)
    assert found["route_cpu_s"] == pytest.approx(509.79 + 0.41 + 657.79 + 1.04, abs=0.1)


def test_violations_left_after_routing_are_reported(tmp_path):
    folder = copy(tmp_path)
    route = json.loads((folder / "5_2_route.json").read_text())
    route["detailedroute__route__drc_errors__iter:2"] = 1
    route["detailedroute__route__drc_errors"] = 1
    (folder / "5_2_route.json").write_text(json.dumps(route))
    found = block.figures(folder, DEF, LEFS)
    assert found["drt_violations"] == 1
    assert "1 violations left after 3 iterations" in block.summary(found)[2]


def test_a_missing_metric_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "6_report.json").write_text('{"finish__design__die__area": 1.0}')
    with pytest.raises(block.BlockError, match="finish__design__core__area"):
        block.figures(folder, DEF, LEFS)


def test_a_metric_that_is_not_a_number_fails(tmp_path):
    folder = copy(tmp_path)
    text = (folder / "6_report.json").read_text().replace("0.548856", '"N/A"')
    (folder / "6_report.json").write_text(text)
    with pytest.raises(block.BlockError, match="not a number"):
        block.figures(folder, DEF, LEFS)


def test_a_route_with_no_iteration_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(block.BlockError, match="no violation count"):
        block.figures(folder, DEF, LEFS)


def test_a_log_without_its_elapsed_time_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "5_1_grt.log").write_text("[INFO GRT-0018] Total wirelength: 3005 um\n")
    with pytest.raises(block.BlockError, match="no elapsed time"):
        block.figures(folder, DEF, LEFS)


def test_a_missing_log_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "5_2_route.log").unlink()
    with pytest.raises(block.BlockError):
        block.figures(folder, DEF, LEFS)


def test_a_master_of_neither_library_fails(tmp_path):
    path = tmp_path / "other.def"
    path.write_text(DEF.read_text().replace("sg13g2_dlhq_1", "nokit_dlhq_1"))
    with pytest.raises(block.BlockError, match="nokit_dlhq_1"):
        block.figures(LOGS, path, LEFS)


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
        block.figures(folder, DEF, LEFS)


def test_a_die_area_within_the_tolerance_passes(tmp_path):
    folder = report_with(tmp_path, die__area=1600.0 * 1.0009)
    assert block.figures(folder, DEF, LEFS)["die_area_um2"] == pytest.approx(1601.44)


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_a_utilisation_just_past_the_tolerance_either_way_fails(tmp_path, factor):
    folder = report_with(tmp_path, instance__utilization=0.548856 * factor)
    with pytest.raises(block.BlockError, match="utilisation"):
        block.figures(folder, DEF, LEFS)


def test_a_placed_cell_without_a_lef_size_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(LEFS[0].read_text().replace("MACRO sg13g2_dlhq_1", "MACRO sg13g2_dlhq_2"))
    with pytest.raises(block.BlockError, match="no LEF size for sg13g2_dlhq_1"):
        block.figures(LOGS, DEF, [lef])


def test_a_def_without_its_die_area_fails(tmp_path):
    path = tmp_path / "nodie.def"
    path.write_text(DEF.read_text().replace("DIEAREA ( 0 0 ) ( 40000 40000 ) ;\n", ""))
    with pytest.raises(block.BlockError, match="DIEAREA"):
        block.figures(LOGS, path, LEFS)
