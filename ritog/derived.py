# ==============================================================
# derived.py  Drawing values derived from the rule table
# ==============================================================

from dataclasses import dataclass

from ritog import rules as rule_table


def nm(microns):
    return round(microns * 1000)


@dataclass(frozen=True)
class Derived:
    """Every dimension the generator draws, in nm, each named with its rules."""

    grid:              int
    # device
    gate_length:       int   # Gat.a
    poly_space:        int   # Gat.b
    poly_endcap:       int   # Gat.c
    poly_to_activ:     int   # Gat.d
    poly_area:         int   # Gat.e, nm2
    activ_width:       int   # Act.a
    activ_space:       int   # Act.b
    activ_extension:   int   # Act.c
    activ_area:        int   # Act.d, nm2
    # contacts
    cont:              int   # Cnt.a
    cont_space:        int   # Cnt.b
    cont_in_activ:     int   # Cnt.c
    cont_in_poly:      int   # Cnt.d
    poly_cont_to_activ: int  # Cnt.e
    cont_to_gate:      int   # Cnt.f
    # metal 1 and via 1
    m1_width:          int   # M1.a
    m1_space:          int   # M1.b
    m1_endcap:         int   # M1.c1
    m1_area:           int   # M1.d, nm2
    via1:              int   # V1.a
    via1_space:        int   # V1.b
    via1_in_m1:        int   # V1.c
    via1_in_m1_end:    int   # V1.c1
    # metal 2
    m2_width:          int   # Mn.a
    m2_space:          int   # Mn.b
    via1_in_m2:        int   # Mn.c
    via1_in_m2_end:    int   # M2.c1
    m2_area:           int   # Mn.d, nm2
    # via 2 and metal 3
    via2:              int   # Vn.a
    via2_space:        int   # Vn.b
    via2_in_metal:     int   # Vn.c
    via2_in_metal_end: int   # Vn.c1
    via2_in_m3_end:    int   # M3.c1
    via3_in_m4_end:    int   # M4.c1
    # implants and wells
    psd_width:         int   # pSD.a
    psd_over_pactiv:   int   # pSD.c
    psd_over_ptap:     int   # pSD.c1
    psd_to_nactiv:     int   # pSD.d
    psd_to_ntap:       int   # pSD.d1
    psd_over_pgate:    int   # pSD.i
    psd_to_ngate:      int   # pSD.j
    nwell_width:       int   # NW.a
    nwell_over_pactiv: int   # NW.c
    nwell_to_nactiv:   int   # NW.d
    nwell_over_ntap:   int   # NW.e
    nwell_to_ptap:     int   # NW.f
    tie_reach:         int   # LU.b

    # ----------------------------------------------------------
    # Pitches
    # ----------------------------------------------------------

    @property
    def contacted_pitch(self):
        """Gate to gate across one contact: Gat.a, Cnt.a, Cnt.f."""
        return self.gate_length + self.cont + 2 * self.cont_to_gate

    @property
    def gate_to_cont(self):
        """Gate centre to contact centre: Gat.a, Cnt.a, Cnt.f."""
        return self.contacted_pitch // 2

    @property
    def poly_pad(self):
        """Poly square under a gate contact: Cnt.a, Cnt.d."""
        return self.cont + 2 * self.cont_in_poly

    @property
    def cont_pitch(self):
        """Contact to contact in a row: Cnt.a, Cnt.b."""
        return self.cont + self.cont_space

    @property
    def via1_pad_short(self):
        """Metal across a via, sides: V1.a, V1.c."""
        return self.via1 + 2 * self.via1_in_m1

    @property
    def via1_pad_long(self):
        """Metal along a via, endcaps: V1.a, V1.c1."""
        return self.via1 + 2 * self.via1_in_m1_end

    @property
    def m2_pad_long(self):
        """Metal 2 along a via, endcaps: V1.a, M2.c1."""
        return self.via1 + 2 * self.via1_in_m2_end

    @property
    def via2_pad_long(self):
        """Metal along a via 2, endcaps: Vn.a, Vn.c1, M3.c1."""
        return self.via2 + 2 * max(self.via2_in_metal_end, self.via2_in_m3_end)

    @property
    def via3_pad_long(self):
        """Metal along a via 3, endcaps: Vn.a, Vn.c1, M4.c1."""
        return self.via2 + 2 * max(self.via2_in_metal_end, self.via3_in_m4_end)

    @property
    def via2_pad_short(self):
        """Metal across a via 2, at least its width: Vn.a, Vn.c, Mn.a."""
        return max(self.via2 + 2 * self.via2_in_metal, self.m2_width)

    @property
    def m2_pad_short(self):
        """Metal 2 across a via, at least its width: V1.a, Mn.c, Mn.a."""
        return max(self.via1 + 2 * self.via1_in_m2, self.m2_width)


def derive(rules=None):
    """Derived values from the committed rule table (or the one given)."""
    rules = rules if rules is not None else rule_table.load()
    value = lambda name: nm(rules[name])
    area = lambda name: round(rules[name] * 1e6)
    return Derived(
        grid=value("grid"),
        gate_length=value("Gat.a"), poly_space=value("Gat.b"),
        poly_endcap=value("Gat.c"), poly_to_activ=value("Gat.d"),
        poly_area=area("Gat.e"),
        activ_width=value("Act.a"), activ_space=value("Act.b"),
        activ_extension=value("Act.c"), activ_area=area("Act.d"),
        cont=value("Cnt.a"), cont_space=value("Cnt.b"),
        cont_in_activ=value("Cnt.c"), cont_in_poly=value("Cnt.d"),
        poly_cont_to_activ=value("Cnt.e"), cont_to_gate=value("Cnt.f"),
        m1_width=value("M1.a"), m1_space=value("M1.b"),
        m1_endcap=value("M1.c1"), m1_area=area("M1.d"),
        via1=value("V1.a"), via1_space=value("V1.b"),
        via1_in_m1=value("V1.c"), via1_in_m1_end=value("V1.c1"),
        m2_width=value("Mn.a"), m2_space=value("Mn.b"),
        via1_in_m2=value("Mn.c"), via1_in_m2_end=value("M2.c1"),
        m2_area=area("Mn.d"),
        via2=value("Vn.a"), via2_space=value("Vn.b"),
        via2_in_metal=value("Vn.c"), via2_in_metal_end=value("Vn.c1"),
        via2_in_m3_end=value("M3.c1"), via3_in_m4_end=value("M4.c1"),
        psd_width=value("pSD.a"), psd_over_pactiv=value("pSD.c"),
        psd_over_ptap=value("pSD.c1"), psd_to_nactiv=value("pSD.d"),
        psd_to_ntap=value("pSD.d1"), psd_over_pgate=value("pSD.i"),
        psd_to_ngate=value("pSD.j"),
        nwell_width=value("NW.a"), nwell_over_pactiv=value("NW.c"),
        nwell_to_nactiv=value("NW.d"), nwell_over_ntap=value("NW.e"),
        nwell_to_ptap=value("NW.f"),
        tie_reach=value("LU.b"),
    )
