# ==============================================================
# running.py  ritog running, Liberty tables on a running clock
# ==============================================================

import argparse
import csv
import dataclasses
import io
import math
import os
import re
import sys
from pathlib import Path

from ritog import ROOT
from ritog.characterise import benches, divide, divider, kit, pool
from ritog.characterise.waves import MeasureError, Waves, slew
from ritog.files import replace
from ritog.slices import DIVIDERS
from ritog.views import liberty

FAILURES = (kit.RunError, MeasureError, divider.CharacteriseError, liberty.LibertyError)

# --------------------------------------------------------------
# Bench and limit
# --------------------------------------------------------------

DEFAULT_RATE = 1e9
SKIPPED      = 2          # active edges before the measured ones
MEASURED     = 4          # each output edge twice
SHARE        = 0.05       # of the running value
FLOOR        = 2e-12
PROBES       = ("v(clk)", "v(q)", "v(qn)")

PINS   = ("Q", "QN")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES  = {"rising_edge": "rise", "falling_edge": "fall"}

TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAP_UNITS  = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


# --------------------------------------------------------------
# Liberty
# --------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Thresholds:
    """Shares of the swing, each {"rise": share, "fall": share}."""

    input: dict
    output: dict
    lower: dict
    upper: dict
    derate: float

    def edge(self, slew_value, sense):
        """How long a straight input edge lasts whose table slew is slew_value."""
        return slew_value * self.derate / (self.upper[sense] - self.lower[sense])


@dataclasses.dataclass(frozen=True)
class Table:
    pin: str
    kind: str
    slews: tuple          # seconds
    loads: tuple          # farads
    values: tuple         # seconds, [slew][load]


@dataclasses.dataclass(frozen=True)
class Library:
    vdd: float
    active: str           # clock edge of the arcs, "rise" or "fall"
    thresholds: Thresholds
    tables: tuple

    def grid(self):
        """{slew: [loads]} over every table."""
        points = {(s, c) for table in self.tables for s in table.slews for c in table.loads}
        return {s: sorted(c for t, c in points if t == s) for s in sorted({s for s, _ in points})}


def number(group, key):
    text = group.attributes.get(key)
    if text is None:
        raise liberty.LibertyError(f"{group.kind} {' '.join(group.names)} has no {key}")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise liberty.LibertyError(f"{key} : {text} is not a number") from None
    if not math.isfinite(value):
        raise liberty.LibertyError(f"{key} : {text} is not finite")
    return value


def percent(group, key):
    value = number(group, key)
    if not 0 < value < 100:
        raise liberty.LibertyError(f"{key} : {value:g} lies outside 0 to 100")
    return value / 100


def units(library):
    """(seconds, farads) of one Liberty time and capacitance."""
    time = re.fullmatch(r"\s*([0-9.]+)\s*([a-z]+)\s*", str(library.attributes.get("time_unit", "")).lower())
    cap = library.attributes.get("capacitive_load_unit")
    if not time or time[2] not in TIME_UNITS:
        raise liberty.LibertyError(f"time_unit {library.attributes.get('time_unit')} is not read")
    if not isinstance(cap, list) or len(cap) != 2 or cap[1].lower() not in CAP_UNITS:
        raise liberty.LibertyError(f"capacitive_load_unit {cap} is not read")
    try:
        return float(time[1]) * TIME_UNITS[time[2]], float(cap[0]) * CAP_UNITS[cap[1].lower()]
    except ValueError:
        raise liberty.LibertyError("time_unit or capacitive_load_unit is not a number") from None


def thresholds(library):
    both = ("rise", "fall")
    found = Thresholds({sense: percent(library, f"input_threshold_pct_{sense}") for sense in both},
                       {sense: percent(library, f"output_threshold_pct_{sense}") for sense in both},
                       {sense: percent(library, f"slew_lower_threshold_pct_{sense}") for sense in both},
                       {sense: percent(library, f"slew_upper_threshold_pct_{sense}") for sense in both},
                       number(library, "slew_derate_from_library"))
    if any(found.lower[sense] >= found.upper[sense] for sense in both):
        raise liberty.LibertyError("a lower slew threshold is not below its upper one")
    if not 0 < found.derate <= 1:
        raise liberty.LibertyError(f"slew_derate_from_library : {found.derate:g} lies outside 0 to 1")
    return found


