"""Retention sizing of crave8t"""

import csv
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from crave import post, snm, spice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/crave8t.spice"
HOLD = ROOT / "build/benches/hold.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
AGREEMENT_MV = 15.0
MODELS = ("paper", "dibl")

# Device pairs that a sizing changes together
PAIRS = {
    "pull_up": ("MPL", "MPR"),
    "pull_down": ("MNL", "MNR"),
    "access": ("MAL", "MAR"),
    "read": ("MRG", "MRA"),
}
SIDES = {
    "left": {"pull_up": "MPL", "pull_down": "MNL", "access": "MAL"},
    "right": {"pull_up": "MPR", "pull_down": "MNR", "access": "MAR"},
}
DEVICE = re.compile(r"^(X(M\w+))\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(nfet|pfet)_01v8\b(.*)$",
                    re.IGNORECASE)


class SizingError(ValueError):
    """A sizing request that cannot be run"""


@dataclass
class Corner:
    """A process corner at one temperature"""

    name: str
    process: str
    temp: float


@dataclass
class Point:
    """Equation and simulation SNM of one corner and supply, in mV"""

    corner: str
    vdd: float
    paper: float
    dibl: float
    simulated: float
    folder: Path = field(default=None, repr=False)

    def miss(self, model):
        return getattr(self, model) - self.simulated


def size_pair(text):
    """Parse a W/L pair in um"""
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*/\s*([0-9.eE+-]+)\s*", text or "")
    if not match:
        raise SizingError(f"cannot read {text!r} as W/L in um, for example 0.42/0.25")
    width, length = (float(value) for value in match.groups())
    if not (np.isfinite(width) and np.isfinite(length)) or width <= 0 or length <= 0:
        raise SizingError(f"W/L {text!r} must be two positive numbers")
    return width, length


def supplies(text):
    """Parse a supply range START:STOP:STEP in volts, both ends included"""
    parts = (text or "").split(":")
    try:
        start, stop, step = (float(part) for part in parts)
    except ValueError:
        raise SizingError(f"cannot read {text!r} as a supply range START:STOP:STEP, for example 0.3:0.6:0.05") from None
    if not (0 < start <= stop <= 1.8) or step <= 0:
        raise SizingError(f"supply range {text!r} must rise from above 0 V to at most 1.8 V in positive steps")
    count = int(round((stop - start) / step)) + 1
    values = np.round(start + step * np.arange(count), 6)
    if abs(values[-1] - stop) > 1e-6:
        raise SizingError(f"supply range {text!r} does not reach its stop in whole steps")
    return [float(value) for value in values]


def corner_list(text, temp=None):
    """Parse corners: process names at 27 C (or temp), or the locked corner names"""
    names = [name.strip() for name in (text or "").split(",") if name.strip()]
    if not names:
        raise SizingError("no corner given, for example tt,ss,ff,sf,fs")
    locked = {corner.name: corner for corner in spice.corners()}
    found = []
    for name in names:
        if name in PROCESSES:
            found.append(Corner(name, name, 27.0 if temp is None else float(temp)))
        elif name in locked:
            if temp is not None:
                raise SizingError(f"corner {name} sets its own temperature, leave out --temp")
            found.append(Corner(name, locked[name].process, float(locked[name].temp)))
        else:
            raise SizingError(f"unknown corner {name!r}, known: {', '.join(dict.fromkeys(PROCESSES + tuple(locked)))}")
    return found


def read_devices(netlist):
    """Read the name, type, W and L of each device of the cell netlist"""
    if not Path(netlist).is_file():
        raise SizingError(f"cell netlist {netlist} not found, run make netlists")
    devices = {}
    for line in Path(netlist).read_text().splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        name, kind, rest = match.group(2).upper(), match.group(7).lower(), match.group(8)
        width = re.search(r"\bW=([0-9.eE+-]+)", rest)
        length = re.search(r"\bL=([0-9.eE+-]+)", rest)
        if not (width and length):
            raise SizingError(f"device {name} in {netlist} has no plain W= and L=")
        devices[name] = (kind, float(width.group(1)), float(length.group(1)))
    missing = sorted(set(sum(PAIRS.values(), ())) - set(devices))
    if missing:
        raise SizingError(f"cell netlist {netlist} lacks devices {', '.join(missing)}")
    return devices


