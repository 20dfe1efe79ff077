import argparse
import json
import multiprocessing
import os
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

from rulix import results, spice_run
from rulix.char import deck, liberty, logic, measure, read
from rulix.char.deck import Corner
from rulix.char.logic import CharError

KIT_FILES = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
INDEX_CELL = "sg13g2_inv_1"
# Five of the kit's seven index points, denser where the tables bend, and the
# first, middle and last of those five at the cold corners and for constraints.
PICK = (0, 1, 3, 5, 6)
COARSE = (0, 2, 4)
FULL_GRID = ("tt", "ss")
REFERENCE_CORNERS = ("tt", "ss")
GENERATOR = "rulix.char"
KIT_LIBERTY_PREFIX = "sg13g2_"


# INPUTS
def kit_library(corner: str) -> Path:
    if corner not in KIT_FILES:
        raise CharError(f"the kit ships no Liberty for corner {corner}")
    try:
        folder = spice_run.kit_folder().parents[1] / "libs.ref" / "sg13g2_stdcell" / "lib"
    except spice_run.BenchError as error:
        raise CharError(str(error)) from error
    return folder / KIT_FILES[corner]


def corners(path: Path) -> list[Corner]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{path}: {error}") from error
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CharError(f"{path}: a corner lacks a name, process, vdd or temp: {entry}") from error
    if not found:
        raise CharError(f"{path}: no [[corner]]")
    return found


def kit_index(kit: read.Group) -> tuple[tuple, tuple]:
    templates = read.templates(kit)
    timing = kit.one("cell", INDEX_CELL).one("pin", "Y").each("timing")
    if not timing:
        raise CharError(f"{INDEX_CELL} has no timing group")
    table = read.table(timing[0].one("cell_rise"), templates)
    if len(table.index_1) <= max(PICK) or len(table.index_2) <= max(PICK):
        raise CharError(f"{INDEX_CELL}: {len(table.index_1)} by {len(table.index_2)} index points, "
                        f"fewer than {max(PICK) + 1}")
    return tuple(table.index_1[i] for i in PICK), tuple(table.index_2[i] for i in PICK)


def kit_role(corner: Corner, kit_liberty: Path | None) -> str | None:
    """How the kit cells are run at a corner: as references beside the kit's own tables, in
    full for a Liberty file of their own where the kit ships none and one is asked for, or
    not at all."""
    if corner.name in REFERENCE_CORNERS:
        return "reference"
    if kit_liberty is not None and corner.name not in KIT_FILES:
        return "liberty"
    return None


def kit_liberty_path(folder: Path, corner: Corner) -> Path:
    return Path(folder) / f"{KIT_LIBERTY_PREFIX}{corner.liberty_name}.lib"


def grid(corner: Corner, slews: tuple, loads: tuple) -> tuple[tuple, tuple]:
    if corner.name in FULL_GRID:
        return slews, loads
    return tuple(slews[i] for i in COARSE), tuple(loads[i] for i in COARSE)


def liberty_function(text: str, state: str | None, liberty: bool = False) -> str:
    if state and text.replace(" ", "") in (f"!{state}", f"!({state})"):
        return f"{state}N"
    return logic.Expression(text, liberty).bracketed()


