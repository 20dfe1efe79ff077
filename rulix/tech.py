import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

DBU = 0.001


class LayoutError(Exception):
    pass


def to_dbu(value) -> int:
    return int(round(float(value) / DBU))


def read_json(path: Path, what: str) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LayoutError(f"{path}: cannot read the {what}: {error}") from error
    if not isinstance(data, dict):
        raise LayoutError(f"{path}: the {what} is not a JSON object")
    return data


# RULE TABLE
class Rules:
    """Rule values of the merged table, in database units."""

    def __init__(self, table: dict, source: str = "rule table"):
        values = table.get("values") if isinstance(table, dict) else None
        if not isinstance(values, dict):
            raise LayoutError(f"{source}: no 'values'")
        self.source = source
        self.values = values

    def um(self, name: str) -> float:
        if name not in self.values:
            raise LayoutError(f"{self.source}: rule {name} is missing")
        value = self.values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise LayoutError(f"{self.source}: rule {name} is not a length ({value!r})")
        return float(value)

    def __getitem__(self, name: str) -> int:
        return to_dbu(self.um(name))

    def area(self, name: str) -> int:
        return int(round(self.um(name) / DBU / DBU))


# ROW TEMPLATE
LAYER_NAMES = (
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text",
    "Via1", "Metal2", "Via2", "Metal3", "NWell", "pSD", "prBoundary",
)


@dataclass(frozen=True)
class Template:
    height: int
    site_name: str
    site: int
    layers: dict
    rail: int
    vss_activ: tuple[int, int]
    vss_psd: tuple[int, int]
    vdd_activ: tuple[int, int]
    tap_inset: int
    tap_psd_overhang: int
    tap_pitch: int
    tap_offset: int
    nwell: tuple[int, int]
    nwell_overhang: int
    psd: tuple[int, int]
    psd_overhang: int

    @staticmethod
    def parse(data: dict, source: str = "template") -> "Template":
        def get(*path):
            item = data
            for key in path:
                if not isinstance(item, dict) or key not in item:
                    raise LayoutError(f"{source}: no {'.'.join(path)}")
                item = item[key]
            return item

        def length(*path):
            value = get(*path)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LayoutError(f"{source}: {'.'.join(path)} is not a number ({value!r})")
            return to_dbu(value)

        def span(*path):
            value = get(*path)
            if (not isinstance(value, list) or len(value) != 2
                    or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)
                    or value[0] >= value[1]):
                raise LayoutError(f"{source}: {'.'.join(path)} is not a span ({value!r})")
            return to_dbu(value[0]), to_dbu(value[1])

        layers = {}
        for name in LAYER_NAMES:
            pair = get("layers", name)
            if (not isinstance(pair, list) or len(pair) != 2
                    or not all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in pair)):
                raise LayoutError(f"{source}: layer {name} is not a layer/datatype pair ({pair!r})")
            layers[name] = tuple(pair)

        template = Template(
            height=length("height"),
            site_name=str(get("site", "name")),
            site=length("site", "width"),
            layers=layers,
            rail=length("rail", "width"),
            vss_activ=span("tap", "vss", "activ"),
            vss_psd=span("tap", "vss", "psd"),
            vdd_activ=span("tap", "vdd", "activ"),
            tap_inset=length("tap", "side_inset"),
            tap_psd_overhang=length("tap", "psd_side_overhang"),
            tap_pitch=length("tap", "contact_pitch"),
            tap_offset=length("tap", "contact_offset"),
            nwell=(length("nwell", "bottom"), length("nwell", "top")),
            nwell_overhang=length("nwell", "side_overhang"),
            psd=span("psd", "pmos"),
            psd_overhang=length("psd", "side_overhang"),
        )
        if template.height <= 0 or template.site <= 0 or template.rail <= 0 or template.tap_pitch <= 0:
            raise LayoutError(f"{source}: height, site, rail and tap pitch must be positive")
        if not template.nwell[0] < template.height < template.nwell[1]:
            raise LayoutError(f"{source}: the NWell does not cross the VDD edge")
        return template


# MANUFACTURING GRID
def kit_tech_lef() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def manufacturing_grid(path: Path | None = None) -> int:
    path = Path(path) if path else kit_tech_lef()
    try:
        text = path.read_text()
    except OSError as error:
        raise LayoutError(f"{path}: cannot read the manufacturing grid: {error}") from error
    match = re.search(r"^\s*MANUFACTURINGGRID\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise LayoutError(f"{path}: no MANUFACTURINGGRID")
    grid = to_dbu(match.group(1))
    if grid <= 0:
        raise LayoutError(f"{path}: MANUFACTURINGGRID is not positive")
    return grid


def snap_up(value: float, grid: int) -> int:
    return int(math.ceil(value / grid - 1e-9)) * grid


def snap_down(value: float, grid: int) -> int:
    return int(math.floor(value / grid + 1e-9)) * grid
