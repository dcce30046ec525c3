"""Batched write and retention runs"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from crave import batch, post, sizing, spice

from decks import sed

VDD = 0.5
WRITE = "build/benches/write.spice"
DRV = "build/benches/drv.spice"


def bench_write(root, corner, seed=None):
    result = spice.run(root / WRITE, corner=corner, params={"vdd": VDD}, cells=[batch.NETLIST],
                       mismatch=seed is not None, seed=seed, expect=["wtm_mv", "lift_mv"])
    return result.figures["wtm_mv"], result.figures["lift_mv"]


def bench_drv(root, corner, seed=None):
    result = spice.run(root / DRV, corner=corner, cells=[batch.NETLIST], mismatch=seed is not None, seed=seed)
    return post.drv(result.folder)["drv_mv"]


def batched(kind, cells, corner, seed, folder):
    job = batch.Job(kind, [batch.CELL] * cells, corner, None, VDD, seed, folder, [batch.NETLIST])
    return batch.run_jobs([job], workers=1, say=lambda text: None)[0]


@pytest.mark.parametrize("corner", ["tt", "fs_hot"])
def test_nominal_batch_matches_the_benches(built, tmp_path, report, corner):
    # Run two nominal cells of each batch beside the lone bench
    with ThreadPoolExecutor(max_workers=2) as pool:
        write = pool.submit(batched, "write", 2, corner, None, tmp_path)
        drv = pool.submit(batched, "drv", 2, corner, None, tmp_path)
        alone_write = pool.submit(bench_write, built, corner)
        alone_drv = pool.submit(bench_drv, built, corner)
        write, drv, alone_write, alone_drv = (job.result() for job in (write, drv, alone_write, alone_drv))
    alone_write, alone_lift = alone_write
    report(f"{corner}: batched write {write.values} mV against the bench's {alone_write:.3f} mV, "
           f"batched lift {write.lift} mV against the bench's {alone_lift:.3f} mV, "
           f"batched drv {drv.values} mV against the bench's {alone_drv:.3f} mV")
    assert not write.reasons and not drv.reasons
    assert write.values == pytest.approx([alone_write] * 2, abs=1.0)
    assert write.lift == pytest.approx([alone_lift] * 2, abs=0.1)
    assert drv.values == pytest.approx([alone_drv] * 2, abs=1.0)


def test_first_sample_matches_the_bench_with_its_seed(built, tmp_path, report):
    # Draw the first cell of a deck as the lone bench draws its cell with the same seed
    with ThreadPoolExecutor(max_workers=2) as pool:
        write = pool.submit(batched, "write", 3, "fs_hot", 2, tmp_path)
        drv = pool.submit(batched, "drv", 3, "sf_cold", 2, tmp_path)
        alone_write = pool.submit(bench_write, built, "fs_hot", 2)
        alone_drv = pool.submit(bench_drv, built, "sf_cold", 2)
        write, drv, alone_write, alone_drv = (job.result() for job in (write, drv, alone_write, alone_drv))
    alone_write, alone_lift = alone_write
    report(f"seed 2: batched write at fs_hot {write.values} mV, bench {alone_write:.3f} mV; "
           f"batched lift {write.lift} mV, bench {alone_lift:.3f} mV; "
           f"batched drv at sf_cold {drv.values} mV, bench {alone_drv:.3f} mV")
    assert write.values[0] == pytest.approx(alone_write, abs=1.0)
    assert write.lift[0] == pytest.approx(alone_lift, abs=0.1)
    assert drv.values[0] == pytest.approx(alone_drv, abs=1.0)

    # Check that the other cells drew mismatch of their own
    assert np.all(np.abs(np.diff(write.values)) > 0.1) and np.all(np.abs(np.diff(drv.values)) > 0.1)


def curve(held, bitline):
    return np.asarray(held, float), np.asarray(bitline, float)


def test_trip_at_the_first_turn():
    # Turn at a bitline of 40 mV while the held node is still above VDD/2
    high, bitline = curve([0.50, 0.48, 0.40, 0.35, 0.30, 0.25], [0.55, 0.30, 0.10, 0.04, 0.06, 0.10])
    assert batch.trip(high, bitline, VDD) == (0.04, None)


def test_trip_where_the_held_node_passes_half():
    high, bitline = curve([0.50, 0.40, 0.30, 0.20], [0.45, 0.30, 0.20, 0.10])
    level, reason = batch.trip(high, bitline, VDD)
    assert reason is None and level == pytest.approx(0.15)


def test_trip_starts_where_the_bitline_comes_down_to_vdd():
    # Skip the top points, whose bitline lies above VDD, and a later turn above VDD/2 sets the trip
    high, bitline = curve([0.50, 0.49, 0.47, 0.40, 0.35, 0.30], [0.80, 0.60, 0.45, 0.20, 0.25, 0.30])
    assert batch.trip(high, bitline, VDD) == (0.20, None)


def test_trip_below_the_sweep_bottom_is_no_write():
    # Pass VDD/2 at a bitline of -310 mV, then at -290 mV
    high, bitline = curve([0.50, 0.40, 0.30, 0.20], [0.45, 0.0, -0.25, -0.37])
    level, reason = batch.trip(high, bitline, VDD)
    assert level is None and "did not write" in reason
    high, bitline = curve([0.50, 0.40, 0.30, 0.20], [0.45, 0.0, -0.25, -0.33])
    assert batch.trip(high, bitline, VDD) == (pytest.approx(-0.29), None)


def test_trip_without_a_start_fails():
    high, bitline = curve([0.50, 0.40], [0.60, 0.55])
    assert "never comes down" in batch.trip(high, bitline, VDD)[1]


def forced(levels):
    """Return a hand-made forcing sweep from -10 mV to VDD + 10 mV in 1 mV steps and a current with zeros at levels"""
    sweep = np.round(np.arange(-10e-3, VDD + 10.5e-3, 1e-3), 6)
    return sweep, -1e-9 * np.prod([sweep - level for level in levels], axis=0)


def test_trip_zeros_of_the_forcing_current():
    # Interpolate zeros between the points, and count a touch from above twice and one from below not at all, as meas does
    assert batch.zeros(*forced([0.0305, 0.2495, 0.4995])) == pytest.approx([0.0305, 0.2495, 0.4995], abs=5e-6)
    sweep = np.round(np.arange(0.0, 0.5005, 1e-3), 6)
    assert batch.zeros(sweep, (sweep - 0.25) ** 2) == pytest.approx([0.25, 0.25])
    assert len(batch.zeros(sweep, -(sweep - 0.25) ** 2)) == 0


def test_trip_first_state_where_the_curve_comes_down_to_vdd():
    held, low, bitline = (np.array(values) for values in ([0.50, 0.49, 0.48], [0.02, 0.03, 0.04], [0.60, 0.40, 0.30]))
    assert batch.first_state(held, low, bitline, VDD) == pytest.approx((0.495, 0.025))
    assert batch.first_state(held, low, bitline - 0.2, VDD) == pytest.approx((0.50, 0.02))
    assert batch.first_state(held, low, bitline + 0.3, VDD) is None


# Levels of Q and QB at the equilibria of a cell at the start bias, from the bottom up
LEVELS_Q = [0.030, 0.250, 0.499]
LEVELS_QB = [0.030, 0.249, 0.499]


@pytest.mark.parametrize("side", ["left", "right"])
def test_trip_start_held_beyond_the_trip(side):
    assert batch.held_start(side, (0.499, 0.030), LEVELS_Q, LEVELS_QB) == (pytest.approx(0.030), None)


def test_trip_start_accepts_a_lifted_low_node_that_holds():
    # Lift the low node to 150 mV, well short of the trip at 249 mV, which a window of 20% of VDD refused
    lifted = batch.held_start("left", (0.480, 0.150), [0.030, 0.250, 0.480], [0.150, 0.249, 0.499])
    assert lifted == (pytest.approx(0.150), None)


@pytest.mark.parametrize("first, levels_q, levels_qb, says", [
    ((0.030, 0.499), LEVELS_Q, LEVELS_QB, "did not start with its data held"),
    ((0.030, 0.499), [0.030], [0.499], "one equilibrium"),
    ((0.250, 0.249), LEVELS_Q, LEVELS_QB, "did not start with its data held"),
    ((0.499, 0.030), LEVELS_Q[1:], LEVELS_QB[1:], "even count"),
    ((0.499, 0.030), LEVELS_Q, LEVELS_QB[1:], "3 zeros of the forcing current of Q and 2 of QB"),
    (None, LEVELS_Q, LEVELS_QB, "never comes down"),
])
def test_trip_start_refused(first, levels_q, levels_qb, says):
    # Refuse a cell that flipped before the sweep, one with no other state, one at the metastable point and broken sweeps
    lifted, reason = batch.held_start("left", first, levels_q, levels_qb)
    assert lifted is None and says in reason


@pytest.mark.parametrize("node", ["high", "low"])
@pytest.mark.parametrize("margin, holds", [(0.1e-3, True), (-0.1e-3, False)])
@pytest.mark.parametrize("side", ["left", "right"])
def test_trip_start_against_the_tolerance(side, node, margin, holds):
    # Hand the start 0.1 mV more or less than the tolerance on one node, and plenty on the other
    gap = batch.START_TOLERANCE + margin
    trip_high, trip_low = (LEVELS_Q[1], LEVELS_QB[1]) if side == "left" else (LEVELS_QB[1], LEVELS_Q[1])
    first = (trip_high + gap, 0.030) if node == "high" else (0.499, trip_low - gap)
    lifted, reason = batch.held_start(side, first, LEVELS_Q, LEVELS_QB)
    assert (reason is None) == holds, reason
    assert lifted == (pytest.approx(first[1]) if holds else None)


def test_trip_start_of_a_tristable_cell():
    # Judge each side against the unstable equilibrium next to its held state, not the middle one
    levels_q, levels_qb = [0.027, 0.138, 0.245, 0.336, 0.4996], [0.020, 0.133, 0.201, 0.343, 0.4996]
    assert batch.held_start("left", (0.4996, 0.020), levels_q, levels_qb)[1] is None
    assert batch.held_start("right", (0.4996, 0.027), levels_q, levels_qb)[1] is None
    assert "against a trip at 336.00 mV and 133.00 mV" in batch.held_start("left", (0.300, 0.150), levels_q, levels_qb)[1]
    assert "against a trip at 343.00 mV and 138.00 mV" in batch.held_start("right", (0.300, 0.150), levels_q, levels_qb)[1]


def side_curve(start, low, depth):
    """Return a hand-made curve of held node, low node and bitline from VDD down to the sweep's bottom

    The bitline comes down to VDD where the held node reaches start, with the low node at
    low there, and dips below VDD, deeper with depth, before it turns.
    """
    held = np.round(np.arange(VDD, batch.BOTTOM_SHARE * VDD - 0.5e-3, -1e-3), 6)
    bitline = VDD + depth * (held - start) * (held - 0.250) * (held - 0.030)
    return held, low + (start - held) * 0.5, bitline


def write_cells(folder, cells):
    """Write the four curve files of a batch from each cell's left and right curves and its forcing levels"""
    for side in ("left", "right"):
        columns = []
        for curves, _ in cells:
            held, low, bitline = curves[side]
            q, qb = (held, low) if side == "left" else (low, held)
            wbl, wblb = (bitline, held * 0 + VDD) if side == "left" else (held * 0 + VDD, bitline)
            for value in (q, qb, wbl, wblb):
                columns += [held, value]
        np.savetxt(folder / f"{side}.txt", np.column_stack(columns), fmt="%.9e")
    for node in ("q", "qb"):
        columns = []
        for _, levels in cells:
            columns += list(forced(levels[node]))
        np.savetxt(folder / f"force_{node}.txt", np.column_stack(columns), fmt="%.9e")


