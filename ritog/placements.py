# ==============================================================
# placements.py  Linear and rotated placements of the dividers compared
# ==============================================================

import argparse
import importlib
import math
import re
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ritog import ROOT, slices, synth
from ritog.characterise import divide, kit, pool
from ritog.derived import derive
from ritog.draw.row import Row
from ritog.files import replace
from ritog.frame import FRAME, FrameError
from ritog.rules import RuleError, load
from ritog.views import lef

# kind: (slice module, linear cell, rotated cell), from the library's rotated placements
DIVIDERS = {slices.kind(name): (options["divider"], name.removesuffix("_rot"), name)
            for name, (_, _, options) in slices.LIBRARY.items() if "divider" in options}
PLACEMENTS = ("linear", "rotated")
CORNERS    = ("typ_1p20V_25C", "slow_1p08V_125C")
SLEW       = 0.25
CORES      = 4

WIRING     = ("Metal2", "Metal3", "Metal4")
CONDUCTORS = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4")
HALO       = 1.0        # um, reach of the coupling to other nets
LIMIT      = 1.5        # extracted over estimated capacitance, either way

EXTRACTED    = ROOT / "build" / "extracted"
EXTRACTED_RC = ROOT / "build" / "extracted_rc"
RUNS         = ROOT / "build" / "placements"
CONFIG       = "signoff/ritog.toml"
DOCUMENT     = ROOT / "doc" / "placements.rst"

# Magic's style of the typical capacitances, which signoff extracts with
CAPACITANCE_STYLE = "variants ()"
# layer: Magic's type list
MAGIC_TYPES = {"GatPoly": "allpoly", "Metal1": "allm1", "Metal2": "allm2", "Metal3": "allm3", "Metal4": "allm4"}

# Bisection on a log scale between the ends of the search
SEARCH_STEP = (divide.SEARCH_HIGH / divide.SEARCH_LOW) ** (0.5 ** divide.SEARCH_STEPS)

# SPICE scale suffixes, longest first
SCALES = (("meg", 1e6), ("a", 1e-18), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
          ("k", 1e3), ("g", 1e9), ("t", 1e12))

RATE_LINE = re.compile(r"^ritog rate: maximum toggle rate (\S+) GHz(?: \((.*)\))?, specified (\S+) GHz$", re.M)
LOOP_LINE = re.compile(r"^ritog rate: second path 1/\(tCQ \+ tsu\) (\S+) GHz, tCQ (\S+) ps to the fed-back net, "
                       r"tsu (\S+) ps( \(the bottom of its search, so at most this\))?$", re.M)


class PlacementError(Exception):
    pass


# --------------------------------------------------------------
# Drawing
# --------------------------------------------------------------

def links(module, rules, frame):
    """Nets that join the master and the slave, as the rotated placement splits them."""
    rows = {side: Row(f"{module.NAME}_{side}", rules, frame) for side in ("master", "slave")}
    master, slave = module.master(rows["master"]), module.slave(rows["slave"])
    _, joined = synth.split(module, rows["master"], rows["slave"], master, slave)
    if not joined:
        raise PlacementError(f"{module.NAME}: the halves share no net")
    return [net for net, _, _ in joined]


def drawing(module, placement, rules, frame):
    place = {"linear": synth.linear, "rotated": synth.rotated}[placement]
    shapes, _ = place(module, rules, frame)
    return shapes


def region(shapes, layer, net=None, others=False):
    """Merged shapes of net on layer, or of every other net with others."""
    boxes = [shape.box for shape in shapes if shape.layer == layer and (shape.net != net if others else shape.net == net)]
    return db.Region(boxes).merged()


def outline(shapes, name):
    boxes = [shape.box for shape in shapes if shape.layer == "prBoundary"]
    if len(boxes) != 1:
        raise PlacementError(f"{name}: {len(boxes)} outlines drawn, not one")
    return boxes[0]


def gds_outline(path, name):
    """The box of the prBoundary of cell name in a GDS file, read as the LEF writer reads it."""
    try:
        layout, cell = lef.load_cell(path, name)
        return lef.outline(layout, cell, name)
    except lef.LefError as error:
        raise PlacementError(str(error)) from None


