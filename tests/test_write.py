"""Write bench of crave8t"""

from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np
import pytest

from crave import spice
from decks import crossing, sed, waveform, with_lines

VDD = 0.5
HALF = VDD / 2
HIGH = 0.9 * VDD
LOW_OPEN = 0.2 * VDD
LOW_HOLD = 0.1 * VDD
SWEEP_END = -0.3
STEP = 1e-3
NEAR = 10e-3
WWL_EDGE = 10.5e-9
WORKERS = 2
FIGURES = ["q_left_v", "qb_left_v", "wtm_left_mv", "q_right_v", "qb_right_v", "wtm_right_mv",
           "wtm_mv", "q_hold_v", "qb_hold_v"]
TIMED = FIGURES + ["twrite_ns"]


def run_bench(root, deck, cells=None, expect=TIMED):
    """Run a write deck at tt, 27 C and 0.5 V on the schematic"""
    return spice.run(deck, corner="tt", temp=27, params={"vdd": VDD},
                     cells=[cells or root / "build/netlist/crave8t.spice"], expect=expect)


def states(figures):
    """Format the starting states of a run"""
    names = ["q_left_v", "qb_left_v", "q_right_v", "qb_right_v", "q_hold_v", "qb_hold_v"]
    return ", ".join(f"{name} {figures[name]:.4g} V" for name in names if name in figures)


@pytest.fixture(scope="module")
def deck(built):
    """Return the write bench that make benches built"""
    return built / "build/benches/write.spice"


@pytest.fixture(scope="module")
def nominal(built, deck):
    """Run the bench once for the tests of this module"""
    return run_bench(built, deck)


def test_bench_prints_worse_side(nominal, report):
    figures = nominal.figures
    report(f"write at tt: {states(figures)}")
    report(f"write at tt: wtm_left_mv {figures['wtm_left_mv']:.2f}, wtm_right_mv {figures['wtm_right_mv']:.2f}, "
           f"wtm_mv {figures['wtm_mv']:.2f}, twrite_ns {figures['twrite_ns']:.2f}")

    # Check the starting states and the pick of the worse side
    assert figures["q_left_v"] > HIGH and figures["qb_left_v"] < LOW_OPEN
    assert figures["qb_right_v"] > HIGH and figures["q_right_v"] < LOW_OPEN
    assert figures["q_hold_v"] > HIGH and figures["qb_hold_v"] < LOW_HOLD
    assert figures["wtm_mv"] == min(figures["wtm_left_mv"], figures["wtm_right_mv"])
    assert 0 < figures["wtm_mv"] < HALF * 1e3
    assert figures["twrite_ns"] > 0


# Force a node at one starting point only, through 1 mOhm, just past or just inside its window
FIRST_POINT = f"(v(wwl) > {HALF}) && (v(wbl) > {VDD - STEP / 2}) && (v(wblb) > {VDD - STEP / 2})"
STARTS = {
    "left": f"({{qstart}} > 0.5) && {FIRST_POINT}",
    "right": f"({{qstart}} < 0.5) && {FIRST_POINT}",
    "hold": f"(v(wwl) < {HALF}) && (time <= 0)",
}
REASONS = {
    "left": "the WBL sweep did not start with Q high and QB low",
    "right": "the WBLB sweep did not start with QB high and Q low",
    "hold": "the transient did not start with Q high and QB low",
}
WINDOWS = {
    "left_q_just_past": {("left", "xdut.q"): HIGH - 1e-3},
    "left_qb_just_past": {("left", "xdut.qb"): LOW_OPEN + 1e-3},
    "right_qb_just_past": {("right", "xdut.qb"): HIGH - 1e-3},
    "right_q_just_past": {("right", "xdut.q"): LOW_OPEN + 1e-3},
    "hold_q_just_past": {("hold", "xdut.q"): HIGH - 1e-3},
    "hold_qb_just_past": {("hold", "xdut.qb"): LOW_HOLD + 1e-3},
    "all_just_inside": {("left", "xdut.q"): HIGH + 1e-3, ("left", "xdut.qb"): LOW_OPEN - 1e-3,
                        ("right", "xdut.qb"): HIGH + 1e-3, ("right", "xdut.q"): LOW_OPEN - 1e-3,
                        ("hold", "xdut.q"): HIGH + 1e-3, ("hold", "xdut.qb"): LOW_HOLD - 1e-3},
}
WRONG_STARTS = ["write_wrong_state.sed", "write_ic_only.sed"]
SWEEP_ENDS = [("left", False), ("left", True), ("right", True)]
SIDES = [("left", "right"), ("right", "left")]


