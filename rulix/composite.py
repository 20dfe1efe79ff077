import argparse
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rulix import landing, lef, place
from rulix.layout import rectangles, write_gds
from rulix.netlist import Cell, NetlistError, Part, load
from rulix.tech import DBU, LayoutError, Rules, Template, manufacturing_grid, read_json, snap_down, snap_up

GENERATOR = "rulix.composite"
# Layers that name the part rather than draw it; the composite draws its own
OWN_LAYERS = ("Metal1.pin", "Metal1.text", "prBoundary")
# Trunk heights are tried at this many grid steps apart
TRACK_STEP = 2
# A join that finds no track is moved to the front and the joins are laid
# again, at most this many times
REORDERS = 8


class JoinFailed(LayoutError):
    def __init__(self, message: str, net: str):
        super().__init__(message)
        self.net = net


@dataclass
class Placed:
    """One part laid at its place on the row, with its pin bars in the composite's coordinates."""

    part: Part
    layout: db.Layout
    offset: int
    width: int
    bars: dict


@dataclass
class Join:
    """The Metal2 that joins one net: a trunk along the row, a Via1 on each part pin, and the stubs between."""

    net: str
    ends: list
    track: int = 0
    vias: list = field(default_factory=list)
    shapes: list = field(default_factory=list)


# PARTS
def part_bars(layout: db.Layout, cell_name: str, template: Template) -> tuple[int, dict]:
    """Width of a built part and the Metal1 pin box under each of its labels."""
    top = layout.cell(cell_name)
    if top is None:
        raise LayoutError(f"{cell_name}: no such cell in its layout")
    boundary_layer = layout.find_layer(*template.layers["prBoundary"])
    if boundary_layer is None:
        raise LayoutError(f"{cell_name}: no prBoundary")
    boundary = db.Region(top.begin_shapes_rec(boundary_layer)).bbox()
    if boundary.empty() or boundary.left != 0 or boundary.bottom != 0 or boundary.height() != template.height:
        raise LayoutError(f"{cell_name}: the prBoundary is not a row cell's")
    pins_layer = layout.find_layer(*template.layers["Metal1.pin"])
    text_layer = layout.find_layer(*template.layers["Metal1.text"])
    if pins_layer is None or text_layer is None:
        raise LayoutError(f"{cell_name}: no pin shapes or labels")
    pins = db.Region(top.shapes(pins_layer))
    bars = {}
    for shape in top.shapes(text_layer).each():
        if not shape.is_text():
            continue
        point = shape.text_pos
        found = pins.interacting(db.Region(db.Box(point, point).enlarged(1)))
        if found.is_empty():
            raise LayoutError(f"{cell_name}: the {shape.text_string} label lies on no pin shape")
        box = found.bbox()
        bars[shape.text_string] = (box.left, box.bottom, box.right, box.top)
    return boundary.width(), bars


def lay_parts(cell: Cell, layouts: dict, template: Template) -> list[Placed]:
    placed, offset = [], 0
    for part in cell.parts:
        layout = layouts.get(part.cell.name)
        if layout is None:
            raise LayoutError(f"{cell.name}: no layout of part {part.name} ({part.cell.name})")
        width, bars = part_bars(layout, part.cell.name, template)
        missing = [port for port in part.cell.ports if port not in bars]
        if missing:
            raise LayoutError(f"{cell.name}: part {part.name} has no pin {', '.join(missing)}")
        shifted = {port: (b[0] + offset, b[1], b[2] + offset, b[3]) for port, b in bars.items()}
        placed.append(Placed(part, layout, offset, width, shifted))
        offset += width
    return placed


def drawn_layers(placed: list[Placed]) -> dict[tuple, db.Region]:
    """Every drawn layer of the parts, side by side, keyed by (layer, datatype)."""
    layers: dict[tuple, db.Region] = {}
    for item in placed:
        layout = item.layout
        top = layout.cell(item.part.cell.name)
        shift = db.Trans(item.offset, 0)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            key = (info.layer, info.datatype)
            region = db.Region(top.begin_shapes_rec(index)).transformed(shift)
            if not region.is_empty():
                layers[key] = layers.get(key, db.Region()) + region
    return layers


