# ==============================================================
# cli.py  The command ritog
# ==============================================================

import importlib
import sys

# subcommand: (module, one-line help)
COMMANDS = {
    "rules":      ("ritog.rules",                  "write rules/sg13g2.tsv from the kit's DRC deck"),
    "gds":        ("ritog.build",                  "draw every slice into build/gds"),
    "lef":        ("ritog.views.lef",              "write the LEF abstracts from the GDS"),
    "extract":    ("ritog.characterise.library",   "extract the characterised cells with signoff"),
    "lib":        ("ritog.characterise.library",   "characterise the row cells into Liberty"),
    "verilog":    ("ritog.views.verilog",          "write the Verilog models from the typical Liberty"),
    "bench":      ("ritog.characterise.benches",   "run a divide bench, alone or under signoff"),
    "rate":       ("ritog.characterise.benches",   "find a divider's maximum toggle rate and check it on a second path"),
    "powerup":    ("ritog.characterise.powerup",   "ramp the supply with the clock low and count Q's first edges"),
    "running":    ("ritog.characterise.running",   "hold a divider's delay and slew tables to the cell on a running clock"),
    "wire":       ("ritog.wire",                   "report a routed net's parasitics against a hand estimate"),
    "placements": ("ritog.placements",             "compare the linear and rotated placements of the dividers"),
}


def usage():
    lines = ["usage: ritog COMMAND [ARGS]", ""]
    lines += [f"  {name:<10} {text}" for name, (_, text) in COMMANDS.items()]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(usage())
        return 0
    if argv[0] not in COMMANDS:
        print(f"ritog: unknown command {argv[0]!r}\n{usage()}", file=sys.stderr)
        return 2
    module = importlib.import_module(COMMANDS[argv[0]][0])
    entry = getattr(module, f"{argv[0]}_main", None) or module.main
    return entry(argv[1:]) or 0


if __name__ == "__main__":
    sys.exit(main())
