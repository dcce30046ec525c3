"""Read bench of crave8t"""

from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np
import pytest

from crave import spice
from decks import crossing, sed, waveform, with_lines

VDD = 0.5
HALF = VDD / 2
STROBE = 200e-9
RWL_EDGE = 20.5e-9
LOAD = 100e-15
HAND_TOLERANCE = 0.30
STATE_WINDOW = 0.1 * VDD
PRECHARGE_WINDOW = 0.01 * VDD
NEAR = 1e-3
WORKERS = 2
FIGURES = ["droop_a_mv", "droop_b_mv", "swing_mv"]


def run_bench(root, deck, params=None, expect=FIGURES):
    """Run a read deck at tt, 27 C and 0.5 V on the schematic"""
    return spice.run(deck, corner="tt", temp=27, params={"vdd": VDD, **(params or {})},
                     cells=[root / "build/netlist/crave8t.spice"], expect=expect)


def read_current_deck():
    """Write a deck that holds one cell's Q high and reads its current into RBL at VDD"""
    return "\n".join([
        "* crave8t read current at RBL = VDD",
        f"vsupply VDD 0 {VDD}", f"vrwl RWL 0 {VDD}", f"vrbl RBL 0 {VDD}", "vwwl WWL 0 0",
        f"vwbl WBL 0 {VDD}", f"vwblb WBLB 0 {VDD}", "vground VSS 0 0",
        "xdut WWL WBL WBLB RWL RBL VDD VSS crave8t",
        f".nodeset v(xdut.q)={VDD} v(xdut.qb)=0",
        ".control", "op", "let q_v = v(xdut.q)", "let qb_v = v(xdut.qb)",
        "let read_na = -1e9 * i(vrbl)", "print q_v qb_v read_na", ".endc", ".end"]) + "\n"


def forced(text, node, rail, value, start, ramp, stop=None):
    """Return the bench with a node pulled from its rail to a value through 1 kOhm

    Ramp the target from the rail, because a step makes the solver overshoot by a few millivolts.
    """
    window = f"time > {start}" + (f" && time < {stop}" if stop else "")
    target = f"{rail} + ({value} - {rail}) * min((time - {start}) / {ramp}, 1)"
    return with_lines(text, [f"bforce {node} 0 i = ({window}) ? 1e-3 * (v({node}) - ({target})) : 0"])


# Pull one node of a cell to just past or just inside its window in mid-read, and hold it there
STATES = {
    "one_q": ("xa0.q", VDD, -1),
    "one_qb": ("xa0.qb", 0, 1),
    "zero_q": ("xa7.q", 0, 1),
    "zero_qb": ("xa7.qb", VDD, -1),
}
SEDS = ["read_ic_mid.sed", "read_ic_missing.sed"]
UNSETTLED = {"read_ic_mid.sed": "xa5", "read_ic_missing.sed": "xb9"}


def state_case(text, case, past):
    """Return the bench with one state node pulled 1 mV past or inside its window from 100 ns"""
    node, rail, sign = STATES[case]
    value = rail + sign * (STATE_WINDOW + (NEAR if past else -NEAR))
    return forced(text, node, rail, value, "100n", "10n")


def precharge_case(text, past):
    """Return the bench with RBLA pulled 1 mV past or inside the precharge window from 12 ns to 20 ns"""
    value = VDD - PRECHARGE_WINDOW + (-NEAR if past else NEAR)
    return forced(text, "rbla", VDD, value, "12n", "3n", stop="20n")


@pytest.fixture(scope="module")
def deck(built):
    """Return the read bench that make benches built"""
    return built / "build/benches/read.spice"


@pytest.fixture(scope="module")
def cases(built, deck, tmp_path_factory, pytestconfig):
    """Run the nominal bench and every case of this module, two at a time"""
    text = deck.read_text()
    jobs = {"nominal": (text, {}, FIGURES), "swapped": (text, {"sel_a": 0}, FIGURES),
            "both_swapped": (text, {"sel_a": 0, "sel_b": 1}, FIGURES),
            "loaded": (with_lines(text, [f"cload_a RBLA 0 {LOAD}", f"cload_b RBLB 0 {LOAD}"]), {}, FIGURES),
            "current": (read_current_deck(), {}, ["q_v", "qb_v", "read_na"])}
    for case in SEDS:
        edited = sed(built, case, deck)
        assert edited != text, f"{case} changed nothing in the bench"
        jobs[case] = (edited, {}, FIGURES)
    for case in STATES:
        for past in (True, False):
            jobs[f"{case}_{'past' if past else 'inside'}"] = (state_case(text, case, past), {}, FIGURES)
    for past in (True, False):
        jobs[f"precharge_{'past' if past else 'inside'}"] = (precharge_case(text, past), {}, FIGURES)

    def one(job):
        edited, params, expect = job
        try:
            return run_bench(built, edited, params, expect)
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
                print(f"\n  read case {done} of {len(jobs)}: {case} {verdict}", end="", flush=True)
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


