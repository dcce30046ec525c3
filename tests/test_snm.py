"""Seevinck SNM extraction"""

import subprocess
import sys

import numpy as np
import pytest

from crave import post, snm, spice

VDD = 0.4
STEP = 1e-3
SWEEP = np.arange(0, VDD + STEP / 2, STEP)

# Take inverters flat at the rails with a linear ramp from 0.1 V to 0.3 V
RAMP = np.clip((0.3 - SWEEP) / 0.2, 0, 1) * VDD


def step_inverter(threshold, sweep=SWEEP, top=VDD):
    """Ideal inverter that switches at threshold"""
    return np.where(sweep < threshold, top, 0.0)


def brute_force(forward, backward):
    """Largest axis-aligned square in each lobe, by search in the Q-QB plane

    Written apart from crave/snm.py as a second method. The low lobe's square has its
    lower-left corner on the backward curve and its upper-right corner under the forward
    curve, and the high lobe's the other way round.
    """
    q, qb_of_q = forward
    qb, q_of_qb = backward
    sides = np.arange(0, VDD, 2e-5)

    def qb_at(x):
        return np.interp(x, q, qb_of_q)

    def q_at(y):
        return np.interp(y, qb, q_of_qb)

    def largest(corner, bound):
        # Slide the lower-left corner along one curve and grow the square under the other
        best = 0.0
        for start in np.arange(0, VDD, 2e-4):
            fits = sides[start + sides <= bound(corner(start) + sides)]
            if len(fits):
                best = max(best, fits.max())
        return best

    return largest(qb_at, q_at), largest(q_at, qb_at)


def write_vtc(path, sweep, output):
    """Write a VTC as wrdata does"""
    path.write_text("".join(f" {x:.8e}  {y:.8e} \n" for x, y in zip(sweep, output)))
    return path


def test_step_inverters_give_half_supply(report):
    lobes = snm.lobes((SWEEP, step_inverter(VDD / 2)), (SWEEP, step_inverter(VDD / 2)))
    report(f"step inverters at VDD/2: high {lobes.high * 1e3:.2f} mV, low {lobes.low * 1e3:.2f} mV")

    # Allow one sweep step, since the sampled step lies between two points
    assert lobes.high == pytest.approx(VDD / 2, abs=STEP)
    assert lobes.low == pytest.approx(VDD / 2, abs=STEP)


def test_piecewise_linear_square(report):
    lobes = snm.lobes((SWEEP, RAMP), (SWEEP, RAMP))

    # Take the hand square of the low lobe, lower-left corner (0, 0.3) on the backward curve
    # and upper-right corner (s, 0.3 + s) under QB = 0.4, which gives s = 0.1. Moving the
    # corner down the ramp to (2 d, 0.3 - d) leaves only s = 0.1 - d.
    side = 0.1
    report(f"linear ramps: high {lobes.high * 1e3:.2f} mV, low {lobes.low * 1e3:.2f} mV, "
           f"hand {side * 1e3:.1f} mV")
    assert lobes.low == pytest.approx(side, abs=0.5e-3)
    assert lobes.high == pytest.approx(side, abs=0.5e-3)


def test_squares_sit_where_the_hand_fit_puts_them(report):
    found = snm.squares((SWEEP, RAMP), (SWEEP, RAMP))
    report(f"linear ramps: squares {found}")

    # Expect the low square at (0, 0.3) and the high one mirrored at (0.3, 0)
    x0, y0, side = found["low"]
    assert (x0, y0, side) == pytest.approx((0.0, 0.3, 0.1), abs=0.5e-3)
    x0, y0, side = found["high"]
    assert (x0, y0, side) == pytest.approx((0.3, 0.0, 0.1), abs=0.5e-3)


@pytest.mark.parametrize("gap, expected", [
    ([0.0, 0.01, 0.02, 0.03, 0.029], (0.03, 3)),
    ([0.0, 0.01, 0.03, 0.03], (0.03, 2)),
    ([-0.05, -0.04, -0.03, -0.02, -0.021], (-0.02, 3)),
    ([-0.03, -0.02, -0.025, -0.01, 0.0], (-0.02, 1)),
], ids=["open, peak next to the end", "open, flat at the end", "closed, least negative next to the end",
        "closed, rising tail dropped"])
def test_lobe_searches_up_to_the_end_of_its_range(report, gap, expected):
    found = snm.lobe(np.array(gap))
    report(f"lobe of {gap}: {found[0] * 1e3:.1f} mV at index {found[1]}")
    assert found == (pytest.approx(expected[0], abs=1e-12), expected[1])