def drawn_length(shapes, net, width):
    """um of wire of width that has the area of the net's merged Metal2 to Metal4 shapes."""
    area = sum(region(shapes, layer, net).area() for layer in WIRING)
    if area == 0:
        raise PlacementError(f"net {net} has no wiring on {', '.join(WIRING)}")
    return area / width / 1000


# --------------------------------------------------------------
# Extracted netlists
# --------------------------------------------------------------

@dataclass
class Element:
    name:  str
    nodes: list
    value: float = None     # farads or ohms of a capacitor or resistor


@dataclass
class Netlist:
    path:     Path
    ports:    list
    elements: list = field(default_factory=list)


def spice_number(word, where):
    text = word.lower()
    for suffix, scale in SCALES:
        if text.endswith(suffix) and text[:-len(suffix)]:
            text, factor = text[:-len(suffix)], scale
            break
    else:
        factor = 1.0
    try:
        value = float(text) * factor
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PlacementError(f"{where}: {word!r} is not a number")
    return value


def read_netlist(path, name):
    """The elements of .subckt name in a flat extracted netlist."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PlacementError(f"{path}: cannot read the netlist ({error})") from None

    # Continuation lines joined, comments dropped
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+":
            if not lines:
                raise PlacementError(f"{path}:{number}: continuation before any line")
            lines[-1][1].extend(words[1:])
        else:
            lines.append((number, words))

    netlist, inside = None, False
    for number, words in lines:
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            netlist, inside = Netlist(Path(path), words[2:]), True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "cr":
            if len(words) < 4:
                raise PlacementError(f"{where}: cannot read the line of {words[0]}")
            value = spice_number(words[3], where)
            if value < 0:
                raise PlacementError(f"{where}: {words[0]} is negative")
            netlist.elements.append(Element(words[0], words[1:3], value))
        elif inside and keyword[0].isalpha():
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if not nodes:
                raise PlacementError(f"{where}: cannot read the line of {words[0]}")
            netlist.elements.append(Element(words[0], nodes))
        elif inside:
            raise PlacementError(f"{where}: cannot read {words[0]!r}")
    if netlist is None:
        raise PlacementError(f"{path} has no .subckt {name}")
    if inside:
        raise PlacementError(f"{path}: .subckt {name} has no .ends")
    return netlist


def on_net(node, net):
    """Magic names the pieces of a net after it, as mb__a_3268_910n3 of mb."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def check_net(netlist, net):
    if not any(on_net(node, net) for element in netlist.elements for node in element.nodes):
        raise PlacementError(f"{netlist.path}: net {net} is not in the netlist")


def capacitance(netlist, net):
    """fF between the net and every other net, ground included."""
    check_net(netlist, net)
    total = sum(element.value for element in netlist.elements
                if element.name[0] in "cC" and sum(on_net(node, net) for node in element.nodes) == 1)
    if total <= 0:
        raise PlacementError(f"{netlist.path}: net {net} has no capacitance")
    return total * 1e15


