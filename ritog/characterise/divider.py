# ==============================================================
# divider.py  Characterisation of a divide-by-2 slice
# ==============================================================

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from ritog import ROOT
from ritog.characterise import kit, pool
from ritog.characterise.waves import MeasureError, Waves, delay, slew

# --------------------------------------------------------------
# Grid and run lengths
# --------------------------------------------------------------

# Slews are 20 to 80 % of the swing, as in the kit's Liberty
SLEWS        = (10e-12, 40e-12, 120e-12)
LOADS        = (1e-15, 4e-15, 10e-15)
MAX_LOAD     = 10e-15
LOWER, UPPER = 0.2, 0.8

HALF         = 1e-9        # between the clock edges of a table run
QUICK        = 50e-12      # edges that only lead up to a measurement
STEPS        = 100         # time steps a clock period
OPTIONS      = ".option method=gear reltol=1e-4 chgtol=1e-16"

# Pulse-width bisection, on a logarithmic scale
SHORTEST     = 2e-12
LONGEST      = 1e-9
WIDTH_STEPS  = 8
PUSH_OUT     = 0.10        # a pulse is too short once it delays the output by more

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


def clock(vdd, edges, end):
    """PWL points of a clock that starts low. edges: [(mid-swing time, slew)], rising first."""
    return ramps(vdd, [(middle, ramp(slew)) for middle, slew in edges], end)


def ramps(vdd, edges, end):
    """PWL points of a clock that starts low. edges: [(mid-swing time, whole length of the edge)], rising first."""
    spans = []
    for k, (middle, length) in enumerate(edges):
        if length <= 0:
            raise CharacteriseError("a clock edge has no length")
        if middle - length / 2 < 0:
            raise CharacteriseError("a clock edge starts before time zero")
        spans.append((middle - length / 2, middle + length / 2, 1 if k % 2 == 0 else -1))

    def level(t):
        share = sum(sign * min(max((t - begin) / (finish - begin), 0.0), 1.0) for begin, finish, sign in spans)
        return min(max(share, 0.0), 1.0)

    times = sorted({0.0, end, *(begin for begin, _, _ in spans), *(finish for _, finish, _ in spans)})
    return [(t, vdd * level(t)) for t in times]


def deck(cell, corner, title, edges, end, loads, period, probes):
    nodes = " ".join(port.lower() for port in cell.ports)
    points = " ".join(f"{t:.12g} {v:.6g}" for t, v in clock(corner.vdd, edges, end))
    started = [(net, volts(level, corner.vdd)) for net, level in cell.start]
    step = period / STEPS
    return "\n".join([
        f"* {title}",
        kit.header(corner).rstrip(),
        f'.include "{cell.netlist}"',
        f"xdut {nodes} {cell.name}",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
        f"vclk clk 0 pwl({points})",
        *(f"c{pin} {pin} 0 {load:.6g}" for pin, load in loads.items()),
        *(f".ic v(xdut.{net})={level:.6g}" for net, level in started),
        OPTIONS,
        ".control",
        f"tran {step:.6g} {end:.12g} 0 {step:.6g}",
        f"wrdata waves.txt {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
        ""])


PROBES = ("v(clk)", "v(q)", "v(qn)", "i(vvdd)", "i(vclk)")


def simulate(cell, corner, folder, title, edges, end, loads, period):
    text = deck(cell, corner, title, edges, end, loads, period, PROBES)
    kit.run(folder, text)
    return Waves.read(Path(folder) / "waves.txt", PROBES, end)


def rising(k):
    return k % 2 == 0


def toggles(cell, k):
    return rising(k) == (cell.active == "rise")


# --------------------------------------------------------------
# Tables
# --------------------------------------------------------------

def table_run(cell, corner, folder, slew_at, load_at):
    """Five edges at the grid slew, both outputs at the grid load: two toggles, measured."""
    slew_value, load = SLEWS[slew_at], LOADS[load_at]
    edges = [(HALF * (k + 1), slew_value) for k in range(5)]
    end = HALF * 6
    waves = simulate(cell, corner, folder, f"{cell.name} table run, slew {slew_value:.3g} s, load {load:.3g} F",
                     edges, end, {"q": load, "qn": load}, 2 * HALF)
    vdd, found = corner.vdd, {"delay": {}, "transition": {}, "energy": {}, "clock": {True: [], False: []},
                              "charge": {True: [], False: []}}
    active = [k for k in range(5) if toggles(cell, k)][:2]
    quiet = [k for k in range(5) if not toggles(cell, k) and k > active[0]][:2]
    state = 0
    for k in range(5):
        middle = edges[k][0]
        begin, finish = middle - 0.4 * HALF, middle + 0.8 * HALF
        supplied = -vdd * waves.charge("i(vvdd)", begin, finish)
        found["charge"][rising(k)].append(abs(waves.charge("i(vclk)", begin, finish)))
        if k in active:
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
        elif k in quiet:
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


