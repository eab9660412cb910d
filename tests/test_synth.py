# ==============================================================
# test_synth.py  Linear and rotated placements of the dividers
# ==============================================================

import types

import pytest

from ritog import synth
from ritog.derived import derive
from ritog.draw.row import Row
from ritog.draw.shapes import Shape, box
from ritog.frame import FRAME, pin_crossings
from ritog.slices import tff2, tspc2


@pytest.fixture(scope="module")
def rules():
    return derive()


@pytest.fixture(scope="module", params=[tff2, tspc2], ids=["tff2", "tspc2"])
def turned(request, rules):
    return request.param, synth.rotated(request.param, rules, FRAME)


def extent(shapes, layer):
    boxes = [shape.box for shape in shapes if shape.layer == layer]
    return min(b.left for b in boxes), min(b.bottom for b in boxes), max(b.right for b in boxes), max(b.top for b in boxes)


# --------------------------------------------------------------
# Rotated blocks
# --------------------------------------------------------------

def test_rotated_block_is_two_rows_on_the_site_grid(turned):
    _, (shapes, _) = turned
    left, bottom, right, top = extent(shapes, "prBoundary")
    assert (left, bottom, top) == (0, 0, 2 * FRAME.height)
    assert right % FRAME.site == 0


def test_rotated_block_has_three_rails_and_their_labels(turned):
    _, (shapes, labels) = turned
    width = extent(shapes, "prBoundary")[2]
    rails = sorted((shape.box.center().y, shape.net) for shape in shapes
                   if shape.layer == "Metal1.pin" and shape.net in ("VDD", "VSS"))
    assert rails == [(0, "VSS"), (FRAME.height, "VDD"), (2 * FRAME.height, "VSS")]
    assert all(shape.box.width() == width for shape in shapes if shape.layer == "Metal1.pin" and shape.net in ("VDD", "VSS"))
    assert sorted(label.text for label in labels if label.text in ("VDD", "VSS")) == ["VDD", "VSS", "VSS"]


def test_rotated_outputs_sit_in_the_upper_row_and_the_clock_in_the_lower(turned):
    _, (shapes, _) = turned
    pins = {shape.net: shape.box for shape in shapes if shape.layer == "Metal1.pin" and shape.net in ("CLK", "Q", "QN")}
    assert pins["CLK"].top <= FRAME.height
    assert pins["Q"].bottom >= FRAME.height and pins["QN"].bottom >= FRAME.height
    assert all(pin_crossings(FRAME, pin) >= 2 for pin in pins.values())


def test_rotated_rows_end_in_end_caps(turned, rules):
    _, (shapes, _) = turned
    width = extent(shapes, "prBoundary")[2]
    ntaps = [shape.box for shape in shapes if shape.layer == "Activ" and shape.net == "VDD"]
    ptaps = [shape.box for shape in shapes if shape.layer == "Activ" and shape.net == "VSS"]
    # a tie within an end cap's width of each side, under each rail
    cap = 2 * FRAME.site
    for y, ties in ((FRAME.height, ntaps), (0, ptaps), (2 * FRAME.height, ptaps)):
        row = [tie for tie in ties if tie.bottom < y < tie.top]
        assert any(tie.left < cap for tie in row) and any(tie.right > width - cap for tie in row)


def test_links_cross_the_shared_rail(turned, rules):
    module, (shapes, _) = turned
    master_row, slave_row = Row("m", rules, FRAME), Row("s", rules, FRAME)
    _, joins = synth.split(module, master_row, slave_row, module.master(master_row), module.slave(slave_row))
    for net, _, _ in joins:
        across = [shape.box for shape in shapes if shape.net == net and shape.layer in synth.METALS[1:]
                  and shape.box.bottom < FRAME.height < shape.box.top]
        assert across, f"{net} does not cross the VDD rail"


def test_linear_placement_is_one_row(rules):
    shapes, _ = synth.linear(tspc2, rules, FRAME)
    assert extent(shapes, "prBoundary")[3] == FRAME.height


# --------------------------------------------------------------
# Joins sorted into rows and links
# --------------------------------------------------------------

