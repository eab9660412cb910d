# ==============================================================
# test_running.py  Tables held to a divider on a running clock
# ==============================================================

import bisect
import csv
import re
from pathlib import Path

import pytest

from ritog import cli
from ritog.characterise import divide, divider, kit, running
from ritog.characterise.waves import MeasureError, Waves
from ritog.views import liberty

CASES = Path(__file__).parent / "cases" / "characterise"
VDD = 1.2
RATE = 1e9
PERIOD = 1 / RATE
SLEW = 10e-12
OUTPUT = 30e-12           # output edge, 0 to 100 %
CORNER = kit.Corner("typ_1p20V_25C", "tt", VDD, 25)
SLEWS = (10e-12, 40e-12, 120e-12)
LOADS = (1e-15, 4e-15, 10e-15)
FIGURES = ("outside", "worst_excess_ps")

TSPC = divider.Cell("ritog_tspc2", CASES / "ritog_tspc2.spice", ("CLK", "Q", "QN", "VDD", "VSS"), ("f",),
                    (("f", "vdd"), ("a", "0")), "rise")


# --------------------------------------------------------------
# Liberty of one divider
# --------------------------------------------------------------

def figures():
    """Delays of (100 s + 10 c + offset) ps at slew row s and load column c, transitions of (20 + c) ps."""
    found = divider.Figures()
    offsets = {("Q", "rise"): 1, ("Q", "fall"): 2, ("QN", "rise"): 3, ("QN", "fall"): 4}
    for (pin, edge), offset in offsets.items():
        found.delay[pin, edge] = [[(100 * (s + 1) + 10 * c + offset) * 1e-12 for c in range(3)] for s in range(3)]
        found.transition[pin, edge] = [[(20 + c) * 1e-12 for c in range(3)] for _ in range(3)]
        found.energy[pin, edge] = [[10e-15] * 3 for _ in range(3)]
    found.clock_energy = {"rise": [5e-15] * 3, "fall": [5e-15] * 3}
    found.capacitance = {"rise": 3e-15, "fall": 4e-15}
    found.leakage = {(0, 0): 400e-12, (1, 0): 410e-12, (0, 1): 420e-12, (1, 1): 430e-12}
    found.width = {"high": [80e-12] * 3, "low": [100e-12] * 3}
    found.period = 300e-12
    return found


def lib_text(active="rise", name="ritog_tspc2", corner=CORNER):
    cell = liberty.divider_cell(name, 48.9888, figures(), active, 10e-15)
    return liberty.library(f"ritog_{corner.name}", corner, SLEWS, LOADS, [cell], "a test library")


def table_value(library, pin, kind, s, c):
    return next(table for table in library.tables if (table.pin, table.kind) == (pin, kind)).values[s][c]


def test_tables_are_read_in_seconds_and_farads():
    library = running.read_library(lib_text(), "ritog_tspc2")
    assert library.active == "rise" and library.vdd == pytest.approx(VDD)
    assert {(table.pin, table.kind) for table in library.tables} == {(pin, kind) for pin in running.PINS
                                                                     for kind in running.TABLES}
    assert table_value(library, "QN", "cell_fall", 2, 1) == pytest.approx(314e-12)
    assert table_value(library, "Q", "rise_transition", 0, 2) == pytest.approx(22e-12)
    grid = library.grid()
    assert list(grid) == pytest.approx(SLEWS) and all(loads == pytest.approx(LOADS) for loads in grid.values())


def test_thresholds_come_from_the_header():
    text = lib_text().replace("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;")
    text = text.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;")
    known = running.read_library(text, "ritog_tspc2").thresholds
    assert known.lower == {"rise": 0.1, "fall": 0.2} and known.derate == 0.5
    assert known.edge(40e-12, "rise") == pytest.approx(40e-12 * 0.5 / 0.7)
    assert known.edge(40e-12, "fall") == pytest.approx(40e-12 * 0.5 / 0.6)