def test_worse_side_in_both_orders(tmp_path):
    # Give the first cell the lower trip on the left and the larger lift on the right, and the second the reverse
    first = ({"left": side_curve(0.499, 0.030, 60.0), "right": side_curve(0.499, 0.040, 50.0)},
             {"q": [0.040, 0.250, 0.499], "qb": [0.030, 0.249, 0.499]})
    second = ({"left": side_curve(0.499, 0.040, 50.0), "right": side_curve(0.499, 0.030, 60.0)},
              {"q": [0.030, 0.250, 0.499], "qb": [0.040, 0.249, 0.499]})
    write_cells(tmp_path, [first, second])
    trips = [{side: batch.trip(held, bitline, VDD)[0] * 1e3 for side, (held, _, bitline) in curves.items()}
             for curves, _ in (first, second)]
    assert trips[0]["left"] < trips[0]["right"] - 10 and trips[1]["right"] < trips[1]["left"] - 10
    found = batch.trips_of(tmp_path, 2, VDD)
    assert not found.reasons
    assert found.values == pytest.approx([trips[0]["left"], trips[1]["right"]])
    assert found.lift == pytest.approx([40.0, 40.0])


def test_trip_lifts_join_across_decks():
    # Keep each deck's lifts in deck order, NaN for a deck that failed before it gave any
    written = batch.Figures(np.array([100.0, np.nan]), {1: "right side did not start"}, np.array([30.0, np.nan]))
    failed = batch.Figures(np.array([np.nan]), {0: "deck failed"})
    for parts, lifts in (([written, failed], [30.0, np.nan, np.nan]), ([failed, written], [np.nan, 30.0, np.nan])):
        joined = batch.join(parts)
        assert joined.lift == pytest.approx(lifts, nan_ok=True)
        assert sorted(joined.reasons) == [index for index, value in enumerate(lifts) if np.isnan(value)]
    assert batch.join([failed, failed]).lift is None


