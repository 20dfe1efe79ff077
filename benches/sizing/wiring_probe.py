import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from rulix import netlist, size  # noqa: E402
from rulix.spice_run import BenchError, with_widths  # noqa: E402


def with_wiring(rcell: size.RatioCell, widths: dict, extracted: str) -> str:
    wires = [line for line in extracted.splitlines() if line.startswith("Cw")]
    if not wires:
        raise BenchError("the extracted netlist has no Cw wiring capacitors")
    text = netlist.spice(with_widths(rcell.cell, widths), f"{rcell.path.as_posix()} with extracted wiring")
    return text.replace(".ends", "\n".join(wires) + "\n.ends")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="wiring_probe.py")
    parser.add_argument("cell", type=Path)
    parser.add_argument("group")
    parser.add_argument("widths", type=float, nargs="+")
    parser.add_argument("--extracted", type=Path, help="default build/extracted/CELL.spice")
    parser.add_argument("--out", type=Path, default=Path("build/sizing/wiring_probe"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    points = (size.GUARD, size.Point("mos_sf", 1.08, -40.0))
    try:
        rcell = size.load(args.cell)
        group = rcell.group(args.group)
        extracted = (args.extracted or Path("build/extracted") / f"{rcell.cell.name}.spice").read_text()
        rows = []
        for width in args.widths:
            widths = {device.name: device.width for device in rcell.cell.devices} | dict.fromkeys(group.devices, width)
            runner = size.Runner(args.out, with_wiring(rcell, widths, extracted), args.jobs)

            def simulate(point, widths=widths, runner=runner, width=width):
                folder = args.out / rcell.cell.name / f"{group.name}_{width:g}" / point.label
                return runner.simulate(rcell, list(rcell.groups), widths, point, folder)

            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                rows.append((width, dict(zip(points, pool.map(simulate, points)))))
    except (size.SizeError, BenchError, netlist.NetlistError, OSError) as error:
        print(f"wiring_probe.py: {error}", file=sys.stderr)
        return 2

    print(f"\n{rcell.cell.name} group {group.name} with the wiring of its extracted netlist: slowest case in ns\n")
    print("| w (um) | " + " | ".join(str(point) for point in points) + " |")
    print("|---|" + "---|" * len(points))
    for width, results in rows:
        cells = []
        for point in points:
            _, case, time = size.worst({point: results[point]})
            cells.append(f"{size.shown(time)} ({case.removeprefix(rcell.tag + '_')})")
        print(f"| {width:g} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