def rewrite(netlist, sizes, target):
    """Write the cell netlist with new W and L on named device pairs"""
    text = Path(netlist).read_text()
    for pair, (width, length) in sizes.items():
        for name in PAIRS[pair]:
            pattern = re.compile(rf"^(X{name}\b.*?)\bL=\S+(.*?)\bW=\S+", re.IGNORECASE | re.MULTILINE)
            text, count = pattern.subn(rf"\g<1>L={length:g}\g<2>W={width:g}", text)
            if count != 1:
                raise SizingError(f"cannot find W and L of X{name} in {netlist}")
    Path(target).write_text(text)
    return Path(target)


def ensure_built():
    """Build the cell netlist and the hold bench when they are missing"""
    if NETLIST.is_file() and HOLD.is_file():
        return
    done = subprocess.run(["make", "-C", str(ROOT), "netlists", "benches"], capture_output=True, text=True)
    if done.returncode != 0 or not (NETLIST.is_file() and HOLD.is_file()):
        raise SizingError(f"make netlists benches failed:\n{done.stdout}{done.stderr}")


def simulate(corner, vdd, netlist, folder, kit="sky130"):
    """Run the hold bench once, nominal, and return its SNM in mV and run folder"""
    result = spice.run(HOLD, corner=corner.process, temp=corner.temp, params={"vdd": vdd},
                       cells=[netlist], folder=folder, kit=kit)
    return post.hold(result.folder)["snm_mv"], result.folder


def equation(models, vdd):
    """Return the equation SNM in mV of both models, the worse of the two bitline levels"""
    from crave import vtc

    found = {}
    for model in MODELS:
        worst = None
        for vbl in (vdd, 0.0):
            forward, backward = vtc.butterfly(side_models(models, "left", model),
                                              side_models(models, "right", model),
                                              vdd=vdd, vbl=vbl, dibl=(model == "dibl"))
            value = snm.lobes(forward, backward).snm * 1e3
            worst = value if worst is None else min(worst, value)
        found[model] = worst
    return found


def side_models(models, side, model):
    """Pick the models of one inverter side"""
    return {role: models[name][model] for role, name in SIDES[side].items()}


def fit_models(devices, corner, vdds, folder, kit="sky130"):
    """Fit the device models of one corner at every supply, from one ngspice run"""
    from crave import device

    return device.fit_supplies(devices, corner=corner.process, temp=corner.temp, supplies=tuple(vdds),
                               folder=folder, kit=kit)


@dataclass
class Study:
    """Points of a sizing run and the device models of each corner and supply"""

    points: list
    models: dict
    equation_seconds: float
    simulation_seconds: float

    def at(self, vdd):
        return [point for point in self.points if abs(point.vdd - vdd) < 1e-9]


