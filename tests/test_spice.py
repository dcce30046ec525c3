"""ngspice runner"""

import tomllib
from pathlib import Path

import pytest

from crave import spice

LIMITS = Path(__file__).resolve().parents[1] / "signoff/crave8t.limits.toml"

DIVIDER = """* runner check
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
{lines}
.endc
.end
"""


def deck(*lines):
    """Return a divider deck whose control block ends with lines"""
    return DIVIDER.format(lines="\n".join(lines))


def refusal(*args, **kwargs):
    """Return the message of the SpiceError that a run raises"""
    with pytest.raises(spice.SpiceError) as error:
        spice.run(*args, **kwargs)
    return str(error.value)


def test_missing_deck(tmp_path, report):
    message = refusal(tmp_path / "nothere.spice")
    report(f"missing deck: {message}")
    assert "not found" in message


def test_garbled_figure(report):
    message = refusal(deck("echo half = 0.5.1"), expect=["half"])
    report(f"garbled figure: {message}")
    assert "cannot read the value of half" in message


def test_garbled_lines_are_refused():
    for line in ["leak_pa = 1.2.3", "leak_pa = nan", "leak_pa = ", "leak_pa = 3 pA"]:
        with pytest.raises(spice.SpiceError):
            spice.figures(line)
    with pytest.raises(spice.SpiceError, match="printed twice"):
        spice.figures("leak_pa = 1\nleak_pa = 2")
    assert spice.figures("leak_pa = 2.5e-01\nDoing analysis at TEMP = 27.000000") == {"leak_pa": 0.25}


def test_missing_figure(report):
    message = refusal(deck("let half = v(b)"), expect=["half"])
    report(f"missing figure: {message}")
    assert "figures half missing" in message


def test_nonzero_exit(report):
    message = refusal(deck("let half = v(b)", "print half", "quit 3"), expect=["half"])
    report(f"exit 3: {message}")
    assert "exited with 3" in message


def test_ngspice_error(report):
    message = refusal(deck("print v(nothere)", "let half = v(b)", "print half"), expect=["half"])
    report(f"unknown vector: {message}")
    assert "reported an error" in message


def test_transient_fallback_is_refused(report):
    # Leave node c behind a capacitor only, so that every rung but the transient fallback fails
    text = deck("let half = v(b)", "print half").replace("r2 b 0 1k", "r2 b 0 1k\nc1 b c 1p")
    message = refusal(text, expect=["half"])
    report(f"floating node: {message}")
    assert "only by its transient fallback" in message
    assert spice.run(deck("let half = v(b)", "print half"), expect=["half"]).figures["half"] == pytest.approx(0.5)


def test_unknown_kit(report):
    message = refusal(deck("print v(b)"), kit="nokit")
    report(f"nokit: {message}")
    assert "unknown kit 'nokit'" in message


def test_unknown_corner(report):
    message = refusal(deck("print v(b)"), corner="slow")
    report(f"corner slow: {message}")
    assert "unknown corner 'slow'" in message


def test_missing_ngspice(monkeypatch, report):
    monkeypatch.setenv("PATH", "")
    message = refusal(deck("print v(b)"))
    report(f"empty PATH: {message}")
    assert "ngspice not found" in message


def test_mismatch_needs_seed():
    assert "fixed seed" in refusal(deck("print v(b)"), mismatch=True)


def test_deck_models_are_refused():
    text = deck("print v(b)").replace("v1 a 0 1", ".lib /nowhere/models.spice tt\nv1 a 0 1")
    assert "supplies models" in refusal(text)


def test_wrapper_deck(built, tmp_path):
    result = spice.run(Path(built / "build/benches/leak.spice"), corner="ss", temp=-40,
                       params={"vdd": 0.3}, cells=[built / "build/netlist/crave8t.spice"],
                       mismatch=True, seed=7, folder=tmp_path, expect=["leak_pa"])
    wrapper = (result.folder / "run.sp").read_text()

    # Check the wrapper against the request
    assert result.folder.parent == tmp_path
    assert wrapper.splitlines()[0].startswith("** sch_path:")
    assert " ss_mm\n" in wrapper and ".option seed=7\n" in wrapper and ".temp -40\n" in wrapper
    assert ".option gmin=1e-15 abstol=1e-15\n" in wrapper
    assert wrapper.count(".subckt crave8t") == 0 and wrapper.rstrip().endswith(".param vdd=0.3\n.end")
    assert "set num_threads=1" in (result.folder / ".spiceinit").read_text()
    assert result.figures["qb0_v"] == pytest.approx(0.3, abs=0.03)
    assert result.figures["leak_pa"] == max(result.figures["i0_pa"], result.figures["i1_pa"])


