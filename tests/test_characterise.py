# ==============================================================
# test_characterise.py  Measurement code of the characteriser
# ==============================================================

import math
import os
from pathlib import Path

import pytest

from ritog.characterise import divider, kit
from ritog.characterise.waves import MeasureError, Waves, delay, slew

CASES = Path(__file__).parent / "cases" / "characterise"
NETLIST = CASES / "ritog_tff2.spice"
CELL = divider.Cell("ritog_tff2", NETLIST, ("CLK", "Q", "QN", "VDD", "VSS"), (), ())
VDD = 1.2


def ramp(t, start, length, rising=True):
    share = min(max((t - start) / length, 0.0), 1.0)
    return VDD * (share if rising else 1 - share)


def edge_waves(top=VDD, output_start=100e-12, length=50e-12):
    """An input ramp crossing mid-rail at 25 ps and an output ramp towards top."""
    time = [k * 1e-12 for k in range(400)]
    source = [ramp(t, 0, 50e-12) for t in time]
    output = [top * ramp(t, output_start, length) / VDD for t in time]
    return Waves(time, {"in": source, "out": output})


def write_waves(path, rows):
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


# --------------------------------------------------------------
# Delay and slew
# --------------------------------------------------------------

def test_delay_between_mid_rail_crossings():
    waves = edge_waves()
    assert delay(waves, "in", "out", VDD, 25e-12, True) == pytest.approx(125e-12 - 25e-12, abs=1e-15)


def test_delay_needs_the_output_past_mid_rail():
    assert delay(edge_waves(top=0.501 * VDD), "in", "out", VDD, 25e-12, True) > 0
    with pytest.raises(MeasureError):
        delay(edge_waves(top=0.499 * VDD), "in", "out", VDD, 25e-12, True)


def test_slew_from_lower_to_upper_threshold():
    waves = edge_waves(length=100e-12)
    assert slew(waves, "out", VDD, 0, True) == pytest.approx(60e-12, abs=1e-15)


def test_slew_needs_the_upper_threshold():
    assert slew(edge_waves(top=0.801 * VDD), "out", VDD, 0, True) > 0
    with pytest.raises(MeasureError):
        slew(edge_waves(top=0.799 * VDD), "out", VDD, 0, True)


def test_falling_slew():
    time = [k * 1e-12 for k in range(400)]
    waves = Waves(time, {"out": [ramp(t, 100e-12, 100e-12, rising=False) for t in time]})
    assert slew(waves, "out", VDD, 0, False) == pytest.approx(60e-12, abs=1e-15)


def test_slew_thresholds_in_order():
    with pytest.raises(MeasureError):
        slew(edge_waves(), "out", VDD, 0, True, lower=0.8, upper=0.2)


def test_charge_leaves_out_the_standing_current():
    time = [k * 1e-12 for k in range(101)]
    current = [1e-6 + (1e-3 if 40e-12 <= t <= 60e-12 else 0.0) for t in time]
    waves = Waves(time, {"i": current})
    assert waves.charge("i", 0, 100e-12) == pytest.approx(1e-3 * 20e-12, rel=0.06)
    assert Waves(time, {"i": [1e-6] * len(time)}).charge("i", 0, 100e-12) == pytest.approx(0, abs=1e-24)


def test_charge_window_inside_the_run():
    waves = Waves([0.0, 1e-9], {"i": [0.0, 0.0]})
    with pytest.raises(MeasureError):
        waves.charge("i", 0, 2e-9)


# --------------------------------------------------------------
# Reading a run's output
# --------------------------------------------------------------

def test_read_waves(tmp_path):
    path = write_waves(tmp_path / "w.txt", [(0, 0, 0, 1), (1e-9, 1, 1e-9, 2), (1e-9, 1, 1e-9, 2), (2e-9, 2, 2e-9, 3)])
    waves = Waves.read(path, ("a", "b"), 2e-9)
    assert waves.time == [0, 1e-9, 2e-9]
    assert waves["b"] == [1, 2, 3]


def test_read_missing_output(tmp_path):
    with pytest.raises(MeasureError):
        Waves.read(tmp_path / "absent.txt", ("a",), 1e-9)


def test_read_empty_output(tmp_path):
    (tmp_path / "w.txt").write_text("")
    with pytest.raises(MeasureError):
        Waves.read(tmp_path / "w.txt", ("a",), 1e-9)


@pytest.mark.parametrize("rows", [
    [(0, 0), (1e-9, "garbled")],
    [(0, 0), (1e-9, 1, 7)],
    [(0, 0), (1e-9, "nan")],
    [(0, 0), (2e-9, 1), (1e-9, 1)],
])
def test_read_garbled_output(tmp_path, rows):
    with pytest.raises(MeasureError):
        Waves.read(write_waves(tmp_path / "w.txt", rows), ("a",), 1e-9)


