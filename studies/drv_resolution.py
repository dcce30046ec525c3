"""Retention-voltage bench against a finer grid"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crave import post

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/crave8t.sim.drv/spec/drv"

# Sweep 200 points everywhere, with the same 5 mV steps inside the bracket
FINER = {"coarse_points": 200, "fine_points": 200}


def finer_deck(text):
    """Return the run deck with the finer grid"""
    for name, value in FINER.items():
        text, count = re.subn(rf"^let {name} = \S+$", f"let {name} = {value}", text, flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"the run deck sets {name} {count} times, once expected")
    return text


def rerun(sample):
    """Run one sample's deck again on the finer grid and return both figures"""
    finer = sample / "finer"
    finer.mkdir(exist_ok=True)
    (finer / "cells.spice").write_text((sample / "cells.spice").read_text())
    (finer / "run.sp").write_text(finer_deck((sample / "run.sp").read_text()))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(sample.parents[2] / "spice"), OMP_NUM_THREADS="1")
    with open(finer / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=finer, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed in {finer}, see run.log")
    return post.drv(sample)["drv_mv"], post.drv(finer)["drv_mv"]


def main(argv):
    runs = Path(argv[1]) if len(argv) > 1 else RUNS
    samples = sorted(path for path in runs.iterdir() if (path / "run.sp").is_file()) if runs.is_dir() else []
    if not samples:
        raise SystemExit(f"no run folders in {runs}, run signoff sim signoff/crave8t.toml drv first")
    print(f"rerunning {len(samples)} samples of {runs} on the finer grid")

    # Rerun the samples, three at a time
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(rerun, samples))
    print(f"{'sample':24s} {'bench (mV)':>11s} {'finer (mV)':>11s} {'difference':>11s}")
    for sample, (bench, finer) in zip(samples, results):
        print(f"{sample.name:24s} {bench:11.2f} {finer:11.2f} {bench - finer:+11.2f}")
    largest = max(abs(bench - finer) for bench, finer in results)
    print(f"largest difference {largest:.2f} mV over {len(results)} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
