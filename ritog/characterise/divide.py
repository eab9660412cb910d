# ==============================================================
# divide.py  Divide criterion, divide bench and rate search
# ==============================================================

import dataclasses
import math
import re
from pathlib import Path

from ritog import slices
from ritog.characterise import divider, kit, pool
from ritog.characterise.waves import MeasureError, Waves, slew

# --------------------------------------------------------------
# Criterion
# --------------------------------------------------------------

SETTLE        = 4        # output periods before judging
JUDGED        = 8        # output periods judged
PERIOD_SLACK  = 0.01
HIGH, LOW     = 0.9, 0.1
HIGH_WINDOW   = (0.1, 0.4)
LOW_WINDOW    = (0.6, 0.9)

# --------------------------------------------------------------
# Runs
# --------------------------------------------------------------

LEAD          = 2        # input periods before the first clock edge
LENGTH        = 28       # input periods of clock
STEPS         = 100      # time steps an input period
DEFAULT_SLEW  = 0.25     # whole edge, as a share of the input period
SLEWS         = (0.05, 0.25, 0.5)
STATED_LOAD   = divider.MAX_LOAD

# Rate search and its second path
SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS = 0.5, 3.0, 7
AGREEMENT     = 1.5
SETUP_SHORTEST, SETUP_LONGEST, SETUP_STEPS = 1e-12, 0.9e-9, 8
SETUP_EDGES   = (0.5e-9, 1.5e-9)   # inactive and active clock edge of a setup run
SETUP_AFTER   = 1e-9               # after the active edge

# Where every lead on the grid serves, the search gives its lowest point, and
# the setup time is at most that
SETUP_FLOOR   = SETUP_SHORTEST * (SETUP_LONGEST / SETUP_SHORTEST) ** (0.5 ** SETUP_STEPS)


@dataclasses.dataclass(frozen=True)
class Setting:
    """Where a run gets its models and its cell."""

    vdd: float
    header: str          # deck lines that load the models at the corner
    cell: divider.Cell


def judge(waves, name, vdd, period, first_edge, divide=2):
    """(whether the output divides by `divide` in the judged window, why not)."""
    wanted = divide * period
    begin = first_edge + SETTLE * wanted
    rises = waves.crossings(name, vdd / 2, True, begin)
    if len(rises) < JUDGED + 1:
        return False, f"{name} rises {len(rises)} times after settling, {JUDGED + 1} are needed"
    for k in range(JUDGED):
        start, end = rises[k], rises[k + 1]
        length = end - start
        if abs(length - wanted) > PERIOD_SLACK * wanted:
            return False, f"output period {k + 1} of {name} lasts {length * 1e12:.1f} ps, not {wanted * 1e12:.1f} ps"
        falls = waves.crossings(name, vdd / 2, False, start, end)
        if len(falls) != 1:
            return False, f"output period {k + 1} of {name} holds {len(falls)} falling crossings"
        lowest = extreme(waves, name, start + HIGH_WINDOW[0] * length, start + HIGH_WINDOW[1] * length, min)
        if lowest < HIGH * vdd:
            return False, f"{name} falls to {lowest / vdd:.3f} of VDD in the high part of period {k + 1}"
        highest = extreme(waves, name, start + LOW_WINDOW[0] * length, start + LOW_WINDOW[1] * length, max)
        if highest > LOW * vdd:
            return False, f"{name} rises to {highest / vdd:.3f} of VDD in the low part of period {k + 1}"
    return True, ""


def extreme(waves, name, start, end, pick):
    """The least or greatest value of a column over [start, end], window ends included."""
    values = [waves.at(name, start), waves.at(name, end)]
    values += [value for t, value in zip(waves.time, waves[name]) if start < t < end]
    return pick(values)


def clock_edges(period, share, first, cycles=LENGTH):
    """Mid-swing times and lengths of a 50% clock whose edges each last share of the period."""
    if not 0 < share <= 0.5:
        raise divider.CharacteriseError(f"an input edge of {share} of the period does not fit a 50% clock")
    length = share * period
    return [(first + k * period / 2, length) for k in range(2 * cycles)]


