import argparse
import json
import re
import sys
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

from rulix.tech import DBU, LayoutError, Rules, manufacturing_grid, read_json, snap_down, snap_up, to_dbu

GENERATOR = "rulix.landing"

# Landings a signal pin must keep, as the project asks of every cell
LEAST_LANDINGS = 2
# OpenROAD's pin access takes a via only where a Metal2 wire of three widths,
# with its end extension of half a width, can leave the via's centre in some
# direction without a violation. Metal2 runs vertically in the block, so a
# landing must keep that wire clear above or below it.
ESCAPE_WIDTHS = 3

USES = ("SIGNAL", "POWER", "GROUND")
OBSTRUCTION_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
# A composite's pin also holds the Metal2 and Metal3 of its joins, where the
# block router may connect directly; landings are counted on Metal1
PIN_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)")


# LEF
@dataclass
class Pin:
    name: str
    line: int
    use: str = ""
    rects: list = field(default_factory=list)
    upper: list = field(default_factory=list)
    cuts: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    path: Path
    line: int
    width: int = 0
    height: int = 0
    pins: list = field(default_factory=list)
    obstructions: dict = field(default_factory=lambda: {layer: [] for layer in OBSTRUCTION_LAYERS})


def read_lef(path) -> list[Macro]:
    """Macros of a LEF file as rulix.lef writes it, in dbu; any other statement is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"{path}: cannot read the LEF: {error}") from error

    macros = []
    macro = pin = None
    layer = None
    context = "library"
    number = 0
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue

        def fail(what: str):
            raise LayoutError(f"{path}:{number}: {what}: {raw.strip()}")

        def length(word: str) -> int:
            if not NUMBER.fullmatch(word):
                fail(f"{word} is not a number")
            if abs(to_dbu(word) * DBU - float(word)) > DBU / 100:
                fail(f"{word} is not on the database unit")
            return to_dbu(word)

        def statement(keyword: str, count: int) -> list[str]:
            if words[0] != keyword or len(words) != count + 2 or words[-1] != ";":
                fail(f"{keyword} takes {count} value{'s' if count != 1 else ''} and a closing ;")
            return words[1:-1]

        def rectangle() -> tuple:
            values = statement("RECT", 4)
            left, bottom, right, top = (length(word) for word in values)
            if layer is None:
                fail("RECT before any LAYER")
            if left >= right or bottom >= top:
                fail("RECT is empty")
            return left, bottom, right, top

        keyword = words[0]
        if context == "library":
            if keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
                statement(keyword, 1)
            elif keyword == "MACRO" and len(words) == 2:
                macro = Macro(words[1], path, number)
                context = "macro"
            elif words == ["END", "LIBRARY"]:
                context = "done"
            else:
                fail("statement not understood outside a MACRO")

        elif context == "macro":
            if keyword == "CLASS" and len(words) in (3, 4) and words[-1] == ";":
                pass
            elif keyword == "ORIGIN":
                if any(length(word) != 0 for word in statement("ORIGIN", 2)):
                    fail("only ORIGIN 0 0 is read")
            elif keyword == "FOREIGN" and len(words) in (3, 5) and words[-1] == ";":
                if any(length(word) != 0 for word in words[2:-1]):
                    fail("only a FOREIGN at 0 0 is read")
            elif keyword == "SIZE":
                width, by, height = statement("SIZE", 3)
                if by != "BY":
                    fail("SIZE is not WIDTH BY HEIGHT")
                macro.width, macro.height = length(width), length(height)
                if macro.width <= 0 or macro.height <= 0:
                    fail("SIZE is not positive")
            elif keyword == "SYMMETRY" and len(words) >= 3 and words[-1] == ";" \
                    and set(words[1:-1]) <= {"X", "Y", "R90"}:
                pass
            elif keyword == "SITE":
                statement("SITE", 1)
            elif keyword == "PIN" and len(words) == 2:
                if any(other.name == words[1] for other in macro.pins):
                    fail(f"pin {words[1]} is given twice")
                pin = Pin(words[1], number)
                context = "pin"
            elif words == ["OBS"]:
                layer = None
                context = "obs"
            elif words == ["END", macro.name]:
                if not macro.width:
                    raise LayoutError(f"{path}:{macro.line}: MACRO {macro.name} has no SIZE")
                macros.append(macro)
                context = "library"
            else:
                fail(f"statement not understood in MACRO {macro.name}")

        elif context == "pin":
            if keyword == "DIRECTION" and len(words) in (3, 4) and words[-1] == ";":
                pass
            elif keyword == "USE":
                (pin.use,) = statement("USE", 1)
                if pin.use not in USES:
                    fail(f"USE is not one of {', '.join(USES)}")
            elif keyword == "SHAPE":
                statement("SHAPE", 1)
            elif words == ["PORT"]:
                layer = None
                context = "port"
            elif words == ["END", pin.name]:
                if not pin.use:
                    raise LayoutError(f"{path}:{pin.line}: pin {pin.name} has no USE")
                if pin.use == "SIGNAL" and not pin.rects:
                    raise LayoutError(f"{path}:{pin.line}: signal pin {pin.name} has no Metal1 RECT")
                macro.pins.append(pin)
                context = "macro"
            else:
                fail(f"statement not understood in PIN {pin.name}")

        elif context == "port":
            if keyword == "LAYER":
                (layer,) = statement("LAYER", 1)
                if layer not in PIN_LAYERS:
                    fail(f"pin shapes are read on {', '.join(PIN_LAYERS)} only")
            elif keyword == "RECT":
                box = rectangle()
                if layer == "Metal1":
                    pin.rects.append(box)
                elif layer == "Via1":
                    pin.cuts.append(box)
                elif layer != "Via2":
                    pin.upper.append(box)
            elif words == ["END"]:
                context = "pin"
            else:
                fail(f"statement not understood in a PORT of PIN {pin.name}")

        elif context == "obs":
            # rulix.lef gives each obstruction layer a design rule width. A landing's pads and ways out run
            # shorter than a wide-metal space's parallel run, so the width changes no landing.
            if keyword == "LAYER" and len(words) > 2 and words[2] == "DESIGNRULEWIDTH":
                layer, _, width = statement("LAYER", 3)
                if length(width) <= 0:
                    fail("DESIGNRULEWIDTH is not positive")
                if layer not in OBSTRUCTION_LAYERS:
                    fail(f"OBS is read on {', '.join(OBSTRUCTION_LAYERS)} only")
            elif keyword == "LAYER":
                (layer,) = statement("LAYER", 1)
                if layer not in OBSTRUCTION_LAYERS:
                    fail(f"OBS is read on {', '.join(OBSTRUCTION_LAYERS)} only")
            elif keyword == "RECT":
                macro.obstructions[layer].append(rectangle())
            elif words == ["END"]:
                context = "macro"
            else:
                fail(f"statement not understood in the OBS of MACRO {macro.name}")

        else:
            fail("statement after END LIBRARY")

    if context != "done":
        raise LayoutError(f"{path}:{number}: the file ends before END LIBRARY" if number
                          else f"{path}: the file is empty")
    if not macros:
        raise LayoutError(f"{path}: no MACRO")
    return macros


# RULES
@dataclass(frozen=True)
class ViaRules:
    cut: int
    cut_space: int
    metal1_side: int
    metal1_end: int
    metal2_space: int
    metal2_side: int
    metal2_end: int
    metal2_width: int

    @staticmethod
    def read(rules: Rules) -> "ViaRules":
        via = ViaRules(rules["V1.a"], rules["V1.b"], rules["V1.c"], rules["V1.c1"],
                       rules["M2.b"], rules["M2.c"], rules["M2.c1"], rules["M2.a"])
        if via.cut <= 0:
            raise LayoutError(f"{rules.source}: rule V1.a is not positive")
        return via


# GEOMETRY
class Union:
    """Union of rectangles as horizontal slabs, each a sorted list of merged x spans."""

    def __init__(self, rects: list):
        self.ys = sorted({y for rect in rects for y in (rect[1], rect[3])})
        self.slabs = []
        for bottom, top in zip(self.ys, self.ys[1:]):
            merged = []
            for left, right in sorted((r[0], r[2]) for r in rects if r[1] <= bottom and top <= r[3]):
                if merged and left <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], right)
                else:
                    merged.append([left, right])
            self.slabs.append(merged)

    def spans(self, left: int, right: int) -> list[tuple[int, int]]:
        """Maximal y spans over which the union holds the whole of [left, right]."""
        found = []
        for index, slab in enumerate(self.slabs):
            if not any(start <= left and right <= end for start, end in slab):
                continue
            if found and found[-1][1] == self.ys[index]:
                found[-1] = (found[-1][0], self.ys[index + 1])
            else:
                found.append((self.ys[index], self.ys[index + 1]))
        return found


def distance_squared(a: tuple, b: tuple) -> int:
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return dx * dx + dy * dy


def grown(box: tuple, dx: int, dy: int) -> tuple:
    return box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy


def escapes(x: int, y: int, via: ViaRules) -> tuple[tuple, tuple]:
    """The Metal2 wires that may leave a landing at (x, y), below it and above it."""
    half = via.metal2_width // 2
    length = ESCAPE_WIDTHS * via.metal2_width + half
    return (x - half, y - length, x + half, y), (x - half, y, x + half, y + length)


@dataclass
class PinLandings:
    cell: str
    pin: str
    landings: list
    kept: list

    @property
    def count(self) -> int:
        return len(self.kept)

    @property
    def freedom(self) -> int | None:
        if not self.landings:
            return None
        return self.landings[-1][0] - self.landings[0][0]

    @property
    def short(self) -> bool:
        return self.count < LEAST_LANDINGS


def pin_landings(macro: Macro, pin: Pin, via: ViaRules, grid: int) -> PinLandings:
    """Every Via1 landing of a pin in (x, y) order, and those kept greedily at V1.b apart."""
    low = via.cut // 2
    high = via.cut - low
    metal1 = ((via.metal1_side, via.metal1_end), (via.metal1_end, via.metal1_side))
    metal2 = ((via.metal2_side, via.metal2_end), (via.metal2_end, via.metal2_side))
    margin = snap_up(via.metal2_space / 2, grid)
    space = via.metal2_space ** 2
    cut_space = via.cut_space ** 2

    # Columns whose Metal1 cover fits the pin's box
    cover = Union(pin.rects)
    left = min(r[0] for r in pin.rects)
    bottom = min(r[1] for r in pin.rects)
    right = max(r[2] for r in pin.rects)
    top = max(r[3] for r in pin.rects)
    least = min(via.metal1_side, via.metal1_end)
    xs = range(snap_up(left + low + least, grid), snap_down(right - high - least, grid) + 1, grid)

    # Obstructions near enough to matter
    pad = max(via.metal2_side, via.metal2_end) + low
    reach = grown((left, bottom, right, top), pad, max(pad, ESCAPE_WIDTHS * via.metal2_width + via.metal2_width))
    metal2_near = [r for r in macro.obstructions["Metal2"] if distance_squared(r, reach) < space]
    via1_near = [r for r in macro.obstructions["Via1"] + pin.cuts
                 if distance_squared(r, (left, bottom, right, top)) < cut_space]

    def clear(box: tuple) -> bool:
        return all(distance_squared(box, r) >= space for r in metal2_near)

    def pad_clear(pad: tuple) -> bool:
        if pad[0] < margin or pad[2] > macro.width - margin:
            return False
        return clear(pad)

    landings = []
    for x in xs:
        ys = set()
        for dx, dy in metal1:
            for start, end in cover.spans(x - low - dx, x + high + dx):
                ys.update(range(snap_up(start + low + dy, grid), snap_down(end - high - dy, grid) + 1, grid))
        for y in sorted(ys):
            cut = (x - low, y - low, x + high, y + high)
            if not any(pad_clear(grown(cut, dx, dy)) for dx, dy in metal2):
                continue
            if not any(clear(wire) for wire in escapes(x, y, via)):
                continue
            # A cut of the pin's own, where a composite's join reaches the bar,
            # is itself a landing, and every other cut must keep its space
            if any(distance_squared(cut, r) < cut_space for r in via1_near if r != cut or cut not in pin.cuts):
                continue
            landings.append((x, y))

    # Greedy picks from each corner, of which the largest is kept. Each is a
    # lower bound: from the lower left alone, a landing on a side tab can
    # block both ends of the bar it hangs from.
    def greedy(order: list) -> list:
        picked = []
        for x, y in order:
            cut = (x - low, y - low, x + high, y + high)
            if all(distance_squared(cut, (px - low, py - low, px + high, py + high)) >= cut_space
                   for px, py in picked):
                picked.append((x, y))
        return picked

    orders = (
        landings,
        sorted(landings, key=lambda point: (point[1], point[0])),
        landings[::-1],
        sorted(landings, key=lambda point: (-point[1], -point[0])),
    )
    kept = sorted(max((greedy(order) for order in orders), key=len))
    return PinLandings(macro.name, pin.name, landings, kept)


def check(paths: list, rules: Rules, grid: int) -> list[PinLandings]:
    """Landings of every signal pin of every macro in the LEF files, in file and pin order."""
    via = ViaRules.read(rules)
    if grid <= 0:
        raise LayoutError(f"the manufacturing grid is not positive ({grid})")
    results = []
    seen = {}
    for path in paths:
        for macro in read_lef(path):
            if macro.name in seen:
                raise LayoutError(f"{path}:{macro.line}: MACRO {macro.name} is also in {seen[macro.name]}")
            seen[macro.name] = path
            for pin in macro.pins:
                if pin.use == "SIGNAL":
                    results.append(pin_landings(macro, pin, via, grid))
    return results


# COMMAND
def um(value: int) -> str:
    return f"{value * DBU:.3f}"


def point(centre: tuple) -> str:
    return f"({um(centre[0])}, {um(centre[1])})"


def record(results: list[PinLandings], rules_path: Path, grid: int) -> dict:
    cells = {}
    for result in results:
        cells.setdefault(result.cell, {})[result.pin] = {
            "landings": result.count,
            "freedom_um": None if result.freedom is None else round(result.freedom * DBU, 3),
            "kept_um": [[round(x * DBU, 3), round(y * DBU, 3)] for x, y in result.kept],
        }
    return {
        "generator": GENERATOR,
        "rules": str(rules_path),
        "grid_um": round(grid * DBU, 3),
        "least_landings": LEAST_LANDINGS,
        "short": [f"{result.cell} {result.pin}" for result in results if result.short],
        "cells": cells,
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog=GENERATOR, description="Counts the Via1 landings of every signal pin of our LEF macros.")
    parser.add_argument("--rules", type=Path, default=Path("build/rules.json"))
    parser.add_argument("--tech-lef", type=Path,
                        help="LEF whose MANUFACTURINGGRID is used (default: the kit's tech LEF under $PDK_ROOT)")
    parser.add_argument("--json", type=Path, help="record of every cell and pin to write")
    parser.add_argument("lefs", nargs="+", type=Path)
    args = parser.parse_args(argv)

    # A run that stops leaves no old record behind
    if args.json:
        args.json.unlink(missing_ok=True)

    try:
        rules = Rules(read_json(args.rules, "rule table"), str(args.rules))
        grid = manufacturing_grid(args.tech_lef)
        results = check(args.lefs, rules, grid)
    except LayoutError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 2

    for result in results:
        freedom = "-" if result.freedom is None else um(result.freedom)
        first = " ".join(point(centre) for centre in result.kept[:2]) or "none"
        print(f"{result.cell} {result.pin}: {result.count} landings, x freedom {freedom} um, first {first}"
              + (", short" if result.short else ""))
    short = [f"{result.cell} {result.pin}" for result in results if result.short]
    print(f"{GENERATOR}: {len(short)} of {len(results)} signal pins have fewer than {LEAST_LANDINGS} landings"
          + (f": {', '.join(short)}" if short else ""))

    if args.json:
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps(record(results, args.rules, grid), indent=2) + "\n")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