def resistance(netlist, net):
    """ohm: the largest effective resistance between two device terminals of the net."""
    check_net(netlist, net)
    wires = [element for element in netlist.elements
             if element.name[0] in "rR" and all(on_net(node, net) for node in element.nodes)]
    if not wires:
        raise PlacementError(f"{netlist.path}: net {net} has no resistor; the netlist is not an RC extraction")
    terminals = sorted({node for element in netlist.elements if element.name[0] not in "cCrR"
                        for node in element.nodes if on_net(node, net)}
                       | {port for port in netlist.ports if on_net(port, net)})
    if len(terminals) < 2:
        raise PlacementError(f"{netlist.path}: net {net} reaches {len(terminals)} device terminal, not two or more")

    # Pieces of the net that the wires join
    piece = {node: node for element in wires for node in element.nodes}

    def root(node):
        while piece[node] != node:
            piece[node] = piece[piece[node]]
            node = piece[node]
        return node

    for element in wires:
        piece[root(element.nodes[0])] = root(element.nodes[1])
    loose = [node for node in terminals if node not in piece]
    if loose:
        raise PlacementError(f"{netlist.path}: terminal {loose[0]} of net {net} has no resistor")
    if len({root(node) for node in terminals}) > 1:
        raise PlacementError(f"{netlist.path}: the wires of net {net} do not join all its terminals")

    # Conductance matrix of the piece with the terminals, the first terminal grounded
    nodes = sorted(node for node in piece if root(node) == root(terminals[0]))
    wires = [element for element in wires if element.nodes[0] in nodes]
    index = {node: k for k, node in enumerate(node for node in nodes if node != terminals[0])}
    size = len(index)
    matrix = [[0.0] * size for _ in range(size)]
    for element in wires:
        first, second = element.nodes
        if first == second:
            continue
        conductance = 1 / max(element.value, 1e-6)
        for node in (first, second):
            if node in index:
                matrix[index[node]][index[node]] += conductance
        if first in index and second in index:
            matrix[index[first]][index[second]] -= conductance
            matrix[index[second]][index[first]] -= conductance
    inverse = inverted(matrix, f"{netlist.path}: the wires of net {net} give a singular network")

    def impedance(first, second):
        if first == terminals[0] or second == terminals[0]:
            return 0.0
        return inverse[index[first]][index[second]]

    return max(impedance(first, first) + impedance(second, second) - 2 * impedance(first, second)
               for k, first in enumerate(terminals) for second in terminals[k + 1:])


def inverted(matrix, why):
    """Inverse of a conductance matrix by Gauss-Jordan elimination; a singular one (a node cut off) fails with why."""
    size = len(matrix)
    work = [row[:] + [float(i == j) for j in range(size)] for i, row in enumerate(matrix)]
    scale = max((abs(value) for row in matrix for value in row), default=1.0)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(work[row][column]))
        if abs(work[pivot][column]) <= 1e-12 * scale:
            raise PlacementError(why)
        work[column], work[pivot] = work[pivot], work[column]
        lead = work[column][column]
        work[column] = [value / lead for value in work[column]]
        for row in range(size):
            if row != column and work[row][column]:
                factor = work[row][column]
                work[row] = [value - factor * other for value, other in zip(work[row], work[column])]
    return [row[size:] for row in work]


# --------------------------------------------------------------
# Hand estimate from the kit's layer values
# --------------------------------------------------------------

@dataclass
class LayerValues:
    area:      float        # aF/um2 to the substrate
    perimeter: float        # aF/um of fringe to the substrate
    sidewall:  float        # aF, over the separation in um, for each um of facing edge
    offset:    float        # um added to the separation


def layer_values(path):
    """{layer: LayerValues} of the typical style of the kit's Magic extraction file."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PlacementError(f"{path}: cannot read the extraction file ({error})") from None
    found, inside = {}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            inside = " ".join(words) == CAPACITANCE_STYLE
            continue
        if not inside or words[0] not in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
            continue
        where = f"{path}:{number}"
        if len(words) not in (4, 5) or (len(words) == 5) != (words[0] == "defaultsidewall"):
            raise PlacementError(f"{where}: cannot read the {words[0]} line")
        values = [spice_number(word, where) for word in words[3:]]
        found[words[0], words[1]] = values
    table = {}
    for layer, types in MAGIC_TYPES.items():
        keys = [(keyword, types) for keyword in ("defaultareacap", "defaultperimeter", "defaultsidewall")]
        missing = [keyword for keyword, _ in keys if (keyword, types) not in found]
        if missing:
            raise PlacementError(f"{path}: '{CAPACITANCE_STYLE}' gives no {missing[0]} of {types}")
        (area,), (perimeter,), (sidewall, offset) = (found[key] for key in keys)
        if min(area, perimeter, sidewall) <= 0:
            raise PlacementError(f"{path}: a capacitance of {types} is not above zero")
        table[layer] = LayerValues(area, perimeter, sidewall, offset)
    return table


def estimate(shapes, net, values, layers=CONDUCTORS, halo=HALO, coupled=True):
    """{layer: fF} of the net: area and fringe capacitance to the substrate and, where coupled, coupling across
    the space to every facing edge of another net on the same layer within halo, which takes the place of that
    edge's fringe. Poly over diffusion is the gate, which the transistor model holds."""
    gates = db.Region([shape.box for shape in shapes if shape.layer == "Activ"]).merged()
    found = {}
    for layer in layers:
        mine = region(shapes, layer, net)
        if layer == "GatPoly":
            mine -= gates
        other = region(shapes, layer, net, others=True)
        value = values[layer]
        pairs = list(mine.separation_check(other, round(halo * 1000), metrics=db.Metrics.Projection).each()) \
            if coupled else []
        coupling = 0.0
        for pair in pairs:
            space = pair.distance() / 1000 + value.offset
            if space <= 0:
                raise PlacementError(f"net {net}: {layer} lies {pair.distance()} nm from another net, "
                                     "under the offset of its sidewall capacitance")
            coupling += value.sidewall * pair.first.length() / 1000 / space
        facing = db.Edges([pair.first for pair in pairs]).merged().length()
        fringe = (mine.perimeter() - facing) / 1000 * value.perimeter
        found[layer] = (mine.area() / 1e6 * value.area + fringe + coupling) / 1000
    if not any(found.values()):
        raise PlacementError(f"net {net} has no drawn conductor")
    return found