def read_table(library, timing, pin, kind, time, cap):
    """One table, its index from the group or else from its template."""
    group = timing.one(kind)
    if len(group.names) != 1:
        raise liberty.LibertyError(f"{pin} {kind} names no single template")
    template = library.one("lu_table_template", group.names[0])
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise liberty.LibertyError(f"template {group.names[0]} takes {variables}, not input_net_transition "
                                   "by total_output_net_capacitance")
    index = [group.numbers(key) if key in group.attributes else template.numbers(key) for key in ("index_1", "index_2")]
    values = group.numbers("values")
    if not index[0] or not index[1] or len(values) != len(index[0]) * len(index[1]):
        raise liberty.LibertyError(f"{pin} {kind} holds {len(values)} values for a "
                                   f"{len(index[0])} by {len(index[1])} index")
    if not all(math.isfinite(value) for value in values) or not all(value > 0 for value in index[0] + index[1]):
        raise liberty.LibertyError(f"{pin} {kind} holds a value that is not finite or an index that is not positive")
    columns = len(index[1])
    rows = tuple(tuple(value * time for value in values[k:k + columns]) for k in range(0, len(values), columns))
    return Table(pin, kind, tuple(value * time for value in index[0]), tuple(value * cap for value in index[1]), rows)


def read_library(text, name):
    """The delay and transition tables of the cell's CLK arcs to Q and QN."""
    library = liberty.read(text)
    time, cap = units(library)
    cells = [group for group in library.all("cell") if name in group.names]
    if len(cells) != 1:
        raise liberty.LibertyError(f"the library holds {len(cells)} cells {name}")
    tables, senses = [], set()
    for pin in PINS:
        timings = [group for group in cells[0].one("pin", pin).all("timing")
                   if group.attributes.get("related_pin") == "CLK"]
        if len(timings) != 1:
            raise liberty.LibertyError(f"pin {pin} of {name} has {len(timings)} timing groups from CLK")
        edge = timings[0].attributes.get("timing_type")
        if edge not in EDGES:
            raise liberty.LibertyError(f"pin {pin} of {name} has timing_type {edge}, not rising_edge or falling_edge")
        senses.add(EDGES[edge])
        tables += [read_table(library, timings[0], pin, kind, time, cap) for kind in TABLES]
    if len(senses) != 1:
        raise liberty.LibertyError(f"Q and QN of {name} follow different clock edges")
    return Library(number(library, "nom_voltage"), senses.pop(), thresholds(library), tuple(tables))


def load_library(path, name, active, vdd):
    path = Path(path)
    if not path.is_file():
        raise divider.CharacteriseError(f"{path} is missing")
    try:
        found = read_library(path.read_text(), name)
    except OSError as error:
        raise divider.CharacteriseError(f"cannot read {path}: {error}") from None
    except liberty.LibertyError as error:
        raise liberty.LibertyError(f"{path}: {error}") from None
    if found.active != active:
        raise divider.CharacteriseError(f"{path} times {name} from the {found.active} clock edge, the divider "
                                        f"toggles on the {active} edge")
    if abs(found.vdd - vdd) > 1e-6:
        raise divider.CharacteriseError(f"{path} is for {found.vdd:g} V, the run is at {vdd:g} V")
    return found


# --------------------------------------------------------------
# Deck
# --------------------------------------------------------------

