# ==============================================================
# tff2.py  Static CMOS master-slave toggle divider
# ==============================================================

from ritog.draw.route import Router
from ritog.draw.row import INTERNAL, Row, cmos_slice

NAME = "ritog_tff2"

# Finger widths in nm: (NMOS, PMOS)
SIZES = {
    "clock1":   (600, 900),
    "clock2":   (600, 900),
    "feedback": (600, 900),
    "output":   (500, 750),
    "master":   {"pass": (600, 900), "keep": (300, 450), "forward": (600, 900)},
    "slave":    {"pass": (600, 900), "keep": (300, 450), "forward": (600, 900)},
}


def wider(*pairs):
    """The larger NMOS and the larger PMOS of several (NMOS, PMOS) widths."""
    return max(n for n, _ in pairs), max(p for _, p in pairs)


# --------------------------------------------------------------
# Clock buffer and latches
# --------------------------------------------------------------

def clock_buffer(row):
    """CLK to CKN to CKP, two inverters sharing a supply column.

    CKP is drawn next to the master latch, where it reaches the pass gate's
    middle-lane contact in Metal1. CKN leaves in lane BL on Metal2."""
    over = row.rules.gate_to_cont
    first, second = SIZES["clock1"], SIZES["clock2"]
    row.pin("clk_pin", "CLK", "N1", "TL")
    row.widths(*first).contact("ckn", "CKN", "CKN", through=True, reach=("BL",), vias=("BL",))
    row.widths(*first).gate("g_clock", "CLK", "CLK", pads=[("np", "TL", -over, False)])
    row.widths(*wider(first, second)).contact("clock_supply", "VSS", "VDD", supply=True)
    row.widths(*second).gate("g_ckn", "CKN", "CKN", pads=[("np", "ML", -over, False)])
    row.widths(*second).contact("ckp", "CKP", "CKP", through=True)
    row.wire("Metal1", "TL", "CLK", "clk_pin", "g_clock")
    row.wire("Metal1", "ML", "CKN", "ckn", "g_ckn")


def latch(row, prefix, sizes, data, inner, out, pass_clock, hold_clock, data_vias=(), inner_vias=(), out_vias=()):
    """Transmission-gate latch with a clocked feedback inverter, then its forward inverter.

    pass_clock turns the input NMOS on; hold_clock the feedback NMOS. The
    input NMOS shares its gate with the feedback PMOS (both pass_clock) and
    the feedback NMOS with the input PMOS (both hold_clock), so no gate is
    split. The input's two diffusions then lie in two columns."""
    over = row.rules.gate_to_cont
    (pass_n, pass_p), (keep_n, keep_p), forward = sizes["pass"], sizes["keep"], sizes["forward"]
    row.widths(p=keep_p).contact(f"{prefix}p_supply", None, "VDD", supply=True)
    row.gate(f"{prefix}g_hold_p", None, out, pads=[("p", "TL", over, True)])
    row.widths(pass_n, keep_p).contact(f"{prefix}data_n", data, INTERNAL, vias=data_vias)
    row.gate(f"{prefix}g_pass", pass_clock, pass_clock, pads=[("np", "ML", -over, False)])
    row.widths(max(pass_n, keep_n), max(pass_p, keep_p))
    row.contact(f"{prefix}inner", inner, inner, through=True, vias=inner_vias)
    row.widths(keep_n, pass_p).gate(f"{prefix}g_hold", hold_clock, hold_clock, pads=[("np", "BL", 0, True)])
    row.contact(f"{prefix}data_p", INTERNAL, data, vias=("P1",) if data_vias else ())
    row.gate(f"{prefix}g_hold_n", out, None, pads=[("n", "BL", 0, True)])
    row.widths(max(keep_n, forward[0]), forward[1]).contact(f"{prefix}supply", "VSS", "VDD", supply=True)
    row.widths(*forward).gate(f"{prefix}g_forward", inner, inner, pads=[("np", "ML", -over, False)])
    row.contact(f"{prefix}out", out, out, through=True, reach=("BL", "TL"), vias=("BL", "TL") + tuple(out_vias))

    row.wire("Metal1", "ML", inner, f"{prefix}inner", f"{prefix}g_forward")
    row.wire("Metal2", "TL", out, f"{prefix}g_hold_p", f"{prefix}out")
    row.wire("Metal2", "BL", out, f"{prefix}g_hold_n", f"{prefix}out")


def outputs(row):
    """D, an inverter of S2, feeds the master, so that a driven node and not the
    slave's latch node charges the master's pass gate. Q and QN are inverters
    of S1 and S2, so that a load on them stays off the loop."""
    over = row.rules.gate_to_cont
    row.widths(*SIZES["feedback"]).contact("f_supply", "VSS", "VDD", supply=True)
    row.gate("g_feedback", "S2", "S2", pads=[("np", "ML", -over, False)])
    row.contact("feedback", "D", "D", through=True)
    row.widths(*SIZES["output"]).contact("q", "Q", "Q", through=True, align=True, pin="Q")
    row.gate("g_q", "S1", "S1", pads=[("np", "ML", over, True)])
    row.contact("o_supply", "VSS", "VDD", supply=True)
    row.gate("g_qn", "S2", "S2", pads=[("np", "TL", over, True)])
    row.contact("qn", "QN", "QN", through=True, align=True, pin="QN")

    row.wire("Metal1", "ML", "S2", "s_out", "g_feedback")
    row.dogleg("g_q", "S1", "P2", "ML", dx=over)
    row.wire("Metal2", "P2", "S1", "s_inner", "g_q")
    row.wire("Metal2", "TL", "S2", "s_out", "g_qn")


# --------------------------------------------------------------
# Linear placement
# --------------------------------------------------------------

def build(rules, frame):
    """The row of ritog_tff2: clock buffer, master (transparent while CLK is high), slave, outputs."""
    row = Row(NAME, rules, frame)
    clock_buffer(row)
    latch(row, "m_", SIZES["master"], "D", "MA", "MB", "CKP", "CKN", out_vias=("N1", "P1"))
    latch(row, "s_", SIZES["slave"], "MB", "S1", "S2", "CKN", "CKP", data_vias=("N1",), inner_vias=("P2",))
    outputs(row)

    row.wire("Metal1", "ML", "CKP", "ckp", "m_g_pass")
    row.wire("Metal2", "BL", "CKN", "ckn", "m_g_hold")
    row.wire("Metal2", "N1", "MB", "m_out", "s_data_n")
    row.wire("Metal2", "P1", "MB", "m_out", "s_data_p")
    Router(row).route({"CKP": ["ckp", "s_g_hold"], "CKN": ["ckn", "s_g_pass"],
                       "D": ["m_data_n", "m_data_p", "feedback"]})
    return row


def layout(rules, frame):
    """(shapes, labels) of the whole slice."""
    return cmos_slice(build(rules, frame), frame)
