# =============================================================================
# model_fit.py              Parameter fits of the Verilog-A model
# =============================================================================

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares, root


class FitError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Device law
# -----------------------------------------------------------------------------

# The order of a law's parameters, as model/dinlo.va names them after the
# device prefix.
LAW = ("k", "vt", "s", "n", "lam", "theta", "sigma")
LOWER = (1e-12, -0.5, 0.01, 1.0, 0.0, 0.0, 0.0)
UPPER = (1.0, 1.5, 0.2, 3.0, 2.0, 5.0, 0.3)


def softplus(u):
    return np.logaddexp(0.0, u)


def mos(law, vgs, vds):
    """EKV current with DIBL, mobility reduction and output conductance, as in dinlo.va."""
    k, vt, s, n, lam, theta, sigma = (law[name] for name in LAW)
    vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
    vte = vt - sigma * vds
    forward = softplus((vgs - vte) / (2 * s))
    reverse = softplus((vgs - vte - n * vds) / (2 * s))
    return k * (forward ** 2 - reverse ** 2) * (1 + lam * np.abs(vds)) / (1 + theta * 2 * s * forward)


def fit_device(vgs, vds, current, floor=1e-8, shape=None):
    """Law of one device from its I(V_GS, V_DS), fitted on the relative error above floor.

    With shape (a law), n, lam and sigma are taken from it and only k, vt, s
    and theta are fitted, as for a diode whose sweep has V_DS = V_GS.
    Returns the law and the rms relative error.
    """
    vgs, vds, current = (np.asarray(value, float).ravel() for value in (vgs, vds, current))
    if not (len(vgs) == len(vds) == len(current)):
        raise FitError("device sweep columns differ in length")
    if not np.all(np.isfinite(current)):
        raise FitError("device sweep holds a value that is not a number")
    used = np.abs(current) > floor
    if used.sum() < 8:
        raise FitError(f"only {used.sum()} points of the device sweep lie above {floor:g} A")

    free = [name for name in LAW if shape is None or name not in ("n", "lam", "sigma")]

    def law_of(values):
        law = dict(zip(free, values))
        if shape is not None:
            law.update({name: shape[name] for name in ("n", "lam", "sigma")})
        return law

    def error(values):
        model = mos(law_of(values), vgs[used], vds[used])
        return (model - current[used]) / (np.abs(current[used]) + 10 * floor)

    start = {"k": max(np.max(np.abs(current)) / 10, 2e-12), "vt": 0.6, "s": 0.04, "n": 1.5,
             "lam": 0.1, "theta": 0.1, "sigma": 0.01}
    index = [LAW.index(name) for name in free]
    bounds = ([LOWER[i] for i in index], [UPPER[i] for i in index])
    guess = np.clip([start[name] for name in free], bounds[0], bounds[1])
    result = least_squares(error, guess, bounds=bounds, x_scale="jac", max_nfev=4000)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return law_of(result.x), rms


def conductance(law, vgs):
    """Small-signal drain conductance at V_DS = 0, where M_Z sits at rest."""
    step = 1e-4
    return float((mos(law, vgs, step) - mos(law, vgs, -step)) / (2 * step))


def transconductance(law, vgs, vds):
    step = 1e-4
    return float((mos(law, vgs + step, vds) - mos(law, vgs - step, vds)) / (2 * step))


# -----------------------------------------------------------------------------
# Mirror outputs
# -----------------------------------------------------------------------------

def mirror(values, volts):
    i0, lam, knee = values
    volts = np.asarray(volts, float)
    return i0 * (1 + lam * volts) * np.tanh(volts / knee)


