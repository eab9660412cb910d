# ==============================================================
# divider.py  Characterisation of a divide-by-2 slice
# ==============================================================

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from ritog import ROOT, slices
from ritog.characterise import kit, pool, search
from ritog.characterise.waves import MeasureError, Waves, delay, slew
from ritog.views import liberty

# --------------------------------------------------------------
# Grid and run lengths
# --------------------------------------------------------------

# Slews are 20 to 80 % of the swing, as in the kit's Liberty
SLEWS        = (10e-12, 40e-12, 120e-12)
LOADS        = (1e-15, 4e-15, 10e-15)
MAX_LOAD     = 10e-15
LOWER, UPPER = 0.2, 0.8

HALF         = 1e-9        # between the clock edges of a table run
TABLE_EDGES  = 6           # three toggles
QUICK        = 50e-12      # edges that only lead up to a measurement
SETTLED      = 0.1e-9      # after a settled start, before the first edge begins
STEP         = 50e-12      # longest time step; the integration takes shorter ones at edges
OPTIONS      = ".option method=gear reltol=1e-4 chgtol=1e-16"

# Pulse-width bisection, on a logarithmic scale
SHORTEST     = 2e-12
LONGEST      = 1e-9
WIDTH_STEPS  = 8          # the grid holds 2 ** WIDTH_STEPS steps
PUSH_OUT     = 0.10        # a pulse is too short once it delays the output by more

# Shortest-period grid, on a logarithmic scale around the specification's rate
RATE_STEP    = 0.002
RATE_LOW, RATE_HIGH = 0.5, 3.0

# Energy cross-check
CHECK_CYCLES = 10
CHECK_FACTOR = 1.15

CONFIG = ROOT / "signoff" / "ritog.toml"
EXTRACTED = ROOT / "build" / "extracted"


class CharacteriseError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    ports: tuple
    nets: tuple          # inner nets of the extracted netlist
    start: tuple         # (net, volts) of state 0 at power-up, clock low
    active: str = "fall"


@dataclasses.dataclass
class Figures:
    """One cell at one corner, in seconds, farads, joules and watts. Tables are [slew][load]."""

    delay: dict = dataclasses.field(default_factory=dict)        # (pin, edge)
    transition: dict = dataclasses.field(default_factory=dict)   # (pin, edge)
    energy: dict = dataclasses.field(default_factory=dict)       # (pin, edge), internal, per output edge
    clock_energy: dict = dataclasses.field(default_factory=dict) # edge: [slew], edges that switch no output
    capacitance: dict = dataclasses.field(default_factory=dict)  # edge
    leakage: dict = dataclasses.field(default_factory=dict)      # (clock, state)
    width: dict = dataclasses.field(default_factory=dict)        # "high" or "low": [slew]
    period: float = math.nan                                     # shortest clock period that divides
    check: tuple = ()                                            # (simulated, from the tables) J a cycle
    cpu: dict = dataclasses.field(default_factory=dict)          # kind of run: ngspice CPU seconds


# --------------------------------------------------------------
# Cell and netlist
# --------------------------------------------------------------

def volts(text, vdd):
    text = str(text).strip().lower()
    if text == "vdd":
        return vdd
    try:
        return float(text)
    except ValueError:
        raise CharacteriseError(f"{text!r} is no voltage; write a number or vdd") from None


