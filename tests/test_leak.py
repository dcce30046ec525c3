"""Leakage bench of crave8t"""

import re
import subprocess

import pytest

from crave import spice

VDD = 0.35
LOW = 0.1 * VDD
HIGH = 0.9 * VDD
TOLERANCE = 0.03
STEP = 0.25e-3
FIGURES = ["q0_v", "qb0_v", "q1_v", "qb1_v", "i0_pa", "i1_pa", "leak_pa"]


def run_bench(root, deck):
    """Run a leak deck at tt, 27 C and 0.35 V on the schematic"""
    return spice.run(deck, corner="tt", temp=27, params={"vdd": VDD},
                     cells=[root / "build/netlist/crave8t.spice"], expect=FIGURES)


def with_lines(root, extra):
    """Return the bench's text with lines added after its title"""
    lines = (root / "build/benches/leak.spice").read_text().splitlines()
    return "\n".join(lines[:1] + extra + lines[1:]) + "\n"


def states(figures):
    """Format the stored states of a run"""
    return ", ".join(f"{name} {figures[name]:.4g} V" for name in FIGURES[:4] if name in figures)


@pytest.fixture(scope="module")
def nominal(built):
    """Run the bench once for the tests of this module"""
    return run_bench(built, built / "build/benches/leak.spice").figures


def test_bench_prints_worse_state(nominal, report):
    figures = nominal
    report(f"leak at tt: {states(figures)}")
    report(f"leak at tt: i0 {figures['i0_pa']:.4f} pA, i1 {figures['i1_pa']:.4f} pA, "
           f"leak_pa {figures['leak_pa']:.4f} pA")

    # Check the states and the pick of the worse one
    assert figures["q0_v"] < LOW and figures["qb0_v"] > HIGH
    assert figures["q1_v"] > HIGH and figures["qb1_v"] < LOW
    assert figures["i0_pa"] > 0 and figures["i1_pa"] > 0
    assert figures["leak_pa"] == max(figures["i0_pa"], figures["i1_pa"])


def test_ic_only_is_refused(built, report):
    # Build the case from the bench
    done = subprocess.run(["sed", "-f", str(built / "tests/cases/leak_ic_only.sed"),
                           str(built / "build/benches/leak.spice")],
                          capture_output=True, text=True, check=True)
    deck = done.stdout
    assert not [line for line in deck.splitlines() if line.startswith(".nodeset")]
    assert ".ic v(xdut0.q)=0" in deck and ".ic v(xdut1.q)={vdd}" in deck

    # Expect the state check to void the run
    with pytest.raises(spice.SpiceError) as refusal:
        run_bench(built, deck)
    printed = spice.figures(refusal.value.log)
    report(f"leak with .ic only: {states(printed)}, i0 {printed['i0_pa']:.3f} pA, "
           f"i1 {printed['i1_pa']:.3f} pA, refused with: {refusal.value}")
    assert "exited with 1" in str(refusal.value)
    assert "leak state check failed" in refusal.value.log
    assert "leak_pa" not in printed


# Force one inner node just past or just inside the 10% state window
CASES = {
    "q0_just_past": ({"xdut0.q": LOW + 1e-3}, False),
    "qb0_just_past": ({"xdut0.qb": HIGH - 1e-3}, False),
    "q1_just_past": ({"xdut1.q": HIGH - 1e-3}, False),
    "qb1_just_past": ({"xdut1.qb": LOW + 1e-3}, False),
    "all_just_inside": ({"xdut0.q": LOW - 1e-3, "xdut0.qb": HIGH + 1e-3,
                         "xdut1.q": HIGH + 1e-3, "xdut1.qb": LOW - 1e-3}, True),
}


@pytest.mark.parametrize("case", CASES)
def test_state_window(built, report, case):
    forced, accepted = CASES[case]
    extra = []
    for index, (node, value) in enumerate(forced.items()):
        extra += [f"vforce{index} force{index} 0 {value}", f"rforce{index} force{index} {node} 1m"]
    deck = with_lines(built, extra)
    if accepted:
        result = run_bench(built, deck)
        report(f"{case}: accepted, {states(result.figures)}")
        return
    with pytest.raises(spice.SpiceError) as refusal:
        run_bench(built, deck)
    report(f"{case}: refused, {states(spice.figures(refusal.value.log))}")
    assert "leak state check failed" in refusal.value.log