def fit_mirror(volts, current):
    """I0, output slope and knee of a mirror output against its compliance voltage."""
    volts, current = np.asarray(volts, float), np.asarray(current, float)
    if len(volts) < 4 or not np.all(np.isfinite(current)):
        raise FitError("mirror sweep is too short or not a number")
    top = float(np.max(np.abs(current)))
    if top <= 0:
        raise FitError("mirror sweep carries no current")

    def error(values):
        return (mirror(values, volts) - current) / top

    result = least_squares(error, [top, 0.05, 0.1], bounds=([0, -0.5, 1e-3], [10 * top, 2.0, 2.0]))
    return tuple(float(value) for value in result.x)


# -----------------------------------------------------------------------------
# Node admittances
# -----------------------------------------------------------------------------

def band(freq, low, high):
    freq = np.asarray(freq, float)
    inside = (freq >= low) & (freq <= high)
    if inside.sum() < 2:
        raise FitError(f"no AC points between {low:g} Hz and {high:g} Hz")
    return inside, 2 * math.pi * freq[inside]


def node_capacitance(freq, admittance, low, high):
    """Mean capacitance and conductance of a node over the band low to high."""
    inside, omega = band(freq, low, high)
    admittance = np.asarray(admittance, complex)[inside]
    return float(np.mean(admittance.imag / omega)), float(np.mean(admittance.real))


def y_network(values, freq):
    """Admittance into Y: C_Y and G_0 to AC ground, and C_Z in series with g_Z || C_ZB."""
    c_y, g0, c_z, g_z, c_zb = values
    s = 2j * math.pi * np.asarray(freq, float)
    z_branch = 1 / (s * c_z) + 1 / (g_z + s * c_zb)
    return g0 + s * c_y + 1 / z_branch


def fit_y_network(freq, admittance):
    """C_Y, G_0, C_Z, g_Z and C_ZB from the admittance into Y."""
    freq, admittance = np.asarray(freq, float), np.asarray(admittance, complex)
    scale = np.array([1e-12, 1e-7, 1e-11, 1e-5, 1e-13])

    def error(values):
        model = y_network(values * scale, freq)
        relative = (model - admittance) / np.abs(admittance)
        return np.concatenate([relative.real, relative.imag])

    guess = np.array([1.0, 1.0, 3.0, 5.0, 1.0])
    result = least_squares(error, guess, bounds=(np.zeros(5), np.full(5, np.inf)), x_scale="jac")
    if not result.success:
        raise FitError("the Y network fit did not converge")
    values = result.x * scale
    return dict(zip(("c_y", "g0", "c_z", "g_z", "c_zb"), map(float, values))), float(np.sqrt(np.mean(result.fun ** 2)))


def gate_capacitance(values, vsg):
    low, high, middle, width = values
    return low + (high - low) / (1 + np.exp(-(np.asarray(vsg, float) - middle) / width))


def fit_gate_capacitance(vsg, capacitance):
    """C_Y against the pass device's V_SG as a smooth step from its off to its on value."""
    vsg, capacitance = np.asarray(vsg, float), np.asarray(capacitance, float)
    if len(vsg) < 4:
        raise FitError("C_Y needs at least four Y levels")
    order = np.argsort(vsg)
    vsg, capacitance = vsg[order], capacitance[order]
    scale = float(np.max(capacitance))

    def error(values):
        return (gate_capacitance(values * [scale, scale, 1, 1], vsg) - capacitance) / scale

    guess = [capacitance[0] / scale, capacitance[-1] / scale, float(np.mean(vsg[:2])), 0.05]
    result = least_squares(error, guess, bounds=([0, 0, 0, 0.01], [10, 10, 2, 0.5]))
    low, high, middle, width = result.x * [scale, scale, 1, 1]
    return {"c_y0": float(low), "c_y1": float(high), "c_y_mid": float(middle), "c_y_width": float(width)}


def capacitance_matrix(freq, impedance, low, high):
    """Node capacitances from the transfer impedances of a set of driven nodes.

    impedance[f, i, j] is the voltage at node i for a unit current into node j.
    Returns the mean capacitance matrix over the band, each node's total on the
    diagonal and each coupling, positive, off it, and the admittance matrix at
    every frequency.
    """
    impedance = np.asarray(impedance, complex)
    admittance = np.linalg.inv(impedance)
    inside, omega = band(freq, low, high)
    capacitance = np.mean(admittance[inside].imag / omega[:, None, None], axis=0)
    off = ~np.eye(len(capacitance), dtype=bool)
    capacitance[off] = -capacitance[off]
    return capacitance, admittance


