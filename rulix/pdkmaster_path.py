from dataclasses import dataclass

import klayout.db

from rulix.netlist import Cell


class PathStopped(Exception):
    pass


RULE_KEYS = ("Act.a", "Act.b", "Gat.a", "Gat.b", "Cnt.a", "Cnt.b", "M1.a", "M1.b")

NMOS = "sg13g2_lv_nmos"
PMOS = "sg13g2_lv_pmos"


# COLUMN PLANS
# Each column names what its NMOS side and its PMOS side hold, left to right:
# a device of the netlist, a source/drain net, or nothing. Device columns and
# net columns alternate along every diffusion strip, as c4m-flexcell requires.
@dataclass(frozen=True)
class Plan:
    columns: tuple[tuple[str | None, str | None], ...]
    outputs: tuple[str, ...]
    upper_row: tuple[str, ...]
    open_nets: tuple[str, ...]
    reason: str


PLANS = {
    "ru_culg_nand3_1": Plan(
        columns=(
            ("Y_N", "Y_N"), ("ny_n", "py_n"), ("VSS", "VDD"), ("nc", "pq_n"), ("n2", "q_n"),
            ("nb", None), ("n1", None), ("na", None), ("q", None), (None, None),
            ("q_n", None), ("na_n", None), ("VSS", None), ("nb_n", None), ("q_n", "q"),
            ("nc_n", "pq"), ("VSS", "VDD"), ("ny", "py"), ("Y", "Y"),
        ),
        outputs=("Y_N", "Y"),
        upper_row=("q",),
        open_nets=("q_n", "q"),
        reason="the six input pads fill the lower poly row and their Metal1 pins run the "
        "full height, and q takes the upper row from column 1 to its Metal1 column at column 8. "
        "q_n has drains and gates on both sides of these, and so has q at its PMOS drain in column 14.",
    ),
}


# INPUTS
def _lookup(data: dict, path: tuple[str, ...], source: str):
    value = data
    for depth, key in enumerate(path):
        if not isinstance(value, dict) or key not in value:
            raise PathStopped(f"{source} has no '{'.'.join(path[:depth + 1])}'")
        value = value[key]
    return value


def _number(data: dict, path: tuple[str, ...], source: str) -> float:
    value = _lookup(data, path, source)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PathStopped(f"{source} '{'.'.join(path)}' is not a number: {value!r}")
    return float(value)


def _pair(data: dict, path: tuple[str, ...], source: str) -> tuple[float, float]:
    value = _lookup(data, path, source)
    if (
        not isinstance(value, list) or len(value) != 2
        or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)
    ):
        raise PathStopped(f"{source} '{'.'.join(path)}' is not a pair of numbers: {value!r}")
    return float(value[0]), float(value[1])


def _read_inputs(template: dict, rules: dict) -> dict:
    values = {
        "height": _number(template, ("height",), "template"),
        "grid": _number(template, ("site", "width"), "template"),
        "rail": _number(template, ("rail", "width"), "template"),
        "vss_tap": _pair(template, ("tap", "vss", "activ"), "template"),
        "vdd_tap": _pair(template, ("tap", "vdd", "activ"), "template"),
        "nwell": _number(template, ("nwell", "bottom"), "template"),
    }
    table = _lookup(rules, ("values",), "rules")
    for name in RULE_KEYS:
        values[name] = _number(table, (name,), "rules 'values'")
    return values


# NETLIST AGAINST PLAN
def _check_plan(cell: Cell, plan: Plan) -> None:
    devices = {device.name: device for device in cell.devices}
    placed = set()
    for side, kind in ((0, "nmos"), (1, "pmos")):
        strip = [column[side] for column in plan.columns]
        for index, name in enumerate(strip):
            if name not in devices:
                continue
            device = devices[name]
            if device.type != kind:
                raise PathStopped(f"{cell.name}: column {index} plans {name} as {kind}, the netlist has {device.type}")
            left = strip[index - 1] if index > 0 else None
            right = strip[index + 1] if index + 1 < len(strip) else None
            if {left, right} != {device.drain, device.source}:
                raise PathStopped(
                    f"{cell.name}: column {index} places {name} between {left} and {right}, "
                    f"the netlist connects it to {device.drain} and {device.source}"
                )
            placed.add(name)
    missing = sorted(set(devices) - placed)
    if missing:
        raise PathStopped(f"{cell.name}: the column plan has no place for {', '.join(missing)}")


