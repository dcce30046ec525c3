"""Retention-voltage bench of crave8t"""

import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from crave import batch, post, spice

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


def test_last_rise_brackets_the_highest_closed_supply():
    # Open the butterfly two coarse steps below its last rise, as a forcing current did at ss_cold
    points = coarse(250)
    points[9] = (0.2, 0.3e-3)
    assert points[9][0] == pytest.approx(0.2) and points[8][1] < 0
    assert post.last_rise(points) == pytest.approx((0.24, 0.26))


@pytest.mark.parametrize("at_260, bracket", [(0.0, (0.26, 0.28)), (1e-9, (0.24, 0.26))])
def test_last_rise_counts_zero_as_closed(at_260, bracket):
    points = coarse(265)
    points[12] = (0.26, at_260)
    assert post.last_rise(points) == pytest.approx(bracket)


@pytest.mark.parametrize("case, points, says", [
    ("bistable at the lowest supply", series((20, 0.1), (40, 5.0), (600, 100.0)), "bistable already"),
    ("monostable at the highest supply", coarse(300)[:-1] + series((600, 0.0)), "monostable still"),
    ("one supply", series((200, -1.0)), "at least 2"),
    ("supplies out of order", series((20, -1), (60, -0.5), (40, 1), (600, 90)), "do not rise"),
])
def test_last_rise_fails_with_reason(case, points, says):
    with pytest.raises(post.PostError, match=says):
        post.last_rise(points, case)


# Hand-made butterflies of a symmetric cell whose inverters have a gain k: open above k = 1, closed at or below
CLOSED_GAIN = 0.8


def inverter(supply, gain, points):
    """Return a piecewise-linear inverter VTC from 0 to the supply"""
    sweep = np.linspace(0, supply, points + 1)
    return sweep, np.clip(supply / 2 - gain * (sweep - supply / 2), 0, supply)


def spurious_gain(mv):
    """Return the gain of a cell that rises last between 250 and 255 mV and is open alone at 200 mV"""
    if mv == 200:
        return 1.5
    return CLOSED_GAIN if mv <= 250 else 1.1 + (mv - 255) * 0.02


def bench_folder(folder, gain, supplies_mv, points=25):
    """Write the drv bench's curves of both levels at the given supplies"""
    for level in post.LEVELS:
        for mv in supplies_mv:
            sweep, output = inverter(mv * 1e-3, gain(mv), points)
            for name in ("forward", "backward"):
                np.savetxt(folder / f"{name}_{level}_{mv}.txt", np.column_stack([sweep, output]))
    return folder


def test_post_script_refines_inside_the_last_rise(tmp_path, report):
    folder = bench_folder(tmp_path, spurious_gain, post.COARSE_GRID)

    # Ask the post script for the bracket, as the bench does after its coarse grid
    for level in post.LEVELS:
        done = subprocess.run([sys.executable, "-m", "crave.post", "refine", str(folder), "--level", level],
                              capture_output=True, text=True)
        report(done.stdout.strip())
        assert done.returncode == 0
        raw = (folder / f"refine_{level}.raw").read_text().split("Values:")[1].split()
        assert [float(value) for value in raw[1:]] == [240.0, 260.0]

    # Refine inside the bracket and check the figure
    bench_folder(folder, spurious_gain, (245, 250, 255), points=100)
    code, figures, errors = run_post(folder)
    report(f"hand-made butterflies, open at 200 mV and from 255 mV: {figures} {errors}")
    assert code == 0
    assert 250 < figures["drv_mv"] < 250.1
    assert figures["drv_rises_vdd"] == figures["drv_rises_vss"] == 2


def test_post_script_writes_no_bracket_where_there_is_none(tmp_path, report):
    bench_folder(tmp_path, lambda mv: CLOSED_GAIN, post.COARSE_GRID)
    done = subprocess.run([sys.executable, "-m", "crave.post", "refine", str(tmp_path), "--level", "vss"],
                          capture_output=True, text=True)
    report(done.stdout.strip())
    assert done.returncode == 0 and "monostable still" in done.stdout
    raw = (tmp_path / "refine_vss.raw").read_text().split("Values:")[1].split()
    assert [float(value) for value in raw[1:]] == [0.0, 0.0]


def test_refine_of_a_missing_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "crave.post", "refine", str(tmp_path / "absent"), "--level", "vdd"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "not found" in done.stderr
    done = subprocess.run([sys.executable, "-m", "crave.post", "refine", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "--level" in done.stderr


def batch_folder(folder, steps, gains):
    """Write the batched retention bench's curves of each step, one column pair a cell, swept from 0 to 1"""
    for step in steps:
        columns = []
        for index, supply in enumerate(step.supplies):
            sweep, output = inverter(supply, gains[index](round(supply * 1e3)), step.points)
            columns += [sweep / supply, output]
        for name in ("forward", "backward"):
            np.savetxt(folder / f"{name}_{step.tag}.txt", np.column_stack(columns))


def test_batch_refines_inside_each_cell_last_rise(tmp_path):
    # Give cell 0 the spurious opening at 200 mV and cell 1 a plain rise between 110 and 115 mV
    gains = [spurious_gain, lambda mv: CLOSED_GAIN if mv <= 110 else 1.1 + (mv - 115) * 0.02]
    coarse_folder, fine_folder = tmp_path / "coarse", tmp_path / "fine"
    coarse_folder.mkdir()
    fine_folder.mkdir()
    batch_folder(coarse_folder, batch.coarse_plan(2), gains)
    brackets = batch.brackets_of(batch.coarse_curves(coarse_folder, 2), 2)
    assert brackets == {"vdd": [(240, 260), (100, 120)], "vss": [(240, 260), (100, 120)]}

    # Run the fine plan on the same cells and take the figures
    plan = batch.fine_plan(brackets)
    batch_folder(fine_folder, plan, gains)
    found = batch.retention_of(coarse_folder, fine_folder, 2)
    assert not found.reasons
    assert 250 < found.values[0] < 250.1 and 110 < found.values[1] < 110.1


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

        # Check that the bench refined inside the last rise of its own coarse grid
        for level in post.LEVELS:
            below, above = (round(supply * 1e3) for supply in post.last_rise(post.coarse_series(folder, level)))
            refined = sorted(int(path.stem.split("_")[-1]) for path in folder.glob(f"forward_{level}_*.txt")
                             if int(path.stem.split("_")[-1]) not in post.COARSE_GRID)
            report(f"{process} bitlines at {level.upper()}: bracket {below} to {above} mV, refined at {refined} mV")
            assert refined == [below + 5, below + 10, below + 15] and above == below + 20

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
