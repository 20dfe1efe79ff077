import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from rulix.char import read
from rulix.char.logic import CharError
from rulix.readme import ReadmeError, layout_path, read_record

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
# The kit's nearest single cell, and the kit cells that give the same function with both outputs
NEAREST_KIT_CELL = {
    "ru_culg_nand3_1": "sg13g2_nand3_1",
    "ru_culg_xor3_1": "sg13g2_xor2_1",
    "ru_culg_lat_1": "sg13g2_dlhq_1",
    "ru_cnt_bit_1": "sg13g2_dfrbp_1",
}
SAME_FUNCTION = {
    "ru_culg_nand3_1": ("sg13g2_nand3_1", "sg13g2_inv_1"),
    "ru_culg_xor3_1": ("sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_inv_1"),
    "ru_culg_lat_1": ("sg13g2_dlhq_1", "sg13g2_inv_1"),
    "ru_cnt_bit_1": ("sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_dfrbp_1", "sg13g2_inv_1"),
}
RATIO_ROWS = {
    "ru_culg_nand3_1": ("ratio_culg_nand3", "ratio_guard_culg_nand3"),
    "ru_culg_xor3_1": ("ratio_culg_xor3", "ratio_guard_culg_xor3"),
    "ru_culg_lat_1": ("ratio_culg_lat", "ratio_guard_culg_lat"),
    "ru_cnt_bit_1": ("ratio_cnt_bit", "ratio_guard_cnt_bit"),
}
RATIO_PLACES = ("tt temp=-40", "tt temp=125", "ss temp=-40", "ss temp=125", "ss_cold temp=-40", "ss_cold temp=125",
                "sf_cold temp=-40", "sf_cold temp=125")
GUARD_PLACE = "sf_cold temp=-40 vdd=1.03"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
STEP = re.compile(r"^step (\S+): ([0-9.]+) s \(exit (\d+)\)$")
KIT_TYPICAL_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_PREFIX = "sg13g2_"
OUR_PREFIX = "ru_"
# Index points of both the kit's grid and ours, in ns and pF
POINT_SLEW = 0.0966
POINT_LOAD = 0.0234
LIBERTY_UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V"}
LIBERTY_LOAD_UNIT = [["1", "pf"]]
PS_PER_NS = 1000.0
# Liberty energy is in pJ, from its volt and picofarad
FJ_PER_PJ = 1000.0
MEDIAN_LIMIT_PCT = 10.0
CORNERS = ("tt", "ss", "ss_cold", "sf_cold")
# Checks whose items run to hundreds, which are counted rather than listed
COUNTED_CHECKS = ("logic", "liberty", "arcs")
REFERENCE_CORNERS = ("tt", "ss")
PLANNED_CELLS = 11
BUDGET_CORE_MINUTES = 100.0
# The cells that the ORFS study routed
STUDY_CELLS = ("ru_culg_nand3_1", "ru_culg_xor3_1", "ru_culg_lat_1")
# The plan's figure for one composite cell over the four corners
COMPOSITE_CORE_MINUTES = 10.0
LANDING_GENERATOR = "rulix.landing"
STUDY_GENERATOR = "studies/pin_access/report.py"
STUDY_COMMAND = "studies/pin_access/run.sh"
STUDY_REPORT = "studies/pin_access/report.md"
STUDY_RUNS = ("u55", "u70")
STUDY_KEYS = ("utilisation_requested_pct", "utilisation_pct", "started_utc", "commit", "machine_cores", "routed",
              "stopped_in", "drt0073_messages", "violations_left", "least_access_points", "metal2_um",
              "via1_on_our_pins")
# Figures that only a run which routed has
ROUTED_KEYS = ("violations_left", "least_access_points", "metal2_um", "via1_on_our_pins")


class ResultsError(Exception):
    pass


@dataclass
class Figures:
    delay_ps: float
    arc: str
    energy_fj: float
    leakage_pw: float


@dataclass
class Budget:
    ours: dict  # cell -> corner -> core-seconds
    kit: dict
    means: dict  # corner -> mean of our cells
    planned_minutes: float
    share: float


def read_report(path: Path) -> dict:
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from error
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise ResultsError(f"{path}: no '{key}'")
    return report


def read_steps(path: Path) -> list[tuple[str, float, int]]:
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ResultsError(f"{path}: {error}") from error
    steps = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = STEP.match(line.strip())
        if not match:
            raise ResultsError(f"{path}:{number}: cannot read '{line}'")
        steps.append((match[1], float(match[2]), int(match[3])))
    if not steps:
        raise ResultsError(f"{path}: no steps")
    return steps


def kit_areas(path: Path) -> dict[str, float]:
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ResultsError(f"{path}: {error}") from error
    areas, macro = {}, None
    for line in lines:
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            macro = words[1]
        elif macro and len(words) == 5 and words[0] == "SIZE" and words[2] == "BY" and words[4] == ";":
            try:
                areas[macro] = float(words[1]) * float(words[3])
            except ValueError as error:
                raise ResultsError(f"{path}: cannot read the size of {macro}: {line.strip()}") from error
            macro = None
    return areas


def cell_areas(report: dict, kit: dict[str, float]) -> list[tuple]:
    rows = []
    for cell, nearest in NEAREST_KIT_CELL.items():
        figure = f"{cell}.area_um2"
        if figure not in report["figures"]:
            raise ResultsError(f"report has no figure {figure}")
        for kit_cell in (nearest, *SAME_FUNCTION[cell]):
            if kit_cell not in kit:
                raise ResultsError(f"the kit's LEF has no size for {kit_cell}")
        same = sum(kit[kit_cell] for kit_cell in SAME_FUNCTION[cell])
        rows.append((cell, float(report["figures"][figure]), nearest, kit[nearest], SAME_FUNCTION[cell], same))
    return rows


def read_values(path: Path) -> dict[tuple[str, str], float]:
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ResultsError(f"{path}: {error}") from error
    if not rows or tuple(rows[0]) != VALUE_COLUMNS:
        raise ResultsError(f"{path}: the first line is not {','.join(VALUE_COLUMNS)}")
    values = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUE_COLUMNS):
            raise ResultsError(f"{path}:{number}: cannot read {row}")
        try:
            values[row[0], row[1]] = float(row[2])
        except ValueError as error:
            raise ResultsError(f"{path}:{number}: '{row[2]}' is no number") from error
    return values