def read_cell(name, active="fall", config=CONFIG, netlist=None):
    path = Path(netlist) if netlist else EXTRACTED / f"{name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing; run signoff extract first")
    text = path.read_text()
    header = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not header:
        raise CharacteriseError(f"{path} has no .subckt {name}")
    ports = tuple(header[1].split())
    if {port.upper() for port in ports} != {"CLK", "Q", "QN", "VDD", "VSS"}:
        raise CharacteriseError(f"{name} has ports {' '.join(ports)}, not CLK Q QN VDD VSS")
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            nets.update(words[1:5])
        elif words and words[0][0] in "Cc":
            nets.update(words[1:3])
    nets -= {port for port in ports} | {"0"}
    try:
        entries = tomllib.loads(Path(config).read_text()).get("cell", [])
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"cannot read {config}: {error}") from None
    start = next((entry.get("start") for entry in entries if entry.get("name") == name), None)
    if not start:
        raise CharacteriseError(f"{config} gives {name} no start state")
    if unknown := sorted(set(start) - nets):
        raise CharacteriseError(f"start names {', '.join(unknown)}, which {path.name} lacks")
    return Cell(name, path.resolve(), ports, tuple(sorted(nets)), tuple(start.items()), active)


# --------------------------------------------------------------
# Decks
# --------------------------------------------------------------

def ramp(slew):
    """How long a straight edge lasts whose 20 to 80 % time is slew."""
    return slew / (UPPER - LOWER)


def clock(vdd, edges, end, high=False):
    """PWL points of a clock that starts low, or high. edges: [(mid-swing time, slew)]."""
    return ramps(vdd, [(middle, ramp(slew)) for middle, slew in edges], end, high)


def ramps(vdd, edges, end, high=False):
    """PWL points of a clock that starts low (rising first) or high (falling first).
    edges: [(mid-swing time, whole length of the edge)]."""
    spans = []
    for k, (middle, length) in enumerate(edges):
        if length <= 0:
            raise CharacteriseError("a clock edge has no length")
        if middle - length / 2 < 0:
            raise CharacteriseError("a clock edge starts before time zero")
        spans.append((middle - length / 2, middle + length / 2, 1 if (k % 2 == 0) != high else -1))

    def level(t):
        share = sum(sign * min(max((t - begin) / (finish - begin), 0.0), 1.0) for begin, finish, sign in spans)
        return min(max(share + (1.0 if high else 0.0), 0.0), 1.0)

    times = sorted({0.0, end, *(begin for begin, _, _ in spans), *(finish for _, finish, _ in spans)})
    return [(t, vdd * level(t)) for t in times]


def deck(cell, corner, title, edges, end, loads, probes, start=None, high=False, more=()):
    """start: {net: volts} of a settled state, every inner net and Q and QN, with the clock at its level
    (high or low); without it the start nets of state 0 are set and the clock starts low. more: further
    runs of the same circuit from the same start, [(edges, end, loads)], written to waves1.txt and on."""
    nodes = " ".join(port.lower() for port in cell.ports)
    points = " ".join(f"{t:.12g} {v:.6g}" for t, v in clock(corner.vdd, edges, end, high))
    if start is None:
        started = [f"v(xdut.{net})={volts(level, corner.vdd):.6g}" for net, level in cell.start]
    else:
        started = [f"v(xdut.{net})={start[net]:.6g}" for net in cell.nets] + [f"v({pin})={start[pin]:.6g}"
                                                                              for pin in ("q", "qn")]
    control = [f"tran {STEP:.6g} {end:.12g} 0 {STEP:.6g}", f"wrdata waves.txt {' '.join(probes)}"]

    # One run's circuit serves the next: only the clock and the loads change, so the models are read once
    for k, (later_edges, later_end, later_loads) in enumerate(more, 1):
        if set(later_loads) != set(loads):
            raise CharacteriseError("a later run loads other pins than the first")
        later = " ".join(f"{t:.12g} {v:.6g}" for t, v in clock(corner.vdd, later_edges, later_end, high))
        control += [f"alter @vclk[pwl] = [ {later} ]"]
        control += [f"alter c{pin} = {load:.6g}" for pin, load in later_loads.items()]
        control += [f"tran {STEP:.6g} {later_end:.12g} 0 {STEP:.6g}", f"wrdata waves{k}.txt {' '.join(probes)}"]
    return "\n".join([
        f"* {title}",
        kit.header(corner).rstrip(),
        f'.include "{cell.netlist}"',
        f"xdut {nodes} {cell.name}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        f"vclk clk 0 pwl({points})",
        *(f"c{pin} {pin} 0 {load:.6g}" for pin, load in loads.items()),
        *(f".ic {level}" for level in started),
        OPTIONS,
        ".control",
        *control,
        "quit",
        ".endc",
        ".end",
        ""])


