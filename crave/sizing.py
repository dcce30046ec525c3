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
LABELS = {"paper": "paper model", "dibl": "model with DIBL"}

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
    """Equation and simulation SNM of one corner and supply, in mV

    A figure that could not be made is None, and reasons says why for each model or for
    the simulation.
    """

    corner: str
    vdd: float
    paper: float
    dibl: float
    simulated: float
    folder: Path = field(default=None, repr=False)
    reasons: dict = field(default_factory=dict)

    @property
    def holds(self):
        """Whether the hold bench finds two stable states, None without a simulation"""
        return None if self.simulated is None else bool(self.simulated > 0)

    def miss(self, model):
        """Return the model's SNM minus the simulated one, a closed lobe counting as 0 mV, or None"""
        figure = getattr(self, model)
        if figure is None or self.simulated is None:
            return None
        return max(figure, 0.0) - max(self.simulated, 0.0)

    def reason(self, model):
        """Return why a model has no comparison at this point, or None"""
        if self.simulated is None:
            return self.reasons.get("simulated", "no hold bench figure")
        if getattr(self, model) is None:
            return self.reasons.get(model, "no equation figure")
        return None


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
    """Run the hold bench once, nominal, and return its SNM in mV, run folder and any reason

    A butterfly that the post script refuses gives no figure and its reason, so that the
    other points go on. A failed ngspice run still stops the study.
    """
    result = spice.run(HOLD, corner=corner.process, temp=corner.temp, params={"vdd": vdd},
                       cells=[netlist], folder=folder, kit=kit)
    try:
        return float(post.hold(result.folder)["snm_mv"]), result.folder, None
    except snm.SnmError as error:
        return None, result.folder, f"hold bench at {corner.name}, {vdd:.3f} V: {error}"


def equation(models, vdd, kinds=MODELS):
    """Return the equation SNM in mV of the models named in kinds, the worse of the two bitline levels

    Return {model: (SNM, None)} or {model: (None, reason)}, the reason naming the device
    whose fit failed or the step of the equations that did.
    """
    from crave import device, vtc

    latch = [name for names in SIDES.values() for name in names.values()]
    failed = [str(models[name]) for name in latch if isinstance(models[name], device.DeviceError)]
    found = {}
    for model in kinds:
        if failed:
            found[model] = (None, "; ".join(failed))
            continue
        worst = None
        try:
            for vbl in (vdd, 0.0):
                forward, backward = vtc.butterfly(side_models(models, "left"), side_models(models, "right"),
                                                  vdd=vdd, vbl=vbl, dibl=(model == "dibl"))
                value = float(snm.lobes(forward, backward).snm * 1e3)
                worst = value if worst is None else min(worst, value)
        except (vtc.VtcError, snm.SnmError) as error:
            found[model] = (None, f"equations: {error}")
            continue
        found[model] = (worst, None)
    return found


def side_models(models, side):
    """Pick the channel and junction models of one inverter side by role"""
    return {role: models[name] for role, name in SIDES[side].items()}


def fit_models(devices, corner, vdds, folder, kit="sky130"):
    """Fit the device models of one corner at every supply, from one ngspice run

    A device whose fit fails at a supply stands as its DeviceError (see equation).
    """
    from crave import device

    return device.fit_supplies(devices, corner=corner.process, temp=corner.temp, supplies=tuple(vdds),
                               folder=folder, kit=kit, strict=False)


@dataclass
class Study:
    """Points of a sizing run and the device models of each corner and supply"""

    points: list
    models: dict
    equation_seconds: float
    simulation_seconds: float
    corners: list = field(default_factory=list)

    def at(self, vdd):
        return [point for point in self.points if abs(point.vdd - vdd) < 1e-9]


def run(corners, vdds, sizes=None, netlist=NETLIST, out=None, workers=None, kit="sky130", say=print):
    """Run the equations and the hold bench over corners and supplies"""
    out = Path(out or ROOT / "build/size").resolve()
    out.mkdir(parents=True, exist_ok=True)
    ensure_built()
    cell = rewrite(netlist, sizes or {}, out / "crave8t.spice")
    devices = read_devices(cell)
    workers = workers or max(1, min(3, os.cpu_count() or 1))
    say(f"crave size: {len(corners)} corners, {len(vdds)} supplies, {workers} workers, cell {cell}")

    # Fit the devices, one ngspice run a corner, and solve the equations, going on past a point that fails
    started = time.monotonic()
    models = {}
    equations = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(corner, pool.submit(fit_models, devices, corner, vdds, out / "fits", kit)) for corner in corners]
        for corner, future in futures:
            models[corner.name] = future.result()
            say(f"  fitted devices at {corner.name} ({corner.process}, {corner.temp:g} C)")
    for corner in corners:
        for vdd in vdds:
            equations[corner.name, vdd] = equation(models[corner.name][vdd], vdd)
            for model, (_, reason) in equations[corner.name, vdd].items():
                if reason:
                    say(f"  no {model} figure at {corner.name}, {vdd:.3f} V: {reason}")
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

    # Collect the points with the reasons for missing figures
    points = []
    for corner in corners:
        for vdd in vdds:
            found = equations[corner.name, vdd]
            figure, folder, reason = simulated[corner.name, vdd]
            reasons = {model: found[model][1] for model in MODELS if found[model][1]}
            if reason:
                reasons["simulated"] = reason
                say(f"  no hold bench figure at {corner.name}, {vdd:.3f} V: {reason}")
            points.append(Point(corner.name, vdd, found["paper"][0], found["dibl"][0], figure, folder, reasons))
    for point in points:
        if point.holds is False:
            say(f"  the hold bench holds no state at {point.corner}, {point.vdd:.3f} V "
                f"(SNM {point.simulated:.2f} mV, monostable)")
    say(f"crave size: equations took {equation_seconds:.1f} s, simulations {simulation_seconds:.1f} s")
    return Study(points, models, equation_seconds, simulation_seconds, list(corners))


