import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rulix import landing, lef, place
from rulix.layout import rectangles, write_gds
from rulix.netlist import Cell, NetlistError, Part, load
from rulix.tech import DBU, LayoutError, Rules, Template, manufacturing_grid, read_json, snap_up

GENERATOR = "rulix.composite"
# Layers that name the part rather than draw it; the composite draws its own
OWN_LAYERS = ("Metal1.pin", "Metal1.text", "prBoundary")


@dataclass
class Placed:
    """One part laid at its place on the row, with its pin bars in the composite's coordinates."""

    part: Part
    layout: db.Layout
    offset: int
    width: int
    bars: dict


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
# The joins are routed by OpenROAD's detailed router on Metal2, the block's
# vertical layer, and Metal3, its horizontal one. The parts are fixed macros,
# all their Metal1 and Metal2 obstructions, so no wire of a part moves.
JOIN_LAYERS = ("Metal2", "Metal3")
KIT = "ihp-sg13g2"
# Each pass of the detailed router mends the violations of the one before; it
# stops after this many
ROUTE_PASSES = 64
# A stopped or runaway openroad is a failed build, never a pass
OPENROAD_SECONDS = 900
# Layers of the routed wiring that the composite draws, by the tech LEF's names
DRAWN_JOIN_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
NO_ACCESS = re.compile(r"No access point for (\S+)/(\S+)")
ROUTED_SEGMENT = re.compile(r"(?:\+ ROUTED|NEW) (Metal\d) \( (-?\d+) (-?\d+) \) \( (\*|-?\d+) (\*|-?\d+) \)")


class JoinFailed(LayoutError):
    def __init__(self, message: str, nets):
        super().__init__(message)
        self.nets = tuple(nets)


def kit_lefs() -> tuple[Path, Path]:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.ref" / "sg13g2_stdcell" / "lef"
    found = folder / "sg13g2_tech.lef", folder / "sg13g2_stdcell.lef"
    for path in found:
        if not path.is_file():
            raise LayoutError(f"{path} not found")
    return found


def join_nets(cell: Cell) -> dict[str, list[str]]:
    ends: dict[str, list] = {}
    for part in cell.parts:
        for port, net in part.nets.items():
            if net not in ("VDD", "VSS"):
                ends.setdefault(net, []).append(f"{part.name}.{port}")
    return {net: found for net, found in ends.items() if len(found) > 1}


def verilog(cell: Cell) -> str:
    """The joins as a netlist with no ports, so that the router sees only the part pins."""
    nets = sorted({net for part in cell.parts for net in part.nets.values() if net not in ("VDD", "VSS")})
    lines = [f"module {cell.name} ();", f"  wire {', '.join(nets)};"]
    for part in cell.parts:
        pins = ", ".join(f".{port}({net})" for port, net in part.nets.items() if net not in ("VDD", "VSS"))
        lines.append(f"  {part.cell.name} {part.name} ({pins});")
    return "\n".join(lines + ["endmodule", ""])


def kept_landings(placed: list[Placed], layers: dict, key: dict, cell: Cell, width: int, height: int,
                  rules: Rules, grid: int) -> dict[str, list[tuple]]:
    """Two Via1 landings of each composite pin, the Metal2 pad and a way out of each, that the joins must
    leave alone. Where the pin is on several parts, each of its bars must keep another landing for its join,
    so the two are taken where that holds, from the fullest bars first."""
    macro = landing.Macro(cell.name, Path(cell.name), 0, width, height)
    macro.obstructions["Metal2"] = rectangles(layers.get(key["Metal2"], db.Region()).merged())
    macro.obstructions["Via1"] = rectangles(layers.get(key["Via1"], db.Region()).merged())
    metal1 = layers.get(key["Metal1"], db.Region()).merged()
    by_name = {item.part.name: item for item in placed}
    via = landing.ViaRules.read(rules)
    low = via.cut // 2
    space = via.metal2_space ** 2

    def pad(point):
        cut = (point[0] - low, point[1] - low, point[0] - low + via.cut, point[1] - low + via.cut)
        return landing.grown(cut, via.metal2_side, via.metal2_end)

    def apart(shapes, other):
        return all(landing.distance_squared(box, other) >= space for box in shapes)

    joined = join_nets(cell)
    kept = {}
    for port, pins in cell.pins.items():
        if port in joined:
            continue
        bars = []
        for pin in pins:
            part, part_port = pin.split(".")
            rects = rectangles(metal1.interacting(db.Region(db.Box(*by_name[part].bars[part_port]))))
            bars.append(landing.pin_landings(macro, landing.Pin(port, 0, "SIGNAL", rects), via, grid).kept)

        # Every landing with a clear way out, fullest bar first, each end of a bar before its middle
        candidates = []
        for index in sorted(range(len(bars)), key=lambda i: -len(bars[i])):
            found = bars[index]
            for rank, point in sorted(enumerate(found), key=lambda item: min(item[0], len(found) - 1 - item[0])):
                down, up = landing.escapes(*point, via)
                for way in ((down, up) if rank < len(found) / 2 else (up, down)):
                    way = (way[0], max(way[1], 0), way[2], min(way[3], height))
                    if all(landing.distance_squared(way, r) >= space for r in macro.obstructions["Metal2"]):
                        candidates.append((index, point, (pad(point), way)))

        def joinable(chosen):
            if len(bars) == 1:
                return True
            taken = [point for _, point, _ in chosen]
            shapes = [box for _, _, pair in chosen for box in pair]
            return all(any(point not in taken and apart(shapes, pad(point)) for point in found) for found in bars)

        choice = None
        for first in range(len(candidates)):
            for second in range(first + 1, len(candidates)):
                pair = (candidates[first], candidates[second])
                if pair[0][1] != pair[1][1] and joinable(pair):
                    choice = pair
                    break
            if choice:
                break
        if choice is None:
            raise LayoutError(f"{cell.name}: pin {port} ({', '.join(pins)}) cannot keep two landings for the "
                              f"block's router and one for each of its joins")
        kept[port] = [box for _, _, shapes in choice for box in shapes]
    return kept


