# ==============================================================
# test_powerup.py  Power-up bench of the TSPC dividers
# ==============================================================

import re
from pathlib import Path

import pytest

from ritog import ROOT, cli
from ritog.characterise import divide, divider, kit, powerup
from ritog.characterise.waves import MeasureError, Waves

CASES = Path(__file__).parent / "cases" / "characterise"
VDD = 1.2
RAMP = 0.3e-9
PERIOD = 1 / powerup.RATE
EDGE = 20e-12             # output edge, 0 to 100 %
DELAY = 100e-12           # active clock edge to the middle of Q's edge
NAMES = ("v(clk)", "v(q)", "v(qn)", "v(xdut.f)")
FIGURES = ("f_level", "q_level", "transitions_1", "transitions_2", "transitions_3")

RISING = divider.Cell("ritog_tspc2", CASES / "ritog_tspc2.spice", ("CLK", "Q", "QN", "VDD", "VSS"), ("f",), (), "rise")
FALLING = divider.Cell("ritog_tspc2", CASES / "ritog_tspc2.spice", ("CLK", "Q", "QN", "VDD", "VSS"), ("f",), (), "fall")
_, BEGIN, ACTIVE, END = powerup.schedule(RISING, RAMP)


def line(points, time):
    """A piecewise-linear column on the time axis; points are (time, volts) in order."""
    values = []
    for t in time:
        if t <= points[0][0]:
            values.append(points[0][1])
            continue
        for (a, u), (b, v) in zip(points, points[1:]):
            if a <= t <= b:
                values.append(u + (v - u) * (t - a) / (b - a))
                break
        else:
            values.append(points[-1][1])
    return values


def toggle(at, low_to_high):
    start, end = (0.0, VDD) if low_to_high else (VDD, 0.0)
    return [(at - EDGE / 2, start), (at + EDGE / 2, end)]


def runt(at, peak, base=0.0):
    """A pulse from base to peak and back, 40 ps wide."""
    return [(at - 20e-12, base), (at, peak), (at + 20e-12, base)]


def waves(q_edges=None, f_level=1.0, q_level=0.0):
    """A run: F and Q settle at the given shares of VDD during the ramp, F rises to VDD once the clock runs,
    and Q follows the given edges; by default one clean toggle after each active clock edge."""
    if q_edges is None:
        q_edges = [toggle(at + DELAY, k % 2 == 0) for k, at in enumerate(ACTIVE)]
    q_points = [(0.0, 0.0), (RAMP, q_level * VDD), (BEGIN + 10e-12, q_level * VDD)]
    q_points += [point for edge in q_edges for point in edge] + [(END, q_edges[-1][-1][1] if q_edges else q_level * VDD)]
    f_points = [(0.0, 0.0), (RAMP, f_level * VDD), (BEGIN, f_level * VDD), (BEGIN + 50e-12, VDD), (END, VDD)]
    times = sorted({k * 5e-12 for k in range(int(END / 5e-12) + 1)} | {END} | {t for t, _ in q_points + f_points})
    columns = {"v(clk)": [0.0] * len(times), "v(q)": line(q_points, times), "v(xdut.f)": line(f_points, times)}
    columns["v(qn)"] = [VDD - value for value in columns["v(q)"]]
    return Waves(times, columns)


def figures(run):
    return powerup.figures(run, VDD, "f", BEGIN, ACTIVE, PERIOD)


# --------------------------------------------------------------
# Schedule and deck
# --------------------------------------------------------------

def test_clock_waits_for_the_ramp_and_the_hold():
    edges, begin, active, end = powerup.schedule(RISING, 10e-9)
    assert begin == pytest.approx(12e-9)
    assert edges[0] == pytest.approx((12e-9 + 20e-12, 40e-12))
    assert active == pytest.approx([12e-9 + k * PERIOD for k in range(4)])
    assert end == pytest.approx(12e-9 + 4 * PERIOD)


def test_falling_edge_divider_counts_from_the_falling_edges():
    _, begin, active, end = powerup.schedule(FALLING, 10e-9)
    assert active == pytest.approx([begin + PERIOD / 2 + k * PERIOD for k in range(4)])
    assert active[2] + PERIOD <= end


def test_deck_ramps_from_zero_with_the_clock_low():
    cell = divider.read_cell("ritog_tspc2", "rise", netlist=CASES / "ritog_tspc2.spice")
    text, begin, active, end = powerup.powerup_deck(divide.Setting(VDD, "* models", cell), RAMP, "f")
    assert text.startswith("* ritog_tspc2 power-up")
    assert f"vvdd vdd 0 pwl(0 0 {RAMP:.12g} 1.2 {end:.12g} 1.2)" in text
    assert f"vclk clk 0 pwl(0 0 {begin:.12g} 0 {begin + 40e-12:.12g} 1.2 " in text
    assert "cq q 0 1e-14" in text and "cqn qn 0 1e-14" in text
    assert f"tran 2e-11 {end:.12g} 0 2e-11 uic" in text and ".ic" not in text
    assert "wrdata waves.txt v(clk) v(q) v(qn) v(xdut.f)" in text


