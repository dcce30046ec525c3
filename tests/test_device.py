"""Sub-threshold device fit"""

import re

import numpy as np
import pytest

from crave import device, spice

VDD = 0.4
VT = device.thermal_voltage(27)


def gmin():
    """Return the gmin that the runner sets, in S"""
    match = re.search(r"\bgmin=([0-9.eE+-]+)", spice.OPTIONS)
    assert match, f"no gmin in the runner's options {spice.OPTIONS!r}"
    return float(match.group(1))


def synthetic(model, vdd=VDD, junction=None):
    """Return the sweep that a device of the given model would give, with a drain junction of gmin alone"""
    voltage = np.linspace(0, vdd, int(round(vdd / device.STEP)) + 1)
    if junction is None:
        junction = device.Junction(model.kind, model.w, model.l, 0.0, 1.0, gmin(), model.temp)
    drains = [(bias * vdd, voltage, model.current(bias * vdd, voltage)) for bias in device.DRAIN_BIASES]
    return device.Sweep(model.kind, model.w, model.l, model.temp, vdd,
                        (voltage, model.current(voltage, vdd)), drains, (voltage, junction.current(voltage)))


def test_hand_calculation_of_one_nfet(device_sweeps, report):
    sweep = device_sweeps("tt", 27)["MNL"]
    fitted = device.fit_sweep(sweep, "MNL")

    # Take I0 and n from two points of the gate sweep at V_DS = VDD
    voltage, current = sweep.gate
    v1, v2 = 0.10, 0.30
    i1, i2 = np.interp([v1, v2], voltage, current)
    n = (v2 - v1) / (VT * np.log(i2 / i1))
    i0 = i1 * np.exp(-v1 / (n * VT)) / (1 - np.exp(-VDD / VT))

    # Take eta from two points of the drain sweep at V_GS = VDD/2
    bias, drain_voltage, drain_current = sweep.drain[0]
    d1, d2 = 0.15, 0.35
    j1, j2 = np.interp([d1, d2], drain_voltage, drain_current)
    diffusion = (1 - np.exp(-d2 / VT)) / (1 - np.exp(-d1 / VT))
    eta = np.log(j2 / j1 / diffusion) / (d2 - d1) * n * VT
    i0_dibl = i0 * np.exp(-eta * VDD / (n * VT))

    paper, dibl = fitted["paper"], fitted["dibl"]
    report(f"MNL at tt: hand n {n:.4f} I0 {i0:.3e} A eta {eta:.4f}, "
           f"fit n {paper.n:.4f} I0 {paper.i0:.3e} A, with DIBL n {dibl.n:.4f} I0 {dibl.i0:.3e} A eta {dibl.eta:.4f}")
    assert sweep.kind == "nfet" and (sweep.w, sweep.l) == (0.84, 0.30)
    assert bias == pytest.approx(VDD / 2)
    assert paper.eta == 0
    assert paper.n == pytest.approx(n, abs=0.03)
    assert paper.i0 == pytest.approx(i0, rel=0.15)
    assert dibl.n == pytest.approx(n, abs=0.03)
    assert dibl.eta == pytest.approx(eta, abs=0.005)
    assert dibl.i0 == pytest.approx(i0_dibl, rel=0.15)