def test_units_and_a_table_index_of_its_own():
    text = lib_text().replace('time_unit : "1ns";', 'time_unit : "1ps";').replace(
        "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);")
    text = text.replace("cell_fall (delay_3x3) {", 'cell_fall (delay_3x3) {\n  index_1 ("5, 6, 7");', 1)
    library = running.read_library(text, "ritog_tspc2")
    table = next(table for table in library.tables if (table.pin, table.kind) == ("Q", "cell_fall"))
    assert table.slews == pytest.approx((5e-12, 6e-12, 7e-12))
    assert table.loads == pytest.approx((1e-18, 4e-18, 10e-18))
    assert table.values[0][0] == pytest.approx(0.102e-12)


@pytest.mark.parametrize("change", [
    ("cell_fall (delay_3x3)", "cell_fail (delay_3x3)"),
    ("fall_transition (delay_3x3)", "fall_transient (delay_3x3)"),
    ('related_pin : "CLK";\n        timing_type : rising', 'related_pin : "D";\n        timing_type : rising'),
    ("pin (QN) {", "pin (QB) {"),
    ("cell (ritog_tspc2)", "cell (ritog_tff2)"),
])
def test_missing_table_arc_or_cell_fails(change):
    text = lib_text()
    assert change[0] in text
    with pytest.raises(liberty.LibertyError):
        running.read_library(text.replace(*change, 1), "ritog_tspc2")


@pytest.mark.parametrize("change", [
    ('"0.101, 0.111, 0.121"', '"0.101, 0.1x1, 0.121"'),
    ('"0.101, 0.111, 0.121"', '"0.101, 0.111"'),
    ('"0.101, 0.111, 0.121"', '"0.101, 0.111, nan"'),
    ('index_1 ("0.01, 0.04, 0.12");', 'index_1 ("0.01, -0.04, 0.12");'),
    ("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;"),
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : eighty;"),
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 10;"),
    ("input_threshold_pct_rise : 50;", ""),
    ("slew_derate_from_library : 1;", ""),
    ('time_unit : "1ns";', 'time_unit : "1 parsec";'),
    ("capacitive_load_unit (1, pf);", ""),
    ("timing_type : rising_edge;", "timing_type : combinational;"),
    ("nom_voltage : 1.2;", ""),
    ("  }\n}\n", "  }\n"),
])
def test_garbled_liberty_fails(change):
    text = lib_text()
    assert change[0] in text
    with pytest.raises(liberty.LibertyError):
        running.read_library(text.replace(*change, 1), "ritog_tspc2")


def test_liberty_of_the_other_clock_edge_or_supply_fails(tmp_path):
    path = tmp_path / "ritog.lib"
    path.write_text(lib_text(active="fall"))
    with pytest.raises(divider.CharacteriseError, match="fall clock edge"):
        running.load_library(path, "ritog_tspc2", "rise", VDD)
    path.write_text(lib_text())
    with pytest.raises(divider.CharacteriseError, match="1.2 V"):
        running.load_library(path, "ritog_tspc2", "rise", 1.08)
    with pytest.raises(divider.CharacteriseError, match="missing"):
        running.load_library(tmp_path / "none.lib", "ritog_tspc2", "rise", VDD)


# --------------------------------------------------------------
# Clock and deck
# --------------------------------------------------------------

EDGE = SLEW / (0.8 - 0.2)


@pytest.mark.parametrize("active, first", [("rise", PERIOD / 2), ("fall", PERIOD)])
def test_clock_runs_from_low_at_half_duty(active, first):
    edges, times, end = running.schedule(active, RATE, {"rise": EDGE, "fall": EDGE})
    assert times == pytest.approx([first + k * PERIOD for k in range(6)])
    assert [middle for middle, _ in edges] == pytest.approx([PERIOD / 2 * (k + 1) for k in range(len(edges))])
    assert end == pytest.approx(times[-1] + PERIOD) and edges[-1][0] == pytest.approx(end - PERIOD / 2)


