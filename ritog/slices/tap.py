# ==============================================================
# tap.py  Well and substrate tie slice
# ==============================================================

from ritog.draw import primitives

NAME = "ritog_tap"
SITES = 2


def layout(rules, frame):
    """One ntap1 under VDD and one ptap1 under VSS, two sites wide, so that the ptap1's pSD meets pSD.k."""
    width = SITES * frame.site
    shapes, labels = primitives.rails(frame, width)
    shapes += primitives.tie(rules, frame, width, "ntap1")
    shapes += primitives.tie(rules, frame, width, "ptap1")
    shapes += primitives.wells(frame, width) + primitives.boundary(frame, width)
    return shapes, labels
