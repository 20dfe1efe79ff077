import json
import os
import shutil
from pathlib import Path

import pytest

from rulix.layout import build_cell
from rulix.netlist import load, spice
from rulix.tech import Rules, Template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NAND3 = ROOT / "cells" / "ru_culg_nand3_1.toml"
TEMPLATE = json.loads((CASES / "layout_template.json").read_text())
RULES = json.loads((CASES / "layout_rules.json").read_text())
GRID = 5


def build(path, rules=RULES):
    return build_cell(load(path), Template.parse(TEMPLATE), Rules(rules), GRID)


@pytest.fixture(scope="session")
def nand3_built():
    return build(NAND3)


# ROUTED BLOCKS
def block_def(components: list[tuple[str, str]], side: int = 40000) -> str:
    """A routed block's DEF, as ORFS writes it, with a square die of the given side in dbu and the
    (name, master) components placed in a row."""
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN block ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {side} {side} ) ;",
             f"COMPONENTS {len(components)} ;"]
    lines += [f"    - {name} {master} + PLACED ( {1000 * index} 3780 ) N ;"
              for index, (name, master) in enumerate(components)]
    lines += ["END COMPONENTS", "END DESIGN", ""]
    return "\n".join(lines)


# SCHEMATICS
def schematic_in(folder: Path, toml: Path) -> Path:
    """The cell's netlist as rulix.netlist writes it, in a folder of its own, for a test that runs ngspice."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    path = folder / f"{toml.stem}.spice"
    path.write_text(spice(load(toml), f"cells/{toml.name}"))
    return path
