# ==============================================================
# row.py  Device columns compacted into one slice row
# ==============================================================

from dataclasses import dataclass, field

from ritog.draw import primitives
from ritog.draw.shapes import Label, Shape, box, centred
from ritog.frame import Plan


class RowError(Exception):
    pass


# Net of a stack node between two gates: diffusion without a contact
INTERNAL = "~"


# --------------------------------------------------------------
# Spacing between shapes of two columns
# --------------------------------------------------------------

def spacing_table(rules):
    """{(layer, layer): least space}, both orders."""
    table = {
        ("Activ", "Activ"):     rules.activ_space,
        ("GatPoly", "GatPoly"): rules.poly_space,
        ("GatPoly", "Activ"):   rules.poly_to_activ,
        ("Cont", "Cont"):       rules.cont_space,
        ("Cont", "GatPoly"):    rules.cont_to_gate,
        ("PolyCont", "Activ"):  rules.poly_cont_to_activ,
        ("PolyCont", "Cont"):   rules.cont_space,
        ("PolyCont", "PolyCont"): rules.cont_space,
        ("Metal1", "Metal1"):   rules.m1_space,
        ("Via1", "Via1"):       rules.via1_space,
        ("Metal2", "Metal2"):   rules.m2_space,
        ("Via2", "Via2"):       rules.via2_space,
        ("Metal3", "Metal3"):   rules.m2_space,
        ("Via3", "Via3"):       rules.via2_space,
        ("Metal4", "Metal4"):   rules.m2_space,
    }
    table.update({(b, a): space for (a, b), space in table.items()})
    return table


# Half the same-layer space, kept clear of the cell's side edges
EDGE_LAYERS = {"Activ": "Activ", "GatPoly": "GatPoly", "Cont": "Cont", "PolyCont": "Cont",
               "Metal1": "Metal1", "Via1": "Via1", "Metal2": "Metal2", "Via2": "Via2", "Metal3": "Metal3",
               "Via3": "Via3", "Metal4": "Metal4"}


