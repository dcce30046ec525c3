"""Read stack current against bitline load"""

import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crave import spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted/crave8t.spice"
OUT = ROOT / "build/read_stack"
CONFIG = "signoff/crave8t.toml"

VDD = 0.5
SWING = 0.1
BIAS = 0.45
FREQUENCY = 1e6
STROBE = 200e-9
CELLS = 16
LENGTHS = (0.15, 0.25, 0.35, 0.50, 0.65, 0.80, 1.00, 1.50, 2.00)
WIDTHS = (0.42, 1.00, 2.00)
CHECK_LENGTH = 0.50
SCHEMATIC_DIFFUSION = 0.29
STACKS = [(length, 1.0) for length in LENGTHS] + [(CHECK_LENGTH, width) for width in WIDTHS if width != 1.0]

PIECE = re.compile(r"^RBL(__\w+)?$", re.IGNORECASE)
SWING_FIGURE = re.compile(r"\bswing_mv=(\S+)")


def tag(length, width):
    """Name a stack by its length and width"""
    return f"l{round(length * 100):03d}_w{round(width * 100):03d}"


def nfet(name, drain, gate, source, width, length, drain_pieces=None, source_pieces=None):
    """Return an nfet_01v8 line, diffusions as the schematic draws them unless given"""
    plain = (width * SCHEMATIC_DIFFUSION, 2 * (width + SCHEMATIC_DIFFUSION))
    ad, pd = drain_pieces or plain
    as_, ps = source_pieces or plain
    return (f"X{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8 L={length} W={width} nf=1 "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g} nrd={0.29 / width:.4g} nrs={0.29 / width:.4g} "
            "sa=0 sb=0 sd=0 mult=1 m=1")


def extracted_cell():
    """Return the RBL wiring capacitance and MRA's drain and source pieces of the extracted cell"""
    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED} not found, run signoff extract {CONFIG} crave8t first")
    wire, count, access = 0.0, 0, None
    for line in EXTRACTED.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("cw") and any(map(PIECE.match, words[1:3])):
            wire += float(words[3])
            count += 1
        if len(words) >= 6 and words[0].upper().startswith("X") and PIECE.match(words[1]):
            access = dict(word.lower().split("=") for word in words[6:] if "=" in word)
    if not count or access is None:
        raise SystemExit(f"no RBL capacitor or no device on RBL in {EXTRACTED}")
    pieces = {key: float(access[key]) for key in ("w", "l", "ad", "pd", "as", "ps")}
    return wire * 1e15, count, pieces


def device_pieces(pieces, width):
    """Scale the extracted drain and source pieces to another width, keeping their ends"""
    scale = width / pieces["w"]
    return ((pieces["ad"] * scale, pieces["pd"] + 2 * (width - pieces["w"])),
            (pieces["as"] * scale, pieces["ps"] + 2 * (width - pieces["w"])))