def wiring_share(parts):
    """Share of a net's estimate that lies on Metal2 to Metal4."""
    return sum(parts.get(layer, 0.0) for layer in WIRING) / sum(parts.values())


def chosen(candidates):
    """The candidate (cell, net, parts) whose estimate lies most on Metal2 to Metal4."""
    if not candidates:
        raise PlacementError("no link to compare with its hand estimate")
    return max(candidates, key=lambda candidate: wiring_share(candidate[2]))


def agreement(extracted, estimated, limit=LIMIT):
    """The larger of the two capacitances over the smaller; above limit fails."""
    if not all(math.isfinite(value) and value > 0 for value in (extracted, estimated)):
        raise PlacementError(f"extracted {extracted!r} fF and estimated {estimated!r} fF are not both above zero")
    ratio = max(extracted, estimated) / min(extracted, estimated)
    if ratio > limit:
        raise PlacementError(f"extracted {extracted:.4g} fF and estimated {estimated:.4g} fF lie {ratio:.3f} "
                             f"times apart, more than {limit}")
    return ratio


# --------------------------------------------------------------
# RC extraction and rate searches
# --------------------------------------------------------------

RC_CONFIG = """\
# ==============================================================
# {name}  RC extraction variant of {config}
# ==============================================================
# Generated by ritog placements; edit ritog/placements.py, not this file

include = "{config}"

[library]
parasitics = "rc"
"""


def extract_rc(cells, command, cores, runs=RUNS, to=EXTRACTED_RC):
    """signoff extract of cells with wire resistance, through a configuration that adds it to the sign-off one,
    into a folder of its own."""
    config = Path(runs) / "ritog_rc.toml"
    replace(RC_CONFIG.format(name=config.name, config=CONFIG), config)
    arguments = [command, "extract", str(config), *cells, "-j", str(cores), "--to", str(to),
                 "--out", str(Path(runs) / "signoff")]
    print(" ".join(arguments))
    try:
        done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise PlacementError(f"{command} is not on PATH") from None
    if done.returncode:
        raise PlacementError(f"{command} extract with parasitics = rc failed: {(done.stdout + done.stderr).strip()[-400:]}")
    for name in cells:
        if not (Path(to) / f"{name}.spice").is_file():
            raise PlacementError(f"{command} extract wrote no {Path(to) / name}.spice")


def parse_rate(text):
    """(GHz, note) from the output of ritog rate --search-only; a note marks the top of the search."""
    found = RATE_LINE.findall(text)
    if len(found) != 1:
        raise PlacementError(f"ritog rate printed {len(found)} maximum toggle rates, not one")
    value = spice_number(found[0][0], "ritog rate")
    if value <= 0:
        raise PlacementError(f"ritog rate gave a rate of {found[0][0]} GHz")
    return value, found[0][1]


