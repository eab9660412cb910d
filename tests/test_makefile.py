# ==============================================================
# test_makefile.py  When make characterises the Liberty again
# ==============================================================

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("netlist", "characteriser", "lef", "kit")


def planned(tmp_path, times):
    """What make liberty would run, with each file at its time in times; a file missing from times is absent."""
    files = {name: tmp_path / name for name in ("lib", *SOURCES)}
    for name, path in files.items():
        if name in times:
            path.write_text(name)
            os.utime(path, (times[name], times[name]))
    done = subprocess.run(["make", "-n", "-C", str(ROOT), "liberty", f"BUILT_LIBS={files['lib']}",
                           f"NETLISTS={files['netlist']}", f"CHARACTERISER={files['characteriser']}",
                           f"BUILT_LEF={files['lef']}", f"KIT_STAMP={files['kit']}", "CHARACTERISED=ritog_tff2"],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_liberty_newer_than_its_sources_is_kept(tmp_path):
    code, plan = planned(tmp_path, {"lib": 2000, "netlist": 1999, "characteriser": 1000, "lef": 1000, "kit": 1000})
    assert code == 0 and "ritog lib" not in plan


@pytest.mark.parametrize("source", SOURCES)
def test_liberty_older_than_a_source_is_made_again(tmp_path, source):
    times = {"lib": 2000, "netlist": 1000, "characteriser": 1000, "lef": 1000, "kit": 1000} | {source: 2001}
    code, plan = planned(tmp_path, times)
    assert code == 0 and "ritog lib" in plan


def test_missing_liberty_is_made(tmp_path):
    code, plan = planned(tmp_path, {"netlist": 1000, "characteriser": 1000, "lef": 1000, "kit": 1000})
    assert code == 0 and "ritog lib" in plan


def test_missing_netlist_stops_make(tmp_path):
    code, plan = planned(tmp_path, {"lib": 2000, "characteriser": 1000, "lef": 1000, "kit": 1000})
    assert code != 0 and "ritog lib" not in plan


# --------------------------------------------------------------
# Generated files keep their time when unchanged
# --------------------------------------------------------------

def test_unchanged_file_keeps_its_time(tmp_path):
    from ritog.files import replace
    path = tmp_path / "ritog.lef"
    replace("MACRO a\n", path)
    os.utime(path, (1000, 1000))
    replace("MACRO a\n", path)
    assert path.stat().st_mtime == 1000
    replace("MACRO b\n", path)
    assert path.stat().st_mtime > 1000 and path.read_text() == "MACRO b\n"


# --------------------------------------------------------------
# What the Liberty is made from
# --------------------------------------------------------------

def test_liberty_rule_lists_every_source():
    done = subprocess.run(["make", "-pn", "-C", str(ROOT), "liberty"], capture_output=True, text=True)
    rules = [line for line in done.stdout.splitlines() if line.startswith("build/lib/ritog_typ_1p20V_25C.lib:")]
    assert len(rules) == 1
    sources = set(rules[0].split(":", 1)[1].split())
    wanted = {"signoff/ritog.toml", "signoff/ritog.limits.toml", "ritog/views/liberty.py", "ritog/slices/__init__.py",
              "build/lef/ritog.lef", "build/kit.stamp", "build/extracted/ritog_tff2.spice",
              "build/extracted/ritog_tspc2.spice"}
    wanted |= {path.relative_to(ROOT).as_posix() for path in (ROOT / "ritog" / "characterise").glob("*.py")}
    assert wanted <= sources
