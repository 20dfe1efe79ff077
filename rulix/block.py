import argparse
import json
import re
import sys
from pathlib import Path

from rulix import results, uses

# ORFS's metrics of the finished block, from its report step
FINISH_KEYS = {
    "die_area_um2": "finish__design__die__area",
    "core_area_um2": "finish__design__core__area",
    "utilisation": "finish__design__instance__utilization",
}
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)")
ROUTE_STEPS = ("5_1_grt", "5_2_route")
DIE = re.compile(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", re.M)
UNITS = re.compile(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", re.M)
# ORFS's figures and ours from the DEF and the LEF sizes agree within these
DIE_TOLERANCE = 0.001
UTILISATION_TOLERANCE = 0.01


class BlockError(Exception):
    pass


def read_json(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}: not JSON ({error})") from error


def number(data: dict, key: str, where: Path) -> float:
    if key not in data:
        raise BlockError(f"{where}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BlockError(f"{where}: {key} is not a number")
    return float(value)


def step_time(path: Path) -> tuple[float, float]:
    """Wall and CPU seconds of one ORFS step, from the last line of its log that gives them."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from error
    found = None
    for line in lines:
        match = ELAPSED.match(line)
        if match:
            hours, minutes, seconds, user, system = match.groups()
            wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
            found = (wall, float(user) + float(system))
    if found is None:
        raise BlockError(f"{path}: no elapsed time")
    return found


def violations(route: dict, where: Path) -> tuple[list[int], int]:
    """Detailed routing's violation count after each iteration, and at the end."""
    counts = []
    while f"detailedroute__route__drc_errors__iter:{len(counts)}" in route:
        counts.append(int(number(route, f"detailedroute__route__drc_errors__iter:{len(counts)}", where)))
    if not counts:
        raise BlockError(f"{where}: no violation count of any iteration")
    return counts, int(number(route, "detailedroute__route__drc_errors", where))


def die_area(path: Path) -> float:
    """The die's area in um2 from a DEF's DIEAREA rectangle."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from error
    units, die = UNITS.search(text), DIE.search(text)
    if not units or not die:
        raise BlockError(f"{path}: no {'UNITS' if not units else 'rectangular DIEAREA'}")
    left, bottom, right, top = (int(value) for value in die.groups())
    return (right - left) * (top - bottom) / int(units.group(1)) ** 2


def cross_check(found: dict, def_file: Path, lefs: list[Path]):
    """The die area from the DEF and the utilisation from the LEF sizes of the placed cells, set beside
    the flow's own figures."""
    die = die_area(def_file)
    if abs(die - found["die_area_um2"]) > DIE_TOLERANCE * die:
        raise BlockError(f"the flow's die area {found['die_area_um2']} um2 is not the DEF's {die:.2f} um2")
    sizes = {}
    for path in lefs:
        try:
            sizes.update(results.kit_areas(path))
        except results.ResultsError as error:
            raise BlockError(str(error)) from error
    placed = {**found["instances"]["ours"], **found["instances"]["kit"]}
    unsized = sorted(set(placed) - set(sizes))
    if unsized:
        raise BlockError(f"no LEF size for {', '.join(unsized)}")
    utilisation = sum(sizes[name] * count for name, count in placed.items()) / found["core_area_um2"]
    if abs(utilisation - found["utilisation"]) > UTILISATION_TOLERANCE * utilisation:
        raise BlockError(f"the flow's utilisation {found['utilisation']:.4f} is not the cells' "
                         f"{utilisation:.4f} of the core")


def figures(logs: Path, def_file: Path, lefs: list[Path]) -> dict:
    finish = read_json(logs / "6_report.json")
    found = {name: number(finish, key, logs / "6_report.json") for name, key in FINISH_KEYS.items()}
    route = read_json(logs / "5_2_route.json")
    found["drt_violations_by_iteration"], found["drt_violations"] = violations(route, logs / "5_2_route.json")

    times = {step: step_time(logs / f"{step}.log") for step in ROUTE_STEPS}
    found["route_wall_s"] = round(sum(wall for wall, _ in times.values()), 1)
    found["route_cpu_s"] = round(sum(cpu for _, cpu in times.values()), 1)

    masters = uses.masters(def_file)
    fill = {name: count for name, count in masters.items() if re.match(r"sg13g2_(fill|decap)_", name)}
    ours = {name: count for name, count in masters.items() if name.startswith("ru_")}
    kit = {name: count for name, count in masters.items()
           if name.startswith("sg13g2_") and name not in fill}
    other = sorted(set(masters) - set(fill) - set(ours) - set(kit))
    if other:
        raise BlockError(f"{def_file}: masters of neither library: {', '.join(other)}")
    found["instances"] = {"ours": ours, "kit": kit, "fill": fill}
    cross_check(found, def_file, lefs)
    return found


def summary(found: dict) -> list[str]:
    counted = {group: sum(cells.values()) for group, cells in found["instances"].items()}
    return [
        f"block: die {found['die_area_um2']:.0f} um2, core {found['core_area_um2']:.0f} um2, "
        f"utilisation {100 * found['utilisation']:.1f} %",
        f"block: {counted['ours']} Rulix and {counted['kit']} kit instances, {counted['fill']} fill and decap cells",
        f"block: routed in {found['route_wall_s']:.0f} s of wall time and {found['route_cpu_s']:.0f} s of CPU, "
        f"{found['drt_violations']} violations left after "
        f"{len(found['drt_violations_by_iteration'])} iterations",
    ]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rulix.block")
    parser.add_argument("--logs", type=Path, default=Path("build/block/work/logs/ihp-sg13g2/pixel_counter/base"))
    parser.add_argument("--def", dest="def_file", type=Path, default=Path("build/block/6_final.def"))
    parser.add_argument("--out", type=Path, default=Path("build/block/figures.json"))
    parser.add_argument("--lef", type=Path, nargs="+", help="LEF files of every placed cell")
    args = parser.parse_args(argv)
    try:
        found = figures(args.logs, args.def_file, args.lef or [])
    except (BlockError, uses.UsesError) as error:
        print(f"rulix.block: {error}", file=sys.stderr)
        return 1
    args.out.write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
    for line in summary(found):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
