import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from rulix import uses
from rulix.char.__main__ import KIT_FILES, corners, kit_liberty_path, kit_library
from rulix.char.logic import CharError

SCRIPT = Path(__file__).with_name("sta.tcl")
TOP = "pixel_counter"
KINDS = ("setup", "hold")
MARK = "rulix sta: "
KIT_PREFIX = "sg13g2_"
PENDING_PREFIX = "block:slack:"
# Kit cells with no logic to time, which characterisation leaves out by name
WITHOUT_LOGIC = (
    ("sg13g2_fill_", "a filler has no signal pin"),
    ("sg13g2_decap_", "a decoupling capacitor has no signal pin"),
    ("sg13g2_antennanp", "an antenna diode has an input and no output"),
    ("sg13g2_tiehi", "a tie cell drives a constant and has no input"),
    ("sg13g2_tielo", "a tie cell drives a constant and has no input"),
)
# Figures of a report agree when they differ by less than its last digit
ROUNDING = 2e-4


class StaError(Exception):
    pass


# ROUTED BLOCK
def kit_cells(path: Path) -> tuple[list[str], dict[str, str]]:
    """The kit masters of a routed block's DEF to characterise, and those left out with the reason."""
    try:
        masters = sorted(master for master in uses.masters(path) if master.startswith(KIT_PREFIX))
    except uses.UsesError as error:
        raise StaError(str(error)) from error
    kept, left_out = [], {}
    for master in masters:
        reason = next((why for prefix, why in WITHOUT_LOGIC if master.startswith(prefix)), None)
        if reason:
            left_out[master] = reason
        else:
            kept.append(master)
    if not kept:
        raise StaError(f"{path}: no kit cell with logic")
    return kept, left_out


# REPORT
@dataclass
class Row:
    values: dict  # Cap, Slew, Delay, Time, where given
    edge: str  # ^, v or empty
    text: str  # a pin with its cell, or a label


@dataclass
class TimingPath:
    kind: str
    startpoint: str
    endpoint: str
    group: str = ""
    arrival_rows: list = field(default_factory=list)
    required_rows: list = field(default_factory=list)
    arrival: float | None = None
    required: float | None = None
    slack: float | None = None
    met: bool | None = None
    borrowing: dict = field(default_factory=dict)

    @property
    def endpoint_pin(self) -> str:
        """The pin that the path ends at, from its last row, or the endpoint where that is a port."""
        match = PIN.match(self.arrival_rows[-1].text) if self.arrival_rows else None
        return match.group(1) if match and match.group(2) not in ("in", "out") else self.endpoint

    @property
    def margin(self) -> float:
        """OpenSTA's slack, but for a path into a latch that borrows, whose slack OpenSTA sets to
        zero, the slack plus the time that the latch may still borrow before it closes."""
        actual = self.borrowing.get("actual time borrow", 0.0)
        if self.kind == "setup" and actual > 0:
            limit = self.borrowing.get("max time borrow", self.borrowing.get("user max time borrow"))
            if limit is None:
                raise StaError(f"path to {self.endpoint}: borrows {actual:g} ns with no limit given")
            return self.slack + limit - actual
        return self.slack


@dataclass
class Report:
    paths: dict  # kind -> [TimingPath]
    worst: dict  # kind -> OpenSTA's worst slack
    clocks: dict  # name -> period
    carries: dict = field(default_factory=dict)  # startpoint pin -> TimingPath


LABELS = {
    "clock source latency", "clock network delay (propagated)", "clock network delay (ideal)",
    "input external delay", "output external delay", "clock reconvergence pessimism", "clock uncertainty",
    "library setup time", "library hold time", "time borrowed from endpoint", "time given to startpoint",
    "max_delay", "min_delay", "data arrival time", "data required time", "slack (MET)", "slack (VIOLATED)",
}
CLOCK_EDGE = re.compile(r"^clock \S+ \((rise|fall) edge\)$")
PIN = re.compile(r"^(\S+) \((\S+)\)$")
BORROWING = re.compile(r"^(user max time borrow|\S+ nominal pulse width|\S+ pulse width|clock latency difference|"
                       r"library setup time|CRPR difference|max time borrow|actual time borrow|"
                       r"open edge uncertainty|open edge CRPR|time given to startpoint)\s+(-?\d+\.\d+)$")
