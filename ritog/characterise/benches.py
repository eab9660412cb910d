# ==============================================================
# benches.py  ritog bench and ritog rate
# ==============================================================

import argparse
import math
import os
import sys
import time
from pathlib import Path

from ritog import ROOT, wire
from ritog.characterise import divide, divider, kit, pool
from ritog.characterise.waves import MeasureError
from ritog.files import replace
from ritog.slices import DIVIDERS, kind

FAILURES = (kit.RunError, MeasureError, divider.CharacteriseError, wire.WireError)

# The kit's flip-flop fed back on itself, as the receiver team uses it today
REFERENCE = "kit_reference"
KIT_FLOP  = "sg13g2_dfrbp_1"
KIT_NET   = "kit_feedback"


def cell_of(bench):
    """divide_tff2 judges ritog_tff2."""
    if not bench.startswith("divide_") or f"ritog_{bench.removeprefix('divide_')}" not in DIVIDERS:
        raise divider.CharacteriseError(f"no divide bench {bench}")
    return f"ritog_{bench.removeprefix('divide_')}"


def standalone(name, corner):
    cell = divider.read_cell(name, DIVIDERS[name])
    return divide.Setting(corner.vdd, kit.header(corner), cell)


def reference(corner, spef, folder):
    """The extracted kit flip-flop with RESET_B high and Q_N wired to D through the routed feedback wire,
    half its capacitance at each end."""
    flop = divider.EXTRACTED / f"{KIT_FLOP}.spice"
    if not flop.is_file():
        raise divider.CharacteriseError(f"{flop} is missing; run signoff extract first")
    routed = wire.read_spef(spef, KIT_NET)
    half = routed.capacitance * 1e-15 / 2      # ritog wire reads fF and ohm
    text = flop.read_text() + "\n".join([
        f"* {KIT_NET} from {spef}",
        f".subckt {REFERENCE} CLK Q QN VDD VSS",
        f"xflop Q QN CLK data VDD VDD VSS {KIT_FLOP}",
        f"rwire QN data {routed.resistance:.6g}",
        f"cwire_driver QN VSS {half:.6g}",
        f"cwire_load data VSS {half:.6g}",
        ".ends", ""])
    path = Path(folder) / f"{REFERENCE}.spice"
    replace(text, path)
    cell = divider.Cell(REFERENCE, path.resolve(), ("CLK", "Q", "QN", "VDD", "VSS"), (), (), "rise")
    return divide.Setting(corner.vdd, kit.header(corner), cell), routed


def under_signoff(name, environment):
    """The corner, the models and the netlist that signoff gives a command bench."""
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        raise divider.CharacteriseError(f"signoff gave no usable {error}") from None
    cell = divider.read_cell(name, DIVIDERS[name], netlist=netlist)
    return divide.Setting(vdd, f'.include "{header}"', cell)


def required(environment, name):
    """A variable that signoff must give a command bench."""
    if not environment.get(name):
        raise divider.CharacteriseError(f"signoff gave no {name}")
    return environment[name]


