"""Joint sizing search of crave8t"""

import csv
import json
import itertools
import math
import os
import re
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from crave import area, batch, sizing, spice

LIMITS = sizing.ROOT / "signoff/crave8t.limits.toml"
SIGMAS = 4.2
SAMPLES = 200
HOLD_VDD = 0.4
ACTIVE_VDD = 0.5
PER_DECK = 20
NEAREST = 12

# Rows of the specification that the search closes, by figure
ROWS = {"hold": "hold_snm", "drv": "drv", "write": "write_margin", "area": "area"}
MISMATCH = ("hold", "drv", "write")

# Latch roles of each device pair, in the cell netlist's names
NAMES = {"pull_up": ("MPL", "MPR"), "pull_down": ("MNL", "MNR"), "access": ("MAL", "MAR")}
KINDS = {"pull_up": "pfet", "pull_down": "nfet", "access": "nfet"}

# Candidate grid of the study, W and L in um
GRID = {
    "pull_up": ((0.42,), (0.25, 0.275, 0.30, 0.325, 0.35, 0.375, 0.40)),
    "pull_down": ((0.42, 0.63, 0.84), (0.15, 0.20, 0.25, 0.30, 0.40, 0.50)),
    "access": ((0.70, 1.00, 1.50, 2.00), (0.30, 0.40, 0.50)),
}
READ = (1.00, 0.80)


class SearchError(ValueError):
    """A search request or table that cannot be judged"""


@dataclass(frozen=True)
class Limit:
    """One row's limit, a floor or a ceiling"""

    row: str
    value: float
    floor: bool

    def margin(self, figure):
        """Return how far figure lies inside the limit, negative outside"""
        return figure - self.value if self.floor else self.value - figure


def limits(path=LIMITS, rows=ROWS):
    """Read the limits of the named rows, by default those that the search closes, from the locked limits file"""
    if not Path(path).is_file():
        raise SearchError(f"limits file {path} not found")
    try:
        locked = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"cannot read limits file {path}: {error}") from None
    found = {}
    for figure, name in rows.items():
        row = locked.get(name)
        if row is None:
            raise SearchError(f"limits file {path} has no row {name}")
        if ("min" in row) == ("max" in row):
            raise SearchError(f"row {name} of {path} needs exactly one of min and max")
        value = row["min"] if "min" in row else row["max"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"row {name} of {path} has the limit {value!r}, which is not a number")
        found[figure] = Limit(name, float(value), "min" in row)
    return found


@dataclass(frozen=True)
class Candidate:
    """W/L in um of each device pair"""

    pull_up: tuple
    pull_down: tuple
    access: tuple
    read: tuple = READ

    @property
    def sizes(self):
        return {pair: getattr(self, pair) for pair in sizing.PAIRS}

    @property
    def name(self):
        return "_".join(f"{pair}{w:g}x{l:g}" for pair, (w, l) in
                        (("pu", self.pull_up), ("pd", self.pull_down), ("ac", self.access)))

    def smallest_gate(self):
        """Return the smallest gate area of the latch in um2"""
        return min(w * l for w, l in (self.pull_up, self.pull_down, self.access))


def candidate(sizes):
    """Return a checked Candidate from {pair: (w, l)}, refusing a size the kit cannot make"""
    checked = area.check_sizes({"read": READ, **sizes})
    return Candidate(**checked)


def grid(choices=GRID):
    """Return every candidate of the grid"""
    pairs = list(choices)
    options = [list(itertools.product(*choices[pair])) for pair in pairs]
    return [candidate(dict(zip(pairs, sizes))) for sizes in itertools.product(*options)]


def read_candidates(path):
    """Read candidates from a CSV file with columns pair_w and pair_l of each latch pair, in um"""
    if not Path(path).is_file():
        raise SearchError(f"candidate file {path} not found")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SearchError(f"candidate file {path} holds no candidate")
    found = []
    for number, row in enumerate(rows, 2):
        sizes = {}
        for pair in NAMES:
            text = [row.get(f"{pair}_{side}") for side in ("w", "l")]
            try:
                sizes[pair] = tuple(float(value) for value in text)
            except (TypeError, ValueError):
                raise SearchError(f"{path}:{number}: cannot read {pair} W/L from {text!r}") from None
        try:
            found.append(candidate(sizes))
        except area.AreaError as error:
            raise SearchError(f"{path}:{number}: {error}") from None
    return found


def cell_netlist(candidates, netlist, target):
    """Write one subcircuit per candidate, crave8t_0 and so on, from the cell netlist"""
    text = Path(netlist).read_text()
    if not re.search(r"^\.subckt crave8t\b", text, re.IGNORECASE | re.MULTILINE):
        raise SearchError(f"cell netlist {netlist} has no .subckt crave8t")
    scratch = Path(target).with_suffix(".one")
    parts = []
    for index, entry in enumerate(candidates):
        sizing.rewrite(netlist, entry.sizes, scratch)
        one = re.sub(r"^(\.subckt\s+)crave8t\b", rf"\g<1>crave8t_{index}", scratch.read_text(),
                     flags=re.IGNORECASE | re.MULTILINE)
        parts.append(one)
    scratch.unlink()
    Path(target).write_text("\n".join(parts))
    return Path(target), [f"crave8t_{index}" for index in range(len(candidates))]


