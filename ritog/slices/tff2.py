# ==============================================================
# tff2.py  Static CMOS master-slave toggle divider
# ==============================================================

import sys

from ritog import synth
from ritog.draw.row import INTERNAL
from ritog.synth import Half

NAME = "ritog_tff2"

# Finger widths in nm and finger count: (NMOS, PMOS, fingers)
SIZES = {
    "clock1":      (600, 900, 5),
    "clock2":      (600, 900, 4),
    "master_pass": (500, 750, 3),
    "slave_pass":  (375, 900, 4),
    "keep":        (300, 450, 1),
    "master_keep": (500, 450, 1),
    "forward":     (600, 900, 3),
    "feedback":    (500, 750, 2),
    "stage":       (500, 750, 2),
    "output":      (500, 750, 3),
}

# Clock buffer: the first stage drives CKNB from its first finger and CKNT
# from the other four, and the second stage, fed from CKNT, drives CKPB and
# CKPT from two fingers each. Every copy serves gates in one lane only (B: BL,
# T: TL), so that the transmission gates and keepers, whose clocks swap lanes,
# need no crossing. CKNB carries only the slave's transmission-gate NMOS and a
# keeper, so that S1 falls as fast as it rises at a 50% input edge.
CLOCK1_OUTPUTS = ("CKNB", "CKNT", "CKNT")
CLOCK2_OUTPUTS = ("CKPB", "CKPT")


# --------------------------------------------------------------
# Inverters and transmission gates
# --------------------------------------------------------------

def inverter(row, prefix, size, gate, out, gate_lane, out_lane, first="supply", shared=False):
    """An inverter of several fingers, supply and output contacts alternating.

    Gate pads in gate_lane and output straps with a via in out_lane are each
    joined by a Metal2 wire. shared: the first contact is the column before.
    Returns (gate columns, output columns)."""
    over = row.rules.gate_to_cont
    row.widths(size[0], size[1])
    count = size[2]
    kinds = ["supply", "out"] if first == "supply" else ["out", "supply"]
    joined = sum(kinds[index % 2] == "out" for index in range(count + 1)) > 1
    gates, outs = [], []
    for index in range(count + 1):
        kind = kinds[index % 2]
        if index or not shared:
            name = f"{prefix}c{index}"
            if kind == "supply":
                row.contact(name, "VSS", "VDD", supply=True)
            else:
                # A lone output takes its via from the router, so that no pad stands alone
                row.contact(name, out, out, through=True, vias=(out_lane,) if joined else ())
                outs.append(name)
        if index < count:
            # An ML pad leans towards the supply contact, away from the output strap
            dx = (-over if kind == "supply" else over) if gate_lane == "ML" else 0
            name = f"{prefix}g{index}"
            row.gate(name, gate, gate, pads=[("np", gate_lane, dx, True)])
            gates.append(name)
    if len(gates) > 1:
        row.wire("Metal2", gate_lane, gate, gates[0], gates[-1])
    if len(outs) > 1:
        row.wire("Metal2", out_lane, out, outs[0], outs[-1])
    return gates, outs


def transmission(row, prefix, size, data, inner, n_clock, p_clock):
    """A transmission gate of several fingers from data to inner, ending on inner for the keeper.

    Each gate column is split: the NMOS piece is contacted in BL and the
    PMOS piece in TL, and each row of pads is joined by Metal2. data straps
    carry a via in N1 and inner straps one in P1."""
    row.widths(size[0], size[1])
    count = size[2]
    gates, nets = [], []
    for index in range(count + 1):
        net = inner if (count - index) % 2 == 0 else data
        row.contact(f"{prefix}c{index}", net, net, through=True, vias=("N1" if net == data else "P1",))
        nets.append((f"{prefix}c{index}", net))
        if index < count:
            name = f"{prefix}g{index}"
            row.gate(name, n_clock, p_clock, pads=[("n", "BL", 0, True), ("p", "TL", 0, True)])
            gates.append(name)
    row.wire("Metal2", "BL", n_clock, gates[0], gates[-1])
    row.wire("Metal2", "TL", p_clock, gates[0], gates[-1])
    data_columns = [name for name, net in nets if net == data]
    inner_columns = [name for name, net in nets if net == inner]
    if len(data_columns) > 1:
        row.wire("Metal2", "N1", data, data_columns[0], data_columns[-1])
    if len(inner_columns) > 1:
        row.wire("Metal2", "P1", inner, inner_columns[0], inner_columns[-1])
    return gates, data_columns, inner_columns