PROBES = ("v(clk)", "v(q)", "v(qn)", "i(vvdd)", "i(vclk)")


def simulate(cell, corner, folder, title, edges, end, loads, start=None, high=False):
    return simulate_each(cell, corner, folder, title, [(edges, end, loads)], start, high)[0]


def simulate_each(cell, corner, folder, title, runs, start=None, high=False):
    """[Waves] of each run [(edges, end, loads)], all in one ngspice process from the same start."""
    (edges, end, loads), *more = runs
    kit.run(folder, deck(cell, corner, title, edges, end, loads, PROBES, start, high, more))
    names = ["waves.txt"] + [f"waves{k}.txt" for k in range(1, len(runs))]
    return [Waves.read(Path(folder) / name, PROBES, finish) for name, (_, finish, _) in zip(names, runs)]


def rising(k):
    return k % 2 == 0


def toggles(cell, k):
    return rising(k) == (cell.active == "rise")


# --------------------------------------------------------------
# Tables
# --------------------------------------------------------------

def table_runs(cell, corner, folder, slew_at, starts):
    """Three toggles at the grid slew from the settled state 0 with the clock low, both outputs at each grid
    load in turn. Each arc keeps the figures of its last toggle, which follows one toggle of its own sense
    and one of the other: a first edge after the start nets misses the charge that earlier cycles leave on
    a dynamic cell's inner nets (the TSPC's stack node X2). [figures of each load]."""
    slew_value = SLEWS[slew_at]
    edges = [(0.5 * HALF + HALF * k, slew_value) for k in range(TABLE_EDGES)]
    end = edges[-1][0] + HALF
    runs = [(edges, end, {"q": load, "qn": load}) for load in LOADS]
    waves = simulate_each(cell, corner, folder, f"{cell.name} table runs, slew {slew_value:.3g} s, every load",
                          runs, starts[0, 0])
    return [table_figures(cell, corner, each, edges, load, folder) for each, load in zip(waves, LOADS)]


def table_figures(cell, corner, waves, edges, load, folder):
    vdd, found = corner.vdd, {"delay": {}, "transition": {}, "energy": {}, "clock": {True: [], False: []},
                              "charge": {True: [], False: []}}
    state = 0
    for k in range(len(edges)):
        middle = edges[k][0]
        begin, finish = middle - 0.4 * HALF, middle + 0.8 * HALF
        supplied = -vdd * waves.charge("i(vvdd)", begin, finish)
        found["charge"][rising(k)].append(abs(waves.charge("i(vclk)", begin, finish)))
        if toggles(cell, k):
            state = 1 - state
            for pin, up in (("Q", state == 1), ("QN", state == 0)):
                node = f"v({pin.lower()})"
                edge = "rise" if up else "fall"
                found["delay"][pin, edge] = delay(waves, "v(clk)", node, vdd, middle, up, finish)
                found["transition"][pin, edge] = slew(waves, node, vdd, middle, up, LOWER, UPPER, finish)
            # Both outputs switch; the rising one draws its load's CV2 from the supply
            inner = supplied - load * vdd ** 2
            found["energy"]["Q", "rise" if state else "fall"] = inner / 2
            found["energy"]["QN", "fall" if state else "rise"] = inner / 2
        else:
            for pin in ("v(q)", "v(qn)"):
                if waves.crossings(pin, vdd / 2, True, begin, finish) or waves.crossings(pin, vdd / 2, False, begin, finish):
                    raise MeasureError(f"{pin} moves on a clock edge that must not toggle ({folder})")
            found["clock"][rising(k)].append(supplied)
    return found


# --------------------------------------------------------------
# Leakage
# --------------------------------------------------------------

