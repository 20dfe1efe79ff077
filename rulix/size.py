import argparse
import json
import math
import re
import sys
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from rulix import netlist
from rulix.spice_run import (BenchError, kit_folder, measurements, run_ngspice, stdcell_spice, with_parameters,
                             with_widths, write_spiceinit)
from rulix.verilog import expression

# The design target on the schematic, for the later of the fall and the partner's rise. The rise through the
# minimum-width load sets most of the time, so 0.4 ns would take the nand3 stack past 1.6 um (0.411 ns there at
# mos_ss and 125 C), and near the cliff the 2 fF of wiring that extraction adds to each node doubled the fall at
# the 1.03 V guard point (nand3 0.44 to 0.85 ns), so 0.6 ns.
TARGET_NS = 0.6
LIMIT_NS = 1.0
STEP_UM = 0.05
WIDTH_STEPS = 40
MAX_ROUNDS = 3
MINIMUM_RULE = "Act.a"

LOAD = "5f"
RAMP = 100e-12
FIRST_EDGE = 1e-9
EDGE_GAP = 0.5e-9
WINDOW = 20e-9
# Against a 5 ps largest step, 20 ps moved a case 1.05 ns or 4.5 ns long near the cliff by under 1 % and ran
# four times faster; 50 ps moved it by up to 10 %.
MAX_STEP = 20e-12
SETTLED_FRACTION = 0.1
NO_SWITCH_NS = 100
CORNER_LIB = "cornerMOSlv.lib"
DECK_VDD = 1.08
LEVELS = ("0", "{vdd}")


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    section: str
    vdd: float
    temperature: float

    def __str__(self):
        return f"{self.section}, {self.temperature:g} C, {self.vdd:g} V"

    @property
    def label(self):
        return f"{self.section}_{self.temperature:g}C_{self.vdd:g}V"


# The guard point comes first because it is the one most likely to fail, so a failing width stops early.
GUARD = Point("mos_sf", 1.03, -40.0)
POINTS = (GUARD,) + tuple(Point(section, 1.08, temperature)
                          for section in ("mos_sf", "mos_ss") for temperature in (-40.0, 25.0, 125.0))


@dataclass(frozen=True)
class Case:
    name: str
    falls: str
    start: dict
    edges: tuple
    state: dict = field(default_factory=dict)

    def level(self, pin: str, edges_done: int) -> int:
        level = self.start[pin]
        for edge in self.edges[:edges_done]:
            if pin in edge:
                level = 1 - level
        return level

    def end(self) -> dict:
        return {pin: self.level(pin, len(self.edges)) for pin in self.start}


@dataclass(frozen=True)
class Group:
    name: str
    devices: tuple
    pair: tuple
    cases: tuple
    drivers: dict = field(default_factory=dict)
    set_by: str = ""


@dataclass(frozen=True)
class RatioCell:
    path: Path
    cell: netlist.Cell
    groups: tuple

    @property
    def tag(self) -> str:
        return re.sub(r"_\d+$", "", re.sub(r"^ru_", "", self.cell.name))

    def group(self, name: str) -> Group:
        for group in self.groups:
            if group.name == name:
                return group
        raise SizeError(f"{self.cell.name} has no ratio group {name}")

    def width(self, group: Group) -> float:
        return {device.name: device.width for device in self.cell.devices}[group.devices[0]]


# READING THE CASES
def complements(cell: netlist.Cell) -> dict:
    """Dual-rail pairs X, X_N that the legal expression says switch together."""
    pairs = {}
    for first, second in re.findall(r"\(\s*(\w+)\s*\^\s*(\w+)\s*\)", cell.legal):
        if second == f"{first}_N":
            pairs[first] = second
        elif first == f"{second}_N":
            pairs[second] = first
    return pairs


def evaluate(text: str, inputs: tuple, levels: dict, where: str) -> int:
    # Verilog's and Python's bitwise operators bind alike (~ & ^ |), and bit 0 of ~x is !x.
    try:
        return eval(expression(text, inputs, where), {"__builtins__": {}}, dict(levels)) & 1
    except netlist.NetlistError as error:
        raise SizeError(str(error)) from error


def output_of(cell: netlist.Cell, node: str) -> tuple[str, bool]:
    """The output that the node sets, and whether it is inverted: the output port whose inverter the node
    drives, or the node itself where it is an output port."""
    if node in cell.outputs:
        return node, False
    for output in cell.outputs:
        if any(device.drain == output and device.gate == node for device in cell.devices):
            return output, True
    raise SizeError(f"{cell.name}: node {node} drives no output inverter and is no output")


