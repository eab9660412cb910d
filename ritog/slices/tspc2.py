# ==============================================================
# tspc2.py  True single-phase clock toggle divider
# ==============================================================

import sys

from ritog import synth
from ritog.draw.row import INTERNAL
from ritog.draw.shapes import Label, Shape, box
from ritog.synth import Half

NAME = "ritog_tspc2"

# Finger widths in nm: (NMOS, PMOS), or by device within a stage
SIZES = {
    "clock1":  (500, 750),
    "clock2":  (500, 750),
    "stage1":  {"n": 600, "p_feedback": 750, "p_clock": 835},
    "stage2":  {"n": 500, "p": 600},
    "stage3":  {"n": 600, "p": 900},
    "keeper":  (300, 300),
    "fn":      (670, 600),
    "fp":      (325, 490),
    "output":  (400, 600),
}


# Nets left to the lane router, one link at a time in this order; a link
# whose ends lie in both halves joins them
LINKS = [
    ("B",   "m_c5", "s_g1"),
    ("X1",  "m_c3", "m_c7"),
    ("A",   "m_c0", "m_g3"),
    ("CKI", "m_g2", "m_g4"),
    ("CKI", "m_g4", "s_g0"),
    ("B",   "m_c2", "m_c5"),
    ("F",   "m_g3", "m_g6"),
]

# The slave's gates that a link takes when the slave is turned above the
# master, so that the links keep the master's order
FAR = {"s_g0": "s_g3", "s_g1": "s_g2"}

# Metal1 track that an output's strap reaches, so that the router has a
# second access point above the one next to the VSS rail
PIN_TRACK = 3


def wider(*pairs):
    """The larger NMOS and the larger PMOS of several (NMOS, PMOS) widths."""
    return max(n for n, _ in pairs), max(p for _, p in pairs)


# --------------------------------------------------------------
# Inverters and clock buffer
# --------------------------------------------------------------

def inverter(row, prefix, size, gate, out, fingers, first_via=False, pin=None):
    """An inverter of several fingers from a supply contact to a supply contact.

    The gates are joined by Metal1 in ML, which the output contacts leave
    free: their NMOS and PMOS straps are joined by Metal2 from N1 to P1,
    and the outputs by Metal2 in N1. first_via puts a via on the first
    gate's pad. pin: the index of the output that carries the pin, on a
    site centre and reaching BL. Returns (gate columns, output columns)."""
    row.widths(*size)
    gates, outs = [], []
    pin_index = None if pin is None else range(0, fingers, 2)[pin] + 1
    for index in range(fingers):
        name = f"{prefix}g{index}"
        row.gate(name, gate, gate, pads=[("np", "ML", 0, first_via and index == 0)])
        gates.append(name)
        name = f"{prefix}c{index + 1}"
        if index % 2 == 0:
            reach = ("BL",) if index + 1 == pin_index else ()
            row.contact(name, out, out, reach=reach, vias=("N1", "P1"), align=bool(reach))
            row.dogleg(name, out, "N1", "ML")
            row.dogleg(name, out, "ML", "P1")
            outs.append(name)
        else:
            row.contact(name, "VSS", "VDD", supply=True)
    if len(gates) > 1:
        row.wire("Metal1", "ML", gate, gates[0], gates[-1])
    if len(outs) > 1:
        row.wire("Metal2", "N1", out, outs[0], outs[-1])
    return gates, outs


def clock_buffer(row):
    """CLK to CKN in two fingers, then CKN to CKI in four, on one diffusion.

    CLK runs from the pin on Metal1 in ML; CKN and CKI leave their outputs
    on Metal2 in ML."""
    row.pin("clk_pin", "CLK", "N1", "TL")
    row.widths(*SIZES["clock1"]).contact("ck1_c0", "VSS", "VDD", supply=True)
    first, (ckn,) = inverter(row, "ck1_", SIZES["clock1"], "CLK", "CKN", 2)
    row.widths(*wider(SIZES["clock1"], SIZES["clock2"]))
    second, clocks = inverter(row, "ck2_", SIZES["clock2"], "CKN", "CKI", 4, first_via=True)
    row.wire("Metal1", "ML", "CLK", "clk_pin", first[0])
    row.wire("Metal2", "ML", "CKN", ckn, second[0])
    return clocks[-1]


# --------------------------------------------------------------
# Master and slave stages
# --------------------------------------------------------------

