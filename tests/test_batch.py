"""Batched write and retention runs"""

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from crave import batch, post, spice

VDD = 0.5
WRITE = "build/benches/write.spice"
DRV = "build/benches/drv.spice"


def bench_write(root, corner, seed=None):
    result = spice.run(root / WRITE, corner=corner, params={"vdd": VDD}, cells=[batch.NETLIST],
                       mismatch=seed is not None, seed=seed, expect=["wtm_mv"])
    return result.figures["wtm_mv"]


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
    report(f"{corner}: batched write {write.values} mV against the bench's {alone_write:.3f} mV, "
           f"batched drv {drv.values} mV against the bench's {alone_drv:.3f} mV")
    assert not write.reasons and not drv.reasons
    assert write.values == pytest.approx([alone_write] * 2, abs=1.0)
    assert drv.values == pytest.approx([alone_drv] * 2, abs=1.0)


def test_first_sample_matches_the_bench_with_its_seed(built, tmp_path, report):
    # Draw the first cell of a deck as the lone bench draws its cell with the same seed
    with ThreadPoolExecutor(max_workers=2) as pool:
        write = pool.submit(batched, "write", 3, "fs_hot", 2, tmp_path)
        drv = pool.submit(batched, "drv", 3, "sf_cold", 2, tmp_path)
        alone_write = pool.submit(bench_write, built, "fs_hot", 2)
        alone_drv = pool.submit(bench_drv, built, "sf_cold", 2)
        write, drv, alone_write, alone_drv = (job.result() for job in (write, drv, alone_write, alone_drv))
    report(f"seed 2: batched write at fs_hot {write.values} mV, bench {alone_write:.3f} mV; "
           f"batched drv at sf_cold {drv.values} mV, bench {alone_drv:.3f} mV")
    assert write.values[0] == pytest.approx(alone_write, abs=1.0)
    assert drv.values[0] == pytest.approx(alone_drv, abs=1.0)

    # Check that the other cells drew mismatch of their own
    assert np.all(np.abs(np.diff(write.values)) > 0.1) and np.all(np.abs(np.diff(drv.values)) > 0.1)


def curve(held, bitline, low=0.0):
    return np.asarray(held, float), np.full(len(held), low), np.asarray(bitline, float)


def test_trip_at_the_first_turn():
    # Turn at a bitline of 40 mV while the held node is still above VDD/2
    high, low, bitline = curve([0.50, 0.48, 0.40, 0.35, 0.30, 0.25], [0.55, 0.30, 0.10, 0.04, 0.06, 0.10])
    assert batch.trip(high, low, bitline, VDD) == (0.04, None)


def test_trip_where_the_held_node_passes_half():
    high, low, bitline = curve([0.50, 0.40, 0.30, 0.20], [0.45, 0.30, 0.20, 0.10])
    level, reason = batch.trip(high, low, bitline, VDD)
    assert reason is None and level == pytest.approx(0.15)


def test_trip_starts_where_the_bitline_comes_down_to_vdd():
    # Skip the top points, whose bitline lies above VDD, and a later turn above VDD/2 sets the trip
    high, low, bitline = curve([0.50, 0.49, 0.47, 0.40, 0.35, 0.30], [0.80, 0.60, 0.45, 0.20, 0.25, 0.30])
    assert batch.trip(high, low, bitline, VDD) == (0.20, None)


@pytest.mark.parametrize("held, low, says", [
    ([0.44, 0.40, 0.30, 0.20], 0.0, "intended state"),
    ([0.50, 0.40, 0.30, 0.20], 0.11, "intended state"),
])
def test_trip_refuses_a_wrong_start(held, low, says):
    high, lows, bitline = curve(held, [0.45, 0.30, 0.20, 0.10], low)
    level, reason = batch.trip(high, lows, bitline, VDD)
    assert level is None and says in reason


def test_trip_just_past_the_start_window():
    # Accept a held node just above 90% of VDD and a low node just under 20%
    high, low, bitline = curve([0.4501, 0.40, 0.30, 0.20], [0.45, 0.30, 0.20, 0.10], 0.0999)
    assert batch.trip(high, low, bitline, VDD)[1] is None


