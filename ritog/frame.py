# ==============================================================
# frame.py  Slice frame of the divider library
# ==============================================================

from dataclasses import dataclass, fields

from ritog.derived import nm


class FrameError(Exception):
    pass


# --------------------------------------------------------------
# Frame values, in um
# --------------------------------------------------------------

@dataclass(frozen=True)
class Frame:
    track:          float = 0.42
    tracks:         int   = 9
    site_width:     float = 0.48
    rail_width:     float = 0.44
    nwell_bottom:   float = 1.75
    nwell_top:      float = 4.17
    nwell_overhang: float = 0.24
    psd_bottom:     float = 1.76
    psd_top:        float = 3.60
    psd_overhang:   float = 0.07
    tie_height:     float = 0.30

    @property
    def height(self):
        return nm(self.track * self.tracks)

    @property
    def site(self):
        return nm(self.site_width)

    @property
    def rail_half(self):
        return nm(self.rail_width) // 2

    def m2_track_x(self, index):
        """x of the index-th Metal2 track, half a site in from the left edge."""
        return self.site // 2 + index * self.site

    def m1_track_y(self, index):
        return index * nm(self.track)

    def check(self, rules):
        """Raise FrameError where a frame value breaks a rule of the table."""
        faults = []
        height, tie_half = self.height, nm(self.tie_height) // 2

        def need(held, text):
            if not held:
                faults.append(text)

        need(nm(self.rail_width) >= rules.m1_width,
             f"rail width {self.rail_width} um is under M1.a")
        need(nm(self.nwell_top) - nm(self.nwell_bottom) >= rules.nwell_width,
             "NWell is narrower than NW.a")
        need(nm(self.nwell_top) - (height + tie_half) >= rules.nwell_over_ntap,
             f"NWell top {self.nwell_top} um encloses the ntap1 under VDD by less than NW.e")
        need(nm(self.nwell_bottom) - tie_half >= rules.nwell_to_ptap,
             f"NWell bottom {self.nwell_bottom} um is nearer the ptap1 under VSS than NW.f")
        need(nm(self.psd_top) + rules.psd_to_ntap <= height - tie_half,
             f"pSD top {self.psd_top} um is nearer the ntap1 under VDD than pSD.d1")
        need(nm(self.psd_top) - nm(self.psd_bottom) >= rules.psd_width,
             "pSD is narrower than pSD.a")
        need(nm(self.psd_bottom) >= nm(self.nwell_bottom),
             "pSD of the PMOS starts below the NWell")
        need(nm(self.nwell_overhang) >= 0 and nm(self.psd_overhang) >= 0,
             "well and implant must reach past the side edges")
        try:
            plan = Plan(self, rules)
        except FrameError as error:
            faults.append(str(error))
        else:
            need(plan.n_top - plan.n_bottom >= rules.activ_width,
                 "no room for an NMOS between the lanes")
            need(plan.p_top - plan.p_bottom >= rules.activ_width,
                 "no room for a PMOS between the lanes")
        faults = [text for text in faults if text]
        if faults:
            raise FrameError("; ".join(faults))
        return self

    def values(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


# --------------------------------------------------------------
# Vertical plan of a CMOS slice, in nm
# --------------------------------------------------------------

def snap(value, grid, up=True):
    return -((-value) // grid) * grid if up else (value // grid) * grid


class Plan:
    """Device rows and routing lanes of a CMOS slice.

    BL, ML and TL are the gate-contact lanes below the NMOS, between the
    rows and above the PMOS. N1, P1 and P2 are Metal2 lanes over the
    rows. Every lane holds a via pad."""

    def __init__(self, frame, rules):
        grid, half_pad = rules.grid, rules.via1_pad_short // 2
        height, rail = frame.height, frame.rail_half

        self.bl = snap(rail + rules.m1_space + half_pad, grid)
        self.tl = snap(height - rail - rules.m1_space - half_pad, grid, up=False)
        pad_top, pad_bottom = self.bl + half_pad, self.tl - half_pad

        # A strap starts an endcap below its lowest contact.
        self.n_bottom = snap(max(pad_top + rules.m1_space + rules.m1_endcap - rules.cont_in_activ,
                                 self.bl + rules.cont // 2 + rules.poly_cont_to_activ,
                                 self.bl + rules.poly_pad // 2 + rules.poly_to_activ), grid)
        self.n_top = min(nm(frame.nwell_bottom) - rules.nwell_to_nactiv,
                         nm(frame.psd_bottom) - rules.psd_to_ngate,
                         nm(frame.psd_bottom) - rules.psd_to_nactiv)
        self.p_bottom = max(nm(frame.nwell_bottom) + rules.nwell_over_pactiv,
                            nm(frame.psd_bottom) + rules.psd_over_pgate,
                            nm(frame.psd_bottom) + rules.psd_over_pactiv)
        self.p_top = snap(min(pad_bottom - rules.m1_space - rules.m1_endcap + rules.cont_in_activ,
                              self.tl - rules.cont // 2 - rules.poly_cont_to_activ,
                              self.tl - rules.poly_pad // 2 - rules.poly_to_activ,
                              nm(frame.psd_top) - rules.psd_over_pgate), grid, up=False)
        self.ml = snap((self.n_top + self.p_bottom) // 2, grid)

        gap = (self.p_bottom - self.n_top) - 2 * rules.poly_cont_to_activ
        if gap < rules.cont:
            raise FrameError("the gap between NMOS and PMOS holds no gate contact (Cnt.e)")
        if self.ml - half_pad - (self.n_top - rules.cont_in_activ + rules.m1_endcap) < rules.m1_space:
            raise FrameError("a via pad in the middle lane comes nearer an NMOS strap than M1.b")

        m2_pitch = rules.m2_pad_short + rules.m2_space
        self.n1 = snap((self.n_bottom + self.n_top) // 2, grid)
        self.p2 = snap(self.tl - m2_pitch - grid * 10, grid, up=False)
        self.p1 = snap(max(self.ml + m2_pitch + grid * 10, self.p2 - m2_pitch - grid * 10), grid)
        lanes = [self.bl, self.n1, self.ml, self.p1, self.p2, self.tl]
        if any(upper - lower < m2_pitch for lower, upper in zip(lanes, lanes[1:])):
            raise FrameError(f"Metal2 lanes {lanes} are closer than Mn.a plus Mn.b")

    @property
    def lanes(self):
        return {"BL": self.bl, "N1": self.n1, "ML": self.ml,
                "P1": self.p1, "P2": self.p2, "TL": self.tl}


def pin_crossings(frame, box):
    """How many crossings of a Metal1 track and a Metal2 track a pin box covers."""
    track, site = nm(frame.track), frame.site
    xs = [x for x in range(site // 2, box.right + 1, site) if box.left <= x <= box.right]
    ys = [y for y in range(0, box.top + 1, track) if box.bottom <= y <= box.top]
    return len(xs) * len(ys)


FRAME = Frame()
