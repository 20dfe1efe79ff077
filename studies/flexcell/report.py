import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MANIFEST = ROOT / "build" / "flexcell" / "cells.json"
SIGNOFF = ROOT / "build" / "signoff" / "flexcell" / "report.json"
RUN = ROOT / "build" / "flexcell" / "run.txt"
OUT = ROOT / "studies" / "flexcell" / "report.md"
COMMAND = "studies/flexcell/run.sh"
RUN_KEYS = ("date", "cores", "build", "drc")

# signoff writes each failed rule as "TOOL: N of 'MESSAGE' at PLACES"
VIOLATION = re.compile(r"(?P<tool>\w+): (?P<count>\d+) of '(?P<message>.*?)'(?: at |$)")


class ReportError(Exception):
    pass


# INPUTS
def read_json(path: Path, what: str) -> dict:
    if not path.is_file():
        raise ReportError(f"{path}: no such file ({what})")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}") from error
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a JSON object")
    return data


def read_run(path: Path) -> dict:
    if not path.is_file():
        raise ReportError(f"{path}: no such file (the run's date, cores and step times)")
    run = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key, colon, value = line.partition(": ")
        if not colon or key not in RUN_KEYS or not value.strip():
            raise ReportError(f"{path}:{number}: not read: {line!r}")
        run[key] = value.strip()
    missing = [key for key in RUN_KEYS if key not in run]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return run


def manifest_cells(manifest: dict) -> list[dict]:
    cells = manifest.get("cells")
    if not isinstance(cells, list) or not cells:
        raise ReportError("the build's manifest lists no cells")
    for cell in cells:
        missing = [key for key in ("name", "stock", "height", "built", "sha256", "error") if key not in cell]
        if missing:
            raise ReportError(f"the manifest's entry {cell.get('name', cell)!r} has no {', '.join(missing)}")
    return cells


# DRC ITEMS
def drc_results(report: dict) -> dict[str, dict]:
    """{cell: {"status": pass, fail or error, "rules": Counter, "messages": {rule: text}, "text": str}}"""
    checks = report.get("checks")
    if not isinstance(checks, dict) or "drc" not in checks:
        raise ReportError("signoff's report has no drc check")
    items = checks["drc"].get("items")
    if not isinstance(items, list) or not items:
        raise ReportError("signoff's drc check has no items")

    results = {}
    for item in items:
        if not isinstance(item, dict):
            raise ReportError(f"drc item not read: {item!r}")
        name, status, text = item.get("name"), item.get("status"), item.get("text", "")
        if not isinstance(name, str) or status not in ("pass", "fail", "error"):
            raise ReportError(f"drc item not read: {item!r}")
        if name == "run":
            raise ReportError(f"signoff's drc check could not run: {text}")
        cell, _, rule = name.partition("/")
        result = results.setdefault(cell, {"status": "pass", "rules": Counter(), "messages": {}, "text": ""})
        if status == "pass" and not rule:
            continue
        if status == "error" and not rule:
            result["status"], result["text"] = "error", text
            continue
        match = VIOLATION.match(text)
        if status != "fail" or not rule or not match:
            raise ReportError(f"drc item not read: {item!r}")
        if result["status"] != "error":
            result["status"] = "fail"
        result["rules"][rule] += int(match["count"])
        result["messages"].setdefault(rule, match["message"])
    return results


# TABLES
def rows(manifest: dict, report: dict) -> list[dict]:
    cells = manifest_cells(manifest)
    results = drc_results(report)
    inputs = report.get("inputs", {})

    unknown = sorted(set(results) - {cell["name"] for cell in cells})
    if unknown:
        raise ReportError(f"signoff judged cells that the build does not list: {', '.join(unknown)}")

    found = []
    for cell in cells:
        name = cell["name"]
        if name not in results:
            raise ReportError(f"signoff's drc check has no item for {name}")
        result = results[name]
        if cell["built"]:
            checked = inputs.get(cell.get("gds"))
            if checked != cell["sha256"]:
                raise ReportError(f"signoff did not check the GDS of {name} that the build wrote")
        elif result["status"] != "error":
            raise ReportError(f"{name} was not built, yet signoff judged a layout of it")
        found.append({**cell, **result})

    # Independent of the order of the build and of signoff's items
    return sorted(found, key=lambda row: (row["height"], row["stock"]))


def ranked(rules: Counter) -> list[tuple[str, int]]:
    return sorted(rules.items(), key=lambda pair: (-pair[1], pair[0]))


def cell_table(found: list[dict]) -> list[str]:
    lines = ["| cell | height (um) | built | DRC errors | rules that failed |", "|---|---|---|---|---|"]
    for row in found:
        if not row["built"]:
            built, errors, rules = "no", "not run", row["error"]
        elif row["status"] == "error":
            built, errors, rules = "yes", "not run", f"signoff: {row['text']}"
        else:
            built = "yes"
            errors = str(sum(row["rules"].values()))
            rules = ", ".join(f"{rule} {count}" for rule, count in ranked(row["rules"])) or "none"
        lines.append(f"| {row['stock']} | {row['height']:g} | {built} | {errors} | {rules.replace('|', '/')} |")
    return lines


