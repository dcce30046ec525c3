"""Post scripts of the crave benches"""

import argparse
import os
import re
import sys
from pathlib import Path

from crave import snm

LEVELS = ("vdd", "vss")

# Supply grid of the drv bench in mV
LOWEST_MV = 20
HIGHEST_MV = 600
COARSE_MV = 20
FINE_MV = 5
SUPPLY_TOLERANCE = 1e-3
COARSE_GRID = range(LOWEST_MV, HIGHEST_MV + 1, COARSE_MV)
CURVE = re.compile(r"^(forward|backward)_(vdd|vss)_(\d+)\.txt$")


class PostError(ValueError):
    """A run folder that gives no trustworthy figure"""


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


def signed_series(folder, level):
    """Return (supply in V, signed SNM of the smaller lobe in V) of one bitline level, by supply

    Every coarse supply of the grid must be there, and every supply that has one curve needs
    the other, each swept up to its supply.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"run folder {folder} not found")
    supplies = sorted({int(match.group(3)) for match in map(CURVE.match, (path.name for path in folder.iterdir()))
                       if match and match.group(2) == level})
    missing = [mv for mv in COARSE_GRID if mv not in supplies]
    if missing:
        raise PostError(f"bitlines at {level.upper()}: no butterfly at {', '.join(map(str, missing))} mV")
    series = []
    for mv in supplies:
        forward = snm.read_vtc(folder / f"forward_{level}_{mv}.txt")
        backward = snm.read_vtc(folder / f"backward_{level}_{mv}.txt")

        # Check that both sweeps ran up to the supply named in the file
        for name, (sweep, _) in (("forward", forward), ("backward", backward)):
            if abs(sweep[-1] - mv * 1e-3) > SUPPLY_TOLERANCE:
                raise PostError(f"bitlines at {level.upper()}: the {name} curve of {mv} mV ends at "
                                f"{sweep[-1] * 1e3:.3f} mV")
        series.append((mv * 1e-3, snm.lobes(forward, backward).snm))
    return series


def checked(series, name="series"):
    """Check that a signed-SNM series rises in supply, starts monostable and ends bistable"""
    if len(series) < 2:
        raise PostError(f"{name}: {len(series)} supplies, at least 2 needed")
    supplies = [supply for supply, _ in series]
    if any(later <= earlier for earlier, later in zip(supplies, supplies[1:])):
        raise PostError(f"{name}: the supplies do not rise")
    (lowest, first), (highest, last) = series[0], series[-1]
    if first > 0:
        raise PostError(f"{name}: bistable already at the lowest supply, {lowest * 1e3:.0f} mV "
                        f"(signed SNM {first * 1e3:.2f} mV), so no crossing is bracketed")
    if last <= 0:
        raise PostError(f"{name}: monostable still at the highest supply, {highest * 1e3:.0f} mV "
                        f"(signed SNM {last * 1e3:.2f} mV), so no crossing is bracketed")
    return series


def last_rise(series, name="series"):
    """Return the supplies in V that bracket the last rise of the signed SNM through zero

    The bracket runs from the highest supply at which the signed SNM is at or below zero to
    the next supply. The drv bench refines inside it, wherever the cell first turned bistable.
    """
    series = checked(series, name)
    below = max(index for index, (_, value) in enumerate(series) if value <= 0)
    return series[below][0], series[below + 1][0]


def crossing(series, name="series"):
    """Return the supply in V above which the signed SNM stays positive, interpolated, and how often it rose

    The series must be negative at its lowest supply and positive at its highest. Where the
    signed SNM turns positive more than once, the last rise is the retention voltage, because
    the cell loses its data between the earlier ones. That rise must be bracketed by supplies at
    most 5 mV apart.
    """
    series = checked(series, name)

    # Take the last rise of the signed SNM through zero
    rises = [index for index in range(1, len(series)) if series[index - 1][1] <= 0 < series[index][1]]
    (below, low), (above, high) = series[rises[-1] - 1], series[rises[-1]]
    if above - below > FINE_MV * 1e-3 + 1e-9:
        raise PostError(f"{name}: the crossing between {below * 1e3:.0f} and {above * 1e3:.0f} mV "
                        f"was not refined to {FINE_MV} mV steps")
    return below + (above - below) * (0 - low) / (high - low), len(rises)


def coarse_series(folder, level):
    """Return the signed series of one bitline level on the coarse grid only"""
    return [(supply, value) for supply, value in signed_series(folder, level) if round(supply * 1e3) in COARSE_GRID]


def refinement(folder, level):
    """Write the drv bench's refinement bracket of one level as an ngspice raw file, and return it in mV

    The bench loads refine_LEVEL.raw after its coarse grid and sweeps 5 mV steps inside
    the bracket. A level without a bracket gets zeros, so that the bench refines nothing and
    the drv post script fails later with the reason.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"run folder {folder} not found")
    try:
        below, above = (round(supply * 1e3) for supply in last_rise(coarse_series(folder, level),
                                                                      f"bitlines at {level.upper()}"))
        reason = ""
    except (snm.SnmError, PostError) as error:
        below, above, reason = 0, 0, str(error)
    lines = ["Title: crave8t drv refinement", "Date: -", "Plotname: refinement", "Flags: real",
             "No. Variables: 2", "No. Points: 1", "Variables:",
             "\t0\tbelow_mv\tvoltage", "\t1\tabove_mv\tvoltage", "Values:",
             f" 0\t{below:.6e}", f"\t{above:.6e}", ""]
    (folder / f"refine_{level}.raw").write_text("\n".join(lines))
    return below, above, reason


def drv(folder):
    """Return the retention-voltage figures in mV of one run folder, the worse of the two bitline levels"""
    figures = {}
    rises = {}
    for level in LEVELS:
        supply, rises[level] = crossing(signed_series(folder, level), f"bitlines at {level.upper()}")
        figures[f"drv_bitlines_{level}_mv"] = supply * 1e3
    figures["drv_mv"] = max(figures.values())
    for level in LEVELS:
        figures[f"drv_rises_{level}"] = rises[level]
    return figures


BENCHES = {"hold": hold, "drv": drv}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crave.post",
                                     description="Print the figures of a bench run folder, or write the drv bench's "
                                                 "refinement bracket")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["refine"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--level", choices=LEVELS, help="bitline level whose bracket refine writes")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")

    # Write the bracket for the drv bench, which reads it back with load
    if arguments.bench == "refine":
        if not arguments.level:
            parser.error("refine needs --level")
        try:
            below, above, reason = refinement(arguments.folder, arguments.level)
        except PostError as error:
            print(f"error: refine: {error}", file=sys.stderr)
            return 1
        if reason:
            print(f"drv refinement at bitlines {arguments.level.upper()}: none, {reason}")
        else:
            print(f"drv refinement at bitlines {arguments.level.upper()}: {below} to {above} mV")
        return 0

    # Print the figures, or fail with the reason
    try:
        figures = BENCHES[arguments.bench](arguments.folder)
    except (snm.SnmError, PostError) as error:
        print(f"error: {arguments.bench} post script: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
