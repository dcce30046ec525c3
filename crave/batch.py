"""Batched runs of the hold, write and retention benches"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from crave import post, snm, spice
from crave.sizing import NETLIST, ROOT

PER_DECK = 20
LEVELS = ("vdd", "vss")
CELL = "crave8t"

# Write sweep of the write bench, the gain that holds Q and the sweep's end as a share of VDD
WRITE_BOTTOM = -0.3
WRITE_STEP = 1e-3
GAIN = 1e2
BOTTOM_SHARE = 0.46

# Trip sweeps of the write bench, the forcing resistor on and off, the reach past the rails and the start's tolerance
WRITE_FORCE_ON = 100
WRITE_FORCE_OFF = 1e18
WRITE_FORCE_REACH = 10e-3
START_TOLERANCE = 0.5e-3

# Forcing resistor of the drv bench, on and off
FORCE_ON = 100
FORCE_OFF = 1e18
# Allow 5 mV, because the same draw gave signed SNMs up to 2.5 mV apart at 600 mV in the two runs
CHECK_TOLERANCE = 5e-3


class BatchError(ValueError):
    """A batch that cannot be run"""


def names_of(cells):
    """Return the subcircuit name of each cell, from a count of crave8t cells or a list of names"""
    if isinstance(cells, int):
        if cells < 1:
            raise BatchError(f"{cells} cells, at least 1 needed")
        return [CELL] * cells
    names = list(cells)
    if not names or not all(isinstance(name, str) and spice.NAME.match(name) for name in names):
        raise BatchError(f"cells {names!r} must be a count or a list of subcircuit names")
    return names


def deck(cells, vdd):
    """Write a hold deck of cells, each with its own forcing resistors

    Every cell sits on the same ideal supply, bitline and forcing sources, which keeps the
    cells independent of each other, and the kit's mismatch section draws each device of
    each cell on its own. One run then loads the models once for all cells.
    """
    names = names_of(cells)
    count = len(names)
    lines = [f"* crave8t hold butterflies of {count} cells",
             f".param vdd={vdd} vbl={{vdd}} rq=1m rqb=1e18",
             ".csparam sweep_top={vdd}",
             "vsupply vdd 0 {vdd}",
             "vbitline bl 0 {vbl}",
             "vforceq forceq 0 0",
             "vforceqb forceqb 0 0"]
    for index, name in enumerate(names):
        lines += [f"xcell{index} 0 bl bl 0 vdd vdd 0 {name}",
                  f"rforceq{index} forceq xcell{index}.q {{rq}}",
                  f"rforceqb{index} forceqb xcell{index}.qb {{rqb}}"]
    forward = " ".join(f"v(xcell{index}.qb)" for index in range(count))
    backward = " ".join(f"v(xcell{index}.q)" for index in range(count))
    control = [".control"]
    for level in LEVELS:
        if level == "vss":
            control += ["alterparam vbl=0", "alterparam rq=1m", "alterparam rqb=1e18", "reset"]
        control += ["dc vforceq 0 $&sweep_top 1m", f"wrdata forward_{level}.txt {forward}",
                    "alterparam rq=1e18", "alterparam rqb=1m", "reset",
                    "dc vforceqb 0 $&sweep_top 1m", f"wrdata backward_{level}.txt {backward}"]
    control += ["echo cells = " + str(count), ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def read_curves(path, count):
    """Read the count VTCs of one wrdata file as a sweep and count outputs"""
    if not Path(path).is_file():
        raise BatchError(f"curves {path} not found")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise BatchError(f"{path} holds {data.shape[1]} columns, {2 * count} expected")
    return data[:, 0], data[:, 1::2]


def lobes_of(folder, count):
    """Return SNM high and SNM low in mV of every cell of one run, the worse bitline level"""
    high = np.full(count, np.inf)
    low = np.full(count, np.inf)
    for level in LEVELS:
        q, forward = read_curves(Path(folder) / f"forward_{level}.txt", count)
        qb, backward = read_curves(Path(folder) / f"backward_{level}.txt", count)
        for index in range(count):
            lobes = snm.lobes((q, forward[:, index]), (qb, backward[:, index]))
            high[index] = min(high[index], lobes.high * 1e3)
            low[index] = min(low[index], lobes.low * 1e3)
    return high, low


def run_cells(text, names, corner, temp, seed, folder, netlists, kit):
    """Run one batch deck, with mismatch where a seed is given, and check that it ran every cell"""
    result = spice.run(text, corner=corner, temp=temp, cells=netlists, mismatch=seed is not None, seed=seed,
                       folder=folder, expect=["cells"], kit=kit)
    if int(result.figures["cells"]) != len(names):
        raise BatchError(f"run in {result.folder} reports {result.figures['cells']} cells, {len(names)} expected")
    return result.folder


def hold_lobes(cells, corner, temp, vdd, seed, folder, netlists, kit):
    """Run one hold batch, with mismatch where a seed is given, and return its SNM high and low"""
    names = names_of(cells)
    return lobes_of(run_cells(deck(names, vdd), names, corner, temp, seed, folder, netlists, kit), len(names))


def hold_samples(count, corner="tt", temp=None, vdd=0.4, seed=1, per_deck=PER_DECK, workers=2, folder=None,
                 netlist=NETLIST, kit="sky130", say=print):
    """Run count mismatch samples of the hold butterfly and return SNM high and low in mV

    Deck k of the batch uses seed + k, so a run of the same count and seed repeats exactly.
    """
    if int(count) != count or count < 1:
        raise BatchError(f"sample count {count} must be a whole number, at least 1")
    if int(per_deck) != per_deck or per_deck < 1:
        raise BatchError(f"cells per deck {per_deck} must be a whole number, at least 1")
    if not Path(netlist).is_file():
        raise BatchError(f"cell netlist {netlist} not found, run make netlists")
    sizes = [min(per_deck, count - start) for start in range(0, int(count), int(per_deck))]
    folder = Path(folder or ROOT / "build/yield").resolve()
    say(f"running {count} samples at {corner}, {vdd} V, in {len(sizes)} decks of up to {per_deck} cells")

    # Run the decks, one run folder a worker
    results = [None] * len(sizes)
    with ThreadPoolExecutor(max_workers=max(1, int(workers))) as pool:
        futures = [pool.submit(hold_lobes, size, corner, temp, vdd, int(seed) + index, folder, [netlist], kit)
                   for index, size in enumerate(sizes)]
        for index, future in enumerate(futures):
            results[index] = future.result()
            say(f"  deck {index + 1} of {len(sizes)} done, {sum(sizes[:index + 1])} samples")
    high = np.concatenate([result[0] for result in results])
    low = np.concatenate([result[1] for result in results])
    return high, low


@dataclass
class Figures:
    """One figure of every cell of a batch in mV, NaN where a cell gave none, with the reason by cell

    A write batch also keeps each cell's lift in mV, the larger rise of the low node above
    VSS at the start of its two sweeps, NaN where the cell gave no figure.
    """

    values: np.ndarray
    reasons: dict = field(default_factory=dict)
    lift: np.ndarray = None

    def __len__(self):
        return len(self.values)


def join(parts):
    """Join the figures of several decks, renumbering the reasons, and their lifts where any part has them"""
    values = []
    reasons = {}
    for part in parts:
        reasons.update({len(values) + index: reason for index, reason in part.reasons.items()})
        values += list(part.values)
    lift = None
    if any(part.lift is not None for part in parts):
        lift = np.concatenate([np.full(len(part), np.nan) if part.lift is None else np.asarray(part.lift, dtype=float)
                               for part in parts])
    return Figures(np.array(values, dtype=float), reasons, lift)


def write_deck(cells, vdd):
    """Write a write-trip deck of cells, each with its own bitline held by a feedback source

    Sweep Q rather than a shared WBL, because where the first cell of a shared sweep flips,
    ngspice loses convergence and its recovery flips the other cells with it. A source of
    gain 100 sets each cell's WBL to the level that holds its Q near the swept level, so the
    curve of WBL against Q is continuous, and its turning point is the trip at which the
    write bench's downward WBL sweep flips the cell. The right side repeats it with QB and
    WBLB. The other bitline stays at VDD and the word line is asserted throughout.

    Before the write sweeps, with both bitlines at VDD, the deck forces Q and then QB of
    every cell through 100 Ohm from a shared source, as the write bench does, and a sense
    source in each branch gives the forcing current, whose zeros are the cell's equilibria
    at the start bias. The feedback sweep cannot find them, because just past its turning
    point it loses hold of the node and drives the bitline up to tens of volts.
    """
    names = names_of(cells)
    count = len(names)
    lines = [f"* crave8t write trips of {count} cells",
             f".param vdd={vdd} left=1 feedback=0 rq={WRITE_FORCE_ON:g} rqb={WRITE_FORCE_OFF:g}",
             "* Allow 500 Newton steps a point, because a sample at sf_hot failed every fallback at 100",
             ".option itl1=500 itl2=500",
             ".csparam sweep_top={vdd}",
             f".csparam sweep_bottom={{{BOTTOM_SHARE:g} * vdd}}",
             f".csparam force_top={{vdd + {WRITE_FORCE_REACH:g}}}",
             "vsupply vdd 0 {vdd}",
             "vwwl wwl 0 {vdd}",
             "vsweep sweep 0 {vdd}",
             "vforceq forceq 0 0",
             "vforceqb forceqb 0 0"]
    for index, name in enumerate(names):
        cell = f"xcell{index}"
        lines += [f"{cell} wwl wbl{index} wblb{index} 0 vdd vdd 0 {name}",
                  f"ewbl{index} wbl{index} vdd sweep {cell}.q {{{GAIN:g} * left * feedback}}",
                  f"ewblb{index} wblb{index} vdd sweep {cell}.qb {{{GAIN:g} * (1 - left) * feedback}}",
                  f".nodeset v({cell}.q)={{left * vdd}} v({cell}.qb)={{(1 - left) * vdd}}"]
        for node in ("q", "qb"):
            lines += [f"vsense{node}{index} force{node} sense{node}{index} 0",
                      f"rforce{node}{index} sense{node}{index} {cell}.{node} {{r{node}}}"]
    vectors = " ".join(f"v(xcell{index}.q) v(xcell{index}.qb) v(wbl{index}) v(wblb{index})" for index in range(count))
    control = [".control",
               f"dc vforceq -{WRITE_FORCE_REACH:g} $&force_top {WRITE_STEP:g}",
               "wrdata force_q.txt " + " ".join(f"i(vsenseq{index})" for index in range(count)),
               f"alterparam rq={WRITE_FORCE_OFF:g}", f"alterparam rqb={WRITE_FORCE_ON:g}", "reset",
               f"dc vforceqb -{WRITE_FORCE_REACH:g} $&force_top {WRITE_STEP:g}",
               "wrdata force_qb.txt " + " ".join(f"i(vsenseqb{index})" for index in range(count)),
               f"alterparam rqb={WRITE_FORCE_OFF:g}", "alterparam feedback=1", "reset",
               f"dc vsweep $&sweep_top $&sweep_bottom -{WRITE_STEP:g}", f"wrdata left.txt {vectors}",
               "alterparam left=0", "reset",
               f"dc vsweep $&sweep_top $&sweep_bottom -{WRITE_STEP:g}", f"wrdata right.txt {vectors}",
               "echo cells = " + str(count), ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def zeros(sweep, current):
    """Return the forced level in V at each zero of a forcing current, counted as ngspice's meas counts crossings

    A zero lies between two points of the sweep where the current passes from above zero to
    zero or below, or back, as the write bench counts them, and its level is interpolated
    between the two points. A current that touches zero from above thus has two zeros.
    """
    above = current > 0
    index = np.flatnonzero(above[:-1] != above[1:])
    before, after = current[index], current[index + 1]
    share = before / (before - after)
    return sweep[index] + share * (sweep[index + 1] - sweep[index])


def first_state(held, low, bitline, vdd):
    """Return the held and the low node in V where one side's curve first comes down to a bitline at VDD, or None

    This is the cell's state with the word line and both bitlines at VDD, the highest
    equilibrium of the held node, interpolated between the two points around it.
    """
    start = np.flatnonzero(bitline <= vdd)
    if not len(start):
        return None
    start = start[0]
    if start == 0:
        return held[0], low[0]
    share = (bitline[start - 1] - vdd) / (bitline[start - 1] - bitline[start])
    return (held[start - 1] + share * (held[start] - held[start - 1]),
            low[start - 1] + share * (low[start] - low[start - 1]))


def held_start(side, first, levels_q, levels_qb, tolerance=START_TOLERANCE):
    """Return the low node in V at the start of one side's sweep, or the reason it does not hold its data

    first is the held and the low node at the start, and levels_q and levels_qb the levels
    of Q and of QB at the zeros of their forcing currents, from the bottom up, the
    equilibria of the cell at the start bias. The trip of the left side, which holds Q
    high, is the equilibrium next below its start, the second highest zero of Q and the
    second lowest of QB, and the right side's is the mirror. The start holds its data where
    the held node lies above the trip and the low node below it, each by more than the
    tolerance, as the write bench judges it.
    """
    if first is None:
        return None, "never comes down to a bitline at VDD"
    count = len(levels_q)
    if count != len(levels_qb):
        return None, f"has {count} zeros of the forcing current of Q and {len(levels_qb)} of QB"
    if count % 2 == 0:
        return None, f"has {count} zeros of the forcing current, an even count, so one lies outside the sweep"
    if count < 3:
        return None, "has one equilibrium with the word line and both bitlines at VDD, so it holds no data"
    trip_high, trip_low = (levels_q[-2], levels_qb[1]) if side == "left" else (levels_qb[-2], levels_q[1])
    high, low = first
    if high - trip_high <= tolerance or trip_low - low <= tolerance:
        return None, (f"did not start with its data held (high node {high * 1e3:.2f} mV, low node {low * 1e3:.2f} mV "
                      f"against a trip at {trip_high * 1e3:.2f} mV and {trip_low * 1e3:.2f} mV)")
    return low, None


def trip(high, bitline, vdd):
    """Return the write trip in V of one side from its curve of bitline against the held node, or a reason

    Start where the curve first comes down to a bitline at VDD, the cell's state before the
    write, and follow it down as a downward bitline sweep would. The trip is the bitline
    level at the curve's first turn, or where the held node passes VDD/2 if it gets there
    without a turn.
    """
    start = np.nonzero(bitline <= vdd)[0]
    if not len(start):
        return None, "never comes down to a bitline at VDD"
    start = start[0]
    for index in range(start + 1, len(high)):
        if high[index] <= vdd / 2:
            share = (high[index - 1] - vdd / 2) / (high[index - 1] - high[index])
            level = bitline[index - 1] + share * (bitline[index] - bitline[index - 1])
            break
        if bitline[index] > bitline[index - 1]:
            level = bitline[index - 1]
            break
    else:
        return None, "held node never reached VDD/2"
    if level < WRITE_BOTTOM:
        return None, f"did not write with its bitline down to {WRITE_BOTTOM * 1e3:.0f} mV"
    return level, None


def trips_of(folder, count, vdd):
    """Return the write trip of every cell in mV, the worse side, with its lift, from one run folder"""
    values = np.full(count, np.inf)
    lift = np.full(count, -np.inf)
    reasons = {}
    sides = {"left": (0, 1, 2), "right": (1, 0, 3)}
    curves = {side: read_curves(Path(folder) / f"{side}.txt", 4 * count)[1] for side in sides}
    forced = {node: read_curves(Path(folder) / f"force_{node}.txt", count) for node in ("q", "qb")}
    for index in range(count):
        levels = [zeros(sweep, currents[:, index]) for sweep, currents in forced.values()]
        for side, columns in sides.items():
            high, low, bitline = (curves[side][:, 4 * index + column] for column in columns)
            lifted, reason = held_start(side, first_state(high, low, bitline, vdd), *levels)
            if not reason:
                found, reason = trip(high, bitline, vdd)
            if reason:
                reasons.setdefault(index, f"{side} side {reason}")
                continue
            values[index] = min(values[index], found * 1e3)
            lift[index] = max(lift[index], lifted * 1e3)
    values[list(reasons)] = np.nan
    lift[list(reasons)] = np.nan
    return Figures(values, reasons, lift)


def one_write(cells, corner, temp, vdd, seed, folder, netlists, kit):
    """Run one write batch and return its trips"""
    names = names_of(cells)
    return trips_of(run_cells(write_deck(names, vdd), names, corner, temp, seed, folder, netlists, kit), len(names), vdd)


@dataclass
class Step:
    """One supply step of the retention batch: a file tag, a bitline level and each cell's supply in V"""

    tag: str
    level: str
    supplies: list
    points: int


