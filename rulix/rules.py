import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from importlib import metadata
from pathlib import Path
from typing import Callable

KIT = "ihp-sg13g2"
GENERATOR = "rulix.rules"
C4M_PACKAGE = "c4m-pdk-ihpsg13g2"
DECIMALS = 6

# The kit's JSON table keeps one set of values for Metal2 to Metal5 under the
# prefix Mn, and for Via2 to Via4 under Vn, and its deck reports them per
# layer as M2.a, M3.a, V2.a and so on.
KIT_PREFIXES = {"M2": "Mn", "M3": "Mn", "V2": "Vn"}


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    what: str
    readers: tuple[Callable, ...]
    smaller_is_stricter: bool = False
    note: str = ""


def rule(name, layer, what, *readers, smaller_is_stricter=False, note=""):
    return Rule(name, layer, what, readers, smaller_is_stricter, note)


# C4M PROPERTIES

def spacing(primitives, first, second):
    from pdkmaster.technology.primitive import Spacing

    for primitive in primitives.__iter_type__(Spacing):
        pair = ({p.name for p in primitive.primitives1}, {p.name for p in primitive.primitives2})
        if pair in (({first}, {second}), ({second}, {first})):
            return primitive.min_space
    raise KeyError(f"Spacing({first}, {second})")


def bottom_enclosure(primitives, via, bottom):
    primitive = primitives[via]
    index = [layer.name for layer in primitive.bottom].index(bottom)
    return primitive.min_bottom_enclosure[index]


def by_name(mapping, name):
    for primitive, value in mapping.items():
        if primitive.name == name:
            return value
    raise KeyError(name)


def wide_space(primitives, metal, row):
    (width, run), space = sorted(primitives[metal].space_table)[row]
    return {"space": space, "width": width, "run": run}


def metal_rules(prefix, metal, via):
    wide = []
    for row, letter in enumerate(("e", "f")):
        wide += [
            rule(f"{prefix}.{letter}", metal, "minimum space next to a wide line over a long parallel run",
                 lambda p, row=row: wide_space(p, metal, row)["space"]),
            rule(f"{prefix}.{letter}.w", metal, f"line width above which {prefix}.{letter} applies",
                 lambda p, row=row: wide_space(p, metal, row)["width"], smaller_is_stricter=True),
            rule(f"{prefix}.{letter}.cr", metal, f"parallel run above which {prefix}.{letter} applies",
                 lambda p, row=row: wide_space(p, metal, row)["run"], smaller_is_stricter=True),
        ]
    return [
        rule(f"{prefix}.a", metal, "minimum width", lambda p: p[metal].min_width),
        rule(f"{prefix}.b", metal, "minimum space or notch", lambda p: p[metal].min_space),
        rule(f"{prefix}.c", metal, f"minimum enclosure of {via}",
             lambda p: p[via].min_top_enclosure[0].first),
        rule(f"{prefix}.c1", metal, f"minimum endcap enclosure of {via}",
             lambda p: p[via].min_top_enclosure[0].second),
        rule(f"{prefix}.d", metal, "minimum area (um²)", lambda p: p[metal].min_area),
        *wide,
    ]


