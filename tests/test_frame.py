# ==============================================================
# test_frame.py  Frame values against the rule table
# ==============================================================

import dataclasses

import pytest

from ritog.derived import derive
from ritog.frame import FRAME, FrameError, Plan, pin_crossings


@pytest.fixture(scope="module")
def rules():
    return derive()


def test_frame_holds(rules):
    FRAME.check(rules)
    plan = Plan(FRAME, rules)
    assert FRAME.height == 3780
    assert plan.n_bottom < plan.n_top < plan.ml < plan.p_bottom < plan.p_top


# One step of the grid past each rule that the frame meets exactly
@pytest.mark.parametrize("field, value, rule", [
    ("nwell_top",    4.165, "NW.e"),
    ("psd_top",      3.605, "pSD.d1"),
    ("rail_width",   0.155, "M1.a"),
    ("nwell_bottom", 0.385, "NW.f"),
])
def test_frame_past_rule(rules, field, value, rule):
    frame = dataclasses.replace(FRAME, **{field: value})
    with pytest.raises(FrameError, match=rule.replace(".", r"\.")):
        frame.check(rules)


def test_pin_crossings(rules):
    import klayout.db as db
    on_track = db.Box(135, 960, 345, 3380)
    assert pin_crossings(FRAME, on_track) >= 2
    off_track = on_track.moved(110, 0)
    assert pin_crossings(FRAME, off_track) == 0
    one_track = db.Box(135, 800, 345, 900)
    assert pin_crossings(FRAME, one_track) == 1
