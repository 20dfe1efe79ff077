from dataclasses import dataclass, field

import klayout.db as db

from rulix.netlist import Cell
from rulix.place import Placement
from rulix.route import Fixed, Router
from rulix.tech import DBU, Rules, Template, snap_down, snap_up

RAILS = ("VDD", "VSS")
RAIL_OF_ROW = {"nmos": "VSS", "pmos": "VDD"}
DRAWN = {"poly": "GatPoly", "m1": "Metal1", "m2": "Metal2"}


@dataclass
class Frame:
    """Where the two device rows may lie."""

    nmos_bottom: int
    nmos_ceiling: int
    pmos_top: int
    pmos_floor: int


@dataclass
class Connection:
    """Something a net must reach: a diffusion strip, a gate, a rail or its pin."""

    net: str
    name: str
    kind: str
    box: tuple = ()
    row: str = ""
    half: int = 0
    through: bool = True


@dataclass
class Drawing:
    """Device geometry of a placement, and the template's taps, rails, wells and implant."""

    width: int
    activ: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    tap_activ: list = field(default_factory=list)
    tap_contacts: list = field(default_factory=list)
    psd: list = field(default_factory=list)
    nwell: list = field(default_factory=list)
    fixed: list[Fixed] = field(default_factory=list)
    connections: list[Connection] = field(default_factory=list)


@dataclass(frozen=True)
class ContactColumn:
    """A contacted diffusion: its net, row, Activ box, contact pitch and Metal1 cover."""

    net: str
    row: str
    box: tuple
    cuts: tuple
    pitch: int
    metal: tuple


@dataclass
class Routed:
    """A placement with its devices drawn as a model and every net routed."""

    cell: Cell
    placement: Placement
    rules: Rules
    template: Template
    rows: Frame
    drawing: Drawing
    router: Router
    paths: dict
    regions: dict
    pins: dict


# ROW FRAME
def frame(rules: Rules, template: Template, grid: int) -> Frame:
    r, t = rules, template
    rail = t.rail // 2
    nmos_bottom = max(
        t.vss_activ[1] + r["Act.b"],
        t.vss_psd[1] + r["pSD.d"],
        t.vss_psd[1] + r["pSD.j"],
        t.vss_activ[1] + r["Gat.d"] + r["Gat.c"],
        rail + r["M1.b"] + r["M1.c1"] - r["Cnt.c"],
    )
    nmos_ceiling = min(t.nwell[0] - r["NW.d"], t.psd[0] - r["pSD.d"], t.psd[0] - r["pSD.j"])
    pmos_top = min(
        t.vdd_activ[0] - r["Act.b"],
        t.psd[1] - r["pSD.i"],
        t.psd[1] - r["pSD.c"],
        t.vdd_activ[0] - r["Gat.d"] - r["Gat.c"],
        t.height - rail - r["M1.b"] - r["M1.c1"] + r["Cnt.c"],
    )
    pmos_floor = max(t.nwell[0] + r["NW.c"], t.psd[0] + r["pSD.c"], t.psd[0] + r["pSD.i"])
    return Frame(snap_up(nmos_bottom, grid), snap_down(nmos_ceiling, grid),
                 snap_down(pmos_top, grid), snap_up(pmos_floor, grid))


def row_span(row: str, height: int, rows: Frame) -> tuple[int, int]:
    if row == "nmos":
        return rows.nmos_bottom, rows.nmos_bottom + height
    return rows.pmos_top - height, rows.pmos_top


# WRITING
def routed_cuts(routed: Routed, layer: str) -> list[tuple]:
    """Cuts of one layer that the router's chosen edges draw."""
    cuts = []
    for used in routed.paths.values():
        for edge in used:
            for shape in routed.router.edges[edge].shapes:
                if shape.layer == layer:
                    cuts.append(shape.box)
    return cuts


def boxes(items) -> db.Region:
    region = db.Region()
    for box in items:
        region.insert(db.Box(*box))
    return region


def wiring(routed: Routed, name: str) -> db.Region:
    """The routed and tidied shapes of one drawn layer, all nets together."""
    layer = next(key for key, value in DRAWN.items() if value == name)
    region = db.Region()
    for layers in routed.regions.values():
        region += layers.get(layer, db.Region())
    return region.merged()


def frame_shapes(routed: Routed) -> dict[str, db.Region]:
    """The template's taps, NWell and pSD of a cell of this width. The rails are routed shapes."""
    drawing = routed.drawing
    return {
        "Activ": boxes(drawing.tap_activ),
        "Cont": boxes(drawing.tap_contacts),
        "pSD": boxes(drawing.psd),
        "NWell": boxes(drawing.nwell),
    }


def assemble(routed: Routed, devices: dict[str, db.Region]) -> db.Layout:
    """One cell from the drawn devices, the template's frame and the router's wires and vias."""
    layers = frame_shapes(routed)
    for name, region in devices.items():
        layers[name] = layers.get(name, db.Region()) + region
    for name in DRAWN.values():
        layers[name] = layers.get(name, db.Region()) + wiring(routed, name)
    layers["Via1"] = boxes(routed_cuts(routed, "via1"))

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(routed.cell.name)
    index = {name: layout.layer(*routed.template.layers[name]) for name in routed.template.layers}
    for name, region in layers.items():
        top.shapes(index[name]).insert(region.merged())

    # Pins and labels
    width = routed.drawing.width
    template = routed.template
    rail = template.rail // 2
    pin_boxes = dict(routed.pins)
    pin_boxes["VSS"] = (0, -rail, width, rail)
    pin_boxes["VDD"] = (0, template.height - rail, width, template.height + rail)
    for net in routed.cell.ports:
        box = pin_boxes[net]
        top.shapes(index["Metal1.pin"]).insert(db.Box(*box))
        centre = db.Point((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        top.shapes(index["Metal1.text"]).insert(db.Text(net, db.Trans(centre)))

    top.shapes(index["prBoundary"]).insert(db.Box(0, 0, width, template.height))
    return layout