def expected_output(cell: netlist.Cell, levels: dict, output: str):
    """The output's level in a steady input state, or None where a latch holds a state that the inputs do not set."""
    state = {}
    if cell.latch:
        if levels[cell.latch["enable"]] != 1:
            return None
        state = {cell.latch["state"]: levels[cell.latch["data"]]}
    return evaluate(cell.function[output], cell.inputs + tuple(state), levels | state, f"{cell.name} {output}")


def part_node(cell: netlist.Cell, node: str, where: str) -> None:
    """A composite names a node of a part as PART.NODE, which must be a signal net of that part."""
    part_name, _, inner = node.partition(".")
    part = next((part for part in cell.parts if part.name == part_name), None)
    if part is None or inner not in part.cell.nets() or inner in ("VDD", "VSS"):
        raise SizeError(f"{where}: {node} is no node of a part")


def read_state(cell: netlist.Cell, entry: dict, where: str) -> dict:
    """Levels that a composite's case sets on inner nodes of its parts at the start, such as a latch's state."""
    state = dict(entry.get("state", {}))
    if state and not cell.composite:
        raise SizeError(f"{where}: only a composite's case sets inner nodes")
    for node, level in state.items():
        part_node(cell, node, where)
        if level not in (0, 1):
            raise SizeError(f"{where}: state {node} = {level} is not 0 or 1")
    return state


def read_case(cell: netlist.Cell, group: str, entry: dict, pair: tuple, where: str) -> Case:
    try:
        name, falls, given, edges = entry["name"], entry["falls"], entry["start"], entry["edges"]
    except KeyError as error:
        raise SizeError(f"{where}: a case of group {group} has no {error}") from error
    where = f"{where}: case {name}"
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise SizeError(f"{where}: a case name is lower-case letters, digits and _")
    if falls not in pair:
        raise SizeError(f"{where}: falls {falls} is not one of the pair {', '.join(pair)}")
    state = read_state(cell, entry, where)

    pairs = complements(cell)
    start = {}
    for pin, level in given.items():
        if pin not in cell.inputs or pin in pairs.values():
            raise SizeError(f"{where}: start names {pin}, which is not a true input")
        if level not in (0, 1):
            raise SizeError(f"{where}: start {pin} = {level} is not 0 or 1")
        start[pin] = level
        if pin in pairs:
            start[pairs[pin]] = 1 - level
    missing = [pin for pin in cell.inputs if pin not in start]
    if missing:
        raise SizeError(f"{where}: start sets no level for {', '.join(missing)}")

    steps, toggled = [], set()
    for edge in edges:
        pins = edge.split()
        if not pins:
            raise SizeError(f"{where}: an empty edge")
        for pin in pins:
            if pin not in given:
                raise SizeError(f"{where}: edge names {pin}, which start does not set")
            if pin in toggled:
                raise SizeError(f"{where}: {pin} toggles twice")
            toggled.add(pin)
        steps.append(tuple(pins) + tuple(pairs[pin] for pin in pins if pin in pairs))
    if not steps:
        raise SizeError(f"{where}: no edges")
    case = Case(name, falls, start, tuple(steps), state)

    for label, levels in (("start", case.start), ("end", case.end())):
        if cell.legal and not evaluate(cell.legal, cell.inputs, levels, f"{cell.name} legal"):
            raise SizeError(f"{where}: the {label} state is not legal")
    if cell.composite:
        # The part's own sizing judged which output each node drives; a case that does not switch the pair
        # gives NO_SWITCH_NS and fails its row
        return case
    output, inverted = output_of(cell, falls)
    for label, levels, wanted in (("start", case.start, 1 - inverted), ("end", case.end(), int(inverted))):
        level = expected_output(cell, levels, output)
        if level is not None and level != wanted:
            raise SizeError(f"{where}: {output} is {level} at the {label}, so {falls} does not fall")
    return case


