import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BULK = {"nmos": "VSS", "pmos": "VDD"}
DEFAULT_LENGTH = 0.13


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    drain: str
    gate: str
    source: str
    width: float
    length: float

    @property
    def bulk(self) -> str:
        return BULK[self.type]


@dataclass(frozen=True)
class Part:
    """One part of a composite cell: its instance name, its cell and the composite net on each of its ports."""

    name: str
    cell: "Cell"
    nets: dict
    source: Path


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: dict
    legal: str
    devices: tuple[Device, ...]
    latch: dict | None = None
    placement: dict | None = None  # the [placement] table as written, checked by rulix.place.committed
    register: dict | None = None
    parts: tuple[Part, ...] = ()
    pins: dict = field(default_factory=dict)

    @property
    def composite(self) -> bool:
        return bool(self.parts)

    def nets(self) -> list[str]:
        seen = list(self.ports)
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in seen:
                    seen.append(net)
        return seen


def rail_ports(path: Path, data: dict) -> tuple:
    ports = tuple(data["ports"])
    for rail in ("VDD", "VSS"):
        if rail not in ports:
            raise NetlistError(f"{path}: no {rail} port")
    return ports


def check_case(path: Path, nets: set) -> None:
    # SPICE folds case, so an inner q would be joined to a port Q.
    folded = {}
    for net in sorted(nets):
        other = folded.setdefault(net.lower(), net)
        if other != net:
            raise NetlistError(f"{path}: nets {other} and {net} differ only in case")


def described(data: dict, ports: tuple) -> dict:
    """The fields that every cell's toml gives the same way."""
    return {"name": data["name"], "ports": ports, "inputs": tuple(data.get("inputs", ())),
            "outputs": tuple(data.get("outputs", ())), "function": dict(data.get("function", {})),
            "legal": data.get("legal", "")}


def part_path(composite: Path, name: str) -> Path:
    """A part's toml, from the composite's parts folder or, for a library cell, beside the composite."""
    for folder in (composite.parent / "parts", composite.parent):
        found = folder / f"{name}.toml"
        if found.exists():
            return found
    raise NetlistError(f"{composite}: no part {name} in {composite.parent / 'parts'} or {composite.parent}")


def load_composite(path: Path, data: dict) -> Cell:
    for key in ("name", "ports", "part"):
        if key not in data:
            raise NetlistError(f"{path}: no '{key}'")
    if "device" in data or "placement" in data:
        raise NetlistError(f"{path}: a composite has parts, and no devices or placement of its own")
    ports = rail_ports(path, data)

    parts, names, ends = [], set(), {}
    for entry in data["part"]:
        try:
            name, cell_name, nets = entry["name"], entry["cell"], dict(entry["nets"])
        except KeyError as error:
            raise NetlistError(f"{path}: a part has no {error}") from error
        if name in names:
            raise NetlistError(f"{path}: part {name} appears twice")
        names.add(name)
        source = part_path(path, cell_name)
        cell = load(source)
        if cell.composite:
            raise NetlistError(f"{path}: part {name} is itself a composite")
        for port in nets:
            if port not in cell.ports or port in ("VDD", "VSS"):
                raise NetlistError(f"{path}: part {name} has no signal port {port}")
        missing = [port for port in cell.ports if port not in nets and port not in ("VDD", "VSS")]
        if missing:
            raise NetlistError(f"{path}: part {name} leaves {', '.join(missing)} unconnected")
        nets |= {"VDD": "VDD", "VSS": "VSS"}
        for port, net in nets.items():
            ends.setdefault(net, []).append(f"{name}.{port}")
        parts.append(Part(name, cell, nets, source))

    for port in ports:
        if port not in ends:
            raise NetlistError(f"{path}: port {port} reaches no part")
    for net, found in ends.items():
        if net not in ports and len(found) < 2:
            raise NetlistError(f"{path}: net {net} reaches only {found[0]}")
    check_case(path, set(ends))

    # A port's pin is every part pin on its net, since the joins connect them
    pins = {port: tuple(ends[port]) for port in ports if port not in ("VDD", "VSS")}

    register = sequential_table(data, "register", ("state", "next", "master", "slave"), ("master", "slave"), path)

    return Cell(
        **described(data, ports),
        devices=(),
        register=dict(register) if register is not None else None,
        parts=tuple(parts),
        pins=pins,
    )


def sequential_table(data: dict, name: str, keys: tuple, pins: tuple, path) -> dict | None:
    """A latch or register table, with every key present and its clock and data keys naming inputs."""
    table = data.get(name)
    if table is None:
        return None
    for key in keys:
        if key not in table:
            raise NetlistError(f"{path}: {name} has no '{key}'")
    for key in pins:
        if table[key] not in data.get("inputs", ()):
            raise NetlistError(f"{path}: {name} {key} '{table[key]}' is not an input")
    return table


def load(path: Path) -> Cell:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NetlistError(f"{path}: {error}") from error
    if "part" in data:
        return load_composite(path, data)

    for key in ("name", "ports", "device"):
        if key not in data:
            raise NetlistError(f"{path}: no '{key}'")

    devices = []
    names = set()
    for entry in data["device"]:
        try:
            device = Device(
                name=entry["name"],
                type=entry["type"],
                drain=entry["d"],
                gate=entry["g"],
                source=entry["s"],
                width=float(entry["w"]),
                length=float(entry.get("l", DEFAULT_LENGTH)),
            )
        except KeyError as error:
            raise NetlistError(f"{path}: device {entry.get('name', '?')} has no {error}") from error
        if device.type not in MODELS:
            raise NetlistError(f"{path}: device {device.name} has unknown type '{device.type}'")
        if device.name in names:
            raise NetlistError(f"{path}: device {device.name} appears twice")
        if device.width <= 0 or device.length <= 0:
            raise NetlistError(f"{path}: device {device.name} has a size that is not positive")
        names.add(device.name)
        devices.append(device)

    ports = rail_ports(path, data)
    used = {net for d in devices for net in (d.drain, d.gate, d.source)}
    check_case(path, used | set(ports))
    for port in ports:
        if port not in used and port not in ("VDD", "VSS"):
            raise NetlistError(f"{path}: port {port} connects to no device")

    latch = sequential_table(data, "latch", ("state", "enable", "data"), ("enable", "data"), path)

    return Cell(
        **described(data, ports),
        devices=tuple(devices),
        latch=dict(latch) if latch is not None else None,
        placement=data.get("placement"),
    )


def um(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def subcircuit(cell: Cell) -> list[str]:
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    if cell.composite:
        for part in cell.parts:
            nets = " ".join(part.nets[port] for port in part.cell.ports)
            lines.append(f"X{part.name} {nets} {part.cell.name}")
        return lines + [".ends"]
    for device in cell.devices:
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{MODELS[device.type]} w={um(device.width)} l={um(device.length)} ng=1 m=1"
        )
    return lines + [".ends"]


def spice(cell: Cell, source: str) -> str:
    """The cell's subcircuit, and a composite's parts before it, each once."""
    lines = [f"* Generated by rulix.netlist from {source}; do not edit."]
    written = set()
    for part in cell.parts:
        if part.cell.name not in written:
            written.add(part.cell.name)
            lines += subcircuit(part.cell)
    lines += subcircuit(cell) + [""]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rulix.netlist")
    parser.add_argument("cells", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/netlists"))
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    for path in args.cells:
        try:
            cell = load(path)
        except NetlistError as error:
            print(f"rulix.netlist: {error}", file=sys.stderr)
            return 1
        (args.out / f"{cell.name}.spice").write_text(spice(cell, path.as_posix()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
