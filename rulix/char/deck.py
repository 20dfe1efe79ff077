import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from rulix import spice_run
from rulix.char.logic import CharError

# The kit's straight ramp: the 20 % to 80 % slew spans 60 % of the full edge.
SLEW_SHARE = 0.6
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLED = 0.05
OPTIONS = ".option klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 abstol=1e-12 numdgt=12"
# A register's constraint runs only judge whether it stores a level and how late its outputs
# move, so they take a looser truncation tolerance. ngspice's own 7 put the setup of EN 3 %
# short at tt, where the master resolves while both phases are low.
JUDGING_OPTIONS = ".option klu method=gear reltol=1e-3 trtol=1 chgtol=1e-16 abstol=1e-12 numdgt=12"
# Leakage at the cold corners is a few pA, near the transients' abstol, and an
# operating point solved to 1 pA put a floating XOR3 node 50 nV off and its
# leakage five times low, so operating points are solved to 0.1 fA.
OPERATING_POINT_OPTIONS = ".option abstol=1e-16"


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def liberty_name(self) -> str:
        volts = f"{self.vdd:.2f}".replace(".", "p")
        degrees = f"{self.temp:g}".replace("-", "m")
        return f"rulix_{self.process}_{volts}V_{degrees}C"


# WAVES
class Wave:
    """Piecewise-linear input in shares of the supply, edges placed by their 50 % time."""

    def __init__(self, level: int):
        self.points = [(0.0, float(level))]

    @property
    def level(self) -> float:
        return self.points[-1][1]

    def edge(self, middle: float, slew: float, to: int) -> "Wave":
        half = slew / SLEW_SHARE / 2
        start = middle - half
        if start <= self.points[-1][0]:
            raise CharError(f"an edge at {middle:g} ns starts before the previous point of its wave")
        if float(to) == self.level:
            raise CharError(f"an edge at {middle:g} ns does not change the level")
        self.points += [(start, self.level), (middle + half, float(to))]
        return self

    def pulse(self, middle: float, width: float, slew: float) -> "Wave":
        """A pulse to the other level whose 50 % points lie width apart; it is a triangle
        that stops short of the rail when width is less than one full edge."""
        full = slew / SLEW_SHARE
        if width > full:
            return self.edge(middle, slew, 1 - int(self.level)).edge(middle + width, slew, 1 - int(self.level))
        if width <= 0:
            raise CharError(f"a pulse of {width:g} ns")
        start = middle - full / 2
        if start <= self.points[-1][0]:
            raise CharError(f"a pulse at {middle:g} ns starts before the previous point of its wave")
        base = self.level
        peak = 0.5 + width / full / 2
        self.points += [(start, base), (middle + width / 2, abs(base - peak)), (middle + width + full / 2, base)]
        return self

    def complement(self) -> "Wave":
        other = Wave(0)
        other.points = [(t, 1.0 - v) for t, v in self.points]
        return other

    def pwl(self, vdd: float) -> str:
        return " ".join(f"{t * 1e-9:.6e} {v * vdd:.6g}" for t, v in self.points)


@dataclass
class Run:
    """One transient of the single instance: its input waves, the load on every output,
    the stop time, the first and largest steps, and inputs whose source current is saved."""
    waves: dict
    load: float
    stop: float
    step: float
    largest_step: float
    current_pins: tuple = ()
    probes: tuple = ()
    initial: dict = field(default_factory=dict)  # nets held at share of the supply for the operating point
    nodes: bool = False  # write every node's final voltage


@dataclass
class Result:
    time: numpy.ndarray
    columns: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)  # node -> volts at the stop time, where the run wrote them

    def __getitem__(self, name: str) -> numpy.ndarray:
        return self.columns[name]


def node(pin: str) -> str:
    return f"n_{pin.lower()}"


