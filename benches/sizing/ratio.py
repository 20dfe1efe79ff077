import argparse
import itertools
import re
import sys
from pathlib import Path

from spice_run import BenchError, Run, netlist, parameter_settings, simulate_all, with_widths

TREES = {"series": ("na", "nb", "nc"), "parallel": ("na_n", "nb_n", "nc_n")}
SETTLED_FRACTION = 0.1
HERE = Path(__file__).resolve().parent


def switching_times(values: dict) -> dict:
    supply = values.get("supply_level")
    if supply is None:
        raise BenchError("no supply level")

    times = {}
    for name, time in values.items():
        if not name.startswith("t_"):
            continue
        case = name[2:]
        if case.split("_")[0] not in TREES:
            raise BenchError(f"case {case} belongs to no tree")
        end = values.get(f"end_{case}")
        if end is None:
            raise BenchError(f"no settled level for {case}")
        if time is not None and time <= 0:
            raise BenchError(f"{case} crossed half supply before its input edge")

        # A node that crosses half supply but stalls above a tenth of it has
        # not won against its load, so it counts as not switching.
        times[case] = time if time is not None and end < SETTLED_FRACTION * supply else None

    if not times:
        raise BenchError("no switching times")
    return times


def slower(time, other) -> bool:
    if time is None:
        return other is not None
    return other is not None and time > other


def worst(times: dict) -> tuple:
    if not times:
        raise BenchError("no cases to compare")
    chosen = None
    for case, time in times.items():
        if chosen is None or slower(time, times[chosen]):
            chosen = case
    return chosen, times[chosen]


def beyond_limit(time, limit: float) -> bool:
    return time is None or time > limit


def tree_cases(times: dict, tree: str) -> dict:
    return {case: time for case, time in times.items() if case.split("_")[0] == tree}


def shown(time) -> str:
    return "no switch" if time is None else f"{time * 1e9:.2f}"


def table(results: dict, corners: list, temperatures: list, trees: list, detail: bool) -> list[str]:
    heading = "| tree | case | corner | " + " | ".join(f"{t:g} C" for t in temperatures) + " |"
    lines = [heading, "|" + "---|" * (3 + len(temperatures))]
    for tree in trees:
        for corner in corners:
            if detail:
                for case in tree_cases(results[corner, temperatures[0]], tree):
                    cells = [shown(results[corner, t][case]) for t in temperatures]
                    lines.append(f"| {tree} | {case.split('_', 1)[1]} | {corner} | " + " | ".join(cells) + " |")
            else:
                cells = []
                for temperature in temperatures:
                    case, time = worst(tree_cases(results[corner, temperature], tree))
                    cells.append(f"{shown(time)} ({case.split('_', 1)[1]})")
                lines.append(f"| {tree} | worst | {corner} | " + " | ".join(cells) + " |")
    return lines


def read_netlist(path: Path, name: str) -> str:
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.M | re.I):
        raise BenchError(f"{path} has no subcircuit {name}")
    return text


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ratio.py")
    parser.add_argument("--cell", type=Path, default=Path("cells/ru_culg_nand3_1.toml"))
    parser.add_argument("--deck", type=Path, default=HERE / "culg_nand3_ratio.sp")
    parser.add_argument("--series", type=float, nargs="+", help="width of na, nb and nc in um")
    parser.add_argument("--parallel", type=float, nargs="+", help="width of na_n, nb_n and nc_n in um")
    parser.add_argument("--corners", nargs="+", default=["mos_ss", "mos_sf", "mos_tt"])
    parser.add_argument("--temperatures", type=float, nargs="+", default=[-40.0, 25.0, 125.0])
    parser.add_argument("--trees", nargs="+", choices=sorted(TREES), default=["series", "parallel"])
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="override a .param of the deck")
    parser.add_argument("--limit", type=float, default=1.0, help="switching time bound in ns")
    parser.add_argument("--out", type=Path, default=Path("build/sizing"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--detail", action="store_true", help="show every case, not the worst of each tree")
    parser.add_argument("--netlist", type=Path, help="simulate this netlist, such as the extracted one, in place of the cell's")
    args = parser.parse_args(argv)

    try:
        cell = netlist.load(args.cell)
        parameters = parameter_settings(args.set)
        netlist_text = read_netlist(args.netlist, cell.name) if args.netlist else ""
        if netlist_text and (args.series or args.parallel):
            raise BenchError("--netlist fixes the widths, so --series and --parallel cannot go with it")
    except (netlist.NetlistError, BenchError) as error:
        print(f"ratio.py: {error}", file=sys.stderr)
        return 2
    widths = {device.name: device.width for device in cell.devices}
    series_widths = args.series or [widths.get(TREES["series"][0], 0.0)]
    parallel_widths = args.parallel or [widths.get(TREES["parallel"][0], 0.0)]

    plans = []
    for series, parallel in itertools.product(series_widths, parallel_widths):
        sized = {name: series for name in TREES["series"]} | {name: parallel for name in TREES["parallel"]}
        settings = "".join(f"_{name}_{value}" for name, value in parameters.items())
        source = f"_{args.netlist.stem}_{args.netlist.parent.name}" if args.netlist else ""
        folder = args.out / args.deck.stem / f"series_{series:g}_parallel_{parallel:g}{settings}{source}"
        for corner, temperature in itertools.product(args.corners, args.temperatures):
            plans.append(((series, parallel), corner, temperature, sized, folder / f"{corner}_{temperature:g}C"))

    try:
        runs = [
            Run(args.deck, corner, temperature, run_folder, with_widths(cell, sized),
                f"{args.cell.as_posix()} with tree widths from benches/sizing/ratio.py", parameters=parameters,
                netlist_text=netlist_text)
            for _, corner, temperature, sized, run_folder in plans
        ]
        outputs = simulate_all(runs, args.jobs)
        times = [switching_times(values) for values in outputs]
    except BenchError as error:
        print(f"ratio.py: {error}", file=sys.stderr)
        return 2

    failing = []
    for pair in dict.fromkeys(plan[0] for plan in plans):
        results = {
            (corner, temperature): result
            for (key, corner, temperature, _, _), result in zip(plans, times)
            if key == pair
        }
        settings = "".join(f", {name}={value}" for name, value in parameters.items())
        print(f"\nseries {pair[0]:g} um, parallel {pair[1]:g} um{settings}, limit {args.limit:g} ns\n")
        print("\n".join(table(results, args.corners, args.temperatures, args.trees, args.detail)))
        for (corner, temperature), result in results.items():
            for tree in args.trees:
                case, time = worst(tree_cases(result, tree))
                if beyond_limit(time, args.limit * 1e-9):
                    failing.append(f"series {pair[0]:g} parallel {pair[1]:g}: {case} at {corner} {temperature:g} C {shown(time)}")

    if failing:
        print("\nbeyond the limit:\n" + "\n".join(failing))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
