"""Closed-form VTCs of the sub-threshold cell"""

import functools
from collections.abc import Mapping
from types import SimpleNamespace

import numpy as np
import sympy

from crave.device import Junction, Model

ROLES = ("pull_up", "pull_down", "access")
ITERATIONS = 30
TOLERANCE = 1e-12
RAIL = 1e-9
STEP = 1e-3
SPACING = 1e-12


class VtcError(ValueError):
    """A VTC request that the equations cannot answer"""


@functools.cache
def equations(dibl):
    """Derive the current balance at an inverter output and its solutions for the input

    The output node meets the pull-up (pfet from VDD, gate at the input), the pull-down
    (nfet to VSS, gate at the input) and the access device (nfet to the bitline, gate at
    the word line). It also carries three junctions: the pull-up's drain to its n-well at
    VDD, and the pull-down's drain and the access device's node-side diffusion to the
    substrate at VSS. The input appears only in the gate exponents, so sympy splits the
    balance into

        P exp(-vin / (n_up V_T)) + C = N exp(vin / (n_down V_T))

    with P, N and C functions of the output alone, C being the access and junction
    currents into the node. sympy.solve gives the input in closed form whenever one of
    the three terms is dropped: P against N is the paper's hold VTC, C against N its read
    VTC with the output low. With all three terms and unequal slope factors sympy.solve raises
    NotImplementedError (two generators), and no closed form exists, so the two-device
    solutions serve as a bracket for the full one (see inverter_input).
    """
    vin, vout, vdd, vbl, wl = sympy.symbols("vin vout vdd vbl wl", real=True)
    vt = sympy.Symbol("vt", positive=True)
    parameters = {}
    diodes = {}
    for role in ROLES:
        i0, n = sympy.symbols(f"i0_{role} n_{role}", positive=True)
        eta = sympy.Symbol(f"eta_{role}", real=True) if dibl else sympy.Integer(0)
        parameters[role] = (i0, n, eta)
        diodes[role] = (sympy.Symbol(f"is_{role}", nonnegative=True), sympy.Symbol(f"nj_{role}", positive=True),
                        sympy.Symbol(f"g_{role}", nonnegative=True))

    def current(role, vgs, vds):
        i0, n, eta = parameters[role]
        return i0 * sympy.exp((vgs + eta * vds) / (n * vt)) * (1 - sympy.exp(-vds / vt))

    def junction(role, reverse):
        saturation, emission, conductance = diodes[role]
        return saturation * (1 - sympy.exp(-reverse / (emission * vt))) + conductance * reverse

    # Write the device and junction currents, signed into the output node
    pull_up = current("pull_up", vdd - vin, vdd - vout)
    pull_down = current("pull_down", vin, vout)
    access_above = current("access", wl - vout, vbl - vout)
    access_below = -current("access", wl - vbl, vout - vbl)
    junctions = junction("pull_up", vdd - vout) - junction("pull_down", vout) - junction("access", vout)

    # Split the input out of the gate exponents
    rate_up = 1 / (parameters["pull_up"][1] * vt)
    rate_down = 1 / (parameters["pull_down"][1] * vt)
    source = pull_up.subs(vin, 0)
    sink = pull_down.subs(vin, 0)
    if sympy.simplify(pull_up - source * sympy.exp(-rate_up * vin)) != 0:
        raise VtcError("the pull-up current does not split as P exp(-vin / (n V_T))")
    if sympy.simplify(pull_down - sink * sympy.exp(rate_down * vin)) != 0:
        raise VtcError("the pull-down current does not split as N exp(vin / (n V_T))")
    if any(sympy.diff(term, vin) != 0 for term in (access_above, access_below, junctions)):
        raise VtcError("the access or junction current depends on the input")

    # Solve each two-device balance for the input
    x = sympy.Symbol("x", real=True)
    up, down, leak, gain, loss, rise, fall = sympy.symbols("P N C Cp Cm a b", positive=True)
    pair = one_root(sympy.Eq(up * sympy.exp(-rise * x), down * sympy.exp(fall * x)), x)
    raised = one_root(sympy.Eq(leak, down * sympy.exp(fall * x)), x)
    drained = one_root(sympy.Eq(leak, up * sympy.exp(-rise * x)), x)

    # Write the full balance as a log ratio of inflow to outflow
    ratio = sympy.log(up * sympy.exp(-rise * x) + gain) - sympy.log(down * sympy.exp(fall * x) + loss)
    slope = sympy.diff(ratio, x)

    # Turn everything into numpy functions
    device = [symbol for role in ROLES for symbol in parameters[role] if symbol.free_symbols]
    diode = [symbol for role in ROLES for symbol in diodes[role]]
    nodes = [vout, vdd, vbl, wl, vt]
    numeric = functools.partial(sympy.lambdify, modules="numpy")
    return SimpleNamespace(
        symbols=SimpleNamespace(vin=vin, vout=vout, vdd=vdd, vbl=vbl, wl=wl, vt=vt, parameters=parameters,
                                diodes=diodes),
        junctions=numeric(nodes + diode, junctions),
        hold=sympy.simplify(pair.subs({up: source, down: sink, rise: rate_up, fall: rate_down})),
        read=sympy.simplify(raised.subs({leak: access_above, down: sink, fall: rate_down})),
        source=numeric(nodes + device, source),
        sink=numeric(nodes + device, sink),
        access_above=numeric(nodes + device, access_above),
        access_below=numeric(nodes + device, access_below),
        pair=numeric([up, down, rise, fall], pair),
        raised=numeric([leak, down, fall], raised),
        drained=numeric([leak, up, rise], drained),
        ratio=numeric([x, up, down, gain, loss, rise, fall], ratio),
        slope=numeric([x, up, down, gain, loss, rise, fall], slope),
    )