def jog(row, column, net, first, last):
    """A Metal2 jog at a gate pad, from the pad's lane to another."""
    row.dogleg(column, net, first, last, dx=row.column(column).ends[first][0])


def latch(row, prefix, pass_size, data, inner, out, clocks, keep=SIZES["keep"]):
    """Transmission gate, keeper and forward inverter of one latch. clocks: the gates of the
    transmission gate's NMOS and PMOS, then of the keeper's NMOS and PMOS.

    The keeper is a clocked inverter next to the inner node: its clocked gates
    (pads in BL and TL), a stack node, the gates of out (pad in ML) and the
    supply contact that the forward inverter shares. inner reaches the forward
    gates in P1 and out comes back to the keeper in N1."""
    pass_n, pass_p, keep_n, keep_p = clocks
    gates, data_columns, inner_columns = transmission(row, f"{prefix}t_", pass_size, data, inner, pass_n, pass_p)
    row.widths(*keep[:2])
    clock_gate = f"{prefix}k_clock"
    row.gate(clock_gate, keep_n, keep_p, pads=[("n", "BL", 0, True), ("p", "TL", 0, True)])
    row.contact(f"{prefix}k_stack", INTERNAL, INTERNAL)
    data_gate = f"{prefix}k_data"
    row.gate(data_gate, out, out, pads=[("np", "ML", 0, True)])
    row.widths(*SIZES["forward"][:2]).contact(f"{prefix}k_supply", "VSS", "VDD", supply=True)
    forward_gates, outs = inverter(row, f"{prefix}f_", SIZES["forward"], inner, out, "ML", "N1", shared=True)

    jog(row, forward_gates[0], inner, "ML", "P1")
    row.wire("Metal2", "P1", inner, inner_columns[0], forward_gates[0])
    jog(row, data_gate, out, "ML", "N1")
    row.wire("Metal2", "N1", out, data_gate, outs[-1])
    return {"pass": gates, "data": data_columns, "inner": inner_columns, "clock": clock_gate,
            "forward": forward_gates, "out": outs, "keep": data_gate}


# --------------------------------------------------------------
# Linear placement
# --------------------------------------------------------------

def clock_buffer(row):
    """CLK to CKNT and CKNB, then CKNT to CKPB and CKPT. Returns the output columns by net and the
    second stage's first gate."""
    over = row.rules.gate_to_cont
    outputs = {}
    row.pin("clk_pin", "CLK", "N1", "TL", lanes=("ML",))
    columns = [("c", CLOCK1_OUTPUTS[0])]
    for net in CLOCK1_OUTPUTS[1:]:
        columns += [("g", "CLK"), ("c", "VSS"), ("g", "CLK"), ("c", net)]
    columns += [("g", "CLK"), ("c", "VSS")]
    for net in CLOCK2_OUTPUTS:
        columns += [("g", "CKNT"), ("c", net), ("g", "CKNT"), ("c", "VSS")]
    gates = {"CLK": [], "CKNT": []}
    for index, (kind, net) in enumerate(columns):
        name = f"ck_{kind}{index}"
        size = SIZES["clock1"] if index < len(columns) - 4 * len(CLOCK2_OUTPUTS) else SIZES["clock2"]
        row.widths(size[0], size[1])
        if kind == "c" and net == "VSS":
            row.contact(name, "VSS", "VDD", supply=True)
        elif kind == "c":
            # CKNT's straps are joined in P1, and its last and CKPB's strap also
            # reach the lane of their gates; the other outputs take their vias
            # from the router
            last = net == "CKNT" and index == max(k for k, (what, other) in enumerate(columns) if (what, other) == ("c", "CKNT"))
            reach = ("TL",) if last else ("BL",) if net == "CKPB" else ()
            vias = ("P1",) if net == "CKNT" else ()
            row.contact(name, net, net, through=True, reach=reach, vias=vias + reach)
            outputs.setdefault(net, []).append(name)
        else:
            left = columns[index - 1][1]
            dx = -over if left == "VSS" else over
            row.gate(name, net, net, pads=[("np", "ML", dx, True)])
            gates[net].append(name)
    row.wire("Metal2", "ML", "CLK", "clk_pin", gates["CLK"][-1])
    row.wire("Metal2", "ML", "CKNT", gates["CKNT"][0], gates["CKNT"][-1])
    jog(row, gates["CKNT"][0], "CKNT", "ML", "P1")
    row.wire("Metal2", "P1", "CKNT", outputs["CKNT"][0], gates["CKNT"][0])
    return outputs, gates["CKNT"][0]