# JOINS
@dataclass
class Scene:
    """What the joins must keep clear of, and the composite's own pins whose landings must stay."""

    width: int
    height: int
    metal2: list
    via1: list
    ports: dict
    rules: Rules
    grid: int

    def __post_init__(self):
        self.via = landing.ViaRules.read(self.rules)
        margin = snap_up(self.rules["M2.b"] / 2, self.grid)
        self.low, self.high = margin, self.height - margin

    def clear(self, shapes: list, cuts: list) -> bool:
        space, cut_space = self.via.metal2_space ** 2, self.via.cut_space ** 2
        for box in shapes:
            if box[1] < self.low or box[3] > self.high or box[0] < self.low or box[2] > self.width - self.low:
                return False
            if any(landing.distance_squared(box, other) < space for other in self.metal2):
                return False
        return all(landing.distance_squared(cut, other) >= cut_space for cut in cuts for other in self.via1)

    def short_ports(self, shapes: list, cuts: list) -> list[str]:
        """Composite pins that would keep fewer than two landings with these shapes added."""
        macro = landing.Macro("composite", Path("composite"), 0, self.width, self.height)
        macro.obstructions["Metal2"] = self.metal2 + shapes
        macro.obstructions["Via1"] = self.via1 + cuts
        short = []
        for name, rects in self.ports.items():
            found = landing.pin_landings(macro, landing.Pin(name, 0, "SIGNAL", rects), self.via, self.grid)
            if found.short:
                short.append(name)
        return short


def via_shapes(x: int, y: int, via: landing.ViaRules) -> tuple[tuple, tuple]:
    """A Via1 cut at (x, y) and its Metal2 pad, which is enclosed by M2.c1 on every side so that a wire may
    leave it in any direction."""
    low = via.cut // 2
    cut = (x - low, y - low, x - low + via.cut, y - low + via.cut)
    enclosure = max(via.metal2_side, via.metal2_end)
    return cut, landing.grown(cut, enclosure, enclosure)


def via_range(bar: tuple, via: landing.ViaRules, grid: int) -> tuple[int, int]:
    low = via.cut // 2
    return snap_up(bar[1] + via.metal1_end + low, grid), snap_down(bar[3] - via.metal1_end - (via.cut - low), grid)


