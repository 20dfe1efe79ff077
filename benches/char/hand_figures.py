import argparse
import functools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from rulix.spice_run import BenchError, check_temperature, kit_folder, run_ngspice, write_spiceinit  # noqa: E402

SECTION = "mos_tt"
VDD = 1.2
TEMPERATURE = 25.0
# The kit's Liberty takes slews from 20 % to 80 % of a straight ramp
RAMP_SHARE = 0.6
SWEEP_STEP = 0.005
EPSILON_0 = 8.8542e-12
FRINGE_WIDTH = 1e-6
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclass(frozen=True)
class Card:
    """Charge parameters of one PSP card. A junction part is its zero-bias capacitance (F/m2 or F/m),
    built-in voltage and grading."""
    bottom: tuple
    sti: tuple
    gate: tuple
    permittivity: float
    overlap_oxide: float
    overlap: float
    overlap_cut: float
    fringe: float


# Each instance model of the extracted netlists and the PSP card that it wraps
CARD_NAMES = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


def model_lines(path: Path) -> list[str]:
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error


def corner_parameters(path: Path, section: str) -> dict:
    """The .param values of one section of the kit's corner file."""
    values, inside = {}, False
    for line in model_lines(path):
        words = line.lower().split()
        if words[:2] == [".lib", section]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            return values
        elif inside and words[:1] == [".param"]:
            text = line.strip()[len(".param"):]
            for name, value in ASSIGNMENT.findall(text):
                if not NUMBER.match(value):
                    raise BenchError(f"{path}: {name} of {section} is '{value}', not a number")
                values[name] = float(value)
    raise BenchError(f"{path}: no section {section}")


def card_values(path: Path, card: str) -> dict:
    """Every parameter of one .model card, as written, with quotes taken off."""
    values, inside = {}, False
    for line in model_lines(path):
        words = line.split()
        if words[:2] == [".model", card]:
            inside = True
            continue
        if inside and not line.startswith("+"):
            break
        if inside:
            for name, value in ASSIGNMENT.findall(line[1:]):
                values[name] = value.strip("'")
    if not values:
        raise BenchError(f"{path}: no .model {card}")
    return values


def evaluate(text: str, names: dict, where: str) -> float:
    """A card expression of numbers, names, + - * / and brackets, with the names given."""
    if not re.fullmatch(r"[\w.+\-*/() ]+", text):
        raise BenchError(f"{where}: cannot evaluate '{text}'")
    for name in re.findall(r"[A-Za-z_]\w*", text):
        if name not in names and not re.fullmatch(r"[eE]", name):
            raise BenchError(f"{where}: '{text}' needs {name}")
    try:
        return float(eval(text, {"__builtins__": {}}, names))
    except (ArithmeticError, SyntaxError, NameError, TypeError) as error:
        raise BenchError(f"{where}: cannot evaluate '{text}': {error}") from error


@functools.cache
def kit_cards() -> dict:
    return read_cards(kit_folder() / "models", SECTION)


def read_cards(models: Path, section: str) -> dict:
    """The charge parameters of both cards at one corner section. lov loses its cut in an
    extracted device, whose pre_layout is 0, and cfrw is per finger."""
    multipliers = corner_parameters(models / "cornerMOSlv.lib", section)
    cards = {}
    for model, card in CARD_NAMES.items():
        values = card_values(models / "sg13g2_moslv_parm.lib", card)
        where = f"{card} at {section}"

        def get(name, pre_layout=0.0):
            if name not in values:
                raise BenchError(f"{where}: no {name}")
            return evaluate(values[name], {**multipliers, "pre_layout": pre_layout, "ng": 1.0}, f"{where}: {name}")

        junction = lambda part: (get(f"cjor{part}"), get(f"vbir{part}"), get(f"p{part}"))
        drawn = get("lov", pre_layout=1.0)
        cards[model] = Card(bottom=junction("bot"), sti=junction("sti"), gate=junction("gat"),
                            permittivity=get("epsroxo"), overlap_oxide=get("toxovo"), overlap=drawn,
                            overlap_cut=drawn - get("lov", pre_layout=0.0), fringe=get("cfrw"))
    return cards


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    parameters: dict

    @property
    def card(self) -> Card:
        return kit_cards()[self.model]

    def line(self, drain: str, gate: str, source: str, bulk: str) -> str:
        words = " ".join(f"{key}={value}" for key, value in self.parameters.items())
        return f"x{self.name.lower()} {drain} {gate} {source} {bulk} {self.model} {words}"

    def number(self, key: str) -> float:
        if key not in self.parameters:
            raise BenchError(f"device {self.name} has no {key}")
        return spice_number(self.parameters[key])