def held_coupling(freq, admittance, response, low, high):
    """Capacitance from each node of the set to a held node, from their response to a unit drive there."""
    current = np.einsum("fij,fj->fi", np.asarray(admittance, complex), np.asarray(response, complex))
    inside, omega = band(freq, low, high)
    return np.mean(current[inside].imag / omega[:, None], axis=0)


# -----------------------------------------------------------------------------
# Error amplifier
# -----------------------------------------------------------------------------

def ea_current(values, vd):
    gm, source, sink, offset = values
    vd = np.asarray(vd, float) - offset
    limit = np.where(vd > 0, source, sink)
    return limit * np.tanh(gm * vd / limit)


def fit_ea(vd, current):
    """gm, largest output currents out and in, and input offset from i_out(V_REF - V_TAP)."""
    vd, current = np.asarray(vd, float), np.asarray(current, float)
    if len(vd) < 8 or not np.all(np.isfinite(current)):
        raise FitError("EA sweep is too short or not a number")
    if not (current.max() > 0 > current.min()):
        raise FitError("EA output current does not change sign over the sweep")
    top = float(np.max(np.abs(current)))
    slope = np.gradient(current, vd)
    centre = int(np.argmin(np.abs(current)))
    if slope[centre] <= 0:
        raise FitError("the EA output current falls as V_REF rises, so its inputs are swapped")

    def error(values):
        return (ea_current(values * [1, top, top, 1], vd) - current) / top

    guess = [max(slope[centre], 1e-7), 1.0, 1.0, float(vd[centre])]
    result = least_squares(error, guess, bounds=([0, 0.05, 0.05, -0.1], [1e-2, 5, 5, 0.1]), x_scale="jac")
    gm, source, sink, offset = result.x * [1, top, top, 1]
    return {"ea_gm": float(gm), "ea_isrc": float(source), "ea_isnk": float(sink), "ea_voff": float(offset)}


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------

CODES = 32


def fit_divider(codes, ratios):
    """VOUT over tap as a quadratic in the code, from the tap ratio of every code."""
    codes, ratios = np.asarray(codes, float), np.asarray(ratios, float)
    if sorted(codes.tolist()) != list(range(CODES)):
        raise FitError("the divider run must give every code from 0 to 31 once")
    if not np.all((ratios > 0) & (ratios < 1)):
        raise FitError("a tap ratio lies outside 0 to 1")
    g2, g1, g0 = np.polyfit(codes, 1 / ratios, 2)
    residual = float(np.max(np.abs(np.polyval([g2, g1, g0], codes) - 1 / ratios)))
    return {"div_g0": float(g0), "div_g1": float(g1), "div_g2": float(g2)}, residual


def divider_gain(fit, code):
    return fit["div_g0"] + fit["div_g1"] * code + fit["div_g2"] * code ** 2


# -----------------------------------------------------------------------------
# Droop pull-down
# -----------------------------------------------------------------------------

# The states of the droop path in the order of the equations below, and the
# laws that it takes from the device runs.
DROOP_NODES = ("nd", "qh", "qf", "vbh", "n1", "pd", "sd")
DROOP_LAWS = ("copy", "nd", "mni", "msh", "mcd", "mcg", "mr1", "mr2", "md", "mpd")
DROOP_FITTED = ("c_qh", "c_pd")
DROOP_COUPLINGS = (("nd", "qh", "c_gdi"), ("qh", "vbh", "c_gsg"), ("nd", "pd", "c_ndp"), ("qh", "pd", "c_qhp"))


def droop_laws(params):
    return {name: {key: params[f"{name}_{key}"] for key in LAW} for name in DROOP_LAWS}