@pytest.mark.parametrize("rate, length", [(RATE, PERIOD / 2 * 1.001), (0.0, EDGE), (float("nan"), EDGE)])
def test_clock_that_cannot_run_fails(rate, length):
    with pytest.raises(divider.CharacteriseError):
        running.schedule("rise", rate, {"rise": length, "fall": EDGE})


def test_deck_loads_both_outputs_as_the_table_runs():
    library = running.read_library(lib_text(), "ritog_tspc2")
    text, edges, times, end = running.running_deck(divide.Setting(VDD, "* models", TSPC), library, RATE, SLEW, LOADS)
    assert text.startswith("* ritog_tspc2 on a running clock of 1 GHz, slew 10 ps")
    assert "cq q 0 1e-15" in text and "cqn qn 0 1e-15" in text
    assert "alter cq = 4e-15" in text and "alter cqn = 1e-14" in text and "wrdata waves2.txt" in text
    assert ".ic v(xdut.f)=1.2" in text and ".ic v(xdut.a)=0" in text and " uic" not in text
    assert f"vclk clk 0 pwl(0 0 {PERIOD / 2 - EDGE / 2:.12g} 0 {PERIOD / 2 + EDGE / 2:.12g} 1.2 " in text
    assert text.count(f"tran 5e-11 {end:.12g} 0 5e-11") == 3


# --------------------------------------------------------------
# Later edges on synthetic waves
# --------------------------------------------------------------

def line(points, time):
    """A piecewise-linear column; points are (time, volts) in order."""
    starts = [t for t, _ in points]
    values = []
    for t in time:
        k = bisect.bisect_right(starts, t)
        if k == 0 or k == len(points):
            values.append(points[0][1] if k == 0 else points[-1][1])
            continue
        (a, u), (b, v) = points[k - 1], points[k]
        values.append(u + (v - u) * (t - a) / (b - a))
    return values


def toggles(times, delays, rising_first):
    """Output points that cross mid-rail delays[k] after each active edge, OUTPUT long, rising and falling in turn."""
    points = [(0.0, 0.0 if rising_first else VDD)]
    for k, (at, late) in enumerate(zip(times, delays)):
        up = (k % 2 == 0) == rising_first
        points += [(at + late - OUTPUT / 2, 0.0 if up else VDD), (at + late + OUTPUT / 2, VDD if up else 0.0)]
    return points


def run(q_delays, qn_delays, active="rise", extra=None):
    """Waves of a running divider from state 0; extra: more Q points, in order, merged in."""
    edges, times, end = running.schedule(active, RATE, {"rise": EDGE, "fall": EDGE})
    q_points = toggles(times, q_delays, True)
    if extra:
        q_points = sorted(q_points + extra)
    q_points.append((end, q_points[-1][1]))
    qn_points = toggles(times, qn_delays, False) + [(end, VDD if len(times) % 2 == 0 else 0.0)]
    clock = divider.ramps(VDD, edges, end)
    time = sorted({k * 1e-12 for k in range(int(end / 1e-12) + 1)} | {end} | {t for t, _ in clock + q_points + qn_points})
    columns = {"v(clk)": line(clock, time), "v(q)": line(q_points, time), "v(qn)": line(qn_points, time)}
    return Waves(time, columns), times


def later(waves, times, active="rise"):
    library = running.read_library(lib_text(active=active), "ritog_tspc2")
    return running.later_edges(waves, VDD, library, times, EDGE, PERIOD)


Q_DELAYS = [100e-12, 110e-12, 150e-12, 160e-12, 152e-12, 163e-12]
QN_DELAYS = [80e-12, 90e-12, 120e-12, 130e-12, 121e-12, 134e-12]


