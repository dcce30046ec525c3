"""Retention-voltage bench of crave8t"""

import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from crave import post, spice

PENDING = "signoff/pending"
NOMINAL = {"tt": 27, "sf": -40}
TOLERANCE_MV = 10
STEP_MV = 5


def series(*points):
    """Turn (mV, signed SNM in mV) pairs into the post script's volts"""
    return [(mv * 1e-3, value * 1e-3) for mv, value in points]


def coarse(crossing_mv, slope=0.5):
    """Return a coarse grid from 20 to 600 mV whose signed SNM rises through zero at crossing_mv"""
    return series(*((mv, slope * (mv - crossing_mv)) for mv in range(20, 601, 20)))


def test_crossing_between_fine_steps():
    points = coarse(233) + series((225, -4.0), (230, -1.5), (235, 1.0))
    points.sort()
    found, rises = post.crossing(points)
    assert found * 1e3 == pytest.approx(230 + 5 * 1.5 / 2.5) and rises == 1


def test_crossing_at_the_first_step():
    points = series((20, -0.2), (25, 0.3)) + coarse(22.5)[1:]
    assert post.crossing(points)[0] * 1e3 == pytest.approx(22.0)


def test_crossing_at_the_last_step():
    points = coarse(598)[:-1] + series((595, -1.5), (600, 1.0))
    assert post.crossing(points)[0] * 1e3 == pytest.approx(598.0)


def test_crossing_twice_takes_the_last_rise():
    # Take the shape of a schematic sample at sf_cold, bistable at 235 mV, monostable at 240 and 245 mV
    points = coarse(246)[:11] + series((230, -0.5), (235, 0.1), (240, -0.7), (245, -0.1), (250, 1.5), (255, 3.4)) \
        + coarse(246)[12:]
    points.sort()
    found, rises = post.crossing(points)
    assert rises == 2
    assert found * 1e3 == pytest.approx(245 + 5 * 0.1 / 1.6)


@pytest.mark.parametrize("case, points, says", [
    ("never crosses, monostable", series(*((mv, -1.0) for mv in range(20, 601, 20))), "monostable still"),
    ("never crosses, bistable", series(*((mv, 1.0) for mv in range(20, 601, 20))), "bistable already"),
    ("bistable at the first step", series((20, 0.1), (25, 0.3), (40, 5.0), (600, 100.0)), "bistable already"),
    ("monostable at the last step", coarse(300)[:-1] + series((600, -0.1)), "monostable still"),
    ("crosses twice, the last rise not refined", series((20, -1), (25, 1), (40, 3), (60, -1), (80, 9), (600, 90)),
     "between 60 and 80 mV was not refined"),
    ("not refined", coarse(233), "not refined"),
    ("one supply", series((200, 1.0)), "at least 2"),
    ("supplies out of order", series((20, -1), (40, -0.5), (30, 1), (600, 90)), "do not rise"),
])
def test_crossing_fails_with_reason(report, case, points, says):
    with pytest.raises(post.PostError) as refusal:
        post.crossing(points, case)
    report(f"{case}: {refusal.value}")
    assert says in str(refusal.value)


def test_crossing_at_exactly_zero_counts_as_not_yet_positive():
    points = series((20, -5.0), (280, -2.0), (290, -1.0), (295, 0.0), (300, 1.0), (320, 5.0), (600, 100.0))
    assert post.crossing(points)[0] * 1e3 == pytest.approx(295.0)


@pytest.fixture(scope="module")
def nominal(built, tmp_path_factory):
    """Run the drv bench on the schematic, nominal, at tt and at sf_cold"""
    folder = tmp_path_factory.mktemp("drv")

    def one(process):
        return spice.run(built / "build/benches/drv.spice", corner=process, temp=NOMINAL[process],
                         cells=[built / "build/netlist/crave8t.spice"], folder=folder).folder

    with ThreadPoolExecutor(max_workers=2) as pool:
        folders = dict(zip(NOMINAL, pool.map(one, NOMINAL)))
    return folders


def run_post(folder):
    """Run the post script as signoff does and return its exit code, figures and errors"""
    done = subprocess.run([sys.executable, "-m", "crave.post", "drv", str(folder)], capture_output=True, text=True)
    figures = spice.figures(done.stdout) if done.returncode == 0 else {}
    return done.returncode, figures, done.stderr.strip()