# Load one cell's WBL with 1 TOhm, which adds 0.35 pA to that cell alone
@pytest.mark.parametrize("loaded", [0, 1])
def test_worse_state_in_both_orders(built, report, loaded):
    result = run_bench(built, with_lines(built, [f"rload WBL{loaded} 0 1e12"]))
    figures = result.figures
    report(f"WBL{loaded} loaded: i0 {figures['i0_pa']:.4f} pA, i1 {figures['i1_pa']:.4f} pA, "
           f"leak_pa {figures['leak_pa']:.4f} pA")
    other = 1 - loaded
    assert figures[f"i{loaded}_pa"] > figures[f"i{other}_pa"]
    assert figures["leak_pa"] == figures[f"i{loaded}_pa"]


def devices(netlist):
    """Read name, pins, model and sizes of each device of the cell netlist"""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            pins = dict(zip("dgsb", words[1:5]))
            found.append((words[0][1:].lower(), pins, words[5], " ".join(words[6:])))
    return found


def rails(q):
    """Node voltages of the cell holding Q = q, all but RX"""
    return {"Q": q, "QB": VDD - q, "VDD": VDD, "WBL": VDD, "WBLB": VDD, "RBL": VDD,
            "VSS": 0.0, "WWL": 0.0, "RWL": 0.0}


def hand_deck(cell):
    """Write a deck of lone devices at the terminal voltages of both states

    Each device sits on its own sources. The terminals on RX hang from one swept source
    through their own ammeters, and the stack's middle node is where their currents cancel.
    """
    lines = ["* crave8t device currents in hold"]
    # Start the sweep below 0 V, because meas finds no crossing in the first step
    control = [".control", f"dc vrx {-4 * STEP} {VDD} {STEP}"]
    for state, q in ((0, 0.0), (1, VDD)):
        voltages = rails(q)
        middle = []
        measures = []
        for name, pins, model, sizes in cell:
            nodes = {pin: f"n{state}_{name}_{pin}" for pin in pins}
            lines.append(f"x{state}_{name} {' '.join(nodes.values())} {model} {sizes}")
            high = []
            for pin, net in pins.items():
                source = f"v{state}_{name}_{pin}"
                if net == "RX":
                    lines.append(f"{source} {nodes[pin]} rx 0")
                    middle.append(f"i({source})")
                    continue
                lines.append(f"{source} {nodes[pin]} 0 {voltages[net]}")
                if voltages[net] == VDD:
                    high.append(f"i({source})")
            if high:
                measures += [f"let s{state}_{name} = -({' + '.join(high)})",
                             f"meas dc s{state}_{name}_a find s{state}_{name} when rx{state}_sum=0"]
        control += [f"let rx{state}_sum = {' + '.join(middle)}",
                    f"meas dc rx{state}_v when rx{state}_sum=0"] + measures
    lines += ["vrx rx 0 0"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_bench_matches_hand_sum(built, nominal, report):
    cell = devices(built / "build/netlist/crave8t.spice")
    assert [name for name, *_ in cell] == ["mpl", "mnl", "mpr", "mnr", "mal", "mar", "mrg", "mra"]

    # Take the device currents at the rails
    expect = ["rx0_v", "rx1_v"] + [f"s{state}_{name}_a" for state in (0, 1)
                                   for name in ("mpl", "mnl", "mpr", "mnr", "mal", "mar", "mra")]
    hand = spice.run(hand_deck(cell), corner="tt", temp=27, expect=expect).figures
    sums = []
    for state in (0, 1):
        parts = {name[3:-2]: value * 1e12 for name, value in hand.items()
                 if name.startswith(f"s{state}_")}
        sums.append(sum(parts.values()))
        listing = ", ".join(f"{name} {value:.4f}" for name, value in parts.items())
        report(f"hand sum Q={state}: RX {hand[f'rx{state}_v'] * 1e3:.3f} mV, "
               f"from VDD-level terminals in pA: {listing}, total {sums[state]:.4f} pA")

    # Compare with the bench
    totals = [nominal["i0_pa"], nominal["i1_pa"]]
    for state in (0, 1):
        report(f"Q={state}: bench {totals[state]:.4f} pA, hand sum {sums[state]:.4f} pA, "
               f"ratio {totals[state] / sums[state]:.4f}")
        assert totals[state] == pytest.approx(sums[state], rel=TOLERANCE)

    # Tell the states apart where the sums allow it
    spread = abs(sums[0] - sums[1]) / min(sums)
    if spread > 3 * TOLERANCE:
        assert totals[1] != pytest.approx(sums[0], rel=TOLERANCE)
        assert totals[0] != pytest.approx(sums[1], rel=TOLERANCE)
        report(f"the two hand sums differ by {spread:.0%}, and each misses the other state's bench total")
    else:
        report(f"the two hand sums differ by only {spread:.0%}, too little to tell the states apart")
