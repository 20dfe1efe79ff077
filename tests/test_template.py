import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rulix import template

ROOT = Path(__file__).resolve().parents[1]
KIT = template.kit_paths()
SMALL = ("sg13g2_a21o_1", "sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_xor2_1")

EXPECTED = {
    "generator": "rulix.template",
    "kit": "ihp-sg13g2",
    "height": 3.78,
    "site": {"name": "CoreSite", "width": 0.48},
    "layers": {
        "Activ": [1, 0], "GatPoly": [5, 0], "Cont": [6, 0], "Metal1": [8, 0], "Metal1.pin": [8, 2],
        "Metal1.text": [8, 25], "Via1": [19, 0], "Metal2": [10, 0], "Metal2.pin": [10, 2],
        "Metal2.text": [10, 25], "Via2": [29, 0], "Metal3": [30, 0], "NWell": [31, 0], "pSD": [14, 0],
        "prBoundary": [189, 4],
    },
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
    "psd": {"pmos": [1.76, 3.6], "side_overhang": 0.07},
}


def run(tmp_path, capsys, **paths):
    arguments = ["--out", str(tmp_path / "template.json")]
    for key, path in paths.items():
        arguments += [f"--{key}", str(path)]
    code = template.main(arguments)
    error = capsys.readouterr().err
    return code, error


def stopped(tmp_path, capsys, **paths):
    code, error = run(tmp_path, capsys, **paths)
    assert code != 0
    assert len(error.strip().splitlines()) == 1
    assert not (tmp_path / "template.json").exists()
    return error


def small_gds(tmp_path, edit):
    layout = db.Layout()
    layout.read(str(KIT["gds"]))
    edit(layout, template.read_layers(KIT["lyp"]))

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    for name in SMALL:
        options.add_cell(layout.cell(name).cell_index())
    path = tmp_path / "small.gds"
    layout.write(str(path), options)
    return path


def edit_layer(layout, layers, cell_name, key, change):
    cell = layout.cell(cell_name)
    shapes = cell.shapes(layout.find_layer(*layers[key]))
    width = db.Region(cell.shapes(layout.find_layer(*layers["prBoundary"]))).bbox().width()
    region = change(db.Region(shapes).merged(), width)
    shapes.clear()
    shapes.insert(region)


# KIT

def test_kit_gives_the_interface_values(tmp_path):
    out = tmp_path / "build" / "template.json"
    result = subprocess.run(
        [sys.executable, "-m", "rulix.template", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.splitlines()[0].startswith('{"generator": "rulix.template"')
    data = json.loads(text)
    assert list(data)[0] == "generator"
    assert data["height"] == 3.78
    assert data["site"]["width"] == 0.48
    assert data == EXPECTED


# MISSING OR GARBLED KIT FILES

@pytest.mark.parametrize("key", ["gds", "lef", "lyp"])
def test_missing_file_stops(tmp_path, capsys, key):
    missing = tmp_path / f"missing.{key}"
    assert str(missing) in stopped(tmp_path, capsys, **{key: missing})


def test_garbled_gds_stops(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(KIT["gds"].read_bytes()[:3000])
    assert str(garbled) in stopped(tmp_path, capsys, gds=garbled)


def test_lef_without_coresite_stops(tmp_path, capsys):
    text = KIT["lef"].read_text()
    lef = tmp_path / "no_site.lef"
    lef.write_text(re.sub(r"^SITE\s+CoreSite.*?^END\s+CoreSite\s*$", "", text, flags=re.M | re.S))
    assert "SITE CoreSite ;" in lef.read_text()
    error = stopped(tmp_path, capsys, lef=lef)
    assert str(lef) in error and "CoreSite" in error


def test_lyp_without_a_layer_stops(tmp_path, capsys):
    text = KIT["lyp"].read_text()
    lyp = tmp_path / "no_metal2_text.lyp"
    lyp.write_text(re.sub(r"<properties>(?:(?!</properties>).)*<name>Metal2\.text</name>.*?</properties>", "",
                          text, count=1, flags=re.S))
    error = stopped(tmp_path, capsys, lyp=lyp)
    assert str(lyp) in error and "Metal2.text" in error


def test_garbled_lyp_stops(tmp_path, capsys):
    lyp = tmp_path / "garbled.lyp"
    lyp.write_text(KIT["lyp"].read_text()[:2000])
    assert str(lyp) in stopped(tmp_path, capsys, lyp=lyp)


# SIDE EDGES

def move_nwell_bottom(delta, columns):
    def change(region, width):
        bottom = region.bbox().bottom
        left, right = columns(region.bbox(), width)
        if delta > 0:
            return region - db.Region(db.Box(left, bottom, right, bottom + delta))
        return region + db.Region(db.Box(left, bottom + delta, right, bottom))
    return change


def whole(box, width):
    return box.left, box.right


def right_side(box, width):
    return width - 100, box.right


def inside(box, width):
    return 400, width - 400


@pytest.mark.parametrize("cell, delta, columns, shown", [
    ("sg13g2_a21o_1", 1, whole, "1.751 to 4.170 um at its left side"),
    ("sg13g2_xor2_1", -1, whole, "1.749 to 4.170 um at its left side"),
    ("sg13g2_inv_1", 50, right_side, "1.800 to 4.170 um at its right side"),
])
def test_nwell_side_edge_that_differs_stops(tmp_path, capsys, cell, delta, columns, shown):
    gds = small_gds(tmp_path, lambda layout, layers: edit_layer(
        layout, layers, cell, "NWell", move_nwell_bottom(delta, columns)))
    error = stopped(tmp_path, capsys, gds=gds)
    assert f"{cell} has the NWell at {shown}" in error
    assert "where the other cells have 1.750 to 4.170 um" in error


def test_nwell_edge_inside_a_cell_is_not_read(tmp_path, capsys):
    gds = small_gds(tmp_path, lambda layout, layers: edit_layer(
        layout, layers, "sg13g2_inv_1", "NWell", move_nwell_bottom(-10, inside)))
    code, error = run(tmp_path, capsys, gds=gds)
    assert code == 0, error
    assert json.loads((tmp_path / "template.json").read_text())["nwell"]["bottom"] == 1.75


@pytest.mark.parametrize("cell", [SMALL[0], SMALL[-1]])
def test_overhang_is_the_one_most_cells_draw(tmp_path, capsys, cell):
    def widen(region, width):
        return region + db.Region(region.bbox().enlarged(60, 0))

    gds = small_gds(tmp_path, lambda layout, layers: edit_layer(layout, layers, cell, "NWell", widen))
    code, error = run(tmp_path, capsys, gds=gds)
    assert code == 0, error
    assert json.loads((tmp_path / "template.json").read_text())["nwell"]["side_overhang"] == 0.24


def first_contact(row):
    return [min(row, key=lambda polygon: polygon.bbox().left)]


def every_contact(row):
    return row


@pytest.mark.parametrize("cell, choose, shown", [
    (SMALL[0], first_contact, "a tap contact pitch at 0.470 um on the VSS rail"),
    (SMALL[-1], every_contact, "a tap contact offset at 0.250 um on the VSS rail"),
])
def test_tap_contact_off_the_grid_stops(tmp_path, capsys, cell, choose, shown):
    def shift(region, width):
        row = [polygon for polygon in region.each() if polygon.bbox().center().y == 0]
        moved = db.Region(choose(row))
        return (region - moved) + moved.moved(10, 0)

    gds = small_gds(tmp_path, lambda layout, layers: edit_layer(layout, layers, cell, "Cont", shift))
    error = stopped(tmp_path, capsys, gds=gds)
    assert f"{cell} has {shown}" in error