def forced(text, nodes):
    """Return the bench with nodes forced at their starting points"""
    return with_lines(text, [f"bforce{index} {node} 0 i = ({STARTS[start]}) ? 1e3 * (v({node}) - {value}) : 0"
                             for index, ((start, node), value) in enumerate(nodes.items())])


def offset(text, side, trip, past):
    """Return the bench with one bitline offset at the cell, so that its trip lands 5 mV past or inside the sweep end"""
    pin = {"left": "WBL", "right": "WBLB"}[side]
    shift = trip - SWEEP_END + (5e-3 if past else -5e-3)
    cell = "xdut WWL WBL WBLB RWL RBL VDD VSS crave8t"
    assert text.count(cell) == 1
    text = text.replace(cell, cell.replace(f" {pin} ", f" {pin}_CELL "))
    return with_lines(text, [f"voffset {pin}_CELL {pin} {shift:.6f}"])


def transient_deck(left_trip, right_trip):
    """Write a deck of five cells that WWL opens at 10 ns

    Four cells hold one bitline 10 mV past or short of the bench's DC trip, and the fifth
    writes at WBL = 0 V like the bench.
    """
    cells = {
        "left_past": ("WBL_LEFT_PAST", "VDD", left_trip - NEAR, 1),
        "left_short": ("WBL_LEFT_SHORT", "VDD", left_trip + NEAR, 1),
        "right_past": ("VDD", "WBLB_RIGHT_PAST", right_trip - NEAR, 0),
        "right_short": ("VDD", "WBLB_RIGHT_SHORT", right_trip + NEAR, 0),
        "zero": ("0", "VDD", None, 1),
    }
    lines = ["* crave8t write trip and write time by transient", f"vsupply VDD 0 {VDD}",
             f"vwwl WWL 0 pwl(0 0 10n 0 11n {VDD})", "vrwl RWL 0 0", f"vrbl RBL 0 {VDD}", "vground VSS 0 0"]
    for name, (wbl, wblb, level, q) in cells.items():
        lines.append(f"x{name} WWL {wbl} {wblb} RWL RBL VDD VSS crave8t")
        if level is not None:
            lines.append(f"v{name} {wblb if wbl == 'VDD' else wbl} 0 {level:.6f}")
        lines.append(f".ic v(x{name}.q)={q * VDD} v(x{name}.qb)={(1 - q) * VDD}")
    nodes = " ".join(f"v(x{name}.q) v(x{name}.qb)" for name in cells if name != "zero")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "* Write at 0 V on fixed 0.1 ns steps",
              "tran 0.1n 400n 0 0.1n", "wrdata zero.txt v(wwl) v(xzero.q) v(xzero.qb)",
              "* Hold the bitlines near the trip for 100 us, thirty times the flip at tt",
              "tran 10n 100u", f"wrdata near.txt {nodes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def cases(built, deck, nominal, tmp_path_factory, pytestconfig):
    """Run every case of this module, two at a time, and keep each result or refusal"""
    text = deck.read_text()
    folder = tmp_path_factory.mktemp("write")
    cell = built / "build/netlist/crave8t.spice"
    jobs = {}
    for case in WRONG_STARTS:
        edited = sed(built, case, deck)
        assert edited != text, f"{case} changed nothing in the bench"
        jobs[case] = (edited, cell, TIMED)
    for case, nodes in WINDOWS.items():
        jobs[case] = (forced(text, nodes), cell, TIMED)
    for side, past in SWEEP_ENDS:
        trip = nominal.figures[f"wtm_{side}_mv"] * 1e-3
        jobs[f"{side}_end_{'past' if past else 'inside'}"] = (offset(text, side, trip, past), cell, FIGURES)
    for weak, _ in SIDES:
        narrowed = folder / f"weak_{weak}.spice"
        narrowed.write_text(sed(built, f"write_weak_{weak}.sed", cell))
        jobs[f"weak_{weak}"] = (text, narrowed, TIMED)
    trips = [nominal.figures[f"wtm_{side}_mv"] * 1e-3 for side in ("left", "right")]
    jobs["transient"] = (transient_deck(*trips), cell, ())

    def one(job):
        edited, netlist, expect = job
        try:
            return run_bench(built, edited, cells=netlist, expect=expect)
        except spice.SpiceError as error:
            return error

    capture = pytestconfig.pluginmanager.getplugin("capturemanager")
    found = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(one, job): case for case, job in jobs.items()}
        for done, future in enumerate(as_completed(futures), 1):
            case = futures[future]
            found[case] = future.result()
            verdict = "refused" if isinstance(found[case], spice.SpiceError) else "ran"
            with capture.global_and_fixture_disabled():
                print(f"\n  case {done} of {len(jobs)}: {case} {verdict}", end="", flush=True)
    return found