def schedule(active, rate, lengths, count=SKIPPED + MEASURED):
    """(clock edges [(mid-swing time, whole length)], mid-swing times of the active edges, end). The clock
    starts low, rises half a period in and keeps a 50% duty; the run ends one period after the last active
    edge. lengths: {"rise": s, "fall": s}."""
    if not (math.isfinite(rate) and rate > 0):
        raise divider.CharacteriseError(f"a rate of {rate:g} Hz gives no clock")
    period = 1 / rate
    if max(lengths.values()) > period / 2:
        raise divider.CharacteriseError(f"an input edge of {max(lengths.values()) * 1e12:.4g} ps does not fit half "
                                        f"a period at {rate / 1e9:.4g} GHz")
    edges, times = [], []
    k = 0
    while len(times) < count:
        middle, sense = period / 2 * (k + 1), "rise" if divider.rising(k) else "fall"
        edges.append((middle, lengths[sense]))
        if sense == active:
            times.append(middle)
        k += 1
    edges.append((times[-1] + period / 2, lengths["rise" if divider.rising(k) else "fall"]))
    return edges, times, times[-1] + period


def running_deck(setting, library, rate, slew_value, loads):
    """(deck, clock edges, active edge times, end). One ngspice run from state 0 with the clock low, a tran
    and a waves file for each load in turn, on Q and on QN as in the table runs."""
    cell, vdd, known = setting.cell, setting.vdd, library.thresholds
    lengths = {sense: known.edge(slew_value, sense) for sense in ("rise", "fall")}
    edges, times, end = schedule(library.active, rate, lengths)
    points = " ".join(f"{t:.12g} {v:.6g}" for t, v in divider.ramps(vdd, edges, end))
    nodes = " ".join(port.lower() for port in cell.ports)
    tran = f"tran {divider.STEP:.6g} {end:.12g} 0 {divider.STEP:.6g}"
    control = [tran, f"wrdata waves.txt {' '.join(PROBES)}"]
    for k, load in enumerate(loads[1:], 1):
        control += [f"alter cq = {load:.6g}", f"alter cqn = {load:.6g}", tran, f"wrdata waves{k}.txt {' '.join(PROBES)}"]
    lines = [
        f"* {cell.name} on a running clock of {rate / 1e9:.4g} GHz, slew {slew_value * 1e12:.4g} ps, "
        f"loads {', '.join(f'{load * 1e15:.4g}' for load in loads)} fF",
        setting.header.rstrip(),
        f'.include "{cell.netlist}"',
        f"xdut {nodes} {cell.name}",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        f"vclk clk 0 pwl({points})",
        f"cq q 0 {loads[0]:.6g}",
        f"cqn qn 0 {loads[0]:.6g}",
        *(f".ic v(xdut.{net})={divider.volts(level, vdd):.6g}" for net, level in cell.start),
        divider.OPTIONS,
        ".control",
        *control,
        "quit",
        ".endc",
        ".end",
        ""]
    return "\n".join(lines), edges, times, end


# --------------------------------------------------------------
# Measurements
# --------------------------------------------------------------

def edge_figures(waves, vdd, known, active, middle, length, period, q_rises):
    """{(pin, table): seconds} of the output edges that one active clock edge starts. Each output must
    cross its delay threshold exactly once, in its own sense, in the period from the clock's crossing."""
    clock_rises = active == "rise"
    inputs = waves.crossings("v(clk)", known.input[active] * vdd, clock_rises, middle - length, middle + length)
    if len(inputs) != 1:
        raise MeasureError(f"CLK crosses its threshold {len(inputs)} times at the edge of {middle:.4g} s")
    start = inputs[0]
    finish = start + period
    found = {}
    for pin in PINS:
        up = q_rises == (pin == "Q")
        sense = "rise" if up else "fall"
        node = f"v({pin.lower()})"
        level = known.output[sense] * vdd
        passes = waves.crossings(node, level, True, start, finish) + waves.crossings(node, level, False, start, finish)
        if len(passes) != 1 or not waves.crossings(node, level, up, start, finish):
            raise MeasureError(f"{pin} crosses its threshold {len(passes)} times in the period after the clock "
                               f"edge of {middle:.4g} s, where it must {sense} once")
        found[pin, f"cell_{sense}"] = passes[0] - start
        spread = slew(waves, node, vdd, middle - length / 2, up, known.lower[sense], known.upper[sense], finish)
        found[pin, f"{sense}_transition"] = spread / known.derate
    return found