def test_bench_brackets_the_crossing(nominal, report):
    for process, folder in nominal.items():
        code, figures, errors = run_post(folder)
        report(f"{process} nominal: " + ", ".join(f"{name} {value:.2f}" for name, value in figures.items()) + errors)
        assert code == 0
        assert figures["drv_mv"] == max(figures["drv_bitlines_vdd_mv"], figures["drv_bitlines_vss_mv"])

    # Expect the slow pfet at -40 C to need the higher supply
    assert run_post(nominal["sf"])[1]["drv_mv"] > run_post(nominal["tt"])[1]["drv_mv"] + 100


def mixed(nominal, tmp_path, vdd_from, vss_from):
    """Combine the VDD-level curves of one run with the VSS-level curves of another"""
    for process, level in ((vdd_from, "vdd"), (vss_from, "vss")):
        for path in nominal[process].glob(f"*ward_{level}_*.txt"):
            shutil.copy(path, tmp_path / path.name)
    return tmp_path


@pytest.mark.parametrize("vdd_from, vss_from", [("tt", "sf"), ("sf", "tt")])
def test_worse_level_in_both_orders(nominal, tmp_path, report, vdd_from, vss_from):
    code, figures, errors = run_post(mixed(nominal, tmp_path, vdd_from, vss_from))
    report(f"VDD level from {vdd_from}, VSS level from {vss_from}: drv_mv {figures.get('drv_mv', 0):.2f} {errors}")
    assert code == 0
    worse = "vdd" if vdd_from == "sf" else "vss"
    assert figures["drv_mv"] == figures[f"drv_bitlines_{worse}_mv"]
    assert figures["drv_mv"] > min(figures["drv_bitlines_vdd_mv"], figures["drv_bitlines_vss_mv"]) + 100