def run(corners, vdds, sizes=None, netlist=NETLIST, out=None, workers=None, kit="sky130", say=print):
    """Run the equations and the hold bench over corners and supplies"""
    out = Path(out or ROOT / "build/size").resolve()
    out.mkdir(parents=True, exist_ok=True)
    ensure_built()
    cell = rewrite(netlist, sizes or {}, out / "crave8t.spice")
    devices = read_devices(cell)
    workers = workers or max(1, min(4, os.cpu_count() or 1))
    say(f"crave size: {len(corners)} corners, {len(vdds)} supplies, {workers} workers, cell {cell}")

    # Fit the devices and solve the equations
    started = time.monotonic()
    models = {}
    equations = {}
    for corner in corners:
        say(f"  fitting devices at {corner.name} ({corner.process}, {corner.temp:g} C)")
        models[corner.name] = fit_models(devices, corner, vdds, out / "fits", kit)
        for vdd in vdds:
            equations[corner.name, vdd] = equation(models[corner.name][vdd], vdd)
    equation_seconds = time.monotonic() - started

    # Simulate the hold bench, one run folder a worker
    started = time.monotonic()
    jobs = [(corner, vdd) for corner in corners for vdd in vdds]
    simulated = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(simulate, job[0], job[1], cell, out / "runs", kit)) for job in jobs]
        for index, (job, future) in enumerate(futures, 1):
            simulated[job[0].name, job[1]] = future.result()
            say(f"  simulated {index} of {len(jobs)}: {job[0].name} at {job[1]:.3f} V")
    simulation_seconds = time.monotonic() - started

    points = [Point(corner.name, vdd, equations[corner.name, vdd]["paper"], equations[corner.name, vdd]["dibl"],
                    *simulated[corner.name, vdd])
              for corner in corners for vdd in vdds]
    say(f"crave size: equations took {equation_seconds:.1f} s, simulations {simulation_seconds:.1f} s")
    return Study(points, models, equation_seconds, simulation_seconds)


def worst(points):
    """Return the point with the smallest simulated SNM"""
    if not points:
        raise SizingError("no points to pick the worst from")
    return min(points, key=lambda point: point.simulated)


def misses(points, limit=AGREEMENT_MV):
    """Return (model, point, miss) for each point where a model misses the simulation"""
    return [(model, point, point.miss(model)) for point in points for model in MODELS
            if abs(point.miss(model)) > limit]


def table(points):
    """Format the table as text"""
    lines = [f"{'corner':8s} {'VDD (V)':>7s} {'paper':>8s} {'DIBL':>8s} {'sim':>8s} {'paper-sim':>9s} {'DIBL-sim':>9s}"]
    for point in points:
        lines.append(f"{point.corner:8s} {point.vdd:7.3f} {point.paper:8.1f} {point.dibl:8.1f} {point.simulated:8.1f}"
                     f" {point.miss('paper'):9.1f} {point.miss('dibl'):9.1f}")
    return "\n".join(lines)


def write_csv(points, path):
    """Write the table as CSV, SNM in mV"""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd_v", "paper_mv", "dibl_mv", "simulated_mv", "paper_miss_mv", "dibl_miss_mv"])
        for point in points:
            writer.writerow([point.corner, f"{point.vdd:.3f}", f"{point.paper:.2f}", f"{point.dibl:.2f}",
                             f"{point.simulated:.2f}", f"{point.miss('paper'):.2f}", f"{point.miss('dibl'):.2f}"])
    return Path(path)


def pending_rows(points, limit=AGREEMENT_MV):
    """Format the misses as rows of signoff/pending"""
    return [f"crave:agreement:{model}/{point.corner}/{point.vdd:.2f}".ljust(40)
            + f"{'paper model' if model == 'paper' else 'model with DIBL'} {point.miss(model):+.1f} mV"
              f" from the simulated {point.simulated:.1f} mV, beyond {limit:g} mV"
            for model, point, _ in misses(points, limit)]


def plot_supply(points, path):
    """Plot SNM against supply, equations dashed and simulation solid"""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for index, corner in enumerate(dict.fromkeys(point.corner for point in points)):
        chosen = [point for point in points if point.corner == corner]
        vdds = [point.vdd for point in chosen]
        colour = f"C{index}"
        axes.plot(vdds, [point.simulated for point in chosen], "-o", color=colour, label=f"{corner} simulated")
        axes.plot(vdds, [point.paper for point in chosen], "--", color=colour, label=f"{corner} paper model")
        axes.plot(vdds, [point.dibl for point in chosen], ":", color=colour, label=f"{corner} with DIBL")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("hold SNM (mV)")
    axes.set_title("crave8t hold SNM, worse of the two write-bitline levels")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return Path(path)