def coarse_plan(count):
    """Return the coarse steps of the drv bench, every cell at the same supply"""
    steps = []
    for level in LEVELS:
        for mv in range(post.LOWEST_MV, post.HIGHEST_MV + 1, post.COARSE_MV):
            steps.append(Step(f"{level}_{mv}", level, [mv * 1e-3] * count, 25))
    return steps


def fine_plan(brackets):
    """Return the fine steps of the drv bench inside each cell's bracket, by level

    brackets maps each level to the bracket (below, above) in mV of the last rise of every
    cell's signed SNM, None where a cell has none. A cell with nothing to refine at a step
    sits at the highest supply, and its curves are not read. The last step repeats the
    highest coarse supply at the bitlines at VDD, so that the two runs can be checked to
    hold the same mismatch draws.
    """
    steps = []
    count = len(brackets[LEVELS[0]])
    for level in LEVELS:
        for offset in range(post.FINE_MV, post.COARSE_MV, post.FINE_MV):
            supplies = [(bracket[0] + offset) * 1e-3 if bracket else post.HIGHEST_MV * 1e-3
                        for bracket in brackets[level]]
            steps.append(Step(f"{level}_fine_{offset}", level, supplies, 100))
    steps.append(Step("check", LEVELS[0], [post.HIGHEST_MV * 1e-3] * count, 25))
    return steps


