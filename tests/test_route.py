# ==============================================================
# test_route.py  Lane router of the slice rows
# ==============================================================

import pytest

from ritog.derived import derive
from ritog.draw.route import Router
from ritog.draw.row import Row, RowError, Wire
from ritog.frame import FRAME


@pytest.fixture(scope="module")
def rules():
    return derive()


def chain(rules):
    """Two inverters, the first one's output wired to the second one's gate by the router."""
    row = Row("test", rules, FRAME).widths(600, 900)
    row.contact("s1", "VSS", "VDD", supply=True)
    row.gate("g1", "A", "A", pads=[("np", "ML", 0, False)])
    row.contact("y1", "Y", "Y", through=True)
    row.gate("g0", "B", "B", pads=[("np", "ML", 0, False)])
    row.contact("s2", "VSS", "VDD", supply=True)
    row.gate("g2", "Y", "Y", pads=[("np", "BL", 0, False)])
    row.contact("y2", "Z", "Z", through=True)
    return row


def test_route_joins_terminals(rules):
    row = chain(rules)
    (net, pair, choice), = Router(row).route({"Y": ["y1", "g2"]})
    assert choice.layer == "Metal2"
    shapes, _ = row.place().shapes()
    trunk = [shape for shape in shapes if shape.layer == "Metal2" and shape.net == "Y"]
    assert trunk and any(shape.box.width() > rules.gate_to_cont for shape in trunk)


def test_route_refuses_unknown_terminal(rules):
    row = chain(rules)
    with pytest.raises(RowError, match="no end for net Y"):
        Router(row).route({"Y": ["y1", "g1"]})


def test_route_takes_metal3_when_metal2_is_full(rules):
    row = chain(rules)
    for lane in row.plan.lanes:
        row.wires.append(Wire("Metal2", lane, "X", "g0", "s2", 0, 0))
    (net, pair, choice), = Router(row).route({"Y": ["y1", "g2"]})
    assert choice.layer == "Metal3"


def test_second_link_keeps_its_reserved_end(rules):
    # Both links of Y are chosen before either is drawn, as the search does.
    # Drawing the first on P2 gives the middle gate a new end there, nearer
    # the second link's lane P1 than its own pad in BL, which the second link
    # reserved.
    row = Row("test", rules, FRAME).widths(600, 900)
    row.contact("left", "Y", "Y", through=True)
    row.gate("middle", "Y", "Y", pads=[("np", "BL", 0, False)])
    row.contact("supply", "VSS", "VDD", supply=True)
    row.gate("other", "B", "B", pads=[("np", "ML", 0, False)])
    row.contact("right", "Y", "Y", through=True)
    router = Router(row)
    first = router._choice("Y", ["left", "middle"], "Metal2", "P2")
    second = router._choice("Y", ["middle", "right"], "Metal2", "P1")
    router._draw("Y", ["left", "middle"], first)
    router._draw("Y", ["middle", "right"], second)
    vias = {shape.box.center().y for shape in row.column("middle").shapes if shape.layer == "Via1"}
    assert vias == {row.plan.lanes["BL"]}
