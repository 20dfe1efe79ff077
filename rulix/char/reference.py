import argparse
import json
import statistics
import sys
from pathlib import Path

from rulix.char import read
from rulix.char.__main__ import COARSE, REFERENCE_CORNERS, kit_library
from rulix.char.logic import CharError

DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
MEDIAN_LIMIT = 0.10


def errors(record: dict, kit: read.Group, templates: dict) -> dict:
    """Relative error of each delay and slew entry against the kit's entry at the same point."""
    cell = kit.one("cell", record["cell"])
    found = {"delay": [], "slew": []}
    for arc in record["arcs"]:
        pin = cell.one("pin", arc["output"])
        matches = [t for t in pin.each("timing") if t.attributes.get("related_pin") == arc["pin"]
                   and t.attributes.get("timing_type", "combinational") == arc["timing_type"]]
        if len(matches) != 1:
            raise CharError(f"{record['cell']}: {len(matches)} kit arcs {arc['timing_type']} from {arc['pin']} "
                            f"to {arc['output']}")
        for kind, names in (("delay", DELAY_TABLES), ("slew", SLEW_TABLES)):
            for name in names:
                theirs = read.table(matches[0].one(name), templates)
                rows = arc["tables"][name]
                if len(rows) != len(record["slews"]) or any(len(row) != len(record["loads"]) for row in rows):
                    raise CharError(f"{record['cell']}: {name} from {arc['pin']} does not fit its index")
                for slew, row in zip(record["slews"], rows):
                    for load, ours in zip(record["loads"], row):
                        kit_value = theirs.at(slew, load)
                        if kit_value <= 0:
                            raise CharError(f"{record['cell']}: the kit's {name} is {kit_value:g} at "
                                            f"{slew:g} ns, {load:g} pF")
                        found[kind].append((ours / kit_value - 1, f"{arc['pin']}-{arc['output']} {name} "
                                                                   f"at {slew:g} ns, {load:g} pF"))
    return found


def interpolate(index: list, values: list, point: float) -> float:
    for low, high, first, second in zip(index, index[1:], values, values[1:]):
        if low <= point <= high:
            return first + (second - first) * (point - low) / (high - low)
    raise CharError(f"{point:g} lies outside the index {index}")


def coarse_errors(record: dict) -> dict:
    """Error of reading a full table from its first, middle and last points, at the points
    that the coarse grid drops, with the bilinear interpolation of static timing."""
    slews, loads = record["slews"], record["loads"]
    if len(slews) <= max(COARSE) or len(loads) <= max(COARSE):
        raise CharError(f"{record['cell']}: a {len(slews)} by {len(loads)} grid has no coarse subset")
    coarse_slews = [slews[i] for i in COARSE]
    coarse_loads = [loads[i] for i in COARSE]
    found = {"delay": [], "slew": []}
    for arc in record["arcs"]:
        for kind, names in (("delay", DELAY_TABLES), ("slew", SLEW_TABLES)):
            for name in names:
                rows = arc["tables"][name]
                coarse = [[rows[i][j] for j in COARSE] for i in COARSE]
                for i, slew in enumerate(slews):
                    for j, load in enumerate(loads):
                        if i in COARSE and j in COARSE:
                            continue
                        along = [interpolate(coarse_loads, row, load) for row in coarse]
                        estimate = interpolate(coarse_slews, along, slew)
                        found[kind].append((estimate / rows[i][j] - 1, f"{arc['pin']}-{arc['output']} {name} "
                                                                      f"at {slew:g} ns, {load:g} pF"))
    return found


def summary(found: dict) -> dict:
    result = {}
    for kind, entries in found.items():
        if not entries:
            raise CharError(f"no {kind} entries to compare")
        worst = max(entries, key=lambda entry: abs(entry[0]))
        result[kind] = {"median_pct": round(100 * statistics.median(abs(e) for e, _ in entries), 2),
                        "worst_pct": round(100 * worst[0], 2), "worst_at": worst[1], "entries": len(entries)}
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rulix.char.reference")
    parser.add_argument("cells", nargs="+", help="kit cells")
    parser.add_argument("--ours", nargs="*", default=[], help="our cells, whose tt tables are read on the coarse grid")
    parser.add_argument("--tables", type=Path, default=Path("build/char/tables"))
    parser.add_argument("--out", type=Path, default=Path("build/char/reference.json"))
    args = parser.parse_args(argv)

    rows, coarse, misses = [], [], []
    try:
        for corner in REFERENCE_CORNERS:
            kit = read.library(kit_library(corner))
            templates = read.templates(kit)
            for name in args.cells:
                path = args.tables / corner / f"{name}.json"
                try:
                    record = json.loads(path.read_text())
                except (OSError, ValueError) as error:
                    raise CharError(f"{path}: {error}") from error
                figures = summary(errors(record, kit, templates))
                rows.append({"cell": name, "corner": corner, **figures})
                for kind in ("delay", "slew"):
                    if figures[kind]["median_pct"] > 100 * MEDIAN_LIMIT:
                        misses.append(f"{name} {kind} at {corner}")

        # COARSE GRID
        for name in args.ours:
            path = args.tables / "tt" / f"{name}.json"
            try:
                record = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise CharError(f"{path}: {error}") from error
            coarse.append({"cell": name, "corner": "tt", **summary(coarse_errors(record))})
    except CharError as error:
        print(f"rulix.char.reference: {error}", file=sys.stderr)
        return 1

    print("rulix.char.reference: our tables beside the kit's, error of |ours / kit - 1| in %")
    print(f"  {'cell':<16} {'corner':<6} {'delay median':>12} {'delay worst':>12} {'slew median':>12} {'slew worst':>11}")
    for row in rows:
        print(f"  {row['cell']:<16} {row['corner']:<6} {row['delay']['median_pct']:>12.2f} "
              f"{row['delay']['worst_pct']:>12.2f} {row['slew']['median_pct']:>12.2f} {row['slew']['worst_pct']:>11.2f}")
    if coarse:
        print("rulix.char.reference: tt tables read from their 3 by 3 subset at the dropped points, error in %")
        print(f"  {'cell':<16} {'delay median':>12} {'delay worst':>12} {'slew median':>12} {'slew worst':>11}")
        for row in coarse:
            print(f"  {row['cell']:<16} {row['delay']['median_pct']:>12.2f} {row['delay']['worst_pct']:>12.2f} "
                  f"{row['slew']['median_pct']:>12.2f} {row['slew']['worst_pct']:>11.2f}")
    for miss in misses:
        print(f"rulix.char.reference: listed miss, median beyond {100 * MEDIAN_LIMIT:g} %: {miss}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps({"rows": rows, "coarse": coarse, "misses": misses}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