def refusal(cases, case):
    """Return the refusal of a case that must not run"""
    result = cases[case]
    assert isinstance(result, spice.SpiceError), f"{case} ran and printed {result.figures}"
    assert "exited with 1" in str(result)
    return result


def accepted(cases, case):
    """Return the result of a case that must run"""
    result = cases[case]
    assert not isinstance(result, spice.SpiceError), f"{case} was refused: {result}"
    return result


@pytest.mark.parametrize("case", WRONG_STARTS)
def test_wrong_start_is_refused(cases, report, case):
    error = refusal(cases, case)
    printed = spice.figures(error.log)
    report(f"{case}: {states(printed)}, refused with: {error}")
    assert f"write state check failed because {REASONS['left']}" in error.log
    assert not [name for name in printed if name.startswith("wtm")]


@pytest.mark.parametrize("case", WINDOWS)
def test_state_window(cases, report, case):
    if case == "all_just_inside":
        result = accepted(cases, case)
        report(f"{case}: accepted, {states(result.figures)}")
        for (start, node), value in WINDOWS[case].items():
            name = f"{node.split('.')[1]}_{start}_v"
            assert result.figures[name] == pytest.approx(value, abs=1e-4)
        return
    error = refusal(cases, case)
    report(f"{case}: refused, {states(spice.figures(error.log))}")
    (start, _), = WINDOWS[case]
    assert f"write state check failed because {REASONS[start]}" in error.log


@pytest.mark.parametrize("side, past", SWEEP_ENDS)
def test_sweep_end(cases, report, side, past):
    case = f"{side}_end_{'past' if past else 'inside'}"
    if past:
        error = refusal(cases, case)
        report(f"{side} trip 5 mV past {SWEEP_END} V: refused with: {error}")
        bitline = {"left": "Q stayed above VDD/2 with WBL", "right": "QB stayed above VDD/2 with WBLB"}[side]
        assert f"write trip not found because {bitline} down to -0.3 V" in error.log
        assert "wtm_mv" not in spice.figures(error.log)
        return

    # Expect a negative margin and no write at 0 V, with the run kept
    result = accepted(cases, case)
    figures = result.figures
    report(f"{side} trip 5 mV inside {SWEEP_END} V: wtm_{side}_mv {figures[f'wtm_{side}_mv']:.2f}, "
           f"wtm_mv {figures['wtm_mv']:.2f}, twrite_ns printed: {'twrite_ns' in figures}")
    assert figures[f"wtm_{side}_mv"] == pytest.approx((SWEEP_END + 5e-3) * 1e3, abs=2 * STEP * 1e3)
    assert figures["wtm_mv"] == figures[f"wtm_{side}_mv"]
    assert "twrite_ns" not in figures
    assert "twrite_ns not measured because Q and QB did not cross" in result.log