@dataclass(frozen=True)
class Inverter:
    name: str
    input: str
    output: str
    nmos: Device
    pmos: Device
    rails: float
    wiring: float

    def junction(self, device: Device, reverse: float) -> float:
        """Small-signal capacitance of the device's junction on the output, with the SWJUNCAP=3 split of
        the perimeter into its gate edge (the width) and its STI edge."""
        side = "d" if device.drain == self.output else "s"
        width = device.number("w")
        area, perimeter = device.number(f"a{side}"), device.number(f"p{side}")
        total = 0.0
        for (zero, built_in, grading), size in ((device.card.bottom, area), (device.card.sti, perimeter - width),
                                                (device.card.gate, width)):
            total += zero * size * (1 + reverse / built_in) ** -grading
        return total

    def overlap(self, device: Device) -> float:
        card = device.card
        width = device.number("w")
        length = card.overlap - (1 - device.number("pre_layout")) * card.overlap_cut
        return EPSILON_0 * card.permittivity * width * length / card.overlap_oxide + card.fringe * width / FRINGE_WIDTH

    @property
    def coupling(self) -> float:
        """Capacitance from the input to the output: wiring and both gate-drain overlaps."""
        return self.wiring + self.overlap(self.nmos) + self.overlap(self.pmos)

    def own(self, level: float, vdd: float) -> float:
        """The output's own capacitance at a level, the coupling counted once."""
        return self.rails + self.coupling + self.junction(self.nmos, level) + self.junction(self.pmos, vdd - level)


@dataclass(frozen=True)
class Sweeps:
    """Device currents in A on one grid of levels: the output curves at full gate drive against the output's
    level, and the transfer curves at full drain voltage against the input's level."""
    levels: numpy.ndarray
    nmos_output: numpy.ndarray
    pmos_output: numpy.ndarray
    nmos_transfer: numpy.ndarray
    pmos_transfer: numpy.ndarray


# NETLIST
def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum])?", text.strip(), re.IGNORECASE)
    if not match:
        raise BenchError(f"'{text}' is not a number")
    return float(match.group(1)) * (SCALES[match.group(2).lower()] if match.group(2) else 1.0)