def parse_loop(text):
    """Loop(second path in GHz, tCQ in ps, tsu in ps, whether tsu lies at the bottom of its search) from the
    output of ritog rate."""
    found = LOOP_LINE.findall(text)
    if len(found) != 1:
        raise PlacementError(f"ritog rate printed {len(found)} second paths, not one")
    second, delay, setup, bound = found[0]
    values = [spice_number(word, "ritog rate") for word in (second, delay, setup)]
    if not all(value > 0 for value in values):
        raise PlacementError(f"ritog rate gave a second path of {second} GHz, tCQ {delay} ps and tsu {setup} ps")
    return Loop(*values, bool(bound))


def search(cell, corner, folder):
    """(GHz, note) of the search and the Loop of the second path, from ritog rate, which fails when the two lie
    more than 1.5 times apart."""
    arguments = [sys.executable, "-m", "ritog", "rate", cell, "--corner", corner, "--slew", f"{SLEW:g}",
                 "--folder", str(folder)]
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise PlacementError(f"ritog rate {cell} at {corner} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return parse_rate(done.stdout), parse_loop(done.stdout)


def rate_ratio(rotated, linear):
    """Rotated over linear rate."""
    if not all(math.isfinite(value) and value > 0 for value in (rotated, linear)):
        raise PlacementError(f"rates {rotated!r} and {linear!r} GHz are not both above zero")
    return rotated / linear


# --------------------------------------------------------------
# Measurement
# --------------------------------------------------------------

@dataclass
class Loop:
    second:  float          # GHz
    delay:   float          # ps, active clock edge to the fed-back net
    setup:   float          # ps
    bound:   bool           # the setup lies at the bottom of its search


@dataclass
class Link:
    net:         str
    length:      dict       # placement: um
    capacitance: dict       # placement: fF
    resistance:  dict       # placement: ohm


@dataclass
class Divider:
    kind:    str
    cells:   dict           # placement: cell
    size:    dict           # placement: (width, height) in um
    links:   list
    rates:   dict = field(default_factory=dict)     # (placement, corner): (GHz, note)
    loops:   dict = field(default_factory=dict)     # (placement, corner): Loop
    parts:   dict = field(default_factory=dict)     # net: {layer: fF} of the rotated placement
    bare:    dict = field(default_factory=dict)     # net: {layer: fF} of area and fringe alone


def measure(kind, rules, frame, values, extracted=EXTRACTED, extracted_rc=EXTRACTED_RC, gds=ROOT / "build" / "gds"):
    module_name, linear_cell, rotated_cell = DIVIDERS[kind]
    module = importlib.import_module(module_name)
    cells = {"linear": linear_cell, "rotated": rotated_cell}
    nets = links(module, rules, frame)
    divider = Divider(kind, cells, {}, [Link(net, {}, {}, {}) for net in nets])
    for placement, cell in cells.items():
        shapes = drawing(module, placement, rules, frame)
        box = outline(shapes, cell)
        if gds_outline(Path(gds) / f"{cell}.gds", cell) != box:
            raise PlacementError(f"{cell}: build/gds holds another outline than the drawing; run make gds")
        divider.size[placement] = (box.width() / 1000, box.height() / 1000)
        plain = read_netlist(Path(extracted) / f"{cell}.spice", cell)
        wired = read_netlist(Path(extracted_rc) / f"{cell}.spice", cell)
        for link in divider.links:
            link.length[placement] = drawn_length(shapes, link.net, rules.m2_width)
            link.capacitance[placement] = capacitance(plain, link.net)
            link.resistance[placement] = resistance(wired, link.net)
            if placement == "rotated":
                divider.parts[link.net] = estimate(shapes, link.net, values)
                divider.bare[link.net] = estimate(shapes, link.net, values, coupled=False)
    return divider


# --------------------------------------------------------------
# Document
# --------------------------------------------------------------

def paragraph(*sentences):
    text = re.sub(r"``.*?``", lambda match: match[0].replace(" ", "\0"), " ".join(sentences))
    return textwrap.fill(text, 79, break_on_hyphens=False).replace("\0", " ")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, rule):
    return [text, rule * len(text), ""]


def rate_text(rate):
    value, note = rate
    return f"{value:.3f}" + (" (top of the search)" if note else "")


