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


def build_buffer(layouts):
    return composite.build(load(BUFFER), layouts, Template.parse(TEMPLATE), Rules(RULES), GRID)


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


def test_a_pin_off_its_net_stops_the_load(tmp_path):
    path = write_composite(tmp_path, PAIR.format(first="mid", second="mid") + '\n[pins]\nY = "first.Y"\n')
    with pytest.raises(NetlistError, match="the pin of Y is first.Y"):
        load(path)


def test_a_missing_part_stops_the_load(tmp_path):
    path = tmp_path / "ru_case_pair.toml"
    path.write_text(PAIR.format(first="mid", second="mid"))
    with pytest.raises(NetlistError, match="no part ru_case_inv"):
        load(path)


# LAYOUT
def test_buffer_join_takes_one_track_with_a_via_on_each_pin(inverter):
    layout, joins = build_buffer({"ru_case_inv": inverter})
    assert [join.net for join in joins] == ["mid"]
    join = joins[0]
    assert len(join.vias) == 2
    assert {y for _, y in join.vias} == {join.track}
    top = layout.top_cell()
    assert top.name == "ru_case_buf"
    width = top.dbbox_per_layer(layout.layer(*Template.parse(TEMPLATE).layers["prBoundary"])).width()
    assert width == pytest.approx(2 * 1.44)


def test_composite_pins_keep_two_landings(inverter, tmp_path):
    layout, _ = build_buffer({"ru_case_inv": inverter})
    path = tmp_path / "ru_case_buf.lef"
    path.write_text(lef.text(layout, load(BUFFER), Template.parse(TEMPLATE), "x"))
    found = landing.check([path], Rules(RULES), GRID)
    assert {result.pin for result in found} == {"A", "Y"}
    assert all(result.count >= 2 for result in found)


def test_a_join_blocked_by_a_part_wire_stops_with_its_name(inverter):
    # A Metal2 strip over the whole height of each part, beside its Y pin
    blocked = db.Layout()
    blocked.assign(inverter)
    top = blocked.cell("ru_case_inv")
    metal2 = blocked.layer(*Template.parse(TEMPLATE).layers["Metal2"])
    top.shapes(metal2).insert(db.Box(1000, 110, 1200, 3670))
    with pytest.raises(composite.JoinFailed, match="join mid .*found no Metal2 track") as caught:
        build_buffer({"ru_case_inv": blocked})
    assert caught.value.net == "mid"


def test_a_part_without_its_layout_stops_the_build():
    with pytest.raises(composite.LayoutError, match="no layout of part first"):
        build_buffer({})


# SIGN-OFF
def test_composite_schematic_and_layout_match_under_lvs(inverter, tmp_path):
    cell = load(BUFFER)
    layout, _ = build_buffer({"ru_case_inv": inverter})
    for folder in ("gds", "lef", "net", "signoff"):
        (tmp_path / folder).mkdir()
    write_gds(layout, tmp_path / "gds" / "ru_case_buf.gds")
    (tmp_path / "lef" / "ru_case_buf.lef").write_text(lef.text(layout, cell, Template.parse(TEMPLATE), "x"))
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
    finished = subprocess.run(["signoff", "run", "signoff/case.toml", "--only", "lvs"], cwd=tmp_path,
                              capture_output=True, text=True, timeout=600)
    assert "PASS  lvs" in finished.stdout, finished.stdout + finished.stderr


def scene(metal2=(), ports=None):
    return composite.Scene(4800, 3780, list(metal2), [], ports or {}, Rules(RULES), GRID)


def test_pins_with_no_common_height_join_through_a_stub():
    ends = [("first.Y", (375, 400, 585, 1100)), ("second.A", (1815, 2000, 2025, 2700))]
    join = composite.Join("mid", ends)
    assert composite.lay_join(join, scene(), Rules(RULES))
    heights = sorted(y for _, y in join.vias)
    assert heights[0] < join.track <= heights[1] or heights[0] <= join.track < heights[1]
    assert heights[0] <= 1100 - 145 and heights[1] >= 2000 + 145


def test_a_join_keeps_its_space_from_a_part_wire_in_both_orders():
    ends = [("first.Y", (375, 400, 585, 3380)), ("second.A", (1815, 400, 2025, 3380))]
    rules = Rules(RULES)
    # A wire just one space above the lowest trunk and one just below the highest leave the middle free
    for wire in ((900, 100, 1300, 1500), (900, 2000, 1300, 3680)):
        join = composite.Join("mid", list(ends))
        assert composite.lay_join(join, scene([wire]), rules)
        trunk = join.shapes[0]
        assert landing.distance_squared(trunk, wire) >= rules["M2.b"] ** 2


def test_a_join_takes_no_height_that_leaves_a_port_one_landing():
    # The port's bar is short enough that any join via on it leaves no second landing
    port = [(1815, 1000, 2025, 1700)]
    ends = [("first.Y", (375, 400, 585, 3380)), ("second.A", (1815, 1000, 2025, 1700))]
    join = composite.Join("A", ends)
    assert not composite.lay_join(join, scene(ports={"A": port}), Rules(RULES))
    join = composite.Join("A", ends)
    assert composite.lay_join(join, scene(), Rules(RULES))