def devices(cell):
    """(is NMOS, drain, gate, source) of every transistor of the extracted netlist."""
    found = []
    for line in cell.netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].endswith(("nmos", "pmos")):
            found.append((words[5].endswith("nmos"), *words[1:4]))
    return found


def floating(cell, levels, vdd):
    """Gate nets that no conducting channel ties to a supply, with each transistor taken as on or off from the
    level of its gate in levels ({net: volts}, ports in lower case)."""
    parts = {}

    def root(net):
        while parts.setdefault(net, net) != net:
            net = parts[net]
        return net

    found = devices(cell)
    for nmos, drain, gate, source in found:
        if (levels.get(gate.lower(), 0.0) > vdd / 2) == nmos:
            parts[root(drain.lower())] = root(source.lower())
    tied = {root("vdd"), root("vss")}
    gates = {gate.lower() for _, _, gate, _ in found}
    return sorted(net for net in cell.nets if net in gates and root(net) not in tied)


def walk(cell, corner, folder):
    """{(clock, state): {net: volts}}, every inner net and Q and QN settled in each of the four states, from
    one run that walks through them from the start nets. The table, pulse and leakage runs start from it."""
    order = [(0, 0), (1, 0), (0, 1), (1, 1)] if cell.active == "fall" else [(0, 0), (1, 1), (0, 1), (1, 0)]
    edges = [(HALF * (k + 1), QUICK) for k in range(3)]
    end = HALF * 4
    probes = tuple(f"v(xdut.{net})" for net in cell.nets) + ("v(q)", "v(qn)")
    text = deck(cell, corner, f"{cell.name} walk through its states", edges, end, {"q": LOADS[0], "qn": LOADS[0]},
                probes)
    kit.run(folder, text)
    waves = Waves.read(Path(folder) / "waves.txt", probes, end)
    walked = {}
    for k, (level, state) in enumerate(order):
        held = HALF * (k + 0.9)
        levels = {net: waves.at(f"v(xdut.{net})", held) for net in cell.nets}
        levels |= {"clk": corner.vdd * level, "vdd": corner.vdd, "vss": 0.0, "q": waves.at("v(q)", held),
                   "qn": waves.at("v(qn)", held)}
        q, qn = levels["q"], levels["qn"]
        if abs(q - corner.vdd * state) > 0.1 * corner.vdd or abs(qn - corner.vdd * (1 - state)) > 0.1 * corner.vdd:
            raise MeasureError(f"the walk does not reach state {state} with clock {level}: Q {q:.3f} V, "
                               f"QN {qn:.3f} V ({folder})")
        walked[level, state] = levels
    return walked


def leakage(cell, corner, folder, starts):
    """{(clock, state): watts}, from an operating point of each state, its nets set from the walk."""
    order = list(starts)
    walked = [starts[key] for key in order]

    # A dynamic cell loses a state at its operating point, since nothing drives the net that stores it. Such
    # a state is solved again with its floating gate nets held at their walked levels by sources of their
    # own, whose currents the supply current leaves out.
    # A static state can be lost too, where gmin stepping leads the op away from its nodesets to the
    # latch's other state; it is solved once more by Newton's method from the nodesets alone.
    found, lost = operating_points(cell, corner, Path(folder) / "op", order, walked, {})
    if lost:
        holds = {k: floating(cell, walked[k], corner.vdd) for k in lost}
        again, still = operating_points(cell, corner, Path(folder) / "held", order, walked, holds)
        still = [k for k in lost if k in still]
        found |= {order[k]: again[order[k]] for k in lost if k not in still}
        if still:
            again, left = operating_points(cell, corner, Path(folder) / "newton", order, walked,
                                           {k: holds[k] for k in still}, newton=True)
            found |= {order[k]: again[order[k]] for k in still if k not in left}
            still = [k for k in still if k in left]
        if still:
            level, state = order[still[0]]
            raise MeasureError(f"state {state} with clock {level} is lost at the operating point ({folder})")
    return found