def test_just_closed_lobe_has_no_square(report):
    # Put both curves on the line Q + QB = VDD where QB <= VDD/2, on a grid of 1/1024 V
    # so that both rotate to exactly the same v and the high lobe is exactly zero
    top = 0.5
    sweep = np.arange(513) / 1024
    forward = (sweep, top - sweep)
    backward = (sweep, np.where(sweep <= top / 2, top - sweep, np.maximum(0.0, 1.0 - 3 * sweep)))
    lobes = snm.lobes(forward, backward)
    found = snm.squares(forward, backward)
    report(f"high lobe just closed: high {lobes.high * 1e3:.2f} mV, low {lobes.low * 1e3:.2f} mV, squares {found}")
    assert lobes.high == 0
    assert found["high"] is None

    # Take the hand square of the low lobe, corner (0, 1/3) under Q + QB = 0.5, side 1/12 V
    assert found["low"][2] == pytest.approx(1 / 12, abs=1e-3)
    assert lobes.low == pytest.approx(1 / 12, abs=1e-3)


@pytest.fixture(scope="module")
def butterfly(built):
    """Run the hold bench once at tt and 0.4 V on the schematic"""
    result = spice.run(built / "build/benches/hold.spice", corner="tt", temp=27,
                       params={"vdd": VDD}, cells=[built / "build/netlist/crave8t.spice"])
    return result.folder


def curves(folder, level="vdd"):
    """Read both VTCs of one butterfly"""
    return (snm.read_vtc(folder / f"forward_{level}.txt"),
            snm.read_vtc(folder / f"backward_{level}.txt"))


def test_second_method_agrees(butterfly, report):
    forward, backward = curves(butterfly)
    lobes = snm.lobes(forward, backward)
    high, low = brute_force(forward, backward)
    report(f"tt butterfly: rotated high {lobes.high * 1e3:.2f} low {lobes.low * 1e3:.2f} mV, "
           f"square search high {high * 1e3:.2f} low {low * 1e3:.2f} mV")
    assert lobes.high == pytest.approx(high, abs=0.5e-3)
    assert lobes.low == pytest.approx(low, abs=0.5e-3)


def test_post_script_prints_worse_level(butterfly, capsys, report):
    assert post.main(["hold", str(butterfly)]) == 0
    printed = spice.figures(capsys.readouterr().out)
    report("hold post script: " + ", ".join(f"{name} {value:.2f}" for name, value in printed.items()))
    assert printed["snm_mv"] == pytest.approx(min(printed["snm_bitlines_vdd_mv"],
                                                  printed["snm_bitlines_vss_mv"]), abs=1e-3)
    assert printed["snm_mv"] == pytest.approx(min(printed["snm_high_mv"], printed["snm_low_mv"]), abs=1e-3)


@pytest.mark.parametrize("level", ["vdd", "vss"])
def test_post_script_takes_either_level(butterfly, tmp_path, capsys, level):
    # Shrink the butterfly of one level by pulling its forward curve down 40 mV
    for name in ("forward_vdd", "backward_vdd", "forward_vss", "backward_vss"):
        sweep, output = snm.read_vtc(butterfly / f"{name}.txt")
        if name == f"forward_{level}":
            output = np.maximum(output - 0.04, 0.0)
        write_vtc(tmp_path / f"{name}.txt", sweep, output)
    assert post.main(["hold", str(tmp_path)]) == 0
    printed = spice.figures(capsys.readouterr().out)
    assert printed["snm_mv"] == pytest.approx(printed[f"snm_bitlines_{level}_mv"], abs=1e-3)
    other = "vss" if level == "vdd" else "vdd"
    assert printed[f"snm_bitlines_{level}_mv"] < printed[f"snm_bitlines_{other}_mv"] - 10


CAPPED = 80.0
FULL = 100.0


@pytest.mark.parametrize("shrunk", [
    {"vdd": "high"}, {"vss": "high"}, {"vdd": "low"}, {"vss": "low"},
    {"vdd": "high", "vss": "low"}, {"vdd": "low", "vss": "high"},
], ids=lambda shrunk: ", ".join(f"{lobe} at {level}" for level, lobe in shrunk.items()))
def test_post_script_takes_each_lobe_from_the_worse_level(tmp_path, capsys, report, shrunk):
    # Cap one curve 40 mV below VDD, the forward curve for the low lobe and the backward one for the high lobe
    for level in post.LEVELS:
        for name, lobe in (("forward", "low"), ("backward", "high")):
            output = np.minimum(RAMP, VDD - 0.04) if shrunk.get(level) == lobe else RAMP
            write_vtc(tmp_path / f"{name}_{level}.txt", SWEEP, output)
    assert post.main(["hold", str(tmp_path)]) == 0
    printed = spice.figures(capsys.readouterr().out)
    report(f"{shrunk}: high {printed['snm_high_mv']:.2f} mV, low {printed['snm_low_mv']:.2f} mV")

    # Take the hand square of a capped low lobe, the high one being its mirror. Its corner moves down the
    # ramp to (2 d, 0.3 - d), and the side is the lesser of 0.06 + d under the cap and 0.1 - d under the
    # ramp, so d = 0.02 and the side 0.08.
    for lobe in ("high", "low"):
        expected = CAPPED if lobe in shrunk.values() else FULL
        assert printed[f"snm_{lobe}_mv"] == pytest.approx(expected, abs=0.5)
    assert printed["snm_mv"] == pytest.approx(CAPPED, abs=0.5)


