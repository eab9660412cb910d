# ==============================================================
# synth.py  Linear and rotated placements of the dividers
# ==============================================================

import importlib
from dataclasses import dataclass

import klayout.db as db

from ritog.draw import primitives
from ritog.draw.route import Router
from ritog.draw.row import Row, RowError, cmos_slice, least_length, spacing_table
from ritog.draw.shapes import Label, Shape, box, centred
from ritog.slices import endcap, fill

# Jogs over the shared rail are tried on these layers, in this order
JOG_LAYERS = ("Metal2", "Metal3", "Metal4")

# Sites beyond the narrower row that the rotated half may be moved to align its links
REACH_SITES = 24


class SynthError(Exception):
    pass


@dataclass
class Half:
    columns: dict       # name: column, or a list of columns, that the joins of the halves name
    outputs: dict = None  # output net: column whose tallest strap carries the pin


@dataclass
class Stub:
    row:    str         # "master" or "slave"
    column: str
    net:    str
    layer:  str
    x:      int         # in the row, from its left edge


@dataclass
class Link:
    net:    str
    master: Stub
    slave:  Stub


# --------------------------------------------------------------
# Pins and ties of a half or a slice row
# --------------------------------------------------------------

def mark_pin(row, name, net, label_y=None):
    """The tallest Metal1 strap of net in a column becomes its pin, labelled at label_y or at its middle."""
    column = row.column(name)
    straps = [shape for shape in column.shapes if shape.layer == "Metal1" and shape.net == net]
    if not straps:
        raise SynthError(f"{row.name}: column {name} has no Metal1 of {net} for its pin")
    strap = max(straps, key=lambda shape: shape.box.height())
    column.shapes.append(Shape("Metal1.pin", strap.box, net))
    y = (strap.box.bottom + strap.box.top) // 2 if label_y is None else label_y
    column.labels.append(Label("Metal1.text", net, 0, y))


def tied(row, frame):
    """Shapes and labels of a placed row in the CMOS frame, with an ntap1 and a ptap1 under its rails
    from edge to edge. A row of a divider is wider than LU.a and LU.b allow from a tie beyond its
    ends, so it carries its own."""
    shapes, labels = cmos_slice(row, frame)
    rules = row.rules
    shapes += primitives.tie(rules, frame, row.width, "ntap1") + primitives.tie(rules, frame, row.width, "ptap1")
    return shapes, labels


def draw_step(row, step):
    kind, *rest = step
    if kind == "wire":
        row.wire(*rest)
    elif kind == "route":
        Router(row).route(rest[0])
    else:
        raise SynthError(f"{row.name}: unknown join step {kind!r}")


# --------------------------------------------------------------
# Linear placement
# --------------------------------------------------------------

def linear(module, rules, frame):
    """The master and the slave side by side in one row, joined by lane wires and routed nets."""
    row = Row(module.NAME, rules, frame)
    master = module.master(row)
    slave = module.slave(row)
    for step in module.joins(master, slave):
        draw_step(row, step)
    for net, name in slave.outputs.items():
        module.pin(row, name, net)
    return tied(row, frame)


# --------------------------------------------------------------
# Rotated placement: links between the rows
# --------------------------------------------------------------

def split(module, master_row, slave_row, master, slave):
    """Joins sorted into each row's own steps and the links between the rows."""
    where = {column.name: "master" for column in master_row.columns}
    where.update({column.name: "slave" for column in slave_row.columns})
    steps = {"master": [], "slave": []}
    links = []
    for step in module.joins(master, slave, rotated=True):
        if step[0] == "wire":
            _, layer, lane, net, first, last = step
            owners = {where[first], where[last]}
            if len(owners) == 1:
                steps[owners.pop()].append(step)
            else:
                links.append((net, *sorted((first, last), key=lambda name: where[name] != "master")))
            continue
        own = {"master": {}, "slave": {}}
        for net, columns in step[1].items():
            sides = {where[name] for name in columns}
            if len(sides) == 1:
                own[sides.pop()][net] = columns
                continue
            ends = {side: [name for name in columns if where[name] == side] for side in ("master", "slave")}
            if len(ends["master"]) != 1 or len(ends["slave"]) != 1:
                raise SynthError(f"{module.NAME}: net {net} joins the halves at more than two columns")
            links.append((net, ends["master"][0], ends["slave"][0]))
        for side in own:
            if own[side]:
                steps[side].append(("route", own[side]))
    return steps, links


METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
CUTS = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3"}


