import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, GRID, RULES, TEMPLATE, build
from rulix import composite, landing, lef
from rulix.layout import write_gds
from rulix.netlist import NetlistError, load, spice
from rulix.tech import Rules, Template

BUFFER = CASES / "composite" / "ru_case_buf.toml"
INVERTER = CASES / "composite" / "parts" / "ru_case_inv.toml"


@pytest.fixture(scope="module")
def inverter():
    layout, path, _ = build(INVERTER)
    return layout


def build_buffer(layouts, folder=None):
    return composite.build(load(BUFFER), layouts, Template.parse(TEMPLATE), Rules(RULES), GRID, folder)


def write_composite(tmp_path, text):
    (tmp_path / "parts").mkdir(exist_ok=True)
    shutil.copy(INVERTER, tmp_path / "parts" / INVERTER.name)
    path = tmp_path / "ru_case_pair.toml"
    path.write_text(text)
    return path


PAIR = '''name = "ru_case_pair"
ports = ["A", "Y", "VDD", "VSS"]
inputs = ["A"]
outputs = ["Y"]

[[part]]
name = "first"
cell = "ru_case_inv"
nets = {{ A = "A", Y = "{first}" }}

[[part]]
name = "second"
cell = "ru_case_inv"
nets = {{ A = "{second}", Y = "Y" }}
'''


# LOADING
def test_schematic_instances_each_part_subcircuit_once():
    text = spice(load(BUFFER), "x")
    assert text.count(".subckt ru_case_inv ") == 1
    assert "Xfirst A mid VDD VSS ru_case_inv" in text
    assert "Xsecond mid Y VDD VSS ru_case_inv" in text
    assert text.index(".subckt ru_case_inv") < text.index(".subckt ru_case_buf")


def test_a_net_that_reaches_one_part_stops_the_load(tmp_path):
    path = write_composite(tmp_path, PAIR.format(first="mid", second="other"))
    with pytest.raises(NetlistError, match="net mid reaches only first.Y"):
        load(path)


def test_an_unconnected_part_port_stops_the_load(tmp_path):
    text = PAIR.format(first="mid", second="mid").replace('nets = { A = "mid", Y = "Y" }', 'nets = { A = "mid" }')
    path = write_composite(tmp_path, text)
    with pytest.raises(NetlistError, match="part second leaves Y unconnected"):
        load(path)


def test_a_port_pin_is_every_part_pin_on_its_net(tmp_path):
    assert load(BUFFER).pins == {"A": ("first.A",), "Y": ("second.Y",)}
    parallel = PAIR.format(first="Y", second="A").replace('nets = { A = "A", Y = "Y" }', 'nets = { A = "A", Y = "Y" }')
    cell = load(write_composite(tmp_path, parallel))
    assert cell.pins == {"A": ("first.A", "second.A"), "Y": ("first.Y", "second.Y")}


def test_a_missing_part_stops_the_load(tmp_path):
    path = tmp_path / "ru_case_pair.toml"
    path.write_text(PAIR.format(first="mid", second="mid"))
    with pytest.raises(NetlistError, match="no part ru_case_inv"):
        load(path)


# LAYOUT
@pytest.fixture(scope="module")
def buffer(inverter, tmp_path_factory):
    folder = tmp_path_factory.mktemp("joins")
    layout, joins, upper = build_buffer({"ru_case_inv": inverter}, folder)
    return layout, joins, upper, folder


def test_buffer_is_two_parts_wide_and_its_join_is_routed(buffer):
    layout, joins, upper, _ = buffer
    assert list(joins) == ["mid"]
    assert joins["mid"]["ends"] == ["first.Y", "second.A"]
    assert set(joins["mid"]["layers"]) <= {"Metal2", "Metal3"}
    top = layout.top_cell()
    assert top.name == "ru_case_buf"
    width = top.dbbox_per_layer(layout.layer(*Template.parse(TEMPLATE).layers["prBoundary"])).width()
    assert width == pytest.approx(2 * 1.44)
    assert upper == {}


def test_the_join_keeps_clear_of_the_rails(buffer):
    layout, _, _, folder = buffer
    rail = Template.parse(TEMPLATE).rail // 2
    script = (folder / "joins.tcl").read_text()
    assert f"odb::dbObstruction_create $block $layer 0 0 2880 {rail}" in script
    for name in ("Metal2", "Metal3"):
        index = layout.find_layer(*Template.parse(TEMPLATE).layers[name])
        joins = db.Region(layout.top_cell().shapes(index))
        assert joins.is_empty() or (joins.bbox().bottom >= rail and joins.bbox().top <= 3780 - rail)


