# ==============================================================
# test_divide.py  Divide criterion, rate search and second path
# ==============================================================

import math
from pathlib import Path

import pytest

from ritog.characterise import benches, divide, divider, kit
from ritog.characterise.waves import MeasureError, Waves

CASES = Path(__file__).parent / "cases" / "characterise"
VDD = 1.2
PERIOD = 250e-12          # input period
FIRST = 2 * PERIOD        # first clock edge
EDGE = 20e-12             # output edge, 0 to 100 %


def output(toggles, end, dip=None, edge=EDGE):
    """An output that toggles at the given times with straight edges; dip = (time, volts) pulls one sample."""
    time = [k * 1e-12 for k in range(int(end / 1e-12) + 1)]
    values = []
    for t in time:
        level = 0.0
        for k, at in enumerate(toggles):
            share = min(max((t - at) / edge + 0.5, 0.0), 1.0)
            level += share if k % 2 == 0 else -share
        values.append(VDD * min(max(level, 0.0), 1.0))
    if dip:
        index = round(dip[0] / 1e-12)
        values[index] = dip[1]
    return Waves(time, {"q": values})


def toggles(output_period=2 * PERIOD, count=30, delay=100e-12):
    return [FIRST + delay + k * output_period / 2 for k in range(count)]


def judged(waves):
    return divide.judge(waves, "q", VDD, PERIOD, FIRST)


END = FIRST + 32 * PERIOD


# --------------------------------------------------------------
# Criterion
# --------------------------------------------------------------

def test_clean_division_passes():
    assert judged(output(toggles(), END)) == (True, "")


def test_missed_edge_fails():
    edges = toggles()
    del edges[14]
    ok, why = judged(output(edges, END))
    assert not ok


def test_extra_edge_fails():
    edges = toggles()
    middle = (edges[13] + edges[14]) / 2
    edges = sorted(edges + [middle, middle + 40e-12])
    ok, why = judged(output(edges, END))
    assert not ok


def test_period_just_inside_one_percent():
    assert judged(output(toggles(2 * PERIOD * 1.009), END))[0]
    assert judged(output(toggles(2 * PERIOD * 0.991), END))[0]


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_period_just_past_one_percent(factor):
    ok, why = judged(output(toggles(2 * PERIOD * factor), END))
    assert not ok and "lasts" in why


def high_part(edges):
    """A time in the high window (0.1 to 0.4) of the second judged period."""
    rises = [at for k, at in enumerate(edges) if k % 2 == 0 and at > FIRST + 8 * PERIOD]
    return rises[1] + 0.25 * 2 * PERIOD


def test_high_level_just_above_ninety_percent():
    edges = toggles()
    assert judged(output(edges, END, dip=(high_part(edges), 0.901 * VDD)))[0]


def test_high_level_just_below_ninety_percent():
    edges = toggles()
    ok, why = judged(output(edges, END, dip=(high_part(edges), 0.899 * VDD)))
    assert not ok and "high part" in why


def test_low_level_just_below_ten_percent():
    edges = toggles()
    assert judged(output(edges, END, dip=(high_part(edges) + PERIOD, 0.099 * VDD)))[0]


def test_low_level_just_above_ten_percent():
    edges = toggles()
    ok, why = judged(output(edges, END, dip=(high_part(edges) + PERIOD, 0.101 * VDD)))
    assert not ok and "low part" in why


def test_too_short_a_run_fails():
    ok, why = judged(output(toggles(count=20), FIRST + 20 * PERIOD))
    assert not ok and "rises" in why


def test_flat_output_fails():
    ok, why = judged(output([], END))
    assert not ok


def test_slow_edges_miss_the_windows():
    # an edge longer than a quarter of the output period is still above 10 % at 0.6 of it
    assert judged(output(toggles(), END, edge=0.24 * 2 * PERIOD))[0]
    assert not judged(output(toggles(), END, edge=0.26 * 2 * PERIOD))[0]


# --------------------------------------------------------------
# Levels in the windows
# --------------------------------------------------------------

def levels(waves):
    return divide.levels(waves, "q", VDD, PERIOD, FIRST)


def test_levels_of_a_clean_output():
    high, low = levels(output(toggles(), END))
    assert high == pytest.approx(1.0) and low == pytest.approx(0.0)


def test_levels_take_the_lowest_dip_of_the_judged_periods():
    edges = toggles()
    high, low = levels(output(edges, END, dip=(high_part(edges), 0.93 * VDD)))
    assert high == pytest.approx(0.93, abs=1e-6) and low == pytest.approx(0.0)
    high, low = levels(output(edges, END, dip=(high_part(edges) + PERIOD, 0.07 * VDD)))
    assert high == pytest.approx(1.0) and low == pytest.approx(0.07, abs=1e-6)


@pytest.mark.parametrize("second, third", [(0.95, 0.93), (0.93, 0.95)])
def test_levels_take_the_deeper_of_two_dips_in_either_order(second, third):
    edges = toggles()
    waves = output(edges, END, dip=(high_part(edges), second * VDD))
    waves.columns["q"][round((high_part(edges) + 2 * PERIOD) / 1e-12)] = third * VDD
    assert levels(waves)[0] == pytest.approx(0.93, abs=1e-6)


def test_levels_of_too_short_a_run_are_none():
    assert levels(output(toggles(count=20), FIRST + 20 * PERIOD)) is None


@pytest.mark.parametrize("found", [[(0.95, 0.02), (0.91, 0.08)], [(0.91, 0.08), (0.95, 0.02)]])
def test_worst_levels_in_both_orders(found):
    assert divide.worst_levels(found) == (0.91, 0.08)