def ratio_rows(values: dict[tuple[str, str], float]) -> list[tuple[str, list[float], float]]:
    rows = []
    for cell, (row, guard) in RATIO_ROWS.items():
        figures = []
        for where in RATIO_PLACES:
            if (row, where) not in values:
                raise ResultsError(f"the run has no value of {row} at {where}")
            figures.append(values[row, where])
        if (guard, GUARD_PLACE) not in values:
            raise ResultsError(f"the run has no value of {guard} at {GUARD_PLACE}")
        rows.append((cell, figures, values[guard, GUARD_PLACE]))
    return rows


# CHARACTERISATION
def read_liberty(path: Path) -> read.Group:
    try:
        library = read.library(path)
    except CharError as error:
        raise ResultsError(str(error)) from error
    for name, unit in LIBERTY_UNITS.items():
        if library.attributes.get(name) != unit:
            raise ResultsError(f"{path}: {name} is {library.attributes.get(name)}, not {unit}")
    if library.complex.get("capacitive_load_unit") != LIBERTY_LOAD_UNIT:
        raise ResultsError(f"{path}: the capacitive load unit is not 1 pF")
    return library


def slowest(delays: list[tuple[float, str]]) -> tuple[float, str]:
    if not delays:
        raise ResultsError("no delays to pick the slowest of")
    return max(delays, key=lambda delay: delay[0])


def outputs(cell: read.Group) -> list[read.Group]:
    found = [pin for pin in cell.each("pin") if pin.attributes.get("direction") == "output"]
    if not found:
        raise ResultsError(f"{cell.arguments[0]} has no output pin")
    return found


def at_point(group: read.Group, templates: dict) -> float:
    """A table's value at the shared point. A scalar table, such as the kit flip-flop's reset power, holds one
    value for every point."""
    if group.arguments[:1] == ["scalar"]:
        rows = group.complex.get("values", [[]])[0]
        found = [value for row in rows for value in read.numbers(row, f"{group.kind} (scalar)")]
        if len(found) != 1:
            raise ResultsError(f"{group.kind} (scalar) holds {len(found)} values, not one")
        return found[0]
    return read.table(group, templates).at(POINT_SLEW, POINT_LOAD)


def arc_delays(cell: read.Group, templates: dict) -> list[tuple[float, str]]:
    delays = []
    for pin in outputs(cell):
        for timing in pin.each("timing"):
            if "related_pin" not in timing.attributes:
                raise ResultsError(f"{cell.arguments[0]}: a timing group of {pin.arguments[0]} has no related_pin")
            name = f"{timing.attributes['related_pin']} to {pin.arguments[0]}"
            condition = f", when {timing.attributes['when']}" if "when" in timing.attributes else ""
            # A clear or preset arc, such as the kit flip-flop's RESET_B to Q, has one edge only
            tables = [(kind, edge) for kind, edge in (("cell_rise", "rise"), ("cell_fall", "fall"))
                      if timing.each(kind)]
            if not tables:
                raise ResultsError(f"{cell.arguments[0]}: the {name} timing group has neither cell_rise nor "
                                   f"cell_fall")
            for kind, edge in tables:
                value = at_point(timing.one(kind), templates)
                delays.append((value * PS_PER_NS, f"{name}, {edge}{condition}"))
    return delays


def edge_energy(cell: read.Group, templates: dict) -> float:
    by_pin = {}
    for pin in outputs(cell):
        groups = {}
        for group in pin.each("internal_power"):
            if "related_pin" not in group.attributes:
                raise ResultsError(f"{cell.arguments[0]}: an internal_power group of {pin.arguments[0]} "
                                f"has no related_pin")
            groups.setdefault(group.attributes["related_pin"], []).append(group)

        # The kit gives some edges' energy under when conditions beside the
        # unconditional figure. Only the unconditional group is taken, since
        # adding the others would count one edge more than once.
        for related, found in groups.items():
            plain = [group for group in found if "when" not in group.attributes]
            if len(plain) != 1:
                raise ResultsError(f"{cell.arguments[0]}: {len(plain)} internal_power groups from {related} to "
                                f"{pin.arguments[0]} without a condition")
            energy = sum(at_point(plain[0].one(kind), templates)
                         for kind in ("rise_power", "fall_power"))
            by_pin[related] = by_pin.get(related, 0.0) + energy
    if not by_pin:
        raise ResultsError(f"{cell.arguments[0]} has no internal_power group on an output")
    return statistics.mean(by_pin.values()) * FJ_PER_PJ


def cell_figures(library: read.Group, templates: dict, name: str) -> Figures:
    cell = library.one("cell", name)
    delay, arc = slowest(arc_delays(cell, templates))
    return Figures(delay_ps=delay, arc=arc, energy_fj=edge_energy(cell, templates),
                   leakage_pw=cell.number("cell_leakage_power"))


def liberty_figures(path: Path, cells) -> dict[str, Figures]:
    library = read_liberty(path)
    try:
        templates = read.templates(library)
        return {name: cell_figures(library, templates, name) for name in cells}
    except (CharError, ResultsError) as error:
        raise ResultsError(f"{path}: {error}") from error


def characterisation_rows(ours: dict[str, Figures], kit: dict[str, Figures]) -> list[tuple]:
    rows = []
    for cell, nearest in NEAREST_KIT_CELL.items():
        if cell not in ours:
            raise ResultsError(f"our Liberty has no figures for {cell}")
        if nearest not in kit:
            raise ResultsError(f"the kit's Liberty has no figures for {nearest}")
        rows.append((cell, ours[cell], nearest, kit[nearest]))
    return rows


# REFERENCE AND BUDGET
def read_json(path: Path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"{path}: {error}") from error