def test_fit_recovers_a_known_model(report):
    truth = device.Model("pfet", 0.42, 0.25, 3e-14, 1.6, 0.03, 27.0)
    diode = device.Junction("pfet", 0.42, 0.25, 5.5e-16, 1.36, 1e-15, 27.0)
    fitted = device.fit_sweep(synthetic(truth, junction=diode), "MX")
    report(f"synthetic pfet: paper n {fitted['paper'].n:.6f}, with DIBL n {fitted['dibl'].n:.6f} "
           f"eta {fitted['dibl'].eta:.6f}, junction {fitted['junction'].saturation:.4g} A "
           f"emission {fitted['junction'].emission:.2f} {fitted['junction'].conductance:.4g} S")

    # The paper's model folds the DIBL at V_DS = VDD into I0
    dibl = fitted["dibl"]
    assert (dibl.i0, dibl.n, dibl.eta) == pytest.approx((truth.i0, truth.n, truth.eta), rel=1e-6)
    paper = fitted["paper"]
    assert paper.n == pytest.approx(truth.n, rel=1e-6)
    assert paper.i0 == pytest.approx(truth.i0 * np.exp(truth.eta * VDD / (truth.n * VT)), rel=1e-6)
    assert (paper.kind, paper.w, paper.l, paper.temp) == ("pfet", 0.42, 0.25, 27.0)

    # Recover the diode and the conductance of the drain junction
    junction = fitted["junction"]
    assert junction.emission == pytest.approx(diode.emission)
    assert (junction.saturation, junction.conductance) == pytest.approx((diode.saturation, diode.conductance), rel=1e-6)


def test_junction_of_the_cold_corner_is_gmin(device_sweeps, report):
    sweep = device_sweeps("sf", -40)["MPL"]
    junction = device.fit_sweep(sweep, "MPL")["junction"]

    # Expect gmin times V_DB at -40 C, where the kit's diode carries below 1e-18 A
    voltage, current = sweep.junction
    hand = gmin() * VDD
    report(f"MPL at sf, -40 C: drain-body current at {VDD} V {current[-1]:.4e} A, gmin times V_DB {hand:.4e} A, "
           f"fitted conductance {junction.conductance:.4e} S, saturation {junction.saturation:.3g} A")
    assert current[-1] == pytest.approx(hand, rel=0.01)
    assert junction.conductance == pytest.approx(gmin(), rel=0.01)
    assert junction.saturation < 1e-18


def test_junction_subtraction_against_a_second_run(device_sweeps, tmp_path, report):
    sweep = device_sweeps("fs", 85)["MNL"]
    fitted = device.fit_sweep(sweep, "MNL")

    # Read the drain alone with the gate at 0 V, then held 0.4 V below the source, where the channel is off
    deck = "\n".join([
        "* MNL drain current with the gate on and off",
        f"vdrain d 0 {VDD}", "vgate g 0 0",
        f"x1 d g 0 0 {device.KIT_DEVICES['sky130']['nfet']} L=0.3 W=0.84 {device.GEOMETRY}",
        ".control", "op", "let drain_on = -i(vdrain)", "print drain_on",
        f"alter vgate dc {-VDD}", "op", "let drain_off = -i(vdrain)", "print drain_off", ".endc", ".end"])
    figures = spice.run(deck, corner="fs", temp=85, expect=["drain_on", "drain_off"], folder=tmp_path).figures
    channel = sweep.gate[1][0]
    junction = sweep.junction[1][-1]
    report(f"MNL at fs, 85 C, V_GS 0, V_DS {VDD} V: second run drain {figures['drain_on']:.4e} A, gate off "
           f"{figures['drain_off']:.4e} A, so channel {figures['drain_on'] - figures['drain_off']:.4e} A; crave "
           f"reads channel {channel:.4e} A and junction {junction:.4e} A, fitted junction "
           f"{float(fitted['junction'].current(VDD)):.4e} A")

    # Expect the junction near half the drain current, so a doubled or added junction misses by far
    assert 0.3 < figures["drain_off"] / figures["drain_on"] < 0.7
    assert channel == pytest.approx(figures["drain_on"] - figures["drain_off"], rel=0.02)
    assert junction == pytest.approx(figures["drain_off"], rel=0.02)
    assert float(fitted["junction"].current(VDD)) == pytest.approx(figures["drain_off"], rel=0.02)


