"""ngspice runs of benches"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "runs"

KITS = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
OPTIONS = "gmin=1e-15 abstol=1e-15"
TIMEOUT = 1800

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)(.*)$")
TRAILER = re.compile(r"(\s+\w+=\s*\S+)*\s*")
ERROR = re.compile(r"^\s*(error|fatal)\b|^\s*warning from checkvalid", re.IGNORECASE)
NAME = re.compile(r"^[A-Za-z_]\w*$")


class SpiceError(RuntimeError):
    """A run that gave no trustworthy figures"""

    def __init__(self, message, folder=None, log=""):
        super().__init__(message)
        self.folder = folder
        self.log = log


@dataclass
class Result:
    """Figures, run folder and log of a run"""

    figures: dict
    folder: Path
    log: str


def models(kit, corner, mismatch):
    """Return the .lib line of a kit's corner section"""
    if kit not in KITS:
        raise SpiceError(f"unknown kit {kit!r}, known kits: {', '.join(KITS)}")
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}, known corners: {', '.join(CORNERS)}")
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set, point it at the folder that holds the kits")
    library = Path(os.environ["PDK_ROOT"]) / KITS[kit]
    if not library.is_file():
        raise SpiceError(f"model library of kit {kit} not found at {library}")
    section = f"{corner}_mm" if mismatch else corner
    return f".lib {library} {section}"


def read_deck(deck):
    """Return the deck's lines, from a Path or from text"""
    if isinstance(deck, Path):
        if not deck.is_file():
            raise SpiceError(f"deck {deck} not found")
        deck = deck.read_text()
    lines = deck.splitlines()
    if len(lines) < 2:
        raise SpiceError("deck text holds no more than a title line, pass a Path to read a file")
    if lines[0].lstrip().startswith("."):
        raise SpiceError(f"deck starts with {lines[0]!r} instead of a title line")
    return lines


def subcircuits(lines):
    """Return the names of the subcircuits defined in lines"""
    return {line.split()[1].lower() for line in lines
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def body(lines, cells):
    """Strip the title, .end and the deck's copies of the given cells"""
    kept = []
    dropping = False
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".end":
            break
        if keyword in (".lib", ".temp"):
            raise SpiceError(f"deck sets {line.strip()!r} itself, the runner supplies models and temperature")
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            dropping = True
        if not dropping:
            kept.append(line)
        if dropping and keyword == ".ends":
            dropping = False
    return kept


def parameters(params):
    """Return .param lines for a dict of parameters"""
    lines = []
    for name, value in params.items():
        if not NAME.match(name):
            raise SpiceError(f"parameter name {name!r} is not a SPICE name")
        lines.append(f".param {name}={value!r}" if isinstance(value, float) else f".param {name}={value}")
    return lines


def figures(log):
    """Parse "name = number" lines of a log"""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text, trailer = match.groups()
        if not TRAILER.fullmatch(trailer):
            raise SpiceError(f"cannot read {line.strip()!r} as a figure")
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"cannot read the value of {name} in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{name} is not a finite number in {line.strip()!r}")
        if name in found:
            raise SpiceError(f"{name} is printed twice")
        found[name] = value
    return found


def last_error(log):
    """Return the first error line of a log, or its last line"""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    errors = [line for line in lines if ERROR.match(line)]
    if errors:
        return errors[0]
    return lines[-1] if lines else "no output"


def run(deck, corner="tt", temp=27, params=None, cells=(), expect=(), kit="sky130",
        mismatch=False, seed=None, folder=None, timeout=TIMEOUT):
    """Run a deck in ngspice and return its figures

    deck is a Path to a deck file or the deck's text. cells are netlist files whose
    subcircuits replace the deck's own copies. expect names the figures the run must print.
    """
    params = dict(params or {})

    # Check the request before touching the disk
    library = models(kit, corner, mismatch)
    if mismatch and seed is None:
        raise SpiceError("a mismatch run needs a fixed seed")
    lines = read_deck(deck)
    cell_lines = []
    for cell in map(Path, cells):
        if not cell.is_file():
            raise SpiceError(f"cell netlist {cell} not found")
        cell_lines += cell.read_text().splitlines()
    names = subcircuits(cell_lines)
    if cells and not names:
        raise SpiceError(f"no subcircuit in cell netlists {', '.join(map(str, cells))}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice not found on PATH")

    # Write the wrapper deck in a fresh run folder
    parent = Path(folder) if folder else RUNS
    parent.mkdir(parents=True, exist_ok=True)
    where = Path(tempfile.mkdtemp(prefix="run_", dir=parent))
    header = [lines[0], library, f".option {OPTIONS}"]
    if mismatch:
        header.append(f".option seed={int(seed)}")
    header.append(f".temp {temp}")
    header += parameters(params)
    if cell_lines:
        (where / "cells.spice").write_text("\n".join(cell_lines) + "\n")
        header.append(".include cells.spice")
    # Repeat the parameters after the body, because the last .param of a name wins over the deck's default
    wrapper = header + body(lines, names) + parameters(params) + [".end"]
    (where / "run.sp").write_text("\n".join(wrapper) + "\n")
    (where / ".spiceinit").write_text(SPICEINIT)

    # Run one single-threaded ngspice
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", "run.sp"], cwd=where, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran over {timeout} s in {where}", where) from None
    log = done.stdout + done.stderr
    (where / "run.log").write_text(log)

    # Refuse any sign of failure
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} in {where}: {last_error(log)}", where, log)
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if errors:
        raise SpiceError(f"ngspice reported an error in {where}: {errors[0]}", where, log)
    try:
        found = figures(done.stdout)
    except SpiceError as error:
        raise SpiceError(f"{error} in {where / 'run.log'}", where, log) from None
    missing = [name for name in expect if name not in found]
    if missing:
        raise SpiceError(f"figures {', '.join(missing)} missing from {where / 'run.log'}", where, log)
    return Result(found, where, log)

