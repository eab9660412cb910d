# ==============================================================
# test_second_path.py  Loop cuts and setup runs of the second path
# ==============================================================

import math
from pathlib import Path

import pytest

from ritog.characterise import benches, divide, divider
from ritog.characterise.waves import MeasureError

CASES = Path(__file__).parent / "cases" / "characterise"
TSPC = (CASES / "ritog_tspc2.spice").read_text()
TFF2 = (CASES / "ritog_tff2.spice").read_text()
VDD = 1.2
DELAY = 200e-12           # clock to Q of the stand-in runs


def tspc_cell(active="rise"):
    return divider.Cell("ritog_tspc2", CASES / "ritog_tspc2.spice", ("CLK", "Q", "QN", "VDD", "VSS"),
                        ("a", "b", "cki", "ckn", "f", "fn", "fp", "x1", "x2", "x3"),
                        (("f", "vdd"), ("a", "0"), ("fn", "0"), ("fp", "vdd")), active)


# --------------------------------------------------------------
# Cut of the TSPC's master
# --------------------------------------------------------------

def test_tspc_cut_moves_exactly_the_master_gates():
    opened = divide.cut_of("ritog_tspc2").open(TSPC, "ritog_tspc2").splitlines()
    before = TSPC.splitlines()
    assert len(opened) == len(before)
    changed = {(old, new) for old, new in zip(before, opened) if old != new}
    assert changed == {
        ("X4 VDD f x1 VDD sg13_lv_pmos w=0.75u l=0.13u", "X4 VDD f_master x1 VDD sg13_lv_pmos w=0.75u l=0.13u"),
        ("X5 x1 f VDD VDD sg13_lv_pmos w=0.75u l=0.13u", "X5 x1 f_master VDD VDD sg13_lv_pmos w=0.75u l=0.13u"),
        ("X7 a f VSS VSS sg13_lv_nmos w=0.6u l=0.13u", "X7 a f_master VSS VSS sg13_lv_nmos w=0.6u l=0.13u"),
    }


def test_tspc_cut_leaves_the_slave_and_the_buffers_on_f():
    opened = divide.cut_of("ritog_tspc2").open(TSPC, "ritog_tspc2")
    for line in ("X11 f b VDD VDD", "X12 x3 cki f VSS", "X14 fn f VSS VSS", "X15 VDD f fn VDD"):
        assert line in opened


@pytest.mark.parametrize("left_out", [("X7 ",), ("X4 ", "X5 "), ("X4 ", "X5 ", "X7 ")])
def test_tspc_cut_refuses_a_netlist_without_a_master_gate(left_out):
    text = "\n".join(line for line in TSPC.splitlines() if not line.startswith(left_out))
    with pytest.raises(MeasureError):
        divide.cut_of("ritog_tspc2").open(text, "ritog_tspc2")


def test_tspc_cut_refuses_the_static_divider():
    with pytest.raises(MeasureError):
        divide.open_master(TFF2, "ritog_tff2", "f", ("x1", "a"))


@pytest.mark.parametrize("garbled", ["X7 a f VSS", "X7 a f w=0.6u l=0.13u sg13_lv_nmos VSS"])
def test_tspc_cut_refuses_a_garbled_line(garbled):
    text = TSPC.replace("X7 a f VSS VSS sg13_lv_nmos w=0.6u l=0.13u", garbled)
    with pytest.raises(MeasureError):
        divide.cut_of("ritog_tspc2").open(text, "ritog_tspc2")


def test_tspc_cut_refuses_a_net_of_its_name():
    text = TSPC.replace("X10 VSS a x2 VSS", "X10 VSS a f_master VSS")
    with pytest.raises(MeasureError):
        divide.cut_of("ritog_tspc2").open(text, "ritog_tspc2")


def test_tspc_cut_refuses_another_subcircuit():
    with pytest.raises(MeasureError):
        divide.cut_of("ritog_tspc2").open(TSPC.replace(".subckt ritog_tspc2", ".subckt ritog_tspc4"), "ritog_tspc2")


# --------------------------------------------------------------
# Cuts by kind
# --------------------------------------------------------------

def test_placements_share_the_cut_of_their_kind():
    assert divide.cut_of("ritog_tspc2_rot") == divide.cut_of("ritog_tspc2")
    assert divide.cut_of("ritog_tff2_rot") == divide.cut_of("ritog_tff2")


def test_static_divider_keeps_its_cut_at_the_driver_of_d():
    cut = divide.cut_of("ritog_tff2")
    assert cut.driven == "d"
    assert cut.open(TFF2, "ritog_tff2") == divide.open_loop(TFF2, "ritog_tff2", "d")


def test_tspc_setup_runs_drive_the_master_net():
    assert divide.cut_of("ritog_tspc2").driven == "f_master"


def test_divider_without_a_cut_is_refused():
    with pytest.raises(divider.CharacteriseError):
        divide.cut_of("ritog_cml2")


# --------------------------------------------------------------
# Setup runs on the active edge
# --------------------------------------------------------------

def level_around(points, when, offset):
    """The clock's level offset seconds from when, on its PWL points."""
    times = [t for t, _ in points]
    t = when + offset
    k = next(index for index, stamp in enumerate(times) if stamp >= t)
    (t0, v0), (t1, v1) = points[k - 1], points[k]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