@dataclass
class Figure:
    """A row's figure of one candidate at one corner in mV (um2 for area)

    A nominal figure has count 0 and sigma 0. A Monte Carlo figure holds the mean and
    sigma of count samples, and failed counts the samples that gave no figure.
    """

    value: float
    sigma: float = 0.0
    count: int = 0
    failed: int = 0
    reason: str = ""

    def judged(self, limit, sigmas=SIGMAS):
        """Return the figure at mean minus (floor) or plus (ceiling) sigmas, NaN where any sample failed"""
        if self.failed or not math.isfinite(self.value):
            return math.nan
        return self.value - sigmas * self.sigma if limit.floor else self.value + sigmas * self.sigma


def statistics(figures, reasons=None):
    """Return the Monte Carlo Figure of an array of samples, NaN marking a sample that gave no figure"""
    figures = np.asarray(figures, dtype=float)
    good = figures[np.isfinite(figures)]
    failed = len(figures) - len(good)
    reason = "; ".join(list(dict.fromkeys((reasons or {}).values()))[:2])
    if len(good) < 2:
        return Figure(math.nan, math.nan, len(figures), failed, reason or "fewer than 2 samples")
    return Figure(float(np.mean(good)), float(np.std(good, ddof=1)), len(figures), failed, reason)


@dataclass
class Entry:
    """A candidate with its area and its figures by (figure, corner)"""

    candidate: Candidate
    area: float = math.nan
    area_reason: str = ""
    nominal: dict = field(default_factory=dict)
    monte: dict = field(default_factory=dict)

    def figures(self, kind):
        """Return the figures of the rows of one kind, area included"""
        found = {key: value for key, value in (self.nominal if kind == "nominal" else self.monte).items()
                 if key[0] in ROWS}
        found["area", "cell"] = Figure(self.area, reason=self.area_reason)
        return found


def worst(entry, kind, limits, room=None, figures=tuple(ROWS)):
    """Return {figure: (margin, corner)} of the worst corner of each named row

    For the nominal kind the margin is the nominal figure's distance inside the limit, less
    the room for mismatch that room.of(candidate)(figure, corner) gives where room is set.
    For the Monte Carlo kind it is the distance of mean minus or plus 4.2 sigma inside the
    limit. A figure that could not be made gives a margin of minus infinity.
    """
    sized = room.of(entry.candidate) if room else None
    found = {}
    for (figure, corner), value in entry.figures(kind).items():
        if figure not in figures:
            continue
        limit = limits[figure]
        judged = value.judged(limit) if kind == "monte" and figure in MISMATCH else value.value
        margin = limit.margin(judged) if math.isfinite(judged) else -math.inf
        if sized and kind == "nominal" and figure in MISMATCH:
            margin -= sized(figure, corner)
        if figure not in found or margin < found[figure][0]:
            found[figure] = (margin, corner)
    missing = [figure for figure in figures if figure not in found]
    if missing:
        raise SearchError(f"candidate {entry.candidate.name} has no {kind} figure of {', '.join(missing)}")
    return found


def meets(entry, kind, limits, room=None, figures=tuple(ROWS)):
    """Tell whether an entry meets every named row at every corner"""
    return all(margin >= 0 for margin, _ in worst(entry, kind, limits, room, figures).values())


def clearance(entry, kind, limits, room=None, figures=MISMATCH):
    """Return the least number of sigmas by which the mismatch rows clear their limits

    For the Monte Carlo kind a row at a corner clears its limit by the mean's distance over
    sigma, so 4.2 meets the row. For the nominal kind the nominal figure's distance is
    divided by the room for mismatch over 4.2, the sigma that the room assumes.
    """
    sized = room.of(entry.candidate) if room else None
    found = math.inf
    for (figure, corner), value in entry.figures(kind).items():
        if figure not in figures:
            continue
        limit = limits[figure]
        if kind == "monte":
            sigma = value.sigma
        else:
            sigma = sized(figure, corner) / SIGMAS if sized else 1.0
        if value.failed or not math.isfinite(value.value) or not math.isfinite(sigma):
            return -math.inf
        margin = limit.margin(value.value)
        found = min(found, margin / sigma if sigma > 0 else (math.inf if margin >= 0 else -math.inf))
    return found


def rank(entries, kind, limits, room=None):
    """Return the entries that meet every row, the one that clears its limits by the most sigmas first,
    then the smallest"""
    kept = [entry for entry in entries if meets(entry, kind, limits, room)]
    return sorted(kept, key=lambda entry: (-clearance(entry, kind, limits, room), entry.area))


class Room:
    """Room for mismatch: 4.2 sigma of the reference cell, scaled by Pelgrom's law to a candidate

    sigma of a figure is taken to grow as one over the square root of the latch's smallest
    gate area, an estimate that only the Monte Carlo run confirms.
    """

    def __init__(self, reference, sigmas):
        self.reference = reference
        self.sigmas = sigmas

    def of(self, candidate):
        """Return the room in mV of each figure and corner for one candidate"""
        scale = math.sqrt(self.reference.smallest_gate() / candidate.smallest_gate())

        def room(figure, corner):
            if (figure, corner) not in self.sigmas:
                raise SearchError(f"no reference sigma of {figure} at {corner}")
            return SIGMAS * self.sigmas[figure, corner] * scale

        return room


