# ==============================================================
# tff2.py  Static CMOS master-slave toggle divider
# ==============================================================

from ritog.draw.row import INTERNAL, Row, cmos_slice

NAME = "ritog_tff2"

# Finger widths in nm: (NMOS, PMOS)
SIZES = {
    "clock":  (600, 900),
    "latch":  (600, 900),
    "output": (600, 900),
}


# --------------------------------------------------------------
# Halves
# --------------------------------------------------------------

def clock_buffer(row, prefix, first_out, second_out, near):
    """Two inverters sharing a supply column: CLK to first_out, first_out to second_out.

    The output named by near is drawn next to the latch, where it reaches the
    latch's middle-lane clock gate in Metal1; the other one leaves in lane BL
    on Metal2. The clock pad goes in lane TL, over the column beside it."""
    over = row.rules.gate_to_cont
    far = second_out if near == first_out else first_out
    row.widths(*SIZES["clock"])
    row.contact(f"{prefix}far", far, far, through=True, reach=("BL",), vias=("BL",))
    if near == second_out:
        row.gate(f"{prefix}g_clock", "CLK", "CLK", pads=[("np", "TL", -over, False)])
        row.contact(f"{prefix}supply", "VSS", "VDD", supply=True)
        row.gate(f"{prefix}g_second", first_out, first_out, pads=[("np", "ML", -over, False)])
        row.contact(f"{prefix}near", near, near, through=True)
        row.wire("Metal1", "ML", first_out, f"{prefix}far", f"{prefix}g_second")
    else:
        row.gate(f"{prefix}g_second", first_out, first_out, pads=[("np", "ML", over, False)])
        row.contact(f"{prefix}supply", "VSS", "VDD", supply=True)
        row.gate(f"{prefix}g_clock", "CLK", "CLK", pads=[("np", "TL", over, True)])
        row.contact(f"{prefix}near", near, near, through=True)
        row.wire("Metal1", "ML", first_out, f"{prefix}g_second", f"{prefix}near")


def latch(row, prefix, data, inner, out, pass_clock, hold_clock, inner_vias=(), out_vias=()):
    """Transmission-gate latch with a clocked feedback inverter.

    pass_clock turns the input NMOS on; hold_clock the feedback NMOS. The
    input NMOS shares its gate with the feedback PMOS (both pass_clock) and
    the feedback NMOS with the input PMOS (both hold_clock), so no gate is
    split. The input's two diffusions then lie in two columns."""
    over = row.rules.gate_to_cont
    row.widths(*SIZES["latch"])
    row.contact(f"{prefix}p_supply", None, "VDD", supply=True)
    row.gate(f"{prefix}g_hold_p", None, out, pads=[("p", "TL", over, True)])
    row.contact(f"{prefix}data_n", data, INTERNAL, vias=("N1",))
    row.gate(f"{prefix}g_pass", pass_clock, pass_clock, pads=[("np", "ML", -over, False)])
    row.contact(f"{prefix}inner", inner, inner, through=True, vias=inner_vias)
    row.gate(f"{prefix}g_hold", hold_clock, hold_clock, pads=[("np", "BL", 0, True)])
    row.contact(f"{prefix}data_p", INTERNAL, data, vias=("P1",))
    row.gate(f"{prefix}g_hold_n", out, None, pads=[("n", "BL", 0, True)])
    row.contact(f"{prefix}supply", "VSS", "VDD", supply=True)
    row.gate(f"{prefix}g_forward", inner, inner, pads=[("np", "ML", -over, False)])
    row.contact(f"{prefix}out", out, out, through=True, reach=("BL", "TL"),
                vias=("BL", "TL") + tuple(out_vias))

    row.dogleg(f"{prefix}data_p", data, "N1", "P1")
    row.wire("Metal2", "N1", data, f"{prefix}data_n", f"{prefix}data_p")
    row.wire("Metal1", "ML", inner, f"{prefix}inner", f"{prefix}g_forward")
    row.wire("Metal2", "TL", out, f"{prefix}g_hold_p", f"{prefix}out")
    row.wire("Metal2", "BL", out, f"{prefix}g_hold_n", f"{prefix}out")


def master(row):
    """Transparent while CLK is high; D in, MB out."""
    row.pin("clk_pin", "CLK", "N1", "TL", lanes=("P2",))
    clock_buffer(row, "m_", "CKN", "CKP", near="CKP")
    latch(row, "m_", "D", "MA", "MB", "CKP", "CKN", out_vias=("N1",))
    row.wire("Metal1", "TL", "CLK", "clk_pin", "m_g_clock")
    row.wire("Metal1", "ML", "CKP", "m_near", "m_g_pass")
    row.wire("Metal2", "BL", "CKN", "m_far", "m_g_hold")


def slave(row):
    """Transparent while CLK is low; MB in, S1 (the fed-back QN) and S2 out, Q and QN buffered."""
    over = row.rules.gate_to_cont
    clock_buffer(row, "s_", "CKNS", "CKPS", near="CKNS")
    latch(row, "s_", "MB", "D", "S2", "CKNS", "CKPS", inner_vias=("P1", "P2"))
    row.wire("Metal1", "ML", "CKNS", "s_near", "s_g_pass")
    row.wire("Metal2", "BL", "CKPS", "s_far", "s_g_hold")

    row.widths(*SIZES["output"])
    row.contact("q", "Q", "Q", through=True, align=True, pin="Q")
    row.gate("g_q", "D", "D", pads=[("np", "ML", over, True)])
    row.contact("o_supply", "VSS", "VDD", supply=True)
    row.gate("g_qn", "S2", "S2", pads=[("np", "TL", over, True)])
    row.contact("qn", "QN", "QN", through=True, align=True, pin="QN")

    row.dogleg("g_q", "D", "P2", "ML", dx=over)
    row.wire("Metal2", "P2", "D", "s_inner", "g_q")
    row.wire("Metal2", "TL", "S2", "s_out", "g_qn")


# --------------------------------------------------------------
# Linear placement
# --------------------------------------------------------------

def build(rules, frame):
    """The row of ritog_tff2: master left, slave right, one row."""
    row = Row(NAME, rules, frame)
    master(row)
    slave(row)

    # Between the halves: clock, forward and feedback wires
    row.dogleg("s_g_clock", "CLK", "P2", "TL", dx=row.column("s_g_clock").ends["TL"][0])
    row.wire("Metal2", "P2", "CLK", "clk_pin", "s_g_clock")
    row.wire("Metal2", "N1", "MB", "m_out", "s_data_p")
    row.wire("Metal2", "P1", "D", "m_data_p", "s_inner")
    return row


def layout(rules, frame):
    """(shapes, labels) of the whole slice."""
    return cmos_slice(build(rules, frame), frame)