def test_read_disagreeing_time_columns(tmp_path):
    path = write_waves(tmp_path / "w.txt", [(0, 0, 0, 0), (1e-9, 1, 2e-9, 1)])
    with pytest.raises(MeasureError):
        Waves.read(path, ("a", "b"), 1e-9)


def test_read_run_that_stops_short(tmp_path):
    path = write_waves(tmp_path / "w.txt", [(0, 0), (1e-9, 1)])
    assert Waves.read(path, ("a",), 1e-9)
    with pytest.raises(MeasureError):
        Waves.read(path, ("a",), 1.001e-9)


@pytest.mark.parametrize("log", ["", "i(vvdd0) = 1e-9\ni(vvdd0) = 2e-9\n", "i(vvdd0) = garbled\n", "i(vvdd0) = nan\n"])
def test_read_value_refuses(log):
    with pytest.raises(MeasureError):
        divider.read_value(log, "i(vvdd0)")


def test_read_value():
    assert divider.read_value("  i(vvdd0) = -4.1e-10\n", "i(vvdd0)") == -4.1e-10


# --------------------------------------------------------------
# Picks and bounds
# --------------------------------------------------------------

def test_longer_in_both_orders():
    assert divider.longer(80e-12, 95e-12) == 95e-12
    assert divider.longer(95e-12, 80e-12) == 95e-12


@pytest.mark.parametrize("simulated, predicted", [(1.0, 1.149), (1.149, 1.0)])
def test_energy_check_inside_its_factor(simulated, predicted):
    assert divider.agrees(simulated, predicted)


@pytest.mark.parametrize("simulated, predicted", [(1.0, 1.151), (1.151, 1.0), (1.0, 2.0), (1.0, 0.5),
                                                  (0.0, 1.0), (1.0, -1.0), (math.nan, 1.0)])
def test_energy_check_outside_its_factor(simulated, predicted):
    assert not divider.agrees(simulated, predicted)


def figures(delay_at=None):
    """Tables whose entries say where they stand: delay of row s, column c is (10 s + c + 1) ps."""
    found = divider.Figures()
    grid = [[(10 * s + c + 1) * 1e-12 for c in range(3)] for s in range(3)]
    for pin in ("Q", "QN"):
        for edge in ("rise", "fall"):
            extra = (1 if pin == "QN" else 0) * 100e-12 + (0 if edge == "rise" else 200e-12)
            found.delay[pin, edge] = [[value + extra for value in row] for row in grid]
            found.transition[pin, edge] = grid
            found.energy[pin, edge] = [[10e-15] * 3 for _ in range(3)]
    found.clock_energy = {"rise": [5e-15, 6e-15, 7e-15]}
    found.capacitance = {"rise": 3e-15, "fall": 4e-15}
    found.leakage = {(0, 0): 400e-12, (1, 0): 410e-12, (0, 1): 420e-12, (1, 1): 430e-12}
    found.width = {"high": [80e-12, 90e-12, 150e-12], "low": [100e-12, 110e-12, 170e-12]}
    found.period = 300e-12
    return found


def test_predicted_cycle_by_hand():
    # four internal entries of 10 fJ, halved, the middle clock edge, and 4 fF charged to 1.2 V once
    assert divider.predicted_cycle(figures(), VDD, 1, 1) == pytest.approx(20e-15 + 6e-15 + 4e-15 * VDD ** 2)


# --------------------------------------------------------------
# Pulse-width search
# --------------------------------------------------------------

def grid_step():
    return (divider.LONGEST / divider.SHORTEST) ** (0.5 ** divider.WIDTH_STEPS)


def pulses(knees, far=150e-12, calls=None):
    """pulse_runs whose output is 10 % late exactly at the knee of its state, and later below it."""
    def pulse_runs(cell, corner, folder, kind, slew_value, state, widths, starts):
        if calls is not None:
            calls.append((state, widths))
        return [(True, far * (1 + divider.PUSH_OUT * (knees[state] / width) ** 4)) for width in widths]
    return pulse_runs


def test_shortest_pulse_stops_at_the_push_out(monkeypatch, tmp_path):
    monkeypatch.setattr(divider, "pulse_runs", pulses({0: 60e-12, 1: 60e-12}))
    found = divider.shortest_pulse(None, None, tmp_path, "high", 10e-12, {})
    assert 60e-12 <= found <= 60e-12 * grid_step() * 1.0001