def script(cell: Cell, placed: list[Placed], width: int, template: Template, rules: Rules, keep: dict,
           lefs: list[Path], grid: int) -> str:
    """The OpenROAD script that places the parts and routes the joins."""
    rail = template.rail // 2
    pitch = snap_up(rules["M3.a"] + rules["M3.b"], grid)
    size = f"0 0 {width * DBU:g} {template.height * DBU:g}"
    lines = [f"read_lef {path}" for path in lefs] + [
        f"read_verilog {cell.name}.v",
        f"link_design {cell.name}",
        f'initialize_floorplan -die_area "{size}" -core_area "{size}" -site {template.site_name}',
        "set block [ord::get_db_block]",
        "set tech [[ord::get_db] getTech]",
        "",
        "# PARTS",
    ]
    for item in placed:
        lines += [f"set inst [$block findInst {item.part.name}]",
                  f"$inst setLocation {item.offset} 0",
                  "$inst setPlacementStatus FIRM"]
    lines += [
        "",
        "# KEEP OUT",
        "# A block's power grid drops via stacks as tall as a rail onto the rails where its straps cross a",
        "# row, so the joins keep their space from both rails. Two landings of each pin of the composite",
        "# stay free for the block's router.",
        f"foreach name {{{' '.join(JOIN_LAYERS)}}} {{",
        "  set layer [$tech findLayer $name]",
        f"  odb::dbObstruction_create $block $layer 0 0 {width} {rail}",
        f"  odb::dbObstruction_create $block $layer 0 {template.height - rail} {width} {template.height}",
        "}",
        "set layer [$tech findLayer Metal2]",
    ]
    for port, shapes in keep.items():
        for box in shapes:
            lines.append(f"odb::dbObstruction_create $block $layer {' '.join(str(v) for v in box)}")
    lines += [
        "",
        "# TRACKS",
        "foreach layer [$tech getLayers] {",
        '  if {[$layer getType] == "ROUTING" && [$layer getName] ni {Metal2 Metal3}} {',
        "    make_tracks [$layer getName]",
        "  }",
        "}",
        f"make_tracks Metal2 -x_offset 0 -x_pitch {template.site * DBU:g} -y_offset 0 -y_pitch {pitch * DBU:g}",
        f"make_tracks Metal3 -x_offset 0 -x_pitch {template.site * DBU:g} -y_offset 0 -y_pitch {pitch * DBU:g}",
        "",
        "# ROUTE",
        "set_thread_count 1",
        f"set_routing_layers -signal {JOIN_LAYERS[0]}-{JOIN_LAYERS[-1]}",
        "global_route",
        f"detailed_route -output_drc violations.rpt -droute_end_iter {ROUTE_PASSES}",
        f"write_def {cell.name}.def",
    ]
    return "\n".join(lines) + "\n"


