import math
from dataclasses import dataclass, field

from rulix.char.logic import CharError

# The kit's units and thresholds
HEADER = """\
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
"""
WATTS_PER_UNIT = 1e-12


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    timing_type: str
    tables: dict = field(default_factory=dict)  # cell_rise ... fall_power -> rows along the slews


@dataclass
class CellTables:
    name: str
    area: float
    inputs: tuple
    outputs: tuple
    functions: dict  # output -> Liberty function
    slews: tuple
    loads: tuple
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)  # pin -> (both, rise, fall) in pF
    passive: dict = field(default_factory=dict)  # pin -> (rise, fall) in pJ, edges that move no output
    leakage: list = field(default_factory=list)  # (when, watts)
    constraints: list = field(default_factory=list)  # (pin, related, timing_type, {rise/fall: rows})
    pulses: list = field(default_factory=list)  # (pin, rows along the related slews)
    constraint_slews: tuple = ()
    latch: dict | None = None
    register: dict | None = None  # state, next in Liberty's form, master and slave
    clocks: tuple = ()


# AGGREGATION
def middle_of_range(values) -> float:
    """The value within the least factor of every figure: the geometric middle of the extremes."""
    values = list(values)
    if not values:
        raise CharError("no figures to take the middle of")
    low, high = min(values), max(values)
    if low <= 0:
        raise CharError(f"a figure of {low:g} where all must be positive")
    return math.sqrt(low * high)


def arc_tables(edges_by_pin: dict, pin: str, output: str, slews: tuple, loads: tuple, where: str,
               leakage: float = 0.0) -> dict:
    """Slowest delay and slew, and mean energy share, at each point over every edge and
    side state at which the output moves. The energy of an edge, less the mean leakage
    (W) over its window, is shared among the outputs that move on it."""
    slots = {name: {} for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                   "rise_power", "fall_power")}
    for edge in edges_by_pin.get(pin, []):
        if output not in edge["outputs"]:
            continue
        rises, delay, slew = edge["outputs"][output]
        point = (edge["slew"], edge["load"])
        prefix = "rise" if rises else "fall"
        slots[f"cell_{prefix}"].setdefault(point, []).append(delay)
        slots[f"{prefix}_transition"].setdefault(point, []).append(slew)
        energy = edge["energy"] - leakage * edge["window"] * 1e-9 / WATTS_PER_UNIT
        slots[f"{prefix}_power"].setdefault(point, []).append(energy / len(edge["outputs"]))
    tables = {}
    for name, slot in slots.items():
        rows = []
        for slew in slews:
            row = []
            for load in loads:
                found = slot.get((slew, load))
                if not found:
                    raise CharError(f"{where}: no {name} figure at slew {slew:g} ns, load {load:g} pF")
                row.append(sum(found) / len(found) if name.endswith("power") else max(found))
            rows.append(row)
        tables[name] = rows
    return tables


def capacitances(entries: list) -> dict:
    found = {}
    for pin, rise, fall in entries:
        found.setdefault(pin, ([], []))
        found[pin][0].append(rise)
        found[pin][1].append(fall)
    return {pin: (middle_of_range(rises + falls), middle_of_range(rises), middle_of_range(falls))
            for pin, (rises, falls) in found.items()}


def passive_energies(entries: list, leakage: float) -> dict:
    """Mean energy of a pin's rising and falling edges that move no output, less leakage (W)."""
    found = {}
    for pin, rise, fall, rise_window, fall_window in entries:
        found.setdefault(pin, ([], []))
        found[pin][0].append(rise - leakage * rise_window * 1e-9 / WATTS_PER_UNIT)
        found[pin][1].append(fall - leakage * fall_window * 1e-9 / WATTS_PER_UNIT)
    return {pin: (sum(rises) / len(rises), sum(falls) / len(falls)) for pin, (rises, falls) in found.items()}


def leakages(entries: list, names: dict) -> list:
    """Mean leakage of each state, with its condition in the Liberty pins' names."""
    found = {}
    for state, watts in entries:
        found.setdefault(state, []).append(watts)
    rows = []
    for state in sorted(found):
        terms = []
        for pin, level in state:
            name = names.get(pin, pin)
            if name.startswith("!"):
                name, level = name[1:], 1 - level
            terms.append(name if level else f"!{name}")
        rows.append(("&".join(terms), sum(found[state]) / len(found[state])))
    return rows


# WRITER
def number(value: float) -> str:
    if not math.isfinite(value):
        raise CharError(f"{value} cannot be written to Liberty")
    return f"{value:.6g}"


def index(values) -> str:
    return ", ".join(number(v) for v in values)


def rows_text(rows: list, indent: str) -> str:
    lines = [f'{indent}  "{index(row)}"' for row in rows]
    return f"{indent}values ( \\\n" + ", \\\n".join(lines) + f" \\\n{indent});\n"


def table_text(kind: str, template: str, rows: list, index_1, index_2, indent: str) -> str:
    text = f"{indent}{kind} ({template}) {{\n"
    text += f'{indent}  index_1 ("{index(index_1)}");\n'
    if index_2 is not None:
        text += f'{indent}  index_2 ("{index(index_2)}");\n'
    else:
        rows = [list(rows)]
    return text + rows_text(rows, indent + "  ") + f"{indent}}}\n"


def templates(slews: tuple, loads: tuple, constraint_grids: list) -> str:
    size = f"{len(slews)}x{len(loads)}"
    text = f"""\
  lu_table_template (delay_{size}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{index(slews)}");
    index_2 ("{index(loads)}");
  }}
  power_lut_template (energy_{size}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{index(slews)}");
    index_2 ("{index(loads)}");
  }}
"""
    for constraint_slews in constraint_grids:
        steps = f"{len(constraint_slews)}x{len(constraint_slews)}"
        text += f"""\
  lu_table_template (constraint_{steps}) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{index(constraint_slews)}");
    index_2 ("{index(constraint_slews)}");
  }}
  lu_table_template (pulse_{len(constraint_slews)}) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{index(constraint_slews)}");
  }}
"""
    return text