@pytest.mark.parametrize("knees", [{0: 60e-12, 1: 75e-12}, {0: 75e-12, 1: 60e-12}])
def test_shortest_pulse_serves_the_later_state(monkeypatch, tmp_path, knees):
    monkeypatch.setattr(divider, "pulse_runs", pulses(knees))
    found = divider.shortest_pulse(None, None, tmp_path, "low", 40e-12, {})
    assert 75e-12 <= found <= 75e-12 * grid_step() * 1.0001


def test_shortest_pulse_stops_where_the_toggle_is_lost(monkeypatch, tmp_path):
    def pulse_runs(cell, corner, folder, kind, slew_value, state, widths, starts):
        return [(True, 150e-12) if width >= 90e-12 else (False, math.inf) for width in widths]

    monkeypatch.setattr(divider, "pulse_runs", pulse_runs)
    found = divider.shortest_pulse(None, None, tmp_path, "low", 10e-12, {})
    assert 90e-12 <= found <= 90e-12 * 1.03


@pytest.mark.parametrize("guess", [None, 20e-12, 61e-12, 500e-12])
def test_shortest_pulse_does_not_depend_on_its_start(monkeypatch, tmp_path, guess):
    monkeypatch.setattr(divider, "pulse_runs", pulses({0: 60e-12, 1: 70e-12}))
    unguided = divider.shortest_pulse(None, None, tmp_path / "plain", "high", 10e-12, {})
    assert divider.shortest_pulse(None, None, tmp_path / "guided", "high", 10e-12, {}, guess) == unguided


@pytest.mark.parametrize("knees", [{0: 60e-12, 1: 70e-12}, {0: 70e-12, 1: 60e-12}])
def test_shortest_pulse_from_its_own_figure_takes_one_process_a_state(monkeypatch, tmp_path, knees):
    monkeypatch.setattr(divider, "pulse_runs", pulses(knees))
    found = divider.shortest_pulse(None, None, tmp_path / "first", "high", 10e-12, {})
    calls = []
    monkeypatch.setattr(divider, "pulse_runs", pulses(knees, calls=calls))
    assert divider.shortest_pulse(None, None, tmp_path / "again", "high", 10e-12, {}, found) == found
    # a long pulse, the figure and the grid point below it, for each state
    assert [state for state, _ in calls] == [0, 1]
    assert all(len(widths) == 3 and widths[0] == divider.LONGEST for _, widths in calls)
    assert calls[0][1][1] == pytest.approx(found)


def test_shortest_pulse_refuses_a_cell_that_never_toggles(monkeypatch, tmp_path):
    monkeypatch.setattr(divider, "pulse_runs", lambda *arguments: [(False, math.inf)] * len(arguments[6]))
    cell = divider.Cell("ritog_tff2", tmp_path / "ritog_tff2.spice", (), (), ())
    with pytest.raises(MeasureError):
        divider.shortest_pulse(cell, None, tmp_path, "high", 10e-12, {})


# --------------------------------------------------------------
# Shortest period
# --------------------------------------------------------------

def fake_divides(limit, runs=None):
    def divides(setting, folder, rate, share=0.25, state=None, load=10e-15):
        assert share == 0.5 and state is None
        if runs is not None:
            runs.append(rate)
        return rate <= limit, ""
    return divides


def test_shortest_period_from_the_search(monkeypatch, tmp_path):
    from ritog.characterise import divide
    monkeypatch.setattr(divide, "divides", fake_divides(3.3e9))
    found = divider.shortest_period(CELL, kit.corner("typ_1p20V_25C"), tmp_path)
    assert 1 / 3.3e9 <= found <= (1 + divider.RATE_STEP) / 3.3e9


@pytest.mark.parametrize("limit", [2.9e9, 3.7e9, 4.41e9])
@pytest.mark.parametrize("guess", [None, 1 / 3.7e9, 1 / 4.4e9, 1 / 1e9])
def test_shortest_period_does_not_depend_on_its_start(monkeypatch, tmp_path, limit, guess):
    from ritog.characterise import divide
    monkeypatch.setattr(divide, "divides", fake_divides(limit))
    corner = kit.corner("typ_1p20V_25C")
    unguided = divider.shortest_period(CELL, corner, tmp_path / "plain")
    assert divider.shortest_period(CELL, corner, tmp_path / "guided", guess) == unguided
    assert 1 / limit <= unguided <= (1 + divider.RATE_STEP) * 1.00001 / limit


