"""Post scripts of the crave benches"""

import argparse
import os
import sys
from pathlib import Path

from crave import snm

LEVELS = ("vdd", "vss")


def hold(folder):
    """Return the hold figures in mV from the butterflies of one run folder

    The bench writes one butterfly with the write bitlines at VDD and one at VSS,
    and each figure is the worse of the two.
    """
    folder = Path(folder)
    found = {}
    for level in LEVELS:
        lobes = snm.butterfly(folder / f"forward_{level}.txt", folder / f"backward_{level}.txt")
        found[level] = lobes
    figures = {
        "snm_mv": min(lobes.snm for lobes in found.values()) * 1e3,
        "snm_high_mv": min(lobes.high for lobes in found.values()) * 1e3,
        "snm_low_mv": min(lobes.low for lobes in found.values()) * 1e3,
    }
    for level, lobes in found.items():
        figures[f"snm_bitlines_{level}_mv"] = lobes.snm * 1e3
    return figures


BENCHES = {"hold": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crave.post",
                                     description="Print the figures of a bench run folder")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")

    # Print the figures, or fail with the reason
    try:
        figures = BENCHES[arguments.bench](arguments.folder)
    except snm.SnmError as error:
        print(f"error: {arguments.bench} post script: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