RULES = (
    # ACTIV
    rule("Act.a", "Activ", "minimum width", lambda p: p["Activ"].min_width),
    rule("Act.b", "Activ", "minimum space or notch", lambda p: p["Activ"].min_space),
    rule("Act.c", "Activ", "minimum source or drain extension past a gate",
         lambda p: p["lvmosgate"].min_sd_width, lambda p: p["hvmosgate"].min_sd_width),
    rule("Act.d", "Activ", "minimum area (um²)", lambda p: p["Activ"].min_area),

    # GATPOLY
    rule("Gat.a", "GatPoly", "minimum width", lambda p: p["GatPoly"].min_width),
    rule("Gat.a3", "GatPoly", "minimum 3.3 V NFET gate length", lambda p: p["hvmosgate"].min_l),
    rule("Gat.a4", "GatPoly", "minimum 3.3 V PFET gate length", lambda p: p["hvmosgate"].min_l,
         note="c4m gives one 3.3 V gate length for both Gat.a3 and Gat.a4."),
    rule("Gat.b", "GatPoly", "minimum space or notch", lambda p: p["GatPoly"].min_space),
    rule("Gat.b1", "GatPoly", "minimum space between unrelated 3.3 V gates",
         lambda p: p["hvmosgate"].min_gate_space),
    rule("Gat.c", "GatPoly", "minimum extension past Activ (end cap)",
         lambda p: p["lvmosgate"].min_polyactive_extension,
         lambda p: p["hvmosgate"].min_polyactive_extension),
    rule("Gat.d", "GatPoly", "minimum space to Activ", lambda p: spacing(p, "Activ", "GatPoly")),
    rule("Gat.e", "GatPoly", "minimum area (um²)", lambda p: p["GatPoly"].min_area),

    # CONT
    rule("Cnt.a", "Cont", "contact size", lambda p: p["Cont"].width),
    rule("Cnt.b", "Cont", "minimum space", lambda p: p["Cont"].min_space),
    rule("Cnt.c", "Cont", "minimum Activ enclosure", lambda p: bottom_enclosure(p, "Cont", "Activ").first),
    rule("Cnt.d", "Cont", "minimum GatPoly enclosure", lambda p: bottom_enclosure(p, "Cont", "GatPoly").first),
    rule("Cnt.e", "Cont", "minimum space from a contact on GatPoly to Activ",
         lambda p: spacing(p, "Cont", "Activ")),
    rule("Cnt.f", "Cont", "minimum space from a contact on Activ to GatPoly",
         lambda p: spacing(p, "Cont", "GatPoly"),
         lambda p: p["lvmosgate"].min_contactgate_space,
         lambda p: p["hvmosgate"].min_contactgate_space),

    # METAL1 AND VIA1
    *metal_rules("M1", "Metal1", "Cont"),
    rule("V1.a", "Via1", "via size", lambda p: p["Via1"].width),
    rule("V1.b", "Via1", "minimum space", lambda p: p["Via1"].min_space),
    rule("V1.c", "Via1", "minimum Metal1 enclosure", lambda p: p["Via1"].min_bottom_enclosure[0].first),
    rule("V1.c1", "Via1", "minimum Metal1 endcap enclosure", lambda p: p["Via1"].min_bottom_enclosure[0].second),

    # METAL2 AND VIA2
    *metal_rules("M2", "Metal2", "Via1"),
    rule("V2.a", "Via2", "via size", lambda p: p["Via2"].width),
    rule("V2.b", "Via2", "minimum space", lambda p: p["Via2"].min_space),
    rule("V2.c", "Via2", "minimum Metal2 enclosure", lambda p: p["Via2"].min_bottom_enclosure[0].first),
    rule("V2.c1", "Via2", "minimum Metal2 endcap enclosure", lambda p: p["Via2"].min_bottom_enclosure[0].second),

    # METAL3
    *metal_rules("M3", "Metal3", "Via2"),

    # NWELL
    rule("NW.a", "NWell", "minimum width", lambda p: p["NWell"].min_width),
    rule("NW.b", "NWell", "minimum space or notch", lambda p: p["NWell"].min_space),
    rule("NW.c", "NWell", "minimum enclosure of P+ Activ", lambda p: p["Activ"].min_well_enclosure[0].first),
    rule("NW.c1", "NWell", "minimum enclosure of thick-oxide P+ Activ",
         lambda p: by_name(p["Activ"].min_well_enclosure4oxide, "ThickGateOx")[0].first),
    rule("NW.d", "NWell", "minimum space to N+ Activ", lambda p: p["Activ"].min_substrate_enclosure.first),
    rule("NW.d1", "NWell", "minimum space to thick-oxide N+ Activ",
         lambda p: by_name(p["Activ"].min_substrate_enclosure4oxide, "ThickGateOx").first),
    # c4m's comment names this property pSD.d1, but it is NWell's enclosure of
    # Activ of the well's own type (an N+ tie), which the kit checks as NW.e.
    rule("NW.e", "NWell", "minimum enclosure of an N+ Activ tie",
         lambda p: p["Activ"].min_well_enclosure_same_type[0].first,
         note="c4m's comment names its NWell enclosure of an N+ tie pSD.d1. The kit checks it as NW.e."),
    # c4m's comment names the second property pSD.sc1, a name the kit lacks. It
    # is the substrate's enclosure of P+ Activ, that is NWell's space to it.
    rule("NW.f", "NWell", "minimum space to a P+ Activ substrate tie",
         lambda p: spacing(p, "NWell", "Activ"),
         lambda p: p["Activ"].min_substrate_enclosure_same_type.first,
         note="c4m's comment names its substrate enclosure of P+ Activ pSD.sc1. The kit checks it as NW.f."),

    # PSD
    rule("pSD.a", "pSD", "minimum width", lambda p: p["pSD"].min_width),
    rule("pSD.b", "pSD", "minimum space or notch", lambda p: p["pSD"].min_space),
    rule("pSD.c", "pSD", "minimum enclosure of P+ Activ in NWell", lambda p: p["Activ"].min_implant_enclosure[0].first),
    rule("pSD.c1", "pSD", "minimum enclosure of P+ Activ in the substrate",
         lambda p: p["Activ"].min_implant_enclosure_same_type[0].first),
    rule("pSD.d", "pSD", "minimum space to N+ Activ", lambda p: spacing(p, "Activ", "pSD")),
    rule("pSD.i", "pSD", "minimum enclosure of a PFET gate",
         lambda p: p["sg13g2_lv_pmos"].min_gateimplant_enclosure[0].first),
    rule("pSD.i1", "pSD", "minimum enclosure of a 3.3 V PFET gate",
         lambda p: p["sg13g2_hv_pmos"].min_gateimplant_enclosure[0].first),
    rule("pSD.j", "pSD", "minimum space to an NFET gate",
         lambda p: spacing(p, "gate:mosfet:sg13g2_lv_nmos", "pSD")),
    rule("pSD.j1", "pSD", "minimum space to a 3.3 V NFET gate",
         lambda p: spacing(p, "gate:mosfet:sg13g2_hv_nmos", "pSD")),
    rule("pSD.k", "pSD", "minimum area (um²)", lambda p: p["pSD"].min_area),
)