def test_deck_keeps_exact_sizes():
    text = device.deck({"MNL": ("nfet", 0.84, 0.3), "MPL": ("pfet", 0.42, 0.25)}, [0.3, 0.4])
    assert "xmnl d_mnl g_mnl s_mnl b_mnl sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 " in text
    assert "xmpl d_mpl g_mpl s_mpl b_mpl sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 " in text
    assert text.count("wrdata gate_") == 2 and text.count("wrdata drain_") == 4

    # Read the channel at the source and the junction at the body
    assert "i(vsource_mnl) i(vbody_mnl) i(vsource_mpl) i(vbody_mpl)" in text


def test_current_is_vectorised():
    model = device.Model("nfet", 0.84, 0.3, 4e-14, 1.43, 0.02, 27.0)
    grid = model.current(np.linspace(0, VDD, 5)[:, None], np.linspace(0, VDD, 3)[None, :])
    assert grid.shape == (5, 3)
    assert np.all(grid[:, 0] == 0) and np.all(np.diff(grid[:, 1:], axis=0) > 0)


@pytest.mark.parametrize("text, says", [
    ("", "is empty"),
    (" 0.0 1e-12 0.0 oops\n", "cannot read"),
    (" 0.0 1e-12 0.0\n", "not 4 columns"),
    ("".join(f" {v:.4f} 1e-12 {v:.4f} 2e-12\n" for v in np.linspace(0, 0.2, 41)), "does not run from 0 V to 0.4 V"),
    ("".join(f" {v:.4f} 1e-12 {v + 0.001:.4f} 2e-12\n" for v in np.linspace(0, 0.4, 81)), "unequal swept voltage"),
    ("".join(f" {v:.4f} nan {v:.4f} 2e-12\n" for v in np.linspace(0, 0.4, 81)), "not a finite number"),
])
def test_garbled_sweep_fails(tmp_path, report, text, says):
    path = tmp_path / "gate_0.txt"
    path.write_text(text)
    with pytest.raises(device.DeviceError, match=says) as error:
        device.read_sweep(path, 2, VDD)
    report(f"garbled sweep: {error.value}")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(device.DeviceError, match="not found"):
        device.read_sweep(tmp_path / "gate_0.txt", 2, VDD)


@pytest.mark.parametrize("value", [0.0, -1e-15])
def test_non_positive_current_fails(report, value):
    sweep = synthetic(device.Model("nfet", 0.84, 0.3, 4e-14, 1.43, 0.02, 27.0))
    voltage, current = sweep.gate
    current = current.copy()
    current[40] = value
    sweep.gate = (voltage, current)
    with pytest.raises(device.DeviceError, match="non-positive current") as error:
        device.fit_sweep(sweep, "MNL")
    report(f"current {value:g} A: {error.value}")


@pytest.mark.parametrize("n", [0.8, 4.0])
def test_slope_outside_sane_range_fails(report, n):
    sweep = synthetic(device.Model("nfet", 0.84, 0.3, 4e-11, n, 0.0, 27.0))
    with pytest.raises(device.DeviceError, match="outside 1 to 3") as error:
        device.fit_sweep(sweep, "MNL")
    report(f"n {n}: {error.value}")


def test_channel_under_the_gmin_floor_fits(report):
    truth = device.Model("pfet", 0.42, 0.35, 2e-21, 1.5, 0.0, -40.0)
    fitted = device.fit_sweep(synthetic(truth), "MPL")["paper"]
    report(f"pfet at 1e-21 A: fit n {fitted.n:.4f}, I0 {fitted.i0:.4g} A")
    assert fitted.n == pytest.approx(truth.n, rel=1e-6) and fitted.i0 == pytest.approx(truth.i0, rel=1e-6)


def test_short_gate_sweep_fails():
    sweep = synthetic(device.Model("nfet", 0.84, 0.3, 4e-14, 1.43, 0.0, 27.0), vdd=0.09)
    with pytest.raises(device.DeviceError, match="points of the gate sweep"):
        device.fit_sweep(sweep, "MNL")


