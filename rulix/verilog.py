import argparse
import itertools
import re
import sys
from pathlib import Path

from rulix.char import read
from rulix.char.logic import CharError, Expression
from rulix.netlist import NetlistError, load

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")
# The register model's master latch, the data source of its clock-to-output paths
MASTER = "master"


def expression(text: str, inputs: tuple[str, ...], where: str) -> str:
    out = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{where}: cannot read '{text[position:]}'")
        name, operator = match.groups()
        if name:
            if name not in inputs:
                raise NetlistError(f"{where}: '{name}' is not an input")
            out.append(name)
        else:
            out.append("~" if operator == "!" else operator)
        position = match.end()
    if not out:
        raise NetlistError(f"{where}: empty function")
    return " ".join(out).replace("( ", "(").replace(" )", ")").replace("~ ", "~")


# Each specify figure is the middle entry of its table in the typical Liberty
def middle(table: read.Table) -> float:
    row = table.values[len(table.index_1) // 2]
    return row[len(row) // 2]


def delay(value: float) -> str:
    return f"{value:.3f}"


def polarity(function: str, state: str) -> str:
    """How an output follows the stored state, as a specify path writes it: +: where it never
    falls as the state rises, -: where it never rises, and : where it does both."""
    text = re.sub(rf"\b{re.escape(state)}N\b", f"!{state}", function)
    expression = Expression(text, liberty=True)
    others = [name for name in expression.names if name != state]
    rises = falls = False
    for levels in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, levels))
        low, high = expression({**values, state: 0}), expression({**values, state: 1})
        rises |= high > low
        falls |= high < low
    return "+:" if rises and not falls else "-:" if falls and not rises else ":"


def storage(cell: read.Group, name: str) -> tuple[str, str]:
    """The stored state of a latch or register and the source of the data that its clock shows."""
    latches, registers = cell.each("latch"), cell.each("ff")
    if len(latches) + len(registers) != 1:
        raise CharError(f"{name}: an edge arc needs one latch or ff group, found {len(latches) + len(registers)}")
    if latches:
        return latches[0].arguments[0], latches[0].attributes["data_in"]
    return registers[0].arguments[0], MASTER


def specify(library: read.Group, name: str) -> list[str]:
    templates = read.templates(library)
    cell = library.one("cell", name)
    lines = []
    for pin in cell.each("pin"):
        for timing in pin.each("timing"):
            related = timing.attributes.get("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            where = f"{name} pin {pin.arguments[0]} {kind} from {related}"
            if kind in ("combinational", "rising_edge"):
                rise = middle(read.table(timing.one("cell_rise"), templates))
                fall = middle(read.table(timing.one("cell_fall"), templates))
                if kind == "rising_edge":
                    state, data = storage(cell, name)
                    sense = polarity(pin.attributes.get("function", ""), state)
                    path = f"(posedge {related} => ({pin.arguments[0]} {sense} {data}))"
                else:
                    path = f"({related} => {pin.arguments[0]})"
                lines.append(f"    {path} = ({delay(rise)}, {delay(fall)});")
            elif kind == "min_pulse_width":
                width = middle(read.table(timing.one("rise_constraint"), templates))
                lines.append(f"    $width(posedge {related}, {delay(width)});")
            elif kind not in ("setup_falling", "hold_falling"):
                raise CharError(f"{where}: no Verilog form for {kind}")
        # One $setuphold a related pin, from its setup and its hold, in the order the pins come
        checks = {}
        for timing in pin.each("timing"):
            kind, related = timing.attributes.get("timing_type"), timing.attributes.get("related_pin")
            if kind in ("setup_falling", "hold_falling"):
                if kind in checks.setdefault(related, {}):
                    raise CharError(f"{name} pin {pin.arguments[0]}: two {kind} groups from {related}")
                checks[related][kind] = timing
        for related, pair in checks.items():
            if len(pair) != 2:
                raise CharError(f"{name} pin {pin.arguments[0]}: setup and hold come in pairs, "
                                f"but {related} has only {', '.join(pair)}")
            figures = []
            for kind in ("setup_falling", "hold_falling"):
                tables = [read.table(pair[kind].one(d), templates) for d in ("rise_constraint", "fall_constraint")]
                figures.append(max(middle(t) for t in tables))
            lines.append(f"    $setuphold(negedge {related}, {pin.arguments[0]}, {delay(figures[0])}, {delay(figures[1])});")
    return ["  specify"] + lines + ["  endspecify"] if lines else []


def model(cell, source: str, library: read.Group | None = None) -> str:
    signals = [p for p in cell.ports if p not in ("VDD", "VSS")]
    missing = [o for o in cell.outputs if o not in cell.function]
    if missing:
        raise NetlistError(f"{source}: no function for {', '.join(missing)}")

    lines = [
        f"// Generated by rulix.verilog from {source}; do not edit.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(signals)});",
    ]
    for port in signals:
        direction = "output" if port in cell.outputs else "input"
        lines.append(f"  {direction} {port};")
    lines.append("")

    names = cell.inputs
    if cell.register:
        state, master, slave = cell.register["state"], cell.register["master"], cell.register["slave"]
        names = cell.inputs + (state,)
        # The master is a latch, so that it still holds the state from before the edge
        # when its clock falls and the slave's rises in the same step.
        lines += [
            f"  reg {MASTER};",
            f"  reg {state};",
            "  always @(*)",
            f"    if ({master}) {MASTER} = {expression(cell.register['next'], names, f'{source}: next')};",
            f"  always @(posedge {slave})",
            f"    {state} <= {MASTER};",
            "",
        ]
    elif cell.latch:
        state, enable, data = cell.latch["state"], cell.latch["enable"], cell.latch["data"]
        names = cell.inputs + (state,)
        lines += [
            f"  reg {state};",
            "  always @(*)",
            f"    if ({enable}) {state} = {data};",
            "",
        ]
    for output in cell.outputs:
        body = expression(cell.function[output], names, f"{source}: {output}")
        lines.append(f"  assign {output} = {body};")
    if library is not None:
        lines += [""] + specify(library, cell.name)
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="rulix.verilog")
    parser.add_argument("cells", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/verilog"))
    parser.add_argument("--liberty", type=Path, help="typical Liberty whose delays go into specify blocks")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        library = read.library(args.liberty) if args.liberty else None
    except CharError as error:
        print(f"rulix.verilog: {error}", file=sys.stderr)
        return 1
    for path in args.cells:
        try:
            cell = load(path)
            text = model(cell, path.as_posix(), library)
        except (NetlistError, CharError) as error:
            print(f"rulix.verilog: {error}", file=sys.stderr)
            return 1
        (args.out / f"{cell.name}.v").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