def document(dividers, compared, run, seconds, cores, width):
    cell, net, parts, bare, extracted, ratio = compared
    heights = {placement: dividers[0].size[placement][1] for placement in PLACEMENTS}
    title = "Placements of the dividers"
    lines = [".. Generated by ``ritog placements`` (``make placements``). Do not edit this file.", "",
             "=" * len(title), title, "=" * len(title), ""]

    # Design
    lines += heading("1 Design", "=")
    lines += [paragraph(
        "Both CMOS dividers are drawn in two placements from the same master and slave halves.",
        f"The linear placement (``ritog_tff2``, ``ritog_tspc2``) is one row {heights['linear']:.2f} um high, with the master half",
        "left of the slave half, and the nets between the halves run as lane wires along the row.",
        f"The rotated placement (``ritog_tff2_rot``, ``ritog_tspc2_rot``) is a block of two rows {heights['rotated']:.2f} um",
        "high.",
        "The master is placed in the lower row and the slave in the upper row, turned by 180 degrees so",
        "that the rows share the VDD rail, and each row is closed by end caps.",
        "A net between the halves crosses the shared rail as a vertical wire in each row, a stub on Metal2,",
        "Metal3 or Metal4 from its terminal up to the rail, joined by a jog at the height of the rail.",
        "A stub from a lane next to the rail is short, and one from a lane at the row's outer edge runs the",
        "row's height."), ""]
    lines += [paragraph(
        "The nets between the halves, called links below, are those that ``ritog.synth.split`` returns as",
        "links for the rotated placement.",
        "The table below lists them in that order.")] + [""]
    lines += table(("Divider", "Links between the halves"),
                   [(f"``{divider.cells['linear']}``", ", ".join(f"``{link.net}``" for link in divider.links))
                    for divider in dividers])

    # Measurements
    lines += heading("2 Measurements", "=")
    lines += [paragraph(
        f"Every figure of this document was made by the run ``{run}``, in {seconds:.0f} s with at most {cores}",
        "workers.",
        "Width and height are those of the outline (prBoundary) of each placement, which must equal the outline",
        "of the cell in ``build/gds``.",
        "The drawn length of a link is the area of its Metal2, Metal3 and Metal4 shapes, merged on each layer,",
        f"divided by the wire width of {width:.2f} um.",
        "It counts every wire and via pad of the net on those layers, within each half as well as between",
        "them, and leaves out Metal1 and the cuts.",
        "The same measure is taken in both placements.")]
    lines += ["", paragraph(
        "The capacitance of a link is the sum of every capacitor between the net and another net or ground",
        "in ``build/extracted/CELL.spice``, the netlist with capacitance only that ``signoff extract",
        f"{CONFIG}`` writes and that the Liberty is characterised from.",
        "Its resistance comes from an RC extraction of the same layout into ``build/extracted_rc``, made by",
        "``build/placements/ritog_rc.toml``, a configuration that includes the sign-off one and adds",
        "``parasitics = \"rc\"`` to its library.",
        "The resistance is the largest effective resistance between two device terminals of the net,",
        "through its extracted resistor network, so it runs from one end of the net to the other.",
        "Both extractions take the kit's typical layer values, which serve every corner.",
        "The sign-off configuration itself is left as it is.")]
    low, high = divide.SEARCH_LOW, divide.SEARCH_HIGH
    lines += ["", paragraph(
        f"The maximum toggle rate is found by ``ritog rate CELL`` at input edges of {SLEW:.0%} of",
        f"the period, with {divide.STATED_LOAD * 1e15:g} fF on Q and on QN, from power-up.",
        f"It bisects {divide.SEARCH_STEPS} times on a log scale between {low:g} and {high:g} times the",
        "specified rate of the corner, so each rate lies within a factor of",
        f"{SEARCH_STEP:.4f} of the highest rate at which the divider divides, and a ratio between",
        f"{1 / SEARCH_STEP ** 2:.3f} and {SEARCH_STEP ** 2:.3f} shows no difference.",
        "Every search runs ngspice with one thread, one search a worker.")]
    lines += ["", paragraph(
        "The search judges the outputs' levels and duty as well as the loop, so a placement that moves only",
        "the loop shows best in the loop's own figures, which the same command measures.",
        "tCQ runs from the active clock edge to the fed-back net, in the loop at half the rate, and tsu is the",
        "master's setup time for the same sense of the data, with the loop opened at the master's input.",
        "Their sum gives the second path, 1/(tCQ + tsu), which ``ritog rate`` holds within 1.5 of the search.",
        "A setup at the bottom of its search is a bound, marked at most.")]
    lines += [""]

    # Each divider
    for number, divider in enumerate(dividers, 3):
        linear, rotated = divider.cells["linear"], divider.cells["rotated"]
        lines += heading(f"{number} {linear} and {rotated}", "=")
        lines += [paragraph(
            f"The table below gives the size and the maximum toggle rate of ``{linear}`` and ``{rotated}``,",
            "with the ratio of the rotated placement to the linear one.")] + [""]
        rows = []
        for label, index in (("Width (um)", 0), ("Height (um)", 1)):
            first, second = divider.size["linear"][index], divider.size["rotated"][index]
            rows.append((label, f"{first:.2f}", f"{second:.2f}", f"{second / first:.3f}"))
        areas = [divider.size[placement][0] * divider.size[placement][1] for placement in PLACEMENTS]
        rows.append(("Area (um2)", f"{areas[0]:.2f}", f"{areas[1]:.2f}", f"{areas[1] / areas[0]:.3f}"))
        for corner in CORNERS:
            first, second = divider.rates["linear", corner], divider.rates["rotated", corner]
            shown = "bound only" if first[1] or second[1] else f"{rate_ratio(second[0], first[0]):.3f}"
            rows.append((f"Maximum toggle rate at ``{corner}`` (GHz)", rate_text(first), rate_text(second), shown))
        for corner in CORNERS:
            if ("linear", corner) not in divider.loops:
                continue
            first, second = divider.loops["linear", corner], divider.loops["rotated", corner]
            setup = lambda loop: f"{loop.setup:.1f}" + (" (at most)" if loop.bound else "")
            rows += [(f"tCQ to the fed-back net at ``{corner}`` (ps)", f"{first.delay:.1f}", f"{second.delay:.1f}",
                      f"{rate_ratio(second.delay, first.delay):.3f}"),
                     (f"tsu at ``{corner}`` (ps)", setup(first), setup(second),
                      "bound only" if first.bound or second.bound else f"{rate_ratio(second.setup, first.setup):.3f}"),
                     (f"Second path 1/(tCQ + tsu) at ``{corner}`` (GHz)", f"{first.second:.3f}",
                      f"{second.second:.3f}", f"{rate_ratio(second.second, first.second):.3f}")]
        lines += table(("Figure", "Linear", "Rotated", "Rotated / linear"), rows)

        lines += [paragraph(
            f"The table below gives each link of ``{linear}`` and ``{rotated}`` with its drawn length (L, um),",
            "its extracted capacitance (C, fF) and its resistance (R, ohm) in both placements.")] + [""]
        rows = []
        for link in divider.links:
            rows.append((f"``{link.net}``",
                         *(f"{link.length[placement]:.2f}" for placement in PLACEMENTS),
                         *(f"{link.capacitance[placement]:.3f}" for placement in PLACEMENTS),
                         *(f"{link.resistance[placement]:.1f}" for placement in PLACEMENTS)))
        lines += table(("Link", "L linear", "L rotated", "C linear", "C rotated", "R linear", "R rotated"), rows)

    # Hand estimate
    number = len(dividers) + 3
    share = wiring_share(parts)
    lines += heading(f"{number} Hand estimate of a link", "=")
    lines += [paragraph(
        f"The extracted capacitance of the link ``{net}`` of ``{cell}`` is held to a hand estimate from the",
        "kit's layer values, those of the typical style of ``ihp-sg13g2-extract.tech``.",
        "Of the links of the rotated placements it is the one whose estimate lies most on Metal2 to Metal4,",
        f"{share * 100:.0f}% of it, so its net is mostly the link wire.",
        "The estimate takes the net's poly off the gates and its Metal1 to Metal4, each merged on its layer.",
        "It adds the area and fringe capacitance of each layer to the substrate and, for each edge that faces",
        f"another net on the same layer within {HALO:g} um, the sidewall capacitance over the space",
        "and the offset of the layer in place of the fringe of that edge.",
        "It leaves out the capacitance between layers, which makes it low.",
        f"Area and fringe alone give {sum(bare.values()):.3f} fF, {sum(bare.values()) / extracted * 100:.0f}% of the",
        "extracted value, because the wires of these rows run close to wires of other nets.",
        f"The ratio is the larger of the two values over the smaller, and a ratio above {LIMIT} stops the run",
        "before the rate searches.",
        "The table below gives the estimate by layer.")] + [""]
    rows = [(f"Estimate on {layer}", f"{parts[layer]:.3f}") for layer in CONDUCTORS]
    rows += [("Estimate in total", f"{sum(parts.values()):.3f}"),
             ("Area and fringe alone", f"{sum(bare.values()):.3f}"),
             ("Extracted", f"{extracted:.3f}"),
             ("Ratio", f"{ratio:.3f}")]
    lines += table(("Capacitance of ``" + net + "`` (fF)", "Value"), rows)
    lines += [paragraph(f"The ratio of {ratio:.3f} lies within the limit of {LIMIT}."), ""]
    return "\n".join(lines)