@pytest.mark.parametrize("active, before, after", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
def test_setup_clock_ends_on_the_active_edge(active, before, after):
    edges, at = divide.setup_clock(active, 50e-12)
    points = divider.ramps(VDD, edges, at + divide.SETUP_AFTER)
    assert at == divide.SETUP_EDGES[1] == edges[-1][0]
    assert level_around(points, at, -30e-12) == pytest.approx(before)
    assert level_around(points, at, 30e-12) == pytest.approx(after)
    assert points[0] == (0.0, 0.0)


def test_setup_clock_refuses_an_unknown_edge():
    with pytest.raises(divider.CharacteriseError):
        divide.setup_clock("both", 50e-12)


def stand_in(decks, takes):
    """A kit.run whose Q moves to the new level DELAY after the active edge where the master takes the data,
    and keeps the old level where it does not."""
    def run(folder, deck):
        decks.append(deck)
        state = int(deck.splitlines()[0].split()[-1])
        old, new = VDD * state, VDD * (1 - state)
        at = divide.SETUP_EDGES[1] + DELAY
        end = divide.SETUP_EDGES[1] + divide.SETUP_AFTER
        rows = []
        for k in range(int(end / 1e-12) + 1):
            t = k * 1e-12
            share = min(max((t - at) / 20e-12 + 0.5, 0.0), 1.0) if takes else 0.0
            rows.append(f"{t:.6e} 0 {t:.6e} {old + (new - old) * share:.6g}")
        Path(folder, "waves.txt").write_text("\n".join(rows) + "\n")
        return ""
    return run


@pytest.mark.parametrize("state", [0, 1])
def test_tspc_setup_run_drives_the_master_and_times_the_rising_edge(monkeypatch, tmp_path, state):
    decks = []
    monkeypatch.setattr(divide.kit, "run", stand_in(decks, True))
    setting = divide.Setting(VDD, "", tspc_cell())
    works, delay = divide.setup_run(setting, tmp_path, 50e-12, 70e-12, state, 30e-12)
    assert works and delay == pytest.approx(DELAY, abs=1e-12)
    deck = decks[0]
    assert f"vdata xdut.f_master 0 pwl(0 {VDD * state:g} " in deck
    assert f".ic v(xdut.f)={VDD * (1 - state):.6g}" in deck
    assert "X7 a f_master VSS VSS" in (tmp_path / "open.spice").read_text()


def test_tspc_setup_run_with_late_data_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(divide.kit, "run", stand_in([], False))
    setting = divide.Setting(VDD, "", tspc_cell())
    assert divide.setup_run(setting, tmp_path, 50e-12, 70e-12, 0, 1e-12) == (False, math.inf)


# --------------------------------------------------------------
# Comparison
# --------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(6.568e9, 6.568e9), (6.568e9, 9.85e9), (9.85e9, 6.568e9)])
def test_agreement_at_the_tspc_rate(first, second):
    assert divide.agree(first, second)


@pytest.mark.parametrize("first, second", [(6.568e9, 9.86e9), (9.86e9, 6.568e9), (6.568e9, 3.284e9),
                                           (6.568e9, 13.136e9), (math.nan, 6.568e9), (6.568e9, -6.568e9)])
def test_disagreement_at_the_tspc_rate(first, second):
    assert not divide.agree(first, second)


def rate_run(monkeypatch, capsys, second, setup):
    monkeypatch.setattr(benches, "standalone", lambda name, corner: divide.Setting(VDD, "", tspc_cell()))
    monkeypatch.setattr(divide, "search", lambda works, specified: (6.568e9, ""))
    monkeypatch.setattr(divide, "second_path", lambda setting, folder, rate, share: (second, 1 / second - setup, setup))
    status = benches.rate_main(["ritog_tspc2", "--folder", "unused"])
    return status, capsys.readouterr()


def test_rate_of_the_tspc_takes_its_second_path(monkeypatch, capsys):
    status, printed = rate_run(monkeypatch, capsys, 7.1e9, 5e-12)
    assert status == 0 and "ratio 1.081" in printed.out and "bottom" not in printed.out


def test_rate_of_the_tspc_fails_past_the_factor(monkeypatch, capsys):
    status, printed = rate_run(monkeypatch, capsys, 9.86e9, 5e-12)
    assert status == 1 and "disagree" in printed.err


@pytest.mark.parametrize("setup, bound", [(divide.SETUP_FLOOR, True), (divide.SETUP_FLOOR * 1.03, False)])
def test_rate_says_where_the_setup_lies_at_the_bottom(monkeypatch, capsys, setup, bound):
    status, printed = rate_run(monkeypatch, capsys, 7.1e9, setup)
    assert status == 0 and ("bottom of its search" in printed.out) == bound


# --------------------------------------------------------------
# Delays and setups paired by the sense of the data
# --------------------------------------------------------------

@pytest.mark.parametrize("rise, fall, setup_rise, setup_fall, pair", [
    (130e-12, 100e-12, 1e-12, 5e-12, (130e-12, 1e-12)),
    (100e-12, 130e-12, 5e-12, 1e-12, (130e-12, 1e-12)),
    (130e-12, 120e-12, 1e-12, 20e-12, (120e-12, 20e-12)),
    (120e-12, 130e-12, 20e-12, 1e-12, (120e-12, 20e-12)),
])
def test_second_path_pairs_each_delay_with_the_setup_of_its_sense(monkeypatch, tmp_path, rise, fall, setup_rise,
                                                                  setup_fall, pair):
    monkeypatch.setattr(divide, "feedback_delay", lambda *args: ({True: rise, False: fall}, 30e-12))
    monkeypatch.setattr(divide, "setup_time", lambda setting, folder, length, data_length, state:
                        setup_rise if state == 0 else setup_fall)
    rate, delay, setup = divide.second_path(None, tmp_path, 5e9, 0.25)
    assert (delay, setup) == pair
    assert rate == pytest.approx(1 / sum(pair))