@pytest.mark.parametrize("active", ["rise", "fall"])
def test_first_two_active_edges_are_left_out(active):
    found = later(*run(Q_DELAYS, QN_DELAYS, active), active)
    assert found["Q", "cell_rise"] == pytest.approx([150e-12, 152e-12], abs=1e-15)
    assert found["Q", "cell_fall"] == pytest.approx([160e-12, 163e-12], abs=1e-15)
    assert found["QN", "cell_fall"] == pytest.approx([120e-12, 121e-12], abs=1e-15)
    assert found["QN", "cell_rise"] == pytest.approx([130e-12, 134e-12], abs=1e-15)
    for pin in running.PINS:
        for sense in ("rise", "fall"):
            assert found[pin, f"{sense}_transition"] == pytest.approx([0.6 * OUTPUT] * 2, abs=1e-15)


def test_transition_follows_the_derate():
    waves, times = run(Q_DELAYS, QN_DELAYS)
    text = lib_text().replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;")
    library = running.read_library(text, "ritog_tspc2")
    found = running.later_edges(waves, VDD, library, times, EDGE, PERIOD)
    assert found["Q", "rise_transition"] == pytest.approx([1.2 * OUTPUT] * 2, abs=1e-15)


def test_output_that_misses_a_later_edge_fails():
    waves, times = run(Q_DELAYS[:4], QN_DELAYS)
    with pytest.raises(MeasureError, match="Q crosses"):
        later(waves, times)


def test_output_that_moves_on_the_other_clock_edge_fails():
    # Q dips through mid-rail while high, half a period after the third active edge
    _, times = run(Q_DELAYS, QN_DELAYS)
    at = times[2] + PERIOD / 2 + 50e-12
    waves, times = run(Q_DELAYS, QN_DELAYS, extra=[(at - 20e-12, VDD), (at, 0.3 * VDD), (at + 20e-12, VDD)])
    with pytest.raises(MeasureError, match="Q crosses its threshold 3 times"):
        later(waves, times)


def test_output_edge_before_the_run_ends_is_needed():
    waves, times = run(Q_DELAYS, QN_DELAYS)
    short = Waves(waves.time[:len(waves.time) // 2], {name: values[:len(waves.time) // 2]
                                                       for name, values in waves.columns.items()})
    with pytest.raises(MeasureError):
        later(short, times)


def test_missing_probe_fails():
    waves, times = run(Q_DELAYS, QN_DELAYS)
    del waves.columns["v(qn)"]
    with pytest.raises(MeasureError):
        later(waves, times)


# --------------------------------------------------------------
# Judgement
# --------------------------------------------------------------

def entry(table, measured):
    return running.judge("QN", "cell_fall", SLEW, LOADS[0], table, measured)


@pytest.mark.parametrize("table, outside", [(190.1e-12, False), (189.9e-12, True), (209.9e-12, False),
                                            (210.1e-12, True)])
def test_five_percent_of_the_running_value(table, outside):
    found = entry(table, [200e-12])
    assert found.limit == pytest.approx(10e-12) and found.outside == outside
    assert (found.excess > 0) == outside


@pytest.mark.parametrize("table, outside", [(21.9e-12, False), (22.1e-12, True), (18.1e-12, False), (17.9e-12, True)])
def test_two_picoseconds_where_looser(table, outside):
    found = entry(table, [20e-12])
    assert found.limit == pytest.approx(2e-12) and found.outside == outside


def test_issue_figures_lie_outside():
    found = entry(272.6e-12, [288.8e-12])
    assert found.outside and found.excess == pytest.approx(16.2e-12 - 0.05 * 288.8e-12)


@pytest.mark.parametrize("measured", [[201e-12, 215e-12], [215e-12, 201e-12]])
def test_edge_farther_from_the_table_is_judged(measured):
    found = entry(200e-12, measured)
    assert found.running == 215e-12 and found.measured == tuple(measured)


