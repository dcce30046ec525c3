"""Read swing with a lighter bitline"""

import argparse
import re
import sys
from pathlib import Path

from crave import search
from permuted_order import bench_samples

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/signoff/crave8t/netlists/crave8t.spice"
CORNERS = ("tt", "sf_cold", "ss_cold", "fs_cold")
SIGMAS = 3.0

RBL_PIECE = re.compile(r"^RBL(__\S*)?$", re.IGNORECASE)
DEVICE = re.compile(r"^[xX]\S*\s")


def rbl_nets(lines):
    """Return the RBL terminal of MRA, drain or source, and every RBL piece of the netlist"""
    pieces = {word for line in lines for word in line.split()[1:3] if RBL_PIECE.match(word)}
    ends = [(index, "d" if RBL_PIECE.match(line.split()[1]) else "s") for index, line in enumerate(lines)
            if DEVICE.match(line) and (RBL_PIECE.match(line.split()[1]) or RBL_PIECE.match(line.split()[3]))]
    if len(ends) != 1 or not pieces:
        raise SystemExit(f"error: expected one device with a terminal on RBL, found {len(ends)}")
    return ends[0], pieces


def shared_drain(lines):
    """Halve the RBL diffusion area and perimeter of MRA, as a drain shared with the mirrored cell would"""
    (index, side), _ = rbl_nets(lines)
    line = lines[index]
    for key in (f"a{side}", f"p{side}"):
        line = re.sub(rf"\b{key}=(\S+)", lambda match: f"{key}={float(match.group(1)) / 2:.6g}", line)
    return lines[:index] + [line] + lines[index + 1:]


def no_wiring(lines):
    """Drop every wiring capacitor on an RBL piece, the lightest route possible"""
    _, pieces = rbl_nets(lines)
    return [line for line in lines
            if not (line[:1] in "cC" and set(line.split()[1:3]) & pieces)]


VARIANTS = {
    "extracted": lambda lines: lines,
    "shared_drain": shared_drain,
    "no_rbl_wiring": no_wiring,
    "both": lambda lines: no_wiring(shared_drain(lines)),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=EXTRACTED, help="extracted crave8t netlist")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--out", type=Path, default=ROOT / "build/read_bounds")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        raise SystemExit(f"error: {args.netlist} not found, run signoff run first")
    args.out.mkdir(parents=True, exist_ok=True)
    lines = args.netlist.read_text().splitlines()
    limit = search.limits(rows={"read_swing": "read_swing"})["read_swing"]

    # Write each variant of the extracted cell
    netlists = {}
    for name, edit in VARIANTS.items():
        edited = edit(lines)
        netlists[name] = args.out / f"{name}.spice"
        netlists[name].write_text("\n".join(edited) + "\n")
        print(f"wrote {netlists[name]}, {len(lines) - len(edited)} lines dropped", flush=True)

    # Run every variant at every corner
    rows = ["variant,corner,mean_mv,sigma_mv,mean_minus_3sigma_mv,met"]
    for corner in args.corners.split(","):
        for name, netlist in netlists.items():
            swings = bench_samples("read_swing", corner, netlist, args.out, args.workers)
            mean, sigma = swings.mean(), swings.std(ddof=1)
            low = mean - SIGMAS * sigma
            rows.append(f"{name},{corner},{mean:.2f},{sigma:.2f},{low:.2f},{limit.margin(low) >= 0}")
            print(f"{corner} {name}: mean {mean:.2f} mV, sigma {sigma:.2f} mV, mean minus 3 sigma {low:.2f} mV",
                  flush=True)
    table = args.out / "read_bounds.csv"
    table.write_text("\n".join(rows) + "\n")
    print(f"wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
