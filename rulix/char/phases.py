import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from rulix.char import deck, logic, read
from rulix.char.deck import Corner, Wave, simulate, transition
from rulix.char.logic import CharError
from rulix.char.measure import LEAD, QUIET, full, run_for, settle, side_waves

# A table entry re-simulates when it lies within 5 % or 2 ps of ngspice
TOLERANCE = 0.05
FLOOR = 0.002
# Gaps in ns from the other phase being fully low to the arc's phase beginning to rise
GAPS = (0.2, 2.0)
SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
            "SIGNOFF_NETLIST", "SIGNOFF_DIR")


@dataclass(frozen=True)
class Use:
    """How the other phase leaves the arc's phase: it falls at a slew, fully low a gap before
    the arc's phase begins to rise, or it stays low through the latch's closed phase. Each
    use counts in the groups of uses that it names."""
    name: str
    groups: tuple
    fall: str  # fastest, point or slowest
    gap: float
    parked: bool = False


# The characterisation takes the other phase falling at the fastest slew, the bound
USES = (
    *(Use(f"fastest_fall_gap{gap:g}", ("bound", "two_phase"), "fastest", gap) for gap in GAPS),
    *(Use(f"point_fall_gap{gap:g}", ("two_phase",), "point", gap) for gap in GAPS),
    Use("slowest_fall_gap0.2", ("slow_fall",), "slowest", GAPS[0]),
    Use("parked", ("parked",), "fastest", GAPS[0], parked=True),
)


@dataclass(frozen=True)
class Comparison:
    use: str
    groups: tuple
    slew: float
    load: float
    output: str
    rising: bool
    quantity: str  # delay or slew
    simulated: float
    table: float

    @property
    def error(self) -> float:
        return self.simulated - self.table

    @property
    def share(self) -> float:
        """The error as a share of what the table is allowed."""
        return abs(self.error) / max(TOLERANCE * abs(self.table), FLOOR)

    @property
    def percent(self) -> float:
        return 100.0 * self.error / self.table


# SETTINGS
def corner_from(environment: dict) -> Corner:
    missing = [name for name in SETTINGS if not environment.get(name)]
    if missing:
        raise CharError(f"the bench runs under signoff, and {', '.join(missing)} is not set")
    try:
        return Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                      float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))
    except ValueError as error:
        raise CharError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}") from error


def phases(cell) -> tuple[str, str]:
    """The phase whose rise moves the outputs, and the other phase."""
    if cell.latch:
        enable = cell.latch["enable"]
        other = cell.partner(enable)
        if other is None:
            raise CharError(f"{cell.name}: legal ties no other phase to {enable}")
        return enable, other
    if cell.register:
        return cell.register["slave"], cell.register["master"]
    raise CharError(f"{cell.name} is neither a latch nor a register")


# TABLES
def arc_tables(library: read.Group, cell_name: str, pin: str, output: str) -> dict:
    templates = read.templates(library)
    found = [timing for timing in library.one("cell", cell_name).one("pin", output).each("timing")
             if timing.attributes.get("related_pin") == pin and timing.attributes.get("timing_type") == "rising_edge"]
    if len(found) != 1:
        raise CharError(f"{cell_name}: {len(found)} rising_edge arcs from {pin} to {output}")
    tables = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        tables[kind] = read.table(found[0].one(kind), templates)
    return tables


def table_value(tables: dict, quantity: str, rising: bool, slew: float, load: float) -> float:
    kind = ("cell_" if quantity == "delay" else "") + ("rise" if rising else "fall") + \
        ("" if quantity == "delay" else "_transition")
    return tables[kind].at(slew, load)