def load(path: Path) -> RatioCell:
    path = Path(path)
    cell = netlist.load(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"{path}: {error}") from error
    devices = {device.name: device for device in cell.devices}
    nets = set(cell.nets())

    groups, names, owned = [], set(), set()
    for entry in data.get("ratio", []):
        where = path.as_posix()
        if cell.composite:
            groups.append(composite_group(cell, entry, where, names))
            continue
        try:
            name, members, pair = entry["group"], tuple(entry["devices"]), tuple(entry["pair"])
        except KeyError as error:
            raise SizeError(f"{where}: a [[ratio]] table has no {error}") from error
        if name in names:
            raise SizeError(f"{where}: ratio group {name} appears twice")
        names.add(name)
        for member in members:
            if member not in devices:
                raise SizeError(f"{where}: ratio group {name} names no device {member}")
            if devices[member].type != "nmos":
                raise SizeError(f"{where}: ratio group {name}: {member} is not an NMOS pull-down")
            if member in owned:
                raise SizeError(f"{where}: {member} is in two ratio groups")
            owned.add(member)
        if not members or len({devices[member].width for member in members}) != 1:
            raise SizeError(f"{where}: the devices of ratio group {name} do not share one width")
        if len(pair) != 2 or any(node not in nets for node in pair):
            raise SizeError(f"{where}: ratio group {name}: pair is two nets of the cell")
        drivers = dict(entry.get("drivers", {}))
        for pin in drivers:
            if pin not in cell.inputs:
                raise SizeError(f"{where}: ratio group {name} drives {pin}, which is not an input")
        cases = tuple(read_case(cell, name, case, pair, where) for case in entry.get("cases", []))
        if not cases:
            raise SizeError(f"{where}: ratio group {name} has no cases")
        if len({case.name for case in cases}) != len(cases):
            raise SizeError(f"{where}: ratio group {name} names a case twice")
        groups.append(Group(name, members, pair, cases, drivers, entry.get("set_by", "")))
    all_cases = [case.name for group in groups for case in group.cases]
    if cell.composite and not groups:
        raise SizeError(f"{path}: a composite has no [[ratio]] group")
    if len(set(all_cases)) != len(all_cases):
        raise SizeError(f"{path}: two ratio groups share a case name")
    return RatioCell(path, cell, tuple(groups))


def composite_group(cell: netlist.Cell, entry: dict, where: str, names: set) -> Group:
    """A composite's group: a pair of inner nodes of one part, timed from the composite's pins. Its devices
    are sized in the part's own toml, so the group names none."""
    try:
        name, pair = entry["group"], tuple(entry["pair"])
    except KeyError as error:
        raise SizeError(f"{where}: a [[ratio]] table has no {error}") from error
    if name in names:
        raise SizeError(f"{where}: ratio group {name} appears twice")
    names.add(name)
    if "devices" in entry or "drivers" in entry:
        raise SizeError(f"{where}: ratio group {name} of a composite names no devices or drivers")
    if len(pair) != 2:
        raise SizeError(f"{where}: ratio group {name}: pair is two nets")
    for node in pair:
        part_node(cell, node, f"{where}: ratio group {name}")
    cases = tuple(read_case(cell, name, case, pair, where) for case in entry.get("cases", []))
    if not cases:
        raise SizeError(f"{where}: ratio group {name} has no cases")
    return Group(name, (), pair, cases)


# THE DECK
def seconds(value: float) -> str:
    return f"{value * 1e9:.6g}n"


def driver_ports(kit_cell: str) -> tuple:
    match = re.search(rf"^\.subckt\s+{re.escape(kit_cell)}\s+(.*)$", stdcell_spice().read_text(), re.M | re.I)
    if not match:
        raise SizeError(f"the kit has no {kit_cell}")
    ports = tuple(match.group(1).split())
    if set(ports) != {"A", "X", "VDD", "VSS"}:
        raise SizeError(f"{kit_cell} is not a buffer with ports A, X, VDD and VSS")
    return ports


def timing(cases) -> tuple:
    last = max(len(case.edges) for case in cases)
    stop = FIRST_EDGE + (last - 1) * EDGE_GAP + WINDOW + EDGE_GAP
    return stop, stop - RAMP


def node_path(cell: netlist.Cell, instance: str, nets: dict, node: str) -> str:
    """A node of the cell as ngspice names it. A composite's PART.NODE lies in the part's instance, or on the
    composite's own net where it is a port of the part, and a port of the cell is the net the deck gives it."""
    part_name, dot, inner = node.partition(".")
    if dot:
        part = next(part for part in cell.parts if part.name == part_name)
        if inner in part.nets:
            node = part.nets[inner]
        else:
            return f"{instance}.x{part_name}.{inner}"
    return nets[node] if node in nets else f"{instance}.{node}"