def positive(text, source, quantity, unit):
    """A finite number above zero, read from text that source gives."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise divider.CharacteriseError(f"{source} gives no {quantity} in {unit}: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise divider.CharacteriseError(f"{source} gives a {quantity} of {value:g} {unit}, not above zero")
    return value


def state_of(text):
    if text in (None, ""):
        return None
    try:
        state = int(float(text))
    except ValueError:
        raise divider.CharacteriseError(f"from_state {text!r} is not 0 or 1") from None
    if state not in (0, 1):
        raise divider.CharacteriseError(f"from_state {text!r} is not 0 or 1")
    return state


# --------------------------------------------------------------
# ritog bench
# --------------------------------------------------------------

def bench_main(argv=None):
    parser = argparse.ArgumentParser(prog="ritog bench", description="run a divide bench; under signoff it reads "
                                     "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the corner's parameters")
    parser.add_argument("bench", help="divide_tff2")
    parser.add_argument("--corner", default="typ_1p20V_25C", help="corner when run alone")
    parser.add_argument("--rate", type=float, help="input rate in Hz (default the corner's)")
    parser.add_argument("--slew", type=float, help="input edge as a share of the period (default 0.25)")
    parser.add_argument("--from-state", help="0 or 1 (default power-up)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "bench"))
    args = parser.parse_args(argv)
    environment = os.environ
    try:
        name = cell_of(args.bench)
        rated = kind(name)
        if "SIGNOFF_HEADER" in environment:
            setting = under_signoff(name, environment)
            folder = Path(environment.get("SIGNOFF_DIR", args.folder)) / "divide"
            try:
                rate = float(environment[f"SIGNOFF_RATE_{rated.upper()}"])
            except (KeyError, ValueError):
                raise divider.CharacteriseError(f"signoff gave no rate_{rated}") from None
            share = float(environment.get("SIGNOFF_SLEW") or divide.DEFAULT_SLEW)
            state = state_of(environment.get("SIGNOFF_FROM_STATE"))
        else:
            corner = kit.corner(args.corner)
            setting = standalone(name, corner)
            folder = Path(args.folder) / args.bench / corner.name
            rate = args.rate or corner.param(f"rate_{rated}")
            share = args.slew if args.slew is not None else divide.DEFAULT_SLEW
            state = state_of(args.from_state)
        waves, first = divide.divide_run(setting, folder, rate, share, state)
        ok, why = divide.judge_both(waves, setting.vdd, 1 / rate, first)
        found = {name: divide.levels(waves, name, setting.vdd, 1 / rate, first) for name in ("v(q)", "v(qn)")}
    except FAILURES as error:
        print(f"ritog bench: {error}", file=sys.stderr)
        return 1
    start = "power-up" if state is None else f"state {state}"
    print(f"ritog bench: {name} at {rate / 1e9:.4g} GHz, edge {share:g} of the period, from {start}: "
          + ("divides" if ok else f"fails, {why}"))
    print(f"divides = {int(ok)}")

    # Levels in the windows, printed only where both outputs have them
    worst = divide.worst_levels(list(found.values()))
    if worst is None:
        print("ritog bench: an output rises too few times to give its levels")
        return 0
    print("ritog bench: " + ", ".join(f"{net[2:-1].upper()} {high:.3f} high, {low:.3f} low"
                                      for net, (high, low) in found.items()) + " (shares of VDD)")
    print(f"high_level = {worst[0]:.4f}")
    print(f"low_level = {worst[1]:.4f}")
    return 0


# --------------------------------------------------------------
# ritog rate
# --------------------------------------------------------------

def rate_main(argv=None):
    parser = argparse.ArgumentParser(prog="ritog rate", description="maximum toggle rate and its second path")
    parser.add_argument("cell", help=f"a divider, or {REFERENCE}")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--slew", type=float, default=divide.DEFAULT_SLEW, help="input edge as a share of the period")
    parser.add_argument("--folder", default=str(ROOT / "build" / "rate"))
    parser.add_argument("--search-only", action="store_true", help="find the rate without its second path")
    parser.add_argument("--spef", default=str(ROOT / "build" / "block" / "6_final.spef"),
                        help=f"routed block whose {KIT_NET} wires the kit reference")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        corner = kit.corner(args.corner)
        folder = Path(args.folder) / args.cell / corner.name
        if args.cell == REFERENCE:
            setting, routed = reference(corner, args.spef, folder)
            specified = corner.param("rate_tff2")
        elif args.cell in DIVIDERS:
            setting = standalone(args.cell, corner)
            specified = corner.param(f"rate_{kind(args.cell)}")
        else:
            raise divider.CharacteriseError(f"{args.cell} is not a divider")
        steps = iter(range(2 + divide.SEARCH_STEPS))

        def works(rate):
            return divide.divides(setting, folder / f"search{next(steps)}", rate, args.slew)[0]

        second_path = args.cell != REFERENCE and not args.search_only
        if second_path and kind(args.cell) not in divide.FEEDBACK:
            raise divider.CharacteriseError(f"{args.cell} names no fed-back net, so it has no second path; "
                                            "give --search-only for the rate alone")

        # The search runs one step after another, so the second path runs beside it
        jobs = [lambda: divide.search(works, specified)]
        if second_path:
            jobs.append(lambda: divide.second_path(setting, folder / "second", specified, args.slew))
        (found, note), *others = pool.each(lambda job: job(), jobs, count=len(jobs))
        print(f"ritog rate: {args.cell} at {corner.name}, edge {args.slew:g} of the period, from power-up")
        print(f"ritog rate: maximum toggle rate {found / 1e9:.4g} GHz{' (' + note + ')' if note else ''}, "
              f"specified {specified / 1e9:.4g} GHz")
        if args.cell == REFERENCE:
            print(f"ritog rate: {KIT_NET} carries {routed.resistance:.4g} ohm and {routed.capacitance:.4g} fF; "
                  f"{time.monotonic() - began:.0f} s")
            return 0
        if not second_path:
            print(f"ritog rate: the second path was not measured; {time.monotonic() - began:.0f} s")
            return 0
        second, delay, setup = others[0]
    except FAILURES as error:
        print(f"ritog rate: {error}", file=sys.stderr)
        return 1
    ratio = max(found, second) / min(found, second)
    bound = " (the bottom of its search, so at most this)" if setup <= divide.SETUP_FLOOR * (1 + 1e-9) else ""
    print(f"ritog rate: second path 1/(tCQ + tsu) {second / 1e9:.4g} GHz, tCQ {delay * 1e12:.1f} ps to the fed-back net, "
          f"tsu {setup * 1e12:.1f} ps{bound}")
    print(f"ritog rate: ratio {ratio:.3f}, allowed {divide.AGREEMENT:g}; {time.monotonic() - began:.0f} s")
    if not divide.agree(found, second):
        print("ritog rate: the two paths disagree", file=sys.stderr)
        return 1
    return 0