@pytest.mark.parametrize("measured", [[196e-12, 207e-12], [207e-12, 196e-12]])
def test_edge_farther_outside_its_limit_either_side(measured):
    assert entry(200e-12, measured).running == 207e-12


def test_nothing_measured_fails():
    with pytest.raises(MeasureError):
        entry(200e-12, [])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_entry_in_any_order(order):
    entries = [entry(200e-12, [203e-12]), entry(200e-12, [225e-12]), entry(200e-12, [212e-12])]
    found = running.worst([entries[k] for k in order])
    assert found.running == 225e-12 and found.excess == pytest.approx(25e-12 - 0.05 * 225e-12)


def test_worst_excess_is_negative_inside():
    assert running.worst([entry(200e-12, [201e-12]), entry(200e-12, [203e-12])]).excess == pytest.approx(-7.15e-12)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        running.worst([])


def measured_as(library, scale=None):
    """{(slew, load): {(pin, table): [seconds]}} that equals every table, but the entries in scale."""
    scale = scale or {}
    found = {}
    for table in library.tables:
        for s, slew_value in enumerate(table.slews):
            for c, load in enumerate(table.loads):
                value = table.values[s][c] * scale.get((table.pin, table.kind, s, c), 1.0)
                found.setdefault((slew_value, load), {})[table.pin, table.kind] = [value, table.values[s][c]]
    return found


def test_every_entry_compared():
    library = running.read_library(lib_text(), "ritog_tspc2")
    entries = running.compare(library, measured_as(library, {("QN", "cell_fall", 0, 0): 1.06}))
    assert len(entries) == 72 and sum(item.outside for item in entries) == 1
    assert running.worst(entries).pin == "QN" and running.worst(entries).kind == "cell_fall"


def test_grid_point_not_run_fails():
    library = running.read_library(lib_text(), "ritog_tspc2")
    found = measured_as(library)
    table = library.tables[0]
    del found[table.slews[1], table.loads[2]]
    with pytest.raises(MeasureError, match="was not run"):
        running.compare(library, found)


def test_arc_not_measured_fails():
    library = running.read_library(lib_text(), "ritog_tspc2")
    found = measured_as(library)
    table = library.tables[0]
    del found[table.slews[0], table.loads[0]]["Q", "fall_transition"]
    with pytest.raises(MeasureError):
        running.compare(library, found)


# --------------------------------------------------------------
# Command
# --------------------------------------------------------------

def signoff_environment(monkeypatch, tmp_path, netlist=CASES / "ritog_tspc2.spice", **changes):
    values = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "typ_1p20V_25C",
              "SIGNOFF_RATE": "1e9"} | changes
    for name, value in values.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def no_run(folder, text):
    raise AssertionError("ngspice should not run")


def written_lib(tmp_path, **options):
    path = tmp_path / "ritog.lib"
    path.write_text(lib_text(**options))
    return path


def fake_runs(monkeypatch, scale):
    """grid_run that gives the tables back, but the entries in scale."""
    def grid_run(setting, library, rate, slew_value, loads, folder):
        found = measured_as(library, scale)
        return {load: found[slew_value, load] for load in loads}

    monkeypatch.setattr(running, "grid_run", grid_run)


def printed_figures(text):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)$", text, re.M)
        assert len(values) == 1
        found[name] = float(values[0])
    return found


@pytest.mark.parametrize("name, value", [("SIGNOFF_RATE", None), ("SIGNOFF_RATE", "fast"), ("SIGNOFF_RATE", "0"),
                                         ("SIGNOFF_RATE", "-1e9"), ("SIGNOFF_RATE", "inf"), ("SIGNOFF_CORNER", None),
                                         ("SIGNOFF_CORNER", "../typ_1p20V_25C"), ("SIGNOFF_DIR", None),
                                         ("SIGNOFF_VDD", "1.2 V"), ("SIGNOFF_NETLIST", None)])