def operating_points(cell, corner, folder, order, walked, holds, newton=False):
    """({(clock, state): watts} of the states held, [indices of the states lost]), from one op of four copies.
    holds: {index: nets held at their walked levels}. newton turns off gmin and source stepping."""
    lines = [f"* {cell.name} leakage in each state", kit.header(corner).rstrip(), f'.include "{cell.netlist}"', "vvss vss 0 0"]
    for k, (level, state) in enumerate(order):
        copy = " ".join(port.lower() + ("" if port.lower() == "vss" else str(k)) for port in cell.ports)
        lines += [f"xs{k} {copy} {cell.name}", f"vvdd{k} vdd{k} 0 {corner.vdd:g}", f"vclk{k} clk{k} 0 {corner.vdd * level:g}"]
        stored = holds.get(k, [])
        lines += [f"vhold{k}_{net} xs{k}.{net} 0 {walked[k][net]:.6g}" for net in stored]
        lines += [f".nodeset v(xs{k}.{net})={walked[k][net]:.6g}" for net in cell.nets if net not in stored]
        lines += [f".nodeset v(q{k})={walked[k]['q']:.6g} v(qn{k})={walked[k]['qn']:.6g}"]
    if newton:
        lines.append(".option gminsteps=0 srcsteps=0")
    lines += [".control", "op"]
    lines += [f"print i(vvdd{k}) v(q{k}) v(qn{k})" for k in range(4)]
    lines += ["quit", ".endc", ".end", ""]
    log = kit.run(folder, "\n".join(lines))
    found, lost = {}, []
    for k, (level, state) in enumerate(order):
        current, high, low = (read_value(log, name) for name in (f"i(vvdd{k})", f"v(q{k})", f"v(qn{k})"))
        if abs(high - corner.vdd * state) > 0.1 * corner.vdd or abs(low - corner.vdd * (1 - state)) > 0.1 * corner.vdd:
            lost.append(k)
        else:
            found[level, state] = -current * corner.vdd
    return found, lost


