import argparse
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"

LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal2.pin": "Metal2.pin",
    "Metal2.text": "Metal2.text",
    "Via2": "Via2.drawing",
    "Metal3": "Metal3.drawing",
    "NWell": "NWell.drawing",
    "pSD": "pSD.drawing",
    "prBoundary": "prBoundary.boundary",
}

# Kit cells differ in how far NWell and pSD reach past their sides
# (sg13g2_and2_2 draws its VSS tap pSD 0.03 um past the right side,
# sg13g2_ebufn_2 0.30 um). The overhang lies over the neighbour's band of the
# same layer and does not change abutment, so we take the value most cells
# draw instead of stopping.
OVERHANGS = ("the VSS tap pSD overhang", "the PMOS pSD overhang", "the NWell overhang")


class TemplateError(Exception):
    pass


# KIT FILES

def kit_paths() -> dict[str, Path]:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    library = kit / "libs.ref" / "sg13g2_stdcell"
    return {
        "gds": library / "gds" / "sg13g2_stdcell.gds",
        "lef": library / "lef" / "sg13g2_stdcell.lef",
        "lyp": kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp",
    }


def read_bytes(path: Path) -> bytes:
    try:
        return path.read_bytes()
    except OSError as error:
        raise TemplateError(f"{path}: {error.strerror.lower()}") from error


def read_site(path: Path) -> tuple[float, float]:
    text = read_bytes(path).decode("utf-8", errors="replace")

    # Every MACRO also names CoreSite in a one-line SITE statement, so only a
    # SITE block closed by END CoreSite counts.
    block = re.search(r"^\s*SITE\s+CoreSite\s*$(.*?)^\s*END\s+CoreSite\b", text, re.M | re.S)
    if not block:
        raise TemplateError(f"{path}: no SITE CoreSite")
    size = re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block.group(1))
    if not size:
        raise TemplateError(f"{path}: SITE CoreSite has no SIZE")
    return float(size.group(1)), float(size.group(2))


def read_layers(path: Path) -> dict[str, tuple[int, int]]:
    try:
        root = ElementTree.fromstring(read_bytes(path))
    except ElementTree.ParseError as error:
        raise TemplateError(f"{path}: {error}") from error

    found = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and source:
            found.setdefault(name, (int(source.group(1)), int(source.group(2))))

    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in found:
            raise TemplateError(f"{path}: no layer {name}")
        layers[key] = found[name]
    return layers


def read_gds(path: Path) -> db.Layout:
    if not path.is_file():
        raise TemplateError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"{path}: {error}") from error
    if layout.cells() == 0:
        raise TemplateError(f"{path}: no cells")
    return layout


# SIDE EDGES

def read_cell(layout: db.Layout, cell: db.Cell, layers: dict) -> tuple[list, dict]:
    def region(key):
        index = layout.find_layer(*layers[key])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    boundary = region("prBoundary")
    if boundary.is_empty():
        raise TemplateError(f"{cell.name} has no prBoundary")
    box = boundary.bbox()
    width, height = box.width(), box.height()
    shapes = {key: region(key).moved(-box.left, -box.bottom) for key in ("Metal1", "Activ", "pSD", "NWell", "Cont")}
    readings = [("the cell height", "", height)]

    # A strip one database unit wide just inside each side
    for side, x, inward in (("left", 0, 1), ("right", width, -1)):
        place = f" at its {side} side"
        strip = db.Region(db.Box(x, -height, x + inward, 2 * height))

        def span(key, y, what):
            for polygon in (shapes[key] & strip).merged().each():
                if polygon.bbox().bottom <= y <= polygon.bbox().top:
                    return polygon.bbox().bottom, polygon.bbox().top
            raise TemplateError(f"{cell.name} has no {what}{place}")

        # How far the band of a side span reaches past the side
        def reach(key, low_high):
            extent = shapes[key].bbox()
            band = db.Region(db.Box(extent.left, low_high[0], extent.right, low_high[1]))
            found = (shapes[key] & band).merged().interacting(strip).bbox()
            return -found.left if side == "left" else found.right - width

        vss_rail = span("Metal1", 0, "Metal1 across the bottom edge")
        vdd_rail = span("Metal1", height, "Metal1 across the top edge")
        vss_tap = span("Activ", 0, "Activ across the bottom edge")
        vdd_tap = span("Activ", height, "Activ across the top edge")
        vss_psd = span("pSD", 0, "pSD across the bottom edge")
        nwell = span("NWell", height, "NWell across the top edge")

        pmos = [
            (polygon.bbox().bottom, polygon.bbox().top)
            for polygon in (shapes["pSD"] & strip).merged().each()
            if polygon.bbox().bottom > vss_psd[1]
        ]
        if len(pmos) != 1:
            raise TemplateError(f"{cell.name} has {len(pmos)} pSD spans above the VSS tap{place}, not one")

        readings += [
            ("the Metal1 rail on the bottom edge", place, vss_rail),
            ("the Metal1 rail on the top edge", place, vdd_rail),
            ("the VSS tap Activ", place, vss_tap),
            ("the VDD tap Activ", place, vdd_tap),
            ("the VSS tap pSD", place, vss_psd),
            ("the PMOS pSD", place, pmos[0]),
            ("the NWell", place, nwell),
            ("the VSS tap Activ inset", place, -reach("Activ", vss_tap)),
            ("the VDD tap Activ inset", place, -reach("Activ", vdd_tap)),
            ("the VSS tap pSD overhang", place, reach("pSD", vss_psd)),
            ("the PMOS pSD overhang", place, reach("pSD", pmos[0])),
            ("the NWell overhang", place, reach("NWell", nwell)),
        ]

    # Tap contact centres
    rows = {}
    for rail, name, tap in ((0, "VSS", vss_tap), (height, "VDD", vdd_tap)):
        row = db.Region(db.Box(0, tap[0], width, tap[1]))
        centres = [polygon.bbox().center() for polygon in shapes["Cont"].inside(row).each()]
        for centre in centres:
            if centre.y != rail:
                raise TemplateError(
                    f"{cell.name} has a {name} tap contact off the rail centre line at x = {centre.x * layout.dbu:.3f} um"
                )
        rows[name] = sorted(centre.x for centre in centres)
    return readings, rows