def devices_of(candidates):
    """Return the distinct latch devices of the candidates as {name: (kind, w, l)}"""
    devices = {}
    for entry in candidates:
        for pair in NAMES:
            w, l = getattr(entry, pair)
            devices[device_name(pair, w, l)] = (KINDS[pair], w, l)
    return devices


def device_name(pair, w, l):
    return f"{pair}_{round(w * 1000)}_{round(l * 1000)}"


def hold_equation(job):
    """Return the hold SNM in mV of one candidate from crave's model with DIBL, or NaN and the reason"""
    entry, models, vdd = job
    named = {}
    for pair, names in NAMES.items():
        for name in names:
            named[name] = models[device_name(pair, *getattr(entry, pair))]
    value, reason = sizing.equation(named, vdd, kinds=("dibl",))["dibl"]
    return (math.nan, reason) if value is None else (value, "")


class Search:
    """The joint sizing search over a list of candidates"""

    def __init__(self, candidates, corners, out, workers=None, kit="sky130", say=print, command="", commit=""):
        self.entries = [Entry(item) for item in candidates]
        self.command = command
        self.commit = commit
        self.corners = corners
        self.out = Path(out).resolve()
        self.workers = workers or max(1, min(7, (os.cpu_count() or 2) - 1))
        self.kit = kit
        self.say = say
        self.limits = limits()
        self.seconds = {}

    def failures(self, text):
        """Print only the decks that failed"""
        if "failed" in text:
            self.say(text)

    def timed(self, step, function, *arguments):
        started = time.monotonic()
        found = function(*arguments)
        self.seconds[step] = self.seconds.get(step, 0.0) + time.monotonic() - started
        return found

    def areas(self, entries):
        """Draw each candidate with the layout script and read its bounding box"""
        def one(entry):
            try:
                entry.area = area.cell_area(entry.candidate.sizes, self.out / "area").area_um2
            except area.AreaError as error:
                entry.area_reason = str(error).split(": ", 1)[-1]
            return entry

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            list(pool.map(one, entries))
        drawn = sum(math.isfinite(entry.area) for entry in entries)
        refused = len(entries) - drawn
        tail = f", the layout script refused {refused}" if refused else ""
        self.say(f"  drew {drawn} of {len(entries)} candidates{tail}")

    def holds(self, entries):
        """Take the nominal hold SNM at 0.4 V of each candidate from the equations"""
        entries = [entry for entry in entries if not all(("hold", corner.name) in entry.nominal
                                                          for corner in self.corners)]
        if not entries:
            return
        candidates = [entry.candidate for entry in entries]
        devices = devices_of(candidates)
        for corner in self.corners:
            models = sizing.fit_models(devices, corner, [HOLD_VDD], self.out / "fits", self.kit)[HOLD_VDD]
            jobs = [(item, models, HOLD_VDD) for item in candidates]
            with ProcessPoolExecutor(max_workers=self.workers) as pool:
                found = list(pool.map(hold_equation, jobs, chunksize=8))
            for entry, (value, reason) in zip(entries, found):
                entry.nominal["hold", corner.name] = Figure(value, reason=reason)
            self.say(f"  solved the hold equations of {len(entries)} candidates at {corner.name}")

    def benches(self, kind, entries):
        """Run the batched hold, write or retention bench on each candidate, nominal, at every corner"""
        key = "hold_bench" if kind == "hold" else kind
        entries = [entry for entry in entries if not all((key, corner.name) in entry.nominal
                                                          for corner in self.corners)]
        if not entries:
            return
        netlist, names = cell_netlist([entry.candidate for entry in entries], sizing.NETLIST,
                                      self.out / f"{kind}_cells.spice")
        decks = [names[start:start + PER_DECK] for start in range(0, len(names), PER_DECK)]
        vdd = HOLD_VDD if kind == "hold" else ACTIVE_VDD
        jobs = [batch.Job(kind, deck, corner.process, corner.temp, vdd, None, self.out / kind, [netlist])
                for corner in self.corners for deck in decks]
        found = iter(batch.run_jobs(jobs, self.kit, self.workers, say=self.failures))
        for corner in self.corners:
            joined = batch.join([next(found) for _ in decks])
            for index, entry in enumerate(entries):
                entry.nominal[key, corner.name] = Figure(joined.values[index], reason=joined.reasons.get(index, ""))
        self.say(f"  ran the {kind} bench on {len(entries)} candidates at {len(self.corners)} corners")

    def monte_carlo(self, entry, samples=SAMPLES, seed=1):
        """Run the batched Monte Carlo of every mismatch row at every corner on one candidate"""
        if all((kind, corner.name) in entry.monte for kind in MISMATCH for corner in self.corners):
            return
        folder = self.out / "monte" / entry.candidate.name
        folder.mkdir(parents=True, exist_ok=True)
        netlist = sizing.rewrite(sizing.NETLIST, entry.candidate.sizes, folder / "crave8t.spice")
        groups = [(kind, corner) for corner in self.corners for kind in MISMATCH]
        jobs = [batch.sample_jobs(kind, samples, corner.process, corner.temp,
                                  HOLD_VDD if kind == "hold" else ACTIVE_VDD, seed, PER_DECK, folder / kind, netlist)
                for kind, corner in groups]

        # Start the slow retention decks first
        flat = sorted(((job, group) for group, part in enumerate(jobs) for job in part),
                      key=lambda item: item[0].kind != "drv")
        found = batch.run_jobs([job for job, _ in flat], self.kit, self.workers, say=self.failures)
        for group, (kind, corner) in enumerate(groups):
            joined = batch.join([figures for figures, (_, owner) in zip(found, flat) if owner == group])
            entry.monte[kind, corner.name] = statistics(joined.values, joined.reasons)
        for corner in self.corners:
            self.say(f"  {entry.candidate.name} at {corner.name}: " + ", ".join(
                f"{kind} mean {entry.monte[kind, corner.name].value:.1f} sigma "
                f"{entry.monte[kind, corner.name].sigma:.1f} mV" for kind in MISMATCH))

    def run(self, reference, best=3, samples=SAMPLES, seed=1, reuse=None):
        """Run the whole search and return the chosen entry and whether it meets every row

        reuse names a saved search whose figures stand for the same candidates, so that a
        step runs only where a figure is missing. Its Monte Carlo figures stand only where
        they hold the same number of samples.
        """
        started = time.monotonic()
        self.say(f"crave search: {len(self.entries)} candidates, {len(self.corners)} corners, {self.workers} workers")
        if reuse:
            self.reuse(reuse, samples)
        self.timed("area", self.areas, self.entries)
        self.save(self.out / "search.json")
        drawn = [entry for entry in self.entries if math.isfinite(entry.area)]

        # Measure the reference cell's spread, which sets the room for mismatch
        self.reference = next((entry for entry in drawn if entry.candidate == reference), None)
        if self.reference is None:
            raise SearchError(f"the reference cell {reference.name} is not among the drawn candidates")
        self.say(f"crave search: Monte Carlo of the reference cell {reference.name}, {samples} samples a corner")
        self.timed("monte", self.monte_carlo, self.reference, samples, seed)
        room = Room(reference, {key: figure.sigma for key, figure in self.reference.monte.items()})
        self.save(self.out / "search.json")

        # Screen on hold and write, then run the retention and hold benches on the nearest
        self.say("crave search: nominal hold from the equations and write from the batched bench")
        self.timed("hold", self.holds, drawn)
        self.save(self.out / "search.json")
        self.timed("write", self.benches, "write", drawn)
        self.save(self.out / "search.json")
        screened = [entry for entry in drawn if meets(entry, "nominal", self.limits, room, ("area", "hold", "write"))]
        self.say(f"crave search: {len(screened)} of {len(drawn)} candidates meet area, hold and write with room")
        nearest = order(drawn, "nominal", self.limits, ("hold",), room, ("hold", "write"))
        kept = screened + [entry for entry in nearest if entry not in screened][:max(0, NEAREST - len(screened))]
        self.timed("drv", self.benches, "drv", kept)
        self.timed("hold_bench", self.benches, "hold", kept)
        self.save(self.out / "search.json")
        self.ranked = rank(kept, "nominal", self.limits, room)
        self.say(f"crave search: {len(self.ranked)} candidates meet every row nominally with room for mismatch")

        # Judge the best few on the Monte Carlo at mean plus or minus 4.2 sigma
        required = kept_rows(self.reference, self.limits)
        shortlist = self.ranked + [entry for entry in order(kept, "nominal", self.limits, required, room)
                                   if entry not in self.ranked]
        shortlist = [entry for entry in shortlist if entry is not self.reference][:best]
        for entry in shortlist:
            self.say(f"crave search: Monte Carlo of {entry.candidate.name}")
            self.timed("monte", self.monte_carlo, entry, samples, seed)
            self.save(self.out / "search.json")
        chosen, met = choose(self.entries, self.reference, self.limits)
        self.seconds["total"] = self.seconds.get("total", 0.0) + time.monotonic() - started
        self.save(self.out / "search.json")
        return chosen, met

    def reuse(self, path, samples):
        """Take the figures of a saved search for the same candidates"""
        _, saved, _, seconds, _ = load(path)
        by_name = {entry.candidate.name: entry for entry in saved}
        taken = 0
        for entry in self.entries:
            old = by_name.get(entry.candidate.name)
            if old is None:
                continue
            entry.nominal.update(old.nominal)
            entry.monte.update({key: value for key, value in old.monte.items() if value.count == samples})
            taken += 1
        self.seconds = {step: value for step, value in seconds.items()}
        self.say(f"crave search: took the figures of {taken} candidates from {path}")

    def save(self, path):
        """Write every entry with its figures as JSON, so that the report can be written again"""
        table = {"command": self.command, "commit": self.commit,
                 "corners": [[corner.name, corner.process, corner.temp] for corner in self.corners],
                 "seconds": self.seconds,
                 "reference": self.reference.candidate.name if getattr(self, "reference", None) else None,
                 "entries": [dump(entry) for entry in self.entries]}
        Path(path).write_text(json.dumps(table, indent=1))
        return Path(path)