def rule_table(found: list[dict]) -> list[str]:
    totals, cells, messages = Counter(), Counter(), {}
    for row in found:
        for rule, count in row.get("rules", {}).items():
            totals[rule] += count
            cells[rule] += 1
            messages.setdefault(rule, row["messages"][rule])
    lines = ["| rule | cells | errors | the deck's message |", "|---|---|---|---|"]
    for rule, total in ranked(totals):
        lines.append(f"| {rule} | {cells[rule]} | {total} | {messages[rule].replace('|', '/')} |")
    return lines


# DOCUMENT
def summary(found: list[dict]) -> list[str]:
    lines = []
    for height in sorted({row["height"] for row in found}):
        group = [row for row in found if row["height"] == height]
        built = [row for row in group if row["built"]]
        passed = [row["stock"] for row in built if row["status"] == "pass"]
        unchecked = [row["stock"] for row in built if row["status"] == "error"]
        line = f"- At {height:g} um, {len(built)} of {len(group)} cells built and {len(passed)} of them passed the kit's DRC"
        line += f" ({', '.join(passed)})." if passed else "."
        if unchecked:
            line += f" DRC could not run on {', '.join(unchecked)}."
        lines.append(line)
    return lines


def chosen(manifest: dict, found: list[dict]) -> list[str]:
    lines = []
    for canvas in manifest.get("canvases", []):
        names = [row["stock"] for row in found if row["height"] == canvas["height"]]
        lines.append(f"- At {canvas['height']:g} um, {len(names)} cells: {canvas['chosen']}.")
    return lines


def canvas_table(manifest: dict) -> list[str]:
    lines = [
        "| height (um) | grid (um) | VSS rail (um) | VDD rail (um) | NWell bottom (um) | NMOS, PMOS minimum width (um) | taken from |",
        "|---|---|---|---|---|---|---|",
    ]
    for canvas in manifest.get("canvases", []):
        lines.append(
            f"| {canvas['height']:g} | {canvas['grid']:g} | {canvas['vss_rail']:g} | {canvas['vdd_rail']:g} "
            f"| {canvas['nwell_bottom']:g} | {canvas['nmos_min_w']:g}, {canvas['pmos_min_w']:g} | {canvas['source']} |"
        )
    return lines


def render(manifest: dict, report: dict, run: dict) -> str:
    found = rows(manifest, report)
    packages = ", ".join(f"{name} {version}" for name, version in manifest.get("packages", {}).items())
    drc = report["checks"]["drc"]
    not_run = report.get("not_run", [])

    parts = [
        f"Generated by {Path(__file__).name} in studies/flexcell from the study's build and signoff's report.json. "
        "Edit that script, not this file.",
        "",
        "# c4m-flexcell stock cells against the IHP SG13G2 DRC",
        "",
        "## What was built",
        "",
        f"We built c4m-flexcell's stock cells with its StdCellFactory on the c4m-pdk-ihpsg13g2 technology "
        f"({packages}). Each was exported with pdkmaster.io.klayout's export2db to one GDS file.",
        "",
        *chosen(manifest, found),
        "",
        "The 3.78 um canvas takes the height and grid of the kit's CoreSite, and the rails and NWell edge of a kit cell. "
        "c4m-flexcell draws each rail from the row edge inwards, so it is given the half of the kit's rail that lies "
        "inside the cell. The transistors and their minimum widths are the package's. "
        "The other canvas is c4m-pdk-ihpsg13g2's own, unchanged.",
        "",
        *canvas_table(manifest),
        "",
        "## How to repeat it",
        "",
        "From the repository root:",
        "",
        "```",
        COMMAND,
        "```",
        "",
        "It builds the cells, runs `signoff run studies/flexcell/flexcell.toml --only drc` and writes this file.",
        "",
        "## The run",
        "",
        f"This report comes from the run started on {run['date']} on a machine with {run['cores']} cores. "
        f"The build took {run['build']} and signoff's DRC run {run['drc']}. "
        f"signoff's verdict was {report.get('verdict', 'not given')} for the drc check alone.",
        "",
        "## Results",
        "",
        *summary(found),
        "",
        *cell_table(found),
        "",
        "The failed rules over all cells are these.",
        "",
        *rule_table(found),
        "",
        "## What was not run",
        "",
        "- Each cell was checked alone, inside its own drawing, with `row = false`. "
        "No cell was placed beside another cell or beside a kit cell, so abutment was not judged.",
        f"- signoff's other checks were not run: {', '.join(not_run) if not_run else 'none'}.",
        *[f"- signoff notes that {note}." for note in drc.get("notes", [])],
        "- There is no schematic or LEF for these cells, so neither LVS nor the LEF check could run.",
        "",
    ]
    return "\n".join(parts)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--manifest", type=Path, default=MANIFEST)
    parser.add_argument("--signoff", type=Path, default=SIGNOFF)
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(argv)

    try:
        text = render(
            read_json(options.manifest, "the build's manifest"),
            read_json(options.signoff, "signoff's report"),
            read_run(options.run),
        )
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    print(f"report.py: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