def worst(points):
    """Return the point with the smallest simulated SNM, among those with a simulated figure"""
    chosen = [point for point in points if point.simulated is not None]
    if not chosen:
        raise SizingError("no points with a simulated SNM to pick the worst from")
    return min(chosen, key=lambda point: point.simulated)


def misses(points, limit=AGREEMENT_MV):
    """Return (model, point, miss) for each point where a model misses the simulation"""
    return [(model, point, point.miss(model)) for point in points for model in MODELS
            if point.miss(model) is not None and abs(point.miss(model)) > limit]


def unfitted(points):
    """Return (model, point, reason) for each point where a model has no comparison"""
    return [(model, point, point.reason(model)) for point in points for model in MODELS if point.reason(model)]


def shown(value, format="8.1f", empty="-"):
    """Format a figure that may be missing"""
    width = re.match(r"[^\d.]*(\d*)", format).group(1) or "0"
    return f"{value:{format}}" if value is not None else f"{empty:>{width}}"


def note(point):
    """Return the short note of a point: no hold, no figure or nothing"""
    notes = []
    if point.holds is False:
        notes.append("no hold")
    if any(point.reason(model) for model in MODELS):
        notes.append("no figure, see below")
    return ", ".join(notes)


def table(points):
    """Format the table as text, with the reasons for missing figures below it"""
    lines = [f"{'corner':8s} {'VDD (V)':>7s} {'paper':>8s} {'DIBL':>8s} {'sim':>8s} {'paper-sim':>9s} {'DIBL-sim':>9s}"]
    for point in points:
        lines.append(f"{point.corner:8s} {point.vdd:7.3f} {shown(point.paper)} {shown(point.dibl)}"
                     f" {shown(point.simulated)} {shown(point.miss('paper'), '9.1f')}"
                     f" {shown(point.miss('dibl'), '9.1f')}  {note(point)}".rstrip())
    for model, point, reason in unfitted(points):
        lines.append(f"no {model} comparison at {point.corner}, {point.vdd:.3f} V: {reason}")
    return "\n".join(lines)


def write_csv(points, path):
    """Write the table as CSV, SNM in mV, a missing figure left empty with its reason in note"""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd_v", "paper_mv", "dibl_mv", "simulated_mv", "paper_miss_mv", "dibl_miss_mv",
                         "holds", "note"])
        for point in points:
            reasons = "; ".join(f"{model}: {point.reason(model)}" for model in MODELS if point.reason(model))
            writer.writerow([point.corner, f"{point.vdd:.3f}"]
                            + [shown(value, ".2f", "").strip()
                               for value in (point.paper, point.dibl, point.simulated, point.miss("paper"),
                                             point.miss("dibl"))]
                            + [{True: "yes", False: "no", None: ""}[point.holds], reasons])
    return Path(path)


def pending_rows(points, limit=AGREEMENT_MV):
    """Format the misses and the points without a comparison as rows of signoff/pending"""
    rows = [f"crave:agreement:{model}/{point.corner}/{point.vdd:.2f}".ljust(40)
            + f"{LABELS[model]} {point.miss(model):+.1f} mV from the simulated {max(point.simulated, 0.0):.1f} mV,"
              f" beyond {limit:g} mV"
            for model, point, _ in misses(points, limit)]
    rows += [f"crave:agreement:{model}/{point.corner}/{point.vdd:.2f}".ljust(40)
             + f"{LABELS[model]} has no comparison, {reason}"
             for model, point, reason in unfitted(points)]
    return rows


