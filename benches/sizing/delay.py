import argparse
import itertools
import sys
from dataclasses import replace
from pathlib import Path

from ratio import TREES
from spice_run import BenchError, Run, netlist, parameter_settings, simulate_all, with_widths

INVERTERS = (("ny", "py"), ("ny_n", "py_n"))
HERE = Path(__file__).resolve().parent


def output_inverter(cell: netlist.Cell) -> str:
    devices = {device.name: device for device in cell.devices}
    missing = [name for pair in INVERTERS for name in pair if name not in devices]
    if missing:
        raise BenchError(f"{cell.name} has no device {', '.join(missing)}")

    sizes = {tuple((devices[name].width, devices[name].length) for name in pair) for pair in INVERTERS}
    if len(sizes) != 1:
        raise BenchError(f"{cell.name}: the two output inverters differ in size")

    nmos, pmos = (devices[name] for name in INVERTERS[0])
    inverter = netlist.Cell(
        name="output_inverter",
        ports=("A", "Y", "VDD", "VSS"),
        inputs=("A",),
        outputs=("Y",),
        function={"Y": "!A"},
        legal="",
        devices=(
            replace(nmos, drain="Y", gate="A", source="VSS"),
            replace(pmos, drain="Y", gate="A", source="VDD"),
        ),
    )
    return netlist.spice(inverter, f"the {nmos.name} and {pmos.name} devices of {cell.name}")


def shown(time) -> str:
    return "no edge" if time is None else f"{time * 1e9:.3f}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="delay.py")
    parser.add_argument("--cell", type=Path, default=Path("cells/ru_culg_nand3_1.toml"))
    parser.add_argument("--deck", type=Path, default=HERE / "culg_nand3_delay.sp")
    parser.add_argument("--series", type=float, help="width of na, nb and nc in um")
    parser.add_argument("--parallel", type=float, help="width of na_n, nb_n and nc_n in um")
    parser.add_argument("--width", action="append", default=[], metavar="DEVICE=W", help="width of one device in um")
    parser.add_argument("--corners", nargs="+", default=["mos_ss"])
    parser.add_argument("--temperatures", type=float, nargs="+", default=[-40.0, 125.0])
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="override a .param of the deck")
    parser.add_argument("--out", type=Path, default=Path("build/sizing"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    sized = {}
    if args.series is not None:
        sized |= {name: args.series for name in TREES["series"]}
    if args.parallel is not None:
        sized |= {name: args.parallel for name in TREES["parallel"]}

    try:
        devices = parameter_settings(args.width)
        sized |= {name: float(width) for name, width in devices.items()}
        cell = with_widths(netlist.load(args.cell), sized)
        parameters = parameter_settings(args.set)
        widths = {device.name: device.width for device in cell.devices}
        series, parallel = (widths[TREES[tree][0]] for tree in ("series", "parallel"))
        settings = devices | parameters
        label = f"series_{series:g}_parallel_{parallel:g}" + "".join(f"_{name}_{value}" for name, value in settings.items())
        heading = f"series {series:g} um, parallel {parallel:g} um" + "".join(f", {name}={value}" for name, value in settings.items())
        extra = {"output_inverter.spice": output_inverter(cell)}
        points = list(itertools.product(args.corners, args.temperatures))
        runs = [
            Run(args.deck, corner, temperature, args.out / args.deck.stem / label / f"{corner}_{temperature:g}C",
                cell, f"{args.cell.as_posix()} with widths from benches/sizing/delay.py", extra, parameters)
            for corner, temperature in points
        ]
        results = simulate_all(runs, args.jobs)
    except (netlist.NetlistError, BenchError, KeyError, ValueError) as error:
        print(f"delay.py: {error}", file=sys.stderr)
        return 2

    print(f"\n{heading}, times in ns\n")
    print("| measurement | " + " | ".join(f"{corner} {temperature:g} C" for corner, temperature in points) + " |")
    print("|" + "---|" * (1 + len(points)))
    for name in results[0]:
        print(f"| {name} | " + " | ".join(shown(result[name]) for result in results) + " |")

    missing = [name for result in results for name, time in result.items() if time is None]
    if missing:
        print(f"\nno output edge for {', '.join(sorted(set(missing)))}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