def drv_deck(cells, steps):
    """Write a retention deck of cells, each on its own supply, bitline and forcing sources

    Each cell's forcing sources follow a shared sweep from 0 to 1 scaled by the cell's own
    supply, so that every cell can sit at its own supply in the same DC sweep.
    """
    names = names_of(cells)
    count = len(names)
    lines = [f"* crave8t retention butterflies of {count} cells", "vsweepq sweepq 0 0", "vsweepqb sweepqb 0 0"]

    # Tie every node to ground through 1e18 Ohm
    # Without it, Newton fails at the first point of a sweep whose free node a sub-threshold
    # pull-up holds near VDD, at sf_cold. 1e-18 S is a thousandth of the gmin on each junction.
    lines.append(".option rshunt=1e18")
    for index, name in enumerate(names):
        lines += [f"vsupply{index} vdd{index} 0 0.4",
                  f"vbitline{index} bl{index} 0 0.4",
                  f"xcell{index} 0 bl{index} bl{index} 0 vdd{index} vdd{index} 0 {name}"]
        for node in ("q", "qb"):
            lines += [f"bforce{node}{index} force{node}{index} 0 v=v(sweep{node})*v(vdd{index})",
                      f"rforce{node}{index} force{node}{index} xcell{index}.{node} {FORCE_OFF:g}"]
    control = [".control"]
    for step in steps:
        if len(step.supplies) != count:
            raise BatchError(f"step {step.tag} has {len(step.supplies)} supplies for {count} cells")

        # Reload the circuit, which drops state left by an earlier stalled point
        control.append("reset")
        for index, supply in enumerate(step.supplies):
            bitline = supply if step.level == "vdd" else 0.0
            control += [f"alter vsupply{index} dc = {supply:.6g}", f"alter vbitline{index} dc = {bitline:.6g}"]

        # Sweep Q, then QB, each through its forcing resistor
        for swept, other, output, name in (("q", "qb", "qb", "forward"), ("qb", "q", "q", "backward")):
            control += [f"alter rforce{swept}{index} resistance = {FORCE_ON:g}" for index in range(count)]
            control += [f"alter rforce{other}{index} resistance = {FORCE_OFF:g}" for index in range(count)]
            control.append(f"dc vsweep{swept} 0 1 {1 / step.points:.6g}")
            vectors = [f"v(xcell{index}.{output})" for index in range(count)]
            control.append(f"wrdata {name}_{step.tag}.txt " + " ".join(vectors))
    control += ["echo cells = " + str(count), ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def step_curves(folder, step, count):
    """Return, for each cell, its forward and backward VTCs of one step, each a VTC or the reason it has none"""
    curves = {name: read_curves(Path(folder) / f"{name}_{step.tag}.txt", count) for name in ("forward", "backward")}
    found = []
    for index, supply in enumerate(step.supplies):
        pair = []
        for name, (sweep, columns) in curves.items():
            forced = sweep * supply
            if abs(forced[-1] - supply) > post.SUPPLY_TOLERANCE:
                raise BatchError(f"{name} sweep of step {step.tag} ends at {forced[-1] * 1e3:.3f} mV for cell "
                                 f"{index}, not at its supply of {supply * 1e3:.0f} mV")
            try:
                pair.append(snm.vtc(forced, columns[:, index], f"{name} VTC of cell {index} at step {step.tag}"))
            except snm.SnmError as error:
                pair.append(str(error))
        found.append(tuple(pair))
    return found


def signed(curves):
    """Return the signed SNM in V of one cell's VTC pair, or raise the reason it has none"""
    for vtc in curves:
        if isinstance(vtc, str):
            raise snm.SnmError(vtc)
    return snm.lobes(*curves).snm


def cell_series(coarse, level, index):
    """Return one cell's signed series of one level on the coarse grid, in (supply in V, signed SNM in V)"""
    return [(int(tag.split("_")[1]) * 1e-3, signed(curves[index]))
            for tag, curves in coarse.items() if tag.startswith(level + "_")]


def brackets_of(coarse, count):
    """Return the bracket in mV of the last rise of every cell's signed SNM by level, None where there is none

    coarse maps each coarse step's tag to its curves. A cell without a bracket gets no fine
    steps, and retention_of gives the reason.
    """
    found = {}
    for level in LEVELS:
        found[level] = []
        for index in range(count):
            try:
                below, above = post.last_rise(cell_series(coarse, level, index))
                found[level].append((round(below * 1e3), round(above * 1e3)))
            except (post.PostError, snm.SnmError):
                found[level].append(None)
    return found


def coarse_curves(folder, count):
    """Return the curves of every coarse step of one run by tag"""
    return {step.tag: step_curves(folder, step, count) for step in coarse_plan(count)}


def retention_of(coarse_folder, fine_folder, count):
    """Return the retention voltage of every cell in mV, the worse bitline level, from the two runs"""
    coarse = coarse_curves(coarse_folder, count)
    brackets = brackets_of(coarse, count)
    fine = {step.tag: (step, step_curves(fine_folder, step, count)) for step in fine_plan(brackets)}

    # Check that both runs drew the same mismatch, on the signed SNM, which the solver's start point moves by microvolts
    first = coarse[f"{LEVELS[0]}_{post.HIGHEST_MV}"]
    compared = 0
    for index, curves in enumerate(fine["check"][1]):
        try:
            before, after = signed(first[index]), signed(curves)
        except snm.SnmError:
            continue
        compared += 1
        if abs(before - after) > CHECK_TOLERANCE:
            raise BatchError(f"cell {index} has a signed SNM of {before * 1e3:.3f} mV in the coarse run and "
                             f"{after * 1e3:.3f} mV in the fine run at {post.HIGHEST_MV} mV, so the two runs did "
                             "not draw the same mismatch")
    if not compared:
        raise BatchError(f"no cell has both VTCs at {post.HIGHEST_MV} mV, so the two runs cannot be compared")

    # Take each cell's crossing, with the fine steps inside its bracket
    values = np.full(count, np.nan)
    reasons = {}
    for index in range(count):
        worst = None
        try:
            for level in LEVELS:
                series = dict(cell_series(coarse, level, index))
                bracket = brackets[level][index]
                for tag, (step, curves) in fine.items():
                    supply = round(step.supplies[index] * 1e3)
                    if step.level == level and bracket and bracket[0] < supply < bracket[1]:
                        series[supply * 1e-3] = signed(curves[index])
                supply, _ = post.crossing(sorted(series.items()), f"cell {index}, bitlines at {level.upper()}")
                worst = supply if worst is None else max(worst, supply)
        except (post.PostError, snm.SnmError) as error:
            reasons[index] = str(error)
            continue
        values[index] = worst * 1e3
    return Figures(values, reasons)


def one_drv(cells, corner, temp, seed, folder, netlists, kit):
    """Run one retention batch, the coarse grid and then each cell's refinement, and return its voltages"""
    names = names_of(cells)
    coarse = run_cells(drv_deck(names, coarse_plan(len(names))), names, corner, temp, seed, folder, netlists, kit)
    plan = fine_plan(brackets_of(coarse_curves(coarse, len(names)), len(names)))
    fine = run_cells(drv_deck(names, plan), names, corner, temp, seed, folder, netlists, kit)
    return retention_of(coarse, fine, len(names))


def one_hold(cells, corner, temp, vdd, seed, folder, netlists, kit):
    """Run one hold batch and return the SNM of every cell, the smaller lobe"""
    return Figures(np.minimum(*hold_lobes(cells, corner, temp, vdd, seed, folder, netlists, kit)))


KINDS = {
    "hold": one_hold,
    "write": lambda names, corner, temp, vdd, seed, folder, netlists, kit:
        one_write(names, corner, temp, vdd, seed, folder, netlists, kit),
    "drv": lambda names, corner, temp, vdd, seed, folder, netlists, kit:
        one_drv(names, corner, temp, seed, folder, netlists, kit),
}


@dataclass
class Job:
    """One deck of a batch: its kind, cells, condition, seed (None without mismatch) and run folder"""

    kind: str
    names: list
    corner: str
    temp: float
    vdd: float
    seed: int
    folder: Path
    netlists: list


def run_jobs(jobs, kit="sky130", workers=2, say=print):
    """Run decks of any kind and condition in one pool, one run folder a worker, and return their figures in order

    A deck that ngspice fails gives no figure for any of its cells, each with the reason,
    so that a long search goes on and counts those samples as failed.
    """
    for job in jobs:
        if job.kind not in KINDS:
            raise BatchError(f"unknown batch {job.kind!r}, known: {', '.join(KINDS)}")
        for netlist in job.netlists:
            if not Path(netlist).is_file():
                raise BatchError(f"cell netlist {netlist} not found, run make netlists")

    def one(job):
        try:
            return KINDS[job.kind](job.names, job.corner, job.temp, job.vdd, job.seed, Path(job.folder).resolve(),
                                   list(job.netlists), kit)
        except (spice.SpiceError, BatchError, snm.SnmError, post.PostError) as error:
            say(f"  {job.kind} deck at {job.corner} with seed {job.seed} failed: {error}")
            reason = f"deck failed: {error}"
            return Figures(np.full(len(job.names), np.nan), {index: reason for index in range(len(job.names))})

    found = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=max(1, int(workers))) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        for index, future in enumerate(futures):
            found[index] = future.result()
            say(f"  {jobs[index].kind} deck {index + 1} of {len(jobs)} done at {jobs[index].corner}")
    return found


