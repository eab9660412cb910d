# ==============================================================
# test_row.py  Column compactor of the slice rows
# ==============================================================

import pytest

from ritog.derived import derive
from ritog.draw.row import Row, RowError
from ritog.frame import FRAME


@pytest.fixture(scope="module")
def rules():
    return derive()


def inverter(row, prefix, gate, out, lane="ML"):
    row.contact(f"{prefix}supply", "VSS", "VDD", supply=True)
    row.gate(f"{prefix}gate", gate, gate, pads=[("np", lane, 0, False)])
    row.contact(f"{prefix}out", out, out, through=True)


def test_contact_gate_pitch(rules):
    row = Row("test", rules, FRAME).widths(600, 900)
    inverter(row, "a_", "A", "Y", lane="BL")
    row.place()
    supply, gate, out = row.columns
    assert gate.x - supply.x >= rules.gate_to_cont
    assert out.x - gate.x >= rules.gate_to_cont
    assert row.width % FRAME.site == 0


def test_contacts_in_a_row_break_the_diffusion(rules):
    row = Row("test", rules, FRAME).widths(600, 900)
    inverter(row, "a_", "A", "Y", lane="BL")
    inverter(row, "b_", "Y", "Z", lane="BL")
    row.place()
    runs = row.runs()
    assert len(runs) == 4
    spans = sorted((boxes[0][0], boxes[-1][1]) for run, boxes in runs.items() if run[0] == "n")
    (left_a, right_a), (left_b, right_b) = spans
    assert left_b - right_a >= rules.activ_space


def narrow_gate(rules, gate_widths, lane):
    """A gate narrower than the contacts on both sides of it."""
    row = Row("test", rules, FRAME)
    row.widths(600, 900).contact("supply", "VSS", "VDD", supply=True)
    row.widths(*gate_widths).gate("g", "A", "A", pads=[("np", lane, 0, False)])
    row.widths(600, 900).contact("out", "Y", "Y", through=True)
    return row


def test_narrow_gate_between_wide_contacts(rules):
    shapes, _ = narrow_gate(rules, (420, 420), "ML").place().shapes()
    import klayout.db as db
    activ = db.Region([shape.box for shape in shapes if shape.layer == "Activ"]).merged()
    assert activ.notch_check(rules.activ_space).is_empty()
    gate = (activ & db.Region([shape.box for shape in shapes if shape.layer == "GatPoly"])).merged()
    heights = sorted(piece.bbox().height() for piece in gate.each())
    assert heights == [420, 420]


def test_wire_into_other_net_refused(rules):
    row = Row("test", rules, FRAME).widths(600, 900)
    row.contact("first", "A", "A", through=True)
    row.gate("g", "B", "B", pads=[("np", "ML", 0, False)])
    row.contact("second", "A", "A", through=True)
    row.wire("Metal1", "ML", "A", "first", "second")
    with pytest.raises(RowError, match="runs into B"):
        row.shapes()


def test_wire_needs_an_end(rules):
    row = Row("test", rules, FRAME).widths(600, 900)
    inverter(row, "a_", "A", "Y", lane="BL")
    with pytest.raises(RowError, match="no Y end in lane TL"):
        row.wire("Metal2", "TL", "Y", "a_out", "a_out")


def test_nmos_too_wide(rules):
    row = Row("test", rules, FRAME).widths(2000, 900)
    with pytest.raises(RowError, match="does not fit"):
        row.contact("first", "A", "A", through=True)


def test_inverter_fingers(rules):
    row = Row("test", rules, FRAME).widths(600, 900)
    row.inverter("inv", "A", "Y", fingers=3, lane="BL")
    shapes, _ = row.place().shapes()
    import klayout.db as db
    gates = db.Region([s.box for s in shapes if s.layer == "GatPoly"]) & db.Region([s.box for s in shapes if s.layer == "Activ"])
    assert gates.merged().count() == 6
    kinds = [column.kind for column in row.columns]
    assert kinds == ["contact", "gate"] * 3 + ["contact"]
    with pytest.raises(RowError):
        Row("test", rules, FRAME).widths(600, 900).inverter("bad", "A", "Y", fingers=0)


def test_wide_contact_keeps_gate_poly_clear(rules):
    import klayout.db as db
    row = narrow_gate(rules, (300, 450), "BL")
    shapes, _ = row.place().shapes()
    poly = db.Region([shape.box for shape in shapes if shape.layer == "GatPoly"])
    activ = db.Region([shape.box for shape in shapes if shape.layer == "Activ"]).merged()
    plan = row.plan
    beyond = activ & db.Region(db.Box(-10000, plan.n_bottom + 300, 10000, plan.n_top))
    assert not beyond.is_empty()
    assert poly.separation_check(beyond, rules.poly_to_activ).is_empty()


@pytest.mark.parametrize("supply, n, p, reaches_vss, reaches_vdd", [
    ("p", "X", "VDD", False, True),
    ("n", "VSS", "Y", True, False),
    (True, "VSS", "VDD", True, True),
    (False, "X", "Y", False, False),
])
def test_supply_takes_only_the_named_side_to_its_rail(rules, supply, n, p, reaches_vss, reaches_vdd):
    column = Row("test", rules, FRAME).widths(300, 300).contact("keeper", n, p, supply=supply)
    straps = [shape.box for shape in column.shapes if shape.layer == "Metal1"]
    assert any(strap.bottom == 0 for strap in straps) == reaches_vss
    assert any(strap.top == FRAME.height for strap in straps) == reaches_vdd
