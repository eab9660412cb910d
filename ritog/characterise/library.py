# ==============================================================
# library.py  ritog lib: characterise the row cells into Liberty
# ==============================================================

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from ritog import ROOT
from ritog.characterise import divider, kit, pool
from ritog.characterise.waves import MeasureError
from ritog.files import replace
from ritog.slices import DIVIDERS
from ritog.views import liberty


def areas(lef):
    """{macro: um2} from a LEF file."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise divider.CharacteriseError(f"cannot read {lef}: {error}") from None
    found = {}
    for name, body in re.findall(r"(?ms)^MACRO\s+(\S+)(.*?)^END\s+\1\b", text):
        size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body)
        if not size:
            raise divider.CharacteriseError(f"{lef}: macro {name} has no SIZE")
        found[name] = float(size[1]) * float(size[2])
    return found


def extract(cells, root=ROOT, config="signoff/ritog.toml", command="signoff"):
    """Runs signoff extract on each cell. A netlist that comes out the same keeps its time, so that make does
    not characterise it again."""
    for name in cells:
        netlist = Path(root) / "build" / "extracted" / f"{name}.spice"
        before = netlist.read_bytes() if netlist.is_file() else None
        stamp = netlist.stat() if before is not None else None
        try:
            done = subprocess.run([command, "extract", config, name], cwd=root, capture_output=True, text=True)
        except FileNotFoundError:
            raise divider.CharacteriseError(f"{command} is not on PATH") from None
        if done.returncode:
            raise divider.CharacteriseError(f"{command} extract {name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
        if not netlist.is_file():
            raise divider.CharacteriseError(f"{command} extract {name} wrote no {netlist}")
        if before is not None and netlist.read_bytes() == before:
            os.utime(netlist, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
        print(f"ritog extract: {netlist.relative_to(root)}")


def extract_main(argv=None):
    parser = argparse.ArgumentParser(prog="ritog extract", description="extract the characterised cells with signoff")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    args = parser.parse_args(argv)
    try:
        extract(DIVIDERS, command=args.signoff)
    except (OSError, divider.CharacteriseError) as error:
        print(f"ritog extract: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ritog lib", description="characterise the row cells into Liberty")
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef" / "ritog.lef"))
    parser.add_argument("--extracted", default=str(divider.EXTRACTED))
    parser.add_argument("--runs", default=str(ROOT / "build" / "char"), help="run folders")
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--run", default="an unnamed run", help="the run that the comment names")
    parser.add_argument("--prior", default=str(ROOT / "lib"),
                        help="folder of earlier Liberty files whose min_period and min_pulse_width start the searches")
    parser.add_argument("--corner", action="append", help="a corner (default every one)")
    parser.add_argument("--cells", action="store_true", help="print the cells that are characterised, and stop")
    parser.add_argument("--kit-stamp", help="write the kit's and ngspice's fingerprint to this file, and stop")
    args = parser.parse_args(argv)
    if args.cells:
        print(" ".join(DIVIDERS))
        return 0
    if args.kit_stamp:
        try:
            replace(kit.fingerprint(), args.kit_stamp)
        except (OSError, kit.RunError) as error:
            print(f"ritog lib: {error}", file=sys.stderr)
            return 1
        return 0
    began = time.monotonic()
    try:
        chosen = kit.corners()
        if args.corner:
            chosen = [kit.corner(name) for name in args.corner]
        size = areas(args.lef)
        for corner in chosen:
            lines = []
            for name, active in DIVIDERS.items():
                cell = divider.read_cell(name, active, netlist=Path(args.extracted) / f"{name}.spice")
                if name not in size:
                    raise divider.CharacteriseError(f"{args.lef} has no macro {name}")
                prior = divider.read_prior(Path(args.prior) / f"ritog_{corner.name}.lib", name)
                figures = divider.characterise(cell, corner, Path(args.runs) / corner.name / name, prior)
                lines.append(liberty.divider_cell(name, size[name], figures, active, divider.MAX_LOAD))
                simulated, predicted = figures.check
                print(f"ritog lib: {name} at {corner.name}: free-running {simulated * 1e15:.4g} fJ a cycle, "
                      f"tables {predicted * 1e15:.4g} fJ")
                spent = ", ".join(f"{kind} {seconds:.1f}" for kind, seconds in figures.cpu.items())
                print(f"ritog lib: {name} at {corner.name}: ngspice CPU s {sum(figures.cpu.values()):.1f} ({spent})")
            comment = f"Generated by ritog lib from the extracted netlists, {args.run}; edit the characteriser, not this file"
            text = liberty.library(f"ritog_{corner.name}", corner, divider.SLEWS, divider.LOADS, lines, comment)
            path = Path(args.out) / f"ritog_{corner.name}.lib"
            replace(text, path)
            print(f"ritog lib: wrote {path}")
    except (kit.RunError, MeasureError, divider.CharacteriseError) as error:
        print(f"ritog lib: {error}", file=sys.stderr)
        return 1
    print(f"ritog lib: {time.monotonic() - began:.0f} s on {pool.workers()} workers")
    return 0
