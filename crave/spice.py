"""ngspice runs of benches"""

import functools
import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from spicelib.simulators.ngspice_simulator import NGspiceSimulator
from spicelib.sim.simulator import SpiceSimulatorError

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "runs"
LIMITS = ROOT / "signoff" / "crave8t.limits.toml"

KITS = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNERS = PROCESSES
ROOM = 27
OPTIONS = "gmin=1e-15 abstol=1e-15"
TIMEOUT = 1800

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)(.*)$")
TRAILER = re.compile(r"(\s+\w+=\s*\S+)*\s*")
ERROR = re.compile(r"^\s*(error|fatal)\b|^\s*warning from checkvalid", re.IGNORECASE)
LOST = re.compile(r"^\s*No \.measure possible", re.IGNORECASE)
FALLBACK = re.compile(r"^\s*Note: Transient op started", re.IGNORECASE)
REPORT = re.compile(r"^\s*(Total (analysis|elapsed) time|Total DRAM available|DRAM currently available"
                    r"|(Maximum|Current) ngspice program size|Shared ngspice pages|Text \(code\) pages"
                    r"|Stack|Library pages)\b[^=]*=")
NAME = re.compile(r"^[A-Za-z_]\w*$")

MEASURES = (".meas", ".measure")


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


class Corner(NamedTuple):
    """A locked corner of the limits file"""

    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """Return the locked corners of a limits file, in the file's order"""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"limits file {path} not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"cannot read limits file {path}: {error}") from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpiceError(f"limits file {path} locks no [[corner]]")

    # Check each corner before handing it out
    found = []
    for index, entry in enumerate(entries, 1):
        where = f"corner {index} of {path}"
        if not isinstance(entry, dict):
            raise SpiceError(f"{where} is not a table")
        missing = [key for key in Corner._fields if key not in entry]
        if missing:
            raise SpiceError(f"{where} lacks {', '.join(missing)}")
        name, process, vdd, temp = (entry[key] for key in Corner._fields)
        if not isinstance(name, str) or not NAME.match(name):
            raise SpiceError(f"{where} has the name {name!r}, which is not a plain name")
        if process not in PROCESSES:
            raise SpiceError(f"corner {name} of {path} has process {process!r}, "
                             f"known processes: {', '.join(PROCESSES)}")
        for key, value in (("vdd", vdd), ("temp", temp)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiceError(f"corner {name} of {path} has {key} = {value!r}, which is not a number")
        if vdd <= 0:
            raise SpiceError(f"corner {name} of {path} has a supply of {vdd} V")
        if name in (corner.name for corner in found):
            raise SpiceError(f"corner {name} is locked twice in {path}")
        found.append(Corner(name, process, vdd, temp))
    return tuple(found)


def condition(corner, temp=None, limits=LIMITS):
    """Return the process and temperature of a process name or a locked corner

    A process name runs at temp, 27 C if none is given. A locked corner sets its own
    temperature, so a temp given with it raises. tt is read as the process, which the
    locked tt corner matches at 27 C.
    """
    if corner in PROCESSES:
        return corner, ROOM if temp is None else temp
    locked = {entry.name: entry for entry in corners(limits)}
    if corner not in locked:
        known = list(dict.fromkeys(PROCESSES + tuple(locked)))
        raise SpiceError(f"unknown corner {corner!r}, known corners: {', '.join(known)}")
    entry = locked[corner]
    if temp is not None:
        raise SpiceError(f"corner {corner} sets its own temperature of {entry.temp:g} C, "
                         f"which conflicts with temp={temp!r}; leave temp out or give a process name")
    return entry.process, entry.temp


def models(kit, corner, mismatch):
    """Return the .lib line of a kit's corner section"""
    if kit not in KITS:
        raise SpiceError(f"unknown kit {kit!r}, known kits: {', '.join(KITS)}")
    if corner not in PROCESSES:
        raise SpiceError(f"unknown corner {corner!r}, known corners: {', '.join(PROCESSES)}")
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
    # Put in the project's root for $ROOT, as signoff does
    lines = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), deck).splitlines()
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


def refuse_measure_cards(lines):
    """Refuse .meas cards, which ngspice drops in batch mode under spicelib's -r rawfile

    spicelib always starts ngspice with -r, and ngspice then refuses every .meas card
    ("No .measure possible in batch mode (-b) with -r rawfile set!"). The meas command of
    a control block is not affected, so a deck must measure there.
    """
    for line in lines:
        words = line.split()
        if words and words[0].lower() in MEASURES:
            raise SpiceError(f"deck has the card {line.strip()!r}, which ngspice drops under spicelib's "
                             "-r rawfile, so write it as a meas command in the .control block")
    return lines