def read_value(log, name):
    match = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(match) != 1:
        raise MeasureError(f"the log gives {name} {len(match)} times")
    try:
        value = float(match[0])
    except ValueError:
        raise MeasureError(f"{name} = {match[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# --------------------------------------------------------------
# Pulse width
# --------------------------------------------------------------

def pulse_runs(cell, corner, folder, kind, slew_value, state, widths, starts):
    """[(whether the outputs toggle and end right, the clock-to-Q delay)] for one pulse of each width from
    the settled state, with the clock resting low before a high pulse and high before a low one. The
    pulses are runs of one ngspice process."""
    high = kind == "high"
    first = SETTLED + ramp(slew_value)
    runs = [([(first, slew_value), (first + width, slew_value)], first + width + HALF, {"q": LOADS[0], "qn": LOADS[0]})
            for width in widths]
    title = f"{cell.name} {kind} pulses of {', '.join(f'{width:.4g}' for width in widths)} s from state {state}"
    waves = simulate_each(cell, corner, folder, title, runs, starts[int(not high), state], not high)
    found = []
    for each, width, (_, end, _) in zip(waves, widths, runs):
        reference = first if high == (cell.active == "rise") else first + width
        wanted = 1 - state
        ends_right = abs(each.at("v(q)", end) - corner.vdd * wanted) < 0.1 * corner.vdd
        crossings = each.crossings("v(q)", corner.vdd / 2, wanted == 1, first - 0.1 * HALF, end)
        found.append((True, crossings[-1] - reference) if ends_right and crossings else (False, math.inf))
    return found


def shortest_pulse(cell, corner, folder, kind, slew_value, starts, guess=None):
    """The shortest pulse on the grid between SHORTEST and LONGEST that toggles the outputs from both states,
    each within PUSH_OUT of a long pulse's delay from that state. guess: a width to start from."""
    runs = [lambda widths, where, state=state: pulse_runs(cell, corner, where, kind, slew_value, state, widths, starts)
            for state in (0, 1)]
    return least(runs, folder, SHORTEST, LONGEST, WIDTH_STEPS, guess,
                 lambda: f"a {kind} pulse of {LONGEST:.3g} s does not toggle {cell.name} ({folder})")


def least(runs, folder, shortest, longest, steps, guess, refused):
    """The least time on a grid of 2 ** steps logarithmic steps from shortest to longest at which every
    run gives (True, a delay within PUSH_OUT of its own delay at longest). The grid's points are those of
    a bisection in steps steps. run(times, folder) gives [(works, delay)] of each time. refused() words
    the error where a run fails at longest.

    With a guess, each run's first call takes longest, the guess and the grid point below it together,
    which is all that a search needs where the guess still holds."""
    top = 2 ** steps

    def point(index):
        return shortest * (longest / shortest) ** (index / top)

    start = None
    if guess:
        start = top * math.log(guess / shortest) / math.log(longest / shortest) - 1
    ahead = []
    if start is not None:
        ahead = sorted({search.first(round(start) + 1, 0, top), search.first(start, 0, top)}, reverse=True)
    far, known = [], {}
    for k, run in enumerate(runs):
        (works, late), *rest = run([longest] + [point(index) for index in ahead], Path(folder) / f"first_{k}")
        if not works:
            raise MeasureError(refused())
        far.append(late)
        known |= {(k, index): result for index, result in zip(ahead, rest)}

    def fails(index):
        for k, run in enumerate(runs):
            works, late = known.get((k, index)) or run([point(index)], Path(folder) / f"run_{k}_at_{index}")[0]
            if not works or late > far[k] * (1 + PUSH_OUT):
                return True
        return False

    return point(search.edge(search.remembered(fails), 0, top, start) + 1)


def longer(first, second):
    """The longer of two least times, a pulse width or a delay: both must be served."""
    return first if first >= second else second


# --------------------------------------------------------------
# Shortest period
# --------------------------------------------------------------

def grid_period(specified, index):
    """The period at a grid index, rounded to the six digits that Liberty carries."""
    return float(f"{1e9 / (specified * (1 + RATE_STEP) ** index):.6g}") * 1e-9


def shortest_period(cell, corner, folder, guess=None):
    """1 / the maximum toggle rate with the slowest edge of the divide bench (half the period) and the
    stated load on both outputs, from power-up: the shortest period on a grid of RATE_STEP steps at which
    the divider divides while the next shorter one fails, both run. guess: a period to start from, else
    the specification's."""
    from ritog.characterise import divide

    setting = divide.Setting(corner.vdd, kit.header(corner), cell)
    specified = corner.param(f"rate_{slices.kind(cell.name)}")
    slowest = max(divide.SLEWS)
    bottom = math.floor(math.log(RATE_LOW) / math.log(1 + RATE_STEP))
    top = math.ceil(math.log(RATE_HIGH) / math.log(1 + RATE_STEP))

    @search.remembered
    def works(index):
        period = grid_period(specified, index)
        return divide.divides(setting, Path(folder) / f"at_{index}", 1 / period, slowest)[0]

    start = 0 if not guess else math.log(1 / (guess * specified)) / math.log(1 + RATE_STEP)
    found = search.edge(works, bottom, top, start)
    if found == bottom and not works(bottom):
        raise MeasureError(f"{cell.name} at {corner.name} fails at {1e-9 / grid_period(specified, bottom):.4g} GHz, "
                           "the bottom of the search")
    if found == top - 1 and works(top):
        raise MeasureError(f"{cell.name} at {corner.name} divides at {1e-9 / grid_period(specified, top):.4g} GHz, "
                           "the top of the search")
    return grid_period(specified, found)


# --------------------------------------------------------------
# Power-up state
# --------------------------------------------------------------

def power_up(cell, corner, folder):
    """Checks that the cell settles in state 0, as start, Liberty and Verilog take it, when VDD ramps
    from 0 V over 10 ns with CLK low and every node at 0 V. The run stops before the first clock edge."""
    from ritog.characterise import divide

    setting = divide.Setting(corner.vdd, kit.header(corner), cell)
    period = 10e-9
    text, first, end = divide.divide_deck(setting, period, 0.25, None, {"q": LOADS[0], "qn": LOADS[0]},
                                          f"{cell.name} power-up", cycles=0)
    kit.run(folder, text)
    waves = Waves.read(Path(folder) / "waves.txt", ("v(clk)", "v(q)", "v(qn)"), end)
    settled(waves, corner.vdd, first - 0.2 * period, f"{cell.name} at {corner.name}")


def settled(waves, vdd, when, what):
    """Q within 10% of VSS and QN within 10% of VDD at when, or MeasureError."""
    q, qn = waves.at("v(q)", when), waves.at("v(qn)", when)
    if not (q <= 0.1 * vdd and qn >= 0.9 * vdd):
        raise MeasureError(f"{what} powers up with Q at {q:.3f} V and QN at {qn:.3f} V, not in state 0")


# --------------------------------------------------------------
# Energy cross-check
# --------------------------------------------------------------

def cycle_energy(cell, corner, folder, slew_value, load):
    """Joules a clock cycle from a free-running clock at half the table runs' edge spacing, the first two cycles left out."""
    half = HALF / 2
    edges = [(half * (k + 1), slew_value) for k in range(2 * CHECK_CYCLES)]
    end = half * (2 * CHECK_CYCLES + 1)
    waves = simulate(cell, corner, folder, f"{cell.name} free-running clock", edges, end, {"q": load, "qn": load})
    begin, finish = half * 4.5, half * (2 * CHECK_CYCLES + 0.5)
    cycles = (finish - begin) / (2 * half)
    points = [begin] + [t for t in waves.time if begin < t < finish] + [finish]
    current = [waves.at("i(vvdd)", t) for t in points]
    charge = sum((b - a) * (u + v) / 2 for a, b, u, v in zip(points, points[1:], current, current[1:]))
    return -corner.vdd * charge / cycles


def predicted_cycle(figures, vdd, slew_at, load_at):
    """A clock cycle from the tables: one edge of each sense, one toggle of each output pair, and one load charged."""
    inner = sum(figures.energy[pin, edge][slew_at][load_at] for pin in ("Q", "QN") for edge in ("rise", "fall")) / 2
    clock_part = sum(figures.clock_energy.get(edge, [0.0] * len(SLEWS))[slew_at] for edge in ("rise", "fall"))
    return inner + clock_part + LOADS[load_at] * vdd ** 2


def agrees(simulated, predicted, factor=CHECK_FACTOR):
    if not (math.isfinite(simulated) and math.isfinite(predicted)) or simulated <= 0 or predicted <= 0:
        return False
    return 1 / factor <= predicted / simulated <= factor


# --------------------------------------------------------------
# One cell at one corner
# --------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Prior:
    """Figures of an earlier Liberty file from which the searches start; None where it has none."""

    period: float = None
    width: dict = None           # "high" or "low": [slew]


def read_prior(path, name):
    """The min_period and min_pulse_width of cell name in a Liberty file. A missing file, or a file
    without the cell, gives an empty Prior; a file that cannot be read is an error."""
    path = Path(path)
    if not path.is_file():
        return Prior()
    try:
        cells = [group for group in liberty.read(path.read_text()).all("cell") if name in group.names]
        if not cells:
            return Prior()
        clock = cells[0].one("pin", "CLK")
        timing = [group for group in clock.all("timing") if group.attributes.get("timing_type") == "min_pulse_width"]
        if len(timing) != 1:
            raise liberty.LibertyError(f"pin CLK of {name} has {len(timing)} min_pulse_width groups")
        width = {kind: [value * liberty.TIME for value in timing[0].one(group).numbers("values")]
                 for kind, group in (("high", "rise_constraint"), ("low", "fall_constraint"))}
        period = float(clock.attributes["min_period"]) * liberty.TIME
    except (liberty.LibertyError, KeyError, ValueError, OSError) as error:
        raise CharacteriseError(f"cannot read the searches' start from {path}: {error}") from None
    if any(len(values) != len(SLEWS) for values in width.values()):
        raise CharacteriseError(f"{path}: {name} does not give one pulse width a slew")
    if not all(math.isfinite(value) and value > 0 for value in (period, *width["high"], *width["low"])):
        raise CharacteriseError(f"{path}: {name} gives a min_period or a pulse width that is not a positive number")
    return Prior(period, width)


def characterise(cell, corner, folder, prior=Prior()):
    folder = Path(folder)
    before = kit.cpu_seconds()
    starts = walk(cell, corner, folder / "walk")
    walked = kit.cpu_seconds() - before
    widths = [(kind, s) for kind in ("high", "low") for s in range(len(SLEWS))]
    jobs = [("period", None)] + [("width", item) for item in widths] + [("table", s) for s in range(len(SLEWS))]
    jobs += [("check", None), ("leakage", None), ("power-up", None)]

    def work(job):
        before = kit.cpu_seconds()
        result = measure(job)
        return result, kit.cpu_seconds() - before

    def measure(job):
        kind, item = job
        if kind == "table":
            return table_runs(cell, corner, folder / f"table_{item}", item, starts)
        if kind == "width":
            guess = prior.width[item[0]][item[1]] if prior.width else None
            return shortest_pulse(cell, corner, folder / f"width_{item[0]}_{item[1]}", item[0], SLEWS[item[1]], starts, guess)
        if kind == "leakage":
            return leakage(cell, corner, folder / "leakage", starts)
        if kind == "period":
            return shortest_period(cell, corner, folder / "period", prior.period)
        if kind == "power-up":
            return power_up(cell, corner, folder / "power_up")
        return cycle_energy(cell, corner, folder / "check", SLEWS[1], LOADS[1])

    done = pool.each(work, jobs)
    results = {job: result for job, (result, _) in zip(jobs, done)}
    for s in range(len(SLEWS)):
        results |= {("table", (s, c)): found for c, found in enumerate(results.pop(("table", s)))}
    figures = Figures()
    figures.cpu["walk"] = walked
    for (kind, _), (_, seconds) in zip(jobs, done):
        figures.cpu[kind] = figures.cpu.get(kind, 0.0) + seconds
    quiet = "rise" if cell.active == "fall" else "fall"
    for pin in ("Q", "QN"):
        for edge in ("rise", "fall"):
            for name in ("delay", "transition", "energy"):
                getattr(figures, name)[pin, edge] = [[results["table", (s, c)][name][pin, edge] for c in range(len(LOADS))]
                                                     for s in range(len(SLEWS))]
    figures.clock_energy[quiet] = [mean(results["table", (s, 0)]["clock"][quiet == "rise"]) for s in range(len(SLEWS))]
    middle = results["table", (1, 0)]["charge"]
    figures.capacitance = {"rise": mean(middle[True]) / corner.vdd, "fall": mean(middle[False]) / corner.vdd}
    figures.leakage = results["leakage", None]
    for kind in ("high", "low"):
        figures.width[kind] = [results["width", (kind, s)] for s in range(len(SLEWS))]
    figures.period = results["period", None]
    simulated = results["check", None]
    figures.check = (simulated, predicted_cycle(figures, corner.vdd, 1, 1))
    if not agrees(*figures.check):
        raise CharacteriseError(f"{cell.name} at {corner.name}: a free-running run takes {simulated * 1e15:.4g} fJ a cycle, "
                                f"the tables give {figures.check[1] * 1e15:.4g} fJ")
    return figures


def mean(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to average")
    return sum(values) / len(values)
