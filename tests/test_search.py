"""Joint sizing search"""

import math

import pytest

from crave import search

CORNERS = ("sf_cold", "fs_hot")

# Meet every row at mean plus or minus 4.2 sigma
PASSING = {"hold": (60.0, 5.0), "drv": (250.0, 15.0), "write": (120.0, 10.0)}


@pytest.fixture(scope="module")
def limits():
    return search.limits()


def entry(pull_up_l, area=11.0, corner="fs_hot", **changed):
    """Return a hand-made entry whose Monte Carlo figures pass except those changed at one corner"""
    made = search.Entry(search.candidate({"pull_up": (0.42, pull_up_l), "pull_down": (0.84, 0.30),
                                          "access": (1.50, 0.30)}), area)
    for name in CORNERS:
        for figure, (mean, sigma) in PASSING.items():
            mean, sigma = changed.get(figure, (mean, sigma)) if name == corner else (mean, sigma)
            made.monte[figure, name] = search.Figure(mean, sigma, 200)
            made.nominal[figure, name] = search.Figure(mean)
    return made


def failing():
    """Return three entries, each just past a different row's limit at one corner"""
    return [
        entry(0.25, corner="sf_cold", hold=(45.0, 4.8)),
        entry(0.30, drv=(260.0, 21.5)),
        entry(0.35, write=(91.5, 10.0)),
    ]


def test_limits_come_from_the_lock(limits):
    assert (limits["hold"].value, limits["hold"].floor) == (25.0, True)
    assert (limits["drv"].value, limits["drv"].floor) == (350.0, False)
    assert (limits["write"].value, limits["write"].floor) == (50.0, True)
    assert (limits["area"].value, limits["area"].floor) == (12.0, False)


def test_limits_of_other_named_rows():
    named = search.limits(rows={"read": "read_swing", "leak": "leakage"})
    assert (named["read"].value, named["read"].floor) == (100.0, True)
    assert (named["leak"].value, named["leak"].floor) == (50.0, False)
    with pytest.raises(search.SearchError, match="no row nosuchrow"):
        search.limits(rows={"missing": "nosuchrow"})


def test_each_failing_candidate_is_just_past_its_row(limits):
    held, drv, write = failing()
    assert held.monte["hold", "sf_cold"].judged(limits["hold"]) == pytest.approx(24.84)
    assert drv.monte["drv", "fs_hot"].judged(limits["drv"]) == pytest.approx(350.3)
    assert write.monte["write", "fs_hot"].judged(limits["write"]) == pytest.approx(49.5)


def test_ranking_picks_none_of_three_failing_candidates(limits):
    assert search.rank(failing(), "monte", limits) == []
    assert search.rank(failing()[::-1], "monte", limits) == []


def test_ranking_picks_the_fourth_that_meets_every_row(limits):
    good = entry(0.40)
    for order in (failing() + [good], [good] + failing()[::-1]):
        assert search.rank(order, "monte", limits) == [good]


def test_area_just_past_its_limit_is_refused(limits):
    assert search.rank([entry(0.40, area=12.01)], "monte", limits) == []
    assert len(search.rank([entry(0.40, area=12.0)], "monte", limits)) == 1


def test_worst_corner_in_both_orders(limits):
    # Put the weaker write at the first corner, then at the second
    for corner in CORNERS:
        made = entry(0.40, corner=corner, write=(70.0, 2.0))
        margins = search.worst(made, "monte", limits)
        assert margins["write"] == (pytest.approx(70.0 - 8.4 - 50.0), corner)


def test_ranking_orders_by_the_least_clearance(limits):
    # Clear the write row by 5 sigma in one entry and 6 in the other, every other row by more
    narrow, wide = entry(0.35, write=(100.0, 10.0)), entry(0.40, write=(110.0, 10.0))
    assert search.rank([narrow, wide], "monte", limits) == [wide, narrow]
    assert search.rank([wide, narrow], "monte", limits) == [wide, narrow]


def test_a_sample_without_a_figure_fails_its_row(limits):
    made = entry(0.40)
    made.monte["drv", "fs_hot"] = search.statistics([250.0] * 199 + [math.nan], {199: "no crossing"})
    assert made.monte["drv", "fs_hot"].failed == 1
    assert search.rank([made], "monte", limits) == []


def test_statistics_against_hand_calculation():
    found = search.statistics([10.0, 12.0, 14.0])
    assert (found.value, found.sigma, found.count, found.failed) == (12.0, 2.0, 3, 0)