def test_bench_prints_swing(cases, report):
    figures = accepted(cases, "nominal").figures
    report(f"read at tt: droop_a_mv {figures['droop_a_mv']:.2f}, droop_b_mv {figures['droop_b_mv']:.2f}, "
           f"swing_mv {figures['swing_mv']:.2f}")

    # Check the swing is the difference of the droops and column A falls
    assert figures["swing_mv"] == pytest.approx(figures["droop_a_mv"] - figures["droop_b_mv"], abs=1e-3)
    assert 50 < figures["droop_a_mv"] < VDD * 1e3
    assert abs(figures["droop_b_mv"]) < 20


def test_swing_by_second_reading(cases, report):
    result = accepted(cases, "nominal")
    wave = waveform(result.folder / "read.txt")

    # Find the RWL edge and read both bitlines 200 ns later
    edge = crossing(wave["time"], wave["v(rwl_sel)"], HALF, falling=False)
    strobe = edge + STROBE
    own = {name: float(np.interp(strobe, wave["time"], wave[f"v({name})"])) for name in ("rbla", "rblb")}
    own_mv = 1e3 * (own["rblb"] - own["rbla"])
    report(f"RWL edge {edge * 1e9:.3f} ns, swing from the waveform {own_mv:.3f} mV, "
           f"bench {result.figures['swing_mv']:.3f} mV")
    assert edge == pytest.approx(RWL_EDGE, abs=0.05e-9)
    assert result.figures["swing_mv"] == pytest.approx(own_mv, abs=0.5)


def test_swing_against_hand_calculation(cases, report):
    current = accepted(cases, "current").figures
    loaded = accepted(cases, "loaded").figures
    assert current["q_v"] > 0.9 * VDD and current["qb_v"] < 0.1 * VDD

    # Discharge the known load by the read current for 200 ns
    hand_mv = 1e3 * current["read_na"] * 1e-9 * STROBE / LOAD
    report(f"read current {current['read_na']:.3f} nA, hand swing on {LOAD * 1e15:.0f} fF "
           f"{hand_mv:.2f} mV, bench {loaded['swing_mv']:.2f} mV")
    assert loaded["swing_mv"] == pytest.approx(hand_mv, rel=HAND_TOLERANCE)


def test_swapped_data_gives_negative_swing(cases, report):
    figures = accepted(cases, "swapped").figures
    report(f"column A selected cell holding 0: droop_a_mv {figures['droop_a_mv']:.3f}, "
           f"droop_b_mv {figures['droop_b_mv']:.3f}, swing_mv {figures['swing_mv']:.3f}")
    assert figures["swing_mv"] < 0

    # Swap both selected cells and expect the nominal swing turned over
    nominal = accepted(cases, "nominal").figures["swing_mv"]
    both = accepted(cases, "both_swapped").figures["swing_mv"]
    report(f"both selected cells swapped: swing_mv {both:.2f} against {nominal:.2f}")
    assert both == pytest.approx(-nominal, abs=5)


@pytest.mark.parametrize("case", SEDS)
def test_unsettled_cell_is_refused(cases, report, case):
    error = refusal(cases, case)
    report(f"{case}: refused with: {error}")
    assert f"read state check failed because {UNSETTLED[case]} did not hold its data" in error.log
    assert "swing_mv" not in spice.figures(error.log)


@pytest.mark.parametrize("case", STATES)
def test_state_window(cases, report, case):
    inside = accepted(cases, f"{case}_inside")
    error = refusal(cases, f"{case}_past")
    node = STATES[case][0]
    report(f"{node} 1 mV inside its window: swing_mv {inside.figures['swing_mv']:.2f}; "
           f"1 mV past: refused with: {error}")
    assert f"read state check failed because {node.split('.')[0]} did not hold its data" in error.log


def test_precharge_window(cases, report):
    inside = accepted(cases, "precharge_inside")
    error = refusal(cases, "precharge_past")
    start = inside.figures["rbl_a_start_v"]
    report(f"RBLA held {(VDD - start) * 1e3:.2f} mV below VDD: swing_mv {inside.figures['swing_mv']:.2f}; "
           f"1 mV past the window: refused with: {error}")
    assert VDD - start == pytest.approx(PRECHARGE_WINDOW - NEAR, abs=0.2e-3)
    assert "read precharge check failed because an RBL sat" in error.log