def master_stages(row):
    """Stages 1 and 2 interleaved in seven gate columns.

    The PMOS of stage 1 (MP1, MP2) and the NMOS of stage 2 (MN2, MN3) share
    most columns. Where a column's gates differ, the NMOS piece is contacted
    in BL and the PMOS piece in TL. Every stack node is contacted, so that
    the fingers of one device stay in parallel."""
    stage1, stage2 = SIZES["stage1"], SIZES["stage2"]

    # MN3 under MP2 on CKI
    row.widths(stage2["n"], stage1["p_clock"])
    row.contact("m_c0", "B", "A", vias=("N1", "P1"))
    row.gate("m_g0", "CKI", "CKI", pads=[("np", "ML", 0, True)])
    row.contact("m_c1", "X2", "X1", reach=("BL", "TL"), vias=("BL", "TL"))
    row.gate("m_g1", "CKI", "CKI", pads=[("np", "ML", 0, False)])
    row.contact("m_c2", "B", "A", vias=("N1", "P1"))
    row.gate("m_g2", "CKI", "CKI", pads=[("np", "ML", 0, False)])
    row.widths(stage2["n"], max(stage1["p_clock"], stage1["p_feedback"]))
    row.contact("m_c3", "X2", "X1", reach=("BL", "TL"), vias=("BL", "N1", "TL"))

    # MN2 on A under MP1 on F and MP3 on CKI
    row.widths(stage2["n"], stage1["p_feedback"])
    row.gate("m_g3", "A", "F", pads=[("n", "BL", 0, True), ("p", "TL", 0, False)])
    row.contact("m_c4", "VSS", "VDD", supply=True)
    row.widths(stage2["n"], stage2["p"])
    row.gate("m_g4", "A", "CKI", pads=[("n", "BL", 0, True), ("p", "TL", 0, True)])
    row.contact("m_c5", "X2", "B", vias=("N1", "P1"))
    row.gate("m_g5", "A", "CKI", pads=[("n", "BL", 0, True), ("p", "TL", 0, True)])
    row.widths(stage1["n"], max(stage2["p"], stage1["p_feedback"]))
    row.contact("m_c6", "VSS", "VDD", supply=True)

    # MN1 under MP1 on F
    row.widths(stage1["n"], stage1["p_feedback"])
    row.gate("m_g6", "F", "F", pads=[("np", "TL", 0, True)])
    row.contact("m_c7", "A", "X1", reach=("BL",), vias=("BL",))

    row.wire("Metal2", "P1", "A", "m_c0", "m_c2")
    row.wire("Metal2", "N1", "B", "m_c0", "m_c2")
    row.wire("Metal2", "BL", "X2", "m_c1", "m_c3")
    row.wire("Metal2", "N1", "X2", "m_c3", "m_c5")
    row.wire("Metal2", "TL", "X1", "m_c1", "m_c3")
    row.wire("Metal2", "BL", "A", "m_g3", "m_c7")
    row.wire("Metal2", "TL", "CKI", "m_g4", "m_g5")
    row.wire("Metal1", "ML", "CKI", "m_g0", "m_g2")


def slave_stage(row):
    """Stage 3: MP4 over MN5 on B, with MN4 on CKI alone at each end, then the keeper of F.

    The two NMOS ends and the two PMOS drains of F are joined by Metal1 in
    TL and by the Metal2 wire in TL that comes from the master's MP1 gate.
    The keeper holds F from FN while CLK is low: MPK1 on CKI lies under the
    last MN4 gate, and MPK2 and MNK on FN share one gate, MNK ending on X3."""
    stage3 = SIZES["stage3"]
    row.widths(stage3["n"], stage3["p"])
    row.contact("s_c0", "F", None, reach=("TL",), vias=("TL",))
    row.gate("s_g0", "CKI", None, pads=[("n", "BL", 0, True)])
    row.contact("s_c1", "X3", "F", reach=("TL",), vias=("N1",))
    row.gate("s_g1", "B", "B", pads=[("np", "ML", 0, False)])
    row.contact("s_c2", "VSS", "VDD", supply=True)
    row.gate("s_g2", "B", "B", pads=[("np", "ML", 0, False)])
    row.contact("s_c3", "X3", "F", reach=("TL",), vias=("N1",))
    row.widths(stage3["n"], SIZES["keeper"][1])
    row.gate("s_g3", "CKI", "CKI", pads=[("np", "BL", 0, True)])
    row.contact("s_c4", "F", INTERNAL, reach=("TL",), vias=("TL",))
    row.widths(*SIZES["keeper"])
    row.gate("k_g0", "FN", "FN", pads=[("np", "TL", 0, True)])
    row.contact("k_c0", "X3", "VDD", vias=("N1",), supply="p")

    row.wire("Metal2", "N1", "X3", "s_c1", "s_c3")
    row.wire("Metal2", "N1", "X3", "s_c3", "k_c0")
    row.wire("Metal2", "BL", "CKI", "s_g0", "s_g3")
    row.wire("Metal1", "ML", "B", "s_g1", "s_g2")
    row.wire("Metal1", "TL", "F", "s_c0", "s_c1")
    row.wire("Metal1", "TL", "F", "s_c3", "s_c4")


# --------------------------------------------------------------
# Output buffers
# --------------------------------------------------------------