def later_edges(waves, vdd, library, times, length, period, skipped=SKIPPED):
    """{(pin, table): [seconds on each measured edge]}, every active edge after the skipped ones, each edge
    length long. The divider starts in state 0, so Q rises on the first active edge and every second one."""
    found = {}
    for k, middle in enumerate(times[skipped:], skipped):
        each = edge_figures(waves, vdd, library.thresholds, library.active, middle, length, period, k % 2 == 0)
        for key, value in each.items():
            found.setdefault(key, []).append(value)
    if any(len(values) < 2 for values in found.values()) or len(found) != len(PINS) * len(TABLES):
        raise MeasureError("the run measures an arc on fewer than two later edges")
    return found


def grid_run(setting, library, rate, slew_value, loads, folder):
    """{load: {(pin, table): [seconds]}} of one ngspice run at the slew."""
    text, _, times, end = running_deck(setting, library, rate, slew_value, loads)
    length = library.thresholds.edge(slew_value, library.active)
    kit.run(folder, text)
    names = ["waves.txt"] + [f"waves{k}.txt" for k in range(1, len(loads))]
    found = {}
    for name, load in zip(names, loads):
        waves = Waves.read(Path(folder) / name, PROBES, end)
        found[load] = later_edges(waves, setting.vdd, library, times, length, 1 / rate)
    return found


# --------------------------------------------------------------
# Judgement
# --------------------------------------------------------------

def limit(running):
    """The library's limit: 5% of the simulated value or 2 ps, whichever is looser."""
    return max(SHARE * abs(running), FLOOR)


@dataclasses.dataclass(frozen=True)
class Entry:
    pin: str
    kind: str
    slew: float
    load: float
    table: float
    running: float        # the measured edge farthest outside its limit
    measured: tuple       # every measured edge

    @property
    def limit(self):
        return limit(self.running)

    @property
    def excess(self):
        return abs(self.running - self.table) - self.limit

    @property
    def outside(self):
        return self.excess > 0

    def words(self):
        return (f"CLK to {self.pin} {self.kind} at {self.slew * 1e12:.4g} ps and {self.load * 1e15:.4g} fF: table "
                f"{self.table * 1e12:.1f} ps, running {self.running * 1e12:.1f} ps, "
                f"{(self.running - self.table) * 1e12:+.1f} ps against a limit of {self.limit * 1e12:.1f} ps")


def judge(pin, kind, slew_value, load, table_value, measured):
    """The entry of the measured value farthest outside its limit."""
    if not measured:
        raise MeasureError(f"{pin} {kind} at {slew_value:.4g} s and {load:.4g} F was not measured")
    entries = [Entry(pin, kind, slew_value, load, table_value, value, tuple(measured)) for value in measured]
    return max(entries, key=lambda entry: entry.excess)


def compare(library, found):
    """[Entry] of every table entry. found: {(slew, load): {(pin, table): [seconds]}}."""
    entries = []
    for table in library.tables:
        for s, slew_value in enumerate(table.slews):
            for c, load in enumerate(table.loads):
                measured = found.get((slew_value, load), {}).get((table.pin, table.kind))
                if not measured:
                    raise MeasureError(f"{table.pin} {table.kind} at {slew_value:.4g} s and {load:.4g} F was not run")
                entries.append(judge(table.pin, table.kind, slew_value, load, table.values[s][c], measured))
    return entries


def worst(entries):
    if not entries:
        raise MeasureError("no table entry was compared")
    return max(entries, key=lambda entry: entry.excess)


def report(entries):
    """The CSV text of every compared entry."""
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["pin", "table", "slew_ps", "load_ff", "table_ps", "running_ps", "measured_ps", "limit_ps",
                     "excess_ps", "outside"])
    for entry in entries:
        writer.writerow([entry.pin, entry.kind, f"{entry.slew * 1e12:.6g}", f"{entry.load * 1e15:.6g}",
                         f"{entry.table * 1e12:.6g}", f"{entry.running * 1e12:.6g}",
                         " ".join(f"{value * 1e12:.6g}" for value in entry.measured), f"{entry.limit * 1e12:.6g}",
                         f"{entry.excess * 1e12:.6g}", int(entry.outside)])
    return text.getvalue()


