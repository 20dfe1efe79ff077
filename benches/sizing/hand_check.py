import argparse
import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from ratio import switching_times
from spice_run import (BenchError, Run, check_temperature, deck_text, netlist, parameter_settings, run_ngspice,
                       simulate, write_spiceinit)

HERE = Path(__file__).resolve().parent
CASE = "series_all"
TOLERANCE = 0.35

# Devices on node q, with the drains of the stack and the load split off
Q_NODE = {
    "na": ("stack", "A", "n1"),
    "nb": ("n1", "B", "n2"),
    "nc": ("n2", "C", "VSS"),
    "pq": ("load", "q_n", "VDD"),
    "pq_n": ("q_n", "q", "VDD"),
    "ny_n": ("Y_N", "q", "VSS"),
    "py_n": ("Y_N", "q", "VDD"),
}
CELL_NETS = {"stack": "q", "load": "q"}

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
CURRENT_LINE = re.compile(r"^q_current\s+(.*)$", re.IGNORECASE)
CAPACITANCE_LINE = re.compile(r"^q_capacitance\s+(.*)$", re.IGNORECASE)


@dataclass(frozen=True)
class Point:
    level: float
    stack: float
    load: float
    capacitance: float


def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise BenchError(f"'{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def deck_parameters(template: str, names: list[str]) -> dict:
    found = {}
    for line in template.splitlines():
        if line.lower().startswith(".param"):
            for name, value in PARAMETER.findall(line):
                found[name.lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the deck has no .param {', '.join(missing)}")
    return {name: spice_number(found[name]) for name in names}


def q_node(cell: netlist.Cell) -> str:
    devices = {device.name: device for device in cell.devices}
    for name, nets in Q_NODE.items():
        if name not in devices:
            raise BenchError(f"{cell.name} has no device {name}")
        expected = tuple(CELL_NETS.get(net, net) for net in nets)
        device = devices[name]
        if (device.drain, device.gate, device.source) != expected:
            raise BenchError(f"{cell.name}: {name} does not connect {' '.join(expected)}")

    node = netlist.Cell(
        name="q_node",
        ports=("stack", "load", "q", "q_n", "A", "B", "C", "Y_N", "VDD", "VSS"),
        inputs=("A", "B", "C"),
        outputs=(),
        function={},
        legal="",
        devices=tuple(replace(devices[name], drain=nets[0], gate=nets[1], source=nets[2]) for name, nets in Q_NODE.items()),
    )
    return netlist.spice(node, f"the devices on q of {cell.name}")


def fields(line: str, count: int) -> list[float]:
    parts = line.split()
    if len(parts) != count:
        raise BenchError(f"expected {count} values: {line.strip()}")
    try:
        return [float(part) for part in parts]
    except ValueError as error:
        raise BenchError(f"unreadable value: {line.strip()}") from error


def operating_points(output: str, temperature: float) -> list[Point]:
    check_temperature(output, temperature)

    currents, capacitances = [], []
    for line in output.splitlines():
        match = CURRENT_LINE.match(line)
        if match:
            currents.append(fields(match.group(1), 3))
        match = CAPACITANCE_LINE.match(line)
        if match:
            capacitances.append(fields(match.group(1), 2))

    if len(currents) < 2:
        raise BenchError("fewer than two operating points on q")
    if [level for level, *_ in currents] != [level for level, _ in capacitances]:
        raise BenchError("the current and capacitance points on q do not match")

    points = [Point(level, stack, load, capacitance)
              for (level, stack, load), (_, capacitance) in zip(currents, capacitances)]
    for point in points:
        if point.capacitance <= 0:
            raise BenchError(f"capacitance on q at {point.level:g} V is not positive")
    return points


def fall_time(points: list[Point], load: float) -> float:
    if len(points) < 2:
        raise BenchError("the integral needs two points")
    rates = []
    for point in points:
        net = point.stack - point.load
        if net <= 0:
            raise BenchError(f"the stack does not win against the load at q = {point.level:g} V")
        rates.append((load + point.capacitance) / net)

    # Trapezoid of C / (I_stack - I_load) over the falling node voltage
    time = 0.0
    for (upper, lower), (first, second) in zip(itertools.pairwise(points), itertools.pairwise(rates)):
        if lower.level >= upper.level:
            raise BenchError("the points on q do not fall")
        time += (upper.level - lower.level) * (first + second) / 2
    return time


def mean_capacitance(points: list[Point], load: float) -> float:
    area = sum((upper.level - lower.level) * (upper.capacitance + lower.capacitance) / 2
               for upper, lower in itertools.pairwise(points))
    return load + area / (points[0].level - points[-1].level)


def currents(deck: Path, corner: str, temperature: float, folder: Path, cell: netlist.Cell, parameters: dict) -> list[Point]:
    write_spiceinit(folder)
    (folder / "q_node.spice").write_text(q_node(cell))
    (folder / deck.name).write_text(deck_text(deck.read_text(), deck.name, corner, temperature, parameters))

    output = run_ngspice(folder, deck.name, timeout=600)
    try:
        return operating_points(output, temperature)
    except BenchError as error:
        raise BenchError(f"{folder}: {error}") from error


def microamps(value: float) -> str:
    text = f"{value * 1e6:.1f}"
    return "0.0" if text == "-0.0" else text


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="hand_check.py")
    parser.add_argument("--cell", type=Path, default=Path("cells/ru_culg_nand3_1.toml"))
    parser.add_argument("--deck", type=Path, default=HERE / "culg_nand3_currents.sp")
    parser.add_argument("--bench", type=Path, default=HERE / "culg_nand3_ratio.sp")
    parser.add_argument("--corners", nargs="+", default=["mos_sf", "mos_ss"])
    parser.add_argument("--temperatures", type=float, nargs="+", default=[-40.0, 125.0])
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="override a .param of the currents deck")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="largest allowed |hand / bench - 1|")
    parser.add_argument("--out", type=Path, default=Path("build/sizing/hand_check"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        cell = netlist.load(args.cell)
        bench = deck_parameters(args.bench.read_text(), ["vdd", "ramp", "load"])
        overrides = parameter_settings(args.set)
        parameters = {"vdd": f"{bench['vdd']:g}"} | overrides
        label = "".join(f"_{name}_{value}" for name, value in overrides.items())
        points = list(itertools.product(args.corners, args.temperatures))
        source = f"{args.cell.as_posix()} for benches/sizing/hand_check.py"
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            swept = [
                pool.submit(currents, args.deck, corner, temperature,
                            args.out / f"{args.deck.stem}{label}" / f"{corner}_{temperature:g}C", cell, parameters)
                for corner, temperature in points
            ]
            measured = [
                pool.submit(simulate, Run(args.bench, corner, temperature,
                                          args.out / args.bench.stem / f"{corner}_{temperature:g}C", cell, source))
                for corner, temperature in points
            ]
            swept = [future.result() for future in swept]
            benched = [switching_times(future.result()) for future in measured]
        estimates = [fall_time(sweep, bench["load"]) + bench["ramp"] / 2 for sweep in swept]
    except (netlist.NetlistError, BenchError, OSError) as error:
        print(f"hand_check.py: {error}", file=sys.stderr)
        return 2

    shown = "".join(f", {name}={value}" for name, value in overrides.items())
    print(f"\n{CASE}, {bench['vdd']:g} V, {bench['load'] * 1e15:g} fF, half ramp {bench['ramp'] / 2 * 1e12:g} ps added{shown}\n")
    print("| corner | T (C) | I_stack VDD (uA) | I_load VDD (uA) | I_stack VDD/2 (uA) | I_load VDD/2 (uA)"
          " | C mean (fF) | hand (ns) | bench (ns) | hand / bench |")
    print("|" + "---|" * 10)
    failing = []
    for (corner, temperature), sweep, estimate, times in zip(points, swept, estimates, benched):
        top, half = sweep[0], sweep[-1]
        measured_time = times[CASE]
        if measured_time is None:
            ratio_text = "bench did not switch"
            failing.append(f"{corner} {temperature:g} C: the bench did not switch")
        else:
            ratio_value = estimate / measured_time
            ratio_text = f"{ratio_value:.2f}"
            if abs(ratio_value - 1) > args.tolerance:
                failing.append(f"{corner} {temperature:g} C: hand / bench {ratio_value:.2f}")
        bench_text = "no switch" if measured_time is None else f"{measured_time * 1e9:.3f}"
        print(f"| {corner} | {temperature:g} | {microamps(top.stack)} | {microamps(top.load)} | {microamps(half.stack)}"
              f" | {microamps(half.load)} | {mean_capacitance(sweep, bench['load']) * 1e15:.2f} | {estimate * 1e9:.3f}"
              f" | {bench_text} | {ratio_text} |")

    if failing:
        print(f"\nbeyond {args.tolerance:.0%} of the bench:\n" + "\n".join(failing))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