def case_lines(rcell: RatioCell, group: Group, case: Case, stop: float, settle: float) -> tuple[list, list]:
    cell, tag = rcell.cell, f"{rcell.tag}_{case.name}"
    instance = f"x{tag}"
    edge_times = [FIRST_EDGE + index * EDGE_GAP for index in range(len(case.edges))]
    shown = " then ".join(" ".join(edge) for edge in case.edges)
    lines = [f"* {tag}: {case.falls} falls after {shown} toggle"]

    for pin in cell.inputs:
        points = [f"0 {LEVELS[case.start[pin]]}"]
        for index, time in enumerate(edge_times):
            if pin in case.edges[index]:
                before, after = case.level(pin, index), case.level(pin, index + 1)
                points += [f"{seconds(time)} {LEVELS[before]}", f"{seconds(time + RAMP)} {LEVELS[after]}"]
        node = f"{tag}_{pin.lower()}"
        if pin in group.drivers:
            kit_cell = group.drivers[pin]
            ports = {"X": node, "A": f"{node}_in", "VDD": "vdd_stim", "VSS": "0"}
            lines.append(f"v{node}_in {node}_in 0 pwl({' '.join(points)})")
            lines.append(f"x{node}_buf {' '.join(ports[port] for port in driver_ports(kit_cell))} {kit_cell}")
        else:
            lines.append(f"v{node} {node} 0 pwl({' '.join(points)})")

    nets = {port: f"{tag}_{port.lower()}" for port in cell.ports} | {"VDD": "vdd_dut", "VSS": "0"}
    lines.append(f"{instance} {' '.join(nets[port] for port in cell.ports)} {cell.name}")
    loaded = {node_path(cell, instance, nets, node): node for node in group.pair}
    loaded |= {nets[output]: output for output in cell.outputs}
    for path, node in loaded.items():
        lines.append(f"c{tag}_{node.lower().replace('.', '_')} {path} 0 {LOAD}")
    partner = next(node for node in group.pair if node != case.falls)
    falling, rising = node_path(cell, instance, nets, case.falls), node_path(cell, instance, nets, partner)
    # Start levels are held through the operating point with .ic, not .nodeset. A nodeset on a deck of many
    # bistable instances let ngspice settle one of them half way between its states, and with one .ic in
    # the ratio deck ngspice left every nodeset out of the transient's operating point.
    start = {falling: "{vdd}", rising: "0"}
    start |= {node_path(cell, instance, nets, node): LEVELS[level] for node, level in case.state.items()}
    lines.append(".ic " + " ".join(f"v({path})={level}" for path, level in start.items()))
    # The watched levels follow the falling node and its partner, but cross half supply at the deadline at the
    # latest, so that a node that never switches still gives a time (the whole window) and no measure fails.
    deadline = edge_times[-1] + RAMP / 2 + WINDOW
    lines.append(f"b{tag}_watch {tag}_watch 0 v=min(v({falling}), "
                 f"vdd/2+vdd*({seconds(deadline)}-time)/{seconds(RAMP)})")
    lines.append(f"b{tag}_rise {tag}_rise 0 v=max(v({rising}), "
                 f"vdd/2-vdd*({seconds(deadline)}-time)/{seconds(RAMP)})")

    measures = []
    timed = case.edges[-1]
    starts = []
    for index, pin in enumerate(timed):
        direction = "rise" if case.level(pin, len(case.edges)) else "fall"
        starts.append(f"{tag}_s{index}")
        measures.append(f".meas tran {tag}_s{index} when v({tag}_{pin.lower()})={{vdd/2}} {direction}=1")
    earliest = starts[0]
    for other in starts[1:]:
        earliest = f"min({earliest}, {other})"
    # A CVSL pair has switched once the falling node is low and its partner high, and near the cliff the
    # partner's rise can come well after the fall, so the later crossing is timed.
    measures += [
        f".meas tran {tag}_x when v({tag}_watch)={{vdd/2}} fall=1",
        f".meas tran {tag}_y when v({tag}_rise)={{vdd/2}} rise=1",
        f".meas tran {tag}_t param='max({tag}_x, {tag}_y)-{earliest}'",
        f".meas tran {tag}_e find v({falling}) at={seconds(settle)}",
        f".meas tran {tag}_h find v({rising}) at={seconds(settle)}",
        f".meas tran {tag}_ns param='{tag}_e>{SETTLED_FRACTION}*vdd ? {NO_SWITCH_NS} : "
        f"({tag}_h<{1 - SETTLED_FRACTION:g}*vdd ? {NO_SWITCH_NS} : {tag}_t*1e9)'",
    ]
    return lines, measures


