"""Batched mismatch runs of the hold butterfly"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from crave import snm, spice
from crave.sizing import NETLIST, ROOT

PER_DECK = 20
LEVELS = ("vdd", "vss")


class BatchError(ValueError):
    """A batch that cannot be run"""


def deck(count, vdd):
    """Write a hold deck of count cells, each with its own forcing resistors

    Every cell sits on the same ideal supply, bitline and forcing sources, which keeps the
    cells independent of each other, and the kit's mismatch section draws each device of
    each cell on its own. One run then loads the models once for all cells.
    """
    lines = [f"* crave8t hold butterflies of {count} mismatch samples",
             f".param vdd={vdd} vbl={{vdd}} rq=1m rqb=1e18",
             ".csparam sweep_top={vdd}",
             "vsupply vdd 0 {vdd}",
             "vbitline bl 0 {vbl}",
             "vforceq forceq 0 0",
             "vforceqb forceqb 0 0"]
    for index in range(count):
        lines += [f"xcell{index} 0 bl bl 0 vdd vdd 0 crave8t",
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


def one_deck(count, corner, temp, vdd, seed, folder, cells, kit):
    """Run one batch and return its SNM high and low"""
    result = spice.run(deck(count, vdd), corner=corner, temp=temp, cells=cells, mismatch=True, seed=seed,
                       folder=folder, expect=["cells"], kit=kit)
    if int(result.figures["cells"]) != count:
        raise BatchError(f"run in {result.folder} reports {result.figures['cells']} cells, {count} expected")
    return lobes_of(result.folder, count)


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
        futures = [pool.submit(one_deck, size, corner, temp, vdd, int(seed) + index, folder, [netlist], kit)
                   for index, size in enumerate(sizes)]
        for index, future in enumerate(futures):
            results[index] = future.result()
            say(f"  deck {index + 1} of {len(sizes)} done, {sum(sizes[:index + 1])} samples")
    high = np.concatenate([result[0] for result in results])
    low = np.concatenate([result[1] for result in results])
    return high, low