def one_root(equation, x):
    """Return the single solution of an equation, or raise"""
    roots = sympy.solve(equation, x)
    if len(roots) != 1:
        raise VtcError(f"sympy found {len(roots)} solutions of {equation}, one expected")
    return roots[0]


def pick(model, dibl, role="device"):
    """Return the Model of a role, from a Model or from a {'paper', 'dibl', 'junction'} mapping"""
    if isinstance(model, Mapping):
        key = "dibl" if dibl else "paper"
        if key not in model:
            raise VtcError(f"{role}: no {key!r} model among {', '.join(model)}")
        model = model[key]
    if not isinstance(model, Model):
        raise VtcError(f"{role}: expected a device.Model, got {type(model).__name__}")
    if not dibl and model.eta != 0:
        raise VtcError(f"{role}: a model with DIBL (eta {model.eta:g}) was given for the paper's model")
    return model


def pick_junction(model, channel, role="device"):
    """Return the Junction of a role from a mapping that holds one, else None"""
    if not isinstance(model, Mapping) or "junction" not in model:
        return None
    junction = model["junction"]
    if not isinstance(junction, Junction):
        raise VtcError(f"{role}: expected a device.Junction, got {type(junction).__name__}")
    if (junction.kind, junction.temp) != (channel.kind, channel.temp):
        raise VtcError(f"{role}: the junction is a {junction.kind} at {junction.temp:g} C, the channel a "
                       f"{channel.kind} at {channel.temp:g} C")
    return junction