def outputs(row):
    """FN and FP from F in two fingers each, then QN from FN and Q from FP in four.

    The keeper takes F to VDD at power-up while CLK is low, so Q is the inverse
    of F and the slice powers up in state 0. F comes in on Metal1 in ML from the
    slave's last strap. FN reaches the gates of FP and QN on Metal2 in ML, FP
    those of Q on Metal2 in TL."""
    row.widths(*SIZES["fn"]).contact("fn_c0", "VSS", "VDD", supply=True)
    f_gates, (fn,) = inverter(row, "fn_", SIZES["fn"], "F", "FN", 2)
    row.widths(*SIZES["fp"])
    row.gate("fp_g0", "FN", "FN", pads=[("np", "ML", 0, True)])
    row.contact("fp_c1", "FP", "FP", reach=("TL",), vias=("N1", "P1", "TL"))
    row.dogleg("fp_c1", "FP", "N1", "P1")
    row.gate("fp_g1", "FN", "FN", pads=[("np", "ML", 0, False)])
    row.widths(*wider(SIZES["fp"], SIZES["output"])).contact("fp_c2", "VSS", "VDD", supply=True)
    qn_gates, qn_outs = inverter(row, "qn_", SIZES["output"], "FN", "QN", 4, pin=0)
    q_gates, q_outs = inverter(row, "q_", SIZES["output"], "FP", "Q", 4, first_via=True, pin=-1)

    row.wire("Metal1", "ML", "F", "s_c4", f_gates[-1])
    row.wire("Metal2", "ML", "FN", fn, "fp_g0")
    row.wire("Metal1", "ML", "FN", "fp_g0", qn_gates[-1])
    row.dogleg(q_gates[0], "FP", "ML", "TL")
    row.wire("Metal2", "TL", "FP", "fp_c1", q_gates[0])
    return {"QN": qn_outs[0], "Q": q_outs[-1]}


# --------------------------------------------------------------
# Halves
# --------------------------------------------------------------

def master(row):
    """Clock buffer and stages 1 and 2."""
    clock = clock_buffer(row)
    master_stages(row)
    row.wire("Metal2", "ML", "CKI", clock, "m_g0")
    return Half({"F": "m_g6"})


def slave(row):
    """Stage 3, its keeper and the output buffers. FN reaches the keeper's gate on Metal2 in TL."""
    slave_stage(row)
    pins = outputs(row)
    row.dogleg("fn_c1", "FN", "P1", "TL")
    row.wire("Metal2", "TL", "FN", "k_g0", "fn_c1")
    return Half({"F": "s_c4", "F_far": "s_c0"}, pins)


def joins(master_, slave_, rotated=False):
    """F on Metal2 in TL from the master's MP1 gate over the slave's straps of F to its last one, then the
    links of LINKS. Turned above the master, the slave's straps of F keep their wire in TL, and the link
    of F takes the first one, which then lies over the master's MP1 gate."""
    if not rotated:
        steps = [("wire", "Metal2", "TL", "F", master_.columns["F"], slave_.columns["F"])]
        return steps + [("route", {net: [first, last]}) for net, first, last in LINKS]
    far = slave_.columns["F_far"]
    steps = [("wire", "Metal2", "TL", "F", far, slave_.columns["F"]),
             ("wire", "Metal2", "TL", "F", master_.columns["F"], far)]
    return steps + [("route", {net: [first, FAR.get(last, last)]}) for net, first, last in LINKS]


def layout(rules, frame):
    """(shapes, labels) of the linear placement: the halves side by side in one row, with a pin on one
    strap of each output."""
    return synth.linear(sys.modules[__name__], rules, frame)


def pin(row, name, net):
    """An output's pin on its tallest strap, raised to the Metal1 track PIN_TRACK, labelled at its middle,
    and on the Metal2 bar from N1 to P1 over the strap. The bar and its pads cover the strap's upper
    crossings, so the router takes the output on Metal2 there."""
    column = row.column(name)
    straps = [shape for shape in column.shapes if shape.layer == "Metal1" and shape.net == net]
    strap = max(straps, key=lambda shape: shape.box.height())
    top = row.frame.m1_track_y(PIN_TRACK) + row.rules.m1_width // 2
    if strap.box.top < top:
        strap.box = box(strap.box.left, strap.box.bottom, strap.box.right, top)
    synth.mark_pin(row, name, net)
    bars = [shape.box for shape in column.shapes
            if shape.layer == "Metal2" and shape.net == net and shape.box.height() > shape.box.width()]
    if not bars:
        raise synth.SynthError(f"{row.name}: column {name} has no Metal2 bar of {net} for its pin")
    bar = bars[0]
    for other in bars[1:]:
        bar = bar + other
    column.shapes.append(Shape("Metal2.pin", bar, net))
    column.labels.append(Label("Metal2.text", net, 0, bar.center().y))