def test_trip_below_the_sweep_bottom_is_no_write():
    # Pass VDD/2 at a bitline of -310 mV, then at -290 mV
    high, low, bitline = curve([0.50, 0.40, 0.30, 0.20], [0.45, 0.0, -0.25, -0.37])
    level, reason = batch.trip(high, low, bitline, VDD)
    assert level is None and "did not write" in reason
    high, low, bitline = curve([0.50, 0.40, 0.30, 0.20], [0.45, 0.0, -0.25, -0.33])
    assert batch.trip(high, low, bitline, VDD) == (pytest.approx(-0.29), None)


def test_trip_without_a_start_fails():
    high, low, bitline = curve([0.50, 0.40], [0.60, 0.55])
    assert "never comes down" in batch.trip(high, low, bitline, VDD)[1]


def test_worse_side_in_both_orders(tmp_path):
    # Write a left and a right curve for two cells, the first weaker on the left and the second on the right
    held = np.array([0.50, 0.40, 0.30, 0.20])
    columns = {"left": [(held, held * 0, [0.45, 0.30, 0.20, 0.10]), (held, held * 0, [0.45, 0.30, 0.10, 0.00])],
               "right": [(held, held * 0, [0.45, 0.30, 0.10, 0.00]), (held, held * 0, [0.45, 0.30, 0.20, 0.10])]}
    for side, cells in columns.items():
        rows = []
        for index in range(4):
            row = []
            for high, low, bitline in cells:
                q, qb = (high, low) if side == "left" else (low, high)
                left, right = (bitline, held * 0 + VDD) if side == "left" else (held * 0 + VDD, bitline)
                for value in (q[index], qb[index], left[index], right[index]):
                    row += [0.5 - index * 0.1, value]
            rows.append(" ".join(f"{value:.6e}" for value in row))
        (tmp_path / f"{side}.txt").write_text("\n".join(rows) + "\n")
    found = batch.trips_of(tmp_path, 2, VDD)
    assert not found.reasons
    assert found.values == pytest.approx([50.0, 50.0])


def test_missing_or_garbled_write_files_fail(tmp_path):
    with pytest.raises(batch.BatchError):
        batch.trips_of(tmp_path, 1, VDD)
    (tmp_path / "left.txt").write_text("0.5 0.5 0.5 0.0 0.5 0.5\n")
    with pytest.raises(batch.BatchError):
        batch.trips_of(tmp_path, 1, VDD)
    (tmp_path / "left.txt").write_text("0.5 0.5 0.5 x 0.5 0.5 0.5 0.5\n")
    with pytest.raises(ValueError):
        batch.trips_of(tmp_path, 1, VDD)


def test_bistable_needs_negative_then_positive():
    threshold = batch.CURRENT_THRESHOLD
    assert batch.bistable(np.array([-2, -1, 0, 1, 2]) * 10 * threshold)
    assert not batch.bistable(np.array([2, 1, 0, -1, -2]) * 10 * threshold)
    assert not batch.bistable(np.array([-2, -1, 0.5, 0.9]) * threshold)
    assert batch.bistable(np.array([-1.1, 0.0, 1.1]) * threshold)


def test_fine_plan_refines_each_cell_below_its_own_rise():
    plan = batch.fine_plan({"vdd": [260, 20, 0], "vss": [100, 40, 60]})
    vdd_steps = [step for step in plan if step.level == "vdd" and step.tag != "check"]
    assert [step.supplies[0] for step in vdd_steps] == pytest.approx([0.260, 0.255, 0.250, 0.245, 0.240, 0.235])
    assert all(step.supplies[1] == step.supplies[2] == post.HIGHEST_MV * 1e-3 for step in vdd_steps)
    vss = [step.supplies[1] for step in plan if step.level == "vss"]
    assert vss == pytest.approx([0.040, 0.035, 0.030, 0.025, 0.020, post.HIGHEST_MV * 1e-3])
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
