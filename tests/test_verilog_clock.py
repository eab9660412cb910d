# ==============================================================
# test_verilog_clock.py  Divider models against a testbench clock
# ==============================================================

import re
import shutil
import subprocess

import pytest

from ritog import ROOT
from ritog.slices import DIVIDERS

MODELS = ROOT / "verilog" / "ritog.v"
CHANGES = 6               # clock changes, three of each sense
ACTIVE = {"rise": "01", "fall": "10"}


def bench(cell, level):
    """A testbench whose clock register starts at level. It prints Q and QN before the first clock change,
    then after each change the clock's step, Q, QN and how often Q moved."""
    return f"""`timescale 1ns/1ps
module clock_bench;
  reg clk = 1'b{level};
  wire q, qn;
  integer moves = 0;
  integer k;

  {cell} dut (.CLK(clk), .Q(q), .QN(qn));

  always @(q)
    if ($time > 0) moves = moves + 1;

  initial begin
    #1 $display("START %b %b", q, qn);
    moves = 0;
    for (k = 0; k < {CHANGES}; k = k + 1) begin
      #4 clk = ~clk;
      #1 $display("STEP %b%b %b %b %0d", ~clk, clk, q, qn, moves);
      moves = 0;
    end
    $finish;
  end
endmodule
"""


def simulate(models, cell, level, folder, standard):
    """[(kind, words)] of the lines that the testbench prints."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    (folder / "bench.v").write_text(bench(cell, level))
    (folder / "models.v").write_text(models)
    done = subprocess.run(["iverilog", standard, "-gspecify", "-s", "clock_bench", "-o", "bench.vvp", "bench.v", "models.v"],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = re.findall(r"^(START|STEP) (.*)$", done.stdout, re.M)
    assert len(found) == 1 + CHANGES, done.stdout
    return [(kind, words.split()) for kind, words in found]


def judge(rows, active):
    """Why the printed lines break the model's rules, or an empty string."""
    (_, (q, qn)), *steps = rows
    if (q, qn) != ("0", "1"):
        return f"Q {q} and QN {qn} before the first clock edge"
    state, toggles = 0, 0
    for step, q, qn, moves in (words for _, words in steps):
        wanted = 1 if step == active else 0
        if int(moves) != wanted:
            return f"Q moved {moves} times on the clock step {step}"
        state ^= wanted
        toggles += wanted
        if (q, qn) != (str(state), str(1 - state)):
            return f"Q {q} and QN {qn} after the clock step {step}, state {state} expected"
    if toggles != 3:
        return f"{toggles} active edges, 3 expected"
    return ""


# --------------------------------------------------------------
# Committed models
# --------------------------------------------------------------

CASES = [(cell, 0) for cell in DIVIDERS] + [(cell, 1) for cell, edge in DIVIDERS.items() if edge == "rise"]


@pytest.mark.parametrize("standard", ["-g2005", "-g2012"])
@pytest.mark.parametrize("cell, level", CASES)
def test_first_clock_value_toggles_nothing(tmp_path, cell, level, standard):
    rows = simulate(MODELS.read_text(), cell, level, tmp_path, standard)
    assert judge(rows, ACTIVE[DIVIDERS[cell]]) == ""


# --------------------------------------------------------------
# The check itself
# --------------------------------------------------------------

def always_model(models, cell):
    """The cell's model with its state bit in an always block on the clock edge, as before the primitive."""
    edge = "negedge" if DIVIDERS[cell] == "fall" else "posedge"
    module = re.search(rf"module {cell} \(.*?endmodule", models, re.S)[0]
    changed = re.sub(r"  wire state;\n\n  ritog_toggle_\w+ toggle \(state, CLK\);",
                     f"  reg state;\n  initial state = 1'b0;\n\n  always @({edge} CLK)\n    state <= ~state;", module)
    assert changed != module
    return models.replace(module, changed)


@pytest.mark.parametrize("cell, level", [("ritog_tff2", 0), ("ritog_tspc2", 1)])
def test_an_edge_out_of_x_is_caught(tmp_path, cell, level):
    rows = simulate(always_model(MODELS.read_text(), cell), cell, level, tmp_path, "-g2005")
    assert "before the first clock edge" in judge(rows, ACTIVE[DIVIDERS[cell]])


def run(*steps, start=("0", "1")):
    return [("START", list(start))] + [("STEP", step.split()) for step in steps]


CLEAN = ("01 0 1 0", "10 1 0 1", "01 1 0 0", "10 0 1 1", "01 0 1 0", "10 1 0 1")


def test_judge_passes_a_clean_run():
    assert judge(run(*CLEAN), "10") == ""


@pytest.mark.parametrize("rows, why", [
    (run(*CLEAN, start=("x", "x")), "before the first clock edge"),
    (run(*CLEAN, start=("1", "0")), "before the first clock edge"),
    (run("01 0 1 0", "10 1 0 2", *CLEAN[2:]), "moved 2 times"),
    (run("01 0 1 0", "10 0 1 0", *CLEAN[2:]), "moved 0 times"),
    (run("01 1 0 1", *CLEAN[1:]), "moved 1 times"),
    (run("01 0 1 0", "10 1 1 1", *CLEAN[2:]), "QN 1 after"),
    (run(*CLEAN[:4]), "2 active edges"),
])
def test_judge_refuses_a_broken_run(rows, why):
    assert why in judge(rows, "10")


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="iverilog is not on PATH"):
        simulate(MODELS.read_text(), "ritog_tff2", 0, tmp_path, "-g2005")