def agree(gds: Path, what: str, readings: list, dbu: float):
    if not readings:
        raise TemplateError(f"{gds}: no cell shows {what}")
    common = Counter(value for _, _, value in readings).most_common(1)[0][0]
    for cell, place, value in readings:
        if value != common:
            raise TemplateError(
                f"{gds}: {cell} has {what} at {show(value, dbu)}{place}, where the other cells have {show(common, dbu)}"
            )
    return common


def show(value, dbu: float) -> str:
    if isinstance(value, tuple):
        return " to ".join(f"{v * dbu:.3f}" for v in value) + " um"
    return f"{value * dbu:.3f} um"


# TEMPLATE

def build(gds: Path, lef: Path, lyp: Path) -> dict:
    site_width, site_height = read_site(lef)
    layers = read_layers(lyp)
    layout = read_gds(gds)
    dbu = layout.dbu

    seen = defaultdict(list)
    rows = {}
    for cell in layout.top_cells():
        try:
            readings, rows[cell.name] = read_cell(layout, cell, layers)
        except TemplateError as error:
            raise TemplateError(f"{gds}: {error}") from error
        for what, place, value in readings:
            seen[what].append((cell.name, place, value))
    value = {what: agree(gds, what, readings, dbu) for what, readings in seen.items() if what not in OVERHANGS}
    for what in OVERHANGS:
        value[what] = Counter(reach for _, _, reach in seen[what]).most_common(1)[0][0]

    height = value["the cell height"]
    if round(site_height / dbu) != height:
        raise TemplateError(f"{lef}: CoreSite is {site_height} um high, where the cells in {gds} are {show(height, dbu)}")

    # Rail and tap consistency
    vss_rail, vdd_rail = value["the Metal1 rail on the bottom edge"], value["the Metal1 rail on the top edge"]
    if vss_rail[0] + vss_rail[1] != 0 or vdd_rail[0] + vdd_rail[1] != 2 * height:
        raise TemplateError(f"{gds}: the Metal1 rails are not centred on the cell edges")
    if vss_rail[1] - vss_rail[0] != vdd_rail[1] - vdd_rail[0]:
        raise TemplateError(f"{gds}: the VSS and VDD Metal1 rails differ in width")
    if value["the VSS tap Activ inset"] != value["the VDD tap Activ inset"]:
        raise TemplateError(f"{gds}: the VSS and VDD tap Activ strips end at different insets")

    # Tap contact grid
    gaps = [
        (name, f" on the {rail} rail", min(b - a for a, b in zip(row, row[1:])))
        for name, cell_rows in rows.items()
        for rail, row in cell_rows.items()
        if len(row) > 1
    ]
    pitch = agree(gds, "a tap contact pitch", gaps, dbu)

    offsets = []
    for name, cell_rows in rows.items():
        for rail, row in cell_rows.items():
            offsets += [(name, f" on the {rail} rail at x = {x * dbu:.3f} um", x % pitch) for x in row]
    offset = agree(gds, "a tap contact offset", offsets, dbu)

    def um(length):
        return round(length * dbu, 3)

    def pair(span):
        return [um(span[0]), um(span[1])]

    return {
        "generator": "rulix.template",
        "kit": KIT,
        "height": um(height),
        "site": {"name": "CoreSite", "width": round(site_width, 3)},
        "layers": {key: list(number) for key, number in layers.items()},
        "rail": {"width": um(vss_rail[1] - vss_rail[0])},
        "tap": {
            "vss": {"activ": pair(value["the VSS tap Activ"]), "psd": pair(value["the VSS tap pSD"])},
            "vdd": {"activ": pair(value["the VDD tap Activ"])},
            "side_inset": um(value["the VSS tap Activ inset"]),
            "psd_side_overhang": um(value["the VSS tap pSD overhang"]),
            "contact_pitch": um(pitch),
            "contact_offset": um(offset),
        },
        "nwell": {
            "bottom": um(value["the NWell"][0]),
            "top": um(value["the NWell"][1]),
            "side_overhang": um(value["the NWell overhang"]),
        },
        "psd": {"pmos": pair(value["the PMOS pSD"]), "side_overhang": um(value["the PMOS pSD overhang"])},
    }


def dumps(template: dict) -> str:
    # One key a line, so that the first line names the generator
    lines = [f"{json.dumps(key)}: {json.dumps(item)}" for key, item in template.items()]
    return "{" + ",\n ".join(lines) + "}\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rulix.template")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--lef", type=Path)
    parser.add_argument("--lyp", type=Path)
    args = parser.parse_args(argv)

    try:
        paths = {"gds": args.gds, "lef": args.lef, "lyp": args.lyp}
        if None in paths.values():
            paths = {key: path or kit_paths()[key] for key, path in paths.items()}
        template = build(**paths)
    except TemplateError as error:
        print(f"rulix.template: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(dumps(template))
    return 0


if __name__ == "__main__":
    sys.exit(main())
