"""Write bench of crave8t"""

from concurrent.futures import ThreadPoolExecutor, as_completed

import pytest

from crave import spice
from decks import crossing, sed, waveform, with_lines

VDD = 0.5
HALF = VDD / 2
HIGH = 0.9 * VDD
LOW_HOLD = 0.1 * VDD
TOLERANCE = 0.5e-3
LIFT = 0.150
MONOSTABLE_VDD = 0.08
SWEEP_END = -0.3
STEP = 1e-3
NEAR = 10e-3
FIXED_STEP = 0.5e-9
FIXED_STOP = 3e-6
WWL_EDGE = 10.5e-9
WORKERS = 2
TRIPS = ["equilibria", "trip_left_q_v", "trip_right_q_v", "trip_left_qb_v", "trip_right_qb_v"]
FIGURES = TRIPS + ["q_left_v", "qb_left_v", "lift_left_mv", "wtm_left_mv", "q_right_v", "qb_right_v",
                   "lift_right_mv", "wtm_right_mv", "wtm_mv", "lift_mv", "q_hold_zero_v", "qb_hold_zero_v",
                   "q_hold_one_v", "qb_hold_one_v"]
TIMED = FIGURES + ["twrite_zero_ns", "twrite_one_ns", "twrite_ns"]

# Node that rises in each write, its waveform file and the bench's name for its time
RISING = {"zero": ("xdut.qb", "write_zero.txt", "twrite_zero_ns"), "one": ("xdut.q", "write_one.txt", "twrite_one_ns")}


def run_bench(root, deck, cells=None, expect=TIMED, vdd=VDD):
    """Run a write deck at tt and 27 C on the schematic"""
    return spice.run(deck, corner="tt", temp=27, params={"vdd": vdd},
                     cells=[cells or root / "build/netlist/crave8t.spice"], expect=expect)


def states(figures):
    """Format the starting states of a run"""
    names = ["q_left_v", "qb_left_v", "q_right_v", "qb_right_v", "q_hold_zero_v", "qb_hold_zero_v",
             "q_hold_one_v", "qb_hold_one_v"]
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
    report(f"write at tt: {figures['equilibria']:.0f} equilibria, trips at Q {figures['trip_left_q_v']:.4f} V "
           f"and QB {figures['trip_left_qb_v']:.4f} V, lift_mv {figures['lift_mv']:.2f}")
    report(f"write at tt: wtm_left_mv {figures['wtm_left_mv']:.2f}, wtm_right_mv {figures['wtm_right_mv']:.2f}, "
           f"wtm_mv {figures['wtm_mv']:.2f}, twrite_zero_ns {figures['twrite_zero_ns']:.1f}, "
           f"twrite_one_ns {figures['twrite_one_ns']:.1f}, twrite_ns {figures['twrite_ns']:.1f}")

    # Check the starting states against the trip, and the transients' starts against the rails
    # The schematic cell is symmetric, so its metastable point has Q equal to QB.
    assert figures["equilibria"] == 3
    assert figures["trip_left_q_v"] == figures["trip_right_q_v"]
    assert figures["trip_left_q_v"] == pytest.approx(figures["trip_left_qb_v"], abs=1e-5)
    assert 0.2 * VDD < figures["trip_left_q_v"] < 0.8 * VDD
    assert figures["q_left_v"] > figures["trip_left_q_v"] + TOLERANCE
    assert figures["qb_left_v"] < figures["trip_left_qb_v"] - TOLERANCE
    assert figures["qb_right_v"] > figures["trip_right_qb_v"] + TOLERANCE
    assert figures["q_right_v"] < figures["trip_right_q_v"] - TOLERANCE
    assert figures["q_hold_zero_v"] > HIGH and figures["qb_hold_zero_v"] < LOW_HOLD
    assert figures["qb_hold_one_v"] > HIGH and figures["q_hold_one_v"] < LOW_HOLD

    # Check the lifts and the picks of the worse side and the slower write
    assert figures["lift_left_mv"] == pytest.approx(1e3 * figures["qb_left_v"], rel=1e-6)
    assert figures["lift_right_mv"] == pytest.approx(1e3 * figures["q_right_v"], rel=1e-6)
    assert figures["lift_mv"] == max(figures["lift_left_mv"], figures["lift_right_mv"])
    assert figures["wtm_mv"] == min(figures["wtm_left_mv"], figures["wtm_right_mv"])
    assert 0 < figures["wtm_mv"] < HALF * 1e3
    assert figures["twrite_ns"] == max(figures["twrite_zero_ns"], figures["twrite_one_ns"])
    assert figures["twrite_zero_ns"] > 0 and figures["twrite_one_ns"] > 0