def leakage(cell, corner, folder):
    """{(clock, state): watts}, from an operating point of each state, its nets set from a walk through them."""
    order = [(0, 0), (1, 0), (0, 1), (1, 1)] if cell.active == "fall" else [(0, 0), (1, 1), (0, 1), (1, 0)]
    edges = [(HALF * (k + 1), QUICK) for k in range(3)]
    end = HALF * 4
    probes = tuple(f"v(xdut.{net})" for net in cell.nets) + ("v(q)", "v(qn)")
    text = deck(cell, corner, f"{cell.name} walk through its states", edges, end, {"q": LOADS[0], "qn": LOADS[0]},
                2 * HALF, probes)
    kit.run(Path(folder) / "walk", text)
    waves = Waves.read(Path(folder) / "walk" / "waves.txt", probes, end)
    walked = []
    for k, (level, state) in enumerate(order):
        held = HALF * (k + 0.9)
        levels = {net: waves.at(f"v(xdut.{net})", held) for net in cell.nets}
        levels |= {"clk": corner.vdd * level, "vdd": corner.vdd, "vss": 0.0, "q": waves.at("v(q)", held),
                   "qn": waves.at("v(qn)", held)}
        walked.append(levels)

    # A dynamic cell loses a state at its operating point, since nothing drives the net that stores it. Such
    # a state is solved again with its floating gate nets held at their walked levels by sources of their
    # own, whose currents the supply current leaves out.
    found, lost = operating_points(cell, corner, Path(folder) / "op", order, walked, {})
    if lost:
        holds = {k: floating(cell, walked[k], corner.vdd) for k in lost}
        again, still = operating_points(cell, corner, Path(folder) / "held", order, walked, holds)
        if still:
            level, state = order[still[0]]
            raise MeasureError(f"state {state} with clock {level} is lost at the operating point ({folder})")
        found |= {order[k]: again[order[k]] for k in lost}
    return found


def operating_points(cell, corner, folder, order, walked, holds):
    """({(clock, state): watts} of the states held, [indices of the states lost]), from one op of four copies.
    holds: {index: nets held at their walked levels}."""
    lines = [f"* {cell.name} leakage in each state", kit.header(corner).rstrip(), f'.include "{cell.netlist}"', "vvss vss 0 0"]
    for k, (level, state) in enumerate(order):
        copy = " ".join(port.lower() + ("" if port.lower() == "vss" else str(k)) for port in cell.ports)
        lines += [f"xs{k} {copy} {cell.name}", f"vvdd{k} vdd{k} 0 {corner.vdd:g}", f"vclk{k} clk{k} 0 {corner.vdd * level:g}"]
        stored = holds.get(k, [])
        lines += [f"vhold{k}_{net} xs{k}.{net} 0 {walked[k][net]:.6g}" for net in stored]
        lines += [f".nodeset v(xs{k}.{net})={walked[k][net]:.6g}" for net in cell.nets if net not in stored]
        lines += [f".nodeset v(q{k})={walked[k]['q']:.6g} v(qn{k})={walked[k]['qn']:.6g}"]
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

def pulse_run(cell, corner, folder, kind, slew_value, state, width):
    """(whether the outputs toggle and end right, the clock-to-Q delay) for one pulse from state."""
    high = kind == "high"
    for count in range(5):
        toggled = sum(toggles(cell, k) for k in range(count))
        if count % 2 == (0 if high else 1) and toggled % 2 == state:
            break
    edges = [(0.5 * HALF * (k + 1), QUICK) for k in range(count)]
    first = 0.5 * HALF * (count + 2)
    edges += [(first, slew_value), (first + width, slew_value)]
    end = first + width + HALF
    waves = simulate(cell, corner, folder, f"{cell.name} {kind} pulse of {width:.4g} s from state {state}",
                     edges, end, {"q": LOADS[0], "qn": LOADS[0]}, 2 * HALF)
    reference = first if toggles(cell, count) else first + width
    wanted = 1 - state
    final = waves.at("v(q)", end)
    ends_right = abs(final - corner.vdd * wanted) < 0.1 * corner.vdd
    crossings = waves.crossings("v(q)", corner.vdd / 2, wanted == 1, first - 0.1 * HALF, end)
    if not ends_right or not crossings:
        return False, math.inf
    return True, crossings[-1] - reference