def divide_deck(setting, period, share, state, loads, title, probes=("v(clk)", "v(q)", "v(qn)"), cycles=LENGTH):
    """state: None for power-up (supply ramp, every node at 0 V), else 0 or 1 from the start nets. The run
    ends after cycles input periods of clock; with none it ends where the first edge would begin."""
    cell, vdd = setting.cell, setting.vdd
    first = LEAD * period + share * period / 2
    end = (LEAD + cycles) * period
    points = " ".join(f"{t:.12g} {v:.6g}" for t, v in divider.ramps(vdd, clock_edges(period, share, first, cycles), end))
    nodes = " ".join(port.lower() for port in cell.ports)
    lines = [f"* {title}", setting.header.rstrip(), f'.include "{cell.netlist}"', f"xdut {nodes} {cell.name}", "vvss vss 0 0"]
    if state is None:
        lines.append(f"vvdd vdd 0 pwl(0 0 {period:.12g} {vdd:g} {end:.12g} {vdd:g})")
    else:
        lines.append(f"vvdd vdd 0 {vdd:g}")
        for net, level in cell.start:
            volts = divider.volts(level, vdd)
            lines.append(f".ic v(xdut.{net})={(vdd - volts) if state else volts:.6g}")
    lines += [f"vclk clk 0 pwl({points})"]
    lines += [f"c{pin} {pin} 0 {load:.6g}" for pin, load in loads.items()]
    step = period / STEPS
    lines += [divider.OPTIONS, ".control", f"tran {step:.6g} {end:.12g} 0 {step:.6g}{' uic' if state is None else ''}",
              f"wrdata waves.txt {' '.join(probes)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), first, end


def levels(waves, name, vdd, period, first_edge, divide=2):
    """(least level in the high windows, greatest level in the low windows) over the judged output periods,
    as shares of vdd, or None where the output rises too few times to have them."""
    wanted = divide * period
    rises = waves.crossings(name, vdd / 2, True, first_edge + SETTLE * wanted)
    if len(rises) < JUDGED + 1:
        return None
    highs, lows = [], []
    for start, end in zip(rises[:JUDGED], rises[1:JUDGED + 1]):
        length = end - start
        highs.append(extreme(waves, name, start + HIGH_WINDOW[0] * length, start + HIGH_WINDOW[1] * length, min))
        lows.append(extreme(waves, name, start + LOW_WINDOW[0] * length, start + LOW_WINDOW[1] * length, max))
    return min(highs) / vdd, max(lows) / vdd


def worst_levels(found):
    """(least high level, greatest low level) over several outputs' levels, or None where one lacks them."""
    if not found or not all(found):
        return None
    return min(high for high, low in found), max(low for high, low in found)


def divide_run(setting, folder, rate, share=DEFAULT_SLEW, state=None, load=STATED_LOAD):
    """(waves of CLK, Q and QN, first clock edge) of one divide run with load on both outputs."""
    start = "power-up" if state is None else f"state {state}"
    text, first, end = divide_deck(setting, 1 / rate, share, state, {"q": load, "qn": load},
                                   f"{setting.cell.name} divide run at {rate / 1e9:.4g} GHz, edge {share:g} of the period, from {start}")
    kit.run(folder, text)
    return Waves.read(Path(folder) / "waves.txt", ("v(clk)", "v(q)", "v(qn)"), end), first


def judge_both(waves, vdd, period, first):
    """(whether Q and QN both divide, why not)."""
    for name in ("v(q)", "v(qn)"):
        ok, why = judge(waves, name, vdd, period, first)
        if not ok:
            return False, why
    return True, ""


def divides(setting, folder, rate, share=DEFAULT_SLEW, state=None, load=STATED_LOAD):
    """(whether both outputs divide correctly at rate, why not)."""
    waves, first = divide_run(setting, folder, rate, share, state, load)
    return judge_both(waves, setting.vdd, 1 / rate, first)


# --------------------------------------------------------------
# Rate search
# --------------------------------------------------------------

def search(works, specified, steps=SEARCH_STEPS, low=SEARCH_LOW, high=SEARCH_HIGH):
    """The highest rate at which works(rate) holds, by bisection on a log scale between low and high times the
    specified rate. Returns (rate, note); the note says where the rate lies at the top of the range."""
    bottom, top = low * specified, high * specified
    if not works(bottom):
        raise MeasureError(f"the divider fails at {bottom / 1e9:.4g} GHz, the bottom of the search")
    if works(top):
        return top, "at or above the top of the search"
    for step in range(steps):
        middle = math.sqrt(bottom * top)
        if works(middle):
            bottom = middle
        else:
            top = middle
    return bottom, ""


def agree(first, second, factor=AGREEMENT):
    """Whether two rates lie within factor of each other."""
    if not all(math.isfinite(value) and value > 0 for value in (first, second)):
        return False
    return max(first, second) / min(first, second) <= factor


# --------------------------------------------------------------
# Second path: 1 / (clock to fed-back data + master setup)
# --------------------------------------------------------------

def feedback_delay(setting, folder, rate, length):
    """({True: the latest rising delay, False: the latest falling delay} from the active clock edge to the
    fed-back net, in the loop, and the longer of its edges from 0 to 100%, taken as 20 to 80% over 0.6).
    Clock edges last length."""
    cell, period = setting.cell, 1 / rate
    net = cut_of(cell.name).net
    probe = f"v(xdut.{net})"
    text, first, end = divide_deck(setting, period, length / period, 0, {"q": STATED_LOAD, "qn": STATED_LOAD},
                                   f"{cell.name} clock to {net} at {rate / 1e9:.4g} GHz", ("v(clk)", "v(q)", "v(qn)", probe))
    kit.run(folder, text)
    waves = Waves.read(Path(folder) / "waves.txt", ("v(clk)", "v(q)", "v(qn)", probe), end)
    delays, edges = {True: [], False: []}, []
    active = [first + k * period / 2 for k in range(2 * LENGTH) if divider.toggles(cell, k)]
    for edge in active[4:8]:
        for rising in (True, False):
            found = waves.crossings(probe, setting.vdd / 2, rising, edge, edge + period)
            if found:
                delays[rising].append(found[0] - edge)
                edges.append(slew(waves, probe, setting.vdd, edge, rising, end=edge + period) / 0.6)
    if not delays[True] or not delays[False]:
        raise MeasureError(f"{net} does not follow the clock in {folder}")
    return {rising: max(found) for rising, found in delays.items()}, max(edges)


def device_words(line, name, number):
    """The words of a device line (name, drain, gate, source, bulk, model), or None for another line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise MeasureError(f"{name}: line {number} is no device with four terminals and a model: {line.strip()}")
    return words


def open_loop(netlist_text, name, net):
    """The netlist with the fed-back net's drivers (devices from it to a supply) writing to a net of their own."""
    supplies = {"vdd", "vss"}
    lines, moved = [], 0
    for number, line in enumerate(netlist_text.splitlines(), 1):
        words = device_words(line, name, number)
        if words and net in (words[1], words[3]):
            other = words[3] if words[1] == net else words[1]
            if other.lower() in supplies:
                words[1 if words[1] == net else 3] = f"{net}_open"
                line, moved = " ".join(words), moved + 1
        lines.append(line)
    if moved < 2:
        raise MeasureError(f"{name}: found {moved} drivers of {net}, expected an inverter")
    return "\n".join(lines) + "\n"


def open_master(netlist_text, name, net, master):
    """The netlist with the gates on the fed-back net of the devices on the master nodes moved to a net of
    their own, net_master. The slave still drives net and the output buffers."""
    driven = f"{net}_master"
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", netlist_text):
        raise MeasureError(f"{name}: the netlist holds no .subckt {name}")
    lines, moved = [], {node: 0 for node in master}
    for number, line in enumerate(netlist_text.splitlines(), 1):
        words = device_words(line, name, number)
        if words:
            terminals = [word.lower() for word in words[1:5]]
            if driven in terminals:
                raise MeasureError(f"{name}: line {number} already uses {driven}")
            touched = {terminals[0], terminals[2]} & set(moved)
            if terminals[1] == net and touched:
                words[2] = driven
                line = " ".join(words)
                for node in touched:
                    moved[node] += 1
        lines.append(line)
    if missing := [node for node, count in moved.items() if not count]:
        raise MeasureError(f"{name}: no device on {', '.join(missing)} takes its gate from {net}")
    return "\n".join(lines) + "\n"


def setup_clock(active, length):
    """(clock edges, time of the active edge) of a setup run. The clock starts low, as the start nets take
    it, and ends on the active edge; edges last length."""
    inactive, at = SETUP_EDGES
    if active == "fall":
        return [(inactive, length), (at, length)], at
    if active == "rise":
        return [(at, length)], at
    raise divider.CharacteriseError(f"{active!r} is no active clock edge; give rise or fall")


def setup_run(setting, folder, length, data_length, state, lead):
    """(whether the master takes the new data, clock-to-Q delay) with the loop open and the master's input
    driven from outside, switching lead seconds before the active clock edge. Clock edges last length, the
    data edge data_length."""
    cell, vdd = setting.cell, setting.vdd
    cut = cut_of(cell.name)
    edges, active = setup_clock(cell.active, length)
    end = active + SETUP_AFTER
    new = 1 - state
    data_at = active - lead
    points = divider.ramps(vdd, edges, end)
    old_level, new_level = vdd * state, vdd * new
    open_netlist = Path(folder) / "open.spice"
    open_netlist.parent.mkdir(parents=True, exist_ok=True)
    open_netlist.write_text(cut.open(cell.netlist.read_text(), cell.name))
    nodes = " ".join(port.lower() for port in cell.ports)
    edge, half = length / 2, data_length / 2
    lines = [f"* {cell.name} setup of {cut.driven}, {lead * 1e12:.4g} ps ahead, from state {state}", setting.header.rstrip(),
             f'.include "{open_netlist}"', f"xdut {nodes} {cell.name}", "vvss vss 0 0", f"vvdd vdd 0 {vdd:g}",
             f"vclk clk 0 pwl({' '.join(f'{t:.12g} {v:.6g}' for t, v in points)})",
             f"vdata xdut.{cut.driven} 0 pwl(0 {old_level:g} {data_at - half:.12g} {old_level:g} {data_at + half:.12g} {new_level:g} {end:.12g} {new_level:g})",
             f"cq q 0 {STATED_LOAD:.6g}", f"cqn qn 0 {STATED_LOAD:.6g}"]
    for node, level in cell.start:
        if node != cut.driven:
            volts = divider.volts(level, vdd)
            lines.append(f".ic v(xdut.{node})={(vdd - volts) if state else volts:.6g}")
    step = (end - SETUP_EDGES[0]) / (STEPS * 4)
    lines += [divider.OPTIONS, ".control", f"tran {step:.6g} {end:.12g} 0 {step:.6g}", "wrdata waves.txt v(clk) v(q)",
              "quit", ".endc", ".end", ""]
    kit.run(folder, "\n".join(lines))
    waves = Waves.read(Path(folder) / "waves.txt", ("v(clk)", "v(q)"), end)
    if abs(waves.at("v(q)", end) - vdd * new) > 0.1 * vdd:
        return False, math.inf
    found = waves.crossings("v(q)", vdd / 2, new == 1, active - edge, end)
    return (True, found[-1] - active) if found else (False, math.inf)


def setup_time(setting, folder, length, data_length, state):
    """The least lead, between SETUP_SHORTEST and SETUP_LONGEST, at which the clock-to-Q delay stays within
    divider.PUSH_OUT of a long lead's."""
    def runs(leads, where):
        return [setup_run(setting, Path(where) / f"lead_{k}", length, data_length, state, lead) for k, lead in enumerate(leads)]

    return divider.least([runs], folder, SETUP_SHORTEST, SETUP_LONGEST, SETUP_STEPS, None,
                         lambda: f"the master does not take data set up {SETUP_LONGEST:.3g} s ahead ({folder})")


def second_path(setting, folder, rate, share):
    """(1 / (tCQ + tsu), tCQ, tsu) with clock edges of share of a period at rate. tCQ runs to the fed-back net
    and tsu is the master's setup for the same sense of the data (state 0 sets up a rising input, state 1 a
    falling one); the sense whose sum is the longer gives the figure."""
    folder, length = Path(folder), share / rate
    delays, data_length = feedback_delay(setting, folder / "loop", rate / 2, length)
    setups = pool.each(lambda state: setup_time(setting, folder / f"setup_{state}", length, data_length, state), (0, 1))
    delay, setup = max(((delays[True], setups[0]), (delays[False], setups[1])), key=sum)
    return 1 / (delay + setup), delay, setup


# --------------------------------------------------------------
# Loop cuts
# --------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Cut:
    """Where a divider's loop opens for the setup runs. Without master nodes the fed-back net's drivers
    write to a net of their own; with them the master's gates on the fed-back net do."""

    net: str             # fed-back net, to which tCQ runs
    master: tuple = ()   # master nodes whose devices take their gate from net

    @property
    def driven(self):
        """The net that the setup runs drive."""
        return f"{self.net}_master" if self.master else self.net

    def open(self, netlist_text, name):
        if self.master:
            return open_master(netlist_text, name, self.net, self.master)
        return open_loop(netlist_text, name, self.net)


def cut_of(name):
    """The cut of a divider's loop, by its kind, so that its placements share it."""
    found = FEEDBACK.get(slices.kind(name))
    if found is None:
        raise divider.CharacteriseError(f"{name} names no fed-back net, so it has no second path")
    return found


# The static divider's D is driven by an inverter between the supplies. The
# TSPC's F is also pulled down through MN4 to the stack node X3, so its loop
# opens at the gates of MP1 (on X1) and MN1 (on A) instead.
FEEDBACK = {
    "tff2":  Cut("d"),
    "tspc2": Cut("f", ("x1", "a")),
}