def inverter(path: Path, name: str) -> Inverter:
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    ports, devices, capacitors, inside = None, [], [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x" and len(words) >= 6:
            parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if len(parameters) != len(words) - 6:
                raise BenchError(f"{path}: cannot read '{line.strip()}'")
            devices.append(Device(words[0], words[5], *words[1:5], parameters))
        elif inside and words[0][0].lower() == "c" and len(words) == 4:
            capacitors.append((words[1], words[2], spice_number(words[3])))
        elif inside:
            raise BenchError(f"{path}: cannot read '{line.strip()}'")
    if ports is None:
        raise BenchError(f"{path}: no .subckt {name}")

    models = sorted(device.model for device in devices)
    if models != sorted(CARD_NAMES):
        raise BenchError(f"{path}: {name} has devices {', '.join(models)}, not one of each of "
                         f"{', '.join(CARD_NAMES)}")
    nmos = next(device for device in devices if device.model == "sg13_lv_nmos")
    pmos = next(device for device in devices if device.model == "sg13_lv_pmos")
    if nmos.gate != pmos.gate:
        raise BenchError(f"{path}: the devices of {name} have different gates")
    shared = {nmos.drain, nmos.source} & {pmos.drain, pmos.source}
    if len(shared) != 1:
        raise BenchError(f"{path}: the devices of {name} do not share one output")
    output = shared.pop()
    supply, ground = pmos.bulk, nmos.bulk

    rails = wiring = 0.0
    for first, second, value in capacitors:
        if output not in (first, second):
            continue
        other = second if first == output else first
        if other in (supply, ground):
            rails += value
        elif other == nmos.gate:
            wiring += value
        else:
            raise BenchError(f"{path}: a capacitor joins {output} to {other}")
    return Inverter(name, nmos.gate, output, nmos, pmos, rails, wiring)


# SWEEPS
def sweep_deck(cell: Inverter, models: Path, vdd: float) -> str:
    """The two devices as extracted, each driven on its own, and four DC sweeps."""
    lines = [
        f"* Generated by benches/char/hand_figures.py: devices of {cell.name} at {SECTION}, {vdd:g} V",
        f".lib {models / 'cornerMOSlv.lib'} {SECTION}",
        f".temp {TEMPERATURE:g}",
        f"vnd nd 0 {vdd:g}",
        f"vng ng 0 {vdd:g}",
        cell.nmos.line("nd", "ng", "0", "0"),
        "vpd pd 0 0",
        "vpg pg 0 0",
        f"vps ps 0 {vdd:g}",
        cell.pmos.line("pd", "pg", "ps", "ps"),
        ".control",
        "set wr_singlescale",
    ]
    for source, name in (("vnd", "nmos_output"), ("vpd", "pmos_output"), ("vng", "nmos_transfer"),
                         ("vpg", "pmos_transfer")):
        current = "vnd" if source.startswith("vn") else "vpd"
        lines += [f"dc {source} 0 {vdd:g} {SWEEP_STEP:g}", f"wrdata {name}.txt i({current})", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path: Path, levels: numpy.ndarray, sign: float) -> numpy.ndarray:
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if table.shape != (len(levels), 2) or not numpy.allclose(table[:, 0], levels, atol=1e-9):
        raise BenchError(f"{path}: {table.shape[0]} rows, not the {len(levels)} levels of the sweep")
    currents = sign * table[:, 1]
    if currents.max() <= 0:
        raise BenchError(f"{path}: the device carries no current the expected way")
    return currents


def sweeps(cell: Inverter, folder: Path, vdd: float = VDD) -> Sweeps:
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "sweeps.sp").write_text(sweep_deck(cell, kit_folder() / "models", vdd))
    for name in ("nmos_output", "pmos_output", "nmos_transfer", "pmos_transfer"):
        (folder / f"{name}.txt").unlink(missing_ok=True)
    output = run_ngspice(folder, "sweeps.sp")
    check_temperature(output, TEMPERATURE)

    count = round(vdd / SWEEP_STEP)
    if abs(count * SWEEP_STEP - vdd) > 1e-9:
        raise BenchError(f"{vdd:g} V is not a whole number of {SWEEP_STEP:g} V steps")
    levels = numpy.linspace(0.0, vdd, count + 1)
    # ngspice counts a source's current positive where it enters the source at its plus node, so the
    # drain sources read negative while the NMOS sinks and positive while the PMOS sources
    return Sweeps(levels, read_sweep(folder / "nmos_output.txt", levels, -1.0),
                  read_sweep(folder / "pmos_output.txt", levels, 1.0),
                  read_sweep(folder / "nmos_transfer.txt", levels, -1.0),
                  read_sweep(folder / "pmos_transfer.txt", levels, 1.0))


# DELAY
def swing(levels, currents, capacitance, low: float, high: float) -> float:
    """Integral of C dV / I over the output's levels from low to high."""
    inside = (levels >= low - 1e-9) & (levels <= high + 1e-9)
    if numpy.any(currents[inside] <= 0):
        raise BenchError(f"the device does not drive the output between {low:g} and {high:g} V")
    rates = numpy.array([capacitance(level) for level in levels[inside]]) / currents[inside]
    return float(numpy.trapezoid(rates, levels[inside]))


def ramp_lag(levels, transfer, ramp: float) -> float:
    """How far the ramp's charge lags a step at its 50 % time. The device's current follows its gate
    through the transfer curve, so a current linear in the gate lags by nothing and one that arrives
    only at the ramp's end lags by half the ramp."""
    share = transfer / transfer[-1]
    return ramp * (1 - float(numpy.trapezoid(share, levels)) / levels[-1]) - ramp / 2


