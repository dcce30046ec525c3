"""Closed-form VTCs"""

import dataclasses

import numpy as np
import pytest
import sympy
from scipy.optimize import brentq

from crave import device, post, snm, spice, vtc

VDD = 0.4
TOLERANCE = 1e-4
FRACTIONS = (0.2, 0.5, 0.8)

# One locked corner of each process
CORNERS = [("tt", 27), ("ss", -40), ("ff", 85), ("sf", -40), ("fs", 85)]

# Hold with the write bitlines at VDD and at VSS, and the paper's read case
CASES = {"hold_vdd": (VDD, 0.0), "hold_vss": (0.0, 0.0), "read": (VDD, VDD)}

# Name hand-picked models of the committed latch at 27 C
UP = device.Model("pfet", 0.42, 0.25, 9e-14, 1.73, 0.0, 27.0)
DOWN = device.Model("nfet", 0.84, 0.3, 4.6e-14, 1.43, 0.0, 27.0)
ACCESS = device.Model("nfet", 1.5, 0.3, 7.7e-14, 1.45, 0.0, 27.0)


def sides(sweeps):
    """Fit the latch devices and return the left and right inverters by role"""
    fits = {name: device.fit_sweep(sweeps[name], name) for name in ("MPL", "MNL", "MAL", "MPR", "MNR", "MAR")}
    left = {"pull_up": fits["MPL"], "pull_down": fits["MNL"], "access": fits["MAL"]}
    right = {"pull_up": fits["MPR"], "pull_down": fits["MNR"], "access": fits["MAR"]}
    return left, right


@pytest.mark.parametrize("corner, temp", CORNERS)
def test_closed_form_meets_numerical_root(device_sweeps, report, corner, temp):
    left, _ = sides(device_sweeps(corner, temp))
    worst = 0.0
    for dibl in (False, True):
        for case, (vbl, wl) in CASES.items():
            models = tuple(left[role] for role in vtc.ROLES)
            outputs = np.array(FRACTIONS) * VDD
            inputs = vtc.inverter_input(*models, VDD, vbl, wl, outputs, dibl)

            def residual(vin, vout):
                return float(vtc.balance(*models, VDD, vbl, wl, vin, vout, dibl))

            for vin, vout in zip(inputs, outputs):
                # Solve for the output at the closed-form input, and for the input at the output
                found_out = brentq(lambda v: residual(vin, v), 1e-12, VDD - 1e-12, xtol=1e-12, rtol=1e-12)
                found_in = brentq(lambda v: residual(v, vout), -1.0, 2.0, xtol=1e-12, rtol=1e-12)
                miss = max(abs(found_out - vout), abs(found_in - vin))
                worst = max(worst, miss)
                assert miss < TOLERANCE, (f"{corner} {case} {'DIBL' if dibl else 'paper'}: closed form "
                                          f"({vin:.6f}, {vout:.6f}) V, brentq output {found_out:.6f} V "
                                          f"and input {found_in:.6f} V")
    report(f"{corner} at {temp} C: worst distance from brentq {worst * 1e6:.3g} uV over "
           f"{2 * len(CASES) * len(FRACTIONS)} points")


def test_two_device_forms_are_the_papers():
    form = vtc.equations(False)
    names = form.symbols
    vout, vdd, vt = names.vout, names.vdd, names.vt
    (i0_up, n_up, _), (i0_down, n_down, _), (i0_access, n_access, _) = (
        names.parameters[role] for role in vtc.ROLES)
    diffusion = (1 - sympy.exp(-(vdd - vout) / vt)) / (1 - sympy.exp(-vout / vt))

    # Write the paper's hold and read equations with the thresholds inside I0
    hold = (n_down * n_up / (n_down + n_up) * vt * sympy.log(i0_up / i0_down * diffusion)
            + n_down / (n_down + n_up) * vdd)
    read = n_down * vt * sympy.log(i0_access / i0_down * diffusion) + n_down / n_access * (vdd - vout)
    derived_read = form.read.subs({names.vbl: vdd, names.wl: vdd})
    for derived, written in ((form.hold, hold), (derived_read, read)):
        values = {vout: 0.13, vdd: 0.4, vt: 0.0259, i0_up: 3e-14, i0_down: 5e-14, i0_access: 8e-14,
                  n_up: 1.7, n_down: 1.43, n_access: 1.45}
        assert float((derived - written).subs(values)) == pytest.approx(0, abs=1e-12)
        assert sympy.simplify(sympy.expand_log(derived - written, force=True)) == 0