def test_shortest_period_is_a_period_that_was_run(monkeypatch, tmp_path):
    from ritog.characterise import divide
    runs = []
    monkeypatch.setattr(divide, "divides", fake_divides(4.1e9, runs))
    found = divider.shortest_period(CELL, kit.corner("typ_1p20V_25C"), tmp_path)
    assert 1 / found in runs
    assert float(f"{found * 1e9:.6g}") * 1e-9 == found


def test_shortest_period_from_its_own_figure_takes_two_runs(monkeypatch, tmp_path):
    from ritog.characterise import divide
    corner = kit.corner("typ_1p20V_25C")
    monkeypatch.setattr(divide, "divides", fake_divides(4.1e9))
    found = divider.shortest_period(CELL, corner, tmp_path / "first")
    runs = []
    monkeypatch.setattr(divide, "divides", fake_divides(4.1e9, runs))
    assert divider.shortest_period(CELL, corner, tmp_path / "again", found) == found
    assert len(runs) == 2


def test_shortest_period_inside_the_search(monkeypatch, tmp_path):
    from ritog.characterise import divide
    monkeypatch.setattr(divide, "divides", fake_divides(1e12))
    with pytest.raises(MeasureError):
        divider.shortest_period(CELL, kit.corner("typ_1p20V_25C"), tmp_path)


def test_shortest_period_at_the_ends_of_its_grid(monkeypatch, tmp_path):
    from ritog.characterise import divide
    corner = kit.corner("typ_1p20V_25C")
    bottom = math.floor(math.log(divider.RATE_LOW) / math.log(1 + divider.RATE_STEP))
    top = math.ceil(math.log(divider.RATE_HIGH) / math.log(1 + divider.RATE_STEP))
    for index in (bottom, top - 1):
        limit = 1 / divider.grid_period(3.7e9, index) * 1.0001
        for guess in (None, 1 / 3.7e9):
            monkeypatch.setattr(divide, "divides", fake_divides(limit))
            assert divider.shortest_period(CELL, corner, tmp_path / f"at{index}", guess) == divider.grid_period(3.7e9, index)


def test_shortest_period_of_a_divider_that_never_divides(monkeypatch, tmp_path):
    from ritog.characterise import divide
    monkeypatch.setattr(divide, "divides", fake_divides(0))
    with pytest.raises(MeasureError):
        divider.shortest_period(CELL, kit.corner("typ_1p20V_25C"), tmp_path, 1 / 3.7e9)


# --------------------------------------------------------------
# Where the searches start
# --------------------------------------------------------------

PRIOR = CASES / "prior.lib"


def test_prior_from_liberty():
    prior = divider.read_prior(PRIOR, "ritog_tff2")
    assert prior.period == pytest.approx(0.27027e-9)
    assert prior.width["high"] == pytest.approx([97.2492e-12, 97.2492e-12, 139.968e-12])
    assert prior.width["low"] == pytest.approx([88.25e-12, 94.9169e-12, 161.915e-12])


def test_no_prior_without_the_file_or_the_cell(tmp_path):
    assert divider.read_prior(tmp_path / "ritog_typ.lib", "ritog_tff2") == divider.Prior()
    assert divider.read_prior(PRIOR, "ritog_nokit") == divider.Prior()


@pytest.mark.parametrize("change", [("min_period : 0.27027;", "min_period : fast;"),
                                    ("min_period : 0.27027;", ""),
                                    ('"0.0972492, 0.0972492, 0.139968"', '"0.0972492, 0.0972492"'),
                                    ("min_period : 0.27027;", "min_period : -0.27027;"),
                                    ("cell (ritog_tff2) {", "cell (ritog_tff2) {{"),
                                    ("min_period : 0.27027;", "min_period : nan;"),
                                    ("min_period : 0.27027;", "min_period : inf;"),
                                    ('"0.0972492, 0.0972492, 0.139968"', '"-0.0972492, 0.0972492, 0.139968"'),
                                    ('"0.0972492, 0.0972492, 0.139968"', '"0, 0, 0"')])
def test_garbled_prior_refused(tmp_path, change):
    path = tmp_path / "prior.lib"
    path.write_text(PRIOR.read_text().replace(*change))
    with pytest.raises(divider.CharacteriseError):
        divider.read_prior(path, "ritog_tff2")


# --------------------------------------------------------------
# Clock and cell
# --------------------------------------------------------------

def test_clock_edges_cross_mid_rail_on_time():
    points = divider.clock(VDD, [(1e-9, 60e-12), (2e-9, 60e-12)], 3e-9)
    waves = Waves([t for t, _ in points], {"clk": [v for _, v in points]})
    assert waves.crossings("clk", VDD / 2, True) == [pytest.approx(1e-9)]
    assert waves.crossings("clk", VDD / 2, False) == [pytest.approx(2e-9)]
    assert slew(waves, "clk", VDD, 0, True) == pytest.approx(60e-12)