def least_length(rules, area, side):
    """The least length that gives a pad of this side the area, on an even grid."""
    step = 2 * rules.grid
    length = -(-area // side)
    return length + (-length) % step


def exempt(first, second):
    """Shapes that may lie closer than the table: one merge group, or a gate over its own run."""
    if first.group is not None and first.group == second.group:
        return True
    if first.layer == "Activ" and second.layer == "Activ":
        return bool(first.runs & second.runs)
    if {first.layer, second.layer} == {"GatPoly", "Activ"}:
        return bool(first.runs & second.runs)
    return False


# --------------------------------------------------------------
# Columns
# --------------------------------------------------------------

@dataclass
class Column:
    name:   str
    kind:   str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    align:  bool = False
    x:      int = 0
    # lane: (x offset, net) of the via or pad that a lane wire reaches
    ends:   dict = field(default_factory=dict)
    n_run:  object = None
    p_run:  object = None


@dataclass
class Wire:
    layer:      str
    lane:       str
    net:        str
    first:      str
    last:       str
    first_dx:   int | None = None
    last_dx:    int | None = None


class Row:
    """A slice row: columns placed left to right at the least legal pitch."""

    def __init__(self, name, rules, frame):
        self.name, self.rules, self.frame = name, rules, frame
        self.plan = Plan(frame, rules)
        self.columns, self.wires = [], []
        self.n_width = self.p_width = None
        self.n_run = self.p_run = None
        self.run_count = 0
        self.last_kind = {}
        self.width = None

    # ----------------------------------------------------------
    # Column builders
    # ----------------------------------------------------------

    def widths(self, n=None, p=None):
        """NMOS and PMOS finger widths in nm for the columns that follow."""
        if n is not None:
            self.n_width = n
        if p is not None:
            self.p_width = p
        return self

    def _run(self, side, present, contact=False):
        """The run id of a column on one side, starting a new run where the last one ended.

        Two contact columns in a row never share a diffusion: the second starts a new run."""
        current = self.n_run if side == "n" else self.p_run
        last = self.last_kind.get(side)
        self.last_kind[side] = "contact" if contact else "other"
        if not present:
            current = None
        elif current is None or (contact and last == "contact"):
            self.run_count += 1
            current = (side, self.run_count)
        if side == "n":
            self.n_run = current
        else:
            self.p_run = current
        return current

    def _extent(self, run):
        """(bottom, top) of a run's diffusion at the widths now set."""
        side = run[0]
        return self._span(side, self.n_width if side == "n" else self.p_width)

    def _span(self, side, width):
        plan = self.plan
        if side == "n":
            if plan.n_bottom + width > plan.n_top:
                raise RowError(f"{self.name}: NMOS of {width} nm does not fit under {plan.n_top}")
            return plan.n_bottom, plan.n_bottom + width
        if plan.p_top - width < plan.p_bottom:
            raise RowError(f"{self.name}: PMOS of {width} nm does not fit over {plan.p_bottom}")
        return plan.p_top - width, plan.p_top

    def _contacts(self, bottom, top):
        """y of the contacts in a diffusion from bottom to top, centred."""
        rules = self.rules
        usable = top - bottom - 2 * rules.cont_in_activ
        count = max(1, (usable + rules.cont_space) // rules.cont_pitch)
        if usable < rules.cont:
            raise RowError(f"{self.name}: diffusion of {top - bottom} nm holds no contact")
        span = count * rules.cont + (count - 1) * rules.cont_space
        start = bottom + rules.cont_in_activ + (usable - span) // 2
        start -= start % rules.grid
        return [start + index * rules.cont_pitch + rules.cont // 2 for index in range(count)]

    def _fill_area(self, span, width):
        """Lengthen a strap span about its middle to the least Metal1 area (M1.d)."""
        short = least_length(self.rules, self.rules.m1_area, width) - (span[1] - span[0])
        if short > 0:
            span[0] -= short // 2
            span[1] += short - short // 2

    def _via(self, column, x, y, net, pad_m1=None, upright=False):
        """Via1 with its Metal1 and Metal2 pads at (x, y) of a column.

        The Metal2 pad takes its endcaps along x, or along y where upright."""
        rules = self.rules
        via, long, short = rules.via1, rules.via1_pad_long, rules.via1_pad_short
        m2_long, m2_short = rules.m2_pad_long, rules.m2_pad_short
        shapes = column.shapes
        shapes.append(Shape("Metal1", pad_m1 or centred(x, y, short, long), net))
        shapes.append(Shape("Via1", centred(x, y, via, via), net))
        shapes.append(Shape("Metal2", centred(x, y, m2_short, m2_long) if upright
                            else centred(x, y, m2_long, m2_short), net))

    def contact(self, name, n=None, p=None, through=False, supply=False,
                reach=(), vias=(), align=False, pin=None):
        """A source-drain column: contacts on the NMOS (net n) and PMOS (net p).

        through joins both straps over the middle lane; supply takes them to the
        rails, or only one side's where it is "n" or "p"; reach extends a strap
        into lanes; vias puts a via at each lane."""
        rules, plan = self.rules, self.plan
        column = Column(name, "contact", align=align)
        column.n_run = self._run("n", n is not None, contact=n not in (None, INTERNAL))
        column.p_run = self._run("p", p is not None, contact=p not in (None, INTERNAL))
        strap_half, half_cont = rules.m1_width // 2, rules.cont // 2
        activ_half = half_cont + rules.cont_in_activ
        spans = {}
        for side, net, run in (("n", n, column.n_run), ("p", p, column.p_run)):
            if net is None:
                continue
            bottom, top = self._extent(run)
            column.shapes.append(Shape("Activ", box(-activ_half, bottom, activ_half, top), net,
                                       runs=frozenset([run])))
            if net == INTERNAL:
                continue
            centres = self._contacts(bottom, top)
            for y in centres:
                column.shapes.append(Shape("Cont", centred(0, y, rules.cont, rules.cont), net))
            spans[side] = [centres[0] - half_cont - rules.m1_endcap,
                           centres[-1] + half_cont + rules.m1_endcap]

        lanes, edge_lanes = plan.lanes, (plan.bl, plan.tl)
        for lane in list(reach) + list(vias):
            y = lanes[lane]
            side = "n" if y < plan.ml or (y == plan.ml and "n" in spans) else "p"
            if side not in spans:
                side = "n" if "n" in spans else "p"
            if side not in spans:
                raise RowError(f"{self.name}/{name}: no strap reaches lane {lane}")
            # BL and TL pads lie along the rail, so the strap stops at the pad's edge.
            reach_y = rules.via1_pad_short // 2 if y in edge_lanes else rules.via1_pad_long // 2
            spans[side] = [min(spans[side][0], y - reach_y), max(spans[side][1], y + reach_y)]
        railed = "np" if supply is True else (supply or "")
        if "n" in spans and "n" in railed:
            spans["n"][0] = 0
        if "p" in spans and "p" in railed:
            spans["p"][1] = self.frame.height
        if through:
            if not (n and p and n == p and n != INTERNAL):
                raise RowError(f"{self.name}/{name}: a through strap needs one net on both rows")
            spans = {"n": [spans["n"][0], spans["p"][1]]}
        if pin:
            strap_half = rules.via1_pad_short // 2
        for side, span in spans.items():
            self._fill_area(span, 2 * strap_half)
        for side, (low, high) in spans.items():
            net = n if side == "n" else p
            column.shapes.append(Shape("Metal1", box(-strap_half, low, strap_half, high), net))
            column.ends.update({lane: (0, net) for lane, y in lanes.items() if low <= y <= high})

        # Via pads closer than M1.b along one strap are joined, to leave no notch.
        pads = []
        for lane in sorted(vias, key=lambda lane: lanes[lane]):
            y = lanes[lane]
            net = n if (n not in (None, INTERNAL) and (through or y <= plan.ml or p in (None, INTERNAL))) else p
            if y in edge_lanes:
                pad = centred(0, y, rules.via1_pad_long, rules.via1_pad_short)
            else:
                pad = centred(0, y, rules.via1_pad_short, rules.via1_pad_long)
            if pads and pads[-1][1] == net and pad.bottom - pads[-1][0].top < rules.m1_space \
                    and pad.width() == pads[-1][0].width():
                pads[-1][0] = pads[-1][0] + pad
            else:
                pads.append([pad, net])
            self._via(column, 0, y, net, pad)
        column.shapes = [shape for shape in column.shapes
                         if not (shape.layer == "Metal1" and any(shape.box.inside(pad) and shape.box != pad
                                                                for pad, _ in pads))]
        column.shapes += [Shape("Metal1", pad, net) for pad, net in pads]
        if pin:
            low, high = (spans["n"] if "n" in spans else spans["p"])
            column.shapes.append(Shape("Metal1.pin", box(-strap_half, low, strap_half, high), pin))
            column.labels.append(Label("Metal1.text", pin, 0, plan.ml))
        self.columns.append(column)
        return column

    def gate(self, name, n=None, p=None, pads=(), align=False):
        """A gate column. pads: (piece, lane, dx, via) with piece 'n', 'p' or 'np'."""
        rules, plan = self.rules, self.plan
        column = Column(name, "gate", align=align)
        column.n_run, column.p_run = self._run("n", n is not None), self._run("p", p is not None)
        if n is not None and p is not None and n == p:
            pieces = {"np": (n, [column.n_run, column.p_run])}
        else:
            pieces = {side: (net, [run]) for side, net, run in
                      (("n", n, column.n_run), ("p", p, column.p_run)) if net is not None}
        half_gate, half_pad = rules.gate_length // 2, rules.poly_pad // 2
        for piece, (net, runs) in pieces.items():
            extents = [self._extent(run) for run in runs]
            low = min(bottom for bottom, _ in extents) - rules.poly_endcap
            high = max(top for _, top in extents) + rules.poly_endcap
            runs_tag = frozenset(runs)
            for run, (bottom, top) in zip(runs, extents):
                column.shapes.append(Shape("Activ", box(-half_gate, bottom, half_gate, top), net,
                                           runs=frozenset([run])))
            placed = [(lane, dx, via) for owner, lane, dx, via in pads if owner == piece]
            if not placed:
                raise RowError(f"{self.name}/{name}: gate piece {piece} has no contact")
            for lane, dx, via in placed:
                y = plan.lanes[lane]
                low, high = min(low, y - half_pad), max(high, y + half_pad)
                column.shapes.append(Shape("GatPoly", centred(dx, y, rules.poly_pad, rules.poly_pad),
                                           net, group=("pad", name, piece), runs=runs_tag))
                if dx:
                    # An offset pad is joined to its gate by a block as tall as the pad.
                    column.shapes.append(Shape("GatPoly", box(-half_gate if dx > 0 else half_gate, y - half_pad,
                                                              dx, y + half_pad),
                                               net, group=("pad", name, piece), runs=runs_tag))
                column.shapes.append(Shape("PolyCont", centred(dx, y, rules.cont, rules.cont), net))
                if via:
                    wide = max(least_length(rules, rules.m1_area, rules.via1_pad_short), rules.via1_pad_long)
                    self._via(column, dx, y, net, centred(dx, y, wide, rules.via1_pad_short))
                else:
                    column.shapes.append(Shape("Metal1", centred(dx, y, rules.cont + 2 * rules.m1_endcap,
                                                                 rules.cont), net))
                column.ends[lane] = (dx, net)
            column.shapes.append(Shape("GatPoly", box(-half_gate, low, half_gate, high), net,
                                       group=("pad", name, piece), runs=runs_tag))
        self.columns.append(column)
        return column

    def inverter(self, name, gate, out, fingers=1, lane="ML", supply_first=True):
        """An inverter of several fingers: supply and output contacts alternate
        between gates, so that every second contact is the output."""
        if fingers < 1:
            raise RowError(f"{self.name}/{name}: an inverter needs a finger")
        nets = [("VSS", "VDD"), (out, out)]
        if not supply_first:
            nets.reverse()
        for index in range(fingers + 1):
            n, p = nets[index % 2]
            if (n, p) == ("VSS", "VDD"):
                self.contact(f"{name}_c{index}", n, p, supply=True)
            else:
                self.contact(f"{name}_c{index}", n, p, through=True)
            if index < fingers:
                self.gate(f"{name}_g{index}", gate, gate, pads=[("np", lane, 0, False)])
        return self

    def pin(self, name, net, low, high, lanes=(), align=True):
        """A Metal1 bar pin at its own column, from lane low to lane high."""
        rules, plan = self.rules, self.plan
        column = Column(name, "pin", align=align)
        column.n_run, column.p_run = self._run("n", False), self._run("p", False)
        reach = {lane: rules.via1_pad_short // 2 if lane in ("BL", "TL") else rules.via1_pad_long // 2
                 for lane in plan.lanes}
        bottom = plan.lanes[low] - reach[low]
        top = plan.lanes[high] + reach[high]
        half = rules.via1_pad_short // 2
        bar = box(-half, bottom, half, top)
        column.shapes.append(Shape("Metal1", bar, net))
        column.shapes.append(Shape("Metal1.pin", bar, net))
        column.labels.append(Label("Metal1.text", net, 0, (bottom + top) // 2))
        column.ends.update({lane: (0, net) for lane, y in plan.lanes.items() if bottom <= y <= top})
        for lane in lanes:
            self._via(column, 0, plan.lanes[lane], net, upright=True)
        self.columns.append(column)
        return column

    def dogleg(self, column_name, net, first, last, dx=0):
        """A Metal2 jog in a column from lane first to lane last."""
        rules, lanes = self.rules, self.plan.lanes
        column = self.column(column_name)
        low, high = sorted((lanes[first], lanes[last]))
        half = rules.m2_width // 2
        column.shapes.append(Shape("Metal2", box(dx - half, low - rules.m2_pad_short // 2,
                                                 dx + half, high + rules.m2_pad_short // 2), net))
        for lane in (first, last):
            column.ends.setdefault(lane, (dx, net))
        return column

    def wire(self, layer, lane, net, first, last):
        """A lane wire from one column's end to another's."""
        for name in (first, last):
            ends = self.column(name).ends
            if lane not in ends or ends[lane][1] != net:
                raise RowError(f"{self.name}: {name} has no {net} end in lane {lane}")
        self.wires.append(Wire(layer, lane, net, first, last))

    def merge_pads(self):
        """Join same-net Metal1 pads of one column that lie closer than M1.b, leaving no notch."""
        space = self.rules.m1_space
        for column in self.columns:
            merged = True
            while merged:
                merged = False
                pads = [shape for shape in column.shapes if shape.layer == "Metal1"]
                for first in pads:
                    for second in pads:
                        if first is second or first.net != second.net:
                            continue
                        a, b = first.box, second.box
                        same_x = a.left == b.left and a.right == b.right
                        gap = max(a.bottom - b.top, b.bottom - a.top)
                        if same_x and 0 < gap < space:
                            column.shapes.remove(first)
                            column.shapes.remove(second)
                            column.shapes.append(Shape("Metal1", a + b, first.net))
                            merged = True
                            break
                    if merged:
                        break

    def column(self, name):
        for column in self.columns:
            if column.name == name:
                return column
        raise RowError(f"{self.name}: no column {name}")

    # ----------------------------------------------------------
    # Placement
    # ----------------------------------------------------------

    def _beside_gate(self, before, first, column, second):
        """Where a gate's poly meets a wider diffusion of its own run, the part of that
        diffusion above or below the gate's own still keeps Gat.d from the poly."""
        if {first.layer, second.layer} != {"GatPoly", "Activ"}:
            return []
        poly_column, activ = (before, second) if first.layer == "GatPoly" else (column, first)
        (run,) = activ.runs
        own = [shape.box for shape in poly_column.shapes if shape.layer == "Activ" and run in shape.runs]
        if not own:
            return []
        low, high = min(piece.bottom for piece in own), max(piece.top for piece in own)
        area = activ.box
        pieces = []
        if area.bottom < low:
            pieces.append(box(area.left, area.bottom, area.right, min(low, area.top)))
        if area.top > high:
            pieces.append(box(area.left, max(high, area.bottom), area.right, area.top))
        return [(first.box, piece) if first.layer == "GatPoly" else (piece, second.box) for piece in pieces]

    def place(self):
        """Give every column the least x that keeps it clear of the columns before it."""
        rules, table, grid = self.rules, spacing_table(self.rules), self.rules.grid
        edge = {layer: -(-table[(same, same)] // (2 * grid)) * grid for layer, same in EDGE_LAYERS.items()}
        placed = []
        for column in self.columns:
            x = max([edge[shape.layer] - shape.box.left for shape in column.shapes if shape.layer in edge] + [0])
            for before in placed:
                for first in before.shapes:
                    for second in column.shapes:
                        space = table.get((first.layer, second.layer))
                        if space is None:
                            continue
                        pairs = [(first.box, second.box)]
                        if exempt(first, second):
                            pairs = self._beside_gate(before, first, column, second)
                        for left, right in pairs:
                            gap_y = max(left.bottom - right.top, right.bottom - left.top)
                            if gap_y < space:
                                x = max(x, before.x + left.right + space - right.left)
            if placed and all(shape.layer == "Activ" and shape.net == INTERNAL for shape in column.shapes):
                # A stack node alone has nothing that spaces it, so it goes between its two gates
                x = max(x, placed[-1].x + rules.gate_length // 2 + rules.poly_space // 2)
            x = -(-x // grid) * grid
            if column.align:
                site, offset = self.frame.site, self.frame.site // 2
                x += (offset - x) % site
            column.x = x
            placed.append(column)
        right = max(column.x + shape.box.right + edge[shape.layer]
                    for column in self.columns for shape in column.shapes if shape.layer in edge)
        self.width = -(-right // self.frame.site) * self.frame.site
        return self

    # ----------------------------------------------------------
    # Drawing
    # ----------------------------------------------------------

    def runs(self):
        """{run: [(left, right, bottom, top)]} of every diffusion run, column by column, left to right."""
        found = {}
        for column in self.columns:
            for shape in column.shapes:
                if shape.layer == "Activ":
                    (run,) = shape.runs
                    found.setdefault(run, []).append((column.x + shape.box.left, column.x + shape.box.right,
                                                      shape.box.bottom, shape.box.top))
        return {run: sorted(boxes) for run, boxes in found.items()}

    def diffusion(self, boxes):
        """A run's Activ: each column's box, joined to the next at the smaller of the two widths."""
        drawn = [box(*corners[:2], *corners[2:]) for corners in
                 [(left, bottom, right, top) for left, right, bottom, top in boxes]]
        for (l0, r0, b0, t0), (l1, r1, b1, t1) in zip(boxes, boxes[1:]):
            drawn.append(box(r0, max(b0, b1), l1, min(t0, t1)))
        return drawn

    def shapes(self):
        """Every shape and label of the placed row, in cell coordinates."""
        if self.width is None:
            self.place()
        rules, plan = self.rules, self.plan
        shapes, labels = [], []
        for column in self.columns:
            for shape in column.shapes:
                if shape.layer == "Activ":
                    continue
                layer = "Cont" if shape.layer == "PolyCont" else shape.layer
                shapes.append(Shape(layer, shape.box.moved(column.x, 0), shape.net))
            labels += [Label(label.layer, label.text, label.x + column.x, label.y) for label in column.labels]
        for run, boxes in self.runs().items():
            shapes += [Shape("Activ", piece, None) for piece in self.diffusion(boxes)]
        table = spacing_table(rules)
        for wire in self.wires:
            first, last = self.column(wire.first), self.column(wire.last)
            x0 = first.x + (first.ends[wire.lane][0] if wire.first_dx is None else wire.first_dx)
            x1 = last.x + (last.ends[wire.lane][0] if wire.last_dx is None else wire.last_dx)
            y = plan.lanes[wire.lane]
            height = rules.m1_width if wire.layer == "Metal1" else rules.m2_width
            drawn = Shape(wire.layer, centred((x0 + x1) // 2, y, abs(x1 - x0), height), wire.net)
            reach = drawn.box.enlarged(table[(wire.layer, wire.layer)] - 1, table[(wire.layer, wire.layer)] - 1)
            for other in shapes:
                if other.layer == wire.layer and other.net != wire.net and other.box.overlaps(reach):
                    raise RowError(f"{self.name}: the {wire.net} wire in lane {wire.lane} from {wire.first} "
                                   f"to {wire.last} runs into {other.net} at {other.box}")
            shapes.append(drawn)
        return shapes, labels


def cmos_slice(row, frame):
    """Shapes and labels of a placed row inside the CMOS frame."""
    if row.width is None:
        row.place()
    shapes, labels = row.shapes()
    rail_shapes, rail_labels = primitives.rails(frame, row.width)
    shapes += rail_shapes + primitives.wells(frame, row.width) + primitives.boundary(frame, row.width)
    shapes += primitives.tie_implant(row.rules, frame, row.width)
    return shapes, labels + rail_labels
