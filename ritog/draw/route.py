# ==============================================================
# route.py  Lane router for the nets of a slice row
# ==============================================================

from dataclasses import dataclass

from ritog.draw.row import RowError, Wire, least_length
from ritog.draw.shapes import Shape, centred

LAYERS = ("Metal2", "Metal3")

# Search nodes tried before the router gives up
TRIES = 20000


@dataclass
class Choice:
    layer: str
    lane:  str
    cells: dict      # (layer, lane, column index): net
    cost:  int
    ends:  dict      # terminal column: the end that the search reserved


class Router:
    """Gives each net one trunk on a Metal2 or Metal3 lane, with a branch at each terminal.

    A terminal is a column that has an end for the net in some lane (a strap
    covers several lanes, a gate pad one). A terminal whose end lies in the
    trunk's lane takes a via there; any other takes a branch on the trunk's
    layer from its nearest end. Two nets never share a (layer, lane, column)
    cell; the compactor then spaces columns that sit side by side."""

    def __init__(self, row):
        self.row = row
        self.order = list(row.plan.lanes)
        self.index = {column.name: position for position, column in enumerate(row.columns)}
        self.taken = {}
        self._occupied()

    # ----------------------------------------------------------
    # Cells already taken by drawn shapes and wires
    # ----------------------------------------------------------

    def _band(self, lane):
        rules, y = self.row.rules, self.row.plan.lanes[lane]
        reach = rules.m2_pad_long // 2 + rules.m2_space
        return y - reach, y + reach

    def _occupied(self):
        for position, column in enumerate(self.row.columns):
            for shape in column.shapes:
                if shape.layer not in LAYERS:
                    continue
                for lane in self.order:
                    low, high = self._band(lane)
                    if shape.box.top > low and shape.box.bottom < high:
                        self.taken[(shape.layer, lane, position)] = shape.net
        for wire in self.row.wires:
            if wire.layer in LAYERS:
                first, last = sorted((self.index[wire.first], self.index[wire.last]))
                for position in range(first, last + 1):
                    self.taken[(wire.layer, wire.lane, position)] = wire.net

    # ----------------------------------------------------------
    # Candidates
    # ----------------------------------------------------------

    def _ends(self, name, net):
        lanes = [lane for lane, (_, owner) in self.row.column(name).ends.items() if owner == net]
        if not lanes:
            raise RowError(f"{self.row.name}: {name} has no end for net {net}")
        return lanes

    def _nearest(self, name, net, lane):
        """The end of a terminal nearest a lane."""
        return min(self._ends(name, net), key=lambda other: abs(self.order.index(other) - self.order.index(lane)))

    def _choice(self, net, terminals, layer, lane):
        positions = [self.index[name] for name in terminals]
        cells, cost, ends = {}, 0, {}
        for position in range(min(positions), max(positions) + 1):
            cells[(layer, lane, position)] = net
        for name in terminals:
            position, end = self.index[name], self._nearest(name, net, lane)
            ends[name] = end
            low, high = sorted((self.order.index(end), self.order.index(lane)))
            for step in range(low, high + 1):
                cells[(layer, self.order[step], position)] = net
            cells[("Metal2", end, position)] = net
            if layer == "Metal3":
                cells[("Metal3", end, position)] = net
            cost += 10 * (high - low)
        cost += (max(positions) - min(positions)) + (50 if layer == "Metal3" else 0)
        return Choice(layer, lane, cells, cost, ends)

    def _free(self, choice, taken):
        return all(taken.get(cell, net) == net for cell, net in choice.cells.items())

    def route(self, nets):
        """nets: {net: [column names]}. Each net is wired as a chain of two-terminal trunks,
        left to right; trunks of one net may share cells. Returns [(net, pair, Choice)]."""
        pieces = []
        for net, terminals in nets.items():
            ordered = sorted(dict.fromkeys(terminals), key=lambda name: self.index[name])
            pieces += [(net, pair) for pair in zip(ordered, ordered[1:])]
        span = lambda piece: self.index[piece[1][1]] - self.index[piece[1][0]]
        pending = sorted(pieces, key=lambda piece: -span(piece))
        self.tries = 0
        found = self._search(pending, dict(self.taken), [])
        if found is None:
            raise RowError(f"{self.row.name}: no lane assignment routes {', '.join(sorted(nets))}"
                           + (f" within {TRIES} tries" if self.tries >= TRIES else ""))
        for net, pair, choice in found:
            self._draw(net, list(pair), choice)
        return found

    def _search(self, pending, taken, chosen):
        if not pending:
            return chosen
        self.tries += 1
        if self.tries >= TRIES:
            return None
        (net, pair), rest = pending[0], pending[1:]
        candidates = [self._choice(net, list(pair), layer, lane) for layer in LAYERS for lane in self.order]
        for choice in sorted(candidates, key=lambda choice: choice.cost):
            if not self._free(choice, taken):
                continue
            found = self._search(rest, {**taken, **choice.cells}, chosen + [(net, pair, choice)])
            if found is not None:
                return found
        return None

    # ----------------------------------------------------------
    # Drawing
    # ----------------------------------------------------------

    def _draw(self, net, terminals, choice):
        row, rules, lanes = self.row, self.row.rules, self.row.plan.lanes
        edges = (lanes["BL"], lanes["TL"])
        placed = {}
        for name in terminals:
            # The end that the search reserved: a link drawn before may have
            # added a nearer one, whose cells the search did not hold free
            column = row.column(name)
            end = choice.ends[name]
            dx = column.ends[end][0]
            y_end, y_trunk = lanes[end], lanes[choice.lane]
            upright = column.kind in ("contact", "pin") and y_end not in edges
            width, height = ((rules.via1_pad_short, rules.via1_pad_long) if upright
                             else (rules.via1_pad_long, rules.via1_pad_short))
            if column.kind == "gate":
                # A gate pad carries no other Metal1, so its via pad alone meets M1.d.
                width = max(width, least_length(rules, rules.m1_area, height))
            column.shapes.append(Shape("Metal1", centred(dx, y_end, width, height), net))
            column.shapes.append(Shape("Via1", centred(dx, y_end, rules.via1, rules.via1), net))
            if choice.layer == "Metal3":
                # The Metal2 pad between the two vias stands alone, so it meets Mn.d by itself.
                m2 = centred(dx, y_end, least_length(rules, rules.m2_area, rules.m2_pad_short), rules.m2_pad_short)
            elif y_end != y_trunk:
                m2 = centred(dx, y_end, rules.m2_pad_short, rules.m2_pad_long)
            else:
                m2 = centred(dx, y_end, rules.m2_pad_long, rules.m2_pad_short)
            column.shapes.append(Shape("Metal2", m2, net))
            if choice.layer == "Metal3":
                column.shapes.append(Shape("Via2", centred(dx, y_end, rules.via2, rules.via2), net))
                m3 = (centred(dx, y_end, rules.via2_pad_short, rules.via2_pad_long) if y_end != y_trunk
                      else centred(dx, y_end, rules.via2_pad_long, rules.via2_pad_short))
                column.shapes.append(Shape("Metal3", m3, net))
            if y_end != y_trunk:
                low, high = sorted((y_end, y_trunk))
                half = rules.m2_width // 2
                column.shapes.append(Shape(choice.layer, centred(dx, (low + high) // 2, 2 * half,
                                                                 high - low + rules.m2_pad_short), net))
            column.ends.setdefault(choice.lane, (dx, net))
            placed[name] = dx
        ordered = sorted(terminals, key=lambda name: self.index[name])
        row.wires.append(Wire(choice.layer, choice.lane, net, ordered[0], ordered[-1],
                              placed[ordered[0]], placed[ordered[-1]]))
        row.merge_pads()