def instance_lines(cell, corner: Corner, netlist: Path, models: Path | None, what: str, options: str = OPTIONS,
                   header: str | None = None) -> list[str]:
    """Title, models, temperature and the single instance on its supply. A header, such as
    the one that signoff gives its benches, stands in for the models and temperature."""
    connections = ["vdd" if p == "VDD" else "0" if p == "VSS" else node(p) for p in cell.ports]
    if header is None:
        setting = [f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}", f".temp {corner.temp:g}"]
    else:
        setting = [line for line in header.splitlines() if line.strip() and not line.startswith("*")]
    return [
        f"* {cell.name} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, {what}",
        *setting,
        f".include {netlist.resolve()}",
        options,
        f"x0 {' '.join(connections)} {cell.name}",
        f"vdd vdd 0 {corner.vdd:g}",
    ]


def deck_text(cell, corner: Corner, netlist: Path, runs: list, name: str, models: Path | None,
              options: str = OPTIONS, header: str | None = None) -> tuple[str, list]:
    """One instance, and one transient a run that alters the sources and loads, so that the
    models load once a deck and each run costs only its own points."""
    if not runs:
        raise CharError(f"{name}: no runs")
    first = runs[0]
    for run in runs:
        missing = [pin for pin in cell.inputs if pin not in run.waves]
        if missing:
            raise CharError(f"{cell.name} {name}: a run drives no wave on {', '.join(missing)}")

    # A register's holding latch is set by .ic, which holds for every transient of the deck
    for run in runs:
        if run.initial != first.initial:
            raise CharError(f"{cell.name} {name}: runs of one deck start from different stored states")

    lines = instance_lines(cell, corner, netlist, models, f"{len(runs)} runs", options, header)
    for net, share in first.initial.items():
        lines.append(f".ic v({net})={share * corner.vdd:g}")
    for pin in cell.inputs:
        lines.append(f"v_{pin.lower()} {node(pin)} 0 pwl({first.waves[pin].pwl(corner.vdd)})")
    for out in cell.outputs:
        lines.append(f"c_{out.lower()} {node(out)} 0 {first.load:g}p")
    lines += [".control", "set wr_singlescale"]

    files = []
    for index, run in enumerate(runs):
        vectors = [f"v({node(out)})" for out in cell.outputs] + ["i(vdd)"]
        vectors += [f"i(v_{pin.lower()})" for pin in run.current_pins]
        vectors += [f"v(x0.{net})" for net in run.probes]
        if index:
            for pin in cell.inputs:
                lines.append(f"alter @v_{pin.lower()}[pwl] = [ {run.waves[pin].pwl(corner.vdd)} ]")
            for out in cell.outputs:
                lines.append(f"alter c_{out.lower()} = {run.load * 1e-12:.6e}")
        data = f"{name}.{index}.txt"
        lines += [
            f"save {' '.join(vectors)}",
            f"tran {run.step * 1e-9:.4e} {run.stop * 1e-9:.6e} 0 {run.largest_step * 1e-9:.4e}",
            f"wrdata {data} {' '.join(vectors)}",
        ]
        if run.nodes:
            lines.append(f"wrnodev {name}.{index}.nodes")
        lines.append("destroy all")
        files.append((data, vectors))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), files