# Force a node at one starting point only, through 1 mOhm, once the bench has opened its trip resistors
OPEN = "({rtripq} > 1e12) && ({rtripqb} > 1e12)"
FIRST_POINT = f"(v(wwl) > {HALF}) && (v(wbl) > {VDD - STEP / 2}) && (v(wblb) > {VDD - STEP / 2})"
AT_REST = f"(v(wwl) < {HALF}) && (time <= 0)"
STARTS = {
    "left": f"({{qstart}} > 0.5) && {OPEN} && {FIRST_POINT}",
    "right": f"({{qstart}} < 0.5) && {OPEN} && {FIRST_POINT}",
    "zero": f"({{qstart}} > 0.5) && {AT_REST}",
    "one": f"({{qstart}} < 0.5) && {AT_REST}",
}
REASONS = {
    "left": "the WBL sweep did not start with Q high held",
    "right": "the WBLB sweep did not start with QB high held",
    "zero": "the write of 0 did not start with Q high and QB low",
    "one": "the write of 1 did not start with QB high and Q low",
}
WRONG_STARTS = ["write_wrong_state.sed", "write_ic_only.sed"]
SWEEP_ENDS = [("left", False), ("left", True), ("right", False), ("right", True)]
SIDES = [("left", "right"), ("right", "left")]
DIRECTIONS = [("zero", "one"), ("one", "zero")]


