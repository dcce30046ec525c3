"""Tail model and crave yield"""

import csv
import subprocess
import sys

import numpy as np
import pytest

from crave import batch, cli, sizing, spice, tail


def model(mean, sigma):
    """A tail model with a given SNM-high distribution"""
    return tail.TailModel(tail.Normal(mean, sigma, 40))


def test_quantile_against_hand_calculation():
    # Take 1 - sqrt(0.99) = 0.0050126, and from the normal table Phi(-2.57) = 0.005085 and
    # Phi(-2.58) = 0.004940, so Phi^-1(0.0050126) = -2.57499 and the 1% quantile is 74.250 mV.
    assert model(100, 10).quantile(0.01) == pytest.approx(74.250, abs=0.01)
    assert model(100, 10).quantile(0.01) < tail.normal_quantile(tail.Normal(100, 10, 40), 0.01)
    for p in (0, 1, -0.1, 1.5):
        with pytest.raises(tail.TailError):
            model(100, 10).quantile(p)


def test_fit_recovers_known_normal(report):
    values = np.random.default_rng(7).normal(150.0, 8.0, 400)
    found = tail.fit(values)
    report(f"400 draws of N(150, 8): mean {found.mean:.3f}, sigma {found.sigma:.3f}")

    # Allow three standard errors of each estimate
    assert found.mean == pytest.approx(150.0, abs=3 * 8.0 / np.sqrt(400))
    assert found.sigma == pytest.approx(8.0, abs=3 * 8.0 / np.sqrt(2 * 399))


def test_failure_just_past_the_limit():
    fitted = model(160, 8)
    edge = fitted.quantile(1e-4)
    assert tail.failure(fitted, edge - 0.01) < 1e-4 < tail.failure(fitted, edge + 0.01)
    assert tail.failure(fitted, edge) == pytest.approx(1e-4, rel=1e-6)
    assert tail.array_yield(fitted, edge, 100) == pytest.approx((1 - 1e-4) ** 100, rel=1e-9)
    assert tail.failure(fitted, 25) > 0
    with pytest.raises(tail.TailError):
        tail.array_yield(fitted, edge, 0)


def test_smaller_lobe_in_both_orders():
    high = [150.0, 120.0, 140.0]
    low = [130.0, 160.0, 140.0]
    assert list(tail.smaller(high, low)) == [130.0, 120.0, 140.0]
    assert list(tail.smaller(low, high)) == [130.0, 120.0, 140.0]
    with pytest.raises(tail.TailError):
        tail.smaller(high, low[:2] + [1.0, 2.0])


@pytest.mark.parametrize("values", [[150.0, 151.0], [150.0] * 10, ["150", "wide", "152"], [150.0, np.nan, 151.0],
                                    []])
def test_bad_samples_fail(values):
    with pytest.raises(tail.TailError):
        tail.fit(values)


def test_order_statistic_bounds():
    # Count the samples under the true 1% quantile, binomial with n = 1000 and p = 0.01
    lower, upper = tail.order_bounds(1000, 0.01)
    assert (lower, upper) == (4, 18)
    values = np.arange(1, 1001, dtype=float)
    assert tail.interval(values, 0.01)[:2] == (4.0, 18.0)


def test_missing_or_garbled_curves_fail(tmp_path):
    with pytest.raises(batch.BatchError):
        batch.read_curves(tmp_path / "none.txt", 2)
    (tmp_path / "short.txt").write_text(" 0.0 0.4 0.0 0.4\n 0.001 0.4 0.001 0.4\n")
    with pytest.raises(batch.BatchError):
        batch.read_curves(tmp_path / "short.txt", 3)
    (tmp_path / "garbled.txt").write_text(" 0.0 0.4\n 0.001 high\n")
    with pytest.raises(ValueError):
        batch.read_curves(tmp_path / "garbled.txt", 1)


def test_batched_deck_matches_the_hold_bench(built, tmp_path, report):
    # Run two cells without mismatch, each of which must equal the lone hold bench
    result = spice.run(batch.deck(2, 0.4), corner="tt", cells=[batch.NETLIST], folder=tmp_path,
                       expect=["cells"])
    high, low = batch.lobes_of(result.folder, 2)
    bench = spice.run(sizing.HOLD, corner="tt", params={"vdd": 0.4}, cells=[batch.NETLIST], folder=tmp_path)
    from crave import post
    alone = post.hold(bench.folder)
    report(f"batched nominal cells: high {high} low {low}, hold bench high {alone['snm_high_mv']:.2f} "
           f"low {alone['snm_low_mv']:.2f} mV")
    assert high == pytest.approx([alone["snm_high_mv"]] * 2, abs=0.5)
    assert low == pytest.approx([alone["snm_low_mv"]] * 2, abs=0.5)


def test_too_few_runs_fail(report):
    done = subprocess.run([sys.executable, "-m", "crave.cli", "yield", "--runs", "2"], capture_output=True,
                          text=True, cwd=sizing.ROOT)
    report(f"crave yield --runs 2: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0 and "at least 3" in done.stderr and "running" not in done.stdout


def test_forty_sample_fit_at_tt(built, tmp_path, capsys, report):
    code = cli.main(["yield", "--runs", "40", "--seed", "1", "--out", str(tmp_path)])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print("\n" + printed)
    assert code == 0

    # Check the printed quantile against the samples written
    with open(tmp_path / "yield_samples.csv") as handle:
        rows = [row for row in csv.DictReader(handle) if row["kind"] == "short"]
    assert len(rows) == 40
    high = np.array([float(row["snm_high_mv"]) for row in rows])
    low = np.array([float(row["snm_low_mv"]) for row in rows])
    assert len(set(high.round(3))) > 30
    predicted = tail.tail_model(high).quantile(0.01)
    assert f"tail model {predicted:.2f} mV" in printed
    assert np.min(np.minimum(high, low)) - 40 < predicted < np.median(np.minimum(high, low))
    assert (tmp_path / "yield_histogram.png").is_file()
    report(f"40-sample fit at tt, 0.4 V: predicted 1% quantile {predicted:.2f} mV")