def test_signoff_value_missing_or_garbled_fails(monkeypatch, tmp_path, capsys, name, value):
    signoff_environment(monkeypatch, tmp_path, **{name: value})
    monkeypatch.setattr(kit, "run", no_run)
    assert running.running_main(["ritog_tspc2", "--lib", str(written_lib(tmp_path))]) == 1
    printed = capsys.readouterr()
    assert "ritog running:" in printed.err and " = " not in printed.out


def test_signoff_corner_without_a_liberty_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, SIGNOFF_CORNER="nokit_1p20V_25C")
    monkeypatch.setattr(kit, "run", no_run)
    assert running.running_main(["ritog_tspc2"]) == 1
    assert "ritog_nokit_1p20V_25C.lib is missing" in capsys.readouterr().err


def test_signoff_run_prints_its_figures(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    fake_runs(monkeypatch, {("QN", "cell_fall", 0, 0): 1.06, ("Q", "rise_transition", 2, 1): 1.3})
    assert running.running_main(["ritog_tspc2", "--lib", str(written_lib(tmp_path))]) == 0
    printed = capsys.readouterr().out
    found = printed_figures(printed)
    # Q rise_transition 21 ps runs at 27.3 ps, 6.3 ps apart against a 2 ps limit
    assert found["outside"] == 2 and found["worst_excess_ps"] == pytest.approx(4.3, abs=1e-3)
    assert "worst CLK to Q rise_transition at 120 ps and 4 fF: table 21.0 ps, running 27.3 ps" in printed
    with open(tmp_path / "running" / "running.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 72 and sum(int(row["outside"]) for row in rows) == 2


def test_tables_that_hold_print_a_negative_excess(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    fake_runs(monkeypatch, {})
    assert running.running_main(["ritog_tspc2", "--lib", str(written_lib(tmp_path))]) == 0
    found = printed_figures(capsys.readouterr().out)
    assert found["outside"] == 0 and found["worst_excess_ps"] < 0


def test_failed_run_fails_the_command(monkeypatch, tmp_path, capsys):
    def failed(folder, text):
        raise kit.RunError("ngspice failed in the test")

    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(kit, "run", failed)
    assert running.running_main(["ritog_tspc2", "--lib", str(written_lib(tmp_path))]) == 1
    printed = capsys.readouterr()
    assert "ngspice failed" in printed.err and " = " not in printed.out


def test_run_without_its_waves_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(kit, "run", lambda folder, text: "")
    assert running.running_main(["ritog_tspc2", "--lib", str(written_lib(tmp_path))]) == 1
    assert "waves.txt is missing" in capsys.readouterr().err


def test_liberty_of_the_wrong_edge_fails_the_command(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(kit, "run", no_run)
    assert running.running_main(["ritog_tspc2", "--lib", str(written_lib(tmp_path, active="fall"))]) == 1
    assert "fall clock edge" in capsys.readouterr().err


@pytest.mark.parametrize("cell", ["ritog_tap", "nokit_tspc2"])
def test_other_cells_are_refused(monkeypatch, tmp_path, capsys, cell):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(kit, "run", no_run)
    assert running.running_main([cell]) == 1
    assert "is not a divider" in capsys.readouterr().err


@pytest.mark.parametrize("rate", ["0", "-1e9", "fast"])
def test_alone_a_bad_rate_fails(monkeypatch, tmp_path, capsys, rate):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(kit, "run", no_run)
    status = running.running_main(["ritog_tspc2", f"--rate={rate}", "--netlist", str(CASES / "ritog_tspc2.spice"),
                                   "--lib", str(written_lib(tmp_path))])
    assert status == 1 and "rate" in capsys.readouterr().err


def test_alone_an_unknown_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(kit, "run", no_run)
    assert running.running_main(["ritog_tspc2", "--corner", "nokit_1p20V_25C"]) == 1
    assert "no corner" in capsys.readouterr().err


def test_command_is_registered():
    assert cli.COMMANDS["running"][0] == "ritog.characterise.running"
