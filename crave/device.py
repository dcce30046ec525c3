"""Sub-threshold device fit"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crave import spice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

KINDS = ("nfet", "pfet")
KIT_DEVICES = {
    "sky130": {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"},
}

# Copy the cell netlist's instance parameters, so that the junction areas match the cell
GEOMETRY = ("nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'"
            " pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'"
            " nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1")

STEP = 0.005
GATE_START = 0.05
DRAIN_START = 0.1
DRAIN_BIASES = (0.5, 1.0)
POINTS = 10
SLOPE_RANGE = (1.0, 3.0)
EMISSION = np.round(np.arange(1.0, 2.0 + 1e-9, 0.01), 2)
JUNCTION_TOLERANCE = 0.05
NAME = re.compile(r"^[A-Za-z]\w*$")


class DeviceError(ValueError):
    """A device request or sweep that gives no trustworthy model"""


def thermal_voltage(temp):
    """Return kT/q in volts at temp in degrees Celsius"""
    return BOLTZMANN * (temp + KELVIN) / CHARGE


@dataclass(frozen=True)
class Model:
    """Sub-threshold drain current of one device, magnitudes for the pfet

    I_D = i0 exp((V_GS + eta V_DS) / (n V_T)) (1 - exp(-V_DS / V_T)), W and L in um,
    temp in degrees Celsius. The paper's model has eta = 0.
    """

    kind: str
    w: float
    l: float
    i0: float
    n: float
    eta: float
    temp: float

    def __post_init__(self):
        check_device("model", self.kind, self.w, self.l)
        check_finite("model", self, ("i0", "n", "eta", "temp"))
        if self.i0 <= 0 or self.n <= 0:
            raise DeviceError(f"model needs a positive i0 and n, got i0 {self.i0:g} A and n {self.n:g}")

    @property
    def vt(self):
        return thermal_voltage(self.temp)

    def current(self, vgs, vds):
        vgs = np.asarray(vgs, dtype=float)
        vds = np.asarray(vds, dtype=float)
        return self.i0 * np.exp((vgs + self.eta * vds) / (self.n * self.vt)) * -np.expm1(-vds / self.vt)


@dataclass(frozen=True)
class Junction:
    """Drain-body current of one device at reverse bias, magnitudes for the pfet

    I_J = saturation (1 - exp(-V_DB / (emission V_T))) + conductance V_DB. The first term
    is the kit's diode, the second mostly the gmin that ngspice puts across each junction.
    """

    kind: str
    w: float
    l: float
    saturation: float
    emission: float
    conductance: float
    temp: float

    def __post_init__(self):
        check_device("junction", self.kind, self.w, self.l)
        check_finite("junction", self, ("saturation", "emission", "conductance", "temp"))
        if self.saturation < 0 or self.conductance < 0 or self.emission <= 0:
            raise DeviceError(f"junction needs a non-negative saturation current and conductance and a positive "
                              f"emission coefficient, got {self.saturation:g} A, {self.conductance:g} S, "
                              f"{self.emission:g}")

    @property
    def vt(self):
        return thermal_voltage(self.temp)

    def current(self, vdb):
        vdb = np.asarray(vdb, dtype=float)
        return self.saturation * -np.expm1(-vdb / (self.emission * self.vt)) + self.conductance * vdb


@dataclass
class Sweep:
    """Measured currents of one device at one supply, magnitudes in A

    gate holds (V_GS, I_CH) at V_DS = vdd. drain holds one (V_GS, V_DS, I_CH) for each gate
    bias. I_CH is the channel current, read at the source. junction holds (V_DB, I_J), the
    drain-body current read at the body during the first drain sweep.
    """

    kind: str
    w: float
    l: float
    temp: float
    vdd: float
    gate: tuple
    drain: list
    junction: tuple = None


def check_finite(name, record, fields):
    """Refuse a record whose named fields are not all finite numbers"""
    for field in fields:
        if not math.isfinite(getattr(record, field)):
            raise DeviceError(f"{name} {field} is not a finite number")


def check_device(name, kind, w, l):
    """Refuse an unknown kind or a size that is not a positive number"""
    if kind not in KINDS:
        raise DeviceError(f"device {name}: kind {kind!r} is neither nfet nor pfet")
    for label, value in (("width", w), ("length", l)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DeviceError(f"device {name}: {label} {value!r} um must be a positive number")


def check_request(devices, supplies, kit):
    """Refuse a device set, supply list or kit that cannot be fitted"""
    if not devices:
        raise DeviceError("no devices to fit")
    for name, entry in devices.items():
        if not NAME.match(str(name)):
            raise DeviceError(f"device name {name!r} is not a SPICE name")
        if len(entry) != 3:
            raise DeviceError(f"device {name}: expected (kind, w, l), got {entry!r}")
        check_device(name, *entry)
    if not supplies:
        raise DeviceError("no supply to fit at")
    for vdd in supplies:
        if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or not 0.1 <= vdd <= 1.8:
            raise DeviceError(f"supply {vdd!r} V lies outside 0.1 V to 1.8 V")
    if kit not in KIT_DEVICES:
        raise DeviceError(f"unknown kit {kit!r}, known kits: {', '.join(KIT_DEVICES)}")


def deck(devices, supplies, kit="sky130"):
    """Return one deck that sweeps every device on its own sources at every supply

    Each device sits with its source and body at ground, and its gate and drain follow
    the swept nodes gate and drain through controlled sources (inverted for a pfet),
    so one DC sweep measures every device at once. The drain is swept at V_GS of
    VDD/2 and VDD.

    Read the channel current at the source and the drain junction's at the body, never at
    the drain. The drain carries both, and at -40 C the gmin that ngspice puts across the
    drain junction (1e-15 S) matches the whole channel of a long pfet at the sf corner: a
    0.42/0.35 pfet at sf, -40 C, 0.3 V on the drain and |V_GS| = 0.3 V gives 3.6e-16 A at
    the source and 3.0e-16 A at the body. The source junction sits at zero bias, so its
    diode and its gmin carry nothing, and the kit's models switch off gate tunnelling
    (igcmod = igbmod = 0), so the source current is the channel current alone.
    """
    lines = ["* crave device fit", "vgate gate 0 0", "vdrain drain 0 0"]
    for name, (kind, w, l) in devices.items():
        sign = 1 if kind == "nfet" else -1
        label = name.lower()
        lines += [
            "",
            f"* {name} {kind} {w:g}/{l:g}",
            f"egate_{label} g_{label} 0 gate 0 {sign}",
            f"edrain_{label} d_{label} 0 drain 0 {sign}",
            f"vsource_{label} s_{label} 0 0",
            f"vbody_{label} b_{label} 0 0",
            f"x{label} d_{label} g_{label} s_{label} b_{label} {KIT_DEVICES[kit][kind]} L={l:g} W={w:g} {GEOMETRY}",
        ]
    currents = " ".join(f"i(vsource_{name.lower()}) i(vbody_{name.lower()})" for name in devices)

    # Sweep the gate at V_DS = VDD, then the drain at each gate bias, at each supply
    lines += ["", ".control"]
    for index, vdd in enumerate(supplies):
        lines += [
            "alter vgate dc 0",
            f"alter vdrain dc {vdd:.6g}",
            f"dc vgate 0 {vdd:.6g} {STEP:g}",
            f"wrdata gate_{index}.txt {currents}",
        ]
        for bias_index, bias in enumerate(DRAIN_BIASES):
            lines += [
                f"alter vgate dc {bias * vdd:.6g}",
                f"dc vdrain 0 {vdd:.6g} {STEP:g}",
                f"wrdata drain_{index}_{bias_index}.txt {currents}",
            ]
    lines += [f"echo sweeps = {len(supplies)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, count, stop):
    """Read one wrdata file of count devices swept from 0 to stop

    Return the swept voltage and a (points, count) array of currents.
    """
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"sweep file {path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise DeviceError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if not rows:
        raise DeviceError(f"sweep file {path} is empty")
    if any(len(row) != 2 * count for row in rows):
        raise DeviceError(f"sweep file {path} has rows that are not {2 * count} columns of voltage and current")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DeviceError(f"sweep file {path} holds a value that is not a finite number")

    # Check the swept voltage against the requested grid
    voltage = data[:, 0]
    expected = np.linspace(0, stop, int(round(stop / STEP)) + 1)
    if len(voltage) != len(expected) or np.max(np.abs(voltage - expected)) > 1e-9:
        raise DeviceError(f"sweep file {path} does not run from 0 V to {stop:g} V in {STEP * 1e3:g} mV steps")
    if np.any(np.abs(data[:, 0::2] - voltage[:, None]) > 1e-12):
        raise DeviceError(f"sweep file {path} has columns of unequal swept voltage")
    return voltage, data[:, 1::2]


def measure(devices, corner="tt", temp=27, supplies=(0.4,), kit="sky130", folder=None):
    """Sweep every device in one ngspice run and return {vdd: {name: Sweep}}"""
    supplies = list(supplies)
    check_request(devices, supplies, kit)
    result = spice.run(deck(devices, supplies, kit), corner=corner, temp=temp, kit=kit,
                       expect=["sweeps"], folder=folder)
    if result.figures["sweeps"] != len(supplies):
        raise DeviceError(f"device run in {result.folder} finished {result.figures['sweeps']:g} of "
                          f"{len(supplies)} supplies")

    # Turn the pfet currents into magnitudes, two columns a device
    signs = np.repeat([1.0 if kind == "nfet" else -1.0 for kind, _, _ in devices.values()], 2)
    count = 2 * len(devices)
    found = {}
    for index, vdd in enumerate(supplies):
        gate_voltage, gate_current = read_sweep(result.folder / f"gate_{index}.txt", count, vdd)
        gate_current = gate_current * signs
        drains = []
        for bias_index, bias in enumerate(DRAIN_BIASES):
            voltage, current = read_sweep(result.folder / f"drain_{index}_{bias_index}.txt", count, vdd)
            drains.append((bias * vdd, voltage, current * signs))
        found[vdd] = {}
        for column, (name, (kind, w, l)) in enumerate(devices.items()):
            channel, body = 2 * column, 2 * column + 1
            found[vdd][name] = Sweep(kind, w, l, float(temp), vdd, (gate_voltage, gate_current[:, channel]),
                                     [(bias, voltage, current[:, channel]) for bias, voltage, current in drains],
                                     (drains[0][1], drains[0][2][:, body]))
    return found


def usable(name, label, vgs, vds, current, start, vdd):
    """Return the points of one sweep from start upwards, as V_GS, V_DS and ln I_CH"""
    swept = vgs if label == "gate" else vds
    inside = swept >= start - 1e-9
    bad = inside & ~(current > 0)
    if np.any(bad):
        at = np.nonzero(bad)[0][0]
        raise DeviceError(f"{name}: non-positive current {current[at]:g} A in the {label} sweep at "
                          f"V_GS {vgs[at]:g} V, V_DS {vds[at]:g} V, VDD {vdd:g} V")
    return vgs[inside], vds[inside], np.log(current[inside])


def fit_junction(sweep, name="device"):
    """Fit the diode and the conductance of the drain-body current

    The least squares run on the relative error from the first step upwards, with the
    saturation current and the conductance kept non-negative, for each emission
    coefficient from 1 to 2 in steps of 0.01. The best fit must follow every point within
    JUNCTION_TOLERANCE.
    """
    from scipy.optimize import nnls

    if sweep.junction is None:
        raise DeviceError(f"{name}: the sweep holds no drain-body current")
    voltage, current = (np.asarray(values, dtype=float) for values in sweep.junction)
    kept = voltage >= STEP - 1e-9
    voltage, current = voltage[kept], current[kept]
    if len(voltage) < POINTS or np.any(current <= 0):
        raise DeviceError(f"{name}: the drain-body current at VDD {sweep.vdd:g} V is not a positive reverse "
                          f"current at {POINTS} points or more")

    # Try each emission coefficient
    vt = thermal_voltage(sweep.temp)
    best = None
    for emission in EMISSION:
        matrix = np.column_stack([-np.expm1(-voltage / (emission * vt)), voltage]) / current[:, None]
        solution, _ = nnls(matrix, np.ones_like(voltage))
        error = np.max(np.abs(matrix @ solution - 1))
        if best is None or error < best[0]:
            best = (error, emission, solution)
    error, emission, (saturation, conductance) = best
    if error > JUNCTION_TOLERANCE:
        raise DeviceError(f"{name}: the drain-body current at VDD {sweep.vdd:g} V leaves a diode and a conductance "
                          f"by up to {error:.1%}, more than {JUNCTION_TOLERANCE:.0%}")
    return Junction(sweep.kind, sweep.w, sweep.l, float(saturation), float(emission), float(conductance),
                    sweep.temp)


def fit_sweep(sweep, name="device"):
    """Fit the paper's model and the model with DIBL to the channel, and the drain junction

    The least squares run in log current. The paper's model takes V_GS from 50 mV to VDD
    at V_DS = VDD. The model with DIBL takes these points and V_DS from 100 mV to VDD at
    V_GS of VDD/2, where the inverters switch, and of VDD.

    The cell's devices see gate voltages from 0 to VDD, so the fit covers that span. It
    starts at 50 mV because the measured curves bend below it (the local n of the tt nfet
    rises from 1.43 to 1.7 at 0 V). The drain sweeps start at 100 mV (4 V_T), where
    1 - exp(-V_DS/V_T) is within 2% of one, so their slope is DIBL and not the diffusion
    term. The junction comes from fit_junction.
    """
    vt = thermal_voltage(sweep.temp)

    # Collect the usable points of each sweep
    gate_voltage, gate_current = (np.asarray(values, dtype=float) for values in sweep.gate)
    gate = usable(name, "gate", gate_voltage, np.full_like(gate_voltage, sweep.vdd), gate_current,
                  GATE_START, sweep.vdd)
    drains = []
    for bias, voltage, current in sweep.drain:
        voltage = np.asarray(voltage, dtype=float)
        drains.append(usable(name, "drain", np.full_like(voltage, bias), voltage,
                             np.asarray(current, dtype=float), DRAIN_START, sweep.vdd))
    if len(gate[0]) < POINTS:
        raise DeviceError(f"{name}: {len(gate[0])} points of the gate sweep at VDD {sweep.vdd:g} V lie above "
                          f"{GATE_START * 1e3:g} mV, at least {POINTS} needed")
    both = [np.concatenate(parts) for parts in zip(gate, *drains)]

    # Fit ln I0 and 1/(n V_T), and with DIBL eta/(n V_T) as well
    models = {}
    for label, (vgs, vds, log_current), columns in (("paper", gate, 2), ("dibl", both, 3)):
        target = log_current - np.log(-np.expm1(-vds / vt))
        matrix = np.column_stack([np.ones_like(vgs), vgs, vds])[:, :columns]
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        log_i0, slope, drain_slope = (*solution, 0.0)[:3]
        n = 1 / (slope * vt) if slope > 0 else math.inf
        if not SLOPE_RANGE[0] <= n <= SLOPE_RANGE[1]:
            raise DeviceError(f"{name}: {label} fit gives n = {n:.3g} at VDD {sweep.vdd:g} V, outside "
                              f"{SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g}, so the sweep is not sub-threshold")
        models[label] = Model(sweep.kind, sweep.w, sweep.l, float(np.exp(log_i0)), float(n),
                              float(drain_slope / slope), sweep.temp)
    models["junction"] = fit_junction(sweep, name)
    return models


def fit_supplies(devices, corner="tt", temp=27, supplies=(0.4,), kit="sky130", folder=None, strict=True):
    """Fit every device at every supply from one ngspice run

    devices maps a name to (kind, w, l) in um. Return
    {vdd: {name: {'paper': Model, 'dibl': Model, 'junction': Junction}}}. With strict
    False a device that gives no model at a supply stands as its DeviceError, so that
    the caller can go on with the rest.
    """
    sweeps = measure(devices, corner, temp, supplies, kit, folder)
    found = {}
    for vdd, named in sweeps.items():
        found[vdd] = {}
        for name, sweep in named.items():
            try:
                found[vdd][name] = fit_sweep(sweep, name)
            except DeviceError as error:
                if strict:
                    raise
                found[vdd][name] = error
    return found


def fit(devices, corner="tt", temp=27, vdd=0.4, kit="sky130", folder=None):
    """Fit every device at one supply and return {name: {'paper': Model, 'dibl': Model, 'junction': Junction}}"""
    return fit_supplies(devices, corner, temp, (vdd,), kit, folder)[vdd]