def windows(trips):
    """Return forced starts just past and just inside each limit, from the nominal trips"""
    left_low = trips["trip_left_qb_v"] - TOLERANCE
    right_low = trips["trip_right_q_v"] - TOLERANCE
    return {
        "left_low_just_past": {("left", "xdut.qb"): left_low + 0.1e-3},
        "right_low_just_past": {("right", "xdut.q"): right_low + 0.1e-3},
        "left_at_trip": {("left", "xdut.q"): trips["trip_left_q_v"], ("left", "xdut.qb"): trips["trip_left_qb_v"]},
        "zero_q_just_past": {("zero", "xdut.q"): HIGH - 1e-3},
        "zero_qb_just_past": {("zero", "xdut.qb"): LOW_HOLD + 1e-3},
        "one_qb_just_past": {("one", "xdut.qb"): HIGH - 1e-3},
        "one_q_just_past": {("one", "xdut.q"): LOW_HOLD + 1e-3},
        "all_just_inside": {("left", "xdut.qb"): left_low - 0.1e-3, ("right", "xdut.q"): right_low - 0.1e-3,
                            ("zero", "xdut.q"): HIGH + 1e-3, ("zero", "xdut.qb"): LOW_HOLD - 1e-3,
                            ("one", "xdut.qb"): HIGH + 1e-3, ("one", "xdut.q"): LOW_HOLD - 1e-3},
        "lifted": {("left", "xdut.qb"): LIFT, ("right", "xdut.q"): LIFT},
    }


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
    """Write a deck of six cells that WWL opens at 10 ns

    Four cells hold one bitline 10 mV past or short of the bench's DC trip, and the other
    two write 0 at WBL = 0 V and 1 at WBLB = 0 V like the bench.
    """
    cells = {
        "left_past": ("WBL_LEFT_PAST", "VDD", left_trip - NEAR, 1),
        "left_short": ("WBL_LEFT_SHORT", "VDD", left_trip + NEAR, 1),
        "right_past": ("VDD", "WBLB_RIGHT_PAST", right_trip - NEAR, 0),
        "right_short": ("VDD", "WBLB_RIGHT_SHORT", right_trip + NEAR, 0),
        "zero": ("0", "VDD", None, 1),
        "one": ("VDD", "0", None, 0),
    }
    lines = ["* crave8t write trip and write time by transient", f"vsupply VDD 0 {VDD}",
             f"vwwl WWL 0 pwl(0 0 10n 0 11n {VDD})", "vrwl RWL 0 0", f"vrbl RBL 0 {VDD}", "vground VSS 0 0"]
    for name, (wbl, wblb, level, q) in cells.items():
        lines.append(f"x{name} WWL {wbl} {wblb} RWL RBL VDD VSS crave8t")
        if level is not None:
            lines.append(f"v{name} {wblb if wbl == 'VDD' else wbl} 0 {level:.6f}")
        lines.append(f".ic v(x{name}.q)={q * VDD} v(x{name}.qb)={(1 - q) * VDD}")
    nodes = " ".join(f"v(x{name}.q) v(x{name}.qb)" for name in cells if name not in ("zero", "one"))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"* Write 0 and 1 on fixed {FIXED_STEP * 1e9:g} ns steps",
              f"tran {FIXED_STEP:g} {FIXED_STOP:g} 0 {FIXED_STEP:g}",
              "wrdata fixed.txt v(wwl) v(xzero.q) v(xzero.qb) v(xone.q) v(xone.qb)",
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
    for case in WRONG_STARTS + ["write_floating_node.sed"]:
        edited = sed(built, case, deck)
        assert edited != text, f"{case} changed nothing in the bench"
        jobs[case] = (edited, cell, TIMED, VDD)
    for case, nodes in windows(nominal.figures).items():
        jobs[case] = (forced(text, nodes), cell, TIMED, VDD)
    jobs["monostable"] = (text, cell, TIMED, MONOSTABLE_VDD)
    for side, past in SWEEP_ENDS:
        trip = nominal.figures[f"wtm_{side}_mv"] * 1e-3
        jobs[f"{side}_end_{'past' if past else 'inside'}"] = (offset(text, side, trip, past), cell, FIGURES, VDD)
    for case in [f"write_weak_{side}.sed" for side, _ in SIDES] + [f"write_slow_{way}.sed" for way, _ in DIRECTIONS] \
            + ["write_strong_access.sed"]:
        edited = folder / case.replace(".sed", ".spice")
        edited.write_text(sed(built, case, cell))
        jobs[case] = (text, edited, TIMED, VDD)
    trips = [nominal.figures[f"wtm_{side}_mv"] * 1e-3 for side in ("left", "right")]
    jobs["transient"] = (transient_deck(*trips), cell, (), VDD)

    def one(job):
        edited, netlist, expect, vdd = job
        try:
            return run_bench(built, edited, cells=netlist, expect=expect, vdd=vdd)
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
    # Refuse a cell already written, and one that the operating point leaves at the metastable point
    error = refusal(cases, case)
    printed = spice.figures(error.log)
    report(f"{case}: {states(printed)}, refused with: {error}")
    assert f"write state check failed because {REASONS['left']}" in error.log
    assert not [name for name in printed if name.startswith("wtm")]


def test_start_at_the_trip_is_refused(cases, nominal, report):
    error = refusal(cases, "left_at_trip")
    printed = spice.figures(error.log)
    report(f"left start forced to the trip: {states(printed)}, refused with: {error}")
    assert printed["q_left_v"] == pytest.approx(nominal.figures["trip_left_q_v"], abs=1e-6)
    assert f"write state check failed because {REASONS['left']}" in error.log


