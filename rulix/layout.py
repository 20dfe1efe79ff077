import argparse
import json
import math
import sys
import time
from pathlib import Path

import klayout.db as db

from rulix import landing, lef, pdkmaster_path, place
from rulix.drawing import (
    DRAWN, RAIL_OF_ROW, RAILS, Connection, ContactColumn, Drawing, Frame, Routed, assemble, boxes, frame, routed_cuts,
    row_span,
)
from rulix.landing import LEAST_LANDINGS
from rulix.netlist import Cell, NetlistError, load
from rulix.place import ROWS, Link, Placement
from rulix.route import LANDING, WIRE_COST, Fixed, Router, RoutingFailed, Shape, Terminal
from rulix.tech import (
    DBU, LayoutError, Rules, Template, manufacturing_grid, read_json, snap_down, snap_up, to_dbu,
)


# DEVICES
def contact_rows(low: int, high: int, rules: Rules, grid: int) -> tuple[list[int], int]:
    """Bottom edges and pitch of the contacts that fit on a diffusion from low to high.

    The contacts are spread over the diffusion and the block is centred on it.
    The pitch is kept to an even number of grid steps, so that the block's
    centre is on the grid wherever the diffusion's centre is.
    """
    cut, space = rules["Cnt.a"], rules["Cnt.b"]
    first, last = low + rules["Cnt.c"], high - rules["Cnt.c"] - cut
    if last < first:
        raise LayoutError("a diffusion is too narrow for a contact")
    count = (last - first) // (cut + space) + 1
    pitch = cut + space
    if count > 1:
        pitch = max(pitch, snap_down((last - first) / (count - 1), 2 * grid))
    block = (count - 1) * pitch + cut
    start = low + snap_down((high - low - block) / 2, grid)
    return [start + k * pitch for k in range(count)], pitch