def bench_body(entries, title: str) -> str:
    """A deck for ngspice with no models, temperature or cells: entries are (RatioCell, [Group, ...])."""
    cases = [case for _, groups in entries for group in groups for case in group.cases]
    if not cases:
        raise SizeError("no cases to simulate")
    stop, settle = timing(cases)
    lines = [
        title,
        "",
        f".param vdd={DECK_VDD:g}",
        "vdut vdd_dut 0 {vdd}",
        "vstim vdd_stim 0 {vdd}",
        "",
    ]
    measures = []
    figures = []
    for rcell, groups in entries:
        lines.append(f"* {rcell.cell.name.upper()}")
        names = []
        for group in groups:
            for case in group.cases:
                case_text, case_measures = case_lines(rcell, group, case, stop, settle)
                lines += case_text + [""]
                measures += case_measures
                names.append(f"{rcell.tag}_{case.name}_ns")
        # The cell's figure is its slowest case in ns, NO_SWITCH_NS for a case that does not switch.
        worst = names[0]
        for name in names[1:]:
            worst = f"max({worst}, {name})"
        figures.append(f".meas tran {rcell.tag}_ns param='{worst}'")

    lines += [
        "* A case that has not crossed half supply one window after its edge gives the whole window, and one",
        f"* that has not settled below {SETTLED_FRACTION:g} of the supply at the end gives {NO_SWITCH_NS} ns.",
        f".tran 1p {seconds(stop)} 0 {seconds(MAX_STEP)}",
        f".meas tran supply_level find v(vdd_dut) at={seconds(settle)}",
        *measures,
        "",
        "* FIGURES",
        *figures,
        ".end",
        "",
    ]
    return "\n".join(lines)


def bench_deck(rcells: list) -> str:
    """The ratio bench over the cells that have [[ratio]] tables."""
    rcells = [rcell for rcell in rcells if rcell.groups]
    sources = ", ".join(rcell.path.as_posix() for rcell in rcells)
    title = f"* Generated by rulix.size from {sources}; do not edit. Ratio bench: 5 fF, 100 ps edges"
    return bench_body([(rcell, rcell.groups) for rcell in rcells], title)


# RUNNING ONE POINT
def model_sections(lib: Path) -> set:
    try:
        text = lib.read_text()
    except OSError as error:
        raise SizeError(f"{lib}: {error}") from error
    return {name.lower() for name in re.findall(r"^\.lib\s+(\w+)\s*$", text, re.M | re.I)}


def check_sections(lib: Path, points) -> None:
    found = model_sections(lib)
    missing = sorted({point.section for point in points if point.section.lower() not in found})
    if missing:
        raise SizeError(f"{lib} has no section {', '.join(missing)}")


def case_names(rcell: RatioCell, groups) -> list:
    return [f"{rcell.tag}_{case.name}" for group in groups for case in group.cases]


def switching_times(values: dict, names: list, vdd: float) -> dict:
    """{case: time in s, or None where the node did not fall within the window or did not settle low}."""
    supply = values.get("supply_level")
    if supply is None or abs(supply - vdd) > 1e-3:
        raise SizeError(f"the supply was {supply} V, not {vdd:g} V")
    times = {}
    for name in names:
        time, end, partner = values.get(f"{name}_t"), values.get(f"{name}_e"), values.get(f"{name}_h")
        if end is None or partner is None:
            raise SizeError(f"no settled level for {name}")
        if time is not None and time <= 0:
            raise SizeError(f"{name}: the node crossed half supply before its edge")
        switched = (time is not None and time < WINDOW * 0.999 and end < SETTLED_FRACTION * supply
                    and partner > (1 - SETTLED_FRACTION) * supply)
        times[name] = time if switched else None
    return times


def measure_list(names: list) -> list:
    return ["supply_level"] + [f"{name}_{kind}" for name in names for kind in ("t", "e", "h")]


@dataclass
class Runner:
    out: Path
    netlist_text: str = ""
    jobs: int = 3

    def simulate(self, rcell: RatioCell, groups, widths: dict, point: Point, folder: Path) -> dict:
        cell = with_widths(rcell.cell, widths)
        body = bench_body([(rcell, groups)], f"* Generated by rulix.size from {rcell.path.as_posix()} at {point}")
        title, rest = body.split("\n", 1)
        uses_kit = any(group.drivers for group in groups)
        header = [title, f".lib {CORNER_LIB} {point.section}", f".temp {point.temperature:g}",
                  f".include {cell.name}.spice"] + ([f".include {stdcell_spice()}"] if uses_kit else [])
        deck = "\n".join(header) + "\n" + with_parameters(rest, "the ratio deck", {"vdd": f"{point.vdd:g}"})

        write_spiceinit(folder)
        text = self.netlist_text or netlist.spice(cell, f"{rcell.path.as_posix()} with widths from rulix.size")
        (folder / f"{cell.name}.spice").write_text(text)
        (folder / "ratio.sp").write_text(deck)
        names = case_names(rcell, groups)
        try:
            output = run_ngspice(folder, "ratio.sp")
            return switching_times(measurements(output, measure_list(names), point.temperature), names, point.vdd)
        except (BenchError, SizeError) as error:
            raise SizeError(f"{folder}: {error}") from error