def arguments(pull_up, pull_down, access, dibl):
    """Return the models of one inverter and the device and junction arguments of the numpy functions

    A role given as a bare Model, or a missing access device, has no junction.
    """
    models = [pick(model, dibl, role) for model, role in zip((pull_up, pull_down), ROLES)]
    models.append(None if access is None else pick(access, dibl, "access"))
    kinds = tuple(model.kind for model in models if model)
    if kinds[:2] != ("pfet", "nfet") or kinds[2:] not in ((), ("nfet",)):
        raise VtcError(f"pull-up, pull-down and access must be pfet, nfet and nfet, got {', '.join(kinds)}")
    if len({model.temp for model in models if model}) != 1:
        raise VtcError("the models of one inverter come from different temperatures")

    # Stand in a unit device for a missing access device, whose current is then dropped
    values = []
    for model in models:
        i0, n, eta = (model.i0, model.n, model.eta) if model else (1.0, 1.0, 0.0)
        values += [i0, n, eta] if dibl else [i0, n]

    # Stand in an empty junction where none is given
    junctions = []
    diodes = []
    for given, model, role in zip((pull_up, pull_down, access), models, ROLES):
        junction = None if model is None else pick_junction(given, model, role)
        junctions.append(junction)
        diodes += [junction.saturation, junction.emission, junction.conductance] if junction else [0.0, 1.0, 0.0]
    return models, values, junctions, diodes


def check_levels(vdd, vbl, wl):
    """Refuse a supply, bitline or word line level that the balance does not describe"""
    if not np.isfinite(vdd) or vdd <= 0:
        raise VtcError(f"supply {vdd!r} V must be a positive number")
    if not np.isfinite(vbl) or not 0 <= vbl <= vdd:
        raise VtcError(f"bitline at {vbl!r} V lies outside 0 V to VDD {vdd:g} V")
    if not np.isfinite(wl):
        raise VtcError(f"word line at {wl!r} V is not a number")


def balance(pull_up, pull_down, access, vdd, vbl, wl, vin, vout, dibl):
    """Return the net current in A into the output node at (vin, vout)

    Written from Model.current and Junction.current apart from the sympy derivation, so
    that it checks it.
    """
    (up, down, gate), _, junctions, _ = arguments(pull_up, pull_down, access, dibl)
    check_levels(vdd, vbl, wl)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    above = vbl >= vout
    leak = 0.0
    if gate is not None:
        leak = np.where(above, gate.current(wl - vout, np.maximum(vbl - vout, 0)),
                        -gate.current(wl - vbl, np.maximum(vout - vbl, 0)))

    # Add the junctions, the pull-up's into the node and the others out of it
    for junction, reverse, sense in zip(junctions, (vdd - vout, vout, vout), (1, -1, -1)):
        if junction is not None:
            leak = leak + sense * junction.current(reverse)
    return up.current(vdd - vin, vdd - vout) + leak - down.current(vin, vout)


def inverter_input(pull_up, pull_down, access, vdd, vbl, wl, vout, dibl):
    """Return the input voltage at which an inverter settles at each output voltage

    The pull-up P and pull-down N balance with the access current C (see equations). The
    closed-form two-device solutions bound the root: where C > 0 it lies above both the
    P-N and the C-N solution, where C < 0 below both the P-N and the P-(-C) solution, and
    where C = 0 it is the P-N solution, the paper's hold equation. From that bound, Newton
    steps on the log ratio of inflow to outflow, which is convex or concave in the input,
    move monotonically onto the root. access may be None, which gives the paper's hold
    equation alone.
    """
    models, values, _, diodes = arguments(pull_up, pull_down, access, dibl)
    check_levels(vdd, vbl, wl)
    vout = np.asarray(vout, dtype=float)
    if not np.all(np.isfinite(vout)) or np.any(vout <= 0) or np.any(vout >= vdd):
        raise VtcError(f"output voltages must lie strictly between 0 V and VDD {vdd:g} V")
    form = equations(bool(dibl))
    vt = models[0].vt

    # Evaluate the output-side factors
    nodes = (vout, vdd, vbl, wl, vt)
    up = form.source(*nodes, *values) * np.ones_like(vout)
    down = form.sink(*nodes, *values) * np.ones_like(vout)
    leak = form.junctions(*nodes, *diodes) * np.ones_like(vout)
    if models[2] is not None:
        leak = leak + np.where(vbl >= vout, form.access_above(*nodes, *values), form.access_below(*nodes, *values))
    gain = np.maximum(leak, 0.0)
    loss = np.maximum(-leak, 0.0)
    rise = 1 / (models[0].n * vt)
    fall = 1 / (models[1].n * vt)

    # Start from the closed-form bound
    with np.errstate(divide="ignore"):
        vin = form.pair(up, down, rise, fall)
        vin = np.where(leak > 0, np.maximum(vin, form.raised(np.where(leak > 0, leak, 1.0), down, fall)), vin)
        vin = np.where(leak < 0, np.minimum(vin, form.drained(np.where(leak < 0, -leak, 1.0), up, rise)), vin)

    # Step onto the root of the three-device balance
    moving = leak != 0
    for _ in range(ITERATIONS):
        step = np.where(moving, form.ratio(vin, up, down, gain, loss, rise, fall)
                        / form.slope(vin, up, down, gain, loss, rise, fall), 0.0)
        vin = vin - step
        if np.max(np.abs(step)) < TOLERANCE:
            break
    miss = np.abs(form.ratio(vin, up, down, gain, loss, rise, fall))
    if not np.all(np.isfinite(vin)) or np.max(miss) > 1e-9:
        raise VtcError(f"the balance did not settle within {ITERATIONS} steps, worst log ratio {np.max(miss):.3g}")
    return vin