def plot_butterfly(point, models, path):
    """Plot the simulated and equation butterflies of one point with their largest squares"""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.patches import Rectangle

    from crave import vtc

    figure, axes = pyplot.subplots(figsize=(4.5, 4.5))
    simulated = (snm.read_vtc(point.folder / "forward_vdd.txt"), snm.read_vtc(point.folder / "backward_vdd.txt"))
    forward, backward = vtc.butterfly(side_models(models, "left", "dibl"), side_models(models, "right", "dibl"),
                                      vdd=point.vdd, vbl=point.vdd, dibl=True)
    for (first, second), style, label in ((simulated, "-", "simulated"), ((forward, backward), "--", "with DIBL")):
        axes.plot(first[0], first[1], style, color="C0", label=f"{label}, QB against Q")
        axes.plot(second[1], second[0], style, color="C1", label=f"{label}, Q against QB")
        for square in snm.squares(first, second).values():
            if square:
                x0, y0, side = square
                axes.add_patch(Rectangle((x0, y0), side, side, fill=False, linestyle=style, color="C2"))
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title(f"{point.corner} at {point.vdd:.2f} V, bitlines at VDD")
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return Path(path)


def write_report(study, path, command, commit, retention):
    """Write the retention sizing report as reStructuredText"""
    points = study.points
    corners = list(dict.fromkeys(point.corner for point in points))
    lines = [
        "Retention sizing",
        "================",
        "",
        "This report was written by ``make study``, which runs crave size. It gives the hold SNM of crave8t from the"
        " paper's sub-threshold model, from crave's model with DIBL, and from the hold bench on the schematic,"
        " nominal with no mismatch, each the worse of the two write-bitline levels. The devices are fitted at each"
        " supply from one ngspice run per corner. Each inverter's balance includes its access device, whose leakage"
        " the paper's two-device closed form leaves out, so crave brackets the input with the paper's forms and"
        " finishes with Newton steps.",
        "",
        "The plots of SNM against supply and of the butterflies with their largest squares are written to"
        " build/study and are not committed.",
        "",
        f"It was made on commit {commit} with ``{command}``. Equations took {study.equation_seconds:.0f} s and"
        f" simulations {study.simulation_seconds:.0f} s.",
        "",
        "Results",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - VDD (V)",
        "     - Paper model (mV)",
        "     - With DIBL (mV)",
        "     - Simulated (mV)",
        "     - Paper minus simulated (mV)",
        "     - DIBL minus simulated (mV)",
    ]
    for point in points:
        lines += [f"   * - {point.corner}", f"     - {point.vdd:.2f}", f"     - {point.paper:.1f}",
                  f"     - {point.dibl:.1f}", f"     - {point.simulated:.1f}", f"     - {point.miss('paper'):+.1f}",
                  f"     - {point.miss('dibl'):+.1f}"]
    at = [point for point in points if abs(point.vdd - retention) < 1e-9]
    worst_point = worst(at)
    found = misses(points)
    lines += [
        "",
        f"At the retention supply of {retention:.2f} V the worst corner is {worst_point.corner}, where the hold bench"
        f" gives {worst_point.simulated:.1f} mV.",
        "",
        "Agreement",
        "---------",
        "",
        f"The equations aim at {AGREEMENT_MV:g} mV of the simulation. "
        + (f"{len(found)} of {2 * len(points)} model points miss by more, each listed in signoff/pending as"
           " crave:agreement:MODEL/CORNER/VDD." if found else
           f"None of the {2 * len(points)} model points misses by more, so signoff/pending lists no agreement row."),
        "",
    ]
    for corner in corners:
        chosen = [point for point in points if point.corner == corner]
        for model in MODELS:
            worst_miss = max(chosen, key=lambda point: abs(point.miss(model)))
            lines.append(f"- {corner}, {'paper model' if model == 'paper' else 'model with DIBL'}: largest miss"
                         f" {worst_miss.miss(model):+.1f} mV at {worst_miss.vdd:.2f} V.")
    lines += ["", "What was not run", "----------------", "",
              "The table is nominal. Mismatch, the extracted layout and the corners' own temperatures are not in it,"
              " except where a locked corner name was asked for.", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)