def dump(entry):
    """Return one entry as plain JSON values"""
    return {"sizes": {pair: list(size) for pair, size in entry.candidate.sizes.items()},
            "area": entry.area, "area_reason": entry.area_reason,
            "nominal": [[figure, corner, value.value, value.reason] for (figure, corner), value in entry.nominal.items()],
            "monte": [[figure, corner, value.value, value.sigma, value.count, value.failed, value.reason]
                      for (figure, corner), value in entry.monte.items()]}


def load(path):
    """Read a saved search: its corners as sizing.Corner, its entries and the reference entry"""
    if not Path(path).is_file():
        raise SearchError(f"saved search {path} not found")
    try:
        table = json.loads(Path(path).read_text())
        corners = [sizing.Corner(name, process, float(temp)) for name, process, temp in table["corners"]]
        entries = []
        for item in table["entries"]:
            entry = Entry(Candidate(**{pair: tuple(size) for pair, size in item["sizes"].items()}),
                          float(item["area"]), item["area_reason"])
            entry.nominal = {(figure, corner): Figure(value, reason=reason)
                             for figure, corner, value, reason in item["nominal"]}
            entry.monte = {(figure, corner): Figure(value, sigma, count, failed, reason)
                           for figure, corner, value, sigma, count, failed, reason in item["monte"]}
            entries.append(entry)
    except (KeyError, TypeError, ValueError) as error:
        raise SearchError(f"cannot read saved search {path}: {error}") from None
    reference = next((entry for entry in entries if entry.candidate.name == table.get("reference")), None)
    return corners, entries, reference, table.get("seconds", {}), (table.get("command"), table.get("commit"))


