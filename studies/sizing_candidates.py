"""Candidates of the joint sizing run"""

import csv
import sys
from pathlib import Path

from crave import search

ROOT = Path(__file__).resolve().parents[1]
TARGET = ROOT / "studies/sizing_candidates.csv"

# Keep the access widths that the first layout script could draw, at least 0.58 um over the pull-down
NOTCH = 0.58


def main():
    kept = [entry for entry in search.grid() if entry.access[0] - entry.pull_down[0] >= NOTCH - 1e-9]
    with open(TARGET, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"{pair}_{side}" for pair in search.NAMES for side in ("w", "l")])
        for entry in kept:
            writer.writerow([f"{value:g}" for pair in search.NAMES for value in getattr(entry, pair)])
    print(f"wrote {len(kept)} of {len(search.grid())} candidates to {TARGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