def test_clock_pulse_shorter_than_its_edges_stays_in_the_rails():
    points = divider.clock(VDD, [(1e-9, 60e-12), (1.02e-9, 60e-12)], 2e-9)
    assert all(0 <= v <= VDD for _, v in points)
    assert max(v for _, v in points) < VDD


def test_clock_that_starts_high_falls_first():
    points = divider.clock(VDD, [(1e-9, 60e-12), (2e-9, 60e-12)], 3e-9, high=True)
    waves = Waves([t for t, _ in points], {"clk": [v for _, v in points]})
    assert points[0][1] == VDD and points[-1][1] == VDD
    assert waves.crossings("clk", VDD / 2, False) == [pytest.approx(1e-9)]
    assert waves.crossings("clk", VDD / 2, True) == [pytest.approx(2e-9)]


def test_deck_from_a_settled_state_sets_every_net():
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=NETLIST)
    start = {net: 0.5 for net in cell.nets} | {"q": 0.0, "qn": VDD}
    text = divider.deck(cell, kit.corner("typ_1p20V_25C"), "case", [(1e-9, 40e-12)], 2e-9, {"q": 1e-15},
                        ("v(q)",), start)
    assert all(f".ic v(xdut.{net})=0.5" in text for net in cell.nets)
    assert ".ic v(q)=0" in text and f".ic v(qn)={VDD:g}" in text


def test_deck_from_a_settled_state_needs_every_net():
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=NETLIST)
    with pytest.raises(KeyError):
        divider.deck(cell, kit.corner("typ_1p20V_25C"), "case", [(1e-9, 40e-12)], 2e-9, {}, ("v(q)",),
                     {"q": 0.0, "qn": VDD})


def test_clock_edge_before_time_zero():
    with pytest.raises(divider.CharacteriseError):
        divider.clock(VDD, [(10e-12, 60e-12)], 1e-9)


def test_read_cell():
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=NETLIST)
    assert cell.ports == ("CLK", "Q", "QN", "VDD", "VSS")
    assert set(cell.nets) == {"ma", "mb", "s1", "s2", "d", "ckn", "ckp"}
    assert dict(cell.start)["mb"] == "vdd"


def test_read_cell_without_netlist(tmp_path):
    with pytest.raises(divider.CharacteriseError):
        divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=tmp_path / "ritog_tff2.spice")


def test_read_cell_without_start(tmp_path):
    config = tmp_path / "signoff.toml"
    config.write_text('[[cell]]\nname = "ritog_tap"\nstart = {ma = "0"}\n')
    with pytest.raises(divider.CharacteriseError):
        divider.read_cell("ritog_tff2", config=config, netlist=NETLIST)


def test_read_cell_start_on_a_missing_net(tmp_path):
    config = tmp_path / "signoff.toml"
    config.write_text('[[cell]]\nname = "ritog_tff2"\nstart = {master = "0"}\n')
    with pytest.raises(divider.CharacteriseError):
        divider.read_cell("ritog_tff2", config=config, netlist=NETLIST)


def test_volts():
    assert divider.volts("vdd", VDD) == VDD
    assert divider.volts("0", VDD) == 0
    with pytest.raises(divider.CharacteriseError):
        divider.volts("half", VDD)


# --------------------------------------------------------------
# Corners and runs
# --------------------------------------------------------------