def test_missing_or_garbled_write_files_fail(tmp_path):
    with pytest.raises(batch.BatchError):
        batch.trips_of(tmp_path, 1, VDD)
    (tmp_path / "left.txt").write_text("0.5 0.5 0.5 0.0 0.5 0.5\n")
    with pytest.raises(batch.BatchError):
        batch.trips_of(tmp_path, 1, VDD)
    (tmp_path / "left.txt").write_text("0.5 0.5 0.5 x 0.5 0.5 0.5 0.5\n")
    with pytest.raises(ValueError):
        batch.trips_of(tmp_path, 1, VDD)

    # Refuse whole curves with either forcing sweep missing
    cell = ({"left": side_curve(0.499, 0.030, 50.0), "right": side_curve(0.499, 0.030, 50.0)},
            {"q": LEVELS_Q, "qb": LEVELS_QB})
    for node in ("q", "qb"):
        write_cells(tmp_path, [cell])
        assert not batch.trips_of(tmp_path, 1, VDD).reasons
        (tmp_path / f"force_{node}.txt").unlink()
        with pytest.raises(batch.BatchError):
            batch.trips_of(tmp_path, 1, VDD)


def test_fine_plan_refines_inside_each_cell_bracket():
    plan = batch.fine_plan({"vdd": [(240, 260), (20, 40), None], "vss": [(80, 100), None, (580, 600)]})
    vdd_steps = [step for step in plan if step.level == "vdd" and step.tag != "check"]
    assert [step.supplies[0] for step in vdd_steps] == pytest.approx([0.245, 0.250, 0.255])
    assert [step.supplies[1] for step in vdd_steps] == pytest.approx([0.025, 0.030, 0.035])
    assert all(step.supplies[2] == post.HIGHEST_MV * 1e-3 for step in vdd_steps)
    vss = [step.supplies for step in plan if step.level == "vss"]
    assert [supplies[0] for supplies in vss] == pytest.approx([0.085, 0.090, 0.095])
    assert [supplies[1] for supplies in vss] == pytest.approx([0.6] * 3)
    assert [supplies[2] for supplies in vss] == pytest.approx([0.585, 0.590, 0.595])
    assert plan[-1].tag == "check" and plan[-1].points == 25