def droop_currents(params, laws, state, vin, vsense, gate, bias=1.0):
    """Current into each droop node without its capacitances, as the droop section of dinlo.va."""
    nd, qh, qf, vbh, n1, pd, sd = state
    copy = mos(laws["copy"], vsense - gate, vsense - nd)
    diode = mos(laws["nd"], nd, nd)
    sink = mos(laws["mni"], nd, qh)
    split = mos(laws["mcd"], vin - qh, vin - qh) + mos(laws["msh"], vin - qf, vin - qh)
    into_qf = (qh - qf) / params["r_f"]
    output = mos(laws["mcg"], qh - vbh, qh - pd)
    upper = mos(laws["mr1"], vin - n1, vin - n1)
    lower = mos(laws["mr2"], n1 - vbh, n1 - vbh)
    replica = bias * mirror((params["irs_i0"], params["irs_lam"], params["irs_knee"]), vbh)
    degenerated = mos(laws["md"], pd - sd, pd - sd)
    return np.array([copy - diode, split - sink - output - into_qf, into_qf, lower - replica,
                     upper - lower, output - degenerated, degenerated - sd / params["r_d"]], float)


def droop_capacitances(params):
    """Capacitance matrix of the droop states, couplings off the diagonal."""
    c = np.diag([params["c_nd"] + params["c_gdc"] + params["c_d"], params["c_qh"], params["c_f"], params["c_bh"],
                 params["c_n1"], params["c_pd"] + params["c_gdp"], params["c_sd"]])
    for first, second, name in DROOP_COUPLINGS:
        i, j = DROOP_NODES.index(first), DROOP_NODES.index(second)
        c[i, i] += params[name]
        c[j, j] += params[name]
        c[i, j] = c[j, i] = -params[name]
    return c


def droop_path(params, times, vin, vsense, gate, line, start):
    """Droop states for given VSENSE, copy-gate and bias-line waveforms, with Y held.

    The same equations as the droop section of dinlo.va, so that its
    capacitances can be fitted on the transistors' own waveforms. start
    holds the states at the first time.
    """
    times, vsense, gate, line = (np.asarray(value, float) for value in (times, vsense, gate, line))
    line = line - line[0]
    laws = droop_laws(params)
    inverse = np.linalg.inv(droop_capacitances(params))
    gate_slope, sense_slope = np.gradient(gate, times), np.gradient(vsense, times)
    into_nd = np.zeros(len(DROOP_NODES))

    def slope(time, state):
        bias = math.exp(math.tanh(params["ibn_gain"] * float(np.interp(time, times, line))))
        currents = droop_currents(params, laws, state, vin, float(np.interp(time, times, vsense)),
                                  float(np.interp(time, times, gate)), bias)
        into_nd[0] = (params["c_gdc"] * float(np.interp(time, times, gate_slope))
                      + params["c_d"] * float(np.interp(time, times, sense_slope)))
        return inverse @ (currents + into_nd)

    step = max(float(np.min(np.diff(times))), 1e-12)
    solved = solve_ivp(slope, (times[0], times[-1]), np.asarray(start, float), t_eval=times,
                       method="LSODA", max_step=10 * step, rtol=1e-5, atol=1e-7)
    if not solved.success:
        raise FitError(f"the droop-path integration failed: {solved.message}")
    return solved.y