RULE_NAMES = {entry.name: entry for entry in RULES}


def strictest(entry: Rule, values):
    return min(values) if entry.smaller_is_stricter else max(values)


def c4m_values(primitives) -> dict[str, float]:
    values = {}
    for entry in RULES:
        found = []
        for read in entry.readers:
            try:
                value = read(primitives)
            except (AttributeError, KeyError, IndexError, TypeError, ValueError):
                continue
            if value is not None:
                found.append(float(value))
        if found:
            values[entry.name] = strictest(entry, found)
    return values


def c4m_technology():
    try:
        from c4m.pdk.ihpsg13g2 import tech
        version = metadata.version(C4M_PACKAGE)
    except (ImportError, metadata.PackageNotFoundError) as error:
        raise RuleError(f"{C4M_PACKAGE} cannot be imported: {error}") from error
    return tech, version


# KIT VALUES

def kit_paths() -> dict[str, Path]:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    decks = Path(root) / KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    return {"json": decks / "sg13g2_tech_default.json", "deck": decks / "sg13g2_maximal.drc"}


def kit_key(name: str) -> str:
    prefix, rest = name.split(".", 1)
    return f"{KIT_PREFIXES.get(prefix, prefix)}.{rest}".replace(".", "_")


def read_text(path: Path) -> str:
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: {getattr(error, 'strerror', None) or error}") from error


def read_kit_table(path: Path) -> dict:
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from error
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise RuleError(f"{path}: no 'drc_rules' table")
    return data["drc_rules"]


def read_extra_deck(path: Path) -> dict[str, float]:
    # The extra rule deck checks fixed values and gives each one only at the end
    # of its report text, as in output("M2.c1", "Min. ... = 0.05").
    values = {}
    pattern = r'\boutput\(\s*"([^"]+)"\s*,\s*"[^"]*?=\s*([0-9]*\.?[0-9]+)\s*"\s*\)'
    for name, text in re.findall(pattern, read_text(path)):
        value = float(text)
        if values.get(name, value) != value:
            raise RuleError(f"{path}: {name} has two values")
        values[name] = value
    return values


