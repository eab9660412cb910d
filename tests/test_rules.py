# ==============================================================
# test_rules.py  Rule table against the kit's DRC deck
# ==============================================================

import os
import re
import shutil
from pathlib import Path

import pytest

from ritog import rules

CASES    = Path(__file__).parent / "cases" / "rules"
DECK     = CASES / "deck"
EXPECTED = CASES / "expected.tsv"
VALUES   = Path("rule_decks", "sg13g2_tech_default.json")


def broken_deck(tmp_path, old, new):
    deck = shutil.copytree(DECK, tmp_path / "deck")
    values = deck / VALUES
    if old is None:
        values.unlink()
    else:
        values.write_text(values.read_text().replace(old, new, 1))
    return deck


# --------------------------------------------------------------
# Kit deck
# --------------------------------------------------------------

def test_committed_table_is_current():
    deck = Path(os.environ["PDK_ROOT"]) / rules.DECK
    assert rules.TABLE.read_text() == rules.generate(deck)


def test_committed_table_gives_cont_space():
    assert rules.load()["Cnt.b"] == 0.18


# --------------------------------------------------------------
# Synthetic deck
# --------------------------------------------------------------

def test_synthetic_deck_rows():
    text = rules.generate(DECK)
    rows = [line for line in text.splitlines() if not line.startswith("#")]
    assert rows == EXPECTED.read_text().splitlines()
    assert "# 60 rules, 1 skipped as not a number: LBE.h" in text


def test_check_finds_stale_table(tmp_path):
    table = tmp_path / "sg13g2.tsv"
    table.write_text(rules.generate(DECK))
    assert rules.main(["--deck", str(DECK), "--out", str(table), "--check"]) == 0

    table.write_text(table.read_text().replace("0.18\t", "0.19\t", 1))
    assert rules.main(["--deck", str(DECK), "--out", str(table), "--check"]) == 1


@pytest.mark.parametrize("old, new, message", [
    (None,                "",                      "cannot read the value file"),
    ('"Cnt_b": 0.18,',    '"Cnt_b": "0.1B",',      "Cnt.b is not a number"),
    ('"Cnt_b": 0.18,',    '"Cnt_b": 0.18,,',       "JSON does not parse"),
    ('"Cnt_b": 0.18,\n',  "",                      "Cnt.b is missing"),
])
def test_broken_deck_writes_nothing(tmp_path, capsys, old, new, message):
    deck = broken_deck(tmp_path, old, new)
    fresh, kept = tmp_path / "fresh.tsv", tmp_path / "kept.tsv"
    kept.write_text("old table\n")

    for out in (fresh, kept):
        assert rules.main(["--deck", str(deck), "--out", str(out)]) == 1
        assert message in capsys.readouterr().err
    assert not fresh.exists()
    assert kept.read_text() == "old table\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == \
        ["deck", "kept.tsv"]


# --------------------------------------------------------------
# Loading
# --------------------------------------------------------------

@pytest.mark.parametrize("new, message", [
    ("Cnt.b\t0.1B\tMin. Cont space", r"{table}:{line}: value '0.1B' .* not a number"),
    ("Cnt.b\t0.18",                  r"{table}:{line}: 2 columns"),
    (None,                           r"{table}: needed rules missing: Cnt.b$"),
])
def test_load_rejects_broken_table(tmp_path, new, message):
    lines = EXPECTED.read_text().splitlines()
    line = lines.index("Cnt.b\t0.18\tMin. Cont space")
    lines[line:line + 1] = [] if new is None else [new]
    table = tmp_path / "broken.tsv"
    table.write_text("\n".join(lines) + "\n")

    expected = message.format(table=re.escape(str(table)), line=line + 1)
    with pytest.raises(rules.RuleError, match=expected):
        rules.load(table)


def test_load_names_missing_rule():
    table = rules.load(EXPECTED)
    with pytest.raises(rules.RuleError, match=r"expected\.tsv: no rule named 'Cnt\.x'"):
        table["Cnt.x"]