def parameters(params):
    """Return .param lines for a dict of parameters"""
    lines = []
    for name, value in params.items():
        if not NAME.match(name):
            raise SpiceError(f"parameter name {name!r} is not a SPICE name")
        lines.append(f".param {name}={value!r}" if isinstance(value, float) else f".param {name}={value}")
    return lines


def figures(log):
    """Parse "name = number" lines of a log

    ngspice's closing resource report ("Stack = 0 bytes." and the like) is skipped. It went
    to stderr once, but spicelib's -o writes stdout and stderr of ngspice into one log.
    """
    found = {}
    for line in log.splitlines():
        if REPORT.match(line):
            continue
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


@functools.cache
def simulator(ngspice, env):
    """Return a spicelib simulator bound to one ngspice executable

    spicelib picks its ngspice once at import and starts it without an environment of
    its own, so the executable is bound here and OMP_NUM_THREADS goes in through env.
    Its compatibility switch (-D ngbehavior) is dropped so that the run folder's
    .spiceinit alone sets the mode.
    """
    class Ngspice(NGspiceSimulator):
        spice_exe = [env, "OMP_NUM_THREADS=1", ngspice]
        process_name = Path(ngspice).name

    Ngspice.set_compatibility_mode(None)
    return Ngspice


def run(deck, corner="tt", temp=None, params=None, cells=(), expect=(), kit="sky130",
        mismatch=False, seed=None, folder=None, timeout=TIMEOUT):
    """Run a deck in ngspice and return its figures

    deck is a Path to a deck file or the deck's text. corner is a process name (tt, ss,
    ff, sf, fs), run at temp or 27 C, or a locked corner of the limits file, which sets
    the temperature itself. cells are netlist files whose subcircuits replace the deck's
    own copies. expect names the figures the run must print.
    """
    params = dict(params or {})

    # Check the request before touching the disk
    process, temp = condition(corner, temp)
    library = models(kit, process, mismatch)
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
    env = shutil.which("env")
    if env is None:
        raise SpiceError("env not found on PATH, it starts ngspice with one thread")

    # Write the wrapper deck in a fresh run folder
    parent = Path(folder).resolve() if folder else RUNS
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
    wrapper = header + refuse_measure_cards(body(lines, names)) + parameters(params) + [".end"]
    netlist = where / "run.sp"
    netlist.write_text("\n".join(wrapper) + "\n")
    (where / ".spiceinit").write_text(SPICEINIT)

    # Run one single-threaded ngspice through spicelib
    try:
        code = simulator(ngspice, env).run(netlist, timeout=timeout, cwd=where, exe_log=True)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran over {timeout} s in {where}", where) from None
    except (SpiceSimulatorError, OSError) as error:
        raise SpiceError(f"cannot start ngspice through spicelib in {where}: {error}", where) from None

    # Read the batch output (-o run.log) after the console (run.exe.log)
    console = netlist.with_suffix(".exe.log")
    output = netlist.with_suffix(".log")
    batch = output.read_text(errors="replace") if output.is_file() else ""
    log = (console.read_text(errors="replace") if console.is_file() else "") + batch

    # Refuse any sign of failure
    if code != 0:
        raise SpiceError(f"ngspice exited with {code} in {where}: {last_error(log)}", where, log)
    if not output.is_file():
        raise SpiceError(f"ngspice wrote no log {output}", where, log)
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if errors:
        raise SpiceError(f"ngspice reported an error in {where}: {errors[0]}", where, log)
    lost = [line.strip() for line in log.splitlines() if LOST.match(line)]
    if lost:
        raise SpiceError(f"ngspice dropped measures in {where}: {lost[0]}", where, log)

    # Refuse an operating point from the transient fallback, which can leave a node unsettled
    if any(FALLBACK.match(line) for line in log.splitlines()):
        raise SpiceError(f"ngspice found an operating point in {where} only by its transient fallback "
                         "(\"Transient op started\"), so a node may float or be unsettled", where, log)
    try:
        found = figures(batch)
    except SpiceError as error:
        raise SpiceError(f"{error} in {output}", where, log) from None
    missing = [name for name in expect if name not in found]
    if missing:
        raise SpiceError(f"figures {', '.join(missing)} missing from {output}", where, log)
    return Result(found, where, log)
