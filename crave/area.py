"""Cell area of crave8t from its layout script"""

import math
import numbers
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db

from crave.sizing import PAIRS, ROOT

SCRIPT = ROOT / "layout/crave8t.tcl"
CELL = "crave8t"
TIMEOUT = 300

# Variable stems of each device pair in the layout script
STEMS = {"pull_up": "pullup", "pull_down": "pulldown", "access": "access", "read": "read"}

# Take the gate width from difftap.2 of the kit's DRC deck, because Magic's diffusion rule allows 0.15 um
MINIMUM_W = 0.42
MINIMUM_L = 0.15
GRID = 0.005

DEFAULT = re.compile(r"^if \{!\[info exists (\w+)\]\} \{ set (\w+) (\S+) \}$")


class AreaError(ValueError):
    """A cell area that cannot be read"""


@dataclass
class Area:
    """Bounding box of a layout run, in um and um2"""

    width_um: float
    height_um: float
    area_um2: float
    folder: Path


def check_sizes(sizes):
    """Return the W/L of each device pair as floats, or refuse a size that the kit cannot make"""
    if not isinstance(sizes, dict):
        raise AreaError(f"sizes {sizes!r} must map each device pair to its W/L in um")
    unknown = sorted(set(sizes) - set(PAIRS), key=str)
    if unknown:
        raise AreaError(f"unknown device pairs {', '.join(map(repr, unknown))}, known: {', '.join(PAIRS)}")
    checked = {}
    for pair in PAIRS:
        if pair not in sizes:
            raise AreaError(f"{pair}: no W/L given")
        size = sizes[pair]
        if not isinstance(size, (tuple, list)) or len(size) != 2:
            raise AreaError(f"{pair}: {size!r} is not a W/L pair in um")
        for name, value, minimum in (("width", size[0], MINIMUM_W), ("length", size[1], MINIMUM_L)):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
                    or value <= 0:
                raise AreaError(f"{pair}: {name} {value!r} is not a positive finite number of um")
            if value < minimum - GRID / 100:
                raise AreaError(f"{pair}: {name} {value:g} um is under the kit's minimum of {minimum:g} um")
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise AreaError(f"{pair}: {name} {value:g} um is off the {GRID:g} um manufacturing grid")
        checked[pair] = (float(size[0]), float(size[1]))
    return checked


def committed_sizes(script=SCRIPT):
    """Read the default W/L of each device pair from the layout script"""
    if not Path(script).is_file():
        raise AreaError(f"layout script {script} not found")
    values = {}
    for line in Path(script).read_text().splitlines():
        match = DEFAULT.match(line.strip())
        if match and match.group(1) == match.group(2):
            values[match.group(1)] = match.group(3)
    sizes = {}
    for pair, stem in STEMS.items():
        found = []
        for name in (f"{stem}_w", f"{stem}_l"):
            if name not in values:
                raise AreaError(f"layout script {script} sets no default {name}")
            try:
                found.append(float(values[name]))
            except ValueError:
                raise AreaError(f"layout script {script} sets {name} to {values[name]!r}, not a number") from None
        sizes[pair] = tuple(found)
    return check_sizes(sizes)


def bounding_box(gds):
    """Return the width and height in um of the single top cell of a GDS"""
    layout = klayout.db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AreaError(f"cannot read {gds}: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [CELL]:
        raise AreaError(f"{gds} has top cells {tops}, {CELL} alone expected")
    box = layout.top_cell().bbox()
    if box.empty():
        raise AreaError(f"{gds} holds an empty {CELL}")
    return box.width() * layout.dbu, box.height() * layout.dbu


def cell_area(sizes, folder, script=SCRIPT, kit="sky130A"):
    """Paint crave8t with sizes in a run folder of its own under folder, and return its area

    The area is the bounding box of the written GDS, implants included, as the sign-off
    reads it. Nothing here checks the drawn cell against the rules, which the sign-off's
    drc does.
    """
    sizes = check_sizes(sizes)
    if shutil.which("magic") is None:
        raise AreaError("magic not found on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise AreaError("PDK_ROOT is not set, point it at the folder that holds sky130A")
    magicrc = Path(os.environ["PDK_ROOT"]) / kit / "libs.tech/magic" / f"{kit}.magicrc"
    if not magicrc.is_file():
        raise AreaError(f"kit {kit} has no Magic startup file {magicrc}")
    if not Path(script).is_file():
        raise AreaError(f"layout script {script} not found")

    # Write the wrapper into a fresh run folder
    Path(folder).mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix="area_", dir=folder)).resolve()
    for view in ("gds", "mag"):
        (run / view).mkdir()
    lines = [f"# {CELL} at candidate sizes"]
    for pair, (width, length) in sizes.items():
        lines += [f"set {STEMS[pair]}_w {width:.3f}", f"set {STEMS[pair]}_l {length:.3f}"]
    lines += [f"set output {{{run}}}", f"source {{{Path(script).resolve()}}}"]
    (run / "sizes.tcl").write_text("\n".join(lines) + "\n")

    # Run Magic in the run folder
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "sizes.tcl"], cwd=run,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AreaError(f"magic in {run} ran past {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (run / "magic.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        reason = "; ".join(errors) or f"exit code {done.returncode}"
        raise AreaError(f"layout script refused or failed in {run}: {reason}")
    gds = run / "gds" / f"{CELL}.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise AreaError(f"magic wrote no {gds}, see {run / 'magic.log'}")

    # Read the bounding box
    width, height = bounding_box(gds)
    return Area(width, height, width * height, run)
