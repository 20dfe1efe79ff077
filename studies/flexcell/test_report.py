import json

import pytest

import report

RUN = "date: Mon Jan  5 09:00:00 UTC 2026\ncores: 4\nbuild: 5.0 s\ndrc: 12.0 s\n"


def cell(stock, built=True, error=None):
    name = f"{stock}_h378"
    return {
        "name": name, "stock": stock, "height": 3.78, "built": built,
        "gds": f"build/flexcell/{name}.gds" if built else None,
        "sha256": f"hash of {name}" if built else None,
        "error": error,
    }


def manifest(*cells):
    canvas = {
        "height": 3.78, "grid": 0.48, "vss_rail": 0.22, "vdd_rail": 0.22, "nwell_bottom": 1.75,
        "nmos": "sg13g2_lv_nmos", "pmos": "sg13g2_lv_pmos", "nmos_min_w": 0.78, "pmos_min_w": 0.78,
        "source": "the kit", "chosen": "two cells",
    }
    return {"packages": {"c4m-flexcell": "0.4.7"}, "canvases": [canvas], "cells": list(cells)}


def violation(name, rule, count, message):
    return {"name": f"{name}/{rule}", "status": "fail", "text": f"KLayout: {count} of '{message}' at (0.1, 0.2)"}


def signoff(*items, inputs):
    return {
        "verdict": "FAIL", "not_run": ["lvs"], "inputs": inputs,
        "checks": {"drc": {"status": "fail", "items": list(items), "notes": ["antenna rules are not run"]}},
    }


INV = [violation("inv_x1_h378", "M1.b", 3, "Min. Metal1 space"), violation("inv_x1_h378", "Cnt.f", 2, "Cont to GatPoly")]
NAND = [violation("nand2_x1_h378", "M1.b", 7, "Min. Metal1 space")]
INPUTS = {"build/flexcell/inv_x1_h378.gds": "hash of inv_x1_h378", "build/flexcell/nand2_x1_h378.gds": "hash of nand2_x1_h378"}


def run_report(tmp_path, built, judged, name="report.md"):
    paths = {"manifest": tmp_path / "cells.json", "signoff": tmp_path / "report.json", "run": tmp_path / "run.txt"}
    if built is not None:
        paths["manifest"].write_text(json.dumps(built))
    if judged is not None:
        paths["signoff"].write_text(json.dumps(judged))
    paths["run"].write_text(RUN)
    out = tmp_path / name
    arguments = [f"--{key}={path}" for key, path in paths.items()] + [f"--out={out}"]
    return report.main(arguments), out


def test_unequal_cells_give_one_table_in_either_order(tmp_path):
    first, one = run_report(
        tmp_path, manifest(cell("inv_x1"), cell("nand2_x1")), signoff(*INV, *NAND, inputs=INPUTS), "one.md",
    )
    second, other = run_report(
        tmp_path, manifest(cell("nand2_x1"), cell("inv_x1")), signoff(*NAND, *reversed(INV), inputs=INPUTS), "other.md",
    )

    assert first == second == 0
    assert one.read_text() == other.read_text()
    text = one.read_text()
    assert "| inv_x1 | 3.78 | yes | 5 | M1.b 3, Cnt.f 2 |" in text
    assert "| nand2_x1 | 3.78 | yes | 7 | M1.b 7 |" in text


def test_missing_report_fails(tmp_path):
    status, out = run_report(tmp_path, manifest(cell("inv_x1")), None)

    assert status != 0
    assert not out.exists()
    with pytest.raises(report.ReportError, match="no such file"):
        report.read_json(tmp_path / "report.json", "signoff's report")


def test_report_without_drc_fails(tmp_path):
    judged = signoff(*INV, inputs=INPUTS)
    judged["checks"] = {"lvs": {"status": "fail", "items": []}}
    status, out = run_report(tmp_path, manifest(cell("inv_x1")), judged)

    assert status != 0
    assert not out.exists()
    with pytest.raises(report.ReportError, match="no drc check"):
        report.rows(manifest(cell("inv_x1")), judged)


def test_unread_item_fails():
    judged = signoff({"name": "inv_x1_h378/M1.b", "status": "fail", "text": "something else"}, inputs=INPUTS)

    with pytest.raises(report.ReportError, match="not read"):
        report.rows(manifest(cell("inv_x1")), judged)


def test_cell_not_built_keeps_its_message():
    missing = {"name": "tie_diff_h378", "status": "error", "text": "there is no file build/flexcell/tie_diff_h378.gds"}
    built = manifest(cell("inv_x1"), cell("tie_diff", built=False, error="NotEnoughRoom: maximum Tie with w == 1"))

    table = report.cell_table(report.rows(built, signoff(*INV, missing, inputs=INPUTS)))

    assert "| tie_diff | 3.78 | no | not run | NotEnoughRoom: maximum Tie with w == 1 |" in table


def test_stale_layout_fails():
    stale = {"build/flexcell/inv_x1_h378.gds": "hash of an older build"}

    with pytest.raises(report.ReportError, match="did not check"):
        report.rows(manifest(cell("inv_x1")), signoff(*INV, inputs=stale))