def fake(nets):
    """A slice whose halves are single columns m0, m1 and s0, s1, joined by the given routed nets."""
    def master(row):
        row.widths(600, 900).contact("m0", "VSS", "VDD", supply=True)
        row.contact("m1", "VSS", "VDD", supply=True)
        return synth.Half({})

    def slave(row):
        row.widths(600, 900).contact("s0", "VSS", "VDD", supply=True)
        row.contact("s1", "VSS", "VDD", supply=True)
        return synth.Half({}, {})

    return types.SimpleNamespace(NAME="fake", master=master, slave=slave,
                                 joins=lambda m, s, rotated=False: [("route", nets)])


def split(rules, nets):
    module = fake(nets)
    master_row, slave_row = Row("m", rules, FRAME), Row("s", rules, FRAME)
    return synth.split(module, master_row, slave_row, module.master(master_row), module.slave(slave_row))


def test_split_sorts_nets_into_rows_and_links(rules):
    steps, links = split(rules, {"A": ["m0", "m1"], "B": ["s0", "s1"], "C": ["s1", "m0"]})
    assert steps["master"] == [("route", {"A": ["m0", "m1"]})]
    assert steps["slave"] == [("route", {"B": ["s0", "s1"]})]
    assert links == [("C", "m0", "s1")]


def test_split_refuses_a_link_of_three_columns(rules):
    with pytest.raises(synth.SynthError, match="more than two columns"):
        split(rules, {"C": ["m0", "m1", "s0"]})


def test_unknown_join_step_is_refused(rules):
    with pytest.raises(synth.SynthError, match="unknown join step"):
        synth.draw_step(Row("r", rules, FRAME), ("bend", "Metal2"))


# --------------------------------------------------------------
# Clashes over the rail
# --------------------------------------------------------------

def wire(layer, x0, x1, net, y=0, height=200):
    return Shape(layer, box(x0, y, x1, y + height), net)


def test_clash_just_inside_and_just_past_the_space(rules):
    space = rules.m2_space
    new = [wire("Metal2", 0, 1000, "A")]
    assert synth.clashes(rules, new, [wire("Metal2", 1000 + space - 5, 2000, "B")])
    assert not synth.clashes(rules, new, [wire("Metal2", 1000 + space, 2000, "B")])


def test_clash_is_by_layer_and_net(rules):
    new = [wire("Metal2", 0, 1000, "A")]
    assert not synth.clashes(rules, new, [wire("Metal3", 500, 2000, "B")])
    assert not synth.clashes(rules, new, [wire("Metal2", 500, 2000, "A")])


def test_notch_of_one_net_is_a_clash(rules):
    # two stubs of one net 10 nm apart above a jog leave a notch under Mn.b
    jog = [wire("Metal3", 0, 610, "A")]
    stubs = [wire("Metal3", 0, 200, "A", 0, 1000), wire("Metal3", 210, 410, "A", 0, 1000)]
    assert synth.clashes(rules, jog, stubs)
    assert not synth.clashes(rules, jog, [stubs[0], wire("Metal3", 410, 610, "A", 0, 1000)])


# --------------------------------------------------------------
# Via stacks and links
# --------------------------------------------------------------

def test_stack_holds_a_via_between_each_pair_of_metals(rules):
    shapes = synth.stack(rules, 0, 0, "A", "Metal1", "Metal4")
    assert sorted(shape.layer for shape in shapes if shape.layer.startswith("Via")) == ["Via1", "Via2", "Via3"]
    assert {shape.layer for shape in shapes} >= set(synth.METALS)


def test_lone_pad_meets_the_least_area(rules):
    shapes = synth.stack(rules, 0, 0, "A", "Metal1", "Metal3")
    (pad,) = [shape.box for shape in shapes if shape.layer == "Metal2"]
    assert pad.width() * pad.height() >= rules.m2_area


def stubbed(layer_master, layer_slave):
    return synth.Link("A", synth.Stub("master", "m", "A", layer_master, 0),
                      synth.Stub("slave", "s", "A", layer_slave, 0))


def test_straight_link_of_one_metal_needs_no_shape(rules):
    assert synth.link_shapes(rules, stubbed("Metal3", "Metal3"), 500, 500, FRAME.height, "Metal2") == []


