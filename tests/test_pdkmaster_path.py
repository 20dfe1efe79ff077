import copy
import dataclasses
import time
from pathlib import Path

import klayout.db
import pytest

from rulix.netlist import load
from rulix.pdkmaster_path import PathStopped, build

ROOT = Path(__file__).resolve().parents[1]
NAND3 = ROOT / "cells" / "ru_culg_nand3_1.toml"
TWO_WIDTHS = ROOT / "tests" / "cases" / "pdkmaster_nand3_two_widths.toml"
TIME_LIMIT = 20.0

TEMPLATE = {
    "generator": "rulix.template",
    "kit": "ihp-sg13g2",
    "height": 3.78,
    "site": {"name": "CoreSite", "width": 0.48},
    "rail": {"width": 0.44},
    "tap": {
        "vss": {"activ": [-0.15, 0.15], "psd": [-0.18, 0.18]},
        "vdd": {"activ": [3.63, 3.93]},
        "side_inset": 0.0,
        "psd_side_overhang": 0.07,
        "contact_pitch": 0.48,
        "contact_offset": 0.24,
    },
    "nwell": {"bottom": 1.75, "top": 4.17, "side_overhang": 0.24},
    "psd": {"pmos": [1.76, 3.60], "side_overhang": 0.07},
}

RULES = {
    "generator": "rulix.rules",
    "values": {
        "Act.a": 0.15, "Act.b": 0.21, "Gat.a": 0.13, "Gat.b": 0.18,
        "Cnt.a": 0.16, "Cnt.b": 0.18, "M1.a": 0.16, "M1.b": 0.18,
    },
}


def stopped(cell, template=TEMPLATE, rules=RULES) -> str:
    with pytest.raises(PathStopped) as error:
        build(cell, template, rules)
    return str(error.value)


def test_nand3_builds_or_stops_with_a_message_in_time():
    cell = load(NAND3)
    start = time.monotonic()
    try:
        layout = build(cell, TEMPLATE, RULES)
    except PathStopped as error:
        assert str(error).strip()
    else:
        assert isinstance(layout, klayout.db.Layout)
        assert layout.top_cell().name == cell.name
    assert time.monotonic() - start < TIME_LIMIT


def test_template_without_height_stops_naming_the_key():
    template = copy.deepcopy(TEMPLATE)
    del template["height"]
    assert "'height'" in stopped(load(NAND3), template=template)


def test_template_with_a_text_height_stops():
    template = copy.deepcopy(TEMPLATE)
    template["height"] = "3.78"
    assert "'height'" in stopped(load(NAND3), template=template)


def test_rules_without_metal1_space_stop_naming_the_rule():
    rules = copy.deepcopy(RULES)
    del rules["values"]["M1.b"]
    assert "'M1.b'" in stopped(load(NAND3), rules=rules)


def test_cell_without_a_plan_stops():
    cell = dataclasses.replace(load(NAND3), name="ru_other_1")
    assert "no active-column plan" in stopped(cell)


def test_device_moved_off_its_column_stops_naming_it():
    cell = load(NAND3)
    devices = tuple(
        dataclasses.replace(d, source="VSS") if d.name == "nb" else d for d in cell.devices
    )
    assert "nb" in stopped(dataclasses.replace(cell, devices=devices))


def test_stricter_poly_space_than_the_technology_stops():
    rules = copy.deepcopy(RULES)
    rules["values"]["Gat.b"] = 0.25
    assert "Gat.b" in stopped(load(TWO_WIDTHS), rules=rules)


def widened(cell, names, width):
    devices = tuple(
        dataclasses.replace(d, width=width) if d.name in names else d for d in cell.devices
    )
    return dataclasses.replace(cell, devices=devices)


def test_pmos_wider_than_the_row_stops_naming_it():
    message = stopped(widened(load(TWO_WIDTHS), ("py", "py_n"), 2.0))
    assert "needs 2 um" in message and ("py " in message or "py_n " in message)


def test_third_pmos_width_stops():
    assert "0.15, 1.12, 2 um" in stopped(widened(load(TWO_WIDTHS), ("py",), 2.0))