def plot_supply(points, path):
    """Plot SNM against supply, equations dashed and simulation solid"""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for index, corner in enumerate(dict.fromkeys(point.corner for point in points)):
        chosen = [point for point in points if point.corner == corner]
        vdds = [point.vdd for point in chosen]
        colour = pyplot.cm.tab20(index % 20)

        # Leave a gap where a figure is missing
        def values(name):
            return [np.nan if getattr(point, name) is None else getattr(point, name) for point in chosen]

        axes.plot(vdds, values("simulated"), "-o", color=colour, label=f"{corner} simulated")
        axes.plot(vdds, values("paper"), "--", color=colour, label=f"{corner} paper model")
        axes.plot(vdds, values("dibl"), ":", color=colour, label=f"{corner} with DIBL")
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

    # Draw the curves that this point has
    curves = []
    if point.simulated is not None:
        curves.append(((snm.read_vtc(point.folder / "forward_vdd.txt"),
                        snm.read_vtc(point.folder / "backward_vdd.txt")), "-", "simulated"))
    if point.dibl is not None:
        curves.append((vtc.butterfly(side_models(models, "left"), side_models(models, "right"),
                                     vdd=point.vdd, vbl=point.vdd, dibl=True), "--", "with DIBL"))
    figure, axes = pyplot.subplots(figsize=(4.5, 4.5))
    for (first, second), style, label in curves:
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
        " supply from one ngspice run per corner. crave reads each device's channel current at its source and its"
        " drain junction current at its body, so the fit sees the channel alone. Each inverter's balance includes"
        " its access device, whose leakage the paper's two-device closed form leaves out, and the three junctions"
        " on its output node (the pull-up's drain to the n-well, the pull-down's drain and the access device's"
        " diffusion to the substrate). Both models carry the same access device and junctions. The balance then has"
        " no closed form, so crave brackets the input with the paper's forms and finishes with Newton steps.",
        "",
        "The plots of SNM against supply and of the butterflies with their largest squares are written to"
        " build/study and are not committed.",
        "",
        f"It was made on commit {commit} with ``{command}``. Equations took {study.equation_seconds:.0f} s and"
        f" simulations {study.simulation_seconds:.0f} s.",
        "",
        "Corners",
        "-------",
        "",
        "The process names run at 27 C. The other names are the locked corners of the specification, each at its"
        " own temperature.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Process",
        "     - Temperature (C)",
    ]
    for corner in study.corners:
        lines += [f"   * - {corner.name}", f"     - {corner.process}", f"     - {corner.temp:g}"]
    lines += [
        "",
        "Results",
        "-------",
        "",
        "A dash marks a figure that could not be made, for the reason given under Agreement. A point where the"
        " hold bench finds no second stable state is marked no hold, and its misses count the SNM as 0 mV.",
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
        "     - Note",
    ]
    for point in points:
        lines += [f"   * - {point.corner}", f"     - {point.vdd:.2f}"]
        lines += [f"     - {shown(value, '.1f')}" for value in (point.paper, point.dibl, point.simulated)]
        lines += [f"     - {shown(point.miss(model), '+.1f')}" for model in MODELS]
        lines += [f"     - {note(point) or ' '}".rstrip()]
    at = [point for point in points if abs(point.vdd - retention) < 1e-9 and point.simulated is not None]
    lines.append("")
    if at:
        worst_point = worst(at)
        lines.append(f"At the retention supply of {retention:.2f} V the worst corner is {worst_point.corner}, where the"
                     f" hold bench gives {worst_point.simulated:.1f} mV.")
    else:
        lines.append(f"No corner has a simulated figure at the retention supply of {retention:.2f} V.")

    # Write the agreement and the listed points
    found = misses(points)
    missing = unfitted(points)
    rows = pending_rows(points)
    compared = 2 * len(points) - len(missing)
    lines += [
        "",
        "Agreement",
        "---------",
        "",
        f"The equations aim at {AGREEMENT_MV:g} mV of the simulation. "
        + (f"{len(found)} of {compared} compared model points miss by more." if found else
           f"None of the {compared} compared model points misses by more.")
        + (f" {len(missing)} model points have no comparison." if missing else
           " Every model point has a comparison."),
        "",
    ]
    if rows:
        lines += ["Each of these points is a row for signoff/pending, as crave size writes it to agreement.txt.", "",
                  "::", ""] + [f"   {row}" for row in rows] + [""]
    else:
        lines += ["crave size lists no point for signoff/pending.", ""]
    for corner in corners:
        chosen = [point for point in points if point.corner == corner]
        for model in MODELS:
            compared_points = [point for point in chosen if point.miss(model) is not None]
            if not compared_points:
                lines.append(f"- {corner}, {LABELS[model]}: no point compared.")
                continue
            worst_miss = max(compared_points, key=lambda point: abs(point.miss(model)))
            lines.append(f"- {corner}, {LABELS[model]}: largest miss {worst_miss.miss(model):+.1f} mV at"
                         f" {worst_miss.vdd:.2f} V.")
    monostable = [point for point in points if point.holds is False]
    lines += ["", "Points without a hold", "---------------------", ""]
    if monostable:
        lines += ["At these points the hold bench finds one stable state only, so the cell holds no data."]
        lines += [""] + [f"- {point.corner} at {point.vdd:.2f} V, signed SNM {point.simulated:.2f} mV."
                         for point in monostable]
    else:
        lines.append("The hold bench finds two stable states at every point of the table.")
    lines += ["", "What was not run", "----------------", "",
              "The table is nominal. Mismatch and the extracted layout are not in it.", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)