# --------------------------------------------------------------
# Levels before the first edge
# --------------------------------------------------------------

@pytest.mark.parametrize("level", [0.899, 0.901])
def test_f_level_either_side_of_ninety_percent(level):
    assert figures(waves(f_level=level))["f_level"] == pytest.approx(level, abs=1e-9)


@pytest.mark.parametrize("level", [0.099, 0.101])
def test_q_level_either_side_of_ten_percent(level):
    assert figures(waves(q_level=level))["q_level"] == pytest.approx(level, abs=1e-9)


def test_levels_are_read_where_the_first_edge_begins():
    # F reaches VDD 50 ps after the clock starts, too late to count
    found = figures(waves(f_level=0.53))
    assert found["f_level"] == pytest.approx(0.53, abs=1e-9)


# --------------------------------------------------------------
# Crossings of Q
# --------------------------------------------------------------

def test_one_toggle_after_each_active_edge():
    found = figures(waves())
    assert [found[f"transitions_{k}"] for k in (1, 2, 3)] == [1, 1, 1]


def test_runt_counts_twice():
    edges = [runt(ACTIVE[0] + DELAY, 0.7 * VDD)] + [toggle(at + DELAY, k % 2 == 1) for k, at in enumerate(ACTIVE[1:], 1)]
    found = figures(waves(edges))
    assert [found[f"transitions_{k}"] for k in (1, 2, 3)] == [2, 1, 1]


@pytest.mark.parametrize("peak, count", [(0.49, 0), (0.51, 2)])
def test_runt_either_side_of_mid_rail(peak, count):
    edges = [runt(ACTIVE[0] + DELAY, peak * VDD)] + [toggle(at + DELAY, k % 2 == 1) for k, at in enumerate(ACTIVE[1:], 1)]
    assert figures(waves(edges))["transitions_1"] == count


@pytest.mark.parametrize("first, third", [(3, 1), (1, 3)])
def test_runt_lands_in_its_own_period_in_either_order(first, third):
    edges = []
    for k, at in enumerate(ACTIVE):
        if (k == 0 and first == 3) or (k == 2 and third == 3):
            edges.append(runt(at + DELAY, 0.8 * VDD, VDD * (k % 2)))
            edges.append(toggle(at + 2 * DELAY, k % 2 == 0))
        else:
            edges.append(toggle(at + DELAY, k % 2 == 0))
    found = figures(waves(edges))
    assert [found[f"transitions_{k}"] for k in (1, 2, 3)] == [first, 1, third]


@pytest.mark.parametrize("offset, counts", [(-15e-12, [1, 0, 1]), (15e-12, [0, 1, 1])])
def test_crossing_either_side_of_the_period_end(offset, counts):
    # Q toggles once, just before or just after the second active edge begins
    edges = [toggle(ACTIVE[1] + offset, True), toggle(ACTIVE[2] + DELAY, False), toggle(ACTIVE[3] + DELAY, True)]
    found = figures(waves(edges))
    assert [found[f"transitions_{k}"] for k in (1, 2, 3)] == counts


def test_every_figure_is_there():
    assert tuple(figures(waves())) == FIGURES


