# ==============================================================
# powerup.py  ritog powerup, supply ramp and first clock edges
# ==============================================================

import argparse
import os
import sys
from pathlib import Path

from ritog import ROOT
from ritog.characterise import benches, divider, kit
from ritog.characterise.waves import MeasureError, Waves
from ritog.slices import DIVIDERS

FAILURES = (kit.RunError, MeasureError, divider.CharacteriseError)

# --------------------------------------------------------------
# Deck
# --------------------------------------------------------------

RATE         = 250e6      # input clock once the supply is up
EDGE         = 40e-12     # whole clock edge, straight
HOLD         = 2e-9       # clock low after the ramp
LOAD         = 10e-15     # on Q and on QN
STEP         = 20e-12     # longest time step
JUDGED       = 3          # active edges whose periods are counted
DEFAULT_RAMP = 10e-9

# The TSPC loop node
NET = "f"


def loop_net(cell):
    """The cell's net F, as its netlist spells it."""
    found = sorted(net for net in cell.nets if net.lower() == NET)
    if not found:
        raise divider.CharacteriseError(f"{cell.name} has no net F; the power-up bench serves the TSPC dividers only")
    return found[0]


def schedule(cell, ramp, rate=RATE, judged=JUDGED):
    """(clock edges [(mid-swing time, whole length)], start of the first edge, starts of the active edges,
    end of the run). The clock rises first, at ramp + HOLD, and the run ends one input period after the
    last judged active edge has begun or later."""
    period = 1 / rate
    begin = ramp + HOLD
    cycles = judged + 1
    edges = [(begin + k * period / 2 + EDGE / 2, EDGE) for k in range(2 * cycles)]
    active = [begin + k * period / 2 for k in range(2 * cycles) if divider.toggles(cell, k)]
    return edges, begin, active, begin + cycles * period


def powerup_deck(setting, ramp, net, rate=RATE):
    """(deck, start of the first clock edge, starts of the active edges, end). Every node starts at 0 V and
    VDD rises in a straight line over the ramp."""
    cell, vdd = setting.cell, setting.vdd
    edges, begin, active, end = schedule(cell, ramp, rate)
    points = " ".join(f"{t:.12g} {v:.6g}" for t, v in divider.ramps(vdd, edges, end))
    nodes = " ".join(port.lower() for port in cell.ports)
    probes = ("v(clk)", "v(q)", "v(qn)", f"v(xdut.{net})")
    lines = [
        f"* {cell.name} power-up, supply ramp {ramp * 1e9:.4g} ns, clock low until {begin * 1e9:.4g} ns",
        setting.header.rstrip(),
        f'.include "{cell.netlist}"',
        f"xdut {nodes} {cell.name}",
        "vvss vss 0 0",
        f"vvdd vdd 0 pwl(0 0 {ramp:.12g} {vdd:g} {end:.12g} {vdd:g})",
        f"vclk clk 0 pwl({points})",
        f"cq q 0 {LOAD:.6g}",
        f"cqn qn 0 {LOAD:.6g}",
        divider.OPTIONS,
        ".control",
        f"tran {STEP:.6g} {end:.12g} 0 {STEP:.6g} uic",
        f"wrdata waves.txt {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
        ""]
    return "\n".join(lines), begin, active, end


# --------------------------------------------------------------
# Measurements
# --------------------------------------------------------------

def share(waves, name, vdd, when):
    """A column's level at a moment, as a share of vdd."""
    return waves.at(name, when) / vdd


def transitions(waves, name, vdd, start, end):
    """Mid-rail crossings of a column in either sense from start up to end, end left out. A runt that
    passes mid-rail and comes back counts twice."""
    if not waves.time[0] <= start < end <= waves.time[-1]:
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s lies outside the run")
    found = waves.crossings(name, vdd / 2, True, start, end) + waves.crossings(name, vdd / 2, False, start, end)
    return sum(1 for when in found if when < end)


def figures(waves, vdd, net, begin, active, period, judged=JUDGED):
    """{figure: value}: F and Q as shares of vdd as the first clock edge begins, and the crossings of Q in
    the input period from the start of each judged active edge."""
    if len(active) < judged:
        raise MeasureError(f"the run holds {len(active)} active edges, {judged} are judged")
    found = {"f_level": share(waves, f"v(xdut.{net})", vdd, begin), "q_level": share(waves, "v(q)", vdd, begin)}
    for k, start in enumerate(active[:judged], 1):
        found[f"transitions_{k}"] = transitions(waves, "v(q)", vdd, start, start + period)
    return found


def powerup_run(setting, folder, ramp, net, rate=RATE):
    """The figures of one power-up run."""
    text, begin, active, end = powerup_deck(setting, ramp, net, rate)
    kit.run(folder, text)
    waves = Waves.read(Path(folder) / "waves.txt", ("v(clk)", "v(q)", "v(qn)", f"v(xdut.{net})"), end)
    return figures(waves, setting.vdd, net, begin, active, 1 / rate)


# --------------------------------------------------------------
# ritog powerup
# --------------------------------------------------------------

def powerup_main(argv=None):
    parser = argparse.ArgumentParser(prog="ritog powerup", description="ramp the supply with the clock low, then "
                                     "clock a TSPC divider; under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, "
                                     "SIGNOFF_VDD, SIGNOFF_DIR and SIGNOFF_RAMP")
    parser.add_argument("cell", help="ritog_tspc2 or ritog_tspc2_rot")
    parser.add_argument("--corner", default="typ_1p20V_25C", help="corner when run alone")
    parser.add_argument("--ramp", default=str(DEFAULT_RAMP), help="supply ramp in seconds when run alone")
    parser.add_argument("--folder", default=str(ROOT / "build" / "powerup"))
    args = parser.parse_args(argv)
    environment = os.environ
    began = kit.cpu_seconds()
    try:
        if args.cell not in DIVIDERS:
            raise divider.CharacteriseError(f"{args.cell} is not a divider")
        if "SIGNOFF_HEADER" in environment:
            setting = benches.under_signoff(args.cell, environment)
            ramp = benches.positive(environment.get("SIGNOFF_RAMP"), "SIGNOFF_RAMP", "ramp", "s")
            folder = Path(benches.required(environment, "SIGNOFF_DIR")) / "powerup"
            where = environment.get("SIGNOFF_CORNER") or "signoff's corner"
        else:
            corner = kit.corner(args.corner)
            setting = benches.standalone(args.cell, corner)
            ramp = benches.positive(args.ramp, "--ramp", "ramp", "s")
            folder = Path(args.folder) / args.cell / corner.name / f"ramp_{ramp:g}"
            where = corner.name
        net = loop_net(setting.cell)
        found = powerup_run(setting, folder, ramp, net)
    except FAILURES as error:
        print(f"ritog powerup: {error}", file=sys.stderr)
        return 1
    counts = [found[f"transitions_{k}"] for k in range(1, JUDGED + 1)]
    print(f"ritog powerup: {args.cell} at {where}, supply ramp {ramp * 1e9:.4g} ns: F {found['f_level']:.3f} and "
          f"Q {found['q_level']:.3f} of VDD as the first clock edge begins, Q crosses mid-rail "
          f"{', '.join(map(str, counts))} times after the first {JUDGED} active edges; "
          f"{kit.cpu_seconds() - began:.1f} s of ngspice CPU")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name.endswith("_level") else f"{name} = {value}")
    return 0