def test_composite_pins_keep_two_landings(buffer, tmp_path):
    layout, _, upper, _ = buffer
    path = tmp_path / "ru_case_buf.lef"
    path.write_text(lef.text(layout, load(BUFFER), Template.parse(TEMPLATE), "x", upper))
    found = landing.check([path], Rules(RULES), GRID)
    assert {result.pin for result in found} == {"A", "Y"}
    assert all(result.count >= 2 for result in found)


def plated(inverter, name, box):
    changed = db.Layout()
    changed.assign(inverter)
    top = changed.cell("ru_case_inv")
    top.name = name
    top.shapes(changed.layer(*Template.parse(TEMPLATE).layers["Metal2"])).insert(db.Box(*box))
    return changed


def test_a_join_blocked_by_a_part_wire_stops_with_its_name(inverter, tmp_path):
    # A Metal2 plate over the first part's Y pin, between the rails, leaves that pin no way up,
    # while its A pin keeps its landings
    (tmp_path / "parts").mkdir()
    shutil.copy(INVERTER, tmp_path / "parts" / INVERTER.name)
    (tmp_path / "parts" / "ru_case_inv_plated.toml").write_text(
        INVERTER.read_text().replace('name = "ru_case_inv"', 'name = "ru_case_inv_plated"'))
    path = tmp_path / "ru_case_buf.toml"
    path.write_text(BUFFER.read_text().replace('name = "first"\ncell = "ru_case_inv"',
                                               'name = "first"\ncell = "ru_case_inv_plated"'))
    assert "ru_case_inv_plated" in path.read_text()
    layouts = {"ru_case_inv": inverter,
               "ru_case_inv_plated": plated(inverter, "ru_case_inv_plated", (250, 220, 600, 3560))}
    with pytest.raises(composite.JoinFailed, match="mid") as caught:
        composite.build(load(path), layouts, Template.parse(TEMPLATE), Rules(RULES), GRID, tmp_path / "joins")
    assert caught.value.nets == ("mid",)


def test_a_part_without_its_layout_stops_the_build():
    with pytest.raises(composite.LayoutError, match="no layout of part first"):
        build_buffer({})


def test_the_join_netlist_has_no_ports():
    text = composite.verilog(load(BUFFER))
    assert text.startswith("module ru_case_buf ();")
    assert "ru_case_inv first (.A(A), .Y(mid));" in text
    assert "ru_case_inv second (.A(mid), .Y(Y));" in text


def test_routed_segments_read_each_net():
    text = """NETS 2 ;
    - mid ( second A ) ( first Y ) + USE SIGNAL
      + ROUTED Metal2 ( 480 1680 ) ( * 2100 )
      NEW Metal3 ( 480 2100 ) ( 2400 * )
      NEW Metal1 ( 480 1680 ) Via1_YY ;
    - A ( first A ) + USE SIGNAL ;
END NETS
"""
    found = composite.routed_segments(text)
    assert found["mid"] == [("Metal2", 480, 1680, 480, 2100), ("Metal3", 480, 2100, 2400, 2100)]
    assert found["A"] == []


def test_a_def_without_nets_fails():
    with pytest.raises(composite.LayoutError, match="no NETS section"):
        composite.routed_segments("VERSION 5.8 ;\nEND DESIGN\n")


# SIGN-OFF
def test_composite_schematic_and_layout_match_under_lvs(inverter, tmp_path):
    cell = load(BUFFER)
    layout, _, upper = build_buffer({"ru_case_inv": inverter}, tmp_path / "joins")
    for folder in ("gds", "lef", "net", "signoff"):
        (tmp_path / folder).mkdir()
    write_gds(layout, tmp_path / "gds" / "ru_case_buf.gds")
    (tmp_path / "lef" / "ru_case_buf.lef").write_text(lef.text(layout, cell, Template.parse(TEMPLATE), "x", upper))
    (tmp_path / "net" / "ru_case_buf.spice").write_text(spice(cell, "x"))
    (tmp_path / "signoff" / "case.toml").write_text('''kind = "cells"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
[library]
cells = ["ru_case_buf"]
layout = "gds/{cell}.gds"
schematic = "net/{cell}.spice"
lef = ["lef/{cell}.lef"]
joined = ["VDD", "VSS"]
''')
    finished = subprocess.run(["signoff", "run", "signoff/case.toml", "--only", "lvs,drc"], cwd=tmp_path,
                              capture_output=True, text=True, timeout=600)
    assert "PASS  lvs" in finished.stdout, finished.stdout + finished.stderr
    assert "PASS  drc" in finished.stdout, finished.stdout + finished.stderr