def test_too_short_a_run_fails():
    run = waves()
    short = Waves(run.time[:len(run.time) // 2], {name: values[:len(run.time) // 2] for name, values in run.columns.items()})
    with pytest.raises(MeasureError):
        figures(short)


def test_too_few_active_edges_fail():
    with pytest.raises(MeasureError):
        powerup.figures(waves(), VDD, "f", BEGIN, ACTIVE[:2], PERIOD)


def test_missing_probe_fails():
    run = waves()
    del run.columns["v(xdut.f)"]
    with pytest.raises(MeasureError):
        figures(run)


# --------------------------------------------------------------
# Run output
# --------------------------------------------------------------

def setting():
    cell = divider.read_cell("ritog_tspc2", "rise", netlist=CASES / "ritog_tspc2.spice")
    return divide.Setting(VDD, "* no models", cell)


def test_missing_run_output_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "run", lambda folder, text: "")
    with pytest.raises(MeasureError):
        powerup.powerup_run(setting(), tmp_path, RAMP, "f")


@pytest.mark.parametrize("garbled", ["1e-9 0 1e-9 garbled 1e-9 0 1e-9 0", "1e-9 0 1e-9 0 1e-9 0", "1e-9 0 2e-9 0 1e-9 0 1e-9 0"])
def test_garbled_run_output_fails(monkeypatch, tmp_path, garbled):
    def run(folder, text):
        (Path(folder) / "waves.txt").write_text(f"0 0 0 0 0 0 0 0\n{garbled}\n")
        return ""

    monkeypatch.setattr(kit, "run", run)
    with pytest.raises(MeasureError):
        powerup.powerup_run(setting(), tmp_path, RAMP, "f")


def test_run_that_stops_early_fails(monkeypatch, tmp_path):
    def run(folder, text):
        (Path(folder) / "waves.txt").write_text("0 0 0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 0 1e-9 0\n")
        return ""

    monkeypatch.setattr(kit, "run", run)
    with pytest.raises(MeasureError):
        powerup.powerup_run(setting(), tmp_path, RAMP, "f")


# --------------------------------------------------------------
# Command
# --------------------------------------------------------------

def signoff_environment(monkeypatch, tmp_path, netlist=CASES / "ritog_tspc2.spice", **changes):
    values = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RAMP": "3e-10"} | changes
    for name, value in values.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def no_run(folder, text):
    raise AssertionError("ngspice should not run")


@pytest.mark.parametrize("name, value", [("SIGNOFF_RAMP", None), ("SIGNOFF_RAMP", "ten"), ("SIGNOFF_RAMP", "0"),
                                         ("SIGNOFF_RAMP", "-3e-10"), ("SIGNOFF_RAMP", "nan"), ("SIGNOFF_VDD", "1.2 V"),
                                         ("SIGNOFF_DIR", None), ("SIGNOFF_NETLIST", None)])
def test_signoff_value_missing_or_garbled_fails(monkeypatch, tmp_path, capsys, name, value):
    signoff_environment(monkeypatch, tmp_path, **{name: value})
    monkeypatch.setattr(kit, "run", no_run)
    assert powerup.powerup_main(["ritog_tspc2"]) == 1
    printed = capsys.readouterr()
    assert "ritog powerup:" in printed.err and " = " not in printed.out


def test_cell_without_f_is_refused(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, netlist=CASES / "ritog_tff2.spice")
    monkeypatch.setattr(kit, "run", no_run)
    assert powerup.powerup_main(["ritog_tff2"]) == 1
    assert "ritog_tff2 has no net F" in capsys.readouterr().err


def test_loop_net_needs_f():
    with pytest.raises(divider.CharacteriseError):
        powerup.loop_net(divider.Cell("ritog_tff2", Path("x"), (), ("ma", "mb", "d"), (), "fall"))
    assert powerup.loop_net(RISING) == "f"


@pytest.mark.parametrize("cell", ["ritog_tap", "nokit_tspc2"])
def test_other_cells_are_refused(monkeypatch, tmp_path, capsys, cell):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(kit, "run", no_run)
    assert powerup.powerup_main([cell]) == 1
    assert "is not a divider" in capsys.readouterr().err


@pytest.mark.parametrize("ramp", ["0", "-1e-9", "ten"])
def test_alone_a_bad_ramp_fails(monkeypatch, capsys, ramp):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(kit, "run", no_run)
    assert powerup.powerup_main(["ritog_tspc2", f"--ramp={ramp}"]) == 1
    assert "ramp" in capsys.readouterr().err


def test_alone_an_unknown_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(kit, "run", no_run)
    assert powerup.powerup_main(["ritog_tspc2", "--corner", "nokit_1p20V_25C"]) == 1
    assert "no corner" in capsys.readouterr().err


def test_failed_run_fails_the_command(monkeypatch, tmp_path, capsys):
    def run(folder, text):
        raise kit.RunError("ngspice failed in the test")

    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(kit, "run", run)
    assert powerup.powerup_main(["ritog_tspc2"]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_command_is_registered():
    assert cli.COMMANDS["powerup"][0] == "ritog.characterise.powerup"


# --------------------------------------------------------------
# Extracted TSPC divider
# --------------------------------------------------------------

def test_extracted_tspc2_prints_its_figures(monkeypatch, tmp_path, capsys):
    netlist = ROOT / "build" / "extracted" / "ritog_tspc2.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract first"
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    status = cli.main(["powerup", "ritog_tspc2", "--corner", "typ_1p20V_25C", "--ramp", "3e-10", "--folder", str(tmp_path)])
    printed = capsys.readouterr()
    assert status == 0, printed.err
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", printed.out, re.M)
        assert len(found) == 1 and float(found[0]) == float(found[0])
    assert "ritog powerup: ritog_tspc2 at typ_1p20V_25C, supply ramp 0.3 ns" in printed.out