# CANVAS
def _canvas(cell: Cell, values: dict, keepout: tuple[float, float]):
    from c4m.flexcell import factory
    from c4m.pdk.ihpsg13g2 import pdkmaster

    primitives = pdkmaster.tech.primitives
    widths = {"nmos": sorted({d.width for d in cell.devices if d.type == "nmos"}),
              "pmos": sorted({d.width for d in cell.devices if d.type == "pmos"})}
    for kind, found in widths.items():
        if len(found) > 2:
            raise PathStopped(
                f"{cell.name}: c4m-flexcell sizes a {kind} at the canvas minimum or at the row maximum, "
                f"the netlist asks for {', '.join(f'{w:g}' for w in found)} um"
            )

    # The rail widths handed to c4m-flexcell are keep-outs, not drawn rails.
    # It places the VSS and VDD source contacts against them, so they are
    # set to keep device Activ Act.b away from the kit's taps under the rails.
    return factory.StdCellCanvas(
        tech=pdkmaster.tech,
        nmos=primitives[NMOS], nmos_min_w=widths["nmos"][0],
        pmos=primitives[PMOS], pmos_min_w=widths["pmos"][0],
        cell_height=values["height"], cell_horplacement_grid=values["grid"],
        m1_vssrail_width=keepout[0], m1_vddrail_width=keepout[1],
        well_edge_height=values["nwell"], min_m1_space=values["M1.b"],
    ), widths


def _keepout(cell: Cell, values: dict) -> tuple[float, float]:
    from c4m.flexcell import factory
    from c4m.pdk.ihpsg13g2 import pdkmaster

    # Device Activ moves one for one with the keep-out, so one probe canvas
    # gives the offset between them.
    probe = 1.0
    canvas, _ = _canvas(cell, values, (probe, probe))
    library = _library(canvas, "probe")
    factory.StdCellFactory(
        lib=library, cktfab=pdkmaster.cktfab, layoutfab=pdkmaster.layoutfab, canvas=canvas,
    ).inv(drive=1)
    columns = canvas._ac_canvas
    nmos_bottom = values["vss_tap"][1] + values["Act.b"]
    pmos_top = values["vdd_tap"][0] - values["Act.b"]
    vss = probe + nmos_bottom - columns._nact_bottom
    vdd = probe - pmos_top + columns._pact_top
    if vss < values["rail"] / 2 or vdd < values["rail"] / 2:
        raise PathStopped(f"{cell.name}: the device keep-outs ({vss:.3f}, {vdd:.3f} um) fall inside the template rails")
    return round(vss, 3), round(vdd, 3)


def _check_technology(cell: Cell, canvas, values: dict) -> None:
    # c4m-flexcell reads these from the technology object and has no parameter
    # for them, so a stricter table value stops the path instead.
    contact = canvas._contact
    used = {
        "Act.a": canvas._min_active_width,
        "Act.b": canvas._min_active_space,
        "Gat.a": canvas.l,
        "Gat.b": canvas._poly.min_space,
        "Cnt.a": contact.width,
        "Cnt.b": contact.min_space,
        "M1.a": canvas._metal1.min_width,
        "M1.b": canvas.min_m1_space,
    }
    for name, value in used.items():
        if value < values[name] - 1e-6:
            raise PathStopped(
                f"{cell.name}: c4m-flexcell takes {name} from the technology ({value:g} um), "
                f"the rule table asks {values[name]:g} um"
            )


def _library(canvas, name: str):
    from pdkmaster.design import library
    from c4m.pdk.ihpsg13g2 import pdkmaster

    return library.RoutingGaugeLibrary(name=name, tech=pdkmaster.tech, routinggauge=canvas.routinggauge)


