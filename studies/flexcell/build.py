import hashlib
import json
import os
import re
import sys
import traceback
from importlib import metadata
from pathlib import Path

import klayout.db as db
from pdkmaster.design import library
from pdkmaster.io.klayout import export2db
from c4m.flexcell import factory
from c4m.pdk import ihpsg13g2

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "flexcell"
REFERENCE = "sg13g2_inv_1"
PACKAGES = ("c4m-flexcell", "c4m-pdk-ihpsg13g2", "PDKMaster", "pdkmaster-io-klayout", "klayout")

STOCK_CHOSEN = "every cell that StdCellFactory.add_default() adds, bar the Gallery, which only places the others"

# Each is (stock name, factory method, arguments), in add_default()'s order
STOCK = [
    ("fill", "fill", {}),
    ("tie", "fill", {"well_tie": True}),
    ("tie_diff", "fill", {"well_tie": True, "max_diff": True}),
    ("tie_poly", "fill", {"well_tie": True, "max_poly": True}),
    *[
        (name, "fill", arguments)
        for width in (2, 4)
        for name, arguments in (
            (f"fill_w{width}", {"width": width}),
            (f"tie_w{width}", {"well_tie": True, "width": width}),
            (f"tie_diff_w{width}", {"well_tie": True, "max_diff": True, "width": width}),
            (f"tie_poly_w{width}", {"well_tie": True, "max_poly": True, "width": width}),
        )
    ],
    ("diode_w1", "diode", {}),
    ("zero_x1", "zero", {}),
    ("one_x1", "one", {}),
    ("zeroone_x1", "zeroone", {}),
    ("decap_w0", "decap", {}),
    *[(f"inv_x{drive}", "inv", {"drive": drive}) for drive in (0, 1, 2, 4)],
    *[(f"buf_x{drive}", "buf", {"drive": drive}) for drive in (1, 2, 4)],
    *[
        (f"nand{inputs}_x{drive}", "nand", {"drive": drive, "inputs": inputs})
        for inputs in (2, 3, 4) for drive in (0, 1)
    ],
    *[(f"and{inputs}_x1", "and_", {"drive": 1, "inputs": inputs}) for inputs in (2, 3, 4)],
    *[
        (f"nor{inputs}_x{drive}", "nor", {"drive": drive, "inputs": inputs})
        for inputs in (2, 3, 4) for drive in (0, 1)
    ],
    *[(f"or{inputs}_x1", "or_", {"drive": 1, "inputs": inputs}) for inputs in (2, 3, 4)],
    ("mux2_x1", "mux", {}),
    ("and21nor_x0", "and21nor", {"drive": 0}),
    ("and21nor_x1", "and21nor", {"drive": 1}),
    ("or21nand_x0", "or21nand", {"drive": 0}),
    ("or21nand_x1", "or21nand", {"drive": 1}),
    ("xor2_x0", "xor", {}),
    ("nexor2_x0", "xor", {"inverted": True}),
    ("nsnrlatch_x0", "nsnrlatch", {"drive": 0}),
    ("nsnrlatch_x1", "nsnrlatch", {"drive": 1}),
    ("dff_x1", "dff", {}),
    ("dffnr_x1", "dffnr", {}),
]

OWN_HEIGHT_CHOSEN = (
    "the three cells that passed at this height in the first probe, with a NOR, a multiplexer and a flip-flop added"
)
OWN_HEIGHT_CELLS = ("tie", "inv_x1", "nand2_x1", "nor2_x1", "mux2_x1", "dff_x1")


class KitError(Exception):
    pass


# KIT ROW TEMPLATE
def kit_folder() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def read_site(lef: Path) -> tuple[float, float]:
    if not lef.is_file():
        raise KitError(f"{lef}: no such file")
    text = lef.read_text(errors="replace")

    # Every MACRO names CoreSite in a one-line SITE statement as well, so only
    # the SITE block that END CoreSite closes is read.
    block = re.search(r"^\s*SITE\s+CoreSite\s*$(.*?)^\s*END\s+CoreSite\b", text, re.M | re.S)
    size = block and re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block.group(1))
    if not size:
        raise KitError(f"{lef}: no SITE CoreSite with a SIZE")
    return float(size.group(1)), float(size.group(2))