# A word of a netlist line; a quoted or braced value may hold spaces
WORD = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""")
INSTANCE = "a subcircuit instance gives its nets, its subcircuit, then only key=value parameters"


def instance_nets(words: list[str]) -> tuple[list[str], str] | None:
    """Nets and subcircuit of 'X... nets... SUBCIRCUIT key=value...', or None where it is not that."""
    plain = len(words)
    while plain > 1 and "=" in words[plain - 1]:
        plain -= 1
    nets, subcircuit = words[1:plain - 1], words[plain - 1]
    if not nets or any("=" in word for word in words[1:plain]) or subcircuit in nets:
        return None
    return nets, subcircuit


def internal_nets(netlist: Path, name: str) -> list[str]:
    """Nets of a subcircuit that are not its ports, from its device and parasitic lines."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise CharError(f"{netlist}: {error}") from error
    ports, nets, inside, subcircuits = None, [], False, {}
    for line in lines:
        words = WORD.findall(re.sub(r"\s*=\s*", "=", line))
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = set(words[2:]), True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            letter = words[0][0].lower()
            if letter == "x":
                instance = instance_nets(words)
                if instance is None or instance[1] in ports or instance[1] == "0":
                    raise CharError(f"{netlist}: cannot read '{line.strip()}': {INSTANCE}")
                found, subcircuit = instance
                subcircuits[subcircuit] = line.strip()
            elif letter in "mcr":
                found = words[1:1 + (4 if letter == "m" else 2)]
            else:
                raise CharError(f"{netlist}: cannot read '{line.strip()}'")
            for net in found:
                if net not in ports and net != "0" and net not in nets:
                    nets.append(net)
    if ports is None:
        raise CharError(f"{netlist}: no .subckt {name}")
    # A subcircuit that is also a net is a net whose line lost its subcircuit
    for net in nets:
        if net in subcircuits:
            raise CharError(f"{netlist}: cannot read '{subcircuits[net]}': {INSTANCE}")
    return nets