def test_statistics_name_each_reason_once():
    found = search.statistics([10.0, math.nan, math.nan, math.nan, 14.0],
                              {1: "deck failed", 2: "deck failed", 3: "no crossing"})
    assert (found.count, found.failed) == (5, 3)
    assert found.reason == "deck failed; no crossing"


def test_nominal_room_for_mismatch(limits):
    # Meet the write row nominally by 40 mV, against 4.2 sigma of 10 mV of room, then of 9 mV
    made = entry(0.40, write=(90.0, 0.0))

    class Room:
        def __init__(self, sigma):
            self.sigma = sigma

        def of(self, candidate):
            return lambda figure, corner: search.SIGMAS * (self.sigma if figure == "write" else 0.0)

    assert search.rank([made], "nominal", limits, Room(10.0)) == []
    assert search.rank([made], "nominal", limits, Room(9.0)) == [made]


def test_pelgrom_room_grows_for_a_smaller_gate():
    reference = search.candidate({"pull_up": (0.42, 0.25), "pull_down": (0.84, 0.30), "access": (1.50, 0.30)})
    smaller = search.candidate({"pull_up": (0.42, 0.25), "pull_down": (0.42, 0.15), "access": (1.50, 0.30)})
    room = search.Room(reference, {("write", "fs_hot"): 10.0})
    assert room.of(reference)("write", "fs_hot") == pytest.approx(42.0)
    assert room.of(smaller)("write", "fs_hot") == pytest.approx(42.0 * math.sqrt(0.105 / 0.063))
    with pytest.raises(search.SearchError):
        room.of(reference)("hold", "fs_hot")


@pytest.mark.parametrize("row, says", [
    ("0.42,0.30,0.84,0.30,1.50,wide", "cannot read access"),
    ("0.42,0.30,0.84,0.30,1.50", "cannot read access"),
    ("0.42,0.30,0.41,0.30,1.50,0.30", "under the kit's minimum"),
    ("0.42,0.30,0.84,0.145,1.50,0.30", "under the kit's minimum"),
    ("0.42,0.30,0.84,0.30,1.502,0.30", "off the"),
    ("0.42,0.30,0.84,nan,1.50,0.30", "positive finite"),
])
def test_garbled_or_undersized_candidate_is_refused(tmp_path, report, row, says):
    path = tmp_path / "candidates.csv"
    path.write_text("pull_up_w,pull_up_l,pull_down_w,pull_down_l,access_w,access_l\n" + row + "\n")
    with pytest.raises(search.SearchError) as error:
        search.read_candidates(path)
    report(f"refused: {error.value}")
    assert says in str(error.value)


def test_candidate_at_the_kit_minimum_is_accepted(tmp_path):
    path = tmp_path / "candidates.csv"
    path.write_text("pull_up_w,pull_up_l,pull_down_w,pull_down_l,access_w,access_l\n0.42,0.15,0.42,0.15,0.42,0.15\n")
    assert search.read_candidates(path)[0].pull_down == (0.42, 0.15)


def test_missing_candidate_file_or_limits_fail(tmp_path):
    with pytest.raises(search.SearchError):
        search.read_candidates(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text("pull_up_w,pull_up_l,pull_down_w,pull_down_l,access_w,access_l\n")
    with pytest.raises(search.SearchError):
        search.read_candidates(tmp_path / "empty.csv")
    with pytest.raises(search.SearchError):
        search.limits(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]]\nname = 'drv'\nmax = 'high'\n")
    with pytest.raises(search.SearchError):
        search.limits(tmp_path / "garbled.toml")


def test_grid_spans_the_study():
    candidates = search.grid()
    assert len(candidates) == 7 * 18 * 12
    assert min(item.pull_up[1] for item in candidates) == 0.25 and max(item.pull_up[1] for item in candidates) == 0.40
    assert {item.access[0] for item in candidates} == {0.70, 1.00, 1.50, 2.00}


def test_clearance_against_hand_calculation(limits):
    made = entry(0.40, corner="sf_cold", hold=(40.0, 3.0))
    assert search.clearance(made, "monte", limits) == pytest.approx(5.0)
    made.monte["write", "fs_hot"] = search.Figure(80.0, 10.0, 200)
    assert search.clearance(made, "monte", limits) == pytest.approx(3.0)


