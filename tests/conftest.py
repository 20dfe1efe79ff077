import json
from pathlib import Path

import pytest

from rulix.layout import build_cell
from rulix.netlist import load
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
