# ==============================================================
# test_placements.py  Measurements of the placement comparison
# ==============================================================

import importlib
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ritog import placements
from ritog.derived import derive
from ritog.draw.shapes import Shape, new_layout, write_cell
from ritog.frame import FRAME
from ritog.placements import PlacementError
from ritog.rules import load
from test_wire import edited

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).parent / "cases" / "placements"
TECH   = CASES / "extract.tech"
CELL   = "ritog_case"
WIDTH  = 200


def case_shapes():
    shapes = []
    for line in (CASES / "shapes.tsv").read_text().splitlines():
        if line and not line.startswith("#"):
            layer, net, *corners = line.split("\t")
            shapes.append(Shape(layer, db.Box(*map(int, corners)), net))
    return shapes


# --------------------------------------------------------------
# Drawn length
# --------------------------------------------------------------

def test_length_counts_merged_metal2_to_metal4():
    # Metal2 wire and its pad overlap by 145 nm on 200 nm; the Metal3 stub adds 3 um
    assert placements.drawn_length(case_shapes(), "L", WIDTH) == pytest.approx(10.145 + 3.0)


def test_length_leaves_out_other_nets_and_metal1():
    assert placements.drawn_length(case_shapes(), "N", WIDTH) == pytest.approx(10.0)


def test_net_without_wiring_fails():
    shapes = [shape for shape in case_shapes() if shape.layer == "Metal1"]
    with pytest.raises(PlacementError, match="no wiring"):
        placements.drawn_length(shapes, "L", WIDTH)


def test_links_of_both_dividers():
    rules = derive(load(None))
    found = {kind: set(placements.links(importlib.import_module(module), rules, FRAME))
             for kind, (module, _, _) in placements.DIVIDERS.items()}
    assert found == {"tff2": {"MB", "D", "CKNB", "CKPT", "CKNT", "CKPB"}, "tspc2": {"F", "B", "CKI"}}


# --------------------------------------------------------------
# Outline
# --------------------------------------------------------------

def test_outline_read_from_gds(tmp_path):
    box = db.Box(0, 0, 12960, 7560)
    layout = new_layout()
    write_cell(layout, CELL, [Shape("prBoundary", box), Shape("Metal1", db.Box(-100, 0, 100, 100), "VSS")])
    layout.write(str(tmp_path / "case.gds"))
    assert placements.gds_outline(tmp_path / "case.gds", CELL) == box


def test_outline_of_a_missing_cell_fails(tmp_path):
    layout = new_layout()
    write_cell(layout, CELL, [Shape("prBoundary", db.Box(0, 0, 100, 100))])
    layout.write(str(tmp_path / "case.gds"))
    with pytest.raises(PlacementError, match="no cell"):
        placements.gds_outline(tmp_path / "case.gds", "ritog_other")


def test_two_outlines_fail():
    shapes = [Shape("prBoundary", db.Box(0, 0, 100, 100)), Shape("prBoundary", db.Box(0, 0, 200, 100))]
    with pytest.raises(PlacementError, match="2 outlines"):
        placements.outline(shapes, CELL)


# --------------------------------------------------------------
# Extracted capacitance and resistance
# --------------------------------------------------------------

def test_capacitance_of_a_net():
    # To VSS, to d and from CLK; mbx is another net and ritog_other another cell
    netlist = placements.read_netlist(CASES / "link_c.spice", CELL)
    assert placements.capacitance(netlist, "MB") == pytest.approx(1.0 + 0.5 + 0.25)


def test_continuation_line_joins_its_element():
    netlist = placements.read_netlist(CASES / "link_c.spice", CELL)
    assert netlist.elements[0].nodes == ["mb", "CLK", "VSS", "VSS"]