# --------------------------------------------------------------
# Runs
# --------------------------------------------------------------

def running(setting, library, rate, folder):
    """([Entry], ngspice CPU seconds): one run a slew, its loads in turn."""
    grid = library.grid()

    def work(item):
        s, (slew_value, loads) = item
        before = kit.cpu_seconds()
        found = grid_run(setting, library, rate, slew_value, loads, Path(folder) / f"slew_{s}")
        return found, kit.cpu_seconds() - before

    done = pool.each(work, list(enumerate(grid.items())), count=min(len(grid), pool.workers()))
    found = {(slew_value, load): values for (slew_value, _), (each, _) in zip(grid.items(), done)
             for load, values in each.items()}
    return compare(library, found), sum(seconds for _, seconds in done)


# --------------------------------------------------------------
# ritog running
# --------------------------------------------------------------

def corner_of(text):
    if not re.fullmatch(r"[A-Za-z0-9_.]+", text or "") or text.startswith("."):
        raise divider.CharacteriseError(f"signoff gave the corner {text!r}, which names no Liberty file")
    return text


def running_main(argv=None):
    parser = argparse.ArgumentParser(prog="ritog running", description="hold a divider's delay and transition "
                                     "tables to the cell on a running clock; under signoff it reads SIGNOFF_HEADER, "
                                     "SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_RATE")
    parser.add_argument("cell", help="a divider, ritog_tff2")
    parser.add_argument("--corner", default="typ_1p20V_25C", help="corner when run alone")
    parser.add_argument("--rate", default=str(DEFAULT_RATE), help="clock rate in Hz when run alone")
    parser.add_argument("--lib", help="Liberty file (default lib/ritog_CORNER.lib)")
    parser.add_argument("--netlist", help="netlist when run alone (default build/extracted/CELL.spice)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "running"))
    args = parser.parse_args(argv)
    environment = os.environ
    try:
        if args.cell not in DIVIDERS:
            raise divider.CharacteriseError(f"{args.cell} is not a divider")
        if "SIGNOFF_HEADER" in environment:
            setting = benches.under_signoff(args.cell, environment)
            rate = benches.positive(environment.get("SIGNOFF_RATE"), "SIGNOFF_RATE", "rate", "Hz")
            where = corner_of(environment.get("SIGNOFF_CORNER"))
            folder = Path(benches.required(environment, "SIGNOFF_DIR")) / "running"
        else:
            corner = kit.corner(args.corner)
            rate = benches.positive(args.rate, "--rate", "rate", "Hz")
            cell = divider.read_cell(args.cell, DIVIDERS[args.cell], netlist=args.netlist)
            setting = divide.Setting(corner.vdd, kit.header(corner), cell)
            where = corner.name
            folder = Path(args.folder) / args.cell / where / f"rate_{rate:g}"
        path = Path(args.lib) if args.lib else ROOT / "lib" / f"ritog_{where}.lib"
        library = load_library(path, args.cell, DIVIDERS[args.cell], setting.vdd)
        entries, seconds = running(setting, library, rate, folder)
        found = worst(entries)
        replace(report(entries), folder / "running.csv")
    except (*FAILURES, OSError) as error:
        print(f"ritog running: {error}", file=sys.stderr)
        return 1
    outside = sum(entry.outside for entry in entries)
    print(f"ritog running: {args.cell} at {where}, clock {rate / 1e9:.4g} GHz, active edges {SKIPPED + 1} to "
          f"{SKIPPED + MEASURED} against {path}: {outside} of {len(entries)} entries outside 5% or 2 ps; "
          f"{seconds:.1f} s of ngspice CPU")
    print(f"ritog running: worst {found.words()}")
    print(f"ritog running: every entry in {folder / 'running.csv'}")
    print(f"outside = {outside}")
    print(f"worst_excess_ps = {found.excess * 1e12:.4g}")
    return 0