@pytest.mark.parametrize("case", ["left_low_just_past", "right_low_just_past", "zero_q_just_past",
                                  "zero_qb_just_past", "one_qb_just_past", "one_q_just_past"])
def test_start_just_past_its_limit_is_refused(cases, report, case):
    error = refusal(cases, case)
    report(f"{case}: refused, {states(spice.figures(error.log))}")
    assert f"write state check failed because {REASONS[case.split('_')[0]]}" in error.log


def test_starts_just_inside_their_limits_are_accepted(cases, nominal, report):
    result = accepted(cases, "all_just_inside")
    report(f"all_just_inside: accepted, {states(result.figures)}")
    names = {"left": "{}_left_v", "right": "{}_right_v", "zero": "{}_hold_zero_v", "one": "{}_hold_one_v"}
    for (start, node), value in windows(nominal.figures)["all_just_inside"].items():
        assert result.figures[names[start].format(node.split(".")[1])] == pytest.approx(value, abs=1e-6)


def test_lifted_low_node_that_holds_is_accepted(cases, report):
    # Force each low node to 150 mV, and let strong access devices lift it by about 105 mV on their own
    forced_lift = accepted(cases, "lifted").figures
    natural = accepted(cases, "write_strong_access.sed").figures
    report(f"forced to {LIFT * 1e3:.0f} mV: {states(forced_lift)}, lift_mv {forced_lift['lift_mv']:.2f}")
    report(f"access 8.0/0.15 and pull-downs 0.42/2.0: {states(natural)}, trip at QB "
           f"{natural['trip_left_qb_v']:.4f} V, lift_mv {natural['lift_mv']:.2f}")
    assert forced_lift["lift_left_mv"] == pytest.approx(LIFT * 1e3, abs=1e-3)
    assert forced_lift["lift_right_mv"] == pytest.approx(LIFT * 1e3, abs=1e-3)
    assert forced_lift["lift_mv"] == pytest.approx(LIFT * 1e3, abs=1e-3)
    assert natural["lift_mv"] > 0.2 * VDD * 1e3


def test_monostable_cell_is_refused(cases, report):
    error = refusal(cases, "monostable")
    report(f"at {MONOSTABLE_VDD} V: refused with: {error}")
    assert "the cell has one equilibrium with WWL and both bitlines at VDD so it holds no data" in error.log
    assert spice.figures(error.log)["equilibria"] == 1


def test_operating_point_needs_no_transient_fallback(cases, report):
    # Tie a node to Q through a capacitor only, so that only ngspice's transient fallback finds an operating point
    error = refusal(cases, "write_floating_node.sed")
    report(f"floating node: refused with: {error}")
    assert "Transient op started" not in error.log
    assert "The operating point could not be simulated successfully" in error.log
    assert ("write trip sweep of Q stopped short of VDD + 10 mV because ngspice found no operating point without "
            "its transient fallback") in error.log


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

    # Expect a negative margin and no write at 0 V in that direction, with the run kept
    result = accepted(cases, case)
    figures = result.figures
    way, other = ("zero", "one") if side == "left" else ("one", "zero")
    node = {"zero": "QB", "one": "Q"}[way]
    report(f"{side} trip 5 mV inside {SWEEP_END} V: wtm_{side}_mv {figures[f'wtm_{side}_mv']:.2f}, "
           f"wtm_mv {figures['wtm_mv']:.2f}, printed: "
           + ", ".join(name for name in ("twrite_zero_ns", "twrite_one_ns", "twrite_ns") if name in figures))
    assert figures[f"wtm_{side}_mv"] == pytest.approx((SWEEP_END + 5e-3) * 1e3, abs=2 * STEP * 1e3)
    assert figures["wtm_mv"] == figures[f"wtm_{side}_mv"]
    assert f"twrite_{way}_ns" not in figures and "twrite_ns" not in figures
    assert f"twrite_{other}_ns" in figures
    assert f"twrite_{way}_ns not measured because {node} did not rise to 90% of VDD within 20 ms" in result.log
    assert f"twrite_ns not measured because the write of {'0' if way == 'zero' else '1'} gave no time" in result.log


