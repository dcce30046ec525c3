"""Mismatch rows with the instance order permuted"""

import argparse
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from crave import batch, search, spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/signoff/crave8t/netlists/crave8t.spice"
BENCHES = {"leakage": (ROOT / "build/benches/leak.spice", "leak_pa"), "read_swing": (ROOT / "build/benches/read.spice", "swing_mv")}
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
SAMPLES = 16
SIGMAS = 3.0
SHUFFLE_SEED = 8

# Rows of the specification with mismatch, their batch and supply
ROWS = {"hold_snm": ("hold", 0.4), "drv": ("drv", 0.5), "write_margin": ("write", 0.5)}
DEVICE = re.compile(r"^[xXmM]\S*\s")


def permute(netlist, target, seed=SHUFFLE_SEED):
    """Write the netlist with its device lines in a shuffled order, each with its continuation lines"""
    lines = Path(netlist).read_text().splitlines()
    devices = [index for index, line in enumerate(lines) if DEVICE.match(line)]
    if len(devices) < 2:
        raise SystemExit(f"error: {netlist} holds {len(devices)} device lines, nothing to permute")
    blocks = []
    for index in devices:
        block = [lines[index]]
        following = index + 1
        while following < len(lines) and lines[following].startswith("+"):
            block.append(lines[following])
            following += 1
        blocks.append(block)
    order = list(range(len(blocks)))
    random.Random(seed).shuffle(order)
    if order == sorted(order):
        order = order[::-1]
    first, last = devices[0], devices[-1] + len(blocks[-1])
    kept = [line for line in lines[first:last] if not DEVICE.match(line) and not line.startswith("+")]
    body = lines[:first] + [line for index in order for line in blocks[index]] + kept + lines[last:]
    Path(target).write_text("\n".join(body) + "\n")
    return [blocks[index][0].split()[0] for index in order]


def bench_samples(row, corner, netlist, folder, workers):
    """Run a row's bench once a seed at one corner, at the supply of the bench's deck"""
    deck, figure = BENCHES[row]

    def one(seed):
        result = spice.run(deck, corner=corner, cells=[netlist], mismatch=True, seed=seed, folder=folder,
                           expect=[figure])
        return result.figures[figure]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return np.array(list(pool.map(one, range(1, SAMPLES + 1))))


def judged(values, floor):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        return np.nan, np.nan, np.nan
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean, sigma, mean - SIGMAS * sigma if floor else mean + SIGMAS * sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun the mismatch rows on the extracted cell with its devices"
                                                 " in a permuted order, beside the extracted order")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="extracted cell netlist")
    parser.add_argument("--out", default=str(ROOT / "build/permuted"), help="output folder")
    parser.add_argument("--workers", type=int, default=3, help="parallel ngspice runs (default 3)")
    parser.add_argument("--report", default=None, help="also write the table as a reStructuredText report")
    arguments = parser.parse_args(argv)
    netlist = Path(arguments.netlist)
    if not netlist.is_file():
        print(f"error: {netlist} not found, run signoff run signoff/crave8t.toml first", file=sys.stderr)
        return 1
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    permuted = out / "crave8t_permuted.spice"
    order = permute(netlist, permuted)
    print(f"permuted the devices of {netlist} into the order {' '.join(order)}", flush=True)
    limit_of = search.limits(rows={row: row for row in list(ROWS) + list(BENCHES)})

    # Run each row with 16 samples in both orders
    jobs = []
    for label, cell in (("extracted", netlist), ("permuted", permuted)):
        for row, (kind, vdd) in ROWS.items():
            for corner in CORNERS:
                process, temp = spice.condition(corner)
                jobs.append(((label, row, corner), batch.Job(kind, [batch.CELL] * SAMPLES, process, temp, vdd, 1,
                                                             out / label / kind, [cell])))
    found = batch.run_jobs([job for _, job in jobs], workers=arguments.workers,
                           say=lambda text: print(text, flush=True))
    results = {key: figures for (key, _), figures in zip(jobs, found)}
    for label, cell in (("extracted", netlist), ("permuted", permuted)):
        for row, corners in (("leakage", ("tt",)), ("read_swing", CORNERS)):
            for corner in corners:
                print(f"running the {row} bench on the {label} order at {corner}", flush=True)
                results[label, row, corner] = batch.Figures(
                    bench_samples(row, corner, cell, out / label / row, arguments.workers))

    # Judge each row as the specification does, a sample without a figure missing its row
    rows = []
    unresolved = []
    for row in list(ROWS) + ["read_swing", "leakage"]:
        limit = limit_of[row]
        for corner in CORNERS if row != "leakage" else ("tt",):
            line = [row, corner]
            for label in ("extracted", "permuted"):
                figures = results[label, row, corner]
                mean, sigma, value = judged(figures.values, limit.floor)
                met = limit.margin(value) >= 0
                resolved = int(np.sum(np.isfinite(figures.values)))
                line += [mean, sigma, value, "met" if met else "unmet", resolved]
                if figures.reasons:
                    unresolved.append([row, corner, label, len(figures.reasons),
                                       "; ".join(list(dict.fromkeys(figures.reasons.values()))[:2])
                                       .replace(f"{ROOT}/", "")])
            rows.append(line)
            print(f"{row:13s} {corner:8s} extracted {line[4]:8.2f} ({line[5]}, {line[6]} figures), "
                  f"permuted {line[9]:8.2f} ({line[10]}, {line[11]} figures)", flush=True)
    if arguments.report:
        write_report(rows, unresolved, order, arguments.report)
        print(f"wrote {arguments.report}")
    return 0