def read_frame(gds: Path, height: float) -> dict:
    if not gds.is_file():
        raise KitError(f"{gds}: no such file")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(REFERENCE):
        raise KitError(f"{gds}: no cell {REFERENCE}")
    cell = layout.cell(REFERENCE)
    dbu = layout.dbu
    top = round(height / dbu)

    def region(name):
        number, datatype = ihpsg13g2.gds_layers[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            raise KitError(f"{REFERENCE} has no {name} ({number}/{datatype})")
        return db.Region(cell.begin_shapes_rec(index)).merged()

    # The rails are read in a strip one database unit wide at the left side,
    # where only the rail crosses the row edge.
    strip = db.Region(db.Box(0, -top, 1, 2 * top))
    rails = [polygon.bbox() for polygon in (region("Metal1") & strip).merged().each()]
    vss = [box for box in rails if box.bottom <= 0 <= box.top]
    vdd = [box for box in rails if box.bottom <= top <= box.top]
    if len(vss) != 1 or len(vdd) != 1:
        raise KitError(f"{REFERENCE} has no single Metal1 rail across each row edge")
    nwell = region("NWell").bbox()
    if nwell.empty():
        raise KitError(f"{REFERENCE} has no NWell")

    # c4m-flexcell draws its rails from the row edge inwards, so it is given
    # the part of the kit's rail that lies inside the cell.
    return {
        "vss_rail": round(vss[0].top * dbu, 3),
        "vdd_rail": round((top - vdd[0].bottom) * dbu, 3),
        "nwell_bottom": round(nwell.bottom * dbu, 3),
    }


# CANVASES
def kit_canvas(folder: Path) -> tuple[factory.StdCellCanvas, dict]:
    grid, height = read_site(folder / "lef" / "sg13g2_stdcell.lef")
    frame = read_frame(folder / "gds" / "sg13g2_stdcell.gds", height)
    own = ihpsg13g2.stdcellcanvas

    # The kit's row template sets the height, the grid, the rails and the
    # NWell edge. The transistors and their minimum widths stay those of the
    # package's own canvas, which keeps them in private attributes.
    canvas = factory.StdCellCanvas(
        tech=ihpsg13g2.tech,
        nmos=own.nmos, nmos_min_w=own._nmos_min_w,
        pmos=own.pmos, pmos_min_w=own._pmos_min_w,
        cell_height=height, cell_horplacement_grid=grid,
        m1_vssrail_width=frame["vss_rail"], m1_vddrail_width=frame["vdd_rail"],
        well_edge_height=frame["nwell_bottom"],
    )
    return canvas, describe(canvas, f"the kit's CoreSite and {REFERENCE}")


def describe(canvas: factory.StdCellCanvas, source: str) -> dict:
    return {
        "height": canvas._cell_height,
        "grid": canvas._cell_horplacement_grid,
        "vss_rail": canvas._m1_vssrail_width,
        "vdd_rail": canvas._m1_vddrail_width,
        "nwell_bottom": canvas._well_edge_height,
        "nmos": canvas.nmos.name,
        "pmos": canvas.pmos.name,
        "nmos_min_w": canvas._nmos_min_w,
        "pmos_min_w": canvas._pmos_min_w,
        "source": source,
    }


def suffix(height: float) -> str:
    return f"_h{round(height * 100)}"


# CELLS
def build_cells(canvas: factory.StdCellCanvas, wanted: list[tuple[str, str, dict]]) -> list[dict]:
    height = canvas._cell_height
    name_suffix = suffix(height)
    cells = factory.StdCellFactory(
        lib=library.RoutingGaugeLibrary(
            name=f"flexcell{name_suffix}", tech=ihpsg13g2.tech, routinggauge=canvas.routinggauge,
        ),
        cktfab=ihpsg13g2.cktfab, layoutfab=ihpsg13g2.layoutfab,
        canvas=canvas, name_suffix=name_suffix,
    )

    # Without time stamps a rebuild of an unchanged cell gives the same file
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False

    records = []
    for stock, method, arguments in wanted:
        name = stock + name_suffix
        record = {
            "name": name, "stock": stock, "height": height,
            "built": False, "gds": None, "sha256": None, "error": None,
        }
        records.append(record)
        try:
            cell = getattr(cells, method)(**arguments)
            if cell.name != name:
                raise RuntimeError(f"the factory named the cell {cell.name}, not {name}")
            layout = export2db(
                cell, gds_layers=ihpsg13g2.gds_layers, textgds_layers=ihpsg13g2.textgds_layers,
                add_pin_label=True,
            )
        except Exception as error:
            record["error"] = message(error)
            print(f"{name}: not built: {record['error']}")
            continue
        path = OUT / f"{name}.gds"
        layout.write(str(path), options)
        gds = str(path.relative_to(ROOT))
        record.update(built=True, gds=gds, sha256=hashlib.sha256(path.read_bytes()).hexdigest())
        print(f"{name}: {gds}")
    return records


def message(error: Exception) -> str:
    # Some generators stop on a bare assert, whose message is empty, so the
    # place it was raised is kept as well.
    frame = traceback.extract_tb(error.__traceback__)[-1]
    text = str(error).strip() or "(no message)"
    return f"{type(error).__name__}: {text} ({Path(frame.filename).name}:{frame.lineno})"


# ENTRY POINT
def main() -> int:
    try:
        kit, frame = kit_canvas(kit_folder())
    except KitError as error:
        print(f"build.py: {error}", file=sys.stderr)
        return 1

    OUT.mkdir(parents=True, exist_ok=True)
    for old in OUT.glob("*.gds"):
        old.unlink()

    own = ihpsg13g2.stdcellcanvas
    by_name = {stock: (stock, method, arguments) for stock, method, arguments in STOCK}
    records = build_cells(kit, STOCK)
    records += build_cells(own, [by_name[stock] for stock in OWN_HEIGHT_CELLS])

    frames = [
        frame | {"chosen": STOCK_CHOSEN},
        describe(own, "c4m.pdk.ihpsg13g2.stdcellcanvas") | {"chosen": OWN_HEIGHT_CHOSEN},
    ]
    manifest = {
        "packages": {name: metadata.version(name) for name in PACKAGES},
        "canvases": frames,
        "cells": records,
    }
    (OUT / "cells.json").write_text(json.dumps(manifest, indent=1) + "\n")

    built = sum(record["built"] for record in records)
    print(f"{built} of {len(records)} cells built, manifest {(OUT / 'cells.json').relative_to(ROOT)}")
    return 0 if built else 1


if __name__ == "__main__":
    sys.exit(main())