@pytest.mark.parametrize("weak, strong", SIDES)
def test_worse_side_in_both_orders(cases, nominal, report, weak, strong):
    figures = accepted(cases, f"write_weak_{weak}.sed").figures
    report(f"{weak} access 1.0 um: wtm_left_mv {figures['wtm_left_mv']:.2f}, "
           f"wtm_right_mv {figures['wtm_right_mv']:.2f}, wtm_mv {figures['wtm_mv']:.2f}")

    # Expect the narrowed side to fall most
    # The other side falls a little too, because the narrowed device pulls its high node up less.
    drop = {side: nominal.figures[f"wtm_{side}_mv"] - figures[f"wtm_{side}_mv"] for side in (weak, strong)}
    assert drop[weak] > 5 and drop[weak] > 2 * drop[strong]
    assert figures[f"wtm_{weak}_mv"] < figures[f"wtm_{strong}_mv"] - 5
    assert figures["wtm_mv"] == figures[f"wtm_{weak}_mv"]


@pytest.mark.parametrize("slow, fast", DIRECTIONS)
def test_slower_write_in_both_orders(cases, nominal, report, slow, fast):
    figures = accepted(cases, f"write_slow_{slow}.sed").figures
    report(f"pull-up of the rising node in a write of {'0' if slow == 'zero' else '1'} 1.0 um long: "
           f"twrite_zero_ns {figures['twrite_zero_ns']:.1f}, twrite_one_ns {figures['twrite_one_ns']:.1f}, "
           f"twrite_ns {figures['twrite_ns']:.1f}")

    # Expect the lengthened pull-up to slow its own direction by far the most
    assert figures[f"twrite_{slow}_ns"] > 3 * nominal.figures[f"twrite_{slow}_ns"]
    assert figures[f"twrite_{slow}_ns"] > 3 * figures[f"twrite_{fast}_ns"]
    assert figures["twrite_ns"] == figures[f"twrite_{slow}_ns"]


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


@pytest.mark.parametrize("way", ["zero", "one"])
def test_write_time_by_second_reading(cases, nominal, report, way):
    node, name, figure = RISING[way]
    bench_ns = nominal.figures[figure]

    # Read the bench's own waveform again
    own = waveform(nominal.folder / name)
    edge = crossing(own["time"], own["v(wwl)"], HALF, falling=False)
    rise = crossing(own["time"], own[f"v({node})"], HIGH, falling=False)
    assert edge == pytest.approx(WWL_EDGE, rel=1e-3)
    assert rise is not None, f"{node} does not reach 90% of VDD in {name}"
    own_ns = (rise - edge) * 1e9

    # Simulate again on fixed steps
    fixed = waveform(accepted(cases, "transient").folder / "fixed.txt")
    edge = crossing(fixed["time"], fixed["v(wwl)"], HALF, falling=False)
    rise = crossing(fixed["time"], fixed[f"v(x{way}.{node.split('.')[1]})"], HIGH, falling=False)
    assert rise is not None, f"the write of {way} did not reach 90% of VDD within {FIXED_STOP * 1e6:g} us on fixed steps"
    fixed_ns = (rise - edge) * 1e9
    report(f"{figure} at tt: bench {bench_ns:.3f} ns, its waveform {own_ns:.3f} ns, "
           f"fixed {FIXED_STEP * 1e9:g} ns steps {fixed_ns:.3f} ns")
    assert bench_ns == pytest.approx(own_ns, rel=1e-3)
    assert bench_ns == pytest.approx(fixed_ns, rel=0.02)
