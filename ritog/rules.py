# ==============================================================
# rules.py  Rule table read from the kit's DRC deck
# ==============================================================

import argparse
import difflib
import json
import math
import os
import re
import sys
import unicodedata
from collections.abc import Mapping
from pathlib import Path
from types import MappingProxyType

from ritog import ROOT, files

TABLE        = ROOT / "rules" / "sg13g2.tsv"
DECK         = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")
VALUES       = Path("rule_decks", "sg13g2_tech_default.json")
MAXIMAL      = Path("rule_decks", "sg13g2_maximal.drc")
SPLIT        = ("feol", "beol", "geometry", "pin", "forbidden")
COLUMNS      = ("name", "value", "description")

NEEDED = (
    "grid",
    "NW.a", "NW.b", "NW.c", "NW.d", "NW.e", "NW.f",
    "Act.a", "Act.b", "Act.c", "Act.d",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.e", "pSD.i",
    "pSD.j", "pSD.k",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1",
    "Cnt.g2",
    "M1.a", "M1.b", "M1.c1", "M1.d",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "Mn.a", "Mn.b", "Mn.c", "Mn.d", "M2.c1",
    "Vn.a", "Vn.b", "Vn.c", "Vn.c1", "M3.c1", "M4.c1",
    "LU.a", "LU.b",
)

# The value file has no key for these; the maximal deck states them in
# its output text ("... = 0.05"), and the value is read from there.
STATED = ("M2.c1", "M3.c1", "M4.c1")


class RuleError(Exception):
    pass


# --------------------------------------------------------------
# Reading the table
# --------------------------------------------------------------

class Rules(Mapping):

    def __init__(self, values, path):
        self._values = MappingProxyType(dict(values))
        self.path = Path(path)

    def __getitem__(self, name):
        try:
            return self._values[name]
        except KeyError:
            raise RuleError(f"{self.path}: no rule named {name!r}") from None

    # Mapping's own __contains__ and get catch only KeyError. get is kept,
    # so it passes the RuleError on and a missing rule never gets a default.
    def __contains__(self, name):
        return name in self._values

    def __iter__(self):
        return iter(self._values)

    def __len__(self):
        return len(self._values)

    def __repr__(self):
        return f"Rules({str(self.path)!r}, {len(self)} rules)"


def load(path=None):
    path = Path(TABLE if path is None else path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: cannot read the rule table ({error})") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            raise RuleError(f"{path}:{number}: {len(fields)} columns, "
                            f"expected {len(COLUMNS)} ({', '.join(COLUMNS)})")
        name, value = fields[0], fields[1]
        if not name:
            raise RuleError(f"{path}:{number}: empty rule name")
        if name in values:
            raise RuleError(f"{path}:{number}: rule {name} appears twice")
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            raise RuleError(f"{path}:{number}: value {value!r} of rule {name} "
                            "is not a number")

    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise RuleError(f"{path}: needed rules missing: {', '.join(missing)}")
    return Rules(values, path)


# --------------------------------------------------------------
# Descriptions from the deck
# --------------------------------------------------------------

COMMENT = re.compile(r"#\s*Rule\s+([A-Za-z]\w*(?:\.\w+)+)\s*:\s*(.*)")
OUTPUT  = re.compile(r'output\(\s*"((?:[^"\\]|\\.)*)"\s*,\s*"((?:[^"\\]|\\.)*)"\s*\)')
NUMBER  = r"\d+(?:\.\d*)?\s*(?:um\^2|um)?"
VALUE   = re.compile(rf"\s*(?:\bis\b|=)?\s*{NUMBER}(?:\s*x\s*{NUMBER})?\s*\.?$")
ASCII   = str.maketrans({"\u00b5": "u", "\u03bc": "u", "\u00b2": "^2"})


def plain(text):
    text = " ".join(text.translate(ASCII).split())
    text = VALUE.sub("", text, count=1).strip()
    text = unicodedata.normalize("NFKD", text)
    return text.encode("ascii", "ignore").decode("ascii")


def read_deck_file(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: cannot read the deck file ({error})") from None


# A rule comment can run on over the comment lines below it.
def comment_descriptions(folder):
    found = {}
    for part in SPLIT:
        if not (folder / part).is_dir():
            raise RuleError(f"{folder / part}: no such deck folder")
        for path in sorted((folder / part).rglob("*.drc")):
            name, lines = None, []
            for line in read_deck_file(path).splitlines() + [""]:
                line = line.strip()
                match = COMMENT.match(line)
                if name and line.startswith("#") and not match \
                        and not re.match(r"#\s*Rule\b", line):
                    lines.append(line[1:])
                    continue
                if name:
                    found.setdefault(name, plain(" ".join(lines)))
                name, lines = (match[1], [match[2]]) if match else (None, [])
    return found


def output_texts(path):
    found = {}
    for match in OUTPUT.finditer(read_deck_file(path)):
        found.setdefault(match[1], match[2])
    return found


def output_descriptions(path):
    found = {}
    for match in OUTPUT.finditer(read_deck_file(path)):
        found.setdefault(match[1], plain(match[2]))
    return found


# The value file and the deck differ in case for some names (Cnt_c_sram
# and Cnt.c.SRAM, Mim_a and MIM.a), so an exact match is tried first and
# a match ignoring case after it.
def describe(name, comments, outputs):
    for found in (comments, outputs):
        if found.get(name):
            return found[name]
    for found in (comments, outputs):
        for other, text in found.items():
            if text and other.casefold() == name.casefold():
                return text
    return ""


# --------------------------------------------------------------
# Writing the table
# --------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    if os.environ.get("PDK_ROOT"):
        try:
            relative = path.relative_to(Path(os.environ["PDK_ROOT"]).resolve())
            return f"$PDK_ROOT/{relative.as_posix()}"
        except ValueError:
            pass
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.name


def is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def read_values(path):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: cannot read the value file ({error})") from None
    try:
        values = json.loads(text).get("drc_rules")
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}:{error.lineno}: JSON does not parse "
                        f"({error.msg})") from None
    except AttributeError:
        values = None
    if not isinstance(values, dict):
        raise RuleError(f"{path}: no \"drc_rules\" object")
    return values