def test_cells_must_be_named(tmp_path):
    for cells in (0, [], ["crave8t", "bad name"]):
        with pytest.raises(batch.BatchError):
            batch.names_of(cells)
    with pytest.raises(batch.BatchError):
        batch.run_jobs([batch.Job("read", ["crave8t"], "tt", None, VDD, None, tmp_path, [batch.NETLIST])])
    with pytest.raises(batch.BatchError):
        batch.run_jobs([batch.Job("write", ["crave8t"], "tt", None, VDD, None, tmp_path, [tmp_path / "none"])])


def test_failed_deck_counts_its_cells_as_failed(tmp_path, report):
    # Give ngspice a cell with a device it has no model for
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt crave8t WWL WBL WBLB RWL RBL VDD VSS\nXMPL Q QB VDD VDD nosuchmodel L=0.25 W=0.42\n"
                      ".ends\n")
    job = batch.Job("write", [batch.CELL] * 2, "tt", None, VDD, None, tmp_path, [broken])
    found = batch.run_jobs([job], workers=1, say=report)[0]
    assert np.all(np.isnan(found.values)) and sorted(found.reasons) == [0, 1]
    assert "deck failed" in found.reasons[0]


# Write-capable candidate whose draw 5 at sf_cold stalled Newton at 340 mV in crave search
STALLED = {"pull_up": (0.42, 0.275), "pull_down": (0.84, 0.20), "access": (2.00, 0.40)}
STALLED_STEPS = ("vdd_320", "vdd_340")


def test_retention_deck_converges_where_newton_stalled(built, tmp_path, report):
    netlist = sizing.rewrite(batch.NETLIST, STALLED, tmp_path / "crave8t.spice")
    steps = [step for step in batch.coarse_plan(20) if step.tag in STALLED_STEPS]
    deck = tmp_path / "drv.spice"
    deck.write_text(batch.drv_deck(20, steps))
    names = [batch.CELL] * 20

    def one(text):
        try:
            return batch.run_cells(text, names, "sf_cold", None, 5, tmp_path, [netlist], "sky130")
        except spice.SpiceError as error:
            return error

    # Run the deck as written and without its shunts
    with ThreadPoolExecutor(max_workers=2) as pool:
        shunted, unshunted = pool.map(one, [deck.read_text(), sed(built, "drv_batch_unshunted.sed", deck)])
    report(f"without the shunts: {unshunted}")
    assert isinstance(unshunted, spice.SpiceError) and "transient fallback" in str(unshunted)

    # Check that every cell gives a signed SNM at both supplies
    assert not isinstance(shunted, spice.SpiceError), f"the shunted deck was refused: {shunted}"
    for step in steps:
        signed = [batch.signed(pair) for pair in batch.step_curves(shunted, step, 20)]
        report(f"{step.tag}: signed SNM of 20 cells from {min(signed) * 1e3:.2f} to {max(signed) * 1e3:.2f} mV")
        assert len(signed) == 20 and all(np.isfinite(signed))