def write_report(rows, unresolved, order, path):
    commit = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = [row for row in rows if row[5] != row[10]]
    lines = ["Mismatch rows with the instance order permuted", "==============================================", "",
             "Design review R8 asks that every mismatch row still pass when the devices of the extracted netlist"
             " come in another order, because the kit draws each device's mismatch in netlist order and any"
             " layout edit renumbers the devices. This report reruns each row on the extracted crave8t in its"
             " extracted order and in a permuted order, with 16 samples at each corner, and judges it as the"
             " specification does, at mean minus 3 sigma for hold, write and read and mean plus 3 sigma for drv and"
             " leakage.", "",
             f"It was made on commit {commit} with ``python3 studies/permuted_order.py --report {path}``, after"
             " ``signoff run signoff/crave8t.toml`` had written the extracted netlist. Hold, drv and write ran in"
             " crave's batched decks with seed 1, and read_swing and leakage in their benches with seeds 1 to 16.", "",
             f"The permuted order is {' '.join(order)}.", "",
             "Results", "-------", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Corner", "     - Extracted order mean / sigma (mV or pA)",
             "     - Extracted order judged", "     - Extracted order figures of 16",
             "     - Permuted order mean / sigma", "     - Permuted order judged", "     - Permuted order figures of 16"]
    for row in rows:
        lines += [f"   * - {row[0]}", f"     - {row[1]}", f"     - {row[2]:.1f} / {row[3]:.1f}",
                  f"     - {row[4]:.1f}, {row[5]}", f"     - {row[6]}", f"     - {row[7]:.1f} / {row[8]:.1f}",
                  f"     - {row[9]:.1f}, {row[10]}", f"     - {row[11]}"]
    lines += [""]
    if unresolved:
        lines += ["These samples gave no figure, and each counts as a miss of its row.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Corner", "     - Order", "     - Samples without a figure", "     - First reasons"]
        for row in unresolved:
            lines += [f"   * - {row[0]}", f"     - {row[1]}", f"     - {row[2]}", f"     - {row[3]}", f"     - {row[4]}"]
        lines += [""]
    else:
        lines += ["Every sample of every row gave a figure in both orders.", ""]
    lines += ["Verdict", "-------", ""]
    if changed:
        lines.append("These rows change their verdict with the order: " + ", ".join(
            f"{row[0]} at {row[1]}" for row in changed) + ".")
    else:
        lines.append("No row changes its verdict with the order.")
    lines.append("")
    Path(path).write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