def shortlisted(entries, reference):
    """Return the entries with a Monte Carlo run, the reference first"""
    return [reference] + [entry for entry in entries if entry.monte and entry is not reference]


def kept_rows(reference, limits):
    """Return the mismatch rows that the reference cell meets at mean plus or minus 4.2 sigma"""
    return tuple(figure for figure in MISMATCH if meets(reference, "monte", limits, None, (figure,)))


def order(entries, kind, limits, required, room=None, figures=MISMATCH):
    """Order the best misses, where no entry meets every row

    An entry that gives up a required row, one that the committed cell meets, is left out,
    because a met row must stay met. Entries that meet every row of figures come first,
    the smallest first, since only the area is left to them. The others follow by the
    sigmas that clear those rows, and the smaller of two that clear them alike comes first.
    """
    kept = [entry for entry in entries if meets(entry, kind, limits, room, required)]

    def key(entry):
        clears = clearance(entry, kind, limits, room, figures)
        if meets(entry, kind, limits, room, figures):
            return (0, entry.area, -clears)
        return (1, -clears, entry.area)

    return sorted(kept, key=key)


def choose(entries, reference, limits):
    """Return the chosen entry and whether it meets every row at mean plus or minus 4.2 sigma

    The first of the Monte Carlo ranking is chosen. Where no candidate meets every row, the
    first of the best misses is chosen (see order).
    """
    judged = shortlisted(entries, reference)
    met = rank(judged, "monte", limits)
    if met:
        return met[0], True
    return order(judged, "monte", limits, kept_rows(reference, limits))[0], False


def write_csv(entries, corners, path):
    """Write every candidate's area and nominal figures by corner as CSV"""
    columns = [f"{figure}_{corner.name}_mv" for figure in ("hold", "hold_bench", "write", "drv") for corner in corners]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# written by crave search, do not edit"])
        writer.writerow([f"{pair}_{side}" for pair in NAMES for side in ("w", "l")] + ["area_um2", "note"] + columns)
        for entry in entries:
            sizes = [f"{value:g}" for pair in NAMES for value in getattr(entry.candidate, pair)]
            values = []
            for figure in ("hold", "hold_bench", "write", "drv"):
                for corner in corners:
                    value = entry.nominal.get((figure, corner.name))
                    values.append("" if value is None or not math.isfinite(value.value) else f"{value.value:.1f}")
            area_text = f"{entry.area:.3f}" if math.isfinite(entry.area) else ""
            writer.writerow(sizes + [area_text, entry.area_reason] + values)
    return Path(path)


def plot_trade(entries, chosen, limits, corners, path):
    """Plot the nominal write at fs_hot against the nominal hold at sf_cold over the drawn candidates"""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = {corner.name for corner in corners}
    if not {"fs_hot", "sf_cold"} <= names:
        raise SearchError("the trade plot needs the corners fs_hot and sf_cold")

    def point(entry):
        hold, write = entry.nominal.get(("hold", "sf_cold")), entry.nominal.get(("write", "fs_hot"))
        return (hold.value if hold else math.nan), (write.value if write else math.nan)

    figure, axes = pyplot.subplots(figsize=(7, 5))
    drawn = [entry for entry in entries if math.isfinite(entry.area)]
    fits = [entry for entry in drawn if entry.area <= limits["area"].value]
    for group, style, label in ((drawn, dict(color="0.75", s=10), "drawn, over the area limit"),
                                (fits, dict(color="C0", s=12), "drawn, within the area limit")):
        points = np.array([point(entry) for entry in group]).reshape(-1, 2)
        axes.scatter(points[:, 0], points[:, 1], label=label, **style)
    judged = [entry for entry in drawn if entry.monte]
    if judged:
        points = np.array([point(entry) for entry in judged])
        axes.scatter(points[:, 0], points[:, 1], facecolors="none", edgecolors="C1", s=80, label="Monte Carlo run")
    hold, write = point(chosen)
    axes.scatter([hold], [write], marker="*", color="C3", s=200, label="chosen")
    axes.axvline(limits["hold"].value, color="C3", linestyle="--", label=f"hold_snm limit {limits['hold'].value:g} mV")
    axes.axhline(limits["write"].value, color="C2", linestyle="--",
                 label=f"write_margin limit {limits['write'].value:g} mV")
    axes.set_xlabel("nominal hold SNM at sf_cold, 0.4 V, crave's model with DIBL (mV)")
    axes.set_ylabel("nominal write trip at fs_hot, 0.5 V, batched bench (mV)")
    axes.set_title("crave8t sizing: write at fs_hot against hold at sf_cold")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return Path(path)