GARBLED = {
    "missing coarse butterfly": ("forward_vss_300.txt backward_vss_300.txt", None, "no butterfly at 300 mV"),
    "missing partner curve": ("backward_vdd_600.txt", None, "backward_vdd_600.txt not found"),
    "missing forward curve of a refined supply": ("forward_vss_55.txt", None, "forward_vss_55.txt not found"),
    "garbled curve": ("forward_vdd_40.txt", " 0.0 0.04\n 0.0016 forty\n", "forward_vdd_40.txt:2: cannot read"),
    "empty curve": ("backward_vss_20.txt", "", "backward_vss_20.txt is empty"),
    "curve short of its supply": ("forward_vdd_500.txt", "".join(f" {0.004 * k:.4f} {0.5 - 0.004 * k:.4f}\n"
                                                                  for k in range(101)),
                                  "forward curve of 500 mV ends at 400.000 mV"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_bad_folder_fails(nominal, tmp_path, report, case):
    for path in nominal["tt"].glob("*ward_*.txt"):
        shutil.copy(path, tmp_path / path.name)
    names, text, says = GARBLED[case]
    for name in names.split():
        if text is None:
            (tmp_path / name).unlink()
        else:
            (tmp_path / name).write_text(text)
    code, figures, errors = run_post(tmp_path)
    report(f"{case}: exit {code}, {errors}")
    assert code != 0 and not figures and "error" in errors
    assert says in errors


def test_missing_folder_fails(tmp_path):
    code, figures, errors = run_post(tmp_path / "absent")
    assert code != 0 and "not found" in errors


def retention_deck(holds_mv, hold_us, ramp_us):
    """Write a transient deck that lowers the supply to each hold level and returns it to 0.5 V

    Four nominal cells hold 0 and 1 with the write bitlines at VDD and at VSS. Each hold level
    prints the four nodes at the end of the hold and Q of each cell after the return.
    """
    settle_us = 200
    down, up = 10 + ramp_us, 10 + ramp_us + hold_us
    stop = up + ramp_us + settle_us
    lines = ["* crave8t retention in transient",
             ".param hold=0.1",
             f"vsupply vdd 0 pwl(0 0.5 10u 0.5 {down}u {{hold}} {up}u {{hold}} {up + ramp_us}u 0.5 {stop}u 0.5)",
             "vground vss 0 0",
             "x0 vss vdd vdd vss vdd vdd vss crave8t",
             "x1 vss vdd vdd vss vdd vdd vss crave8t",
             "x2 vss vss vss vss vdd vdd vss crave8t",
             "x3 vss vss vss vss vdd vdd vss crave8t",
             ".ic v(x0.q)=0 v(x0.qb)=0.5 v(x1.q)=0.5 v(x1.qb)=0 v(x2.q)=0 v(x2.qb)=0.5 v(x3.q)=0.5 v(x3.qb)=0",
             ".control"]
    for mv in holds_mv:
        lines += [f"alterparam hold={mv * 1e-3:.4f}", "reset", f"tran {max(1, hold_us // 2000)}u {stop}u"]
        for cell in range(4):
            for node in ("q", "qb"):
                lines.append(f"meas tran held_{mv}_{cell}_{node} find v(x{cell}.{node}) at={up - 1}u")
            lines.append(f"meas tran back_{mv}_{cell} find v(x{cell}.q) at={stop}u")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def lowest_kept(figures, holds_mv, kept):
    """Return the lowest hold level from which every higher level of the scan kept all four cells"""
    lowest = None
    for mv in sorted(holds_mv, reverse=True):
        if not all(kept(figures, mv, cell) for cell in range(4)):
            break
        lowest = mv
    return lowest


def stored(cell):
    """Return 1 where the cell was set to hold Q high"""
    return cell % 2


def back_at_full_supply(figures, mv, cell):
    """Keep a cell whose Q reads its data at 0.5 V after the return"""
    return (figures[f"back_{mv}_{cell}"] > 0.25) == bool(stored(cell))


def held_apart(figures, mv, cell):
    """Keep a cell whose nodes still stand in its data's order, at least a tenth of the supply apart"""
    gap = figures[f"held_{mv}_{cell}_q"] - figures[f"held_{mv}_{cell}_qb"]
    return (gap if stored(cell) else -gap) > 0.1 * mv * 1e-3


@pytest.fixture(scope="module")
def bench_tt(nominal):
    """Return the bench's nominal drv_mv at tt"""
    return run_post(nominal["tt"])[1]["drv_mv"]


def pending_row(built, key):
    """Return the signoff/pending row of a key, or None"""
    for line in (built / PENDING).read_text().splitlines():
        if line.split() and line.split()[0] == key:
            return line
    return None


def test_transient_after_one_millisecond(built, bench_tt, report):
    # Scan 5 mV steps from 20 mV to 20 mV above the bench
    holds = list(range(20, int(bench_tt) + 21, STEP_MV))
    figures = spice.run(retention_deck(holds, 1000, 10), corner="tt", temp=27,
                        cells=[built / "build/netlist/crave8t.spice"]).figures
    lowest = lowest_kept(figures, holds, back_at_full_supply)
    report(f"1 ms hold at tt, nominal: lowest supply keeping both states {lowest} mV, bench {bench_tt:.2f} mV")
    for mv in holds:
        report(f"  {mv} mV: " + ", ".join(f"Q{cell} {figures[f'held_{mv}_{cell}_q'] * 1e3:.1f}/QB "
                                          f"{figures[f'held_{mv}_{cell}_qb'] * 1e3:.1f} mV then "
                                          f"{figures[f'back_{mv}_{cell}']:.3f} V" for cell in range(4)))

    # Check the miss against its listed row, both ways
    row = pending_row(built, "crave:cases:drv_transient_1ms")
    missed = lowest is None or abs(lowest - bench_tt) > TOLERANCE_MV
    report(f"listed in {PENDING}: {row}")
    assert missed == (row is not None)


def test_transient_held_long_enough(built, bench_tt, report):
    # Hold for 100 ms and read the nodes before the return
    holds = list(range(int(bench_tt) - 20, int(bench_tt) + 21, STEP_MV))
    figures = spice.run(retention_deck(holds, 100000, 1000), corner="tt", temp=27,
                        cells=[built / "build/netlist/crave8t.spice"]).figures
    lowest = lowest_kept(figures, holds, held_apart)
    report(f"100 ms hold at tt, nominal: lowest supply holding both states apart {lowest} mV, "
           f"bench {bench_tt:.2f} mV")

    # Report which cells lose their data on the return to 0.5 V
    for mv in holds:
        lost = [cell for cell in range(4) if held_apart(figures, mv, cell)
                and not back_at_full_supply(figures, mv, cell)]
        report(f"  {mv} mV: held apart {sum(held_apart(figures, mv, cell) for cell in range(4))} of 4, "
               f"held apart but read wrong at 0.5 V: {', '.join(f'x{cell} storing {stored(cell)}' for cell in lost) or 'none'}")
    assert min(holds) < lowest < max(holds)
    assert abs(lowest - bench_tt) <= TOLERANCE_MV