def generate(deck_folder):
    deck = Path(deck_folder)
    if not deck.is_dir():
        raise RuleError(f"{deck}: no such deck folder")

    values = read_values(deck / VALUES)
    rows, skipped = {}, {}
    for key, value in values.items():
        if not re.fullmatch(r"[A-Za-z0-9_.+-]+", key):
            raise RuleError(f"{deck / VALUES}: rule name {key!r} cannot go "
                            "into the table")
        name = key.replace("_", ".")
        if name in rows or name in skipped:
            raise RuleError(f"{deck / VALUES}: two keys give rule {name}")
        if is_number(value):
            rows[name] = value
        else:
            skipped[name] = value

    outputs = output_descriptions(deck / MAXIMAL)
    raw     = output_texts(deck / MAXIMAL)
    for name in STATED:
        if name in rows:
            continue
        stated = re.search(r"=\s*(\d+(?:\.\d*)?)\s*$", raw.get(name, ""))
        if not stated:
            raise RuleError(f"{deck / MAXIMAL}: needed rule {name} states no value")
        rows[name] = float(stated[1])

    for name in NEEDED:
        if name in skipped:
            raise RuleError(f"{deck / VALUES}: needed rule {name} is not a "
                            f"number ({skipped[name]!r})")
        if name not in rows:
            raise RuleError(f"{deck / VALUES}: needed rule {name} is missing")

    comments = comment_descriptions(deck / "rule_decks")

    lines = [
        "# Rule table of the IHP SG13G2 kit, generated by `ritog rules`",
        "# from the kit's KLayout DRC deck. Do not edit by hand.",
        f"# values        {shown(deck / VALUES)}",
        f"# descriptions  {shown(deck / 'rule_decks')}/"
        f"{{{','.join(SPLIT)}}}/*.drc",
        f"#               {shown(deck / MAXIMAL)}",
        f"# {len(rows)} rules, {len(skipped)} skipped as not a number"
        + (f": {', '.join(skipped)}" if skipped else ""),
        "# " + "\t".join(COLUMNS),
    ]
    for name, value in rows.items():
        lines.append(f"{name}\t{value!r}\t{describe(name, comments, outputs)}")
    return "\n".join(lines) + "\n"


def write(text, path):
    try:
        files.replace(text, path)
    except OSError as error:
        raise RuleError(f"{path}: cannot write the rule table ({error})") from None


def check(text, path):
    try:
        old = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: cannot read the rule table ({error})") from None
    if old == text:
        print(f"{path} is up to date")
        return 0

    diff = list(difflib.unified_diff(old.splitlines(), text.splitlines(),
                                     str(path), "regenerated", lineterm="", n=0))
    print(f"ritog rules: {path} differs from the deck", file=sys.stderr)
    print("\n".join(diff[:20]), file=sys.stderr)
    if len(diff) > 20:
        print(f"... {len(diff) - 20} more diff lines", file=sys.stderr)
    return 1


# --------------------------------------------------------------
# Command
# --------------------------------------------------------------

def default_deck():
    if not os.environ.get("PDK_ROOT"):
        raise RuleError("PDK_ROOT is not set; give the deck with --deck")
    return Path(os.environ["PDK_ROOT"]) / DECK


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ritog rules",
        description="Write the rule table from the kit's KLayout DRC deck.")
    parser.add_argument("--deck", type=Path,
                        help=f"deck folder (default $PDK_ROOT/{DECK.as_posix()})")
    parser.add_argument("--out", type=Path, default=TABLE,
                        help="table to write (default rules/sg13g2.tsv)")
    parser.add_argument("--check", action="store_true",
                        help="compare with the table instead of writing it")
    args = parser.parse_args(argv)

    try:
        text = generate(args.deck or default_deck())
        if args.check:
            return check(text, args.out)
        write(text, args.out)
    except RuleError as error:
        print(f"ritog rules: {error}", file=sys.stderr)
        return 1

    count = sum(1 for line in text.splitlines() if not line.startswith("#"))
    print(f"ritog rules: {count} rules written to {args.out}")
    return 0