def run_decks(kind, decks, corner, temp, vdd, seeds, folder, netlists, kit="sky130", workers=2, say=print):
    """Run decks of named cells at one condition and join their figures in deck order

    seeds holds the seed of each deck, or None for a deck without mismatch.
    """
    jobs = [Job(kind, names, corner, temp, vdd, seed, folder, netlists) for names, seed in zip(decks, seeds)]
    return join(run_jobs(jobs, kit, workers, say))


def sample_jobs(kind, count, corner, temp, vdd, seed, per_deck, folder, netlist):
    """Return the decks of count mismatch samples, deck k with seed + k"""
    if int(count) != count or count < 1:
        raise BatchError(f"sample count {count} must be a whole number, at least 1")
    if int(per_deck) != per_deck or per_deck < 1:
        raise BatchError(f"cells per deck {per_deck} must be a whole number, at least 1")
    sizes = [min(per_deck, count - start) for start in range(0, int(count), int(per_deck))]
    return [Job(kind, [CELL] * size, corner, temp, vdd, int(seed) + index, folder, [netlist])
            for index, size in enumerate(sizes)]


def samples(kind, count, corner="tt", temp=None, vdd=0.5, seed=1, per_deck=PER_DECK, workers=2, folder=None,
            netlist=NETLIST, kit="sky130", say=print):
    """Run count mismatch samples of one batch kind and return their figures

    Deck k of the batch uses seed + k, so a run of the same count and seed repeats exactly.
    """
    jobs = sample_jobs(kind, count, corner, temp, vdd, seed, per_deck, folder or ROOT / f"build/batch/{kind}", netlist)
    say(f"running {count} {kind} samples at {corner} in {len(jobs)} decks of up to {per_deck} cells")
    return join(run_jobs(jobs, kit, workers, say))