def side(models, name):
    """Return (pull_up, pull_down, access) of one inverter"""
    if isinstance(models, Mapping):
        missing = [role for role in ROLES if role not in models]
        if missing:
            raise VtcError(f"{name} inverter lacks {', '.join(missing)}")
        return tuple(models[role] for role in ROLES)
    models = tuple(models)
    if len(models) != 3:
        raise VtcError(f"{name} inverter needs pull-up, pull-down and access, got {len(models)} models")
    return models


def transfer(models, vdd, vbl, wl, dibl, sweep):
    """Return one inverter's output on the swept input grid"""
    # Sample the output densely, closer still near the rails
    edge = np.geomspace(RAIL, vdd / 2, 400)
    outputs = np.unique(np.concatenate([edge, np.linspace(0, vdd, 8001)[1:-1], vdd - edge]))
    outputs = outputs[(outputs > 0) & (outputs < vdd)]

    # Drop samples that differ from their neighbour only by rounding, such as 0.25 V / 1000 from both grids
    outputs = outputs[np.concatenate([[True], np.diff(outputs) > SPACING])]
    inputs = inverter_input(*models, vdd, vbl, wl, outputs, dibl)

    # Resample onto the input grid, which the monotonic curve allows
    if np.any(np.diff(inputs) >= 0):
        raise VtcError("the input does not fall at every rising output, so the VTC is not monotonic")

    # Hold the rail samples beyond the sampled inputs, because the curve lies closer still to the rail
    return np.interp(sweep, inputs[::-1], outputs[::-1])


def butterfly(models_left, models_right, vdd, vbl, dibl, points=None, wl=0.0):
    """Return the forward and backward VTCs of the cell in the convention of snm.lobes

    models_left and models_right hold the pull-up, pull-down and access models of each
    inverter, as a mapping by role or a tuple in that order, each a Model or a
    {'paper', 'dibl'} mapping. wl = 0 gives the hold butterfly and wl = vbl = vdd the
    paper's read butterfly. points defaults to a 1 mV input step.
    """
    check_levels(vdd, vbl, wl)
    count = int(round(vdd / STEP)) + 1 if points is None else int(points)
    if count < 3:
        raise VtcError(f"{count} points cannot sample a VTC")
    sweep = np.linspace(0, vdd, count)

    # Take QB from the right inverter, Q from the left
    forward = (sweep, transfer(side(models_right, "right"), vdd, vbl, wl, dibl, sweep))
    backward = (sweep, transfer(side(models_left, "left"), vdd, vbl, wl, dibl, sweep))
    return forward, backward