@pytest.mark.parametrize("weak, strong", SIDES)
def test_worse_side_in_both_orders(cases, nominal, report, weak, strong):
    figures = accepted(cases, f"weak_{weak}").figures
    report(f"{weak} access 1.0 um: wtm_left_mv {figures['wtm_left_mv']:.2f}, "
           f"wtm_right_mv {figures['wtm_right_mv']:.2f}, wtm_mv {figures['wtm_mv']:.2f}")

    # Expect the narrowed side to fall most
    # The other side falls a little too, because the narrowed device pulls its high node up less.
    drop = {side: nominal.figures[f"wtm_{side}_mv"] - figures[f"wtm_{side}_mv"] for side in (weak, strong)}
    assert drop[weak] > 5 and drop[weak] > 2 * drop[strong]
    assert figures[f"wtm_{weak}_mv"] < figures[f"wtm_{strong}_mv"] - 5
    assert figures["wtm_mv"] == figures[f"wtm_{weak}_mv"]


@pytest.mark.parametrize("side", ["left", "right"])
def test_trip_by_transient(cases, nominal, report, side):
    near = waveform(accepted(cases, "transient").folder / "near.txt")
    time = near["time"]
    written, kept = ("q", "qb") if side == "left" else ("qb", "q")

    # Expect a flip 10 mV past the trip, finished well before the end
    node = near[f"v(x{side}_past.{written})"]
    other = near[f"v(x{side}_past.{kept})"]
    flip = crossing(time, node, HALF, falling=True)
    when = "never" if flip is None else f"at {flip * 1e6:.3g} us"
    report(f"{side}: {NEAR * 1e3:.0f} mV past the trip of {nominal.figures[f'wtm_{side}_mv']:.2f} mV "
           f"flips {when}, ends at {node[-1]:.4f} V and {other[-1]:.4f} V")
    assert flip is not None and flip < time[-1] / 10
    assert node[-1] < LOW_HOLD and other[-1] > HIGH

    # Expect no flip 10 mV short of the trip over the whole run
    node = near[f"v(x{side}_short.{written})"]
    report(f"{side}: {NEAR * 1e3:.0f} mV short of the trip keeps the node at or above {node.min():.4f} V "
           f"for {time[-1] * 1e6:.0f} us")
    assert node.min() > HALF and node[-1] > HIGH


def test_write_time_by_second_reading(cases, nominal, report):
    bench_ns = nominal.figures["twrite_ns"]

    # Read the bench's own waveform again
    own = waveform(nominal.folder / "write.txt")
    edge = crossing(own["time"], own["v(wwl)"], HALF, falling=False)
    cross = crossing(own["time"], own["v(xdut.q)"] - own["v(xdut.qb)"], 0, falling=True)
    assert edge == pytest.approx(WWL_EDGE, rel=1e-3)
    own_ns = (cross - edge) * 1e9

    # Simulate again on fixed 0.1 ns steps
    fixed = waveform(accepted(cases, "transient").folder / "zero.txt")
    edge = crossing(fixed["time"], fixed["v(wwl)"], HALF, falling=False)
    cross = crossing(fixed["time"], fixed["v(xzero.q)"] - fixed["v(xzero.qb)"], 0, falling=True)
    assert cross is not None, "the cell did not write within 400 ns on fixed steps"
    fixed_ns = (cross - edge) * 1e9
    report(f"twrite at tt: bench {bench_ns:.3f} ns, its waveform {own_ns:.3f} ns, "
           f"fixed 0.1 ns steps {fixed_ns:.3f} ns")
    assert bench_ns == pytest.approx(own_ns, rel=1e-3)
    assert bench_ns == pytest.approx(fixed_ns, rel=0.02)