def finite(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResultsError(f"{where}: '{value}' is no number")
    return float(value)


def read_reference(path: Path) -> dict:
    data = read_json(path)
    if not isinstance(data, dict) or not isinstance(data.get("rows"), list) or not isinstance(data.get("misses"), list):
        raise ResultsError(f"{path}: no list of rows and of misses")
    if not data["rows"]:
        raise ResultsError(f"{path}: no rows")
    if not isinstance(data.get("coarse"), list) or not data["coarse"]:
        raise ResultsError(f"{path}: no coarse-grid rows")
    rows = [error_row(row, f"{path}: row {number}") for number, row in enumerate(data["rows"], 1)]
    coarse = [error_row(row, f"{path}: coarse row {number}") for number, row in enumerate(data["coarse"], 1)]

    misses = [f"{row['cell']} {kind} at {row['corner']}" for row in rows for kind in ("delay", "slew")
              if row[kind]["median_pct"] > MEDIAN_LIMIT_PCT]
    if sorted(misses) != sorted(str(miss) for miss in data["misses"]):
        raise ResultsError(f"{path}: the listed misses ({', '.join(map(str, data['misses'])) or 'none'}) are not "
                           f"the medians beyond {MEDIAN_LIMIT_PCT:g} % ({', '.join(misses) or 'none'})")
    return {"rows": rows, "coarse": coarse, "misses": misses}


def error_cells(row: dict) -> str:
    delay, slew = row["delay"], row["slew"]
    return (f"{delay['median_pct']:.2f} | {delay['worst_pct']:.2f} | {delay['worst_at']} | {slew['median_pct']:.2f} "
            f"| {slew['worst_pct']:.2f} | {slew['worst_at']}")


def error_row(row, where: str) -> dict:
    try:
        entry = {"cell": str(row["cell"]), "corner": str(row["corner"])}
        for kind in ("delay", "slew"):
            entry[kind] = {"median_pct": finite(row[kind]["median_pct"], where),
                           "worst_pct": finite(row[kind]["worst_pct"], where),
                           "worst_at": str(row[kind]["worst_at"])}
    except KeyError as error:
        raise ResultsError(f"{where} has no {error}") from error
    except TypeError as error:
        raise ResultsError(f"{where} is not a cell's figures at a corner") from error
    return entry


def read_seconds(path: Path) -> dict[tuple[str, str], float]:
    data = read_json(path)
    if not isinstance(data, dict) or not data:
        raise ResultsError(f"{path}: no core-seconds")
    seconds = {}
    for key, value in data.items():
        words = key.split()
        if len(words) != 2:
            raise ResultsError(f"{path}: '{key}' is not a cell and a corner")
        seconds[words[0], words[1]] = finite(value, f"{path}: {key}")
        if seconds[words[0], words[1]] <= 0:
            raise ResultsError(f"{path}: {key} took {value} core-seconds")
    return seconds


def budget(seconds: dict[tuple[str, str], float]) -> Budget:
    ours = {cell: {} for cell in NEAREST_KIT_CELL}
    kit = {}
    for (cell, corner), value in sorted(seconds.items()):
        if corner not in CORNERS:
            raise ResultsError(f"core-seconds of {cell} at {corner}, which is not one of {', '.join(CORNERS)}")
        # A cell of ours with no nearest kit cell, such as a composite, counts in the budget too
        if cell in ours or cell.startswith(OUR_PREFIX):
            ours.setdefault(cell, {})[corner] = value
        elif cell.startswith(KIT_PREFIX):
            kit.setdefault(cell, {})[corner] = value
        else:
            raise ResultsError(f"core-seconds of {cell}, which is neither one of our cells nor a kit cell")
    if not kit:
        raise ResultsError("no core-seconds of a reference cell")
    for cells, corners in ((ours, CORNERS), (kit, REFERENCE_CORNERS)):
        for cell, found in cells.items():
            for corner in corners:
                if corner not in found:
                    raise ResultsError(f"no core-seconds of {cell} at {corner}")

    means = {corner: statistics.mean(ours[cell][corner] for cell in ours) for corner in CORNERS}
    minutes = PLANNED_CELLS * sum(means.values()) / 60
    return Budget(ours=ours, kit=kit, means=means, planned_minutes=minutes, share=minutes / BUDGET_CORE_MINUTES)


def listed(items: list[str]) -> str:
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def budget_lines(title: str, cells: dict) -> list[str]:
    lines = []
    for cell, found in cells.items():
        figures = [f"{found[corner]:.1f}" if corner in found else "not run" for corner in CORNERS]
        lines.append(f"| {cell} | " + " | ".join(figures) + f" | {sum(found.values()):.1f} |")
    sums = []
    for corner in CORNERS:
        found = [entry[corner] for entry in cells.values() if corner in entry]
        sums.append(f"{sum(found):.1f}" if found else "not run")
    total = sum(sum(found.values()) for found in cells.values())
    lines.append(f"| {title} | " + " | ".join(sums) + f" | {total:.1f} |")
    return lines


def recorded(value) -> str:
    if value is None:
        return "not recorded"
    return f"{value:.1f}" if isinstance(value, float) else str(value)


def passed_items(report: dict) -> list[tuple[str, str, str]]:
    rows = []
    for name, check in sorted(report["checks"].items()):
        if name in COUNTED_CHECKS:
            continue
        for item in check.get("items", []):
            if item.get("status") == "pass":
                rows.append((name, item.get("name", "?"), item.get("text", "")))
    return rows


def counted_items(report: dict) -> list[tuple[str, str, str, int, int]]:
    """Passed and total items of the model checks, a cell and corner at a time. An item
    named by a corner alone belongs to the library."""
    counts = {}
    for name in COUNTED_CHECKS:
        for item in report["checks"].get(name, {}).get("items", []):
            parts = item.get("name", "?").split("/")
            if parts[0] in CORNERS:
                cell, corner = "library", parts[0]
            else:
                cell, corner = parts[0], parts[1] if len(parts) > 1 and parts[1] in CORNERS else "all"
            passed, total = counts.get((name, cell, corner), (0, 0))
            counts[name, cell, corner] = (passed + (item.get("status") == "pass"), total + 1)
    return [(check, cell, corner, passed, total) for (check, cell, corner), (passed, total) in sorted(counts.items())]


# PIN ACCESS
def count(value, where: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ResultsError(f"{where}: '{value}' is not a count")
    return value


def word(value, where: str) -> str:
    if not isinstance(value, str) or not value.strip():
        raise ResultsError(f"{where}: '{value}' is not a name")
    return value


def fields(data, keys, where: str) -> dict:
    if not isinstance(data, dict):
        raise ResultsError(f"{where} is not an object")
    missing = [key for key in keys if key not in data]
    if missing:
        raise ResultsError(f"{where} has no {', '.join(repr(key) for key in missing)}")
    return data


def read_landings(path: Path) -> dict:
    data = fields(read_json(path), ("generator", "grid_um", "least_landings", "short", "cells"), str(path))
    if data["generator"] != LANDING_GENERATOR:
        raise ResultsError(f"{path}: not written by {LANDING_GENERATOR}")
    least = count(data["least_landings"], f"{path}: least_landings")
    if least < 1:
        raise ResultsError(f"{path}: least_landings is {least}")
    grid = finite(data["grid_um"], f"{path}: grid_um")
    if grid <= 0:
        raise ResultsError(f"{path}: grid_um is {grid:g}")

    # A short pin is refused rather than tabulated, since the landing check
    # fails the run that has one.
    if not isinstance(data["short"], list):
        raise ResultsError(f"{path}: 'short' is not a list")
    if data["short"]:
        raise ResultsError(f"{path}: pins short of {least} landings: {', '.join(map(str, data['short']))}")

    if not isinstance(data["cells"], dict) or not data["cells"]:
        raise ResultsError(f"{path}: no cells")
    cells = {}
    for cell, pins in data["cells"].items():
        if not isinstance(pins, dict) or not pins:
            raise ResultsError(f"{path}: {cell} has no signal pins")
        cells[cell] = {}
        for pin, entry in pins.items():
            where = f"{path}: {cell} {pin}"
            entry = fields(entry, ("landings", "freedom_um"), where)
            landings = count(entry["landings"], f"{where} landings")
            if landings < least:
                raise ResultsError(f"{where} keeps {landings} landings, fewer than {least}")
            freedom = finite(entry["freedom_um"], f"{where} freedom_um")
            if freedom < 0:
                raise ResultsError(f"{where}: freedom_um is {freedom:g}")
            cells[cell][pin] = (landings, freedom)
    return {"least": least, "grid_um": grid, "cells": cells}


def landing_rows(landings: dict, record: dict[str, dict]) -> list[tuple[str, str, float]]:
    missing = sorted(set(record) - set(landings["cells"]))
    if missing:
        raise ResultsError(f"the landing record has no pins of {listed(missing)}")
    extra = sorted(set(landings["cells"]) - set(record))
    if extra:
        raise ResultsError(f"the landing record names {listed(extra)}, which the layout record does not")
    rows = []
    for cell in sorted(record):
        pins = landings["cells"][cell]
        least_freedom = min(freedom for _, freedom in pins.values())
        rows.append((cell, ", ".join(f"{pin} {number}" for pin, (number, _) in pins.items()), least_freedom))
    return rows


def read_study(path: Path) -> dict[str, dict]:
    data = fields(read_json(path), ("generator", "runs"), str(path))
    if data["generator"] != STUDY_GENERATOR:
        raise ResultsError(f"{path}: not written by {STUDY_GENERATOR}")
    if not isinstance(data["runs"], dict):
        raise ResultsError(f"{path}: 'runs' is not an object")
    missing = [name for name in STUDY_RUNS if name not in data["runs"]]
    if missing:
        raise ResultsError(f"{path}: no run {listed(missing)}")
    return {name: study_run(entry, f"{path}: run {name}") for name, entry in data["runs"].items()}


def study_run(entry, where: str) -> dict:
    entry = fields(entry, STUDY_KEYS, where)
    routed, stopped = entry["routed"], entry["stopped_in"]
    if not isinstance(routed, bool) or routed != (stopped is None):
        raise ResultsError(f"{where}: routed is {routed} and stopped_in is {stopped}")
    run = {
        "routed": routed,
        "stopped_in": stopped if routed else word(stopped, f"{where} stopped_in"),
        "requested": count(entry["utilisation_requested_pct"], f"{where} utilisation_requested_pct"),
        "utilisation": None,
        "started": word(entry["started_utc"], f"{where} started_utc"),
        "commit": word(entry["commit"], f"{where} commit"),
        "cores": count(entry["machine_cores"], f"{where} machine_cores"),
        "drt0073": count(entry["drt0073_messages"], f"{where} drt0073_messages"),
    }
    if run["cores"] < 1:
        raise ResultsError(f"{where}: machine_cores is 0")

    # A run that stopped before floorplan wrote no odb to read the utilisation from
    if entry["utilisation_pct"] is not None or routed:
        run["utilisation"] = finite(entry["utilisation_pct"], f"{where} utilisation_pct")

    if not routed:
        given = [key for key in ROUTED_KEYS if entry[key] is not None]
        if given:
            raise ResultsError(f"{where} stopped in {stopped} and still gives {', '.join(given)}")
        return run

    run["violations"] = count(entry["violations_left"], f"{where} violations_left")
    points = entry["least_access_points"]
    if not isinstance(points, dict):
        raise ResultsError(f"{where}: least_access_points is not an object")
    run["points"] = {}
    for cell in STUDY_CELLS:
        pins = points.get(cell)
        if not isinstance(pins, dict) or not pins:
            raise ResultsError(f"{where}: no access points of {cell}")
        run["points"][cell] = {pin: count(number, f"{where} access points of {cell} {pin}")
                               for pin, number in pins.items()}
    metal2 = fields(entry["metal2_um"], ("total", "over_our_cells"), f"{where} metal2_um")
    run["metal2"] = finite(metal2["total"], f"{where} Metal2 total")
    run["metal2_ours"] = finite(metal2["over_our_cells"], f"{where} Metal2 over our cells")
    if not 0 <= run["metal2_ours"] <= run["metal2"]:
        raise ResultsError(f"{where}: {run['metal2_ours']:g} um of Metal2 over our cells "
                           f"and {run['metal2']:g} um in all")
    vias = fields(entry["via1_on_our_pins"], ("on_track", "off_track"), f"{where} via1_on_our_pins")
    run["on_track"] = count(vias["on_track"], f"{where} on-track Via1")
    run["off_track"] = count(vias["off_track"], f"{where} off-track Via1")
    return run


def least_access(points: dict[str, dict[str, int]]) -> tuple[int, list[str]]:
    pins = [(number, f"{cell} {pin}") for cell, found in points.items() for pin, number in found.items()]
    least = min(number for number, _ in pins)
    return least, [name for number, name in pins if number == least]


def access_cell(run: dict) -> str:
    least, pins = least_access(run["points"])
    others = len(pins) - 1
    if others:
        return f"{least}, {pins[0]} and {others} other pin{'s' if others > 1 else ''}"
    return f"{least}, {pins[0]}"


def study_rows(study: dict[str, dict]) -> list[list[str]]:
    def routed(form):
        return [form(run) if run["routed"] else f"not reached, stopped in {run['stopped_in']}"
                for run in study.values()]

    def utilisation(run):
        if run["utilisation"] is None:
            return f"no odb, stopped in {run['stopped_in']}"
        return f"{run['utilisation']:.1f}"

    return [
        ["requested core utilisation (%)", *[str(run["requested"]) for run in study.values()]],
        ["utilisation read from the odb (%)", *[utilisation(run) for run in study.values()]],
        ["flow", *["routed" if run["routed"] else f"stopped in {run['stopped_in']}" for run in study.values()]],
        ["DRT-0073 messages", *[str(run["drt0073"]) for run in study.values()]],
        ["violations left after detailed routing", *routed(lambda run: str(run["violations"]))],
        ["least access points of a pin of ours", *routed(access_cell)],
        ["Metal2 wire length (um)", *routed(lambda run: f"{run['metal2']:.1f}")],
        ["Metal2 wire length over our cells (um)", *routed(lambda run: f"{run['metal2_ours']:.1f}")],
        ["Via1 on our pins, on a Metal2 track", *routed(lambda run: str(run["on_track"]))],
        ["Via1 on our pins, off the Metal2 tracks", *routed(lambda run: str(run["off_track"]))],
    ]


def access_rows(study: dict[str, dict]) -> list[list[str]]:
    """Each cell's access points a pin, the fewest over its instances, in each run that routed."""
    routed = [run for run in study.values() if run["routed"]]
    rows = []
    for cell in STUDY_CELLS:
        row = [cell]
        for run in study.values():
            if not run["routed"]:
                row.append(f"not reached, stopped in {run['stopped_in']}")
            else:
                row.append(", ".join(f"{pin} {number}" for pin, number in run["points"][cell].items()))
        rows.append(row)
    return rows if routed else []


def study_origin(study: dict[str, dict]) -> str:
    shared = {key: {run[key] for run in study.values()} for key in ("commit", "cores")}
    phrases = []
    for number, (name, run) in enumerate(study.items()):
        phrase = f"{'Run' if number == 0 else 'run'} {name} started at {run['started']}"
        if len(shared["commit"]) > 1:
            phrase += f" from commit {run['commit']}"
        if len(shared["cores"]) > 1:
            phrase += f" on a machine of {run['cores']} cores"
        phrases.append(phrase)
    common = []
    if len(shared["commit"]) == 1:
        common.append(f"from commit {min(shared['commit'])}")
    if len(shared["cores"]) == 1:
        common.append(f"on a machine of {min(shared['cores'])} cores")
    sentence = listed(phrases)
    if common:
        sentence += f", {'both' if len(phrases) == 2 else 'all'} " + " ".join(common)
    return sentence + "."


# BLOCK
BLOCK_FIGURES = ("die_area_um2", "core_area_um2", "utilisation", "route_wall_s", "route_cpu_s", "drt_violations",
                 "drt_violations_by_iteration", "instances")
SLACK_KINDS = ("setup", "hold")
# The plan's figure for the block's place and route
BLOCK_CORE_MINUTES = 8.0


def read_block(figures_path: Path, slack_path: Path) -> dict:
    figures = read_json(figures_path)
    missing = [key for key in BLOCK_FIGURES if key not in figures]
    if missing:
        raise ResultsError(f"{figures_path}: no {', '.join(missing)}")
    for key in ("die_area_um2", "core_area_um2", "utilisation", "route_wall_s", "route_cpu_s", "drt_violations"):
        finite(figures[key], f"{figures_path}: {key}")
    for group in ("ours", "kit", "fill"):
        if not isinstance(figures["instances"].get(group), dict):
            raise ResultsError(f"{figures_path}: no {group} instances")
    slack = read_json(slack_path)
    corners = slack.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise ResultsError(f"{slack_path}: no corners")
    for corner, kinds in corners.items():
        for kind in SLACK_KINDS:
            path = kinds.get(kind) if isinstance(kinds, dict) else None
            if not isinstance(path, dict):
                raise ResultsError(f"{slack_path}: {corner} has no {kind} path")
            fields(path, ("slack", "startpoint", "endpoint"), f"{slack_path}: {corner} {kind}")
            finite(path["slack"], f"{slack_path}: {corner} {kind} slack")
    if not isinstance(slack.get("clocks"), dict) or not slack["clocks"]:
        raise ResultsError(f"{slack_path}: no clock period")
    return {"figures": figures, "slack": slack}


def block_lines(block: dict) -> list[str]:
    figures, slack = block["figures"], block["slack"]
    counted = {group: sum(cells.values()) for group, cells in figures["instances"].items()}
    clocks = slack["clocks"]
    period = (f"{next(iter(clocks.values())):g} ns" if len(clocks) == 1
              else ", ".join(f"{value:g} ns on {name}" for name, value in clocks.items()))
    lines = [
        "",
        "## The pixel_counter block",
        "",
        "`make block` placed and routed blocks/pixel_counter with OpenROAD-flow-scripts, and `make block-sta` timed "
        "it with OpenSTA on its extracted parasitics. Kit cells stand in for the cells not built yet, and the "
        "areas below are the flow's.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| die area (um2) | {figures['die_area_um2']:.0f} |",
        f"| core area (um2) | {figures['core_area_um2']:.0f} |",
        f"| utilisation | {100 * figures['utilisation']:.1f} % |",
        f"| Rulix instances | {counted['ours']} |",
        f"| kit instances | {counted['kit']} |",
        f"| fill and decap cells | {counted['fill']} |",
        f"| global and detailed routing, wall (s) | {figures['route_wall_s']:.0f} |",
        f"| global and detailed routing, CPU (s) | {figures['route_cpu_s']:.0f} |",
        "| detailed routing violations by iteration | "
        f"{', '.join(str(n) for n in figures['drt_violations_by_iteration'])} |",
        f"| violations left | {figures['drt_violations']} |",
        "",
        f"The plan gives the block's place and route {BLOCK_CORE_MINUTES:g} core-minutes. Global and detailed "
        f"routing alone took {figures['route_cpu_s'] / 60:.1f} CPU-minutes in this run.",
        "",
        "| master | instances |",
        "|---|---|",
    ]
    for group in ("ours", "kit"):
        lines += [f"| {name} | {count} |" for name, count in sorted(figures["instances"][group].items())]
    lines += [
        "",
        f"The clock period is {period}. A latch that borrows time is given the time it may still borrow as its "
        "slack, as doc/timing.md describes.",
        "",
        "| corner | setup slack (ns) | setup path | hold slack (ns) | hold path |",
        "|---|---|---|---|---|",
    ]
    for corner, kinds in slack["corners"].items():
        setup, hold = kinds["setup"], kinds["hold"]
        lines.append(f"| {corner} | {setup['slack']:.4f} | {setup['startpoint']} to {setup['endpoint']} "
                     f"| {hold['slack']:.4f} | {hold['startpoint']} to {hold['endpoint']} |")
    return lines


# DOCUMENT
def render(report: dict, steps: list, run: str, kit: dict[str, float], record: dict[str, dict],
           values: dict[tuple[str, str], float], ours_figures: dict[str, Figures], kit_figures: dict[str, Figures],
           reference: dict, seconds: dict[tuple[str, str], float], landings: dict, study: dict[str, dict],
           block: dict | None = None) -> str:
    lines = [
        "<!-- Generated by rulix.results from build/signoff/rulix/report.json, build/signoff/rulix/spec/values.csv, "
        "build/steps.txt, build/layout_paths.json, build/lib/rulix_tt_1p20V_25C.lib, build/char/reference.json, "
        "build/char/seconds.json, build/landings.json, build/block/figures.json, build/block/slack.json, "
        "studies/pin_access/summary.json and the kit's "
        "sg13g2_stdcell_typ_1p20V_25C.lib; do not edit. -->",
        "# Results",
        "",
        f"The figures below come from {run}. The sign-off verdict of that run was SIGNOFF {report['verdict']}.",
        "",
        "## Area",
        "",
        "The area is signoff's figure from the drawn layout, and the kit's from the size in sg13g2_stdcell.lef. "
        "Our cells are dual-rail and give both outputs. The kit has no three-input XOR and no latch with both "
        "outputs, so we set each cell beside the kit's nearest single cell and beside the kit cells that give "
        "the same function with both outputs. For the counter bit those are an XOR2 for the sum, an AND2 for "
        "the carry, a flip-flop whose reset stands in for CLR and an inverter for CO_N.",
        "",
        "| cell | layout path | area (um2) | nearest kit cell | area (um2) | ratio | kit cells, same function "
        "| area (um2) | ratio |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, area, nearest, nearest_area, same, same_area in cell_areas(report, kit):
        if cell not in record:
            raise ResultsError(f"the layout record has no entry for {cell}")
        lines.append(f"| {cell} | {layout_path(record[cell])} | {area:.2f} | {nearest} | {nearest_area:.2f} "
                     f"| {area / nearest_area:.2f} | {' + '.join(same)} | {same_area:.2f} | {area / same_area:.2f} |")

    lines += [
        "",
        "## Pin access",
        "",
        "### Via1 landings",
        "",
        "ORFS on this platform routes on Metal2 and above, so it reaches a Metal1 pin of ours only through a Via1. "
        "rulix.landing counts the Via1 landings of each signal pin in our LEF macros. A landing is a Via1 whose "
        "Metal2 pad keeps clear of the cell's own Metal2, and from which a Metal2 wire of three widths can leave "
        "above or below, as OpenROAD's pin access asks. The count is of landings kept at the Via1 spacing "
        f"from one another, searched on the {landings['grid_um']:g} um manufacturing grid. Every signal pin must "
        f"keep at least {landings['least']} landings, and every pin below does. The x freedom of a pin is the "
        "distance from its leftmost to its rightmost landing, and the table gives the least over the cell's pins.",
        "",
        "| cell | landings of each signal pin | least x freedom (um) |",
        "|---|---|---|",
    ]
    lines += [f"| {cell} | {pins} | {freedom:.3f} |" for cell, pins, freedom in landing_rows(landings, record)]
    lines += [
        "",
        "### The ORFS study",
        "",
        "We route a small block of our three flat cells beside kit cells with ORFS at two core utilisations, and "
        "read from the routed odb how the router reached our pins. The study is run by "
        f"{STUDY_COMMAND} and is not part of CI, so its figures do not come from the run named above. "
        f"{study_origin(study)} The table is read from the study's summary.json, and {STUDY_REPORT} gives the "
        "whole report.",
        "",
        "- The utilisation read from the odb is the cell area in the core, fill and decap left out. It differs "
        "from the one requested because ORFS snaps the core to the rows and sites, and the resizer and CTS add "
        "buffers.",
        "- A DRT-0073 message names an instance pin with no access point.",
        "- The least access points are the fewest that any instance of ours has on any of its signal pins.",
        "- A Via1 is on a track when its x lies on a Metal2 track of the floorplan.",
        "",
        "| | " + " | ".join(study) + " |",
        "|---|" + "---|" * len(study),
    ]
    lines += ["| " + " | ".join(row) + " |" for row in study_rows(study)]
    access = access_rows(study)
    if access:
        lines += [
            "",
            "The next table gives the access points of each signal pin, the fewest over the instances of the cell.",
            "",
            "| cell | " + " | ".join(study) + " |",
            "|---|" + "---|" * len(study),
        ]
        lines += ["| " + " | ".join(row) + " |" for row in access]

    lines += [
        "",
        "## Ratioed pull-downs",
        "",
        "The ratio bench's switching time of each cell's slowest case on the extracted netlist, in ns, at each "
        "corner at -40 and 125 C, and at our own 1.03 V guard point (sf_cold, -40 C). The limit is 1 ns.",
        "",
        "| cell | " + " | ".join(where.replace(" temp=", ", ") + " C" for where in RATIO_PLACES) + " | guard |",
        "|---|" + "---|" * (len(RATIO_PLACES) + 1),
    ]
    for cell, figures, guard in ratio_rows(values):
        lines.append(f"| {cell} | " + " | ".join(f"{figure:.3f}" for figure in figures) + f" | {guard:.3f} |")

    lines += [
        "",
        "## Characterisation at tt",
        "",
        "We set each of our cells beside the kit's nearest cell at the typical corner, 1.2 V and 25 C. Our figures "
        "come from build/lib/rulix_tt_1p20V_25C.lib of the run. The kit's come from its own characterisation in "
        "sg13g2_stdcell_typ_1p20V_25C.lib, not from ours. Every figure is read at one point that lies on both "
        f"grids, an input slew of {POINT_SLEW:g} ns and a load of {POINT_LOAD:g} pF.",
        "",
        "- Delay is the slowest cell_rise or cell_fall over every timing arc of the cell, and the arc is named.",
        "- Energy is the internal energy of one rise and one fall of the outputs, summed over the output pins for "
        "each input and averaged over the inputs. Our dual-rail cells share an edge's energy between their two "
        "outputs, so the sum over outputs is the figure to set beside the kit's single-output cell. Where the kit "
        "also gives an input's energy under conditions, we take its unconditional figure. The energy the kit "
        "books on its input pins is not counted.",
        "- Leakage is cell_leakage_power.",
        "",
        "| cell | slowest arc | delay (ps) | energy (fJ) | leakage (pW) | nearest kit cell | slowest arc "
        "| delay (ps) | energy (fJ) | leakage (pW) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, ours, nearest, theirs in characterisation_rows(ours_figures, kit_figures):
        lines.append(f"| {cell} | {ours.arc} | {ours.delay_ps:.1f} | {ours.energy_fj:.2f} | {ours.leakage_pw:.1f} "
                     f"| {nearest} | {theirs.arc} | {theirs.delay_ps:.1f} | {theirs.energy_fj:.2f} "
                     f"| {theirs.leakage_pw:.1f} |")

    lines += [
        "",
        "## Characteriser against the kit",
        "",
        "We characterise the kit cells below from their extracted netlists, as we do ours, and set each entry of "
        "our delay and slew tables beside the kit's Liberty at the same point. The error is ours over the kit's, "
        "less one. The median is of its magnitude over all the cell's delay or slew entries at the corner, and the "
        f"worst keeps its sign. A median beyond {MEDIAN_LIMIT_PCT:g} % is a listed miss.",
        "",
        "| cell | corner | delay median (%) | delay worst (%) | worst delay at | slew median (%) | slew worst (%) "
        "| worst slew at |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {row['cell']} | {row['corner']} | {error_cells(row)} |" for row in reference["rows"]]
    lines.append("")
    if reference["misses"]:
        plural = len(reference["misses"]) > 1
        lines.append(f"The median{'s' if plural else ''} of {listed(reference['misses'])} "
                     f"{'are' if plural else 'is'} beyond {MEDIAN_LIMIT_PCT:g} % and "
                     f"{'are listed misses' if plural else 'is a listed miss'}.")
    else:
        lines.append(f"No median is beyond {MEDIAN_LIMIT_PCT:g} %, so there are no listed misses.")

    lines += [
        "",
        "The cold corners and the constraints use 3 by 3 grids, which static timing reads by bilinear "
        "interpolation. To show what that costs, each tt table of our cells is also read from its first, middle "
        "and last points at the sixteen points that such a grid drops, and set beside the measured entry.",
        "",
        "| cell | delay median (%) | delay worst (%) | worst delay at | slew median (%) | slew worst (%) "
        "| worst slew at |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {row['cell']} | {error_cells(row)} |" for row in reference["coarse"]]

    plan = budget(seconds)
    lines += [
        "",
        "## Characterisation budget",
        "",
        "The table gives the core-seconds of ngspice that each cell took at each corner, summed over its decks. "
        f"The kit cells are characterised at {' and '.join(REFERENCE_CORNERS)} only, for the comparison above.",
        "",
        "| cell | " + " | ".join(CORNERS) + " | total |",
        "|---|" + "---|" * (len(CORNERS) + 1),
    ]
    lines += budget_lines("our cells", plan.ours)
    lines += budget_lines("reference cells", plan.kit)
    lines += [
        "",
        f"We plan a library of {PLANNED_CELLS} cells and allow {BUDGET_CORE_MINUTES:g} core-minutes to "
        f"characterise it at every corner. At each corner we scale the mean of our cells above to "
        f"{PLANNED_CELLS} cells.",
    ]
    composites = {cell: found for cell, found in plan.ours.items() if record.get(cell, {}).get("path") == "composite"}
    for cell, found in composites.items():
        minutes = sum(found.values()) / 60
        lines += [
            "",
            f"The composite {cell} took {minutes:.1f} core-minutes over the four corners, against the plan's "
            f"{COMPOSITE_CORE_MINUTES:g} core-minutes for it.",
        ]
    lines += [
        "",
        f"| corner | mean of our cells (core-s) | {PLANNED_CELLS} cells (core-min) |",
        "|---|---|---|",
    ]
    for corner, mean in plan.means.items():
        lines.append(f"| {corner} | {mean:.1f} | {PLANNED_CELLS * mean / 60:.1f} |")
    lines += [
        f"| all corners | {sum(plan.means.values()):.1f} | {plan.planned_minutes:.1f} |",
        "",
        f"Scaled to {PLANNED_CELLS} cells, the characterisation would take {plan.planned_minutes:.1f} "
        f"core-minutes, {100 * plan.share:.0f} % of the budget. The LUT cells will have many more side states "
        "a pin than the cells built so far, so the figure is a lower bound until they are characterised.",
    ]

    lines += [
        "",
        "## Layout",
        "",
        "Each cell is routed once, from the placement committed in its toml. The search that chose the placement "
        "ran at `make place`, not in this run; its tries and seconds are those it recorded in the toml.",
        "",
        "| cell | layout path | sites | layout (s) | search tries | search (s) |",
        "|---|---|---|---|---|---|",
    ]
    for cell, entry in sorted(record.items()):
        figures = [entry.get("seconds"), entry.get("search_tries"), entry.get("search_seconds")]
        if entry["path"] == "composite":
            figures[1:] = ["parts", "parts"]
        lines.append(f"| {cell} | {layout_path(entry)} | {entry['sites']} | "
                     + " | ".join(recorded(value) for value in figures) + " |")
    for cell, entry in sorted(record.items()):
        if entry["path"] != "composite":
            continue
        lines += [
            "",
            f"{cell} is laid out from its parts, from left to right as below. Each part was routed once from its "
            "committed placement, and the composite's layout time above includes only laying them side by side "
            "and routing the joins. The parts' searches ran at `make place`.",
            "",
            "| part | cell | layout path | sites | search tries | search (s) |",
            "|---|---|---|---|---|---|",
        ]
        for part in entry["parts"]:
            lines.append(f"| {part['name']} | {part['cell']} | {part['path']} | {part['sites']} | "
                         f"{recorded(part.get('search_tries'))} | {recorded(part.get('search_seconds'))} |")
        lines += [
            "",
            "OpenROAD routed the joins on Metal2 and Metal3 with the parts held fixed. The table gives the "
            "layers of each join and the heights of its horizontal Metal3 above the cell's bottom edge.",
            "",
            "| join | layers | Metal3 heights (um) | part pins |",
            "|---|---|---|---|",
        ]
        for net, join in entry["joins"].items():
            join = fields(join, ("ends", "layers", "tracks_um"), f"the layout record's join {net} of {cell}")
            heights = ", ".join(f"{height:.2f}" for height in join["tracks_um"]) or "none"
            lines.append(f"| {net} | {', '.join(join['layers'])} | {heights} | {', '.join(join['ends'])} |")

    if block is not None:
        lines += block_lines(block)

    lines += [
        "",
        "## Step times",
        "",
        "Wall time of each step of the run, on the machine that ran it.",
        "",
        "| step | seconds | exit |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {seconds:.1f} | {status} |" for name, seconds, status in steps]

    lines += [
        "",
        "## Sign-off checks",
        "",
        "| check | status | seconds |",
        "|---|---|---|",
    ]
    for name, check in sorted(report["checks"].items()):
        lines.append(f"| {name} | {check.get('status', '?')} | {check.get('seconds', 0):.0f} |")

    lines += [
        "",
        "## Model checks",
        "",
        "The items of logic, liberty and arcs are counted for each cell and corner.",
        "",
        "| check | cell | corner | passed | items |",
        "|---|---|---|---|---|",
    ]
    counts = counted_items(report)
    lines += [f"| {check} | {cell} | {corner} | {passed} | {total} |"
              for check, cell, corner, passed, total in counts if passed]
    idle = sorted({cell for _, cell, _, passed, _ in counts}
                  - {cell for _, cell, _, passed, _ in counts if passed})
    if idle:
        lines += ["", f"No item of {listed(idle)} passed. Their rows stand in signoff/pending."]

    lines += [
        "",
        "## Items that passed",
        "",
        "The items of the other checks that passed.",
        "",
        "| check | item | signoff's words |",
        "|---|---|---|",
    ]
    lines += [f"| {check} | {item} | {text} |" for check, item, text in passed_items(report)]
    lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rulix.results")
    parser.add_argument("--report", type=Path, default=Path("build/signoff/rulix/report.json"))
    parser.add_argument("--steps", type=Path, default=Path("build/steps.txt"))
    parser.add_argument("--record", type=Path, default=Path("build/layout_paths.json"))
    parser.add_argument("--values", type=Path, default=Path("build/signoff/rulix/spec/values.csv"))
    parser.add_argument("--run", required=True, help="words naming the run, for the document")
    parser.add_argument("--out", type=Path, default=Path("doc/results.md"))
    parser.add_argument("--liberty", type=Path, default=Path("build/lib/rulix_tt_1p20V_25C.lib"))
    parser.add_argument("--reference", type=Path, default=Path("build/char/reference.json"))
    parser.add_argument("--seconds", type=Path, default=Path("build/char/seconds.json"))
    parser.add_argument("--landings", type=Path, default=Path("build/landings.json"))
    parser.add_argument("--study", type=Path, default=Path("studies/pin_access/summary.json"))
    parser.add_argument("--block-figures", type=Path, default=Path("build/block/figures.json"))
    parser.add_argument("--slack", type=Path, default=Path("build/block/slack.json"))
    parser.add_argument("--kit-lef", type=Path)
    parser.add_argument("--kit-liberty", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.kit_lef is None or args.kit_liberty is None:
            if not os.environ.get("PDK_ROOT"):
                raise ResultsError("PDK_ROOT is not set")
            args.kit_lef = args.kit_lef or Path(os.environ["PDK_ROOT"]) / KIT_LEF
            args.kit_liberty = args.kit_liberty or Path(os.environ["PDK_ROOT"]) / KIT_TYPICAL_LIBERTY
        text = render(read_report(args.report), read_steps(args.steps), args.run, kit_areas(args.kit_lef),
                      read_record(args.record), read_values(args.values),
                      liberty_figures(args.liberty, NEAREST_KIT_CELL),
                      liberty_figures(args.kit_liberty, NEAREST_KIT_CELL.values()),
                      read_reference(args.reference), read_seconds(args.seconds), read_landings(args.landings),
                      read_study(args.study), read_block(args.block_figures, args.slack))
    except (ResultsError, ReadmeError) as error:
        print(f"rulix.results: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