# JUDGING
def meets(time, target_ns: float) -> bool:
    """A case that never switches fails, and never counts as fast."""
    return time is not None and time <= target_ns * 1e-9 * (1 + 1e-9)


def slower(time, other) -> bool:
    if time is None:
        return other is not None
    return other is not None and time > other


def worst(results: dict) -> tuple:
    """(point, case, time) of the slowest case over {point: {case: time}}; a case that never switches is slowest."""
    chosen = None
    for point, times in results.items():
        for case, time in times.items():
            if chosen is None or slower(time, chosen[2]):
                chosen = (point, case, time)
    if chosen is None:
        raise SizeError("no cases to compare")
    return chosen


def shown(time) -> str:
    return "no switch" if time is None else f"{time * 1e9:.3f}"


@dataclass
class Trial:
    width: float
    results: dict
    passed: bool


def evaluate_points(simulate, points, target_ns: float, jobs: int) -> tuple[dict, bool]:
    """Run the points, at most jobs at once, and stop starting new ones after the first that misses the target."""
    results, passed = {}, True
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        waiting = list(points)
        running = {}
        while waiting or running:
            while passed and waiting and len(running) < jobs:
                point = waiting.pop(0)
                running[pool.submit(simulate, point)] = point
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                point = running.pop(future)
                results[point] = future.result()
                if not all(meets(time, target_ns) for time in results[point].values()):
                    passed = False
    return {point: results[point] for point in points if point in results}, passed


def grid(minimum: float) -> list:
    first = math.ceil(minimum / STEP_UM - 1e-9)
    return [round((first + index) * STEP_UM, 3) for index in range(WIDTH_STEPS)]


def scan(simulate_width, points, minimum: float, target_ns: float, jobs: int, log=print) -> tuple[Trial, list]:
    """The narrowest width on the grid whose every case at every point meets the target."""
    trials = []
    for width in grid(minimum):
        results, passed = evaluate_points(lambda point: simulate_width(width, point), points, target_ns, jobs)
        trials.append(Trial(width, results, passed))
        point, case, time = worst(results)
        log(f"  {width:g} um: {'meets' if passed else 'misses'} {target_ns:g} ns, slowest {case} {shown(time)} ns at {point}")
        if passed:
            return trials[-1], trials
    raise SizeError(f"no width up to {grid(minimum)[-1]:g} um meets {target_ns:g} ns")


def set_by(rcell: RatioCell, results: dict, width: float, narrower: Trial | None) -> str:
    """The slowest case at the chosen width, and what the next narrower width gave."""
    point, case, time = worst(results)
    record = f"{point}, case {case.removeprefix(rcell.tag + '_')}: {shown(time)} ns at {width:g} um"
    if narrower is None:
        return record + ", the kit's minimum width"
    point, case, time = worst(narrower.results)
    return record + f"; {narrower.width:g} um gave {shown(time)} ns ({case.removeprefix(rcell.tag + '_')}, {point})"


def group_widths(rcell: RatioCell, widths: dict) -> str:
    return "_".join(f"{group.name}_{widths[group.devices[0]]:g}" for group in rcell.groups)


