"""crave command line"""

import argparse
import subprocess
import sys

import numpy as np
from pathlib import Path

from crave import area, batch, device, search, sizing, snm, spice, tail, vtc

QUANTILES = (0.01, 0.001)

SIZE_HELP = """Hold SNM of crave8t from the equations and from the hold bench, side by side.
By default the signed-off cell, its sizes read from its xschem netlist."""


def described():
    """Return the commit that a report names, marked dirty where the tree has changes"""
    return subprocess.run(["git", "-C", str(sizing.ROOT), "describe", "--always", "--dirty"],
                          capture_output=True, text=True).stdout.strip() or "unknown"


def known_kit(kit):
    """Refuse a kit that crave has no models for, before any run"""
    if kit not in spice.KITS:
        raise sizing.SizingError(f"unknown kit {kit!r}, known kits: {', '.join(spice.KITS)}")


def size(arguments):
    """Run crave size"""
    corners = sizing.corner_list(arguments.corners, arguments.temp)
    vdds = sizing.supplies(arguments.supplies)
    if not 0 < arguments.vdd <= 1.8:
        raise sizing.SizingError(f"retention VDD {arguments.vdd} V must lie above 0 V and at most 1.8 V")
    if all(abs(vdd - arguments.vdd) > 1e-9 for vdd in vdds):
        vdds = sorted(vdds + [arguments.vdd])
    sizes = {pair: sizing.size_pair(getattr(arguments, pair.replace("-", "_")))
             for pair in sizing.PAIRS if getattr(arguments, pair) is not None}
    out = Path(arguments.out)
    known_kit(arguments.kit)
    study = sizing.run(corners, vdds, sizes=sizes, out=out, workers=arguments.workers, kit=arguments.kit)

    # Print the table and the retention point
    print()
    print(sizing.table(study.points))
    print()
    retention = study.at(arguments.vdd)
    for point in retention:
        print(f"at {arguments.vdd:.3f} V, {point.corner}: simulated {sizing.shown(point.simulated, '.1f')} mV, "
              f"paper model {sizing.shown(point.paper, '.1f')} mV, with DIBL {sizing.shown(point.dibl, '.1f')} mV"
              + ("" if point.holds is not False else ", the hold bench holds no state"))
    if any(point.simulated is not None for point in retention):
        worst = sizing.worst(retention)
        print(f"worst corner at {arguments.vdd:.3f} V: {worst.corner}, simulated {worst.simulated:.1f} mV")
    else:
        print(f"no corner has a simulated figure at {arguments.vdd:.3f} V")

    # Write the table, the plots and the misses
    written = [sizing.write_csv(study.points, out / "retention_sizing.csv"),
               sizing.plot_supply(study.points, out / "snm_vs_vdd.png")]
    for point in retention:
        models = study.models[point.corner][point.vdd]
        written.append(sizing.plot_butterfly(point, models, out / f"butterfly_{point.corner}.png"))
    missed = sizing.misses(study.points)
    unfitted = sizing.unfitted(study.points)
    rows = sizing.pending_rows(study.points)
    (out / "agreement.txt").write_text("".join(row + "\n" for row in rows))
    print(f"{len(missed)} model points miss the simulation by more than {sizing.AGREEMENT_MV:g} mV and "
          f"{len(unfitted)} have no comparison, listed in {out / 'agreement.txt'}")
    if arguments.report:
        commit = described()
        command = "crave size " + " ".join(sys.argv[2:] if arguments.argv is None else arguments.argv)
        written.append(sizing.write_report(study, arguments.report, command.strip(), commit, arguments.vdd))
    for path in written:
        print(f"wrote {path}")
    return 0