# ACTIVE COLUMNS
def _cell_class(cell: Cell, plan: Plan, widths: dict):
    from c4m.flexcell import activecolumnscell as columns

    devices = {device.name: device for device in cell.devices}

    class Sized:
        def __init__(self, *, width: float, **arguments):
            super().__init__(**arguments)
            self.width = width

        def _set_w(self, *, w: float):
            if self.width > w + 1e-6:
                raise PathStopped(f"{cell.name}: {self.name} needs {self.width:g} um, the row leaves {w:.3f} um")
            super()._set_w(w=self.width)

    class SizedNMOS(Sized, columns._NMOS):
        pass

    class SizedPMOS(Sized, columns._PMOS):
        pass

    class PlannedCell(columns.ActiveColumnsCell):
        def build_generator(self):
            circuit = self.circuit
            nets = {}

            def net(name):
                if name == "VSS":
                    return self.vss
                if name == "VDD":
                    return self.vdd
                if name not in nets:
                    nets[name] = circuit.new_net(name=name, external=name in cell.ports)
                return nets[name]

            def transistor(name):
                device = devices[name]
                size = "min" if device.width == widths[device.type][0] else "max"
                kind = SizedNMOS if device.type == "nmos" else SizedPMOS
                return kind(cell=self, name=name, net=net(device.gate), w_size=size, width=device.width)

            def diffusion(name, index, side):
                if name == "VSS":
                    return self.vss_sd(name=f"vss_{index}")
                if name == "VDD":
                    return self.vdd_sd(name=f"vdd_{index}")
                contact = name in plan.outputs or (side == 0 and name in plan.upper_row)
                make = self.signal_nsd if side == 0 else self.signal_psd
                return make(name=f"{name}_{index}_{'np'[side]}", net=net(name), with_contact=contact)

            active_columns, lower, upper, m1_columns = [], [], [], []
            outputs = {}
            upper_elements = {name: [] for name in plan.upper_row}
            previous_pin = None
            for index, (nside, pside) in enumerate(plan.columns):
                elements, left = [], []
                gates = []
                for side, name in ((0, nside), (1, pside)):
                    if name is None:
                        continue
                    if name in devices:
                        element = transistor(name)
                        gates.append((side, element))
                    else:
                        element = diffusion(name, index, side)
                        if name in plan.outputs:
                            outputs.setdefault(name, []).append(element)
                    elements.append(element)
                connect = len(gates) == 2 and gates[0][1].net is gates[1][1].net
                if connect:
                    knot = self.polyknot(name=f"knot_{index}", net=gates[0][1].net)
                    elements.insert(1, knot)
                if previous_pin is not None:
                    left.append(previous_pin)
                    previous_pin = None
                column = self.activecolumn(
                    name=f"column_{index}", connect=connect, elements=elements, left=left,
                )
                active_columns.append(column)

                for side, element in gates:
                    gate = devices[element.name].gate
                    if gate in upper_elements:
                        upper_elements[gate].append(knot if connect else element)
                        break
                    if side == 0 and gate in cell.inputs:
                        pad = self.polypad(name=f"{gate}_pad", net=element.net, left=column)
                        lower.append(self.polyrow(name=f"{gate}_row", elements=(element, pad)))
                        pin = self.m1pin(name=f"{gate}_pin", elements=pad).multim1column
                        m1_columns.append(pin)
                        previous_pin = pin

            for name, elements in outputs.items():
                m1_columns.append(self.m1pin(name=f"{name}_pin", elements=tuple(elements)).multim1column)

            for name, elements in upper_elements.items():
                column = next(
                    c for c, (nside, _) in zip(active_columns, plan.columns) if nside == name
                )
                pad = self.polypad(name=f"{name}_pad", net=net(name))
                upper.append(self.polyrow(name=f"{name}_row", elements=(*elements, pad)))
                contact = next(e for e in column if getattr(e, "with_contact", False))
                m1_columns.append(self.m1column(name=f"{name}_column", elements=(contact, pad)).multim1column)

            m1_columns.sort(key=lambda c: _first_column(c, active_columns))
            return self.constraints(
                activecolumns=active_columns,
                polyrows=(
                    self.multipolyrow(name="lower", rows=lower),
                    self.multipolyrow(name="upper", rows=upper),
                ),
                m1rows=(),
                m1columns=m1_columns,
            )

    return PlannedCell


def _first_column(m1_column, active_columns) -> int:
    for element in m1_column.__iter_elems__():
        for index, column in enumerate(active_columns):
            if element in column.elements:
                return index
        left = getattr(element, "_left", ())
        for index, column in enumerate(active_columns):
            if column in left:
                return index
    return len(active_columns)


# ENTRY POINT
def build(cell: Cell, template: dict, rules: dict) -> klayout.db.Layout:
    values = _read_inputs(template, rules)
    plan = PLANS.get(cell.name)
    if plan is None:
        raise PathStopped(f"{cell.name}: there is no active-column plan for this cell")
    _check_plan(cell, plan)

    from c4m.flexcell import factory
    from c4m.pdk.ihpsg13g2 import pdkmaster

    keepout = _keepout(cell, values)
    canvas, widths = _canvas(cell, values, keepout)
    _check_technology(cell, canvas, values)
    library = _library(canvas, cell.name)
    cells = factory.StdCellFactory(
        lib=library, cktfab=pdkmaster.cktfab, layoutfab=pdkmaster.layoutfab, canvas=canvas,
    )
    try:
        built = cells.new_cell(name=cell.name, cell_class=_cell_class(cell, plan, widths))
    except PathStopped:
        raise
    except Exception as error:
        raise PathStopped(f"{cell.name}: c4m-flexcell: {type(error).__name__}: {error}") from error

    width = built.layout.boundary.right
    raise PathStopped(
        f"{cell.name}: c4m-flexcell placed the {len(cell.devices)} devices in {len(plan.columns)} "
        f"active columns, {width:.2f} um wide, but {_poly_rows(canvas, widths)} poly rows fit "
        f"between the NMOS and PMOS rows and the plan leaves {' and '.join(plan.open_nets)} open: "
        f"{plan.reason}"
    )


def _poly_rows(canvas, widths: dict) -> int:
    columns = canvas._ac_canvas
    contact = canvas._contact
    space = max(
        canvas._min_active_poly_space,
        canvas.tech.computed.min_space(primitive1=canvas._active, primitive2=contact)
        - 0.5 * (columns._polyrow_width - contact.width),
    )
    nmos_top = columns._nact_bottom + widths["nmos"][-1]
    pmos_bottom = columns._pact_top - widths["pmos"][-1]
    room = pmos_bottom - nmos_top - 2 * space - columns._polyrow_width
    return int(room / columns._min_polyrow_pitch + 1e-6) + 1 if room >= -1e-6 else 0