@pytest.mark.parametrize("change, says", [
    ("missing", "no drain-body current"),
    ("negative", "not a positive reverse current"),
    ("quadratic", "leaves a diode and a conductance"),
])
def test_garbled_junction_fails(report, change, says):
    sweep = synthetic(device.Model("nfet", 0.84, 0.3, 4e-14, 1.43, 0.0, 27.0))
    voltage, current = sweep.junction
    if change == "missing":
        sweep.junction = None
    elif change == "negative":
        sweep.junction = (voltage, -current)
    else:
        sweep.junction = (voltage, current + 1e-13 * (voltage / VDD) ** 2)
    with pytest.raises(device.DeviceError, match=says) as error:
        device.fit_sweep(sweep, "MNL")
    report(f"{change} junction: {error.value}")


@pytest.mark.parametrize("values", [(-1e-15, 1.3, 1e-15), (1e-15, 0.0, 1e-15), (1e-15, 1.3, -1e-15),
                                    (float("nan"), 1.3, 1e-15)])
def test_bad_junction_fails(values):
    with pytest.raises(device.DeviceError, match="junction"):
        device.Junction("nfet", 0.84, 0.3, *values, 27.0)


def test_fit_goes_on_past_a_failing_device(monkeypatch, report):
    good = synthetic(device.Model("nfet", 0.84, 0.3, 4e-14, 1.43, 0.02, 27.0))
    bad = synthetic(device.Model("pfet", 0.42, 0.35, 3e-14, 4.0, 0.0, 27.0))
    monkeypatch.setattr(device, "measure", lambda *arguments: {VDD: {"MNL": good, "MPL": bad}})
    devices = {"MNL": ("nfet", 0.84, 0.3), "MPL": ("pfet", 0.42, 0.35)}

    # Keep the failure in place of the models, or raise it
    found = device.fit_supplies(devices, supplies=(VDD,), strict=False)[VDD]
    report(str(found["MPL"]))
    assert isinstance(found["MPL"], device.DeviceError)
    assert "MPL" in str(found["MPL"]) and "VDD 0.4 V" in str(found["MPL"])
    assert set(found["MNL"]) == {"paper", "dibl", "junction"}
    with pytest.raises(device.DeviceError, match="MPL"):
        device.fit_supplies(devices, supplies=(VDD,))


@pytest.mark.parametrize("size", [(0.0, 0.3), (-0.84, 0.3), (0.84, 0.0), (0.84, -0.3), (float("nan"), 0.3)])
def test_bad_size_fails_before_a_run(report, size):
    with pytest.raises(device.DeviceError, match="must be a positive number") as error:
        device.fit({"MNL": ("nfet", *size)}, kit="sky130")
    report(f"size {size}: {error.value}")
    with pytest.raises(device.DeviceError, match="must be a positive number"):
        device.Model("nfet", *size, 4e-14, 1.43, 0.0, 27.0)


@pytest.mark.parametrize("devices, kit, says", [
    ({}, "sky130", "no devices"),
    ({"MNL": ("nmos", 0.84, 0.3)}, "sky130", "neither nfet nor pfet"),
    ({"M NL": ("nfet", 0.84, 0.3)}, "sky130", "not a SPICE name"),
    ({"MNL": ("nfet", 0.84)}, "sky130", "expected"),
    ({"MNL": ("nfet", 0.84, 0.3)}, "nokit", "unknown kit"),
])
def test_bad_request_fails_before_a_run(devices, kit, says):
    with pytest.raises(device.DeviceError, match=says):
        device.fit(devices, kit=kit)


@pytest.mark.parametrize("vdd", [0.0, -0.4, 2.5, float("nan")])
def test_bad_supply_fails(vdd):
    with pytest.raises(device.DeviceError, match="supply"):
        device.fit({"MNL": ("nfet", 0.84, 0.3)}, vdd=vdd)