def test_corner_list_matches_limits(report):
    locked = tomllib.loads(LIMITS.read_text())["corner"]
    expected = [(entry["name"], entry["process"], entry["vdd"], entry["temp"]) for entry in locked]
    found = [tuple(corner) for corner in spice.corners()]
    report("locked corners: " + ", ".join(f"{name} ({process}, {vdd} V, {temp} C)"
                                          for name, process, vdd, temp in found))
    assert found == expected


def test_corner_conditions():
    # Resolve each locked corner to its own process and temperature
    for corner in spice.corners():
        assert spice.condition(corner.name) == (corner.process, corner.temp)

    # Run a process name at 27 C unless a temperature is given
    assert spice.condition("sf") == ("sf", 27)
    assert spice.condition("sf", 85) == ("sf", 85)
    assert spice.condition("tt", -40) == ("tt", -40)


def test_locked_corner_sets_temperature(tmp_path, report):
    result = spice.run(deck("let half = v(b)", "print half"), corner="ss_cold", folder=tmp_path,
                       expect=["half"])
    wrapper = (result.folder / "run.sp").read_text()
    report(f"ss_cold: half {result.figures['half']}, "
           f"{[line for line in result.log.splitlines() if 'TEMP =' in line][0].strip()}")
    assert " ss\n" in wrapper and ".temp -40\n" in wrapper
    assert "Doing analysis at TEMP = -40.000000" in result.log

    # Check that the run folder's .spiceinit, not spicelib's -D switch, sets the mode
    assert "Compatibility modes selected: hs a" in result.log


def test_unknown_corner_lists_known(report):
    message = refusal(deck("print v(b)"), corner="ss_hot")
    report(f"corner ss_hot: {message}")
    for name in spice.PROCESSES + tuple(corner.name for corner in spice.corners()):
        assert name in message


@pytest.mark.parametrize("temp", [27, 85])
def test_locked_corner_refuses_temp(report, temp):
    message = refusal(deck("print v(b)"), corner="ff_hot", temp=temp)
    report(f"ff_hot at temp={temp}: {message}")
    assert "conflicts" in message


BAD_LIMITS = {
    "missing": None,
    "garbled": "[[corner]\nname = tt\n",
    "no corner": 'kit = "sky130"\n',
    "unknown process": '[[corner]]\nname = "xx_hot"\nprocess = "xx"\nvdd = 0.5\ntemp = 85\n',
    "no temp": '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 0.5\n',
    "text temp": '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 0.5\ntemp = "cold"\n',
    "zero supply": '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 0\ntemp = -40\n',
    "twice": '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.5\ntemp = 27\n' * 2,
}


@pytest.mark.parametrize("case", BAD_LIMITS)
def test_bad_limits_file(tmp_path, report, case):
    path = tmp_path / "limits.toml"
    if BAD_LIMITS[case] is not None:
        path.write_text(BAD_LIMITS[case])
    with pytest.raises(spice.SpiceError) as error:
        spice.corners(path)
    report(f"{case} limits: {error.value}")


BATCH = """* batch measures
v1 a 0 dc 0
r1 a b 1k
r2 b 0 1k
.dc v1 0 1 0.5
.meas dc half find v(b)
+ at=1
.end
"""


def test_measure_cards_are_refused(report):
    message = refusal(BATCH)
    report(f"batch .meas: {message}")
    assert "meas command in the .control block" in message
    text = deck("print v(b)").replace(".control", ".dc v1 0 1 0.5\n.meas dc half find v(b) at=1\n.control")
    assert "meas command in the .control block" in refusal(text)


def test_timeout(report):
    message = refusal(deck("print v(b)"), timeout=0.05)
    report(f"timeout 0.05 s: {message}")
    assert "ran over" in message