def size_cell(rcell: RatioCell, runner: Runner, points, minimum: float, target_ns: float, log=print) -> dict:
    """{group: (width, set_by, trials, results)}. Each group is sized with the others at their widths, then
    every case is judged together. A cell of several groups is sized again until a round changes no width."""
    widths = {device.name: device.width for device in rcell.cell.devices}
    history = {}
    # A later round repeats the trials of the one before wherever the other groups kept their widths
    done = {}
    for round_number in range(1, MAX_ROUNDS + 1):
        changed = False
        for group in rcell.groups:
            log(f"{rcell.cell.name} group {group.name}, round {round_number}")

            def simulate_width(width, point, group=group):
                trial = widths | {name: width for name in group.devices}
                key = (group.name, group_widths(rcell, trial), point)
                if key not in done:
                    folder = runner.out / rcell.cell.name / group_widths(rcell, trial) / point.label
                    done[key] = runner.simulate(rcell, [group], trial, point, folder)
                return done[key]

            chosen, trials = scan(simulate_width, points, minimum, target_ns, runner.jobs, log)
            changed |= any(abs(widths[name] - chosen.width) > 1e-9 for name in group.devices)
            widths |= {name: chosen.width for name in group.devices}
            history[group.name] = trials

        def simulate_all(point):
            key = ("all", group_widths(rcell, widths), point)
            if key not in done:
                folder = runner.out / rcell.cell.name / f"all_{group_widths(rcell, widths)}" / point.label
                done[key] = runner.simulate(rcell, list(rcell.groups), widths, point, folder)
            return done[key]

        log(f"{rcell.cell.name}: every case at {group_widths(rcell, widths)}")
        results, passed = evaluate_points(simulate_all, points, target_ns, runner.jobs)
        if passed and (not changed or len(rcell.groups) == 1):
            break
    if not passed:
        raise SizeError(f"{rcell.cell.name}: the groups together miss {target_ns:g} ns after {round_number} rounds")
    if changed and len(rcell.groups) > 1:
        log(f"{rcell.cell.name}: a width still changed in round {MAX_ROUNDS}; the last widths meet the target")

    sized = {}
    for group in rcell.groups:
        names = {f"{rcell.tag}_{case.name}" for case in group.cases}
        own = {point: {case: time for case, time in times.items() if case in names} for point, times in results.items()}
        width = widths[group.devices[0]]
        narrower = next((trial for trial in history[group.name] if abs(trial.width - (width - STEP_UM)) < 1e-9), None)
        sized[group.name] = (width, set_by(rcell, own, width, narrower), history[group.name], own)
    return sized


# WRITING THE WIDTHS
def write_widths(text: str, widths: dict, records: dict, where: str) -> str:
    """The toml text with the devices' w lines and the ratio groups' set_by lines replaced, and nothing else."""
    lines = text.split("\n")
    table, name, found_widths, found_records = None, None, set(), set()
    for index, line in enumerate(lines):
        header = re.match(r"^\s*\[\[(\w+)\]\]\s*$", line)
        if header:
            table, name = header.group(1), None
            continue
        key = re.match(r"^(\s*)(\w+)\s*=\s*(.*?)\s*$", line)
        if not key:
            continue
        if table == "device" and key.group(2) == "name":
            name = tomllib.loads(f"v = {key.group(3)}")["v"]
        elif table == "device" and key.group(2) == "w" and name in widths:
            lines[index] = f"{key.group(1)}w = {widths[name]:g}"
            found_widths.add(name)
        elif table == "ratio" and key.group(2) == "group":
            name = tomllib.loads(f"v = {key.group(3)}")["v"]
        elif table == "ratio" and key.group(2) == "set_by" and name in records:
            lines[index] = f"{key.group(1)}set_by = {json.dumps(records[name])}"
            found_records.add(name)
    missing = sorted(set(widths) - found_widths) + [f"set_by of {group}" for group in sorted(set(records) - found_records)]
    if missing:
        raise SizeError(f"{where}: no line for {', '.join(missing)}")
    return "\n".join(lines)


# TABLES
def point_table(rcell: RatioCell, results_by_label: dict, points) -> list:
    """One row per label (a width or a group), one column per point: the slowest case and its time."""
    lines = ["| | " + " | ".join(str(point) for point in points) + " |", "|" + "---|" * (len(points) + 1)]
    for label, results in results_by_label.items():
        cells = []
        for point in points:
            if point not in results:
                cells.append("")
                continue
            _, case, time = worst({point: results[point]})
            cells.append(f"{shown(time)} ({case.removeprefix(rcell.tag + '_')})")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def minimum_width(rules: Path) -> float:
    try:
        value = json.loads(rules.read_text())["values"][MINIMUM_RULE]
    except (OSError, ValueError, KeyError) as error:
        raise SizeError(f"{rules}: no {MINIMUM_RULE} ({error}); run make rules") from error
    return float(value)


def chosen_points(names) -> tuple:
    if not names:
        return POINTS
    found = []
    for name in names:
        try:
            section, temperature, vdd = name.split(",")
            found.append(Point(section, float(vdd), float(temperature)))
        except ValueError as error:
            raise SizeError(f"'{name}' is not SECTION,TEMP,VDD") from error
    return tuple(found)


def read_netlist(path: Path, rcell: RatioCell) -> str:
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(rcell.cell.name)}\s", text, re.M | re.I):
        raise SizeError(f"{path} has no subcircuit {rcell.cell.name}")
    return text