def fall_delay(cell: Inverter, sweep: Sweeps, slew: float, load: float, vdd: float = VDD) -> float:
    """Input 50 % to output 50 % in s, the NMOS discharging the load and the output's own capacitance
    from VDD. The input's swing puts its coupling charge on the output first, taken off at full current."""
    ramp = slew / RAMP_SHARE
    swung = swing(sweep.levels, sweep.nmos_output, lambda level: load + cell.own(level, vdd), vdd / 2, vdd)
    kick = cell.coupling * vdd / sweep.nmos_output[-1]
    return swung + kick + ramp_lag(sweep.levels, sweep.nmos_transfer, ramp)


def rise_delay(cell: Inverter, sweep: Sweeps, slew: float, load: float, vdd: float = VDD) -> float:
    ramp = slew / RAMP_SHARE
    swung = swing(sweep.levels, sweep.pmos_output, lambda level: load + cell.own(level, vdd), 0.0, vdd / 2)
    kick = cell.coupling * vdd / sweep.pmos_output[0]
    return swung + kick + ramp_lag(sweep.levels, sweep.pmos_transfer[::-1], ramp)


# ENERGY
def through_charge(sweep: Sweeps, slew: float, vdd: float = VDD) -> float:
    """Charge in C that passes from VDD to ground during one slow input edge. While the output follows
    the inverter's DC curve the smaller of the two devices' currents at full drain voltage bounds it."""
    ramp = slew / RAMP_SHARE
    through = numpy.minimum(sweep.nmos_transfer, sweep.pmos_transfer)
    return ramp / vdd * float(numpy.trapezoid(through, sweep.levels))


def cycle_energy(sweep: Sweeps, slew: float, load: float, vdd: float = VDD) -> float:
    """Internal energy in J of a rise and a fall at a slow ramp, as rulix.char counts it: the supply's
    energy less the load's C V^2. On a slow ramp the output follows the DC curve both ways, so most of the
    charge that the supply puts on the output's capacitances on one edge comes back on the other."""
    return 2 * vdd * through_charge(sweep, slew, vdd) - load * vdd ** 2


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="hand_figures.py")
    parser.add_argument("netlist", type=Path, help="an extracted netlist, such as build/extracted/sg13g2_inv_1.spice")
    parser.add_argument("--cell", default="sg13g2_inv_1")
    parser.add_argument("--delay", nargs=2, type=float, default=(0.0186, 0.0648), metavar=("SLEW_NS", "LOAD_PF"))
    parser.add_argument("--energy", nargs=2, type=float, default=(2.5074, 0.001), metavar=("SLEW_NS", "LOAD_PF"))
    parser.add_argument("--out", type=Path, default=Path("build/char/hand"))
    args = parser.parse_args(argv)

    try:
        cell = inverter(args.netlist, args.cell)
        sweep = sweeps(cell, args.out)
    except BenchError as error:
        print(f"hand_figures.py: {error}", file=sys.stderr)
        return 1
    slew, load = args.delay[0] * 1e-9, args.delay[1] * 1e-12
    print(f"{cell.name} at {SECTION}, {VDD:g} V, {TEMPERATURE:g} C")
    print(f"output rails {cell.rails * 1e15:.3f} fF, coupling {cell.coupling * 1e15:.3f} fF, "
          f"own at VDD/2 {cell.own(VDD / 2, VDD) * 1e15:.3f} fF")
    print(f"fall delay at {args.delay[0]:g} ns, {args.delay[1]:g} pF: {fall_delay(cell, sweep, slew, load) * 1e9:.4f} ns")
    print(f"rise delay at {args.delay[0]:g} ns, {args.delay[1]:g} pF: {rise_delay(cell, sweep, slew, load) * 1e9:.4f} ns")
    energy = cycle_energy(sweep, args.energy[0] * 1e-9, args.energy[1] * 1e-12)
    print(f"rise and fall energy at {args.energy[0]:g} ns, {args.energy[1]:g} pF: {energy * 1e12:.5f} pJ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