def cell_text(cell: CellTables) -> str:
    size = f"{len(cell.slews)}x{len(cell.loads)}"
    steps = f"{len(cell.constraint_slews)}x{len(cell.constraint_slews)}"
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
    if not cell.leakage:
        raise CharError(f"{cell.name}: no leakage figures")
    average = sum(watts for _, watts in cell.leakage) / len(cell.leakage)
    lines.append(f"    cell_leakage_power : {number(average / WATTS_PER_UNIT)};")
    for when, watts in cell.leakage:
        lines += ["    leakage_power () {", f"      value : {number(watts / WATTS_PER_UNIT)};",
                  f'      when : "{when}";', "    }"]
    text = "\n".join(lines) + "\n"

    for output in cell.outputs:
        text += f"    pin ({output}) {{\n      direction : output;\n"
        text += f'      function : "{cell.functions[output]}";\n'
        text += f"      max_capacitance : {number(max(cell.loads))};\n"
        for arc in (a for a in cell.arcs if a.output == output):
            text += "      timing () {\n"
            text += f'        related_pin : "{arc.pin}";\n'
            text += f"        timing_sense : {arc.sense};\n"
            text += f"        timing_type : {arc.timing_type};\n"
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                text += table_text(kind, f"delay_{size}", arc.tables[kind], cell.slews, cell.loads, "        ")
            text += "      }\n"
        for arc in (a for a in cell.arcs if a.output == output):
            text += f'      internal_power () {{\n        related_pin : "{arc.pin}";\n'
            for kind in ("rise_power", "fall_power"):
                text += table_text(kind, f"energy_{size}", arc.tables[kind], cell.slews, cell.loads, "        ")
            text += "      }\n"
        text += "    }\n"

    for pin in cell.inputs:
        if pin not in cell.capacitance:
            raise CharError(f"{cell.name}: no capacitance for {pin}")
        both, rise, fall = cell.capacitance[pin]
        text += f"    pin ({pin}) {{\n      direction : input;\n"
        if pin in cell.clocks:
            text += "      clock : true;\n"
        text += f"      capacitance : {number(both)};\n"
        text += f"      rise_capacitance : {number(rise)};\n"
        text += f"      fall_capacitance : {number(fall)};\n"
        text += f"      max_transition : {number(max(cell.slews))};\n"
        if pin in cell.passive:
            rise, fall = cell.passive[pin]
            text += ("      internal_power () {\n"
                     f'        rise_power (scalar) {{\n          values ("{number(rise)}");\n        }}\n'
                     f'        fall_power (scalar) {{\n          values ("{number(fall)}");\n        }}\n'
                     "      }\n")
        for constrained, related, timing_type, tables in cell.constraints:
            if constrained != pin:
                continue
            text += f'      timing () {{\n        related_pin : "{related}";\n        timing_type : {timing_type};\n'
            for kind in ("rise_constraint", "fall_constraint"):
                text += table_text(kind, f"constraint_{steps}", tables[kind], cell.constraint_slews,
                                   cell.constraint_slews, "        ")
            text += "      }\n"
        for constrained, rows in cell.pulses:
            if constrained != pin:
                continue
            text += f'      timing () {{\n        related_pin : "{pin}";\n        timing_type : min_pulse_width;\n'
            text += table_text("rise_constraint", f"pulse_{len(cell.constraint_slews)}", rows,
                               cell.constraint_slews, None, "        ")
            text += "      }\n"
        text += "    }\n"

    if cell.latch:
        text += (f'    latch ({cell.latch["state"]}, {cell.latch["state"]}N) {{\n'
                 f'      enable : "{cell.latch["enable"]}";\n      data_in : "{cell.latch["data"]}";\n    }}\n')
    if cell.register:
        # The state is taken as the master clock falls. Its pair, the slave clock, rises at the same
        # moment and carries the delays. With clocked_on_also the sign-off reads no function and
        # simulates no constraint, so the slave clock is left out of the group.
        text += (f'    ff ({cell.register["state"]}, {cell.register["state"]}N) {{\n'
                 f'      next_state : "{cell.register["next"]}";\n'
                 f'      clocked_on : "!{cell.register["master"]}";\n    }}\n')
    return text + "  }\n"


def library_text(name: str, corner, cells: list, generator: str) -> str:
    if not cells:
        raise CharError(f"{name}: no cells")
    first = cells[0]
    text = f"/* Generated by {generator}; do not edit. */\n"
    text += f"library ({name}) {{\n" + HEADER
    text += f"  nom_process : 1;\n  nom_temperature : {number(corner.temp)};\n  nom_voltage : {number(corner.vdd)};\n"
    text += (f"  operating_conditions ({name}) {{\n    process : 1;\n    temperature : {number(corner.temp)};\n"
             f"    voltage : {number(corner.vdd)};\n  }}\n  default_operating_conditions : {name};\n")
    grids = list(dict.fromkeys(cell.constraint_slews for cell in cells))
    for cell in cells:
        if (cell.slews, cell.loads) != (first.slews, first.loads):
            raise CharError(f"{name}: {cell.name} has other index points than {first.name}")
    # A template is named by its size, so two constraint grids of one size would clash
    sizes = [len(grid) for grid in grids]
    if len(set(sizes)) != len(sizes):
        raise CharError(f"{name}: two constraint grids of {max(sizes, key=sizes.count)} points")
    text += templates(first.slews, first.loads, grids)
    for cell in cells:
        text += cell_text(cell)
    return text + "}\n"