def routed_segments(text: str) -> dict[str, list[tuple]]:
    """Each net's routed wires from the DEF, as (layer, x1, y1, x2, y2) in dbu."""
    start, end = re.search(r"^NETS\b", text, re.MULTILINE), re.search(r"^END NETS\b", text, re.MULTILINE)
    if not start or not end:
        raise LayoutError("the routed DEF has no NETS section")
    nets, net = {}, None
    for line in text[start.start():end.start()].splitlines():
        words = line.split()
        if words[:1] == ["-"]:
            net = words[1]
            nets[net] = []
        for layer, x1, y1, x2, y2 in ROUTED_SEGMENT.findall(line):
            x2 = x1 if x2 == "*" else x2
            y2 = y1 if y2 == "*" else y2
            nets[net].append((layer, int(x1), int(y1), int(x2), int(y2)))
    return nets


def routed_shapes(def_path: Path, lefs: list[Path], placed: list[Placed]) -> tuple[dict, dict]:
    """The joins' wires and vias from the DEF by layer name, without the parts' abstracts, and each net's
    Metal2 and Metal3, its vias' pads included."""
    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [str(path) for path in lefs]
    config.produce_net_names = True
    config.net_property_name = "net"
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)
    for item in placed:
        part = layout.cell(item.part.cell.name)
        if part is not None:
            part.clear()
    top = layout.top_cell()
    shapes, wires = {}, {}
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        if name not in DRAWN_JOIN_LAYERS:
            continue
        # A Region read straight from the iterator refers to this layout, which goes when we return
        flat = shapes.setdefault(name, db.Region())
        walk = top.begin_shapes_rec(index)
        while not walk.at_end():
            if walk.shape().polygon is not None:
                flat.insert(walk.shape().polygon.transformed(walk.trans()))
            walk.next()
        for shape in top.shapes(index).each():
            net = shape.property("net")
            if net is not None and shape.polygon is not None:
                wires.setdefault(net, {}).setdefault(name, db.Region()).insert(shape.polygon)
    # A via's pads join the net whose wire they touch
    nets = {}
    for net, layers in wires.items():
        nets[net] = {}
        for name in ("Metal2", "Metal3"):
            own = layers.get(name, db.Region())
            nets[net][name] = (own + shapes.get(name, db.Region()).merged().interacting(own)).merged()
    return shapes, nets


