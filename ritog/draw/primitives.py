# ==============================================================
# primitives.py  Rails, wells, ties and boundary of a slice
# ==============================================================

from ritog.derived import nm
from ritog.draw.shapes import Label, Shape, box, centred


# --------------------------------------------------------------
# Frame of a CMOS slice
# --------------------------------------------------------------

def rails(frame, width, top_net="VDD", bottom_net="VSS"):
    """Metal1 rails across the width, with pin shapes and labels."""
    half, height = frame.rail_half, frame.height
    shapes, labels = [], []
    for net, y in ((bottom_net, 0), (top_net, height)):
        bar = box(0, y - half, width, y + half)
        shapes += [Shape("Metal1", bar, net), Shape("Metal1.pin", bar, net)]
        labels.append(Label("Metal1.text", net, width // 2, y))
    return shapes, labels


def wells(frame, width):
    """NWell over the PMOS row and pSD over its devices, past both side edges."""
    nwell, psd = nm(frame.nwell_overhang), nm(frame.psd_overhang)
    return [Shape("NWell", box(-nwell, nm(frame.nwell_bottom), width + nwell, nm(frame.nwell_top))),
            Shape("pSD", box(-psd, nm(frame.psd_bottom), width + psd, nm(frame.psd_top)))]


def boundary(frame, width):
    return [Shape("prBoundary", box(0, 0, width, frame.height))]


# --------------------------------------------------------------
# Well and substrate ties under the rails
# --------------------------------------------------------------

def contact_row(rules, left, right, y, net):
    """Contacts along y between left and right, centred, at the least pitch."""
    usable = right - left
    count = max(1, (usable + rules.cont_space) // rules.cont_pitch)
    span = count * rules.cont + (count - 1) * rules.cont_space
    start = left + (usable - span) // 2
    start -= start % rules.grid
    return [Shape("Cont", box(x, y - rules.cont // 2, x + rules.cont, y + rules.cont // 2), net)
            for x in range(start, start + count * rules.cont_pitch, rules.cont_pitch)]


def tie(rules, frame, width, kind):
    """An ntap1 under VDD or a ptap1 under VSS, across the whole width.

    Activ runs edge to edge, as the kit's own row cells draw their ties, so
    that ties of abutted cells merge."""
    half = nm(frame.tie_height) // 2
    y, net = (frame.height, "VDD") if kind == "ntap1" else (0, "VSS")
    if 2 * half < rules.cont + 2 * rules.cont_in_activ:
        raise ValueError("the tie is too low for a contact inside its Activ (Cnt.c)")
    # One contact centred on each site, where the kit's row cells put theirs,
    # so that ties of two rows sharing a rail meet contact for contact.
    shapes = [Shape("Activ", box(0, y - half, width, y + half), net)]
    site = frame.site
    for left in range(0, width, site):
        shapes.append(Shape("Cont", centred(left + site // 2, y, rules.cont, rules.cont), net))
    if kind == "ptap1":
        psd = nm(frame.psd_overhang)
        reach = half + rules.psd_over_ptap
        shapes.append(Shape("pSD", box(-psd, y - reach, width + psd, y + reach)))
    return shapes


def via1(rules, x, y, net):
    """Via1 with Metal1 and Metal2 pads, endcaps along x."""
    return [Shape("Metal1", centred(x, y, rules.via1_pad_long, rules.via1_pad_short), net),
            Shape("Via1", centred(x, y, rules.via1, rules.via1), net),
            Shape("Metal2", centred(x, y, rules.m2_pad_long, rules.m2_pad_short), net)]