def shortest_pulse(cell, corner, folder, kind, slew_value, state):
    """The shortest pulse, between SHORTEST and LONGEST, that toggles the outputs within PUSH_OUT of a long one's delay."""
    return least(lambda width, where: pulse_run(cell, corner, where, kind, slew_value, state, width), folder,
                 SHORTEST, LONGEST, WIDTH_STEPS, lambda: f"a {kind} pulse of {LONGEST:.3g} s does not toggle {cell.name} ({folder})")


def least(run, folder, shortest, longest, steps, refused):
    """The least time, by bisection on a log scale between shortest and longest, at which run(time, folder) gives
    (True, a delay within PUSH_OUT of the delay at longest). refused() words the error where longest fails."""
    works, far = run(longest, Path(folder) / "long")
    if not works:
        raise MeasureError(refused())
    low, high = shortest, longest
    for step in range(steps):
        middle = math.sqrt(low * high)
        works, late = run(middle, Path(folder) / f"step{step}")
        if works and late <= far * (1 + PUSH_OUT):
            high = middle
        else:
            low = middle
    return high


def longer(first, second):
    """The longer of two least times, a pulse width or a delay: both must be served."""
    return first if first >= second else second


# --------------------------------------------------------------
# Shortest period
# --------------------------------------------------------------

def shortest_period(cell, corner, folder):
    """1 / the maximum toggle rate with the slowest edge of the divide bench (half the period) and the
    stated load on both outputs, from power-up, bisected to 0.2 %; a last divide run confirms it as written."""
    from ritog.characterise import divide

    setting = divide.Setting(corner.vdd, kit.header(corner), cell)
    specified = corner.param(f"rate_{cell.name.removeprefix('ritog_')}")
    steps = iter(range(3 + divide.SEARCH_STEPS + divide.MORE_STEPS))
    slowest = max(divide.SLEWS)
    rate, note = divide.search(lambda rate: divide.divides(setting, Path(folder) / f"search{next(steps)}", rate, slowest)[0],
                               specified, bracket=divide.PERIOD_BRACKET)
    if note:
        raise MeasureError(f"{cell.name} at {corner.name}: the rate search ends {note}")
    period = float(f"{1e9 / rate:.6g}") * 1e-9
    ok, why = divide.divides(setting, Path(folder) / "confirm", 1 / period, slowest)
    if not ok:
        raise MeasureError(f"{cell.name} at {corner.name} fails at its shortest period {period * 1e12:.1f} ps: {why}")
    return period


# --------------------------------------------------------------
# Power-up state
# --------------------------------------------------------------

def power_up(cell, corner, folder):
    """Checks that the cell settles in state 0, as start, Liberty and Verilog take it, when VDD ramps
    from 0 V over 10 ns with CLK low and every node at 0 V."""
    from ritog.characterise import divide

    setting = divide.Setting(corner.vdd, kit.header(corner), cell)
    period = 10e-9
    text, first, end = divide.divide_deck(setting, period, 0.25, None, {"q": LOADS[0], "qn": LOADS[0]},
                                          f"{cell.name} power-up")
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
    waves = simulate(cell, corner, folder, f"{cell.name} free-running clock", edges, end, {"q": load, "qn": load}, 2 * half)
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

def characterise(cell, corner, folder):
    folder = Path(folder)
    grid = [(s, c) for s in range(len(SLEWS)) for c in range(len(LOADS))]
    widths = [(kind, s, state) for kind in ("high", "low") for s in range(len(SLEWS)) for state in (0, 1)]
    jobs = [("period", None)] + [("table", point) for point in grid] + [("width", item) for item in widths]
    jobs += [("leakage", None), ("check", None), ("power-up", None)]

    def work(job):
        before = kit.cpu_seconds()
        result = measure(job)
        return result, kit.cpu_seconds() - before

    def measure(job):
        kind, item = job
        if kind == "table":
            return table_run(cell, corner, folder / f"table_{item[0]}_{item[1]}", *item)
        if kind == "width":
            return shortest_pulse(cell, corner, folder / f"width_{item[0]}_{item[1]}_{item[2]}", item[0], SLEWS[item[1]], item[2])
        if kind == "leakage":
            return leakage(cell, corner, folder / "leakage")
        if kind == "period":
            return shortest_period(cell, corner, folder / "period")
        if kind == "power-up":
            return power_up(cell, corner, folder / "power_up")
        return cycle_energy(cell, corner, folder / "check", SLEWS[1], LOADS[1])

    done = pool.each(work, jobs)
    results = {job: result for job, (result, _) in zip(jobs, done)}
    figures = Figures()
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
        figures.width[kind] = [longer(results["width", (kind, s, 0)], results["width", (kind, s, 1)]) for s in range(len(SLEWS))]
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
