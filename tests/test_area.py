"""Cell area of crave8t"""

import json
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from crave import area
from crave.sizing import PAIRS, ROOT

# Narrow the access device as far as the p-tap notch allows beside a minimum-width pull-down
SMALLER = {"access": (1.00, 0.30), "pull_down": (0.42, 0.30)}
NOTCHED = {"access": (0.70, 0.30), "pull_down": (0.42, 0.15)}


@pytest.fixture(scope="module")
def committed():
    return area.committed_sizes()


def refused(sizes, folder, report):
    """Run a candidate that must be refused and return the reason"""
    with pytest.raises(area.AreaError) as error:
        area.cell_area(sizes, folder)
    report(f"refused: {error.value}")
    return str(error.value)


def test_committed_area_matches_signoff(committed, tmp_path, report):
    for tool in ("make", "xschem", "magic", "signoff"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH, the test cannot run without it")

    # Build the schematic netlist and the layout that the sign-off reads
    report("building: make netlists layout")
    done = subprocess.run(["make", "-C", str(ROOT), "netlists", "layout"], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"make netlists layout failed:\n{done.stdout}{done.stderr}")

    # Take the area from the sign-off's lvs check alone, into a folder of the test's own
    report("running: signoff run signoff/crave8t.toml --only lvs")
    out = tmp_path / "signoff"
    done = subprocess.run(["signoff", "run", "signoff/crave8t.toml", "--only", "lvs", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not (out / "report.json").is_file():
        pytest.fail(f"signoff --only lvs failed:\n{done.stdout}{done.stderr}")
    figures = json.loads((out / "report.json").read_text()).get("figures", {})
    if "crave8t.area_um2" not in figures:
        pytest.fail(f"signoff reports no crave8t.area_um2, only {sorted(figures)}")

    found = area.cell_area(committed, tmp_path / "runs")
    report(f"committed sizes: {found.width_um:.3f} x {found.height_um:.3f} um, {found.area_um2:.4f} um2, "
           f"signoff {figures['crave8t.area_um2']} um2")
    assert found.area_um2 == pytest.approx(figures["crave8t.area_um2"], abs=1e-6)


def test_garbled_sizes_refused(committed, tmp_path, report):
    cases = [
        ("read", ("1.00", 0.50), "read: width '1.00' is not a positive finite number"),
        ("access", (float("nan"), 0.30), "access: width nan is not a positive finite number"),
        ("pull_up", (0.42, float("inf")), "pull_up: length inf is not a positive finite number"),
        ("pull_down", (-0.84, 0.30), "pull_down: width -0.84 is not a positive finite number"),
        ("pull_down", (0.84, 0), "pull_down: length 0 is not a positive finite number"),
        ("read", (True, 0.50), "read: width True is not a positive finite number"),
        ("access", (1.50,), "access: (1.5,) is not a W/L pair"),
        ("access", None, "access: None is not a W/L pair"),
    ]
    for pair, size, reason in cases:
        with pytest.raises(area.AreaError, match=reason.replace("(", r"\(").replace(")", r"\)")) as error:
            area.check_sizes({**committed, pair: size})
        report(f"{pair} {size!r}: {error.value}")

    # Refuse a missing pair and an unknown one
    missing = {pair: size for pair, size in committed.items() if pair != "read"}
    with pytest.raises(area.AreaError, match="read: no W/L given"):
        area.check_sizes(missing)
    with pytest.raises(area.AreaError, match="unknown device pairs 'sense'"):
        area.check_sizes({**committed, "sense": (0.42, 0.15)})

    # Refuse before Magic runs
    for size in [("wide", 0.30), (0.41, 0.30)]:
        refused({**committed, "access": size}, tmp_path, report)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("pair", PAIRS)
def test_kit_minimum_and_grid(pair, committed, report):
    assert area.check_sizes({**committed, pair: (0.42, 0.15)})[pair] == (0.42, 0.15)
    assert area.check_sizes({**committed, pair: (0.425, 0.155)})[pair] == (0.425, 0.155)
    cases = [
        ((0.415, 0.15), f"{pair}: width 0.415 um is under the kit's minimum of 0.42 um"),
        ((0.42, 0.145), f"{pair}: length 0.145 um is under the kit's minimum of 0.15 um"),
        ((0.423, 0.15), f"{pair}: width 0.423 um is off the 0.005 um manufacturing grid"),
        ((0.42, 0.152), f"{pair}: length 0.152 um is off the 0.005 um manufacturing grid"),
    ]
    for size, reason in cases:
        with pytest.raises(area.AreaError, match=reason) as error:
            area.check_sizes({**committed, pair: size})
        report(f"{size}: {error.value}")


def test_narrow_access_draws_with_the_tap_beside_the_read_stack(committed, tmp_path, report):
    # Draw access devices down to 0.70 um, the p-tap then moving from the notch beside MNR to the read stack
    with ThreadPoolExecutor(max_workers=3) as pool:
        notch, stack, narrower = pool.map(lambda sizes: area.cell_area({**committed, **sizes}, tmp_path), [
            {"access": (1.00, 0.30), "pull_down": (0.42, 0.30)},
            {"access": (0.995, 0.30), "pull_down": (0.42, 0.30)},
            {**NOTCHED, "access": (0.80, 0.30), "pull_down": (0.84, 0.30)}])
    report(f"access 1.00: {notch.width_um:.3f} um wide, access 0.995: {stack.width_um:.3f} um, "
           f"access 0.80 beside a 0.84 pull-down: {narrower.width_um:.3f} um")

    # Pay 0.305 um of width for the tap at the read stack, less two access columns 0.005 um narrower
    assert stack.width_um - notch.width_um == pytest.approx(0.305 - 2 * 0.005, abs=1e-6)
    assert narrower.area_um2 > 0


def test_smallest_candidate(committed, tmp_path, report):
    found = area.cell_area({**committed, **NOTCHED}, tmp_path)
    report(f"access 0.70/0.30, pull-down 0.42/0.15: {found.width_um:.3f} x {found.height_um:.3f} um, "
           f"{found.area_um2:.4f} um2")
    assert (found.width_um, found.height_um) == (pytest.approx(7.035, abs=1e-6), pytest.approx(1.75, abs=1e-6))


def test_smaller_candidate(committed, tmp_path, report):
    with ThreadPoolExecutor(max_workers=2) as pool:
        before, after = pool.map(lambda sizes: area.cell_area(sizes, tmp_path), [committed, {**committed, **SMALLER}])
    report(f"committed {before.width_um:.3f} x {before.height_um:.3f} um, {before.area_um2:.4f} um2; access 1.00, "
           f"pull-down 0.42/0.30: {after.width_um:.3f} x {after.height_um:.3f} um, {after.area_um2:.4f} um2")
    assert before.folder != after.folder
    assert after.area_um2 < before.area_um2
    assert after.height_um <= before.height_um

    # Take two access columns off the width
    narrower = 2 * (committed["access"][0] - SMALLER["access"][0])
    assert before.width_um - after.width_um == pytest.approx(narrower, abs=1e-6)


def test_committed_sizes_read(tmp_path, report):
    sizes = area.committed_sizes()
    report(f"committed: {sizes}")
    assert set(sizes) == set(PAIRS)
    text = area.SCRIPT.read_text()
    cases = [
        ("no default read_l", text.replace("if {![info exists read_l]} { set read_l 0.80 }\n", "")),
        ("sets pullup_w to '0.42x', not a number", text.replace("set pullup_w 0.42 ", "set pullup_w 0.42x ")),
        ("pull_up: width 0.4 um is under the kit's minimum", text.replace("set pullup_w 0.42 ", "set pullup_w 0.40 ")),
    ]
    for reason, garbled in cases:
        script = tmp_path / "garbled.tcl"
        script.write_text(garbled)
        with pytest.raises(area.AreaError, match=reason) as error:
            area.committed_sizes(script)
        report(f"garbled script: {error.value}")
    with pytest.raises(area.AreaError, match="not found"):
        area.committed_sizes(tmp_path / "missing.tcl")


def test_failed_runs_raise(committed, tmp_path, monkeypatch, report):
    scripts = {
        "no GDS": ("quit -noprompt\n", "magic wrote no"),
        "Tcl error": ("nosuchcommand\nquit -noprompt\n", "invalid command name"),
        "empty cell": ("load crave8t -silent\ngds write $output/gds/crave8t.gds\nquit -noprompt\n",
                       "holds an empty crave8t"),
    }
    for name, (text, reason) in scripts.items():
        script = tmp_path / f"{name.replace(' ', '_')}.tcl"
        script.write_text(text)
        with pytest.raises(area.AreaError, match=reason) as error:
            area.cell_area(committed, tmp_path / "runs", script=script)
        report(f"{name}: {error.value}")

    # Refuse an unknown kit, an unset PDK_ROOT and a missing magic
    with pytest.raises(area.AreaError, match="kit nokit has no Magic startup file"):
        area.cell_area(committed, tmp_path / "runs", kit="nokit")
    with monkeypatch.context() as patch:
        patch.delenv("PDK_ROOT", raising=False)
        with pytest.raises(area.AreaError, match="PDK_ROOT is not set"):
            area.cell_area(committed, tmp_path / "runs")
    with monkeypatch.context() as patch:
        patch.setenv("PATH", str(tmp_path / "empty"))
        with pytest.raises(area.AreaError, match="magic not found on PATH"):
            area.cell_area(committed, tmp_path / "runs")