def test_straight_link_of_two_metals_takes_one_via(rules):
    shapes = synth.link_shapes(rules, stubbed("Metal2", "Metal3"), 500, 500, FRAME.height, "Metal2")
    assert [shape.layer for shape in shapes if shape.layer.startswith("Via")] == ["Via2"]


def test_jog_on_a_third_metal_takes_vias_at_both_ends(rules):
    shapes = synth.link_shapes(rules, stubbed("Metal2", "Metal2"), 0, 2000, FRAME.height, "Metal3")
    vias = [shape.box.center().x for shape in shapes if shape.layer == "Via2"]
    assert sorted(vias) == [0, 2000]
    jog = [shape.box for shape in shapes if shape.layer == "Metal3" and shape.box.width() > 2000]
    assert jog and jog[0].center().y == FRAME.height


@pytest.mark.parametrize("placement", [synth.linear, synth.rotated], ids=["linear", "rotated"])
def test_tspc_outputs_reach_a_second_access_point(rules, placement):
    shapes, _ = placement(tspc2, rules, FRAME)
    pins = [shape.box for shape in shapes if shape.layer == "Metal1.pin" and shape.net in ("Q", "QN")]
    assert len(pins) == 2 and all(pin_crossings(FRAME, pin) >= 3 for pin in pins)


@pytest.mark.parametrize("length, allowed", [(0, True), (200, False), (609, False), (610, True)])
def test_jog_with_vias_is_zero_or_long(rules, length, allowed):
    assert synth.jog_allowed(rules, stubbed("Metal2", "Metal3"), 0, length, "Metal2") == allowed
    assert synth.jog_allowed(rules, stubbed("Metal3", "Metal2"), length, 0, "Metal3") == allowed


def test_jog_without_vias_may_be_short(rules):
    assert synth.jog_allowed(rules, stubbed("Metal2", "Metal2"), 0, 20, "Metal2")
    assert not synth.jog_allowed(rules, stubbed("Metal2", "Metal2"), 0, 20, "Metal3")


@pytest.mark.parametrize("empty", ["m", "s"])
def test_link_with_no_free_metal_is_refused(monkeypatch, empty):
    choices = {"m": {"Metal2": "TL"}, "s": {"Metal3": "TL"}}
    choices[empty] = {}
    monkeypatch.setattr(synth, "stub_choices", lambda row, name, net: choices[name])
    rows = types.SimpleNamespace(name="master"), types.SimpleNamespace(name="slave")
    with pytest.raises(synth.SynthError, match="no free metal"):
        synth.linked(*rows, "A", "m", "s")


def test_lowest_common_metal_is_taken_for_both_stubs(rules, monkeypatch):
    choices = {"m": {"Metal2": "TL", "Metal3": "P2"}, "s": {"Metal3": "TL", "Metal4": "BL"}}
    monkeypatch.setattr(synth, "stub_choices", lambda row, name, net: choices[name])
    monkeypatch.setattr(synth, "stub", lambda row, side, name, net, layer, lane: synth.Stub(side, name, net, layer, 0))
    link = synth.linked(None, None, "A", "m", "s")
    assert (link.master.layer, link.slave.layer) == ("Metal3", "Metal3")
    choices["m"], choices["s"] = choices["s"], choices["m"]
    link = synth.linked(None, None, "A", "m", "s")
    assert (link.master.layer, link.slave.layer) == ("Metal3", "Metal3")
    choices["m"], choices["s"] = {"Metal2": "TL"}, {"Metal4": "BL"}
    link = synth.linked(None, None, "A", "m", "s")
    assert (link.master.layer, link.slave.layer) == ("Metal2", "Metal4")


@pytest.mark.parametrize("placement", [synth.linear, synth.rotated], ids=["linear", "rotated"])
def test_tspc_outputs_carry_a_metal2_port_over_their_strap(rules, placement):
    shapes, labels = placement(tspc2, rules, FRAME)
    for net in ("Q", "QN"):
        (metal1,) = [shape.box for shape in shapes if shape.layer == "Metal1.pin" and shape.net == net]
        (metal2,) = [shape.box for shape in shapes if shape.layer == "Metal2.pin" and shape.net == net]
        assert metal2.left <= metal1.center().x <= metal2.right
        assert any(label.layer == "Metal2.text" and label.text == net and metal2.contains(label.x, label.y)
                   for label in labels)