def yield_(arguments):
    """Run crave yield"""
    known_kit(arguments.kit)
    if arguments.runs < tail.MINIMUM:
        raise tail.TailError(f"{arguments.runs} runs, at least {tail.MINIMUM} needed for a fit")
    if arguments.long < 0 or arguments.cells < 1 or not np.isfinite(arguments.limit):
        raise sizing.SizingError("--long must not be negative, --cells at least 1 and --limit a number")
    corner = sizing.corner_list(arguments.corner, arguments.temp)
    if len(corner) != 1:
        raise sizing.SizingError("crave yield takes one corner")
    corner = corner[0]
    if not 0 < arguments.vdd <= 1.8:
        raise sizing.SizingError(f"supply {arguments.vdd} V must lie above 0 V and at most 1.8 V")
    sizing.ensure_built()
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # Fit the short run
    high, low = batch.hold_samples(arguments.runs, corner.process, corner.temp, arguments.vdd, arguments.seed,
                                   workers=arguments.workers, folder=out / "short", kit=arguments.kit)
    model = tail.tail_model(high)
    normal = tail.fit(tail.smaller(high, low), "SNM samples")
    print(f"tail model: SNM high mean {model.high.mean:.2f} mV, sigma {model.high.sigma:.2f} mV, "
          f"from {model.high.count} samples at {corner.name}, {arguments.vdd} V, seed {arguments.seed}")
    print(f"plain normal fit of the SNM: mean {normal.mean:.2f} mV, sigma {normal.sigma:.2f} mV")
    for p in QUANTILES:
        print(f"{p:.1%} quantile: tail model {model.quantile(p):.2f} mV, plain normal {tail.normal_quantile(normal, p):.2f} mV")
    probability = tail.failure(model, arguments.limit)
    print(f"cell failure probability below {arguments.limit:g} mV: {probability:.3e}")
    print(f"yield of {arguments.cells} cells: {tail.array_yield(model, arguments.limit, arguments.cells):.6f}")
    written = [tail.plot(high, low, model, normal, arguments.limit, out / "yield_histogram.png")]
    lines = ["kind,index,snm_high_mv,snm_low_mv"] + [f"short,{index},{h:.3f},{l:.3f}"
                                                   for index, (h, l) in enumerate(zip(high, low))]

    # Compare with a long run
    if arguments.long:
        long_high, long_low = batch.hold_samples(arguments.long, corner.process, corner.temp, arguments.vdd,
                                                 arguments.seed + 100000, workers=arguments.workers,
                                                 folder=out / "long", kit=arguments.kit)
        long_snm = tail.smaller(long_high, long_low)
        long_normal = tail.fit(long_snm, "long-run SNM samples")
        for p in QUANTILES:
            if p * arguments.long < 4:
                print(f"{p:.1%} quantile: {arguments.long} samples are too few for an interval")
                continue
            lower, upper, (first, last) = tail.interval(long_snm, p)
            predicted = model.quantile(p)
            inside = lower <= predicted <= upper
            print(f"{p:.1%} quantile of {arguments.long} samples: {lower:.2f} to {upper:.2f} mV "
                  f"(order statistics {first} to {last}, 95%), tail model predicts {predicted:.2f} mV "
                  f"({'inside' if inside else 'outside'}), long-run normal fit {tail.normal_quantile(long_normal, p):.2f} mV")
        lines += [f"long,{index},{h:.3f},{l:.3f}" for index, (h, l) in enumerate(zip(long_high, long_low))]
    (out / "yield_samples.csv").write_text("\n".join(lines) + "\n")
    written.append(out / "yield_samples.csv")
    for path in written:
        print(f"wrote {path}")
    return 0


def search_(arguments):
    """Run crave search, or write the report of a saved one"""
    known_kit(arguments.kit)
    commit = described()
    command = ("crave search " + " ".join(sys.argv[2:] if arguments.argv is None else arguments.argv)).strip()
    if arguments.saved:
        if not arguments.report:
            raise search.SearchError("--from writes a report, so it needs --report")
        for path in search.write_report(arguments.saved, arguments.report, command, commit):
            print(f"wrote {path}")
        return 0
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if arguments.samples < 2 or arguments.best < 0:
        raise search.SearchError("--samples must be at least 2 and --best not negative")
    corners = sizing.corner_list(arguments.corners)
    if arguments.candidates:
        candidates = search.read_candidates(arguments.candidates)
    else:
        candidates = search.grid()
    reference = search.candidate({pair: size for pair, size in area.committed_sizes().items() if pair != "read"})
    if reference not in candidates:
        candidates = [reference] + candidates
    sizing.ensure_built()
    run = search.Search(candidates, corners, out, arguments.workers, arguments.kit, command=command, commit=commit)
    chosen, met = run.run(reference, arguments.best, arguments.samples, arguments.seed, arguments.reuse)

    # Print the verdict and write the report
    if not met:
        print("crave search: no candidate meets every row at mean plus or minus 4.2 sigma")
    print(f"crave search: chosen {chosen.candidate.name}, area {chosen.area:.3f} um2")
    written = [out / "search.json"]
    if arguments.report:
        written += search.write_report(out / "search.json", arguments.report, command, commit)
    for path in written:
        print(f"wrote {path}")
    return 0