def test_three_devices_have_no_closed_form():
    x = sympy.Symbol("x", real=True)
    up, down, leak, rise, fall = sympy.symbols("P N C a b", positive=True)
    with pytest.raises(NotImplementedError):
        sympy.solve(sympy.Eq(up * sympy.exp(-rise * x) + leak, down * sympy.exp(fall * x)), x)


def test_paper_hold_without_access_is_the_pair_solution():
    up = UP
    down = DOWN
    outputs = np.array([0.01, 0.2, 0.39])
    vt = up.vt
    written = (down.n * up.n / (down.n + up.n) * vt
               * np.log(up.i0 / down.i0 * (1 - np.exp(-(VDD - outputs) / vt)) / (1 - np.exp(-outputs / vt)))
               + down.n / (down.n + up.n) * VDD)
    assert vtc.inverter_input(up, down, None, VDD, VDD, 0.0, outputs, False) == pytest.approx(written, abs=1e-9)


def test_junctions_move_the_input_the_right_way(report):
    up = UP
    down = DOWN
    outputs = np.array([0.1, 0.2, 0.3])
    bare = vtc.inverter_input(up, down, None, VDD, VDD, 0.0, outputs, False)

    # Put a 1e-13 A junction on one device at a time
    shifts = {}
    for role in ("pull_up", "pull_down"):
        models = {"pull_up": up, "pull_down": down}
        model = models[role]
        models[role] = {"paper": model, "junction": device.Junction(model.kind, model.w, model.l, 1e-13, 1.3,
                                                                      0.0, 27.0)}
        found = vtc.inverter_input(models["pull_up"], models["pull_down"], None, VDD, VDD, 0.0, outputs, False)
        assert np.max(np.abs(vtc.balance(models["pull_up"], models["pull_down"], None, VDD, VDD, 0.0, found,
                                         outputs, False))) < 1e-22
        shifts[role] = found - bare

    # Take the shift by hand from the balance linearised at the bare root, J / ((a + b) I)
    current = up.current(VDD - bare, VDD - outputs)
    rates = 1 / (up.n * up.vt) + 1 / (down.n * down.vt)
    hand = {"pull_up": 1e-13 * -np.expm1(-(VDD - outputs) / (1.3 * up.vt)) / (rates * current),
            "pull_down": -1e-13 * -np.expm1(-outputs / (1.3 * down.vt)) / (rates * current)}
    report(f"input shift by a junction on the pull-up {shifts['pull_up'] * 1e3} mV (hand "
           f"{hand['pull_up'] * 1e3} mV), on the pull-down {shifts['pull_down'] * 1e3} mV (hand "
           f"{hand['pull_down'] * 1e3} mV)")

    # Expect a pull-up junction to feed the node, so the input must rise to hold the output
    for role in shifts:
        assert shifts[role] == pytest.approx(hand[role], rel=0.05)
    assert np.all(shifts["pull_up"] > 0) and np.all(shifts["pull_down"] < 0)


def test_butterfly_at_a_quarter_volt():
    # Survive the output sample that both grids hold at 0.25 V / 1000, once a failure
    forward, backward = vtc.butterfly((UP, DOWN, ACCESS), (UP, DOWN, ACCESS), 0.25, 0.25, False)
    assert np.all(np.diff(forward[1]) <= 0) and snm.lobes(forward, backward).snm > 0


def test_butterfly_of_a_symmetric_cell(device_sweeps, report):
    left, right = sides(device_sweeps("tt", 27))
    forward, backward = vtc.butterfly(left, right, VDD, VDD, False)
    assert len(forward[0]) == 401 and forward[0][-1] == pytest.approx(VDD)

    # Q low drives QB high, and both curves fall
    assert forward[1][0] > VDD - 1e-3 and forward[1][-1] < 1e-3
    assert np.all(np.diff(forward[1]) <= 0) and np.all(np.diff(backward[1]) <= 0)
    lobes = snm.lobes(forward, backward)
    report(f"tt symmetric hold butterfly: high {lobes.high * 1e3:.2f} mV, low {lobes.low * 1e3:.2f} mV")
    assert lobes.high == pytest.approx(lobes.low, abs=0.1e-3)