# --------------------------------------------------------------
# Command
# --------------------------------------------------------------

def run_all(args):
    began = time.monotonic()
    rules = derive(load(args.rules))
    FRAME.check(rules)
    cells = [cell for _, *pair in DIVIDERS.values() for cell in pair]
    extract_rc(cells, args.signoff, args.cores)
    values = layer_values(args.extraction)
    dividers = [measure(kind, rules, FRAME, values) for kind in DIVIDERS]

    # The hand estimate is checked ahead of the searches
    candidates = [(divider.cells["rotated"], net, parts) for divider in dividers for net, parts in divider.parts.items()]
    cell, net, parts = chosen(candidates)
    divider = next(divider for divider in dividers if divider.cells["rotated"] == cell)
    extracted = next(link.capacitance["rotated"] for link in divider.links if link.net == net)
    ratio = agreement(extracted, sum(parts.values()))
    print(f"ritog placements: {net} of {cell}: extracted {extracted:.3f} fF, estimated {sum(parts.values()):.3f} fF, "
          f"ratio {ratio:.3f}, limit {LIMIT}")

    jobs = [(divider, placement, corner) for divider in dividers for placement in PLACEMENTS for corner in CORNERS]

    def one(job):
        divider, placement, corner = job
        cell = divider.cells[placement]
        found, loop = search(cell, corner, RUNS / "rate")
        print(f"ritog placements: {cell} at {corner}: {rate_text(found)} GHz, second path {loop.second:.4g} GHz",
              flush=True)
        return found, loop

    for job, (found, loop) in zip(jobs, pool.each(one, jobs, count=args.cores)):
        job[0].rates[job[1], job[2]] = found
        job[0].loops[job[1], job[2]] = loop
    seconds = time.monotonic() - began
    compared = (cell, net, parts, divider.bare[net], extracted, ratio)
    replace(document(dividers, compared, args.run, seconds, args.cores, rules.m2_width / 1000), args.out)
    print(f"ritog placements: wrote {args.out}; {seconds:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ritog placements",
                                     description="compare the linear and rotated placements of the dividers")
    parser.add_argument("--run", required=True, help="line naming the run, its commit and date")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    parser.add_argument("--cores", type=int, default=CORES, help=f"workers of the searches and the extraction (default {CORES})")
    parser.add_argument("--rules", default=None, help="rule table (default rules/sg13g2.tsv)")
    parser.add_argument("--extraction", help="the kit's Magic extraction file (default under PDK_ROOT)")
    parser.add_argument("--out", default=str(DOCUMENT))
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be 1 or more")
    if not args.run.strip() or "\n" in args.run or "``" in args.run:
        parser.error("--run must be one line of text without ``")
    try:
        if args.extraction is None:
            args.extraction = kit.pdk_root() / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
        run_all(args)
    except (PlacementError, RuleError, FrameError, kit.RunError, OSError) as error:
        print(f"ritog placements: {error}", file=sys.stderr)
        return 1
    return 0