def devices(cell: Cell, placement: Placement, rules: Rules, template: Template,
            rows: Frame, grid: int) -> Drawing:
    r = rules
    drawing = Drawing(width=placement.width)
    reach = r["Cnt.a"] // 2 + r["Cnt.c"]
    strip_half = max(r["M1.a"], r["Cnt.a"]) // 2
    cut = r["Cnt.a"]
    gates: dict[tuple, list[Connection]] = {}

    for row in ROWS:
        items = placement.gates[row]
        columns = placement.diffusions[row]
        inside = place.inside_flags(items)
        room = rows.nmos_ceiling - rows.nmos_bottom if row == "nmos" else rows.pmos_top - rows.pmos_floor

        # Channels and diffusion carried under empty gate columns
        for index, item in enumerate(items):
            left, right = placement.diffusion_x(index), placement.diffusion_x(index + 1)
            if isinstance(item, Link):
                width = to_dbu(item.device.width)
                if width > room:
                    raise LayoutError(f"{cell.name}: {item.device.name} is wider than its row "
                                      f"({room * DBU:.3f} um)")
                low, high = row_span(row, width, rows)
                drawing.activ.append((left, low, right, high))
            elif inside[index]:
                low, high = row_span(row, min(columns[index].height, columns[index + 1].height), rows)
                drawing.activ.append((left, low, right, high))

        # Contacted diffusions and their Metal1 strips
        for index, column in enumerate(columns):
            if column.net is None or not column.contacted:
                continue
            x = placement.diffusion_x(index)
            low, high = row_span(row, column.height, rows)
            activ = (x - reach, low, x + reach, high)
            drawing.activ.append(activ)
            bottoms, pitch = contact_rows(low, high, rules, grid)
            cuts = []
            for bottom in bottoms:
                box = (x - cut // 2, bottom, x + cut // 2, bottom + cut)
                cuts.append(box)
                drawing.contacts.append(box)
                drawing.fixed.append(Fixed(None, Shape("cont", box)))
            strip = [x - strip_half, bottoms[0] - r["M1.c1"], x + strip_half, bottoms[-1] + cut + r["M1.c1"]]
            drawing.columns.append(ContactColumn(column.net, row, activ, tuple(cuts), pitch, tuple(strip)))
            if column.net == RAIL_OF_ROW[row]:
                if row == "nmos":
                    strip[1] = 0
                else:
                    strip[3] = template.height
            drawing.fixed.append(Fixed(column.net, Shape("m1", tuple(strip))))
            if column.net != RAIL_OF_ROW[row]:
                drawing.connections.append(Connection(column.net, f"{row} diffusion at x={x * DBU:.3f}",
                                                      "strip", tuple(strip)))

        # Gates
        for index, item in enumerate(items):
            if not isinstance(item, Link):
                continue
            x = placement.gate_x(index)
            half = to_dbu(item.device.length) // 2
            low, high = row_span(row, to_dbu(item.device.width), rows)
            box = (x - half, low - r["Gat.c"], x + half, high + r["Gat.c"])
            drawing.gates.append(box)
            drawing.fixed.append(Fixed(item.gate, Shape("poly", box)))
            gates.setdefault((index, item.gate), []).append(
                Connection(item.gate, f"gate of {item.device.name}", "gate", box, row, half))

    # A gate column with the same net in both rows is one straight poly
    for (index, net), found in gates.items():
        if len(found) == 2:
            lower, upper = sorted(found, key=lambda c: c.row != "nmos")
            half = min(lower.half, upper.half)
            x = placement.gate_x(index)
            box = (x - half, lower.box[3], x + half, upper.box[1])
            drawing.fixed.append(Fixed(net, Shape("poly", box)))
            drawing.connections.append(Connection(net, f"{lower.name} and {upper.name}", "joined", box))
        else:
            drawing.connections.extend(found)
    return drawing


def taps_and_wells(drawing: Drawing, rules: Rules, template: Template) -> None:
    t, r = template, rules
    width = drawing.width
    rail = t.rail // 2
    cut = r["Cnt.a"]
    for net, (low, high), y in (("VSS", t.vss_activ, 0), ("VDD", t.vdd_activ, t.height)):
        drawing.tap_activ.append((t.tap_inset, low, width - t.tap_inset, high))
        x = t.tap_offset
        while x + cut // 2 + r["Cnt.c"] <= width - t.tap_inset:
            if x - cut // 2 - r["Cnt.c"] >= t.tap_inset:
                box = (x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2)
                drawing.tap_contacts.append(box)
                drawing.fixed.append(Fixed(None, Shape("cont", box)))
            x += t.tap_pitch
        # The rails are wide, so anything running along them keeps M1.e
        drawing.fixed.append(Fixed(net, Shape("m1", (0, y - rail, width, y + rail)), spacing=r["M1.e"]))
    drawing.psd.append((-t.tap_psd_overhang, t.vss_psd[0], width + t.tap_psd_overhang, t.vss_psd[1]))
    drawing.psd.append((-t.psd_overhang, t.psd[0], width + t.psd_overhang, t.psd[1]))
    drawing.nwell.append((-t.nwell_overhang, t.nwell[0], width + t.nwell_overhang, t.nwell[1]))


# ROUTING GRID
def routing_grid(placement: Placement, rules: Rules, template: Template,
                 grid: int) -> tuple[list[int], list[int]]:
    """Columns on every device column and site track, rows at half the Metal1 pitch from both rails."""
    r = rules
    step = snap_up((r["M1.a"] + r["M1.b"]) / 2, grid)
    tracks = {k * template.site for k in range(1, placement.width // template.site)}
    rail = template.rail // 2
    low = snap_up(rail + r["M1.e"] + r["M1.a"] / 2, grid)
    high = snap_down(template.height - rail - r["M1.e"] - r["M1.a"] / 2, grid)
    rows = set(range(low, high + 1, step)) | set(range(high, low - 1, -step))
    return sorted(set(placement.x) | tracks), sorted(rows)


def bounds(rules: Rules, template: Template, width: int, grid: int) -> dict:
    """Where the router may draw: half a space in from each cell side."""
    result = {}
    for layer, name in (("poly", "Gat.b"), ("m1", "M1.b"), ("m2", "M2.b"), ("cont", "Cnt.b"), ("via1", "V1.b")):
        margin = snap_up(rules[name] / 2, grid)
        result[layer] = (margin, -template.height, width - margin, 2 * template.height)
    margin = snap_up(rules["M2.b"] / 2, grid)
    result["m2"] = result[LANDING] = (margin, margin, width - margin, template.height - margin)
    return result


def pin_bar(rules: Rules, grid: int) -> tuple[int, int]:
    """Width and least length of a pin bar that takes two Via1 one above the other and has the least
    Metal1 area."""
    width = 2 * snap_up(max(rules["M1.a"], rules["V1.a"] + 2 * rules["V1.c"]) / 2, grid)
    landings = LEAST_LANDINGS * rules["V1.a"] + (LEAST_LANDINGS - 1) * rules["V1.b"] + 2 * rules["V1.c1"]
    length = max(snap_up(rules.area("M1.d") / width, grid), landings, width)
    return width, 2 * snap_up(length / 2, grid)


def landing_pads(bar: tuple, rules: Rules, bound: tuple) -> tuple[Shape, ...]:
    """Metal2 pads of the Via1 landings at both ends of a pin bar, each cut V1.c1 in from its end, and
    the way out of each pad, as far as the cell's Metal2 may reach.

    The lower landing leaves upward and the upper one downward, so that both
    ways run over the bar and end little beyond it, and the reservation
    blocks as little of the pin's column as it can.
    """
    x = (bar[0] + bar[2]) // 2
    cut = rules["V1.a"] // 2
    side, cap = cut + rules["M2.c"], cut + rules["M2.c1"]
    via = landing.ViaRules.read(rules)
    shapes = []
    for y, way in ((bar[1] + rules["V1.c1"] + cut, 1), (bar[3] - rules["V1.c1"] - cut, 0)):
        shapes.append(Shape(LANDING, (x - side, y - cap, x + side, y + cap)))
        wire = landing.escapes(x, y, via)[way]
        clipped = (wire[0], max(wire[1], bound[1]), wire[2], min(wire[3], bound[3]))
        if clipped[1] < clipped[3]:
            shapes.append(Shape(LANDING, clipped))
    return tuple(shapes)


def pin_columns(router: Router, rules: Rules, template: Template, width: int) -> list[int]:
    tolerance = rules["M1.a"] // 2
    tracks = [k * template.site for k in range(1, width // template.site)]
    return [i for i, x in enumerate(router.xs) if any(abs(x - track) <= tolerance for track in tracks)]


def terminal(router: Router, connection: Connection, rules: Rules, template: Template, width: int,
             grid: int) -> Terminal:
    """Router access edges of one connection, with the stub each access needs."""
    r = rules
    found = Terminal(connection.net, connection.name, through=connection.through)
    column_of = {x: i for i, x in enumerate(router.xs)}
    box = connection.box
    x = (box[0] + box[2]) // 2 if box else 0

    if connection.kind == "strip":
        inside = router.nodes_on("m1", column_of[x], box[1], box[3])
        found.access += [(node, (), 0.0) for node in inside]
        if not inside:
            half = r["M1.a"] // 2
            for node in router.nodes_on("m1", column_of[x], box[1] - 3 * r["M1.b"], box[3] + 3 * r["M1.b"]):
                y = router.point(node)[1]
                stub = (x - half, min(y - half, box[1]), x + half, max(y + half, box[3]))
                cost = WIRE_COST["m1"] * abs(y - (box[1] + box[3]) // 2) / 1000
                found.access.append((node, (Shape("m1", stub),), cost))

    elif connection.kind == "gate":
        # Poly leaves the gate toward the channel between the rows
        wire = r["Gat.a"] // 2
        half = connection.half
        if connection.row == "nmos":
            nodes = router.nodes_on("poly", column_of[x], box[3] + wire, template.height)
        else:
            nodes = router.nodes_on("poly", column_of[x], 0, box[1] - wire)
        for node in nodes:
            y = router.point(node)[1]
            if connection.row == "nmos":
                stub = (x - half, box[3], x + half, y + wire)
            else:
                stub = (x - half, y - wire, x + half, box[1])
            found.access.append((node, (Shape("poly", stub),), WIRE_COST["poly"] * (stub[3] - stub[1]) / 1000))

    elif connection.kind == "joined":
        found.access += [(node, (), 0.0) for node in router.nodes_on("poly", column_of[x], box[1], box[3])]

    elif connection.kind == "rail":
        # A net tied to a rail away from its own row reaches it with a Metal1 stub
        half = r["M1.a"] // 2
        rail = template.rail // 2
        below = connection.net == "VSS"
        row = 0 if below else len(router.ys) - 1
        y = router.ys[row]
        for column, x in enumerate(router.xs):
            if below:
                stub = (x - half, rail, x + half, y + half)
            else:
                stub = (x - half, y - half, x + half, template.height - rail)
            cost = WIRE_COST["m1"] * (stub[3] - stub[1]) / 1000
            found.access.append((router.node(1, column, row), (Shape("m1", stub),), cost))

    elif connection.kind == "pin":
        # Each access reserves the least pin bar, centred on the node or ending at it, and the
        # Metal2 pads and ways out of its two landings
        bar, length = pin_bar(rules, grid)
        bound = bounds(rules, template, width, grid)[LANDING]
        for column in pin_columns(router, rules, template, width):
            for node in router.nodes_on("m1", column, -template.height, 2 * template.height):
                x, y = router.point(node)
                for low in (y - length // 2, y - bar // 2, y + bar // 2 - length):
                    low = snap_down(low, grid)
                    stub = (x - bar // 2, low, x + bar // 2, low + length)
                    found.access.append((node, (Shape("m1", stub),) + landing_pads(stub, rules, bound), 0.0))
    return found


# SHAPES
def net_regions(router: Router, drawing: Drawing, paths: dict[str, set[int]]) -> dict[str, dict[str, db.Region]]:
    regions: dict[str, dict[str, db.Region]] = {}

    def add(net, shape):
        regions.setdefault(net, {}).setdefault(shape.layer, db.Region()).insert(db.Box(*shape.box))

    for item in drawing.fixed:
        if item.net is not None and item.shape.layer in DRAWN:
            add(item.net, item.shape)
    for net, used in paths.items():
        for index in used:
            for shape in router.edges[index].shapes:
                if shape.layer in DRAWN:
                    add(net, shape)
    for layers in regions.values():
        for region in layers.values():
            region.merge()
    return regions


# Each layer that tidying mends, with its width and space rules
TIDIED = (("poly", "Gat.a", "Gat.b"), ("m1", "M1.a", "M1.b"), ("m2", "M2.a", "M2.b"))


def close_gaps(regions, rules: Rules, grid: int) -> None:
    """Fills notches and gaps inside one net that are narrower than the layer's space.

    Closing fills those that face each other. Two pieces that meet corner to
    corner, closer than the space, are left by it, so each such space gets a
    patch at least the layer's width.
    """
    for layer, width_rule, space_rule in TIDIED:
        least, space = rules[width_rule], rules[space_rule]
        size = snap_up(space / 2, grid)
        for net, layers in regions.items():
            if layer not in layers:
                continue
            layers[layer] = (layers[layer].sized(size).sized(-size) | layers[layer]).merged()
            corners = layers[layer].space_check(space)
            if not corners.is_empty():
                patches = patches_over(regions, net, layer, corners, least, space, grid, "fill a corner notch")
                layers[layer] = (layers[layer] + patches).merged()


def tidy(regions, rules: Rules, grid: int) -> None:
    # A widened bridge can leave a notch of its own, hence the second round
    for _ in range(2):
        close_gaps(regions, rules, grid)
        mend_widths(regions, rules, grid)
    close_gaps(regions, rules, grid)


def mend_widths(regions, rules: Rules, grid: int) -> None:
    """Widens the thin bridges that closing leaves where two pieces of a net barely face each other."""
    for layer, width_rule, space_rule in TIDIED:
        least, space = rules[width_rule], rules[space_rule]
        for net, layers in regions.items():
            if layer not in layers:
                continue
            thin = layers[layer].width_check(least)
            if not thin.is_empty():
                patches = patches_over(regions, net, layer, thin, least, space, grid, "widen a thin bridge")
                layers[layer] = (layers[layer] + patches).merged()


def patches_over(regions, net: str, layer: str, pairs: db.EdgePairs, least: int, space: int, grid: int,
                 what: str) -> db.Region:
    """A patch at least the layer's width over each edge pair of the net, kept the layer's space from every
    other net."""
    foreign = db.Region()
    for other, other_layers in regions.items():
        if other != net:
            foreign += other_layers.get(layer, db.Region())
    patches = db.Region()
    for pair in pairs.each():
        box = pair.bbox()
        box = db.Box(snap_down(box.left, grid), snap_down(box.bottom, grid),
                     snap_up(box.right, grid), snap_up(box.top, grid))
        grow_x = snap_up(max(0, least - box.width()) / 2, grid)
        grow_y = snap_up(max(0, least - box.height()) / 2, grid)
        patch = box.enlarged(grow_x, grow_y)
        if not foreign.interacting(db.Region(patch.enlarged(space - 1, space - 1))).is_empty():
            raise RoutingFailed(f"net {net}: no room to {what} of {layer} at {patch}", (net,))
        patches.insert(patch)
    return patches


def rectangles(region: db.Region) -> list[tuple[int, int, int, int]]:
    boxes = []
    for polygon in region.each_merged():
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


def grow_bar(start: tuple, foreign: list[tuple], rules: Rules, template: Template, grid: int) -> tuple:
    """Stretches a free pin bar up and down until it meets the space to foreign Metal1.

    The bar stops exactly one Metal1 space (M1.b of the table) short of the
    first foreign shape above and below it. In ru_culg_nand3_1 the B pin runs
    down over the NMOS row and ends M1.b above the VSS rail, and the B_N pin
    ends M1.b below the VDD rail, so these gaps move with the table's value. Beside a shape wider than M1.e.w, and where the
    end of the bar faces a run longer than M1.e.cr, M1.e is kept instead.
    """
    x0, low, x1, high = start
    top, bottom = 2 * template.height, -template.height
    wide, long_run = rules["M1.e.w"], rules["M1.e.cr"]
    for box in foreign:
        gx = max(0, box[0] - x1, x0 - box[2])
        run = max(0, min(x1, box[2]) - max(x0, box[0]))
        is_wide = min(box[2] - box[0], box[3] - box[1]) > wide or x1 - x0 > wide
        space = rules["M1.e"] if is_wide and (gx > 0 or run > long_run) else rules["M1.b"]
        if gx >= space:
            continue
        gy = space if gx == 0 else snap_up(math.sqrt(space * space - gx * gx), grid)
        if box[1] >= high:
            top = min(top, box[1] - gy)
        elif box[3] <= low:
            bottom = max(bottom, box[3] + gy)
        else:
            raise RoutingFailed(f"the pin bar at x={(x0 + x1) / 2 * DBU:.3f} meets foreign Metal1")
    return (x0, min(low, bottom), x1, max(high, top))


def pins(cell: Cell, router: Router, paths, regions, rules: Rules, template: Template, grid: int) -> dict:
    result = {}
    for net in cell.ports:
        if net in RAILS:
            continue
        virtual = next(router.real + i for i, t in enumerate(router.terminals) if t.net == net and not t.through)
        reserved = [router.edges[i].shapes[0].box for i in paths.get(net, ())
                    if router.edges[i].kind == "access" and virtual in (router.edges[i].a, router.edges[i].b)]
        if not reserved:
            raise LayoutError(f"{cell.name}: the {net} pin was not routed")
        foreign = []
        for other, layers in regions.items():
            if other != net and "m1" in layers:
                foreign.extend(rectangles(layers["m1"]))
        try:
            bar = max((grow_bar(box, foreign, rules, template, grid) for box in reserved), key=lambda b: b[3] - b[1])
        except RoutingFailed as error:
            raise RoutingFailed(f"net {net}: {error}", (net,)) from error
        result[net] = bar
        regions[net]["m1"] = (regions[net]["m1"] + db.Region(db.Box(*bar))).merged()
    return result


def fill_areas(regions, rules: Rules, grid: int) -> None:
    """Lengthens islands below the least area along their longer side, where there is room."""
    layers_and_rules = (("m1", "M1.d", "M1.b"), ("poly", "Gat.e", "Gat.b"), ("m2", "M2.d", "M2.b"))
    for layer, area_rule, space_rule in layers_and_rules:
        least = rules.area(area_rule)
        space = rules[space_rule]
        for net, layers in regions.items():
            if layer not in layers:
                continue
            foreign = db.Region()
            for other, other_layers in regions.items():
                if other != net and layer in other_layers:
                    foreign += other_layers[layer]
            grown = db.Region()
            for polygon in layers[layer].each_merged():
                if polygon.area() >= least:
                    continue
                box = polygon.bbox()
                along_x = box.width() >= box.height()
                side, length = (box.height(), box.width()) if along_x else (box.width(), box.height())
                extra = snap_up(max(0, least / side - length), grid)
                half = snap_up(extra / 2, grid)
                for before, after in ((half, half), (extra, 0), (0, extra)):
                    if along_x:
                        candidate = db.Box(box.left - before, box.bottom, box.right + after, box.top)
                    else:
                        candidate = db.Box(box.left, box.bottom - before, box.right, box.top + after)
                    if foreign.interacting(db.Region(candidate.enlarged(space - 1, space - 1))).is_empty():
                        grown.insert(candidate)
                        break
                else:
                    raise RoutingFailed(f"net {net}: no room to bring a {layer} island to its least area", (net,))
            if not grown.is_empty():
                layers[layer] = (layers[layer] + grown).merged()


def route_committed(cell: Cell, template: dict | Template, rules: dict | Rules, grid: int | None = None) -> Routed:
    """Routes the placement committed in the cell's toml, in one try."""
    template = template if isinstance(template, Template) else Template.parse(template)
    rules = rules if isinstance(rules, Rules) else Rules(rules)
    grid = grid or manufacturing_grid()
    chosen = place.committed(cell)
    placement = place.rebuild(cell, chosen, rules, template, grid)
    try:
        return route(cell, placement, rules, template, frame(rules, template, grid), grid, chosen.metal2)
    except RoutingFailed as error:
        raise LayoutError(f"{cell.name}: the committed placement did not close: {error}; "
                          f"run make place CELL={cell.name} to search again") from error


def route(cell: Cell, placement: Placement, rules: Rules, template: Template, rows: Frame, grid: int,
          use_metal2: bool) -> Routed:
    drawing = devices(cell, placement, rules, template, rows, grid)
    taps_and_wells(drawing, rules, template)
    xs, ys = routing_grid(placement, rules, template, grid)
    router = Router(xs, ys, rules, drawing.fixed, drawing.activ + drawing.tap_activ,
                    bounds(rules, template, drawing.width, grid), use_metal2)

    connections = list(drawing.connections)
    for rail in RAILS:
        if any(c.net == rail for c in connections):
            connections.append(Connection(rail, f"{rail} rail", "rail"))
    for net in cell.ports:
        if net not in RAILS:
            connections.append(Connection(net, "pin", "pin", through=False))
    nets: dict[str, list[int]] = {}
    for connection in connections:
        virtual = router.add_terminal(terminal(router, connection, rules, template, drawing.width, grid))
        nets.setdefault(connection.net, []).append(virtual)
    router.close()
    paths = router.route({net: found for net, found in nets.items() if len(found) > 1})

    regions = net_regions(router, drawing, paths)
    tidy(regions, rules, grid)
    pin_boxes = pins(cell, router, paths, regions, rules, template, grid)
    tidy(regions, rules, grid)
    fill_areas(regions, rules, grid)
    check_landings(cell, drawing.width, template, regions, pin_boxes, rules, grid)
    return Routed(cell, placement, rules, template, rows, drawing, router, paths, regions, pin_boxes)


def check_landings(cell: Cell, width: int, template: Template, regions, pin_boxes: dict, rules: Rules,
                   grid: int) -> None:
    """Stops a try in which a signal pin keeps fewer Via1 landings than the block router needs.

    The router keeps its Metal2 off the pads that each pin reserved, but the
    tidying after it may grow Metal2 or Metal1, so the finished wiring is
    counted as the LEF will show it.
    """
    macro = landing.Macro(cell.name, Path(cell.name), 0, width, template.height)
    for net, layers in regions.items():
        if "m2" in layers:
            macro.obstructions["Metal2"] += rectangles(layers["m2"])
    via = landing.ViaRules.read(rules)
    short = {}
    for net, box in pin_boxes.items():
        metal = regions[net]["m1"].interacting(db.Region(db.Box(*box)))
        found = landing.pin_landings(macro, landing.Pin(net, 0, "SIGNAL", rectangles(metal)), via, grid)
        if found.short:
            short[net] = found.count
    if short:
        named = ", ".join(f"{net} ({count})" for net, count in short.items())
        raise RoutingFailed(f"pins {named} keep fewer than {LEAST_LANDINGS} Via1 landings", list(short))


def write(routed: Routed) -> db.Layout:
    """The klayout.db path: the devices drawn as the placement planned them."""
    drawing = routed.drawing
    return assemble(routed, {
        "Activ": boxes(drawing.activ),
        "Cont": boxes(drawing.contacts + routed_cuts(routed, "cont")),
    })


def build_klayout(cell: Cell, template: dict | Template, rules: dict | Rules,
                  grid: int | None = None) -> db.Layout:
    return write(route_committed(cell, template, rules, grid))


def build_cell(cell: Cell, template: Template, rules: Rules, grid: int) -> tuple[db.Layout, str, str]:
    """Builds one cell from its committed placement and names the path that built it, with the reason the
    PDKMaster path stopped."""
    routed = None
    try:
        drawn_rules = pdkmaster_path.drawn_rules(rules)
        routed = route_committed(cell, template, drawn_rules, grid)
        return pdkmaster_path.write(routed), "PDKMaster", ""
    except pdkmaster_path.PathStopped as stop:
        reason = " ".join(str(stop).split())
    if routed is None or routed.rules.values != rules.values:
        routed = route_committed(cell, template, rules, grid)
    return write(routed), "klayout.db", reason


def write_gds(layout: db.Layout, path: Path) -> None:
    # No timestamps, so that a rebuilt cell is the same file
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


# COMMAND
def record_entry(cell: Cell, built_by: str, sites: float, stopped: str, seconds: float) -> dict:
    chosen = place.committed(cell)
    return {"path": built_by, "sites": round(sites), "pdkmaster_stopped": stopped, "seconds": round(seconds, 1),
            "search_tries": chosen.tries, "search_seconds": chosen.search_seconds}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="rulix.layout", description="Lays out cells from the placements committed in their tomls.")
    parser.add_argument("--template", type=Path, required=True)
    parser.add_argument("--rules", type=Path, required=True)
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--lef", type=Path, required=True)
    parser.add_argument("--records", type=Path,
                        help="folder for each cell's record (CELL.json) or the report that stopped it (CELL.failed)")
    parser.add_argument("cells", nargs="+", type=Path)
    args = parser.parse_args(argv)

    try:
        raw_template = read_json(args.template, "row template")
        raw_rules = read_json(args.rules, "rule table")
        template = Template.parse(raw_template, str(args.template))
        rules = Rules(raw_rules, str(args.rules))
        grid = manufacturing_grid()
    except LayoutError as error:
        print(f"rulix.layout: {error}", file=sys.stderr)
        return 1

    args.gds.mkdir(parents=True, exist_ok=True)
    args.lef.mkdir(parents=True, exist_ok=True)
    if args.records:
        args.records.mkdir(parents=True, exist_ok=True)

    def outputs(name: str) -> list[Path]:
        found = [args.gds / f"{name}.gds", args.lef / f"{name}.lef"]
        if args.records:
            found += [args.records / f"{name}.json", args.records / f"{name}.failed"]
        return found

    status = 0
    for path in args.cells:
        start = time.monotonic()
        # A cell that stops leaves none of its old views behind
        for stale in outputs(path.stem):
            stale.unlink(missing_ok=True)
        try:
            cell = load(path)
            if args.records and cell.name != path.stem:
                raise LayoutError(f"{path}: the cell is named {cell.name}, and its file must be {cell.name}.toml")
            layout, built_by, stopped = build_cell(cell, template, rules, grid)
            text = lef.text(layout, cell, template, path.as_posix())
        except (NetlistError, LayoutError) as error:
            print(f"rulix.layout: {error}", file=sys.stderr)
            if args.records:
                (args.records / f"{path.stem}.failed").write_text(f"{error}\n")
            status = 1
            continue
        write_gds(layout, args.gds / f"{cell.name}.gds")
        (args.lef / f"{cell.name}.lef").write_text(text)
        sites = layout.top_cell().dbbox_per_layer(layout.layer(*template.layers["prBoundary"])).width() \
            / (template.site * DBU)
        seconds = time.monotonic() - start
        print(f"rulix.layout: {cell.name} on the {built_by} path, {sites:.0f} sites, {seconds:.1f} s")
        if stopped:
            print(f"rulix.layout: {cell.name}: the PDKMaster path stopped: {stopped}")
        if args.records:
            record = {"generator": "rulix.layout",
                      "cells": {cell.name: record_entry(cell, built_by, sites, stopped, seconds)}}
            (args.records / f"{cell.name}.json").write_text(json.dumps(record, indent=2) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