def points(tables: dict) -> list[tuple[float, float]]:
    """The slowest and the fastest slew at the least load, and the middle of the grid."""
    table = tables["cell_rise"]
    slews, loads = table.index_1, table.index_2
    if len(slews) < 3 or len(loads) < 3:
        raise CharError(f"a {len(slews)} by {len(loads)} table has no middle point")
    return [(slews[-1], loads[0]), (slews[0], loads[0]), (slews[len(slews) // 2], loads[len(loads) // 2])]


# RUNS
def fall_slew(use: Use, slew: float, slews: list) -> float:
    return {"fastest": slews[0], "point": slew, "slowest": slews[-1]}[use.fall]


def latch_run(cell, use: Use, slew: float, load: float, old: int, fastest: float, fall: float):
    """The latch writes old while PHI1 is high, closes, and takes the other level while the other
    phase holds it. The other phase then falls and the enable rises at the point's slew."""
    enable, other = phases(cell)
    data = cell.latch["data"]
    close = LEAD + full(fastest) / 2
    hold = close + full(fastest)
    moved = hold + full(fastest) + QUIET
    opened = moved + full(fastest) / 2 + QUIET + (0 if use.parked else full(fall)) + use.gap + full(slew) / 2
    stop = opened + full(slew) + settle(load) + QUIET
    waves = {enable: Wave(1).edge(close, fastest, 0).edge(opened, slew, 1),
             data: Wave(old).edge(moved, fastest, 1 - old)}
    waves[other] = Wave(0)
    if not use.parked:
        waves[other].edge(hold, fastest, 1).edge(opened - full(slew) / 2 - use.gap - full(fall) / 2, fall, 0)
    return run_for(cell, waves, load, stop, min(slew, fastest, fall)), opened


def register_run(cell, side: tuple, stored: int, slew: float, load: float, fastest: float, fall: float, gap: float):
    """From the stored level with the master open, the master clock falls and the slave clock
    rises at the point's slew once the master clock has been fully low for the gap."""
    slave, master = phases(cell)
    closed = LEAD + QUIET + full(fall) / 2
    opened = closed + full(fall) / 2 + gap + full(slew) / 2
    stop = opened + full(slew) + settle(load) + QUIET
    waves = {slave: Wave(0).edge(opened, slew, 1), master: Wave(1).edge(closed, fall, 0), **side_waves(side)}
    return run_for(cell, waves, load, stop, min(slew, fastest, fall), stored=stored), opened


def measured(cell, corner: Corner, result, opened: float, slew: float, before: dict, after: dict) -> dict:
    """Delay and slew of each output that the edge moves, keyed by output and direction."""
    found = {}
    stop = float(result.time[-1])
    for out in cell.outputs:
        if before[out] == after[out]:
            continue
        rising = after[out] == 1
        try:
            middle, out_slew = transition(result.time, result[f"v({deck.node(out)})"], corner.vdd, rising,
                                          opened - full(slew) / 2, stop)
        except CharError as error:
            raise CharError(f"{cell.name}, {out} after the edge at {opened:g} ns: {error}") from error
        found[(out, rising)] = (middle - opened, out_slew)
    if not found:
        raise CharError(f"{cell.name}: the edge at {opened:g} ns moves no output")
    return found


def compare(cell, corner: Corner, library: read.Group, header: str, netlist: Path, folder: Path) -> list[Comparison]:
    """Each use at each point against the committed tables, the slowest over every case."""
    pin, _ = phases(cell)
    tables = {out: arc_tables(library, cell.name, pin, out) for out in cell.outputs}
    first = tables[cell.outputs[0]]
    slews = first["cell_rise"].index_1
    fastest = slews[0]
    uses = [use for use in USES if cell.latch or not use.parked]

    runs, marks = [], []
    for use in uses:
        for slew, load in points(first):
            fall = fall_slew(use, slew, slews)
            if cell.latch:
                state = cell.latch["state"]
                for old in (0, 1):
                    run, opened = latch_run(cell, use, slew, load, old, fastest, fall)
                    before = {out: cell.output(out, {state: old}) for out in cell.outputs}
                    after = {out: cell.output(out, {state: 1 - old}) for out in cell.outputs}
                    runs.append(run)
                    marks.append((use, slew, load, opened, before, after))
            else:
                for side, stored in logic.clock_cases(cell):
                    run, opened = register_run(cell, side, stored, slew, load, fastest, fall, use.gap)
                    values = dict(side)
                    before = {out: cell.settled(out, values, stored) for out in cell.outputs}
                    after = {out: cell.settled(out, values, cell.next_state(values, stored)) for out in cell.outputs}
                    runs.append(run)
                    marks.append((use, slew, load, opened, before, after))
    # A register's stored level is set by .ic, which holds for a whole deck, so each level has a deck
    decks = {}
    for run, mark in zip(runs, marks):
        decks.setdefault(tuple(sorted(run.initial.items())), []).append((run, mark))
    simulated = []
    for index, members in enumerate(decks.values()):
        results, _ = simulate(cell, corner, netlist, [run for run, _ in members], folder,
                              f"phases_{cell.name}_{index}", header=header)
        simulated += [(mark, result) for (_, mark), result in zip(members, results)]

    # The slowest delay and slew over the cases of each use, point and output edge
    slowest = {}
    for (use, slew, load, opened, before, after), result in simulated:
        for (out, rising), (delay, out_slew) in measured(cell, corner, result, opened, slew, before, after).items():
            key = (use, slew, load, out, rising)
            known = slowest.get(key, (float("-inf"), float("-inf")))
            slowest[key] = (max(known[0], delay), max(known[1], out_slew))

    found = []
    for (use, slew, load, out, rising), values in slowest.items():
        for quantity, value in zip(("delay", "slew"), values):
            found.append(Comparison(use.name, use.groups, slew, load, out, rising, quantity, value,
                                    table_value(tables[out], quantity, rising, slew, load)))
    return found


# FIGURES
def worst(comparisons: list[Comparison], group: str) -> Comparison:
    chosen = [c for c in comparisons if group in c.groups]
    if not chosen:
        raise CharError(f"no comparison in {group}")
    return max(chosen, key=lambda c: c.share)


def figures(comparisons: list[Comparison]) -> dict:
    """The largest error of each group of uses, as a share of the table's allowance and in percent."""
    found = {}
    for group in dict.fromkeys(group for c in comparisons for group in c.groups):
        chosen = worst(comparisons, group)
        found[f"{group}_share"] = chosen.share
        found[f"{group}_pct"] = chosen.percent
    return found


def report(comparisons: list[Comparison]) -> str:
    lines = ["use slew_ns load_pf output edge quantity ngspice_ns table_ns error_pct share"]
    for c in comparisons:
        lines.append(f"{c.use} {c.slew:g} {c.load:g} {c.output} {'rise' if c.rising else 'fall'} {c.quantity} "
                     f"{c.simulated:.6g} {c.table:.6g} {c.percent:+.2f} {c.share:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rulix.char.phases")
    parser.add_argument("cell", type=Path, help="the cell's toml")
    parser.add_argument("--lib", type=Path, default=Path("lib"), help="folder of the committed Liberty files")
    args = parser.parse_args(argv)

    try:
        corner = corner_from(os.environ)
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        cell = logic.from_toml(args.cell, 0.0)
        cell.ports = logic.subckt_ports(netlist, cell.name)
        if cell.register:
            cell.storage = deck.storage_paths(netlist, cell)
        library = read.library(args.lib / f"{corner.liberty_name}.lib")
        comparisons = compare(cell, corner, library, header, netlist, folder)
    except (CharError, OSError) as error:
        print(f"rulix.char.phases: {error}", file=sys.stderr)
        return 1

    (folder / "phases.txt").write_text(report(comparisons))
    for name, value in figures(comparisons).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