def size_and_print(rcell: RatioCell, args, points) -> None:
    runner = Runner(args.out / "size", "", args.jobs)
    sized = size_cell(rcell, runner, points, minimum_width(args.rules), args.target)
    print(f"\n{rcell.cell.name}, target {args.target:g} ns\n")
    print("| group | devices | w (um) | set by |")
    print("|---|---|---|---|")
    for group in rcell.groups:
        width, record, _, _ = sized[group.name]
        print(f"| {group.name} | {', '.join(group.devices)} | {width:g} | {record} |")
    for group in rcell.groups:
        _, _, trials, _ = sized[group.name]
        print(f"\n{group.name}: slowest case per point at each width tried (blank: not run after a miss)\n")
        print("\n".join(point_table(rcell, {f"{trial.width:g}": trial.results for trial in trials}, points)))
    if args.write:
        widths = {name: sized[group.name][0] for group in rcell.groups for name in group.devices}
        records = {group.name: sized[group.name][1] for group in rcell.groups}
        rcell.path.write_text(write_widths(rcell.path.read_text(), widths, records, rcell.path.as_posix()))


def check_and_print(rcell: RatioCell, args, points) -> list:
    """Every group at the toml's widths, or one group at each of --widths. Returns the cases beyond the limit."""
    netlist_text = read_netlist(args.netlist, rcell) if args.netlist else ""
    runner = Runner(args.out / ("extracted" if args.netlist else "check"), netlist_text, args.jobs)
    widths = {device.name: device.width for device in rcell.cell.devices}
    if args.widths:
        if not args.group or args.netlist:
            raise SizeError("--widths needs --group, and cannot go with --netlist, which fixes the widths")
        group = rcell.group(args.group)
        tried = [(f"{group.name} {width:g}", group, widths | dict.fromkeys(group.devices, width)) for width in args.widths]
    else:
        tried = [(group.name, group, widths) for group in rcell.groups]

    trials = {}
    for label, group, trial in tried:
        def simulate(point, group=group, trial=trial):
            folder = runner.out / rcell.cell.name / group_widths(rcell, trial) / group.name / point.label
            return runner.simulate(rcell, [group], trial, point, folder)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            trials[label] = dict(zip(points, pool.map(simulate, points)))
    source = f" from {args.netlist.as_posix()}" if args.netlist else ""
    print(f"\n{rcell.cell.name}{source}: slowest case per point in ns\n")
    print("\n".join(point_table(rcell, trials, points)))
    failing = []
    for label, results in trials.items():
        point, case, time = worst(results)
        if not meets(time, LIMIT_NS):
            failing.append(f"{rcell.cell.name} {label}: {case} {shown(time)} ns at {point}")
    return failing


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rulix.size")
    parser.add_argument("action", choices=["size", "check", "bench"],
                        help="size: choose the widths; check: judge the widths in the toml or --widths; "
                             "bench: write the signoff deck")
    parser.add_argument("cells", nargs="+", type=Path)
    parser.add_argument("--write", action="store_true", help="size: write the widths and set_by records into the tomls")
    parser.add_argument("--target", type=float, default=TARGET_NS, help="size: the design target in ns")
    parser.add_argument("--rules", type=Path, default=Path("build/rules.json"), help="size: for the kit's minimum width")
    parser.add_argument("--out", type=Path, default=Path("build/sizing"), help="one folder a run under this")
    parser.add_argument("--deck", type=Path, default=Path("build/benches/ratio.sp"), help="bench: the deck to write")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--points", nargs="+", metavar="SECTION,TEMP,VDD", help="in place of the seven points")
    parser.add_argument("--group", help="check: the group whose --widths are tried")
    parser.add_argument("--widths", type=float, nargs="+", help="check: widths of --group in um")
    parser.add_argument("--netlist", type=Path, help="check: simulate this netlist, such as the extracted one")
    args = parser.parse_args(argv)

    try:
        rcells = [load(path) for path in args.cells]
        if args.action == "bench":
            args.deck.parent.mkdir(parents=True, exist_ok=True)
            args.deck.write_text(bench_deck(rcells))
            return 0
        points = chosen_points(args.points)
        check_sections(kit_folder() / "models" / CORNER_LIB, points)
        failing = []
        for rcell in rcells:
            if rcell.cell.composite:
                raise SizeError(f"{rcell.cell.name} is a composite, whose devices are sized in its parts' tomls")
            if args.action == "size":
                if args.netlist or args.widths:
                    raise SizeError("size simulates the schematic at the widths it tries; use check for those")
                size_and_print(rcell, args, points)
            else:
                failing += check_and_print(rcell, args, points)
    except (SizeError, BenchError, netlist.NetlistError, OSError) as error:
        print(f"rulix.size: {error}", file=sys.stderr)
        return 2
    if failing:
        print(f"\nbeyond {LIMIT_NS:g} ns:\n" + "\n".join(failing))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