def storage_paths(netlist: Path, cell) -> dict:
    """The nets of each register latch that are high when it stores 1 and 0, as the instance
    x0 reaches them: through the part's instance in a hierarchical netlist, or by the
    flattened name, part instance and net joined by an underscore."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise CharError(f"{netlist}: {error}") from error
    instances, inside, found = {}, False, False
    for line in lines:
        words = WORD.findall(re.sub(r"\s*=\s*", "=", line))
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell.name:
            inside = found = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            instance = instance_nets(words)
            if instance:
                instances[words[0].lower()] = instance[1]
    if not found:
        raise CharError(f"{netlist}: no .subckt {cell.name}")
    nets = {net.lower(): net for net in internal_nets(netlist, cell.name)}

    paths = {}
    for role, (part, one, zero) in cell.latches.items():
        instance = f"x{part}".lower()
        pair = []
        for net in (one, zero):
            if instance in instances:
                pair.append(f"x0.{instance}.{net}")
            elif f"{instance}_{net}".lower() in nets:
                pair.append(f"x0.{nets[f'{instance}_{net}'.lower()]}")
            else:
                raise CharError(f"{netlist}: {cell.name} has neither an instance {instance} nor a net "
                                f"{instance}_{net}, which holds the {role} latch's state")
        paths[role] = tuple(pair)
    return paths


def worker_folder(root: Path) -> Path:
    folder = Path(root) / f"worker{os.getpid()}"
    if not (folder / ".spiceinit").is_file():
        spice_run.write_spiceinit(folder)
    return folder


def kit_models() -> Path:
    try:
        return spice_run.kit_folder() / "models"
    except spice_run.BenchError as error:
        raise CharError(str(error)) from error


def run_deck(cell, text: str, root: Path, name: str) -> tuple[str, Path, float]:
    """Runs one deck in the worker's folder, and gives ngspice's output, the folder and its CPU seconds."""
    folder = worker_folder(root)
    (folder / f"{name}.sp").write_text(text)
    before = os.times()
    try:
        output = spice_run.run_ngspice(folder, f"{name}.sp")
    except spice_run.BenchError as error:
        raise CharError(f"{cell.name} {name}: {error}") from error
    after = os.times()
    (folder / f"{name}.log").write_text(output)
    if re.search(r"^\s*error\b|simulation\(s\) aborted|timestep too small", output, re.MULTILINE | re.IGNORECASE):
        raise CharError(f"{cell.name} {name}: ngspice reported an error, see {folder / (name + '.log')}")
    seconds = after.children_user + after.children_system - before.children_user - before.children_system
    return output, folder, seconds


def simulate(cell, corner: Corner, netlist: Path, runs: list, root: Path, name: str,
             options: str = OPTIONS, header: str | None = None) -> tuple[list, float]:
    """Results of each run and the CPU seconds that ngspice took."""
    models = kit_models() if header is None else None
    text, files = deck_text(cell, corner, netlist, runs, name, models, options, header)
    folder = worker_folder(root)
    for index, (data, _) in enumerate(files):
        (folder / data).unlink(missing_ok=True)
        (folder / f"{name}.{index}.nodes").unlink(missing_ok=True)
    _, folder, seconds = run_deck(cell, text, root, name)
    results = [read_data(folder / data, vectors) for data, vectors in files]
    for index, (run, result) in enumerate(zip(runs, results)):
        if run.nodes:
            result.nodes = read_nodes(folder / f"{name}.{index}.nodes")
    return results, seconds


NODE_LINE = re.compile(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_nodes(path: Path) -> dict:
    """Node voltages as ngspice's wrnodev writes them, one .ic line a node."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharError(f"{path}: cannot read the node voltages: {error}") from error
    nodes = {}
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_LINE.match(line.strip())
        if not match:
            raise CharError(f"{path}: cannot read '{line.strip()}'")
        try:
            nodes[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise CharError(f"{path}: cannot read '{line.strip()}'") from error
        if not numpy.isfinite(nodes[match.group(1)]):
            raise CharError(f"{path}: {match.group(1)} is not a finite number")
    if not nodes:
        raise CharError(f"{path}: no node voltages")
    return nodes


def operating_points(cell, corner: Corner, netlist: Path, states: list, root: Path, name: str,
                     nodesets: dict | None = None, expected: list | None = None) -> tuple[list, float]:
    """Power in W drawn from the supply and the inputs at the DC operating point of each state.
    Where expected gives each state's output levels, an output more than a tenth of the
    supply from its level fails the run."""
    lines = instance_lines(cell, corner, netlist, kit_models(), f"{len(states)} operating points")
    lines.append(OPERATING_POINT_OPTIONS)
    for pin in cell.inputs:
        lines.append(f"v_{pin.lower()} {node(pin)} 0 0")
    for net, volts in (nodesets or {}).items():
        lines.append(f".nodeset v({net})={volts:.6g}")
    lines += [".control"]
    for index, state in enumerate(states):
        missing = [pin for pin in cell.inputs if pin not in state]
        if missing:
            raise CharError(f"{cell.name} {name}: a state sets no level on {', '.join(missing)}")
        for pin in cell.inputs:
            lines.append(f"alter v_{pin.lower()} = {state[pin] * corner.vdd:g}")
        # Power from every source, so that gate leakage fed by the inputs counts too
        power = " + ".join([f"{corner.vdd:g} * i(vdd)"] + [f"{state[pin] * corner.vdd:g} * i(v_{pin.lower()})"
                                                           for pin in cell.inputs if state[pin]])
        lines += ["op", f"let power = {power}", f"echo leakage{index} = $&power"]
        for out in cell.outputs if expected else ():
            lines += [f"let level = v({node(out)})", f"echo level{index}_{out.lower()} = $&level"]
        lines += ["destroy all"]
    lines += [".endc", ".end", ""]

    output, folder, seconds = run_deck(cell, "\n".join(lines), root, name)
    powers, levels = {}, {}
    for line in output.splitlines():
        match = re.match(r"^(leakage|level)(\d+)(?:_(\w+))? = (\S+)\s*$", line.strip())
        if match:
            try:
                value = float(match.group(4))
            except ValueError as error:
                raise CharError(f"{cell.name} {name}: unreadable figure '{line.strip()}'") from error
            if match.group(1) == "leakage":
                powers[int(match.group(2))] = -value
            else:
                levels[int(match.group(2)), match.group(3)] = value
    if sorted(powers) != list(range(len(states))):
        raise CharError(f"{cell.name} {name}: {len(powers)} of {len(states)} operating points printed, "
                        f"see {folder / (name + '.log')}")
    for index, wanted in enumerate(expected or []):
        for out, level in wanted.items():
            volts = levels.get((index, out.lower()))
            if volts is None:
                raise CharError(f"{cell.name} {name}: no level of {out} at operating point {index}")
            if abs(volts - level * corner.vdd) > 0.1 * corner.vdd:
                raise CharError(f"{cell.name} {name}: {out} is {volts:.3g} V at operating point {index}, "
                                f"where the state gives {level}")
    return [powers[index] for index in range(len(states))], seconds


def read_data(path: Path, vectors: list[str]) -> Result:
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharError(f"{path}: cannot read the waveforms: {error}") from error
    if table.shape[1] != len(vectors) + 1:
        raise CharError(f"{path}: {table.shape[1]} columns, expected {len(vectors) + 1}")
    if table.shape[0] < 3:
        raise CharError(f"{path}: only {table.shape[0]} time points")
    if not numpy.all(numpy.isfinite(table)):
        raise CharError(f"{path}: a sample is not a finite number")
    result = Result(time=table[:, 0] * 1e9)
    for column, vector in enumerate(vectors, start=1):
        result.columns[vector] = table[:, column]
    return result


# MEASUREMENTS
def crossing(times, values, level: float, rising: bool, start: float, stop: float) -> float:
    """First time at or after start at which values pass level in the given direction, straight
    between samples. The pass from the last sample before start to the first one inside the
    window counts where it lies at or after start."""
    inside = numpy.nonzero((times >= start) & (times <= stop))[0]
    if len(inside) < 2:
        raise CharError(f"no samples between {start:g} and {stop:g} ns")
    first = max(inside[0] - 1, 0)
    t, v = times[first:inside[-1] + 1], values[first:inside[-1] + 1]
    if rising:
        passed = numpy.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        passed = numpy.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    for k in passed:
        # The share first, so that a pass exactly at a sample lands on its time
        moment = float(t[k] + (t[k + 1] - t[k]) * ((level - v[k]) / (v[k + 1] - v[k])))
        if moment >= start:
            return moment
    raise CharError(f"the signal does not {'rise' if rising else 'fall'} through {level:g} "
                    f"between {start:g} and {stop:g} ns")


def value_at(times, values, moment: float) -> float:
    # The last sample may fall short of the stop time by rounding
    if moment > times[-1] and moment - times[-1] < 1e-6 * max(1.0, abs(moment)):
        moment = times[-1]
    if moment < times[0] or moment > times[-1]:
        raise CharError(f"{moment:g} ns lies outside the simulation")
    return float(numpy.interp(moment, times, values))


def transition(times, values, vdd: float, rising: bool, start: float, stop: float) -> tuple[float, float]:
    """Time of the 50 % crossing and the 20 % to 80 % slew of one output edge, which must
    start settled at one rail and end settled at the other."""
    before = value_at(times, values, start)
    if not abs(before - (0.0 if rising else vdd)) <= SETTLED * vdd:
        raise CharError(f"the output is not settled {'low' if rising else 'high'} at {start:g} ns "
                        f"({before:.3f} V)")
    settled = value_at(times, values, stop)
    target = vdd if rising else 0.0
    if not abs(settled - target) <= SETTLED * vdd:
        raise CharError(f"the output has not settled {'high' if rising else 'low'} by {stop:g} ns "
                        f"({settled:.3f} V)")
    middle = crossing(times, values, DELAY_LEVEL * vdd, rising, start, stop)
    low = crossing(times, values, SLEW_LOW * vdd, rising, start, stop)
    high = crossing(times, values, SLEW_HIGH * vdd, rising, start, stop)
    slew = high - low if rising else low - high
    if slew <= 0:
        raise CharError(f"an output edge between {start:g} and {stop:g} ns has a slew of {slew:g} ns")
    return middle, slew


def charge(times, current, start: float, stop: float) -> float:
    """Charge in pC delivered by a source between two times, positive out of its plus node."""
    value_at(times, current, start)
    value_at(times, current, stop)
    inside = (times >= start) & (times <= stop)
    t = numpy.concatenate(([start], times[inside], [stop]))
    i = numpy.interp(t, times, -current)
    return float(numpy.trapezoid(i, t)) * 1e-9 * 1e12