def lay_join(join: Join, scene: Scene, rules: Rules) -> bool:
    """Lays the join on the cheapest trunk height that keeps clear of everything laid so far and leaves each
    composite pin two landings. Returns False where no height does."""
    via, grid = scene.via, scene.grid
    half = via.metal2_width // 2
    step = TRACK_STEP * grid
    least_area = rules.area("M2.d")
    xs = [((bar[0] + bar[2]) // 2, bar) for _, bar in join.ends]
    pad_half = via.cut // 2 + max(via.metal2_side, via.metal2_end)
    tracks = range(snap_up(scene.low + pad_half, step), snap_down(scene.high - pad_half, step) + 1, step)

    trials = []
    for track in tracks:
        trunk = (min(x for x, _ in xs) - half, track - half, max(x for x, _ in xs) + half, track + half)
        if not scene.clear([trunk], []):
            continue
        shapes, cuts, vias, length = [trunk], [], [], trunk[2] - trunk[0]
        for x, bar in xs:
            bottom, top = via_range(bar, via, grid)
            if bottom > top:
                break
            heights = sorted(range(bottom, top + 1, grid), key=lambda y: (abs(y - track), y))
            for y in heights:
                cut, pad = via_shapes(x, y, via)
                stub = (x - half, min(y, track) - half, x + half, max(y, track) + half)
                if scene.clear([pad, stub], [cut]):
                    shapes += [pad, stub] if y != track else [pad]
                    cuts.append(cut)
                    vias.append((x, y))
                    length += abs(y - track)
                    break
            else:
                break
        else:
            trials.append((length, abs(2 * track - scene.height), track, shapes, cuts, vias))

    for _, _, track, shapes, cuts, vias in sorted(trials, key=lambda t: t[:3]):
        region = db.Region()
        for box in shapes:
            region.insert(db.Box(*box))
        if region.merged().area() < least_area:
            continue
        if scene.short_ports(shapes, cuts):
            continue
        join.track, join.shapes, join.vias = track, shapes, vias
        scene.metal2 = scene.metal2 + shapes
        scene.via1 = scene.via1 + cuts
        return True
    return False


def joins_of(cell: Cell, placed: list[Placed]) -> list[Join]:
    ends: dict[str, list] = {}
    for item in placed:
        for port, net in item.part.nets.items():
            if net not in ("VDD", "VSS"):
                ends.setdefault(net, []).append((f"{item.part.name}.{port}", item.bars[port]))
    # Longest first, since a long trunk has the fewest heights to choose from
    found = [Join(net, found) for net, found in ends.items() if len(found) > 1]
    return sorted(found, key=lambda j: -(max(b[2] for _, b in j.ends) - min(b[0] for _, b in j.ends)))


def route_joins(cell: Cell, joins: list[Join], make_scene) -> list[Join]:
    """Lays every join, moving one that finds no track to the front and starting again, a fixed number of
    times."""
    order = list(joins)
    for _ in range(REORDERS + 1):
        scene = make_scene()
        failed = None
        for join in order:
            if not lay_join(join, scene, scene.rules):
                failed = join
                break
        if failed is None:
            return order
        if order[0] is failed:
            break
        order.remove(failed)
        order.insert(0, failed)
    raise JoinFailed(f"{cell.name}: join {failed.net} ({', '.join(name for name, _ in failed.ends)}) "
                     f"found no Metal2 track", failed.net)


# BUILD
def build(cell: Cell, layouts: dict, template: Template, rules: Rules, grid: int) -> tuple[db.Layout, list[Join]]:
    """The composite's flat layout: its parts side by side and their joins on Metal2."""
    if not cell.composite:
        raise LayoutError(f"{cell.name} is not a composite")
    placed = lay_parts(cell, layouts, template)
    width = sum(item.width for item in placed)
    layers = drawn_layers(placed)
    key = {name: tuple(template.layers[name]) for name in template.layers}
    for name in OWN_LAYERS:
        layers.pop(key[name], None)
    metal1 = layers.get(key["Metal1"], db.Region()).merged()

    by_name = {item.part.name: item for item in placed}
    pin_bars = {}
    for port, pin in cell.pins.items():
        part, part_port = pin.split(".")
        pin_bars[port] = by_name[part].bars[part_port]
    port_metal = {port: rectangles(metal1.interacting(db.Region(db.Box(*bar)))) for port, bar in pin_bars.items()}

    def make_scene():
        return Scene(width, template.height, rectangles(layers.get(key["Metal2"], db.Region()).merged()),
                     rectangles(layers.get(key["Via1"], db.Region()).merged()), port_metal, rules, grid)

    joins = route_joins(cell, joins_of(cell, placed), make_scene)
    for join in joins:
        for box in join.shapes:
            layers.setdefault(key["Metal2"], db.Region()).insert(db.Box(*box))
        for x, y in join.vias:
            cut, _ = via_shapes(x, y, landing.ViaRules.read(rules))
            layers.setdefault(key["Via1"], db.Region()).insert(db.Box(*cut))

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.name)
    for (number, datatype), region in layers.items():
        top.shapes(layout.layer(number, datatype)).insert(region.merged())

    # Pins and labels
    rail = template.rail // 2
    pin_bars["VSS"] = (0, -rail, width, rail)
    pin_bars["VDD"] = (0, template.height - rail, width, template.height + rail)
    pins_layer, text_layer = layout.layer(*key["Metal1.pin"]), layout.layer(*key["Metal1.text"])
    for port in cell.ports:
        box = pin_bars[port]
        top.shapes(pins_layer).insert(db.Box(*box))
        centre = db.Point((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        top.shapes(text_layer).insert(db.Text(port, db.Trans(centre)))
    top.shapes(layout.layer(*key["prBoundary"])).insert(db.Box(0, 0, width, template.height))
    return layout, joins


def read_part(name: str, folders: list[Path]) -> db.Layout:
    for folder in folders:
        path = folder / f"{name}.gds"
        if path.exists():
            layout = db.Layout()
            layout.read(str(path))
            return layout
    raise LayoutError(f"no layout of {name} in {', '.join(str(f) for f in folders)}")


def record_entry(cell: Cell, placed_widths: dict, joins: list[Join], sites: int, seconds: float,
                 paths: dict) -> dict:
    return {
        "path": "composite",
        "sites": sites,
        "pdkmaster_stopped": "",
        "seconds": round(seconds, 1),
        "parts": [{"name": part.name, "cell": part.cell.name, "sites": placed_widths[part.name],
                   "path": paths[part.cell.name], "search_tries": place.committed(part.cell).tries,
                   "search_seconds": place.committed(part.cell).search_seconds} for part in cell.parts],
        "joins": {join.net: {"track_um": round(join.track * DBU, 3), "ends": [name for name, _ in join.ends],
                             "vias_um": [[round(x * DBU, 3), round(y * DBU, 3)] for x, y in join.vias]}
                  for join in joins},
    }


# COMMAND
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog=GENERATOR, description="Lays out composite cells from their parts' built layouts.")
    parser.add_argument("--template", type=Path, required=True)
    parser.add_argument("--rules", type=Path, required=True)
    parser.add_argument("--parts", type=Path, nargs="+", required=True,
                        help="folders that hold the parts' GDS and their layout records (PART.json beside them)")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--lef", type=Path, required=True)
    parser.add_argument("--records", type=Path, required=True)
    parser.add_argument("cells", nargs="+", type=Path)
    args = parser.parse_args(argv)

    try:
        template = Template.parse(read_json(args.template, "row template"), str(args.template))
        rules = Rules(read_json(args.rules, "rule table"), str(args.rules))
        grid = manufacturing_grid()
    except LayoutError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    for folder in (args.gds, args.lef, args.records):
        folder.mkdir(parents=True, exist_ok=True)

    status = 0
    for path in args.cells:
        start = time.monotonic()
        for stale in (args.gds / f"{path.stem}.gds", args.lef / f"{path.stem}.lef",
                      args.records / f"{path.stem}.json", args.records / f"{path.stem}.failed"):
            stale.unlink(missing_ok=True)
        try:
            cell = load(path)
            if cell.name != path.stem:
                raise LayoutError(f"{path}: the cell is named {cell.name}, and its file must be {cell.name}.toml")
            layouts = {part.cell.name: read_part(part.cell.name, args.parts) for part in cell.parts}
            paths = part_paths(cell, args.parts)
            layout, joins = build(cell, layouts, template, rules, grid)
            text = lef.text(layout, cell, template, path.as_posix())
        except (NetlistError, LayoutError) as error:
            print(f"{GENERATOR}: {error}", file=sys.stderr)
            (args.records / f"{path.stem}.failed").write_text(f"{error}\n")
            status = 1
            continue
        write_gds(layout, args.gds / f"{cell.name}.gds")
        (args.lef / f"{cell.name}.lef").write_text(text)
        widths = {}
        for part in cell.parts:
            width, _ = part_bars(layouts[part.cell.name], part.cell.name, template)
            widths[part.name] = width // template.site
        sites = sum(widths.values())
        seconds = time.monotonic() - start
        print(f"{GENERATOR}: {cell.name} from {len(cell.parts)} parts, {sites} sites, {len(joins)} joins, "
              f"{seconds:.1f} s")
        for join in joins:
            print(f"{GENERATOR}: {cell.name}: join {join.net} on the track at y = {join.track * DBU:.3f} um")
        record = {"generator": GENERATOR,
                  "cells": {cell.name: record_entry(cell, widths, joins, sites, seconds, paths)}}
        (args.records / f"{cell.name}.json").write_text(json.dumps(record, indent=2) + "\n")
    return status


def part_paths(cell: Cell, folders: list[Path]) -> dict:
    """The layout path that built each part, from the layout records beside the parts' GDS."""
    found = {}
    for part in cell.parts:
        for folder in folders:
            record = folder.parent / "layout" / f"{part.cell.name}.json"
            if record.exists():
                try:
                    found[part.cell.name] = json.loads(record.read_text())["cells"][part.cell.name]["path"]
                except (OSError, ValueError, KeyError) as error:
                    raise LayoutError(f"{record}: no path of {part.cell.name} ({error})") from error
                break
        else:
            raise LayoutError(f"{cell.name}: no layout record of part {part.cell.name}")
    return found


if __name__ == "__main__":
    sys.exit(main())