def kit_number(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{name}: the kit's value {value!r} is not a number")
    return float(value)


def kit_values(table: dict, deck: Path) -> tuple[dict[str, float], list[str]]:
    values, from_deck, extra = {}, [], None
    for entry in RULES:
        key = kit_key(entry.name)
        if key in table:
            values[entry.name] = kit_number(entry.name, table[key])
            continue

        # The JSON table lacks the endcap enclosures of vias by the metal above
        # (M2.c1, M3.c1). The kit checks them in its extra rule deck, so we look
        # there before we stop.
        if extra is None:
            extra = read_extra_deck(deck)
        if entry.name in extra:
            values[entry.name] = extra[entry.name]
            from_deck.append(entry.name)
    return values, from_deck


# MERGE

def merge(c4m_values: dict, kit_values: dict) -> dict:
    values, rules = {}, []
    for entry in RULES:
        if entry.name not in c4m_values:
            raise RuleError(f"{entry.name}: missing from {C4M_PACKAGE}")
        if entry.name not in kit_values:
            raise RuleError(f"{entry.name}: missing from the kit's DRC rules")

        c4m = round(float(c4m_values[entry.name]), DECIMALS)
        kit = round(float(kit_values[entry.name]), DECIMALS)
        if c4m == kit:
            side = "both"
        elif strictest(entry, (c4m, kit)) == kit:
            side = "kit"
        else:
            side = "c4m"
        value = kit if side == "kit" else c4m

        values[entry.name] = value
        rules.append({"name": entry.name, "layer": entry.layer, "what": entry.what,
                      "c4m": c4m, "kit": kit, "value": value, "from": side})
    return {"generator": GENERATOR, "values": values, "rules": rules}


# DOCUMENT

def number(value: float) -> str:
    return f"{value:.{DECIMALS}f}".rstrip("0").rstrip(".")


def document(table: dict, from_deck: list[str], c4m_version: str) -> str:
    rules = table["rules"]
    lines = [
        f"Generated by {GENERATOR} from {C4M_PACKAGE} {c4m_version} and the {KIT} DRC rule values. Do not edit.",
        "",
        "# Rule table",
        "",
        "Layout reads one rule table. We build it from the PDKMaster technology in "
        f"{C4M_PACKAGE} and from the rule values of the kit's KLayout DRC deck, matched by the "
        "kit's rule name. For each rule we keep the stricter value. That is the larger one for a "
        "minimum and the smaller one for the width or run above which a wide-metal space applies.",
        "",
        "Lengths are in um and areas in um².",
        "",
        "## Rules",
        "",
        "| Rule | Layer | Meaning | c4m | Kit | Used | From |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in rules:
        lines.append(
            f"| {entry['name']} | {entry['layer']} | {entry['what']} | {number(entry['c4m'])} "
            f"| {number(entry['kit'])} | {number(entry['value'])} | {entry['from']} |"
        )

    for side, heading in (("kit", "Kit stricter"), ("c4m", "c4m stricter")):
        chosen = [entry for entry in rules if entry["from"] == side]
        lines += ["", f"## {heading}", ""]
        if not chosen:
            lines.append(f"No rule is stricter in {'the kit' if side == 'kit' else 'c4m'}.")
            continue
        lines.append(f"Layout uses {'the kit' if side == 'kit' else 'c4m'}'s value for these rules.")
        lines.append("")
        for entry in chosen:
            lines.append(
                f"- {entry['name']} ({entry['layer']} {entry['what']}) is {number(entry['c4m'])} in c4m "
                f"and {number(entry['kit'])} in the kit."
            )

    notes = [RULE_NAMES[entry["name"]].note for entry in rules if RULE_NAMES[entry["name"]].note]
    notes += [
        f"The kit's JSON table has no value for {name}. We take it from the kit's extra rule deck, "
        "which checks it with a fixed value."
        for name in from_deck
    ]
    if notes:
        lines += ["", "## Notes", ""]
        lines += [f"- {note}" for note in notes]
    return "\n".join(lines) + "\n"


# COMMAND LINE

def build(kit_json: Path, kit_deck: Path) -> tuple[dict, list[str], str]:
    table = read_kit_table(kit_json)
    kit, from_deck = kit_values(table, kit_deck)
    tech, version = c4m_technology()
    return merge(c4m_values(tech.primitives), kit), from_deck, version


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--doc", type=Path, required=True)
    parser.add_argument("--kit-json", type=Path)
    parser.add_argument("--kit-deck", type=Path)
    args = parser.parse_args(argv)

    try:
        paths = {"json": args.kit_json, "deck": args.kit_deck}
        if None in paths.values():
            paths = {key: path or kit_paths()[key] for key, path in paths.items()}
        table, from_deck, c4m_version = build(paths["json"], paths["deck"])
    except RuleError as error:
        print(f"{GENERATOR}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(table, indent=2) + "\n")
    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(document(table, from_deck, c4m_version))
    return 0


if __name__ == "__main__":
    sys.exit(main())
