# ==============================================================
# test_liberty.py  Liberty writer, reader and Verilog models
# ==============================================================

import re

import pytest

from ritog.characterise import kit
from ritog.slices import DIVIDERS
from ritog.views import liberty, verilog
from test_characterise import figures

CORNER = kit.Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLEWS = (10e-12, 40e-12, 120e-12)
LOADS = (1e-15, 4e-15, 10e-15)


def text(active="fall", name="ritog_tff2"):
    found = figures()
    if active == "rise":
        found.clock_energy = {"fall": found.clock_energy["rise"]}
    cell = liberty.divider_cell(name, 48.9888, found, active, 10e-15)
    return liberty.library("ritog_typ_1p20V_25C", CORNER, SLEWS, LOADS, [cell], "a test library")


def dividers():
    """A library that holds every divider, the falling-edge static ones and the rising-edge TSPC ones."""
    falling, rising = figures(), figures()
    rising.clock_energy = {"fall": rising.clock_energy["rise"]}
    cells = [liberty.divider_cell(name, 48.9888, falling if edge == "fall" else rising, edge, 10e-15)
             for name, edge in DIVIDERS.items()]
    return liberty.library("ritog_typ_1p20V_25C", CORNER, SLEWS, LOADS, cells, "a test library")


def test_round_trip():
    library = liberty.read(text())
    cell = library.one("cell", "ritog_tff2")
    assert cell.attributes["area"] == "48.9888"
    assert cell.one("ff").attributes["clocked_on"] == "!CLK"
    timing = cell.one("pin", "Q").one("timing")
    assert timing.attributes["timing_type"] == "falling_edge"
    assert timing.one("cell_rise").numbers("values")[4] == pytest.approx(12e-3)
    assert cell.one("pin", "QN").attributes["max_capacitance"] == "0.01"
    assert cell.one("pin", "CLK").attributes["min_period"] == "0.3"


def test_mean_leakage_of_the_states():
    cell = liberty.read(text()).one("cell", "ritog_tff2")
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(415)
    whens = sorted(group.attributes["when"] for group in cell.all("leakage_power"))
    assert whens == ["!CLK & !Q", "!CLK & Q", "CLK & !Q", "CLK & Q"]


def test_rising_edge_divider():
    cell = liberty.read(text(active="rise")).one("cell", "ritog_tff2")
    assert cell.one("ff").attributes["clocked_on"] == "CLK"
    assert cell.one("pin", "Q").one("timing").attributes["timing_type"] == "rising_edge"


@pytest.mark.parametrize("broken", [
    "library (x) { cell (a) { area : 1; }",
    "library (x) { area : 1 }",
    "library (x) { area 1; }",
    "library (x) { pin (a) }",
])
def test_reader_refuses_broken_text(broken):
    with pytest.raises(liberty.LibertyError):
        liberty.read(broken)


def test_specify_takes_the_middle_entry():
    models = verilog.models(dividers(), "a test library")
    rise, fall = re.search(r"\(negedge CLK => \(Q : QN\)\) = \((\S+), (\S+)\);", models).groups()
    assert (float(rise), float(fall)) == (0.012, 0.212)
    rise, fall = re.search(r"\(negedge CLK => \(QN : Q\)\) = \((\S+), (\S+)\);", models).groups()
    assert (float(rise), float(fall)) == (0.112, 0.312)
    assert "$width (posedge CLK, 0.080);" in models
    assert "$width (negedge CLK, 0.100);" in models
    assert "$period (negedge CLK, 0.300);" in models
    assert "module ritog_fill4 ();" in models
    assert "ritog_toggle_rise toggle (state, CLK);" in models and "(01) : 0     : 1;" in models
    assert "$period (posedge CLK, 0.300);" in models


def test_verilog_needs_every_divider():
    with pytest.raises(liberty.LibertyError):
        verilog.models(text(name="ritog_other"), "a test library")


def test_verilog_needs_a_toggle():
    broken = text().replace('next_state : "IQN"', 'next_state : "IQ"')
    with pytest.raises(liberty.LibertyError):
        verilog.models(broken, "a test library")