def route_joins(cell: Cell, placed: list[Placed], width: int, template: Template, rules: Rules, keep: dict,
                grid: int, folder: Path) -> tuple[dict, dict, dict]:
    """Routes the joins with OpenROAD in the folder, and returns their shapes by layer, each join's record
    and each net's Metal2 and Metal3."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lefs = list(kit_lefs())
    for item in placed:
        path = folder / f"{item.part.cell.name}.lef"
        if path not in lefs:
            path.write_text(lef.text(item.layout, item.part.cell, template, f"the built {item.part.cell.name}"))
            lefs.append(path)
    (folder / f"{cell.name}.v").write_text(verilog(cell))
    (folder / "joins.tcl").write_text(script(cell, placed, width, template, rules, keep, lefs, grid))
    for stale in (folder / f"{cell.name}.def", folder / "violations.rpt"):
        stale.unlink(missing_ok=True)
    try:
        finished = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "joins.tcl"], cwd=folder,
                                  capture_output=True, text=True, timeout=OPENROAD_SECONDS)
    except FileNotFoundError as error:
        raise LayoutError(f"{cell.name}: openroad is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"{cell.name}: openroad did not finish the joins in {OPENROAD_SECONDS} s") from error
    (folder / "openroad.log").write_text(finished.stdout + finished.stderr)
    blocked = NO_ACCESS.findall(finished.stdout + finished.stderr)
    if finished.returncode != 0 and blocked:
        parts = {part.name: part for part in cell.parts}
        named = sorted({parts[part].nets[pin] for part, pin in blocked if part in parts and pin in parts[part].nets})
        raise JoinFailed(f"{cell.name}: join {', '.join(named)} has no way up from "
                         f"{', '.join('.'.join(item) for item in blocked)}", named)
    if finished.returncode != 0:
        raise LayoutError(f"{cell.name}: openroad stopped with exit {finished.returncode}; "
                          f"see {folder / 'openroad.log'}")
    counts = VIOLATIONS.findall(finished.stdout)
    def_path = folder / f"{cell.name}.def"
    if not counts or not def_path.exists():
        raise LayoutError(f"{cell.name}: the detailed router gave no violation count or DEF; see {folder}")

    nets = join_nets(cell)
    if int(counts[-1]):
        report = (folder / "violations.rpt").read_text() if (folder / "violations.rpt").exists() else ""
        named = sorted(net for net in nets if re.search(rf"\bnet:?\s*{re.escape(net)}\b", report))
        raise JoinFailed(f"{cell.name}: {counts[-1]} violations left after routing the joins, on "
                         f"{', '.join(named) if named else 'joins the report does not name'}", named)
    segments = routed_segments(def_path.read_text())
    unrouted = sorted(net for net in nets if not segments.get(net))
    if unrouted:
        raise JoinFailed(f"{cell.name}: join {', '.join(unrouted)} found no route on "
                         f"{' or '.join(JOIN_LAYERS)}", unrouted)

    records = {}
    for net, ends in nets.items():
        tracks = sorted({y1 for layer, x1, y1, x2, y2 in segments[net] if layer == "Metal3" and y1 == y2 and x1 != x2})
        records[net] = {"ends": ends, "layers": sorted({layer for layer, *_ in segments[net]}),
                        "tracks_um": [round(y * DBU, 3) for y in tracks]}
    shapes, nets = routed_shapes(def_path, lefs, placed)
    return shapes, records, nets


# BUILD
def build(cell: Cell, layouts: dict, template: Template, rules: Rules, grid: int,
          folder: Path | None = None) -> tuple[db.Layout, dict, dict]:
    """The composite's flat layout, its parts side by side and their joins routed above them, the record of
    each join, and the Metal2 and Metal3 of each port's joins, which belong to its pin. OpenROAD runs in the
    folder, or in a temporary one."""
    if not cell.composite:
        raise LayoutError(f"{cell.name} is not a composite")
    placed = lay_parts(cell, layouts, template)
    width = sum(item.width for item in placed)
    layers = drawn_layers(placed)
    key = {name: tuple(template.layers[name]) for name in template.layers}
    for name in OWN_LAYERS:
        layers.pop(key[name], None)

    keep = kept_landings(placed, layers, key, cell, width, template.height, rules, grid)
    if folder is None:
        with tempfile.TemporaryDirectory() as scratch:
            joins, records, nets = route_joins(cell, placed, width, template, rules, keep, grid, Path(scratch))
    else:
        joins, records, nets = route_joins(cell, placed, width, template, rules, keep, grid, folder)
    for name, region in joins.items():
        layers[key[name]] = layers.get(key[name], db.Region()) + region

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.name)
    for (number, datatype), region in layers.items():
        top.shapes(layout.layer(number, datatype)).insert(region.merged())

    # Pins and labels, one on each part pin of a port's net
    by_name = {item.part.name: item for item in placed}
    pin_bars = {port: [by_name[pin.split(".")[0]].bars[pin.split(".")[1]] for pin in pins]
                for port, pins in cell.pins.items()}
    rail = template.rail // 2
    pin_bars["VSS"] = [(0, -rail, width, rail)]
    pin_bars["VDD"] = [(0, template.height - rail, width, template.height + rail)]
    pins_layer, text_layer = layout.layer(*key["Metal1.pin"]), layout.layer(*key["Metal1.text"])
    for port in cell.ports:
        for box in pin_bars[port]:
            top.shapes(pins_layer).insert(db.Box(*box))
            centre = db.Point((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
            top.shapes(text_layer).insert(db.Text(port, db.Trans(centre)))
    top.shapes(layout.layer(*key["prBoundary"])).insert(db.Box(0, 0, width, template.height))
    upper = {port: nets[port] for port in cell.pins if port in nets}
    return layout, records, upper


def read_part(name: str, folders: list[Path]) -> db.Layout:
    for folder in folders:
        path = folder / f"{name}.gds"
        if path.exists():
            layout = db.Layout()
            layout.read(str(path))
            return layout
    raise LayoutError(f"no layout of {name} in {', '.join(str(f) for f in folders)}")


def part_entry(part: Part, sites: int, path: str) -> dict:
    chosen = place.committed(part.cell)
    return {"name": part.name, "cell": part.cell.name, "sites": sites, "path": path,
            "search_tries": chosen.tries, "search_seconds": chosen.search_seconds}


def record_entry(cell: Cell, placed_widths: dict, joins: dict, sites: int, seconds: float,
                 paths: dict) -> dict:
    return {
        "path": "composite",
        "sites": sites,
        "pdkmaster_stopped": "",
        "seconds": round(seconds, 1),
        "parts": [part_entry(part, placed_widths[part.name], paths[part.cell.name]) for part in cell.parts],
        "joins": joins,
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
    parser.add_argument("--work", type=Path, default=Path("build/composite"),
                        help="a folder under which each composite has one for OpenROAD's files")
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
            layout, joins, upper = build(cell, layouts, template, rules, grid, args.work / cell.name)
            text = lef.text(layout, cell, template, path.as_posix(), upper)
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
        for net, join in joins.items():
            print(f"{GENERATOR}: {cell.name}: join {net} on {' and '.join(join['layers'])}, "
                  f"Metal3 tracks at {', '.join(f'{y:g}' for y in join['tracks_um']) or 'none'} um")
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