def test_corners_of_the_specification():
    names = [corner.name for corner in kit.corners()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert kit.corner("slow_1p08V_125C").cap == "wcs"


def test_corner_without_supply(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(kit.RunError):
        kit.corners(path)


def test_unknown_corner():
    with pytest.raises(kit.RunError):
        kit.corner("nokit_corner")


def test_models_of_the_slow_corner():
    lines = kit.models(kit.corner("slow_1p08V_125C"))
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
    assert any(line.endswith("cornerCAP.lib cap_wcs") for line in lines)


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(kit.RunError):
        kit.run(tmp_path, "* broken deck\nr1 a 0\n.control\ntran 1n 2n\nquit\n.endc\n.end\n")


def test_run_counts_its_cpu_time(tmp_path):
    before = kit.cpu_seconds()
    kit.run(tmp_path, "* one resistor\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n")
    assert kit.cpu_seconds() > before


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.RunError):
        kit.run(tmp_path, "* empty deck\n.end\n")


# --------------------------------------------------------------
# Dynamic nets at the operating point
# --------------------------------------------------------------

SLAVE = """.subckt cut CLK Q QN VDD VSS
X0 f b VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X1 f CLK x3 VSS sg13_lv_nmos w=0.6u l=0.13u
X2 x3 b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X3 Q f VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X4 Q f VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X5 b CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X6 b CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends
"""


@pytest.mark.parametrize("clock, held", [(0.0, ["f"]), (VDD, [])])
def test_floating_gate_nets(tmp_path, clock, held):
    netlist = tmp_path / "cut.spice"
    netlist.write_text(SLAVE)
    cell = divider.Cell("cut", netlist, ("CLK", "Q", "QN", "VDD", "VSS"), ("b", "f", "x3"), ())
    levels = {"clk": clock, "b": VDD - clock, "f": 0.0, "x3": 0.0, "q": VDD}
    assert divider.floating(cell, levels, VDD) == held


# --------------------------------------------------------------
# Power-up state
# --------------------------------------------------------------

def levels(q, qn):
    return Waves([0.0, 1e-9], {"v(q)": [q, q], "v(qn)": [qn, qn]})


def test_settles_in_state_zero():
    divider.settled(levels(0.119, 1.081), VDD, 0.5e-9, "a case")


@pytest.mark.parametrize("q, qn", [(0.121, 1.2), (0.0, 1.079), (1.2, 0.0)])
def test_power_up_in_another_state_refused(q, qn):
    with pytest.raises(MeasureError):
        divider.settled(levels(q, qn), VDD, 0.5e-9, "a case")


def test_power_up_without_output_refused():
    with pytest.raises(MeasureError):
        divider.settled(Waves([0.0, 1e-9], {"v(q)": [0.0, 0.0]}), VDD, 0.5e-9, "a case")


# --------------------------------------------------------------
# The kit's fingerprint and the extraction
# --------------------------------------------------------------

def fake_kit(root):
    models = root / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(".lib mos_tt\n.param cjorgat=1.0\n.endl\n")
    osdi = root / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    (osdi / "psp103.osdi").write_bytes(b"\x7fELF")
    return models / "cornerMOSlv.lib"


def test_fingerprint_follows_the_models(tmp_path, monkeypatch):
    card = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    first = kit.fingerprint()
    assert first == kit.fingerprint() and "ngspice-45" in first
    card.write_text(".lib mos_tt\n.param cjorgat=1.3\n.endl\n")
    assert kit.fingerprint() != first


def test_fingerprint_of_a_kit_without_models(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2/libs.tech/ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.RunError):
        kit.fingerprint()


def fake_signoff(tmp_path, text, status=0):
    """A signoff command whose extract writes text as the cell's netlist."""
    script = tmp_path / "signoff"
    script.write_text("#!/bin/sh\nmkdir -p build/extracted\n"
                      f"printf '%s' '{text}' > build/extracted/$3.spice\nexit {status}\n")
    script.chmod(0o755)
    return str(script)


def test_extraction_that_comes_out_the_same_keeps_its_time(tmp_path):
    from ritog.characterise import library
    netlist = tmp_path / "build/extracted/ritog_tff2.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* same\n")
    os.utime(netlist, (1000, 1000))
    library.extract(["ritog_tff2"], tmp_path, command=fake_signoff(tmp_path, "* same\n"))
    assert netlist.stat().st_mtime == 1000
    library.extract(["ritog_tff2"], tmp_path, command=fake_signoff(tmp_path, "* other\n"))
    assert netlist.stat().st_mtime > 1000


@pytest.mark.parametrize("status", [1, 2])
def test_failed_extraction_refused(tmp_path, status):
    from ritog.characterise import library
    with pytest.raises(divider.CharacteriseError):
        library.extract(["ritog_tff2"], tmp_path, command=fake_signoff(tmp_path, "* netlist\n", status))


def test_extraction_without_signoff(tmp_path):
    from ritog.characterise import library
    with pytest.raises(divider.CharacteriseError):
        library.extract(["ritog_tff2"], tmp_path, command=str(tmp_path / "nokit_signoff"))


# --------------------------------------------------------------
# Runs from the settled states
# --------------------------------------------------------------

class Stop(Exception):
    pass


def captured(monkeypatch):
    """The decks handed to ngspice, each run stopped before it starts."""
    decks = []

    def run(folder, text):
        decks.append(text)
        raise Stop

    monkeypatch.setattr(kit, "run", run)
    return decks


def settled_states(cell):
    """Levels that say which state they belong to: every inner net at clock + 0.1 state + 0.2."""
    return {(clock, state): {net: 0.2 + clock + 0.1 * state for net in cell.nets} | {"q": 0.0 + state, "qn": 1.0 - state}
            for clock in (0, 1) for state in (0, 1)}


