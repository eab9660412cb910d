# ==============================================================
# test_build.py  Slices drawn from the rule table
# ==============================================================

import re
import subprocess
import sys

import klayout.db as db
import pytest

from ritog import ROOT
from ritog.build import PinError, check_pins
from ritog.draw.shapes import Shape
from ritog.frame import FRAME
from ritog.layers import LAYERS


def run(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "ritog", *args], cwd=cwd, capture_output=True, text=True)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = run("gds", "--out", str(folder))
    assert result.returncode == 0, result.stderr
    return folder


def region(cell, layout, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def test_tff2_devices(drawn):
    layout = db.Layout()
    layout.read(str(drawn / "ritog_tff2.gds"))
    cell = layout.cell("ritog_tff2")
    gates = (region(cell, layout, "GatPoly") & region(cell, layout, "Activ")).merged()
    fingers = sum(int(re.search(r"ng=(\d+)", line)[1]) for line in (ROOT / "cells" / "ritog_tff2.cdl").read_text().splitlines()
                  if line.startswith("M"))
    assert gates.count() == fingers
    outline = region(cell, layout, "prBoundary").bbox()
    assert outline.left == 0 and outline.bottom == 0
    assert outline.height() == FRAME.height and outline.width() % FRAME.site == 0


def test_tap_has_no_gate(drawn):
    layout = db.Layout()
    layout.read(str(drawn / "ritog_tap.gds"))
    cell = layout.cell("ritog_tap")
    assert (region(cell, layout, "GatPoly") & region(cell, layout, "Activ")).is_empty()
    assert region(cell, layout, "Cont").count() == 4


def test_missing_rule_draws_nothing(tmp_path):
    table = (ROOT / "rules" / "sg13g2.tsv").read_text().splitlines()
    broken = tmp_path / "broken.tsv"
    broken.write_text("\n".join(line for line in table if not line.startswith("Cnt.f\t")) + "\n")
    result = run("gds", "--rules", str(broken), "--out", str(tmp_path / "gds"))
    assert result.returncode == 1 and "Cnt.f" in result.stderr
    assert not (tmp_path / "gds").exists()


def test_unknown_slice(tmp_path):
    result = run("gds", "--out", str(tmp_path), "ritog_nothing")
    assert result.returncode == 2


def test_pin_off_track_refused():
    bar = Shape("Metal1.pin", db.Box(245, 960, 455, 3380), "Q")
    with pytest.raises(PinError, match="Q"):
        check_pins("ritog_test", [bar], FRAME)
    check_pins("ritog_test", [Shape("Metal1.pin", db.Box(135, 960, 345, 3380), "Q")], FRAME)


def test_endcap_closes_its_wells_at_the_left_edge(drawn):
    layout = db.Layout()
    layout.read(str(drawn / "ritog_endcap.gds"))
    cell = layout.cell("ritog_endcap")
    outline = region(cell, layout, "prBoundary").bbox()
    assert (region(cell, layout, "GatPoly") & region(cell, layout, "Activ")).is_empty()
    for name in ("NWell", "pSD", "Activ"):
        assert region(cell, layout, name).bbox().left >= outline.left, name
    assert region(cell, layout, "NWell").bbox().right > outline.right
    assert region(cell, layout, "Cont").count() == 2


@pytest.mark.parametrize("name", ["ritog_tap", "ritog_endcap"])
def test_tie_contacts_on_site_centres(drawn, name):
    layout = db.Layout()
    layout.read(str(drawn / f"{name}.gds"))
    contacts = list(region(layout.cell(name), layout, "Cont").each())
    assert contacts
    for contact in contacts:
        assert contact.bbox().center().x % FRAME.site == FRAME.site // 2, contact


@pytest.mark.parametrize("sites", [1, 2, 4])
def test_fill_holds_no_device(drawn, sites):
    name = f"ritog_fill{sites}"
    layout = db.Layout()
    layout.read(str(drawn / f"{name}.gds"))
    cell = layout.cell(name)
    assert region(cell, layout, "Activ").is_empty() and region(cell, layout, "Cont").is_empty()
    assert region(cell, layout, "prBoundary").bbox().width() == sites * FRAME.site
