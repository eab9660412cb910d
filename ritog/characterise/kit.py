# ==============================================================
# kit.py  Corners, model cards and ngspice runs
# ==============================================================

import dataclasses
import hashlib
import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

from ritog import ROOT
from ritog.files import replace

LIMITS = ROOT / "signoff" / "ritog.limits.toml"


class RunError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: tuple = ()

    def param(self, name):
        found = dict(self.params)
        if name not in found:
            raise RunError(f"corner {self.name} has no parameter {name}")
        return float(found[name])


def corners(path=LIMITS):
    """The specification's corners, in its order."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RunError(f"cannot read the corners of {path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                                tuple(entry.get("params", {}).items())))
        except (KeyError, TypeError, ValueError) as error:
            raise RunError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
    if not found:
        raise RunError(f"{path} names no corner")
    return found


def corner(name, path=LIMITS):
    for found in corners(path):
        if found.name == name:
            return found
    raise RunError(f"no corner {name} in {path}")


# --------------------------------------------------------------
# Model cards
# --------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise RunError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root)


def models(corner):
    """The kit's model sections for the corner, as signoff loads them."""
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}", "DIO": f"dio_{diode}"}
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    lines.append(f".include {folder}/sg13g2_bondpad.lib")
    return lines


def header(corner, seed=1):
    return "\n".join(models(corner) + [f".option seed={seed}", f".temp {corner.temp:g}",
                                       f".param vdd={corner.vdd:g}"]) + "\n"


def spiceinit():
    """One thread a run, and the kit's compiled device models."""
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise RunError("the kit has no compiled OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def fingerprint():
    """Text that changes with PDK_ROOT, the kit's model cards and compiled device models, and the ngspice
    that runs them, since a Liberty file depends on all of them."""
    root = pdk_root()
    folder = root / "ihp-sg13g2/libs.tech/ngspice"
    files = sorted(path for path in (folder / "models").rglob("*") if path.is_file())
    files += sorted((folder / "osdi").glob("*.osdi"))
    if not files:
        raise RunError(f"{folder} holds no model files")
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.relative_to(root).as_posix().encode() + b"\0" + path.read_bytes())
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    version = [line.strip("* ") for line in done.stdout.splitlines() if "ngspice-" in line]
    if done.returncode or not version:
        raise RunError("ngspice --version gives no version")
    return f"PDK_ROOT {root}\nmodels {digest.hexdigest()}\nngspice {version[0]}\n"


# --------------------------------------------------------------
# Runs
# --------------------------------------------------------------

# Log lines that void a run. A timestep failure is among them.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|is not a valid .* line, ignored|"
                   r"^Undefined parameter|^Too (few|many) parameters for subcircuit", re.M)


def run(folder, deck):
    """Runs deck (its text, title line first) in folder; returns the log. The run's CPU time is added to
    the calling thread's count. No wall-clock limit is set: a deck is bounded by its own steps and cycles."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    replace(spiceinit(), folder / ".spiceinit")
    replace(deck, folder / "run.sp")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log_path = folder / "run.log"
    try:
        with open(log_path, "w") as log_file:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=log_file, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    _count.seconds = cpu_seconds() + usage.ru_utime + usage.ru_stime
    log = log_path.read_text(errors="replace")
    if process.returncode or (found := ERROR.search(log)):
        why = found[0].strip() if process.returncode == 0 else f"exit code {process.returncode}"
        raise RunError(f"ngspice failed in {folder}: {why}")
    return log


# CPU seconds of the runs that each thread has made
_count = threading.local()


def cpu_seconds():
    return getattr(_count, "seconds", 0.0)