GARBLED = {
    "missing": None,
    "empty": "",
    "garbled": " 0.0 0.4\n 0.001 zero\n",
    "one column": "".join(f" {x:.4f}\n" for x in SWEEP),
    "nan": "".join(f" {x:.4f} nan\n" for x in SWEEP),
    "too short": " 0.0 0.4\n 0.001 0.4\n",
    "non-monotonic": "".join(f" {x:.4f} {0.4 if x < 0.2 else (0.05 if x < 0.3 else 0.2):.4f}\n"
                             for x in SWEEP),
}


@pytest.mark.parametrize("case", GARBLED)
def test_bad_vtc_fails(butterfly, tmp_path, report, case):
    for name in ("forward_vdd", "backward_vdd", "forward_vss", "backward_vss"):
        (tmp_path / f"{name}.txt").write_text((butterfly / f"{name}.txt").read_text())
    target = tmp_path / "backward_vss.txt"
    if GARBLED[case] is None:
        target.unlink()
    else:
        target.write_text(GARBLED[case])

    # Run the post script as signoff does
    done = subprocess.run([sys.executable, "-m", "crave.post", "hold", str(tmp_path)],
                          capture_output=True, text=True)
    report(f"{case} VTC: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert "snm_mv" not in done.stdout
    assert "error" in done.stderr


def test_post_script_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["hold"])


@pytest.fixture(scope="module")
def asymmetric(built, tmp_path_factory):
    """Run the hold bench on the cell with each pull-down narrowed in turn"""
    cell = (built / "build/netlist/crave8t.spice").read_text()
    folders = {}
    for side in ("left", "right"):
        script = built / f"tests/cases/asymmetric_{side}.sed"
        done = subprocess.run(["sed", "-f", str(script)], input=cell, capture_output=True,
                              text=True, check=True)
        assert done.stdout != cell
        netlist = tmp_path_factory.mktemp("asymmetric") / f"crave8t_{side}.spice"
        netlist.write_text(done.stdout)
        folders[side] = spice.run(built / "build/benches/hold.spice", corner="tt", temp=27,
                                  params={"vdd": VDD}, cells=[netlist]).folder
    return folders


@pytest.mark.parametrize("side", ["left", "right"])
def test_asymmetric_cell_reports_smaller_lobe(asymmetric, report, side):
    forward, backward = curves(asymmetric[side])
    lobes = snm.lobes(forward, backward)
    high, low = brute_force(forward, backward)
    report(f"{side} pull-down narrowed: high {lobes.high * 1e3:.2f} mV, low {lobes.low * 1e3:.2f} mV, "
           f"square search high {high * 1e3:.2f} low {low * 1e3:.2f} mV, SNM {lobes.snm * 1e3:.2f} mV")

    # Expect the narrowed side's stored 0 to be the weak lobe
    weak, strong = (lobes.low, lobes.high) if side == "left" else (lobes.high, lobes.low)
    assert strong - weak >= 20e-3
    assert lobes.snm == weak
    assert lobes.high == pytest.approx(high, abs=0.5e-3)
    assert lobes.low == pytest.approx(low, abs=0.5e-3)


MISMATCH = """* mismatch across alterparam and reset
.param bias=0.4
vd d 0 {bias}
vg g 0 0.3
xm d g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.control
op
let before = -1e12 * i(vd)
print before
alterparam bias=0.4
reset
op
let after = -1e12 * i(vd)
print after
.endc
.end
"""


def test_mismatch_persists_across_reset(report):
    currents = []
    for seed in (11, 12):
        figures = spice.run(MISMATCH, corner="tt", temp=27, mismatch=True, seed=seed,
                            expect=["before", "after"]).figures
        report(f"seed {seed}: {figures['before']:.3f} pA before reset, {figures['after']:.3f} pA after")
        assert figures["after"] == pytest.approx(figures["before"], rel=1e-9)
        currents.append(figures["before"])

    # Check that the seeds draw different samples, so the equality means something
    assert currents[0] != pytest.approx(currents[1], rel=1e-3)