def stack(rules, x, y, net, low, high, upright=False, wire=()):
    """Vias and pads from metal low up to metal high at (x, y). A pad between two vias that stands alone
    meets its metal's least area; metals in wire run on as wires through the point, so their pads only
    enclose the via. upright: the Metal1 pad lies along a strap."""
    shapes = []
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        lone = metal not in wire and metal not in (levels[0], levels[-1])
        if metal == "Metal1":
            wide = max(least_length(rules, rules.m1_area, rules.via1_pad_short), rules.via1_pad_long)
            pad = (centred(x, y, rules.via1_pad_short, rules.via1_pad_long) if upright
                   else centred(x, y, wide, rules.via1_pad_short))
        else:
            short = rules.m2_pad_short if metal == "Metal2" else rules.via2_pad_short
            long = {"Metal2": rules.m2_pad_long, "Metal3": rules.via2_pad_long, "Metal4": rules.via3_pad_long}[metal]
            area = least_length(rules, rules.m2_area, short)
            pad = centred(x, y, max(area, long), short) if lone else centred(x, y, short, long)
        shapes.append(Shape(metal, pad, net))
    for metal in levels[1:]:
        cut = CUTS[metal]
        size = rules.via1 if cut == "Via1" else rules.via2
        shapes.append(Shape(cut, centred(x, y, size, size), net))
    return shapes


def stub_choices(row, name, net):
    """{metal: lane} of the stubs that the column can carry: for each metal, the highest end of net from
    which that metal is free up to the row's top edge, and the metals below it free at the end's lane."""
    column = row.column(name)
    order = list(row.plan.lanes)
    ends = [lane for lane, (_, owner) in column.ends.items() if owner == net]
    if not ends:
        raise SynthError(f"{row.name}: column {name} has no end for {net}")
    position = [other.name for other in row.columns].index(name)
    cells = Router(row).taken
    own = lambda layer, lanes: all(cells.get((layer, other, position), net) == net for other in lanes)
    upper = all(shape.net == net for shape in column.shapes if shape.layer == "Metal4")
    choices = {}
    for lane in sorted(ends, key=order.index, reverse=True):
        above = order[order.index(lane):]
        if own("Metal2", above):
            choices.setdefault("Metal2", lane)
        if own("Metal2", [lane]) and own("Metal3", above):
            choices.setdefault("Metal3", lane)
        if own("Metal2", [lane]) and own("Metal3", [lane]) and upper:
            choices.setdefault("Metal4", lane)
    return choices