def kit_cell(kit: read.Group, name: str, netlist: Path) -> logic.Cell:
    group = kit.one("cell", name)
    inputs, outputs, function = [], [], {}
    for pin in group.each("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.arguments[0])
        elif direction == "output":
            outputs.append(pin.arguments[0])
            function[pin.arguments[0]] = pin.attributes.get("function", "")
        else:
            raise CharError(f"{name}: pin {pin.arguments[0]} is {direction}")
    latch = None
    if group.each("latch"):
        entry = group.one("latch")
        latch = {"state": entry.arguments[0], "enable": entry.attributes["enable"],
                 "data": entry.attributes["data_in"]}
        function = {out: text.replace(f"{latch['state']}N", f"!{latch['state']}") for out, text in function.items()}
    return logic.Cell(name=name, ports=logic.subckt_ports(netlist, name), inputs=tuple(inputs),
                      outputs=tuple(outputs), function=function, area=group.number("area"), latch=latch,
                      liberty=True)


# PLAN
def plan(cell: logic.Cell, corner: Corner, netlist: Path, root: Path, slews: tuple, loads: tuple,
         fast: float, reference: bool) -> list[measure.Job]:
    base = measure.Job(kind="arc", cell=cell, corner=corner, netlist=netlist, root=root, slews=slews,
                       loads=loads, fast=fast)
    coarse = tuple(slews[i] for i in COARSE) if len(slews) == len(PICK) else slews
    jobs = []
    if cell.latch:
        enable, data = cell.latch["enable"], cell.latch["data"]
        jobs.append(replace(base, pin=data, state=((enable, 1),)))
        jobs.append(replace(base, kind="enable", pin=enable))
        if not reference:
            for kind in ("setup", "hold"):
                for rising in (True, False):
                    jobs.append(replace(base, kind=kind, pin=data, rising=rising, slews=coarse,
                                                  related_slews=coarse, loads=(loads[0],)))
            jobs.append(replace(base, kind="pulse", pin=enable, slews=(), related_slews=coarse,
                                          loads=(loads[0],)))
    elif cell.register:
        jobs += register_plan(cell, base, coarse, reference)
    else:
        seen = set()
        for arc in logic.combinational_arcs(cell):
            for state in arc.states:
                if (arc.pin, state) not in seen:
                    seen.add((arc.pin, state))
                    jobs.append(replace(base, pin=arc.pin, state=state))
    if not reference and not cell.register:
        jobs.append(replace(base, kind="capacitance", pin="all"))
        jobs.append(replace(base, kind="leakage", pin="all"))
    return jobs


def register_constraint_slews(coarse: tuple) -> float:
    """The one point at which a register's constraints are searched, the middle of the grid."""
    return coarse[len(coarse) // 2]


def register_plan(cell: logic.Cell, base: measure.Job, coarse: tuple, reference: bool) -> list[measure.Job]:
    """A register's decks: the slave clock and each combinational arc at every side state and
    stored level that moves an output, setup and hold of each next-state input at every side
    state where it decides the next state, and capacitance and leakage a clock phase and
    stored level. Each deck starts from one stored level."""
    slave, state = cell.register["slave"], cell.state
    jobs = [replace(base, kind="clock", pin=slave, state=side, stored=stored)
            for side, stored in logic.clock_cases(cell)]
    seen = set()
    for arc in logic.combinational_arcs(cell):
        for side in arc.states:
            if (arc.pin, side) not in seen:
                seen.add((arc.pin, side))
                stored = dict(side)[state]
                jobs.append(replace(base, pin=arc.pin, state=tuple(p for p in side if p[0] != state), stored=stored))
    if reference:
        return jobs

    middle = (register_constraint_slews(coarse),)
    for stored in (0, 1):
        races = []
        for pin in (p for p in cell.related if p in cell.next_expression.names):
            others = [p for p in cell.related if p not in (pin, slave)]
            for side in cell.states(others):
                if cell.next_state({**side, pin: 0}, stored) != cell.next_state({**side, pin: 1}, stored):
                    races += [(pin, kind, rising, tuple(sorted(side.items())))
                              for kind in ("setup", "hold") for rising in (True, False)]
        if races:
            jobs.append(replace(base, kind="constraints", pin="all", slews=middle, related_slews=middle,
                                loads=(base.loads[0],), stored=stored, races=tuple(races)))
    for phase in (0, 1):
        for stored in (0, 1):
            for kind in ("capacitance", "leakage"):
                jobs.append(replace(base, kind=kind, pin="all", state=((slave, phase),), stored=stored))
    return jobs


def cost(job: measure.Job) -> float:
    points = len(job.slews or (1,)) * len(job.loads or (1,)) * len(job.related_slews or (1,))
    if job.kind == "constraints":
        return points * len(job.races) * (measure.REGISTER_STEPS + 2)
    return points * (measure.BISECTION_STEPS + 2 if job.kind in ("setup", "hold", "pulse") else 1)


# TABLES
def cell_tables(cell: logic.Cell, outcomes: list, slews: tuple, loads: tuple, coarse: tuple,
                where: str) -> liberty.CellTables:
    edges, leakage = {}, []
    for outcome in outcomes:
        if outcome["kind"] == "arc":
            edges.setdefault(outcome["pin"], []).extend(outcome["edges"])
        elif outcome["kind"] == "leakage":
            leakage += outcome["leakage"]
    mean_leakage = sum(watts for _, watts in leakage) / len(leakage) if leakage else 0.0
    clocks = (cell.latch["enable"],) if cell.latch else ()
    if cell.register:
        clocks = (cell.register["master"], cell.register["slave"])
    tables = liberty.CellTables(
        name=cell.name, area=cell.area, inputs=cell.inputs, outputs=cell.outputs,
        functions={out: liberty_function(cell.function[out], cell.state, cell.liberty) for out in cell.outputs},
        slews=slews, loads=loads, latch=cell.latch, clocks=clocks,
        constraint_slews=(register_constraint_slews(coarse),) if cell.register else coarse,
        register={**cell.register, "next": liberty_function(cell.register["next"], None)} if cell.register else None)

    if cell.latch:
        enable, data, state = cell.latch["enable"], cell.latch["data"], cell.latch["state"]
        for out in cell.outputs:
            sense = "positive_unate" if cell.output(out, {state: 1}) else "negative_unate"
            for pin, arc_sense, timing_type in ((data, sense, "combinational"), (enable, "non_unate", "rising_edge")):
                tables.arcs.append(liberty.Arc(pin, out, arc_sense, timing_type,
                                               liberty.arc_tables(edges, pin, out, slews, loads, where,
                                                                  mean_leakage)))
    else:
        for arc in logic.combinational_arcs(cell):
            tables.arcs.append(liberty.Arc(arc.pin, arc.output, arc.sense, "combinational",
                                           liberty.arc_tables(edges, arc.pin, arc.output, slews, loads, where,
                                                              mean_leakage)))
    if cell.register:
        slave = cell.register["slave"]
        moving = {out for edge in edges.get(slave, []) for out in edge["outputs"]}
        for out in (o for o in cell.outputs if o in moving):
            tables.arcs.append(liberty.Arc(slave, out, "non_unate", "rising_edge",
                                           liberty.arc_tables(edges, slave, out, slews, loads, where, mean_leakage)))

    names = {}
    if cell.state:
        for out in cell.outputs:
            if cell.function[out].replace(" ", "") == cell.state:
                names[cell.state] = out
    capacitance, passive, leakage = [], [], []
    for outcome in outcomes:
        if outcome["kind"] == "capacitance":
            capacitance += outcome["capacitance"]
            passive += outcome["passive"]
        elif outcome["kind"] == "leakage":
            leakage += outcome["leakage"]
        elif outcome["kind"] in ("setup", "hold"):
            timing_type = f"{outcome['kind']}_falling"
            entry = next((c for c in tables.constraints if c[2] == timing_type), None)
            if entry is None:
                entry = (cell.latch["data"], cell.latch["enable"], timing_type, {})
                tables.constraints.append(entry)
            rows = [[outcome["values"][(d, e)] for e in coarse] for d in coarse]
            entry[3]["rise_constraint" if outcome["rising"] else "fall_constraint"] = rows
        elif outcome["kind"] == "constraints":
            for (pin, kind, rising, _), d, e, value in outcome["values"]:
                timing_type = f"{kind}_falling"
                entry = next((c for c in tables.constraints if c[:3] == (pin, cell.register["master"], timing_type)),
                             None)
                if entry is None:
                    entry = (pin, cell.register["master"], timing_type, {})
                    tables.constraints.append(entry)
                found = entry[3].setdefault("rise_constraint" if rising else "fall_constraint", {})
                # The largest over the side states and stored levels searched
                found[(d, e)] = max(found.get((d, e), value), value)
        elif outcome["kind"] == "pulse":
            tables.pulses.append((cell.latch["enable"], [outcome["values"][(e,)] for e in coarse]))
    if capacitance:
        tables.capacitance = liberty.capacitances(capacitance)
        tables.passive = liberty.passive_energies(passive, mean_leakage)
    if leakage:
        tables.leakage = liberty.leakages(leakage, names)
    for constrained, related, timing_type, found in tables.constraints:
        if set(found) != {"rise_constraint", "fall_constraint"}:
            raise CharError(f"{where}: {timing_type} of {constrained} lacks a direction")
        if cell.register:
            steps = tables.constraint_slews
            for direction, values in found.items():
                missing = [(d, e) for d in steps for e in steps if (d, e) not in values]
                if missing:
                    raise CharError(f"{where}: {timing_type} of {constrained} has no {direction} at {missing[0]}")
                found[direction] = [[values[(d, e)] for e in steps] for d in steps]
    return tables


def table_record(tables: liberty.CellTables, seconds: float) -> dict:
    return {
        "cell": tables.name, "slews": tables.slews, "loads": tables.loads, "seconds": round(seconds, 2),
        "arcs": [{"pin": a.pin, "output": a.output, "sense": a.sense, "timing_type": a.timing_type,
                  "tables": a.tables} for a in tables.arcs],
        "capacitance": tables.capacitance, "leakage": tables.leakage,
        "constraints": [{"pin": c[0], "related": c[1], "timing_type": c[2], "tables": c[3]}
                        for c in tables.constraints],
        "pulses": [{"pin": p, "values": v} for p, v in tables.pulses],
    }


# RUN
def execute(job: measure.Job):
    try:
        return job, measure.run(job), None
    except CharError as error:
        return job, None, str(error)
    except Exception as error:
        # Any other exception is a fault of the run too, named with its deck
        return job, None, f"{job.name}: {type(error).__name__}: {error}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rulix.char")
    parser.add_argument("cells", nargs="*", type=Path, help="cell tomls")
    parser.add_argument("--kit-cells", nargs="*", default=[], help="kit cells set beside the kit's own tables")
    parser.add_argument("--corners", type=Path, default=Path("signoff/rulix.limits.toml"))
    parser.add_argument("--only", nargs="*", default=None, help="corner names")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--lib", type=Path, default=Path("build/lib"))
    parser.add_argument("--kit-liberty", type=Path, default=None,
                        help="folder for the kit cells' own Liberty at the corners where the kit ships none")
    parser.add_argument("--work", type=Path, default=Path("build/char"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        kit = read.library(kit_library("tt"))
        slews, loads = kit_index(kit)
        chosen = [c for c in corners(args.corners) if args.only is None or c.name in args.only]
        if args.only and len(chosen) != len(args.only):
            raise CharError(f"unknown corner among {', '.join(args.only)}")
        areas = {}
        for path in args.cells:
            lef = args.lef / f"{path.stem}.lef"
            try:
                areas.update(results.kit_areas(lef))
            except results.ResultsError as error:
                raise CharError(str(error)) from error
        ours = []
        for path in args.cells:
            if path.stem not in areas:
                raise CharError(f"{args.lef / (path.stem + '.lef')}: no SIZE for {path.stem}")
            cell = logic.from_toml(path, areas[path.stem])
            netlist = args.extracted / f"{cell.name}.spice"
            cell.ports = logic.subckt_ports(netlist, cell.name)
            if cell.register:
                cell.storage = deck.storage_paths(netlist, cell)
            ours.append((cell, netlist))
        theirs = [(kit_cell(kit, name, args.extracted / f"{name}.spice"), args.extracted / f"{name}.spice")
                  for name in args.kit_cells]
    except CharError as error:
        print(f"rulix.char: {error}", file=sys.stderr)
        return 1

    root = args.work / "runs"
    jobs, groups = [], {}
    for corner in chosen:
        corner_slews, corner_loads = grid(corner, slews, loads)
        for cell, netlist in ours:
            found = plan(cell, corner, netlist, root, corner_slews, corner_loads, slews[0], False)
            groups[(cell.name, corner.name)] = len(found)
            jobs += found
        role = kit_role(corner, args.kit_liberty)
        if role:
            for cell, netlist in theirs:
                found = plan(cell, corner, netlist, root, corner_slews, corner_loads, slews[0], role == "reference")
                groups[(cell.name, corner.name)] = len(found)
                jobs += found
    jobs.sort(key=cost, reverse=True)

    outcomes, seconds, failures = {}, {}, []
    before = os.times()
    pool = multiprocessing.get_context("fork").Pool(max(1, args.jobs))
    try:
        for job, outcome, error in pool.imap_unordered(execute, jobs):
            key = (job.cell.name, job.corner.name)
            if error:
                failures.append(error)
                print(f"rulix.char: {error}", file=sys.stderr, flush=True)
                continue
            outcomes.setdefault(key, []).append(outcome)
            seconds[key] = seconds.get(key, 0.0) + outcome["seconds"]
            if len(outcomes[key]) == groups[key]:
                print(f"rulix.char: {key[0]} at {key[1]}, {groups[key]} decks, {seconds[key]:.1f} core-s",
                      flush=True)
        pool.close()
    finally:
        pool.terminate()
        pool.join()

    # The workers' own CPU time, with their ngspice runs, as a second measure of the cost
    after = os.times()
    workers = after.children_user + after.children_system - before.children_user - before.children_system
    print(f"rulix.char: {sum(seconds.values()):.1f} core-s in ngspice over {len(jobs)} decks, "
          f"{workers:.1f} s of CPU in the workers")
    if failures:
        print(f"rulix.char: {len(failures)} of {len(jobs)} decks failed", file=sys.stderr)
        return 1

    try:
        for corner in chosen:
            corner_slews, corner_loads = grid(corner, slews, loads)
            coarse = tuple(slews[i] for i in COARSE)
            written, kit_written = [], []
            role = kit_role(corner, args.kit_liberty)
            folder = args.work / "tables" / corner.name
            folder.mkdir(parents=True, exist_ok=True)
            for cell, _ in ours + (theirs if role else []):
                key = (cell.name, corner.name)
                # Decks finish in any order, so they are put in order of name first
                ordered = sorted(outcomes[key], key=lambda outcome: outcome["job"])
                tables = cell_tables(cell, ordered, corner_slews, corner_loads, coarse,
                                     f"{cell.name} at {corner.name}")
                (folder / f"{cell.name}.json").write_text(json.dumps(table_record(tables, seconds[key]), indent=1))
                if cell.name in {c.name for c, _ in ours}:
                    written.append(tables)
                elif role == "liberty":
                    kit_written.append(tables)
            if written:
                args.lib.mkdir(parents=True, exist_ok=True)
                path = args.lib / f"{corner.liberty_name}.lib"
                path.write_text(liberty.library_text(corner.liberty_name, corner, written, GENERATOR))
                print(f"rulix.char: wrote {path}")
            if kit_written:
                path = kit_liberty_path(args.kit_liberty, corner)
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(liberty.library_text(path.stem, corner, kit_written, GENERATOR))
                print(f"rulix.char: wrote {path}")
        budget = {f"{cell} {corner}": round(value, 1) for (cell, corner), value in sorted(seconds.items())}
        (args.work / "seconds.json").write_text(json.dumps(budget, indent=1) + "\n")
    except CharError as error:
        print(f"rulix.char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