def test_choice_keeps_the_rows_the_committed_cell_meets(limits):
    # Miss the write row in all three, one giving up the hold row for a better write
    reference = entry(0.25, write=(60.0, 9.0))
    keeps = entry(0.30, write=(80.0, 9.0))
    gives_up = entry(0.35, corner="sf_cold", hold=(55.0, 9.0))
    gives_up.monte["write", "fs_hot"] = search.Figure(95.0, 9.0, 200)
    assert search.kept_rows(reference, limits) == ("hold", "drv")
    for entries in ([reference, keeps, gives_up], [reference, gives_up, keeps]):
        assert search.choose(entries, reference, limits) == (keeps, False)


def test_choice_takes_the_smaller_of_two_that_clear_alike(limits):
    reference = entry(0.25, write=(60.0, 9.0))
    small, large = entry(0.30, area=11.0, write=(80.0, 9.0)), entry(0.35, area=13.0, write=(80.0, 9.0))
    for entries in ([reference, small, large], [reference, large, small]):
        assert search.choose(entries, reference, limits) == (small, False)


def test_choice_of_a_candidate_that_meets_every_row(limits):
    reference = entry(0.25, write=(60.0, 9.0))
    good = entry(0.40)
    assert search.choose([reference, good], reference, limits) == (good, True)


def test_reuse_takes_figures_of_the_same_candidates(tmp_path, report):
    # Save a search with one judged candidate, then reuse it at 200 samples and at 20
    corners = [search.sizing.Corner("fs_hot", "fs", 85.0)]
    made = entry(0.30)
    first = search.Search([made.candidate], corners, tmp_path, workers=1, say=report)
    first.entries = [made]
    first.reference = made
    saved = first.save(tmp_path / "search.json")
    other = search.candidate({"pull_up": (0.42, 0.35), "pull_down": (0.84, 0.30), "access": (1.50, 0.30)})
    for samples, taken in ((200, 6), (20, 0)):
        again = search.Search([other, made.candidate], corners, tmp_path, workers=1, say=report)
        again.reuse(saved, samples)
        assert again.entries[0].nominal == {} and again.entries[0].monte == {}
        assert len(again.entries[1].nominal) == 6 and len(again.entries[1].monte) == taken


def test_choice_takes_the_smallest_that_meets_the_mismatch_rows(limits):
    # Miss only the area in two, and the write row too in a third that is smaller still
    reference = entry(0.25, area=13.0, write=(60.0, 9.0))
    robust, small = entry(0.30, area=15.0, write=(150.0, 9.0)), entry(0.35, area=13.5, write=(90.0, 9.0))
    smallest = entry(0.40, area=12.5, write=(80.0, 9.0))
    for entries in ([reference, robust, small, smallest], [reference, smallest, small, robust]):
        assert search.choose(entries, reference, limits) == (small, False)


def test_report_lists_unresolved_samples_by_corner_and_row(tmp_path, report):
    corners = [search.sizing.Corner("sf_cold", "sf", -40.0), search.sizing.Corner("fs_hot", "fs", 85.0)]
    reference, made = entry(0.25), entry(0.40)
    made.monte["drv", "fs_hot"] = search.statistics([250.0] * 198 + [math.nan] * 2,
                                                    {198: "no crossing", 199: "not refined"})
    made.monte["write", "sf_cold"] = search.statistics([120.0] * 199 + [math.nan], {5: "flipped before the sweep"})
    made.monte["hold", "sf_cold"] = search.statistics([80.0] * 180 + [math.nan] * 20,
                                                      {180: f"deck failed in {search.spice.ROOT}/build/run_1"})
    run = search.Search([reference.candidate, made.candidate], corners, tmp_path, workers=1, say=report)
    run.entries, run.reference = [reference, made], reference
    written = search.write_report(run.save(tmp_path / "search.json"), tmp_path / "sizing.rst", "crave search", "c0ffee")
    text = written[0].read_text()

    # Check the reference's line and the candidate's table
    report(text[text.index("Monte Carlo\n"):text.index("Chosen sizes")])
    assert text.count("Every sample gave a figure.") == 1
    assert "   * - sf_cold\n     - write_margin\n     - 1\n     - flipped before the sweep" in text
    assert "   * - fs_hot\n     - drv\n     - 2\n     - no crossing; not refined" in text
    assert "     - 20\n     - deck failed in build/run_1" in text
    assert "drv, where 2 samples gave no figure" in text