@pytest.mark.parametrize("change, says", [
    ({"vout": np.array([0.0, 0.2])}, "strictly between"),
    ({"vout": np.array([0.2, VDD])}, "strictly between"),
    ({"vbl": 0.5}, "outside 0 V to VDD"),
    ({"vdd": -0.4}, "positive number"),
    ({"dibl": False, "eta": 0.02}, "model with DIBL"),
    ({"swap": True}, "pfet, nfet and nfet"),
])
def test_bad_requests_fail(report, change, says):
    up = dataclasses.replace(UP, eta=change.get("eta", 0.0))
    down, access = DOWN, ACCESS
    if change.get("swap"):
        up, down = down, up
    request = {"vdd": VDD, "vbl": VDD, "wl": 0.0, "vout": np.array([0.2]), "dibl": False}
    request.update({key: value for key, value in change.items() if key in request})
    with pytest.raises(vtc.VtcError, match=says) as error:
        vtc.inverter_input(up, down, access, **request)
    report(f"{says}: {error.value}")


@pytest.mark.parametrize("vdd", [0.0, -1e-9])
def test_supply_at_or_below_zero_fails(report, vdd):
    with pytest.raises(vtc.VtcError, match="positive number") as error:
        vtc.check_levels(vdd, 0.0, 0.0)
    report(f"supply {vdd} V: {error.value}")


def test_supply_just_above_zero_passes(report):
    vtc.check_levels(1e-6, 0.0, 0.0)
    found = vtc.inverter_input(UP, DOWN, None, 1e-3, 0.0, 0.0, np.array([0.5e-3]), False)
    report(f"supply 1 mV: input {found[0] * 1e3:.3f} mV at an output of 0.5 mV")
    assert np.all(np.isfinite(found))


def solved_input(repeat=None):
    """Return a stand-in solver whose input falls at every output sample, or repeats one value"""
    def solved(*arguments):
        inputs = np.linspace(VDD, 0.0, len(arguments[-2]))
        if repeat is not None:
            inputs[repeat + 1] = inputs[repeat]
        return inputs
    return solved


def test_falling_solved_input_is_resampled(monkeypatch, report):
    monkeypatch.setattr(vtc, "inverter_input", solved_input())
    sweep = np.linspace(0, VDD, 401)
    found = vtc.transfer((None, None, None), VDD, VDD, 0.0, False, sweep)
    report(f"input falling at every step: {len(found)} points resampled")
    assert len(found) == len(sweep)


@pytest.mark.parametrize("repeat", [2000, 5000])
def test_flat_solved_input_is_not_monotonic(monkeypatch, report, repeat):
    monkeypatch.setattr(vtc, "inverter_input", solved_input(repeat))
    with pytest.raises(vtc.VtcError, match="not monotonic") as error:
        vtc.transfer((None, None, None), VDD, VDD, 0.0, False, np.linspace(0, VDD, 401))
    report(f"input repeated at output sample {repeat}: {error.value}")


def test_nominal_snm_against_hold_bench(built, device_sweeps, report):
    left, right = sides(device_sweeps("tt", 27))

    # Take the worse of the two write bitline levels, as the hold bench does
    equation = {}
    for label, dibl in (("paper", False), ("DIBL", True)):
        equation[label] = min(snm.lobes(*vtc.butterfly(left, right, VDD, vbl, dibl)).snm for vbl in (VDD, 0.0))
    result = spice.run(built / "build/benches/hold.spice", corner="tt", temp=27,
                       params={"vdd": VDD}, cells=[built / "build/netlist/crave8t.spice"])
    simulated = post.hold(result.folder)["snm_mv"] * 1e-3
    report(f"tt at {VDD} V: hold SNM from the paper's model {equation['paper'] * 1e3:.1f} mV, "
           f"with DIBL {equation['DIBL'] * 1e3:.1f} mV, hold bench {simulated * 1e3:.1f} mV")

    # Expect the equations in a plausible range, the sizing table measures the agreement
    for label, value in equation.items():
        assert 0.5 * simulated < value < 1.5 * simulated, f"{label} model gives {value * 1e3:.1f} mV"