def test_worst_levels_pair_the_least_high_with_the_greatest_low():
    assert divide.worst_levels([(0.91, 0.02), (0.95, 0.08)]) == (0.91, 0.08)
    assert divide.worst_levels([(0.95, 0.08), (0.91, 0.02)]) == (0.91, 0.08)


@pytest.mark.parametrize("found", [[], [(0.95, 0.02), None], [None, (0.95, 0.02)]])
def test_worst_levels_need_every_output(found):
    assert divide.worst_levels(found) is None


def test_missing_run_output_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "run", lambda folder, text: "")
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=CASES / "ritog_tff2.spice")
    setting = divide.Setting(VDD, "* no models", cell)
    with pytest.raises(MeasureError):
        divide.divides(setting, tmp_path, 3.7e9)


def test_garbled_run_output_is_an_error(monkeypatch, tmp_path):
    def run(folder, text):
        (Path(folder) / "waves.txt").write_text("0 0 0 0 0 0\n1e-9 garbled 1e-9 0 1e-9 0\n")
        return ""

    monkeypatch.setattr(kit, "run", run)
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=CASES / "ritog_tff2.spice")
    with pytest.raises(MeasureError):
        divide.divides(divide.Setting(VDD, "* no models", cell), tmp_path, 3.7e9)


# --------------------------------------------------------------
# Decks
# --------------------------------------------------------------

@pytest.mark.parametrize("share", [0, -0.1, 0.51])
def test_clock_edge_must_fit_the_period(share):
    with pytest.raises(divider.CharacteriseError):
        divide.clock_edges(PERIOD, share, FIRST)


def test_power_up_ramps_the_supply_and_sets_no_state():
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=CASES / "ritog_tff2.spice")
    text, first, end = divide.divide_deck(divide.Setting(VDD, "* models", cell), PERIOD, 0.25, None, {"q": 1e-14}, "power-up")
    assert "vvdd vdd 0 pwl(0 0" in text and ".ic" not in text and " uic" in text
    assert first == pytest.approx(2 * PERIOD + 0.125 * PERIOD)
    assert end == pytest.approx(30 * PERIOD)


def test_power_up_check_stops_before_the_first_edge():
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=CASES / "ritog_tff2.spice")
    text, first, end = divide.divide_deck(divide.Setting(VDD, "* models", cell), PERIOD, 0.25, None, {"q": 1e-14},
                                          "power-up", cycles=0)
    assert end == pytest.approx(2 * PERIOD) and first > end
    assert f"vclk clk 0 pwl(0 0 {end:.12g} 0)" in text


def test_state_one_inverts_the_start_nets():
    cell = divider.read_cell("ritog_tff2", config=CASES / "start.toml", netlist=CASES / "ritog_tff2.spice")
    text, _, _ = divide.divide_deck(divide.Setting(VDD, "* models", cell), PERIOD, 0.25, 1, {"q": 1e-14}, "state 1")
    assert ".ic v(xdut.ma)=1.2" in text and ".ic v(xdut.mb)=0" in text and " uic" not in text


# --------------------------------------------------------------
# Rate search and second path
# --------------------------------------------------------------

def test_search_ends_next_to_the_edge_of_working():
    edge = 4.1e9
    found, note = divide.search(lambda rate: rate <= edge, 3.7e9)
    step = (divide.SEARCH_HIGH / divide.SEARCH_LOW) ** (0.5 ** divide.SEARCH_STEPS)
    assert edge / step <= found <= edge and note == ""


def test_search_refuses_a_divider_that_fails_at_its_bottom():
    with pytest.raises(MeasureError):
        divide.search(lambda rate: False, 3.7e9)


def test_search_says_when_it_reaches_its_top():
    found, note = divide.search(lambda rate: True, 3.7e9)
    assert found == pytest.approx(3 * 3.7e9) and note


@pytest.mark.parametrize("first, second", [(4e9, 2e9), (2e9, 4e9), (4e9, 8e9), (8e9, 4e9)])
def test_agreement_refuses_a_halved_or_doubled_rate(first, second):
    assert not divide.agree(first, second)


@pytest.mark.parametrize("first, second", [(3.0e9, 4.49e9), (4.49e9, 3.0e9)])
def test_agreement_inside_its_factor(first, second):
    assert divide.agree(first, second)


@pytest.mark.parametrize("first, second", [(3.0e9, 4.51e9), (4.51e9, 3.0e9), (0.0, 3e9), (math.inf, 3e9)])
def test_agreement_past_its_factor(first, second):
    assert not divide.agree(first, second)


def test_open_loop_moves_the_feedback_inverter():
    text = divide.open_loop((CASES / "ritog_tff2.spice").read_text(), "ritog_tff2", "d")
    assert "X6 d_open s2 VSS VSS" in text
    assert "X2 ma ckp d VSS" in text


def test_open_loop_refuses_a_net_without_an_inverter():
    with pytest.raises(MeasureError):
        divide.open_loop((CASES / "ritog_tff2.spice").read_text(), "ritog_tff2", "ma")


# --------------------------------------------------------------
# Command
# --------------------------------------------------------------

@pytest.mark.parametrize("text, state", [(None, None), ("", None), ("0", 0), ("1.0", 1)])
def test_start_state(text, state):
    assert benches.state_of(text) == state


@pytest.mark.parametrize("text", ["2", "one"])
def test_start_state_refused(text):
    with pytest.raises(divider.CharacteriseError):
        benches.state_of(text)


def test_unknown_bench():
    with pytest.raises(divider.CharacteriseError):
        benches.cell_of("divide_nokit")


def test_bench_without_the_corner_from_signoff(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert benches.bench_main(["divide_tff2"]) == 1
    assert "divides" not in capsys.readouterr().out