def pwl_start(text):
    return float(text.split("vclk clk 0 pwl(")[1].split()[1])


@pytest.mark.parametrize("kind, state, clock", [("high", 0, 0), ("high", 1, 0), ("low", 0, 1), ("low", 1, 1)])
def test_pulse_run_starts_from_its_settled_state(monkeypatch, tmp_path, kind, state, clock):
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=NETLIST)
    decks = captured(monkeypatch)
    with pytest.raises(Stop):
        divider.pulse_runs(cell, kit.corner("typ_1p20V_25C"), tmp_path, kind, 40e-12, state, [100e-12], settled_states(cell))
    level = 0.2 + clock + 0.1 * state
    assert f".ic v(xdut.ma)={level:.6g}" in decks[0] and f".ic v(q)={state:g}" in decks[0]
    assert pwl_start(decks[0]) == pytest.approx(VDD * clock)


def test_table_run_starts_from_state_zero_with_the_clock_low(monkeypatch, tmp_path):
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=NETLIST)
    decks = captured(monkeypatch)
    with pytest.raises(Stop):
        divider.table_runs(cell, kit.corner("typ_1p20V_25C"), tmp_path, 1, settled_states(cell))
    assert ".ic v(xdut.ma)=0.2" in decks[0] and ".ic v(q)=0" in decks[0]
    assert pwl_start(decks[0]) == 0


def test_table_runs_alter_the_loads_in_turn(monkeypatch, tmp_path):
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=NETLIST)
    decks = captured(monkeypatch)
    with pytest.raises(Stop):
        divider.table_runs(cell, kit.corner("typ_1p20V_25C"), tmp_path, 0, settled_states(cell))
    assert "cq q 0 1e-15" in decks[0]
    assert decks[0].index("alter cq = 4e-15") < decks[0].index("wrdata waves1.txt")
    assert decks[0].index("alter cqn = 1e-14") < decks[0].index("wrdata waves2.txt")


def test_later_runs_alter_the_clock(monkeypatch, tmp_path):
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=NETLIST)
    text = divider.deck(cell, kit.corner("typ_1p20V_25C"), "case", [(1e-9, 40e-12)], 2e-9, {"q": 1e-15}, ("v(q)",),
                        more=[([(0.5e-9, 40e-12)], 1e-9, {"q": 4e-15})])
    assert "alter @vclk[pwl] = [ 0 0 " in text and "tran 5e-11 1e-09 0 5e-11" in text
    with pytest.raises(divider.CharacteriseError):
        divider.deck(cell, kit.corner("typ_1p20V_25C"), "case", [(1e-9, 40e-12)], 2e-9, {"q": 1e-15}, ("v(q)",),
                     more=[([(0.5e-9, 40e-12)], 1e-9, {"qn": 4e-15})])


def walk_waves(cell, folder, toggle_at=(2e-9,)):
    """wrdata columns of a walk: every inner net rises 1 V a ns, and Q toggles at the given times."""
    rows = []
    for k in range(401):
        t = k * 1e-11
        state = sum(t >= at for at in toggle_at) % 2
        values = [t * 1e9 for _ in cell.nets] + [VDD * state, VDD * (1 - state)]
        rows.append(" ".join(f"{t:.6e} {value:.6e}" for value in values))
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "waves.txt").write_text("\n".join(rows) + "\n")


def test_walk_takes_each_state_after_its_edge(monkeypatch, tmp_path):
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=NETLIST)
    monkeypatch.setattr(kit, "run", lambda folder, text: walk_waves(cell, folder))
    walked = divider.walk(cell, kit.corner("typ_1p20V_25C"), tmp_path)
    assert list(walked) == [(0, 0), (1, 0), (0, 1), (1, 1)]
    assert [levels["ma"] for levels in walked.values()] == pytest.approx([0.9, 1.9, 2.9, 3.9])


@pytest.mark.parametrize("toggle_at", [(), (3.5e-9,), (2e-9, 3.5e-9)])
def test_walk_that_misses_a_state_refused(monkeypatch, tmp_path, toggle_at):
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=NETLIST)
    monkeypatch.setattr(kit, "run", lambda folder, text: walk_waves(cell, folder, toggle_at))
    with pytest.raises(MeasureError):
        divider.walk(cell, kit.corner("typ_1p20V_25C"), tmp_path)


# --------------------------------------------------------------
# Leakage of lost states
# --------------------------------------------------------------

STATES = [(0, 0), (1, 1), (0, 1), (1, 0)]


