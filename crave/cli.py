"""crave command line"""

import argparse
import subprocess
import sys
from pathlib import Path

from crave import device, sizing, snm, spice, vtc

SIZE_HELP = """Hold SNM of crave8t from the equations and from the hold bench, side by side.
By default the signed-off cell, its sizes read from its xschem netlist."""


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
    if arguments.kit not in spice.KITS:
        raise sizing.SizingError(f"unknown kit {arguments.kit!r}, known kits: {', '.join(spice.KITS)}")
    study = sizing.run(corners, vdds, sizes=sizes, out=out, workers=arguments.workers, kit=arguments.kit)

    # Print the table and the retention point
    print()
    print(sizing.table(study.points))
    print()
    retention = study.at(arguments.vdd)
    worst = sizing.worst(retention)
    for point in retention:
        print(f"at {arguments.vdd:.3f} V, {point.corner}: simulated {point.simulated:.1f} mV, "
              f"paper model {point.paper:.1f} mV, with DIBL {point.dibl:.1f} mV")
    print(f"worst corner at {arguments.vdd:.3f} V: {worst.corner}, simulated {worst.simulated:.1f} mV")

    # Write the table, the plots and the misses
    written = [sizing.write_csv(study.points, out / "retention_sizing.csv"),
               sizing.plot_supply(study.points, out / "snm_vs_vdd.png")]
    for point in retention:
        models = study.models[point.corner][point.vdd]
        written.append(sizing.plot_butterfly(point, models, out / f"butterfly_{point.corner}.png"))
    rows = sizing.pending_rows(study.points)
    (out / "agreement.txt").write_text("".join(row + "\n" for row in rows))
    print(f"{len(rows)} points miss the simulation by more than {sizing.AGREEMENT_MV:g} mV, listed in {out / 'agreement.txt'}")
    if arguments.report:
        commit = subprocess.run(["git", "-C", str(sizing.ROOT), "describe", "--always", "--dirty"],
                                capture_output=True, text=True).stdout.strip() or "unknown"
        command = "crave size " + " ".join(sys.argv[2:] if arguments.argv is None else arguments.argv)
        written.append(sizing.write_report(study, arguments.report, command.strip(), commit, arguments.vdd))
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
    command.add_argument("--workers", type=int, default=None, help="parallel ngspice runs")
    command.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    command.add_argument("--report", default=None, help="also write the table as a reStructuredText report")
    command.set_defaults(run=size)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    arguments.argv = None if argv is None else argv[1:]
    try:
        return arguments.run(arguments)
    except (sizing.SizingError, spice.SpiceError, device.DeviceError, vtc.VtcError, snm.SnmError) as error:
        print(f"crave {arguments.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