def stub(row, side, name, net, layer, lane):
    """A wire on layer from the column's end of net in lane up past the row's top edge, over a via stack."""
    rules, frame, plan = row.rules, row.frame, row.plan
    column = row.column(name)
    dx = column.ends[lane][0]
    y, top, half = plan.lanes[lane], frame.height + rules.m2_width // 2, rules.m2_width // 2
    upright = column.kind in ("contact", "pin") and lane not in ("BL", "TL")
    column.shapes += stack(rules, dx, y, net, "Metal1", layer, upright)
    column.shapes.append(Shape(layer, box(dx - half, y - rules.m2_pad_long // 2, dx + half, top), net))
    row.merge_pads()
    return Stub(side, name, net, layer, dx)


def linked(master_row, slave_row, net, first, last):
    """Stubs of a link in both rows, on the lowest metal that both columns can carry, so that the link
    needs no via over the rail, or else each on its own lowest metal."""
    choices = {"master": stub_choices(master_row, first, net), "slave": stub_choices(slave_row, last, net)}
    for side, found in choices.items():
        if not found:
            name = first if side == "master" else last
            raise SynthError(f"{master_row.name if side == 'master' else slave_row.name}: no free metal above "
                             f"any end of column {name} for the link {net}")
    both = [metal for metal in METALS if metal in choices["master"] and metal in choices["slave"]]
    layers = {side: both[0] if both else min(found, key=METALS.index) for side, found in choices.items()}
    return Link(net,
                stub(master_row, "master", first, net, layers["master"], choices["master"][layers["master"]]),
                stub(slave_row, "slave", last, net, layers["slave"], choices["slave"][layers["slave"]]))


# --------------------------------------------------------------
# Rotated placement: composing the block
# --------------------------------------------------------------

def turned(shapes, labels, dx, width, height):
    """Shapes and labels of a row of width turned by 180 degrees into the upper row, its left edge at dx."""
    moved = mirrored(shapes, dx, width, height, about_x=True, about_y=True)
    return moved, [Label(label.layer, label.text, dx + width - label.x, 2 * height - label.y) for label in labels]


def mirrored(shapes, dx, width, height, about_x=False, about_y=False):
    """Shapes of a piece of width mirrored about its vertical axis, its horizontal axis or both, placed at dx."""
    result = []
    for shape in shapes:
        b = shape.box
        left, right = (width - b.right, width - b.left) if about_y else (b.left, b.right)
        bottom, top = (2 * height - b.top, 2 * height - b.bottom) if about_x else (b.bottom, b.top)
        result.append(Shape(shape.layer, box(dx + left, bottom, dx + right, top), shape.net))
    return result


def frame_pieces(rules, frame, gaps, right, upper):
    """End caps at x = 0 and right, and fill from left to the far end cap, in one row of the block.
    The block draws its own rails, pins and outline, so the pieces' are dropped."""
    height, site = frame.height, frame.site
    cap_shapes, _ = endcap.layout(rules, frame)
    cap = endcap.SITES * site
    keep = lambda shapes: [shape for shape in shapes if shape.layer not in ("prBoundary", "Metal1.pin")]
    shapes = mirrored(keep(cap_shapes), 0, cap, height, about_x=upper)
    shapes += mirrored(keep(cap_shapes), right, cap, height, about_x=upper, about_y=True)
    for start, end in gaps:
        if end > start:
            fill_shapes, _ = fill.layout(rules, frame, sites=(end - start) // site)
            shapes += mirrored(keep(fill_shapes), start, end - start, height, about_x=upper)
    return shapes


def rails(frame, width):
    """VSS at the bottom and top edges and the shared VDD between the rows, with pins and labels."""
    half, height = frame.rail_half, frame.height
    shapes, labels = [], []
    for net, y in (("VSS", 0), ("VDD", height), ("VSS", 2 * height)):
        bar = box(0, y - half, width, y + half)
        shapes += [Shape("Metal1", bar, net), Shape("Metal1.pin", bar, net)]
        labels.append(Label("Metal1.text", net, width // 2, y))
    return shapes, labels


def link_shapes(rules, link, master_x, slave_x, height, jog):
    """Shapes of a link over the shared rail: the stubs' tips meet a jog at the rail's height, with a
    via stack where a stub's metal differs from the jog's."""
    half = rules.m2_width // 2
    shapes = []
    if master_x == slave_x:
        ends = [(link.master.layer, link.slave.layer, master_x)]
    else:
        shapes.append(Shape(jog, box(min(master_x, slave_x) - half, height - half,
                                     max(master_x, slave_x) + half, height + half), link.net))
        ends = [(end.layer, jog, x) for end, x in ((link.master, master_x), (link.slave, slave_x))]
    for first, second, x in ends:
        if first != second:
            low, high = sorted((first, second), key=METALS.index)
            shapes += stack(rules, x, height, link.net, low, high, wire=(first, second))
    return shapes


def jog_allowed(rules, link, master_x, slave_x, jog):
    """A jog that needs a via at either end is zero or at least two wires and a space long, so that the
    vias at its ends never merge."""
    vias = link.master.layer != link.slave.layer or (
        master_x != slave_x and jog not in (link.master.layer, link.slave.layer))
    return not (vias and 0 < abs(master_x - slave_x) < 2 * rules.m2_width + rules.m2_space)


def clashes(rules, new, others):
    """Whether a shape of new lies closer than its layer's space to a shape of another net in others, or
    leaves a notch under that space with the shapes of its own net around it."""
    table = spacing_table(rules)
    for shape in new:
        space = table.get((shape.layer, shape.layer))
        if space is None:
            continue
        reach = shape.box.enlarged(space - 1, space - 1)
        for other in others:
            if other.layer == shape.layer and other.net != shape.net and other.box.overlaps(reach):
                return True
    if not new:
        return False
    window = new[0].box
    for shape in new:
        window = window + shape.box
    window = window.enlarged(1000, 1000)
    for layer in {shape.layer for shape in new}:
        space = table.get((layer, layer))
        if space is None:
            continue
        own = db.Region()
        for shape in new + others:
            if shape.layer == layer and shape.net == new[0].net and shape.box.overlaps(window):
                own.insert(shape.box & window)
        if not own.merged().notch_check(space).is_empty():
            return True
    return False


def rotated(module, rules, frame):
    """Two rows: the master below and the slave above, turned by 180 degrees so that the rows share the
    VDD rail and every link between the halves crosses it as a vertical wire in each row, from its
    terminal to the rail, with a jog along the rail between them. A link from a lane near the rail is
    short, and one from a lane at the outer edge runs the row's height. Each row ends in an end cap at
    both sides, and fill squares the shorter row."""
    height, site = frame.height, frame.site
    halves = {"master": module.master, "slave": module.slave}
    rows = {side: Row(f"{module.NAME}_{side}", rules, frame) for side in halves}
    drawn = {side: build(rows[side]) for side, build in halves.items()}
    steps, joins = split(module, rows["master"], rows["slave"], drawn["master"], drawn["slave"])

    # Each row's own wires and nets first, in the slice's order or, where a net finds no lane, with
    # that net moved ahead on a row drawn again; the links' stubs then take a metal free above them
    for side, build in halves.items():
        order = list(steps[side])
        for attempt in range(len(order) + 1):
            if attempt:
                rows[side] = Row(f"{module.NAME}_{side}", rules, frame)
                drawn[side] = build(rows[side])
            try:
                for step in order:
                    failed = step
                    draw_step(rows[side], step)
            except RowError:
                order.remove(failed)
                order.insert(0, failed)
                continue
            break
        else:
            raise SynthError(f"{module.NAME}: the {side} row routes in no order tried")
    master_row, slave_row = rows["master"], rows["slave"]
    slave = drawn["slave"]
    links = [linked(master_row, slave_row, net, first, last) for net, first, last in joins]
    for net, name in slave.outputs.items():
        module.pin(slave_row, name, net)

    master_shapes, master_labels = tied(master_row, frame)
    slave_shapes, slave_labels = tied(slave_row, frame)
    drop = lambda shapes: [shape for shape in shapes if shape.layer != "prBoundary"
                           and not (shape.layer == "Metal1.pin" and shape.net in ("VDD", "VSS"))]
    drop_labels = lambda labels: [label for label in labels if label.text not in ("VDD", "VSS")]
    cap = endcap.SITES * site

    # The rows' offsets that give the shortest links with no clash over the rail; either row may be
    # moved right of the other
    best = None
    for shift in range(-slave_row.width - REACH_SITES * site, master_row.width + REACH_SITES * site + 1, site):
        master_at, slave_at = cap + max(0, -shift), cap + max(0, shift)
        lower = [shape.moved(master_at, 0) for shape in drop(master_shapes)]
        upper, _ = turned(drop(slave_shapes), [], slave_at, slave_row.width, height)
        placed, cost = [], 0
        for link in links:
            master_x = master_at + master_row.column(link.master.column).x + link.master.x
            slave_x = slave_at + slave_row.width - (slave_row.column(link.slave.column).x + link.slave.x)
            cost += abs(master_x - slave_x)
            for jog in JOG_LAYERS:
                if not jog_allowed(rules, link, master_x, slave_x, jog):
                    continue
                shapes = link_shapes(rules, link, master_x, slave_x, height, jog)
                if not clashes(rules, shapes, lower + upper + placed):
                    placed += shapes
                    break
            else:
                cost = None
                break
        if cost is None:
            continue
        width = max(master_at + master_row.width, slave_at + slave_row.width) + cap
        if best is None or (cost, width) < best[:2]:
            best = (cost, width, master_at, slave_at, lower, placed)
    if best is None:
        raise SynthError(f"{module.NAME}: no offset of the rows joins the halves without a clash")
    cost, width, master_at, slave_at, lower, placed = best

    # Block: rows, end caps, fill, rails and outline
    upper, upper_labels = turned(drop(slave_shapes), drop_labels(slave_labels), slave_at, slave_row.width, height)
    shapes = lower + upper + placed
    labels = [Label(label.layer, label.text, label.x + master_at, label.y) for label in drop_labels(master_labels)]
    labels += upper_labels
    shapes += frame_pieces(rules, frame, [(cap, master_at), (master_at + master_row.width, width - cap)],
                           width - cap, upper=False)
    shapes += frame_pieces(rules, frame, [(cap, slave_at), (slave_at + slave_row.width, width - cap)],
                           width - cap, upper=True)
    rail_shapes, rail_labels = rails(frame, width)
    shapes += rail_shapes + [Shape("prBoundary", box(0, 0, width, 2 * height))]
    return shapes, labels + rail_labels


def layout(rules, frame, divider):
    """(shapes, labels) of a divider's rotated placement; divider names its slice module."""
    return rotated(importlib.import_module(divider), rules, frame)