def fake_points(passes, calls):
    """operating_points that loses, in each pass, the states listed for it."""
    def points(cell, corner, folder, order, walked, holds, newton=False):
        calls.append((Path(folder).name, dict(holds), newton))
        lost = passes[len(calls) - 1]
        return {key: 1e-9 * (index + 1) + len(calls) * 1e-12 for index, key in enumerate(order)
                if index not in lost}, list(lost)
    return points


def leakage_with(monkeypatch, passes, floating_nets):
    calls = []
    monkeypatch.setattr(divider, "operating_points", fake_points(passes, calls))
    monkeypatch.setattr(divider, "floating", lambda cell, levels, vdd: list(floating_nets))
    corner = kit.Corner("typ", "tt", VDD, 25.0)
    found = divider.leakage(CELL, corner, "leak", {key: {} for key in STATES})
    return found, calls


def test_static_state_lost_by_stepping_is_solved_by_newton(monkeypatch):
    found, calls = leakage_with(monkeypatch, [[0], [0], []], [])
    assert [name for name, _, _ in calls] == ["op", "held", "newton"]
    assert calls[2][2] is True and calls[1][2] is False
    assert found[(0, 0)] == pytest.approx(1e-9 + 3e-12)
    assert found[(1, 1)] == pytest.approx(2e-9 + 1e-12)


def test_held_state_keeps_its_held_figure(monkeypatch):
    found, calls = leakage_with(monkeypatch, [[3], []], ["b"])
    assert [name for name, _, _ in calls] == ["op", "held"]
    assert calls[1][1] == {3: ["b"]}
    assert found[(1, 0)] == pytest.approx(4e-9 + 2e-12)


def test_state_lost_in_every_pass_fails(monkeypatch):
    with pytest.raises(MeasureError, match="state 0 with clock 0 is lost"):
        leakage_with(monkeypatch, [[0, 2], [0], [0]], [])


def test_newton_pass_leaves_the_states_held_before(monkeypatch):
    found, calls = leakage_with(monkeypatch, [[0, 3], [0], []], ["b"])
    assert calls[2][1] == {0: ["b"]}
    assert found[(1, 0)] == pytest.approx(4e-9 + 2e-12)
    assert found[(0, 0)] == pytest.approx(1e-9 + 3e-12)


def test_copies_lost_only_in_a_later_pass_keep_their_first_figure(monkeypatch):
    found, calls = leakage_with(monkeypatch, [[0], [0, 1], [1, 2]], [])
    assert [name for name, _, _ in calls] == ["op", "held", "newton"]
    assert found[(1, 1)] == pytest.approx(2e-9 + 1e-12)
    assert found[(0, 1)] == pytest.approx(3e-9 + 1e-12)
    assert found[(0, 0)] == pytest.approx(1e-9 + 3e-12)


# --------------------------------------------------------------
# Table runs measure after the first toggle
# --------------------------------------------------------------

def cycles_waves(first_delay, later_delay, edges):
    """A rising-edge divider whose outputs follow its first toggling edge by first_delay and every later one
    by later_delay, with 20 ps output ramps."""
    time = [k * 1e-12 for k in range(int(edges[-1][0] * 1e12) + 1000)]
    clock = [sum(VDD * (1 if k % 2 == 0 else -1) * min(max((t - middle + 10e-12) / 20e-12, 0.0), 1.0)
                 for k, (middle, _) in enumerate(edges)) for t in time]
    q = []
    for t in time:
        level = 0.0
        for k, (middle, _) in enumerate(edges):
            if k % 2:
                continue
            lag = first_delay if k == 0 else later_delay
            share = min(max((t - middle - lag + 10e-12) / 20e-12, 0.0), 1.0)
            level += (1 if (k // 2) % 2 == 0 else -1) * VDD * share
        q.append(level)
    return Waves(time, {"v(clk)": clock, "v(q)": q, "v(qn)": [VDD - value for value in q],
                        "i(vvdd)": [0.0] * len(time), "i(vclk)": [0.0] * len(time)})


def test_table_figures_leave_out_the_first_toggle():
    edges = [(0.5 * divider.HALF + divider.HALF * k, 40e-12) for k in range(divider.TABLE_EDGES)]
    cell = divider.Cell("ritog_tspc2", NETLIST, ("CLK", "Q", "QN", "VDD", "VSS"), (), (), "rise")
    waves = cycles_waves(100e-12, 150e-12, edges)
    found = divider.table_figures(cell, kit.Corner("typ", "tt", VDD, 25.0), waves, edges, 1e-15, "case")
    for arc in (("Q", "rise"), ("Q", "fall"), ("QN", "rise"), ("QN", "fall")):
        assert found["delay"][arc] == pytest.approx(150e-12, abs=1e-12)