def droop_rest(params, vin, vsense, gate, guess, held=None):
    """Static droop states, with QF equal to QH or, with held, QF held there (a droop too short for R_F C_F).

    Newton starts from guess. Where it fails, as it does from a start far
    from the solution, the path first settles through its capacitances.
    """
    laws = droop_laws(params)
    filtered = DROOP_NODES.index("qf")
    free = [index for index in range(len(DROOP_NODES)) if held is None or index != filtered]

    def states(values):
        state = np.array(guess, float)
        state[free] = values
        if held is not None:
            state[filtered] = held
        return state

    def error(values):
        return droop_currents(params, laws, states(values), vin, vsense, gate)[free] * 1e6

    def solve(start):
        found = root(error, np.asarray(start, float)[free], method="hybr", options={"xtol": 1e-10})
        return found if found.success and np.max(np.abs(found.fun)) < 1e-4 else None

    found = solve(guess)
    if found is None:
        inverse = np.linalg.inv(droop_capacitances(params))
        if held is not None:
            inverse[filtered] = 0.0
        span = 10 * params["r_f"] * params["c_f"] if held is None else 2e-6
        settled = solve_ivp(lambda time, state: inverse @ droop_currents(params, laws, state, vin, vsense, gate),
                            (0.0, span), states(np.asarray(guess, float)[free]), method="LSODA",
                            rtol=1e-6, atol=1e-8)
        found = solve(settled.y[:, -1]) if settled.success else None
    if found is None:
        raise FitError(f"no static droop state at VSENSE {vsense:.4f} V")
    return states(found.x)


def droop_pulldown(params, y, state):
    """Pull-down of Y at a static droop state."""
    pd = state[DROOP_NODES.index("pd")]
    return float(mos(droop_laws(params)["mpd"], pd, y))


def droop_threshold(params, vin, rest, gate, y, guess, current=10e-6, span=0.2):
    """Droop below the resting VSENSE at which the pull-down reaches current, and its value at span.

    QF is held at its resting level, because R_F C_F is far longer than a droop.
    """
    state = droop_rest(params, vin, rest, gate, guess)
    held = state[DROOP_NODES.index("qf")]
    drops = np.arange(0.0, span + 1e-9, 0.5e-3)
    pulls = []
    for drop in drops:
        state = droop_rest(params, vin, rest - drop, gate, state, held=held)
        pulls.append(droop_pulldown(params, y, state))
    pulls = np.array(pulls)
    above = np.nonzero(pulls >= current)[0]
    if len(above) == 0:
        raise FitError(f"the pull-down never reaches {current * 1e6:g} uA within {span * 1e3:g} mV of droop")
    return float(drops[above[0]]), float(pulls[-1])


def fit_droop_capacitances(params, times, vin, vsense, gate, line, observed):
    """C_QH and C_PD that make the droop path follow the transistors' ND, QH and PD.

    observed maps each droop node to its waveform; every node starts there.
    Returns the fitted values and the rms error in volts.
    """
    if any(len(observed[name]) != len(times) for name in DROOP_NODES) or not (
            len(times) == len(vsense) == len(gate) == len(line)):
        raise FitError("the droop waveforms differ in length")
    start = [observed[name][0] for name in DROOP_NODES]
    compared = [DROOP_NODES.index(name) for name in ("nd", "qh", "pd")]
    target = np.concatenate([np.asarray(observed[DROOP_NODES[index]], float) for index in compared])

    def error(values):
        trial = dict(params, **{name: value * 1e-15 for name, value in zip(DROOP_FITTED, values)})
        states = droop_path(trial, times, vin, vsense, gate, line, start)
        return np.concatenate([states[index] for index in compared]) - target

    guess = [params[name] * 1e15 for name in DROOP_FITTED]
    result = least_squares(error, guess, bounds=([1, 1], [2000, 2000]), diff_step=1e-3, xtol=1e-4, max_nfev=60)
    fitted = {name: float(value * 1e-15) for name, value in zip(DROOP_FITTED, result.x)}
    return fitted, float(np.sqrt(np.mean(result.fun ** 2)))


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def error_pct(model, transistors):
    """100 |model - transistors| / transistors; both must be finite and the reference non-zero."""
    for name, value in (("model", model), ("transistors", transistors)):
        if value is None or not math.isfinite(value):
            raise FitError(f"the {name} figure is missing or not a number")
    if transistors == 0:
        raise FitError("the transistors' figure is zero, so no relative error can be formed")
    return 100 * abs(model - transistors) / abs(transistors)