def table(header, rows):
    """Return a reStructuredText list table"""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def corners_text(corners):
    """Name the corners of a run in words"""
    names = [corner.name for corner in corners]
    if len(names) == 7:
        return "the seven locked corners"
    return "the corners " + (", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0])


def spread(entries, pair):
    """Describe the range of one device pair's W and L over the candidates"""
    parts = []
    for side, values in (("W", {entry.candidate.sizes[pair][0] for entry in entries}),
                         ("L", {entry.candidate.sizes[pair][1] for entry in entries})):
        low, high = min(values), max(values)
        parts.append(f"{side} {micron(low)} um" if low == high else f"{side} {micron(low)} to {micron(high)} um")
    return " and ".join(parts)


def shown(value, format=".1f"):
    return f"{value:{format}}" if value is not None and math.isfinite(value) else "-"


def micron(value):
    """Format a size in um with two or three decimals"""
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def sizes_text(candidate):
    return ", ".join(f"{pair.replace('_', '-')} {micron(w)}/{micron(l)}" for pair, (w, l) in candidate.sizes.items()
                     if pair != "read")


def write_report(saved, path, command, commit):
    """Write the sizing report from a saved search, with its plot and table of candidates beside it

    command and commit are those of the run that writes the report. A saved search that
    names its own run is cited with it.
    """
    corners, entries, reference, seconds, (run_command, run_commit) = load(saved)
    if reference is None or not reference.monte:
        raise SearchError(f"saved search {saved} has no Monte Carlo run of the reference cell")
    limits_ = limits()
    room = Room(reference.candidate, {key: figure.sigma for key, figure in reference.monte.items()})
    chosen, met = choose(entries, reference, limits_)
    path = Path(path)
    plot = plot_trade(entries, chosen, limits_, corners, path.with_name(path.stem + "_trade.png"))
    data = write_csv(entries, corners, path.with_name(path.stem + "_candidates.csv"))

    drawn = [entry for entry in entries if math.isfinite(entry.area)]
    fits = [entry for entry in drawn if entry.area <= limits_["area"].value]
    screened = [entry for entry in drawn if meets(entry, "nominal", limits_, room, ("area", "hold", "write"))]
    benched = [entry for entry in drawn if any(key[0] == "drv" for key in entry.nominal)]
    ranked = rank(benched, "nominal", limits_, room)
    judged = shortlisted(entries, reference)
    refusals = {}
    for entry in entries:
        if not math.isfinite(entry.area):
            refusals[entry.area_reason] = refusals.get(entry.area_reason, 0) + 1

    lines = ["Joint sizing of crave8t", "=======================", "",
             "This report was written by crave search. It chooses one set of latch sizes for crave8t that meets"
             f" hold_snm, drv, write_margin and area together at {corners_text(corners)}, with the mismatch margin"
             " of design review R8, and shows the trade between the write at fs_hot and the hold at sf_cold.", "",
             (f"The search ran on commit {commit} with ``{command}``." if run_command == command else
              f"The search ran on commit {run_commit} with ``{run_command}``, and this report was written from its"
              f" saved table on commit {commit} with ``{command}``." if run_command else
              f"This report was written from a saved table that does not name its run, on commit {commit} with"
              f" ``{command}``.")
             + f" Its steps took {sum(value for step, value in seconds.items() if step != 'total') / 60:.0f} minutes"
             " of wall time in all, those of the saved searches it reused included."
             + (" It took the figures of candidates already in the saved search named by --reuse from there rather"
                " than run them again, where they held the same number of samples." if "--reuse" in (run_command or "")
                else ""), "",
             "How the search works", "--------------------", "",
             "You give crave search a list of candidates, or it takes the study's grid. For each candidate it runs"
             " these steps, and each step keeps fewer candidates.", "",
             "1. It draws the cell with layout/crave8t.tcl at the candidate's sizes and reads the bounding box of the"
             " written GDS, implants included, as the sign-off reads it. A candidate that the script refuses is"
             " dropped.",
             "2. It runs the 200-sample Monte Carlo of the committed cell at every corner. Its sigma of each row,"
             " scaled by Pelgrom's law to the candidate's smallest latch gate, gives the room for mismatch,"
             " 4.2 sigma.",
             "3. It takes the nominal hold SNM at 0.4 V from crave's model with DIBL, and the nominal write trip at"
             " 0.5 V from the batched write bench. It keeps the candidates that meet area, hold and write with room.",
             "4. It runs the batched retention bench and the batched hold bench, nominal, on the kept candidates."
             f" Where fewer than {NEAREST} are kept, it adds the nearest misses up to {NEAREST}, first the smallest"
             " that meet hold and write with room and then the others by the sigmas that clear hold and write. It"
             " ranks the candidates that meet every row with room by the sigmas that clear their limits.",
             "5. It runs the 200-sample Monte Carlo on the best few of the ranking, and judges each row at mean minus"
             " 4.2 sigma for hold and write and mean plus 4.2 sigma for drv. Where the ranking is short, the best"
             " few come from the candidates that keep the rows the committed cell meets. Those that meet every"
             " mismatch row with room come first, the smallest first, and the others follow by the sigmas that"
             " clear the mismatch rows.", "",
             "Every figure is on the schematic, without parasitics. The batched benches hold many cells in one deck."
             " The write batch sweeps Q and lets a high-gain source set each cell's WBL, because a shared WBL sweep"
             " flips every cell where the first one flips. Its trip is the curve's turning point, which lies within"
             " 1 mV of the write bench at tt and fs_hot (tests/test_batch.py).", "",
             "Rows", "----", ""]
    lines += table(["Row", "Figure", "Limit", "Judged here at"], [
        ["hold_snm", "hold SNM at 0.4 V", f"at least {limits_['hold'].value:g} mV", "mean minus 4.2 sigma"],
        ["drv", "retention voltage", f"at most {limits_['drv'].value:g} mV", "mean plus 4.2 sigma"],
        ["write_margin", "write trip at 0.5 V", f"at least {limits_['write'].value:g} mV", "mean minus 4.2 sigma"],
        ["area", "bounding box", f"at most {limits_['area'].value:g} um2", "drawn cell"]])

    # Describe the candidates and what each step kept
    lines += ["Candidates", "----------", "",
              f"The search was given {len(entries)} candidates, the committed cell among them, with "
              + ", ".join(f"{pair.replace('_', '-')} {spread(entries, pair)}" for pair in NAMES)
              + f". The read devices stay at {'/'.join(map(micron, READ))}. Every candidate's area and nominal figures"
              f" by corner are in {data.name}, beside this report.", ""]
    lines += table(["Step", "Candidates"], [
        ["Given to the search", str(len(entries))],
        ["Drawn by the layout script", str(len(drawn))],
        [f"Drawn within {limits_['area'].value:g} um2", str(len(fits))],
        ["Meet area, hold and write nominally with room", str(len(screened))],
        ["Given the retention and hold benches", str(len(benched))],
        ["Meet every row nominally with room", str(len(ranked))],
        ["Given the Monte Carlo, the committed cell included", str(len(judged))]])
    if refusals:
        lines += ["The layout script refused these candidates.", ""]
        lines += [f"- {count} candidates: {reason}" for reason, count in sorted(refusals.items(), key=lambda item: -item[1])]
        lines.append("")

    # Show the trade
    lines += ["The trade", "---------", "",
              f".. image:: {plot.name}", "",
              "Each dot is a drawn candidate, its nominal hold at sf_cold against its nominal write at fs_hot. The"
              " dashed lines are the row limits. A candidate needs room beyond both lines for mismatch, about"
              f" {room.of(reference.candidate)('hold', 'sf_cold'):.0f} mV of hold at sf_cold and"
              f" {room.of(reference.candidate)('write', 'fs_hot'):.0f} mV of write at fs_hot for the committed cell's"
              " gates, and more for smaller gates.", ""]

    # List the best of the nominal ranking
    shown_entries = (ranked or sorted(benched, key=lambda entry: -clearance(entry, "nominal", limits_, room)))[:12]
    lines += ["Nominal figures", "---------------", "",
              ("These are the best candidates that meet every row nominally with room, by the sigmas that clear"
               " their limits." if ranked else
               "No candidate meets every row nominally with room. These are the nearest, by the sigmas that clear"
               " their limits."), "Each figure is the worst corner's, named beside it.", ""]
    rows = []
    for entry in shown_entries:
        margins = worst(entry, "nominal", limits_)
        cells = [sizes_text(entry.candidate), shown(entry.area, ".2f")]
        for figure in ("hold", "drv", "write"):
            corner = margins[figure][1]
            cells.append(f"{shown(entry.nominal[figure, corner].value)} ({corner})")
        cells.append(shown(clearance(entry, "nominal", limits_, room), ".2f"))
        rows.append(cells)
    lines += table(["Sizes (W/L um)", "Area (um2)", "Hold (mV)", "DRV (mV)", "Write (mV)", "Clears by (sigma)"], rows)

    # Compare the equations with the hold bench
    pairs = [(entry, corner.name) for entry in benched for corner in corners
             if ("hold_bench", corner.name) in entry.nominal and math.isfinite(entry.nominal["hold", corner.name].value)
             and math.isfinite(entry.nominal["hold_bench", corner.name].value)]
    if pairs:
        misses = [entry.nominal["hold", corner].value - entry.nominal["hold_bench", corner].value
                  for entry, corner in pairs]
        largest = max(range(len(misses)), key=lambda index: abs(misses[index]))
        beyond = sum(abs(miss) > sizing.AGREEMENT_MV for miss in misses)
        entry, corner = pairs[largest]
        lines += ["Equations against the hold bench", "--------------------------------", "",
                  f"On the {len(benched)} candidates given the hold bench, crave's model with DIBL meets the bench"
                  f" within {sizing.AGREEMENT_MV:g} mV at {len(misses) - beyond} of {len(misses)} points. The largest"
                  f" miss is {misses[largest]:+.1f} mV, for {sizes_text(entry.candidate)} at {corner}.", ""]

    # Give the Monte Carlo of the shortlist
    lines += ["Monte Carlo", "-----------", "",
              "Each row is 200 samples at one corner, judged at mean minus 4.2 sigma for hold and write and mean"
              " plus 4.2 sigma for drv. A sample that gave no figure fails its row.", ""]
    for entry in judged:
        label = "the committed cell" if entry is reference else "a candidate"
        lines += [f"{sizes_text(entry.candidate)}, {label}, area {shown(entry.area, '.2f')} um2", ""]
        rows = []
        for corner in corners:
            cells = [corner.name]
            for figure in MISMATCH:
                value = entry.monte.get((figure, corner.name))
                if value is None:
                    cells.append("-")
                    continue
                judged_value = value.judged(limits_[figure])
                note = f", {value.failed} failed" if value.failed else ""
                cells.append(f"{shown(value.value)} / {shown(value.sigma)} / {shown(judged_value)}{note}")
            rows.append(cells)
        lines += table(["Corner", "Hold mean / sigma / judged (mV)", "DRV mean / sigma / judged (mV)",
                        "Write mean / sigma / judged (mV)"], rows)
        misses = []
        for figure, (margin, corner) in worst(entry, "monte", limits_).items():
            failed = sum(value.failed for (name, _), value in entry.monte.items() if name == figure)
            if figure == "area" and margin < 0:
                misses.append(f"area by {-margin:.2f} um2")
            elif failed:
                misses.append(f"{limits_[figure].row}, where {failed} samples gave no figure")
            elif margin < 0:
                misses.append(f"{limits_[figure].row} at {corner} by {-margin:.1f} mV")
        verdict = "meets every row" if not misses else "misses " + ", ".join(misses)
        lines.append(f"It {verdict}." + ("" if not math.isfinite(clearance(entry, "monte", limits_)) else
                     f" Its mean lies {clearance(entry, 'monte', limits_):.2f} sigma inside the limit at its worst"
                     " mismatch row and corner, where 4.2 sigma meets the row."))
        lines.append("")

        # List the samples without a figure, each a miss of its row
        unresolved = [[corner.name, limits_[figure].row, str(value.failed),
                       (value.reason or "-").replace(f"{spice.ROOT}/", "")]
                      for corner in corners for figure in MISMATCH
                      if (value := entry.monte.get((figure, corner.name))) is not None and value.failed]
        if unresolved:
            lines += ["These samples gave no figure, and each counts as a miss of its row.", ""]
            lines += table(["Corner", "Row", "Samples without a figure", "First reasons"], unresolved)
        else:
            lines += ["Every sample gave a figure.", ""]

    # Name the choice
    lines += ["Chosen sizes", "------------", ""]
    lines += table(["Devices", "W/L (um)"], [
        ["MPL, MPR", "/".join(map(micron, chosen.candidate.pull_up))],
        ["MNL, MNR", "/".join(map(micron, chosen.candidate.pull_down))],
        ["MAL, MAR", "/".join(map(micron, chosen.candidate.access))],
        ["MRG, MRA", "/".join(map(micron, chosen.candidate.read))]])
    required = kept_rows(reference, limits_)
    if met:
        lines += ["These sizes meet every row at mean plus or minus 4.2 sigma and clear the mismatch rows by the"
                  " most sigmas of the Monte Carlo ranking.", ""]
    else:
        rows = [limits_[figure].row for figure in required]
        named = " and ".join(rows) if rows else "no mismatch row"
        if chosen is reference:
            reason = (f"No candidate of the Monte Carlo keeps {'it' if len(rows) == 1 else 'them'} with a smaller"
                      " miss, so the committed sizes stay.")
        elif meets(chosen, "monte", limits_, None, MISMATCH):
            reason = ("These sizes meet every mismatch row and are the smallest of the candidates that do, so only"
                      " the area row is left open.")
        else:
            reason = ("Of the candidates that keep " + ("it" if len(rows) == 1 else "them") + ", these sizes clear"
                      " the mismatch rows by the most sigmas, so they leave the smallest miss.")
        lines += ["No candidate of the Monte Carlo meets every row at mean plus or minus 4.2 sigma. The committed"
                  f" cell meets {named}, and a met row must stay met. " + reason, ""]
    lines += ["What was not run", "----------------", "",
              "The figures are on the schematic. The extracted cell at the chosen sizes is judged by signoff run"
              " with 16 samples at mean plus or minus 3 sigma. The room for mismatch of the screen is an estimate"
              " from Pelgrom's law, and only the Monte Carlo judges a candidate.", ""]
    path.write_text("\n".join(lines))
    return [path, plot, data]