def master(row):
    """Clock buffer and master latch, the master transparent while CLK is high. The master's keeper is
    clocked as the slave's transmission gate, so CKNB and CKPT come down to it from N1 and P2, and the
    lanes BL and TL stay free for the wires that carry them on."""
    outputs, buffer_gate = clock_buffer(row)
    latch_ = latch(row, "m_", SIZES["master_pass"], "D", "MA", "MB", ("CKPB", "CKNT", "CKNB", "CKPT"),
                   SIZES["master_keep"])
    row.wire("Metal2", "TL", "CKNT", outputs["CKNT"][-1], latch_["pass"][0])
    row.wire("Metal2", "BL", "CKPB", outputs["CKPB"][0], latch_["pass"][0])
    jog(row, latch_["clock"], "CKNB", "BL", "N1")
    jog(row, latch_["clock"], "CKPT", "TL", "P2")
    return Half(
        {"D": latch_["data"][0], "MB": latch_["out"][0], "MB_far": latch_["out"][-1], "pass": latch_["pass"][-1],
         "clock": latch_["clock"], "CKNB": outputs["CKNB"][0], "CKPT": outputs["CKPT"][0]})


def slave(row):
    """Slave latch, feedback inverter S2 to D and output buffers. D, an inverter of S2, feeds the master,
    so that a driven node and not the slave's latch node charges the master's transmission gate. Q and QN
    are buffered from S2 alone through S3 and S4, so that a load on them stays off the loop."""
    latch_ = latch(row, "s_", SIZES["slave_pass"], "MB", "S1", "S2", ("CKNB", "CKPT", "CKPB", "CKNT"))

    # Feedback inverter S2 to D
    feedback_gates, feedback = inverter(row, "fb_", SIZES["feedback"], "S2", "D", "ML", "P1")
    jog(row, feedback_gates[0], "S2", "ML", "N1")
    row.wire("Metal2", "N1", "S2", latch_["keep"], feedback_gates[0])

    # Output buffers. S1 is left with the forward inverter alone, because it
    # falls slowly at a 50% input edge and an output taken from it loses its
    # duty cycle. S2 carries one small inverter for both outputs
    s3_gates, s3 = inverter(row, "s3_", SIZES["stage"], "S2", "S3", "ML", "N1", shared=True)
    row.wire("Metal2", "ML", "S2", feedback_gates[0], s3_gates[-1])
    q_gates, q = inverter(row, "q_", SIZES["output"], "S3", "Q", "ML", "N1", shared=True)
    s4_gates, s4 = inverter(row, "s4_", SIZES["stage"], "S3", "S4", "ML", "N1")
    qn_gates, qn = inverter(row, "qn_", SIZES["output"], "S4", "QN", "ML", "N1", shared=True)
    row.column(qn[-1]).align = True
    row.column(q[-1]).align = True
    return Half(
        {"MB": latch_["data"][-1], "MB_far": latch_["data"][0], "D": feedback[0], "pass": latch_["pass"][0],
         "pass_far": latch_["pass"][-1], "clock": latch_["clock"],
         "S3": [s3[0], q_gates[0], s4_gates[0]], "S4": [s4[0], qn_gates[0]]},
        {"Q": q[-1], "QN": qn[-1]})


def joins(master_, slave_, rotated=False):
    """The lane wires and routed nets that join the halves, in the order drawn. The clock wires of the
    slave's transmission gate run through the master's keeper, and those of the slave's keeper are
    routed from the master's transmission gate. Turned above the master, the slave's far ends are the
    ones that lie over the master's terminals in the same order."""
    m, s = master_.columns, slave_.columns
    far = "_far" if rotated else ""
    return [
        ("wire", "Metal2", "BL", "CKNB", m["clock"], s[f"pass{far}"]),
        ("wire", "Metal2", "TL", "CKPT", m["clock"], s[f"pass{far}"]),
        ("wire", "Metal2", "N1", "MB", m[f"MB{far}"], s[f"MB{far}"]),
        ("route", {
            "CKNT": [m["pass"], s["clock"]],
            "CKPB": [m["pass"], s["clock"]],
            "CKNB": [m["CKNB"], m["clock"]],
            "CKPT": [m["CKPT"], m["clock"]],
            "D":    [m["D"], s["D"]],
            "S3":   s["S3"],
            "S4":   s["S4"],
        }),
    ]


def layout(rules, frame):
    """(shapes, labels) of the linear placement: the halves side by side in one row."""
    return synth.linear(sys.modules[__name__], rules, frame)


def pin(row, name, net):
    """An output's pin on its tallest strap, labelled in the middle lane."""
    synth.mark_pin(row, name, net, row.plan.ml)