HEADER = re.compile(r"^\s*(Cap\s+)?(Slew\s+)?Delay\s+Time\s+Description$")
START = re.compile(r"^Startpoint: (\S+) \((.*)\)$")
END = re.compile(r"^Endpoint: (\S+) \((.*)\)$")
WORST = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")
CLOCK = re.compile(r"^clock (\S+) period (-?\d+(?:\.\d+)?)$")


def number(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError as error:
        raise StaError(f"{where}: '{text}' is not a number") from error


def read_row(line: str, columns: list, where: str) -> Row:
    """A row of a path table, cut at the header's column ends, for each value is right-aligned
    under its name."""
    values, start = {}, 0
    for name, end in columns:
        cell = line[start:end].strip()
        if cell:
            values[name] = number(cell, where)
        start = end
    rest = line[start:].strip()
    edge = ""
    if rest[:2] in ("^ ", "v "):
        edge, rest = rest[0], rest[2:].strip()
    if not rest:
        raise StaError(f"{where}: a row with no description")
    if not (rest in LABELS or CLOCK_EDGE.match(rest) or PIN.match(rest)):
        raise StaError(f"{where}: cannot read '{line.strip()}'")
    return Row(values=values, edge=edge, text=rest)


def read_paths(lines: list[str], kind: str, where: str) -> list[TimingPath]:
    """The paths of one report_checks section. Every line must be read."""
    paths, path, columns, part = [], None, None, None
    for position, line in enumerate(lines, 1):
        here = f"{where}, {kind} line {position}"
        text = line.strip()
        if not text:
            continue
        if text == "No paths found.":
            raise StaError(f"{here}: no constrained path")
        match = START.match(text)
        if match:
            path = TimingPath(kind=kind, startpoint=match.group(1), endpoint="")
            paths.append(path)
            columns, part = None, None
            continue
        if path is None:
            raise StaError(f"{here}: cannot read '{text}' before the first Startpoint")
        match = END.match(text)
        if match:
            path.endpoint = match.group(1)
            continue
        if text.startswith("Path Group: "):
            path.group = text[len("Path Group: "):]
            continue
        if text.startswith("Path Type: "):
            wanted = "max" if kind == "setup" else "min"
            if text != f"Path Type: {wanted}":
                raise StaError(f"{here}: '{text}' in the {kind} section")
            continue
        if HEADER.match(line):
            names = re.finditer(r"\S+", line)
            columns = [(m.group(0), m.end()) for m in names if m.group(0) != "Description"]
            part = "arrival"
            continue
        if re.fullmatch(r"-+", text) or text == "Time Borrowing Information":
            if text == "Time Borrowing Information":
                part = "borrowing"
            continue
        if part == "borrowing":
            match = BORROWING.match(text)
            if not match:
                raise StaError(f"{here}: cannot read '{text}' among the borrowing figures")
            path.borrowing[match.group(1)] = number(match.group(2), here)
            continue
        if columns is None:
            raise StaError(f"{here}: cannot read '{text}'")
        row = read_row(line, columns, here)
        if row.text == "data arrival time":
            if path.arrival is None:
                path.arrival = row.values.get("Time")
                part = "required"
            continue
        if row.text == "data required time":
            path.required = row.values.get("Time")
            continue
        if row.text.startswith("slack ("):
            path.slack = row.values.get("Time")
            path.met = row.text == "slack (MET)"
            part = "slack"
            continue
        if part == "arrival":
            path.arrival_rows.append(row)
        elif part == "required":
            path.required_rows.append(row)
        else:
            raise StaError(f"{here}: cannot read '{text}' after the slack")
    for path in paths:
        check_path(path, where)
    return paths


def check_path(path: TimingPath, where: str):
    here = f"{where}, {path.kind} path {path.startpoint} to {path.endpoint or '?'}"
    for name in ("endpoint", "arrival", "required", "slack"):
        if getattr(path, name) in (None, ""):
            raise StaError(f"{here}: no {name.replace('_', ' ')}")
    if path.met is None:
        raise StaError(f"{here}: no slack line")
    # A setup slack is required less arrival, a hold slack the other way round
    expected = path.required - path.arrival if path.kind == "setup" else path.arrival - path.required
    if abs(expected - path.slack) > ROUNDING:
        raise StaError(f"{here}: slack {path.slack:g} ns against {expected:g} ns from its times")
    if path.met != (path.slack >= 0):
        raise StaError(f"{here}: slack {path.slack:g} ns marked {'MET' if path.met else 'VIOLATED'}")
    if not path.arrival_rows:
        raise StaError(f"{here}: no rows before the arrival")


def read_report(text: str, where: str, mode: str = "check") -> Report:
    """The sections that sta.tcl marks, every one of them and in order."""
    sections, current, clocks, unknown = {}, None, {}, []
    for line in text.splitlines():
        if line.startswith(MARK):
            name = line[len(MARK):].strip()
            match = CLOCK.match(name)
            if match:
                clocks[match.group(1)] = number(match.group(2), where)
                continue
            if name.startswith("generated by ") and not sections and current is None:
                continue
            if name.startswith("unknown cell "):
                unknown.append(name[len("unknown cell "):])
                continue
            if name in sections:
                raise StaError(f"{where}: section {name} twice")
            current = name
            sections[current] = []
            continue
        if current is None:
            if line.strip():
                raise StaError(f"{where}: OpenSTA printed '{line.strip()}' while reading the design")
            continue
        sections[current].append(line)

    if unknown:
        raise StaError(f"{where}: no Liberty holds {', '.join(sorted(set(u.split()[0] for u in unknown)))}")
    if not clocks:
        raise StaError(f"{where}: no clock")
    order = list(sections)
    if not order or order[-1] != "end":
        raise StaError(f"{where}: the report stops before its end mark")
    if any(line.strip() for line in sections["end"]):
        raise StaError(f"{where}: text after the end mark")

    report = Report(paths={}, worst={}, clocks=clocks)
    if mode == "check":
        if order != ["setup", "hold", "worst", "end"]:
            raise StaError(f"{where}: sections {', '.join(order)}, not setup, hold, worst and end")
        for kind in KINDS:
            report.paths[kind] = read_paths(sections[kind], kind, where)
            if not report.paths[kind]:
                raise StaError(f"{where}: no {kind} path")
        for line in sections["worst"]:
            if not line.strip():
                continue
            match = WORST.match(line.strip())
            if not match:
                raise StaError(f"{where}: cannot read '{line.strip()}' in the worst slacks")
            kind = "setup" if match.group(1) == "max" else "hold"
            if kind in report.worst:
                raise StaError(f"{where}: two worst {kind} slacks")
            report.worst[kind] = number(match.group(2), where)
        for kind in KINDS:
            if kind not in report.worst:
                raise StaError(f"{where}: no worst {kind} slack")
            least = min(path.slack for path in report.paths[kind])
            # The paths read must hold OpenSTA's own worst, or some were lost
            if abs(least - report.worst[kind]) > ROUNDING:
                raise StaError(f"{where}: the least {kind} slack read is {least:g} ns, "
                               f"OpenSTA's worst is {report.worst[kind]:g} ns")
    else:
        for name in order[:-1]:
            if not name.startswith("carry "):
                raise StaError(f"{where}: section {name} in a carry report")
            paths = read_paths(sections[name], "setup", where)
            if len(paths) != 1:
                raise StaError(f"{where}: {len(paths)} paths from {name[6:]}, not one")
            report.carries[name[6:]] = paths[0]
    return report


def worst(paths: list[TimingPath]) -> TimingPath:
    """The path of least margin; the first of equal ones."""
    if not paths:
        raise StaError("no paths to pick from")
    return min(paths, key=lambda path: path.margin)


# PENDING ROWS
def pending_rows(path: Path) -> dict[str, str]:
    """Our own block slack rows of the pending list, each with its reason."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StaError(f"{path}: {error}") from error
    rows = {}
    for line in lines:
        words = line.split(maxsplit=1)
        if not words or words[0].startswith("#") or not words[0].startswith(PENDING_PREFIX):
            continue
        if len(words) < 2:
            raise StaError(f"{path}: {words[0]} gives no reason")
        if words[0] in rows:
            raise StaError(f"{path}: {words[0]} twice")
        rows[words[0]] = words[1].strip()
    return rows


def pending_key(corner: str, kind: str) -> str:
    return f"{PENDING_PREFIX}{corner}:{kind}"


def judge(found: dict, rows: dict) -> list[str]:
    """Faults of the worst paths of every corner: a negative margin with no pending row, a pending
    row whose margin is not negative, and a row that names no corner and check that was run."""
    faults = []
    keys = set()
    for corner, kinds in found.items():
        for kind, path in kinds.items():
            key = pending_key(corner, kind)
            keys.add(key)
            if path.margin < 0 and key not in rows:
                faults.append(f"{corner} {kind} slack {path.margin:.4f} ns ({path.startpoint} to {path.endpoint_pin}) "
                              f"with no row {key} in the pending list")
            if path.margin >= 0 and key in rows:
                faults.append(f"{key} is pending, but the {kind} slack at {corner} is {path.margin:.4f} ns")
    for key in sorted(set(rows) - keys):
        faults.append(f"{key} names no corner and check that was timed")
    return faults


# RUNS
def liberty_files(corner, lib: Path, kit_lib: Path) -> list[Path]:
    """The kit's Liberty where it ships one, else our characterisation of its cells, and ours."""
    if corner.name in KIT_FILES:
        try:
            kit = kit_library(corner.name)
        except CharError as error:
            raise StaError(str(error)) from error
    else:
        kit = kit_liberty_path(kit_lib, corner)
    files = [kit, Path(lib) / f"{corner.liberty_name}.lib"]
    for path in files:
        if not path.is_file():
            raise StaError(f"{corner.name}: no Liberty {path}")
    return files


def run_sta(libraries: list[Path], netlist: Path, spef: Path, sdc: Path, mode: str, starts=(), to: str = "",
            tool: str = "sta") -> str:
    for path in (netlist, spef, sdc):
        if not Path(path).is_file():
            raise StaError(f"no {path}")
    environment = {**os.environ, "RULIX_STA_LIBERTY": " ".join(str(Path(p).resolve()) for p in libraries),
                   "RULIX_STA_NETLIST": str(Path(netlist).resolve()), "RULIX_STA_SPEF": str(Path(spef).resolve()),
                   "RULIX_STA_SDC": str(Path(sdc).resolve()), "RULIX_STA_TOP": TOP, "RULIX_STA_MODE": mode,
                   "RULIX_STA_FROM": " ".join(starts), "RULIX_STA_TO": to}
    try:
        done = subprocess.run([tool, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                              capture_output=True, text=True)
    except OSError as error:
        raise StaError(f"cannot run {tool}: {error}") from error
    if done.returncode != 0:
        raise StaError(f"{tool} stopped with exit {done.returncode}: {done.stderr.strip()[-400:]}")
    if done.stderr.strip():
        raise StaError(f"{tool} wrote to stderr: {done.stderr.strip()[:400]}")
    return done.stdout


def corner_line(corner: str, kinds: dict, rows: dict) -> str:
    parts = []
    for kind in KINDS:
        path = kinds[kind]
        note = " (pending)" if pending_key(corner, kind) in rows else ""
        parts.append(f"{kind} {path.margin:8.4f} ns{note} from {path.startpoint} to {path.endpoint_pin}")
    return f"sta {corner:8s} " + ", ".join(parts)


def path_record(path: TimingPath) -> dict:
    record = {"slack": round(path.margin, 4), "startpoint": path.startpoint, "endpoint": path.endpoint_pin,
              "opensta_slack": path.slack}
    if path.borrowing:
        record["borrowed"] = path.borrowing.get("actual time borrow", 0.0)
    return record


def check(args) -> int:
    chosen = corners(args.corners)
    rows = pending_rows(args.pending)
    found, periods = {}, {}
    args.reports.mkdir(parents=True, exist_ok=True)
    for corner in chosen:
        libraries = liberty_files(corner, args.lib, args.kit_lib)
        text = run_sta(libraries, args.netlist, args.spef, args.sdc, "check")
        (args.reports / f"{corner.name}.txt").write_text(text)
        report = read_report(text, f"{corner.name} report")
        found[corner.name] = {kind: worst(report.paths[kind]) for kind in KINDS}
        periods[corner.name] = report.clocks
        print(corner_line(corner.name, found[corner.name], rows), flush=True)
    faults = judge(found, rows)
    record = {"generator": "rulix.sta", "netlist": str(args.netlist), "spef": str(args.spef), "sdc": str(args.sdc),
              "clocks": periods[chosen[0].name],
              "corners": {corner: {kind: path_record(path) for kind, path in kinds.items()}
                          for corner, kinds in found.items()},
              "faults": faults}
    args.json.parent.mkdir(parents=True, exist_ok=True)
    args.json.write_text(json.dumps(record, indent=1) + "\n")
    for fault in faults:
        print(f"rulix.sta: {fault}", file=sys.stderr)
    return 1 if faults else 0


def carry(args) -> int:
    """The least period at which each path into the endpoint still meets the latch's setup as it
    closes, with the period's slack against that edge."""
    corner = next((c for c in corners(args.corners) if c.name == args.corner), None)
    if corner is None:
        raise StaError(f"no corner {args.corner} in {args.corners}")
    libraries = liberty_files(corner, args.lib, args.kit_lib)
    text = run_sta(libraries, args.netlist, args.spef, args.sdc, "carry", args.start, args.to)
    report = read_report(text, f"{corner.name} carry report", mode="carry")
    if set(report.carries) != set(args.start):
        raise StaError(f"carry paths from {', '.join(report.carries)}, not {', '.join(args.start)}")
    if len(report.clocks) != 1:
        raise StaError(f"{len(report.clocks)} clocks, not one")
    period = next(iter(report.clocks.values()))
    longest = None
    for start in args.start:
        path = report.carries[start]
        if "max time borrow" not in path.borrowing:
            raise StaError(f"the path from {start} ends at no latch that may borrow")
        # The margin to the closing edge grows one for one with the period
        closing = path.slack + path.borrowing["max time borrow"] - path.borrowing.get("actual time borrow", 0.0)
        least = period - closing
        print(f"carry at {corner.name}: from {start} to {args.to}, arrival {path.arrival:.4f} ns, "
              f"least period {least:.4f} ns, slack to the closing edge {closing:.4f} ns at {period:g} ns")
        if longest is None or least > longest[1]:
            longest = (start, least)
    print(f"carry at {corner.name}: least period {longest[1]:.4f} ns, set by the path from {longest[0]}")
    return 0


def cells(args) -> int:
    kept, left_out = kit_cells(args.def_file)
    for master, reason in left_out.items():
        print(f"rulix.sta: {master} is left out of characterisation: {reason}", file=sys.stderr)
    text = "".join(f"{master}\n" for master in kept)
    # Written only when it changes, so that the characterisation reruns only then
    if not args.out.is_file() or args.out.read_text() != text:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    print(f"rulix.sta: {len(kept)} kit cells in {args.def_file}: {' '.join(kept)}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rulix.sta")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("cells", help="kit cells of the routed block")
    listing.add_argument("def_file", type=Path)
    listing.add_argument("--out", type=Path, required=True)
    for name in ("check", "carry"):
        command = commands.add_parser(name)
        command.add_argument("--netlist", type=Path, default=Path("build/block/6_final.v"))
        command.add_argument("--spef", type=Path, default=Path("build/block/6_final.spef"))
        command.add_argument("--sdc", type=Path, default=Path("blocks/pixel_counter/constraint.sdc"))
        command.add_argument("--corners", type=Path, default=Path("signoff/rulix.limits.toml"))
        command.add_argument("--lib", type=Path, default=Path("build/lib"))
        command.add_argument("--kit-lib", type=Path, default=Path("build/block/lib"))
        if name == "check":
            command.add_argument("--pending", type=Path, default=Path("signoff/pending"))
            command.add_argument("--json", type=Path, default=Path("build/block/slack.json"))
            command.add_argument("--reports", type=Path, default=Path("build/block/sta"))
        else:
            command.add_argument("--corner", default="ss_cold")
            command.add_argument("--start", nargs="+", required=True, help="pins that launch the paths")
            command.add_argument("--to", required=True, help="the pin that captures them")
    args = parser.parse_args(argv)
    try:
        return {"cells": cells, "check": check, "carry": carry}[args.command](args)
    except (StaError, CharError) as error:
        print(f"rulix.sta: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