def parser():
    """Build the argument parser"""
    top = argparse.ArgumentParser(prog="crave", description="Cell Retention And Voltage Estimator")
    commands = top.add_subparsers(dest="command", required=True)
    command = commands.add_parser("size", help="hold SNM from the equations and the hold bench",
                                  description=SIZE_HELP)
    command.add_argument("--vdd", type=float, default=0.35, help="retention VDD in V (default 0.35)")
    command.add_argument("--corners", default="tt,ss,ff,sf,fs",
                         help="process names at 27 C, or the locked corner names (default tt,ss,ff,sf,fs)")
    command.add_argument("--temp", type=float, default=None, help="temperature in C for process names")
    command.add_argument("--supplies", default="0.3:0.6:0.05", help="supply range START:STOP:STEP in V")
    for pair, names in sizing.PAIRS.items():
        command.add_argument(f"--{pair.replace('_', '-')}", dest=pair, default=None,
                             help=f"W/L in um of {' and '.join(names)}")
    command.add_argument("--out", default=str(sizing.ROOT / "build/size"), help="output folder")
    command.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default 3)")
    command.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    command.add_argument("--report", default=None, help="also write the table as a reStructuredText report")
    command.set_defaults(run=size)

    command = commands.add_parser("yield", help="tail-model yield from a short mismatch run",
                                  description="Fit the source paper's tail model to a short fixed-seed Monte Carlo"
                                              " of the hold butterfly and predict quantiles and yield.")
    command.add_argument("--vdd", type=float, default=0.4, help="supply in V (default 0.4)")
    command.add_argument("--corner", default="tt", help="a process name at 27 C or a locked corner name")
    command.add_argument("--temp", type=float, default=None, help="temperature in C for a process name")
    command.add_argument("--runs", type=int, default=40, help="samples of the short run (default 40)")
    command.add_argument("--seed", type=int, default=1, help="first seed (default 1)")
    command.add_argument("--limit", type=float, default=25.0, help="SNM limit in mV (default 25)")
    command.add_argument("--cells", type=int, default=256, help="cells in the array (default 256)")
    command.add_argument("--long", type=int, default=0, help="also run this many samples and compare")
    command.add_argument("--out", default=str(sizing.ROOT / "build/yield"), help="output folder")
    command.add_argument("--workers", type=int, default=2, help="parallel ngspice runs (default 2)")
    command.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    command.set_defaults(run=yield_)

    command = commands.add_parser("search", help="joint sizing of hold, DRV, write and area",
                                  description="Search cell sizes that meet hold_snm, drv, write_margin and area at"
                                              " every corner, judged on crave's batched Monte Carlo at mean plus or"
                                              " minus 4.2 sigma.")
    command.add_argument("--candidates", default=None,
                         help="CSV of candidates, columns pull_up_w, pull_up_l, pull_down_w, pull_down_l, access_w,"
                              " access_l in um (default: the study's grid)")
    command.add_argument("--corners", default="tt,ss_cold,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot",
                         help="locked corner names (default: all seven)")
    command.add_argument("--samples", type=int, default=search.SAMPLES, help="Monte Carlo samples a corner (default 200)")
    command.add_argument("--best", type=int, default=3, help="candidates given the Monte Carlo (default 3)")
    command.add_argument("--seed", type=int, default=1, help="first seed (default 1)")
    command.add_argument("--out", default=str(sizing.ROOT / "build/search"), help="output folder")
    command.add_argument("--workers", type=int, default=None, help="parallel runs (default: cores less one, at most 7)")
    command.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    command.add_argument("--report", default=None, help="also write the study as a reStructuredText report")
    command.add_argument("--reuse", default=None,
                         help="take the figures of a saved search (its search.json) for the same candidates")
    command.add_argument("--from", dest="saved", default=None,
                         help="write the report of a saved search (its search.json) without running one")
    command.set_defaults(run=search_)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    arguments.argv = None if argv is None else argv[1:]
    try:
        return arguments.run(arguments)
    except (sizing.SizingError, spice.SpiceError, device.DeviceError, vtc.VtcError, snm.SnmError,
            tail.TailError, batch.BatchError, search.SearchError, area.AreaError) as error:
        print(f"crave {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
