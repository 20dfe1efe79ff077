import argparse
import csv
import json
import os
import re
import sys
from pathlib import Path

from rulix.readme import ReadmeError, read_record

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
# The kit's nearest single cell, and the kit cells that give the same function with both outputs
NEAREST_KIT_CELL = {
    "ru_culg_nand3_1": "sg13g2_nand3_1",
    "ru_culg_xor3_1": "sg13g2_xor2_1",
    "ru_culg_lat_1": "sg13g2_dlhq_1",
}
SAME_FUNCTION = {
    "ru_culg_nand3_1": ("sg13g2_nand3_1", "sg13g2_inv_1"),
    "ru_culg_xor3_1": ("sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_inv_1"),
    "ru_culg_lat_1": ("sg13g2_dlhq_1", "sg13g2_inv_1"),
}
RATIO_ROWS = {
    "ru_culg_nand3_1": ("ratio_culg_nand3", "ratio_guard_culg_nand3"),
    "ru_culg_xor3_1": ("ratio_culg_xor3", "ratio_guard_culg_xor3"),
    "ru_culg_lat_1": ("ratio_culg_lat", "ratio_guard_culg_lat"),
}
RATIO_PLACES = ("tt temp=-40", "tt temp=125", "ss temp=-40", "ss temp=125", "ss_cold temp=-40", "ss_cold temp=125",
                "sf_cold temp=-40", "sf_cold temp=125")
GUARD_PLACE = "sf_cold temp=-40 vdd=1.03"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
STEP = re.compile(r"^step (\S+): ([0-9.]+) s \(exit (\d+)\)$")


class ResultsError(Exception):
    pass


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


def recorded(value) -> str:
    if value is None:
        return "not recorded"
    return f"{value:.1f}" if isinstance(value, float) else str(value)


def passed_items(report: dict) -> list[tuple[str, str, str]]:
    rows = []
    for name, check in sorted(report["checks"].items()):
        for item in check.get("items", []):
            if item.get("status") == "pass":
                rows.append((name, item.get("name", "?"), item.get("text", "")))
    return rows


def render(report: dict, steps: list, run: str, kit: dict[str, float], record: dict[str, dict],
           values: dict[tuple[str, str], float]) -> str:
    lines = [
        "<!-- Generated by rulix.results from build/signoff/rulix/report.json, build/signoff/rulix/spec/values.csv, "
        "build/steps.txt and build/layout_paths.json; do not edit. -->",
        "# Results",
        "",
        f"The figures below come from {run}. The sign-off verdict of that run was SIGNOFF {report['verdict']}.",
        "",
        "## Area",
        "",
        "The area is signoff's figure from the drawn layout, and the kit's from the size in sg13g2_stdcell.lef. "
        "Our cells are dual-rail and give both outputs. The kit has no three-input XOR and no latch with both "
        "outputs, so we set each cell beside the kit's nearest single cell and beside the kit cells that give "
        "the same function with both outputs.",
        "",
        "| cell | layout path | area (um2) | nearest kit cell | area (um2) | ratio | kit cells, same function "
        "| area (um2) | ratio |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, area, nearest, nearest_area, same, same_area in cell_areas(report, kit):
        if cell not in record:
            raise ResultsError(f"the layout record has no entry for {cell}")
        lines.append(f"| {cell} | {record[cell]['path']} | {area:.2f} | {nearest} | {nearest_area:.2f} "
                     f"| {area / nearest_area:.2f} | {' + '.join(same)} | {same_area:.2f} | {area / same_area:.2f} |")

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
        lines.append(f"| {cell} | {entry['path']} | {entry['sites']} | "
                     + " | ".join(recorded(value) for value in figures) + " |")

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
        "## Items that passed",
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
    parser.add_argument("--kit-lef", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.kit_lef is None:
            if not os.environ.get("PDK_ROOT"):
                raise ResultsError("PDK_ROOT is not set")
            args.kit_lef = Path(os.environ["PDK_ROOT"]) / KIT_LEF
        text = render(read_report(args.report), read_steps(args.steps), args.run, kit_areas(args.kit_lef),
                      read_record(args.record), read_values(args.values))
    except (ResultsError, ReadmeError) as error:
        print(f"rulix.results: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