def deck(pieces):
    """Return one deck of read stacks, off stacks, off access devices and two extracted cells"""
    lines = ["* read stacks of crave8t", f"vgate gate 0 {VDD}", f"vsupply vdd 0 {VDD}", f".param rbl={VDD}"]
    prints = ["op"]

    # Stack MRA over MRG, selected and unselected
    for length, width in STACKS:
        name = tag(length, width)
        for kind, access_gate in (("on", "gate"), ("off", "0")):
            lines += [f"v{kind}_{name} d{kind}_{name} 0 {{rbl}}",
                      nfet(f"a{kind}_{name}", f"d{kind}_{name}", access_gate, f"x{kind}_{name}", width, length),
                      nfet(f"g{kind}_{name}", f"x{kind}_{name}", "gate", "0", width, length)]
            prints += [f"let {kind}_{name}_top = -1e9 * i(v{kind}_{name}) / {width}", f"print {kind}_{name}_top"]

    # Rerun the selected stacks one swing below VDD
    prints += [f"alterparam rbl={VDD - SWING}", "reset", "op"]
    for length, width in STACKS:
        name = tag(length, width)
        prints += [f"let on_{name}_low = -1e9 * i(von_{name}) / {width}", f"print on_{name}_low",
                   f"let rbl_{name}_low = v(don_{name})", f"print rbl_{name}_low"]

    # Load RBL with one off access device at two widths and one extracted cell per state
    for width in (1.0, 2.0):
        name = f"w{round(width * 100):03d}"
        drain, source = device_pieces(pieces, width)
        lines += [f"vcap_{name} c_{name} 0 dc {BIAS} ac 1",
                  nfet(f"cap_{name}", f"c_{name}", "0", "0", width, pieces["l"], drain, source)]
    for state in (0, 1):
        lines += [f"vcell_q{state} rbl_q{state} 0 dc {BIAS} ac 1",
                  f"xcell_q{state} 0 vdd vdd 0 rbl_q{state} vdd 0 crave8t",
                  f".nodeset v(xcell_q{state}.q)={state * VDD} v(xcell_q{state}.qb)={(1 - state) * VDD}"]
        prints += [f"let q{state}_v = v(xcell_q{state}.q)", f"print q{state}_v"]

    # Calibrate the method on an ideal 1 fF capacitor
    lines += [f"vcalibrate calibrate 0 dc {BIAS} ac 1", "ccalibrate calibrate 0 1f"]

    # Take each capacitance from the reactive current at one frequency
    prints += [f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for name in ("cap_w100", "cap_w200", "cell_q0", "cell_q1", "calibrate"):
        prints += [f"let {name}_ff = -1e15 * imag(i(v{name})) / (2 * pi * {FREQUENCY})", f"print {name}_ff"]
    return "\n".join(lines + [".control"] + prints + [".endc", ".end"]) + "\n"


def measure(corner, text, out):
    """Run the deck at one corner and check the cell states and the lowered bitline"""
    figures = spice.run(text, corner=corner.name, cells=[EXTRACTED], folder=out / "runs").figures
    for state in (0, 1):
        if abs(figures[f"q{state}_v"] - state * VDD) > 0.1 * VDD:
            raise SystemExit(f"{corner.name}: extracted cell did not hold Q = {state}, Q = {figures[f'q{state}_v']} V")
    if abs(figures["calibrate_ff"] - 1) > 1e-3:
        raise SystemExit(f"{corner.name}: the ideal 1 fF capacitor reads {figures['calibrate_ff']} fF")
    if abs(figures[f"rbl_{tag(CHECK_LENGTH, 1.0)}_low"] - (VDD - SWING)) > 1e-6:
        raise SystemExit(f"{corner.name}: alterparam left RBL at {figures[f'rbl_{tag(CHECK_LENGTH, 1.0)}_low']} V")
    print(f"{corner.name}: {figures[f'on_{tag(CHECK_LENGTH, 1.0)}_top']:.3g} nA/um at L = {CHECK_LENGTH}, "
          f"cell {figures['cell_q0_ff']:.3f}/{figures['cell_q1_ff']:.3f} fF", flush=True)
    return figures


def bench(corner):
    """Run the extracted read bench at one corner and return its swing"""
    done = subprocess.run(["signoff", "sim", CONFIG, "read", "--corner", corner, "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    found = SWING_FIGURE.search(done.stdout)
    if done.returncode != 0 or not found:
        raise SystemExit(f"read bench at {corner} failed:\n{done.stdout}{done.stderr}")
    return float(found.group(1))


def write(out, name, header, rows):
    """Write one table to the output folder"""
    with open(out / name, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(header)
        table.writerows(rows)
    print(f"wrote {out / name}", flush=True)


def main(argv):
    out = Path(argv[1]).resolve() if len(argv) > 1 else OUT
    out.mkdir(parents=True, exist_ok=True)
    corners = spice.corners()

    # Extract the cell from the same layout the read bench extracts
    done = subprocess.run(["signoff", "extract", CONFIG, "crave8t"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"signoff extract failed:\n{done.stdout}{done.stderr}")
    wire, count, pieces = extracted_cell()
    if pieces["w"] != 1.0 or pieces["l"] not in LENGTHS:
        raise SystemExit(f"extracted MRA is W/L {pieces['w']}/{pieces['l']}, the bench comparison needs W = 1 "
                         "and an L of the sweep")
    print(f"RBL wiring {wire:.4f} fF from {count} capacitors, MRA W/L {pieces['w']}/{pieces['l']}, "
          f"drain ad {pieces['ad']} pd {pieces['pd']}", flush=True)

    # Run the corners, three at a time
    text = deck(pieces)
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = pool.map(lambda corner: measure(corner, text, out), corners)
        results = dict(zip((corner.name for corner in corners), runs))

    # Tabulate current per micron
    rows = []
    for corner, figures in results.items():
        for length, width in STACKS:
            name = tag(length, width)
            rows.append([corner, length, width, f"{figures[f'on_{name}_top']:.4g}", f"{figures[f'on_{name}_low']:.4g}",
                         f"{figures[f'off_{name}_top']:.4g}"])
    write(out, "current.csv", ["corner", "l_um", "w_um", "on_na_per_um_at_vdd", "on_na_per_um_at_vdd_minus_0v1",
                               "off_na_per_um_at_vdd"], rows)

    # Split the capacitance into wiring, width and ends
    rows, loads = [], {}
    for corner, figures in results.items():
        slope = figures["cap_w200_ff"] - figures["cap_w100_ff"]
        ends = figures["cap_w100_ff"] - slope
        loads[corner] = (wire + ends, slope)
        total = wire + figures["cap_w100_ff"]
        cells = [figures["cell_q0_ff"], figures["cell_q1_ff"]]
        rows.append([corner, f"{wire:.4f}", f"{figures['cap_w100_ff']:.4f}", f"{slope:.4f}", f"{ends:.4f}",
                     f"{total:.4f}"] + [f"{cell:.4f}" for cell in cells]
                    + [f"{100 * (total / cell - 1):+.2f}" for cell in cells])
    write(out, "capacitance.csv", ["corner", "wire_ff", "device_w1_ff", "device_ff_per_um", "device_ends_ff",
                                   "wire_plus_device_ff", "cell_q0_ff", "cell_q1_ff", "sum_vs_q0_pct",
                                   "sum_vs_q1_pct"], rows)

    # Estimate the column swing and the width or strobe for 100 mV
    rows, estimates = [], {}
    for corner, figures in results.items():
        fixed, slope = loads[corner]
        for length in LENGTHS:
            name = tag(length, 1.0)
            top, low = figures[f"on_{name}_top"] * 1e-9, figures[f"on_{name}_low"] * 1e-9
            mean = (top - low) / math.log(top / low) if top != low else top
            column = CELLS * (fixed + slope) * 1e-15
            swing = top * STROBE / column
            conductance = (top - low) / SWING
            falling = top / conductance * (1 - math.exp(-conductance * STROBE / column)) if conductance > 0 else swing
            estimates[corner, length] = (1e3 * swing, 1e3 * falling)
            needed = CELLS * SWING * fixed * 1e-15 / (mean * STROBE - CELLS * SWING * slope * 1e-15)
            rows.append([corner, length, f"{1e3 * swing:.4g}", f"{1e3 * falling:.4g}",
                         f"{needed:.4g}" if needed > 0 else "none",
                         f"{1e9 * CELLS * SWING * (fixed + slope) * 1e-15 / mean:.4g}",
                         f"{1e3 * top * STROBE / (CELLS * slope * 1e-15):.4g}",
                         f"{1e9 * CELLS * SWING * slope * 1e-15 / mean:.4g}"])
    write(out, "swing.csv", ["corner", "l_um", "swing_mv_w1", "swing_mv_w1_falling_current", "w_um_for_100mv",
                             "strobe_ns_for_100mv_w1", "swing_mv_wide_limit", "strobe_ns_wide_limit"], rows)

    # Compare with the extracted read bench
    rows = []
    for corner in ("tt", "ss_cold"):
        swing, falling = estimates[corner, pieces["l"]]
        measured = bench(corner)
        print(f"{corner}: bench {measured:.4g} mV at L = {pieces['l']}, estimate {swing:.4g} mV, "
              f"with falling current {falling:.4g} mV", flush=True)
        rows.append([corner, pieces["l"], f"{measured:.4g}", f"{swing:.4g}", f"{falling:.4g}"])
    write(out, "bench.csv", ["corner", "l_um", "bench_swing_mv", "estimate_mv", "estimate_falling_current_mv"], rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