def test_missing_net_fails():
    netlist = placements.read_netlist(CASES / "link_c.spice", CELL)
    with pytest.raises(PlacementError, match="net ckpt is not in"):
        placements.capacitance(netlist, "ckpt")


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 mb d 5e-16", "Cw1 mb d 5e-1x6", "not a number"),
    ("Cw1 mb d 5e-16", "Cw1 mb d", "cannot read"),
    ("Cw1 mb d 5e-16", "Cw1 mb d -5e-16", "negative"),
    (".ends ritog_case", "", "no .ends"),
    (".subckt ritog_case", ".subckt ritog_cases", "no .subckt"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(PlacementError, match=message):
        placements.read_netlist(edited(tmp_path, CASES / "link_c.spice", old, new), CELL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PlacementError, match="cannot read"):
        placements.read_netlist(tmp_path / "ritog_case.spice", CELL)


def test_resistance_is_effective_between_farthest_terminals():
    # t0 to t2: 10 + 30 || (20 + 50) = 31 ohm, where the least path alone gives 40
    netlist = placements.read_netlist(CASES / "link_rc.spice", CELL)
    assert placements.resistance(netlist, "mb") == pytest.approx(31.0)


def test_resistance_of_a_netlist_without_resistors_fails():
    netlist = placements.read_netlist(CASES / "link_c.spice", CELL)
    with pytest.raises(PlacementError, match="not an RC extraction"):
        placements.resistance(netlist, "mb")


def test_terminal_cut_off_fails(tmp_path):
    path = edited(tmp_path, CASES / "link_rc.spice", "Rw2 mb mb__a_1_1t2 30\nRw3 mb__a_1_1t1 mb__a_1_1t2 50\n", "")
    with pytest.raises(PlacementError, match="has no resistor"):
        placements.resistance(placements.read_netlist(path, CELL), "mb")


def test_piece_without_terminals_is_left_out(tmp_path):
    path = edited(tmp_path, CASES / "link_rc.spice", "Rw4 d VSS 1meg", "Rw4 mb__a_1_1n7 mb__a_1_1n8 5")
    assert placements.resistance(placements.read_netlist(path, CELL), "mb") == pytest.approx(31.0)


def test_split_network_fails(tmp_path):
    text = (CASES / "link_rc.spice").read_text().replace("Rw0 mb__a_1_1t0 mb 10", "Rw0 mb__a_1_1t0 mb__a_1_1n9 10")
    path = tmp_path / "link_rc.spice"
    path.write_text(text)
    with pytest.raises(PlacementError, match="do not join"):
        placements.resistance(placements.read_netlist(path, CELL), "mb")


# --------------------------------------------------------------
# Hand estimate
# --------------------------------------------------------------

def test_layer_values_of_the_typical_style():
    values = placements.layer_values(TECH)
    assert values["Metal2"] == placements.LayerValues(18.180, 34.798, 40.981, -0.033)
    assert set(values) == set(placements.CONDUCTORS)


def test_layer_values_without_a_sidewall_fail(tmp_path):
    path = edited(tmp_path, TECH, " defaultsidewall    allm4 metal4 49.526 0.004\n", "")
    with pytest.raises(PlacementError, match="no defaultsidewall of allm4"):
        placements.layer_values(path)


def test_garbled_layer_value_fails(tmp_path):
    path = edited(tmp_path, TECH, "defaultareacap     allm3 metal3 11.994", "defaultareacap     allm3 metal3 11.9x4")
    with pytest.raises(PlacementError, match="not a number"):
        placements.layer_values(path)


def test_estimate_of_a_wire_beside_another_net():
    # 10 um of Metal2 0.21 um from N: area, the fringe of the free edges, and the facing edge's coupling
    wire = [Shape("Metal2", db.Box(0, 0, 10000, 200), "L"), Shape("Metal2", db.Box(0, 410, 10000, 610), "N")]
    area = 10 * 0.2 * 18.180
    fringe = (2 * 10.2 - 10) * 34.798
    coupling = 40.981 * 10 / (0.21 - 0.033)
    found = placements.estimate(wire, "L", placements.layer_values(TECH), layers=("Metal2",))
    assert found["Metal2"] == pytest.approx((area + fringe + coupling) / 1000, rel=1e-6)


def test_estimate_without_coupling_keeps_the_whole_fringe():
    wire = [Shape("Metal2", db.Box(0, 0, 10000, 200), "L"), Shape("Metal2", db.Box(0, 410, 10000, 610), "N")]
    found = placements.estimate(wire, "L", placements.layer_values(TECH), layers=("Metal2",), coupled=False)
    assert found["Metal2"] == pytest.approx((10 * 0.2 * 18.180 + 20.4 * 34.798) / 1000, rel=1e-6)


def test_estimate_leaves_out_the_gate():
    # 1 um of poly over a 0.5 um wide diffusion leaves two pieces of 0.25 by 0.13 um
    shapes = [Shape("GatPoly", db.Box(0, 0, 1000, 130), "L"), Shape("Activ", db.Box(250, -500, 750, 630), None)]
    found = placements.estimate(shapes, "L", placements.layer_values(TECH), layers=("GatPoly",))
    expected = 2 * 0.25 * 0.13 * 87.433 + 2 * 2 * (0.25 + 0.13) * 44.537
    assert found["GatPoly"] == pytest.approx(expected / 1000, rel=1e-6)


@pytest.mark.parametrize("extracted, estimated", [(3.0001, 2.0), (2.0, 3.0001)])
def test_estimate_just_past_the_limit_fails(extracted, estimated):
    with pytest.raises(PlacementError, match="more than 1.5"):
        placements.agreement(extracted, estimated)


@pytest.mark.parametrize("extracted, estimated", [(2.9999, 2.0), (2.0, 2.9999)])
def test_estimate_just_inside_the_limit_passes(extracted, estimated):
    assert placements.agreement(extracted, estimated) == pytest.approx(1.49995)


@pytest.mark.parametrize("extracted, estimated", [(0.0, 2.0), (2.0, float("nan"))])
def test_estimate_without_a_value_fails(extracted, estimated):
    with pytest.raises(PlacementError, match="not both above zero"):
        placements.agreement(extracted, estimated)


def test_link_with_most_wiring_is_compared_in_both_orders():
    mostly_wire = ("ritog_tspc2_rot", "B", {"Metal1": 0.3, "Metal3": 1.4})
    mostly_gate = ("ritog_tff2_rot", "MB", {"GatPoly": 1.0, "Metal1": 1.0, "Metal2": 1.5})
    assert placements.chosen([mostly_wire, mostly_gate])[1] == "B"
    assert placements.chosen([mostly_gate, mostly_wire])[1] == "B"


# --------------------------------------------------------------
# Rates and their ratio
# --------------------------------------------------------------

OUTPUT = ("ritog rate: ritog_tff2_rot at typ_1p20V_25C, edge 0.25 of the period, from power-up\n"
          "ritog rate: maximum toggle rate 4.86 GHz, specified 3.7 GHz\n"
          "ritog rate: the second path was not measured; 49 s\n")


def test_rate_read_from_the_search():
    assert placements.parse_rate(OUTPUT) == (4.86, "")


def test_rate_at_the_top_of_the_search_keeps_its_note():
    text = OUTPUT.replace("4.86 GHz,", "11.1 GHz (at or above the top of the search),")
    assert placements.parse_rate(text) == (11.1, "at or above the top of the search")


@pytest.mark.parametrize("text", ["", OUTPUT.replace("4.86", "four"), OUTPUT + OUTPUT, OUTPUT.replace("4.86", "0")])
def test_garbled_rate_output_fails(text):
    with pytest.raises(PlacementError):
        placements.parse_rate(text)


@pytest.mark.parametrize("rotated, linear, ratio", [(4.1, 4.0, 1.025), (4.0, 4.1, 4.0 / 4.1)])
def test_ratio_is_rotated_over_linear(rotated, linear, ratio):
    assert placements.rate_ratio(rotated, linear) == pytest.approx(ratio)


@pytest.mark.parametrize("rotated, linear", [(4.0, 0.0), (-1.0, 4.0), (float("nan"), 4.0)])
def test_ratio_without_a_rate_fails(rotated, linear):
    with pytest.raises(PlacementError):
        placements.rate_ratio(rotated, linear)


LOOP = "ritog rate: second path 1/(tCQ + tsu) 5.789 GHz, tCQ 161.5 ps to the fed-back net, tsu 11.2 ps\n"


def test_loop_read_from_the_rate():
    assert placements.parse_loop(OUTPUT + LOOP) == placements.Loop(5.789, 161.5, 11.2, False)


def test_loop_at_the_bottom_of_the_setup_search_is_a_bound():
    text = LOOP.replace("tsu 11.2 ps", "tsu 1.0 ps (the bottom of its search, so at most this)")
    assert placements.parse_loop(text) == placements.Loop(5.789, 161.5, 1.0, True)


@pytest.mark.parametrize("text", [OUTPUT, LOOP.replace("161.5", "x"), LOOP + LOOP, LOOP.replace("11.2", "0")])
def test_garbled_loop_output_fails(text):
    with pytest.raises(PlacementError):
        placements.parse_loop(text)


def test_search_of_an_unknown_cell_fails(tmp_path):
    with pytest.raises(PlacementError, match="failed"):
        placements.search("ritog_fill1", "typ_1p20V_25C", tmp_path)


# --------------------------------------------------------------
# RC extraction and make
# --------------------------------------------------------------

def test_rc_extraction_that_writes_nothing_fails(tmp_path):
    with pytest.raises(PlacementError, match="wrote no"):
        placements.extract_rc([CELL], "true", 1, runs=tmp_path, to=tmp_path / "extracted")
    assert 'parasitics = "rc"' in (tmp_path / "ritog_rc.toml").read_text()


def test_rc_extraction_without_signoff_fails(tmp_path):
    with pytest.raises(PlacementError, match="not on PATH"):
        placements.extract_rc([CELL], "ritog_no_such_command", 1, runs=tmp_path, to=tmp_path / "extracted")


def test_make_placements_runs_the_comparison():
    done = subprocess.run(["make", "-n", "-C", str(ROOT), "placements"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "-m ritog placements" in done.stdout


def test_make_test_leaves_the_searches_out():
    text = (ROOT / "Makefile").read_text()
    recipe = text[text.index("\ntest:"):].split("\n\n")[0]
    assert "$(call step,unit)" in recipe and "placements" not in recipe


# --------------------------------------------------------------
# Document
# --------------------------------------------------------------

def case_document(note=""):
    link = placements.Link("B", {"linear": 11.25, "rotated": 11.07}, {"linear": 3.14, "rotated": 3.06},
                           {"linear": 90.6, "rotated": 72.6})
    divider = placements.Divider("tspc2", {"linear": "ritog_tspc2", "rotated": "ritog_tspc2_rot"},
                                 {"linear": (20.64, 3.78), "rotated": (12.96, 7.56)}, [link])
    for corner in placements.CORNERS:
        divider.rates["linear", corner] = (4.0, "")
        divider.rates["rotated", corner] = (4.1, note)
        divider.loops["linear", corner] = placements.Loop(7.34, 135.2, 1.0, True)
        divider.loops["rotated", corner] = placements.Loop(7.259, 136.7, 1.0, True)
    parts = {layer: 0.5 for layer in placements.CONDUCTORS}
    compared = ("ritog_tspc2_rot", "B", parts, {layer: 0.3 for layer in placements.CONDUCTORS}, 2.8, 1.12)
    return placements.document([divider], compared, "make placements at commit 505ab64, 2026-12-21", 107, 4, 0.2)


def test_document_names_its_run_and_gives_the_ratio():
    text = case_document()
    assert "``make placements at commit 505ab64, 2026-12-21``" in text
    assert "     - 4.100\n     - 1.025\n" in text
    assert "``B`` of ``ritog_tspc2_rot``" in text.replace("\n", " ")


def test_document_gives_no_ratio_at_the_top_of_the_search():
    text = case_document("at or above the top of the search")
    assert "4.100 (top of the search)" in text and "bound only" in text and "1.025" not in text


def test_document_gives_the_loop_and_its_ratio():
    text = case_document()
    assert "     - 135.2\n     - 136.7\n     - 1.011\n" in text
    assert "1.0 (at most)" in text and "     - 7.340\n     - 7.259\n     - 0.989\n" in text
