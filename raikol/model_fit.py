"""Fits of the real-number model's laws to block-run tables (numpy and scipy).

The follower law is the EKV forward current with the body effect,
    I = 2 n beta U_T^2 ln^2(1 + exp((V_P - v_s) / 2 U_T)),
    V_P = v_g - V_T0 - gamma (sqrt(v_g - V_T0 + (sqrt(phi) + gamma/2)^2) - sqrt(phi) - gamma/2),
    n = 1 + gamma / (2 sqrt(V_P + phi)),
fitted on log current by scipy's bounded least squares (trust region reflective), and, where a
DC transfer is given, on that transfer in volts at its operating current as well.  The pixel
follower's series resistance (the row select in triode and the line) is
    R_s(v) = R_0 + 1 / (G_sel (V_on - v)).
Sinks are
    I(v) = I_B0 (1 + lambda x + lambda2 x^2) (1 - exp(-v / v_knee)),  x = v - v_ref,
conductances and capacitances are straight lines in the node voltage, and the hold pedestal a
parabola in the held level.
"""

import math

import numpy as np
from scipy.optimize import least_squares


class FitError(Exception):
    pass


def softplus(y):
    y = np.asarray(y, dtype=float)
    return np.where(y > 30.0, y + np.log1p(np.exp(-np.minimum(y, 700.0))),
                    np.log1p(np.exp(np.minimum(y, 30.0))))


def pinch_off(vg, vt0, gamma, phi):
    """EKV pinch-off voltage V_P(v_g) and slope factor n, the body effect included."""
    root = math.sqrt(phi) + gamma / 2.0
    vp = np.asarray(vg, dtype=float) - vt0 - gamma * (
        np.sqrt(np.maximum(np.asarray(vg, dtype=float) - vt0 + root * root, 1e-12)) - root)
    n = 1.0 + gamma / (2.0 * np.sqrt(np.maximum(vp + phi, 1e-6)))
    return vp, n


def ekv(beta, vt0, gamma, phi, ut, vg, vs):
    """EKV forward current I = 2 n beta U_T^2 ln^2(1 + exp((V_P - v_s) / 2 U_T))."""
    vp, n = pinch_off(vg, vt0, gamma, phi)
    return 2.0 * n * beta * ut * ut * softplus((vp - np.asarray(vs, dtype=float)) / (2.0 * ut)) ** 2


# bounds of the EKV fit: ln beta, V_T0 (V), gamma (V^0.5), phi (V)
EKV_LOWER = (-np.inf, -np.inf, 0.0, 0.2)
EKV_UPPER = (np.inf, np.inf, 2.0, 20.0)


def source_error(beta, vt0, gamma, phi, ut, vg, vs, current):
    """How far (V) the law's source level at current lies above vs, to first order."""
    law = ekv(beta, vt0, gamma, phi, ut, vg, vs)
    gm = (ekv(beta, vt0, gamma, phi, ut, vg, np.asarray(vs) - 1e-4)
          - ekv(beta, vt0, gamma, phi, ut, vg, np.asarray(vs) + 1e-4)) / 2e-4
    return (law - current) / np.maximum(gm, 1e-12)


# a transfer error of this many volts weighs as much as the whole log-current fit's rms of 1
TRANSFER_SCALE = 1e-4


def fit_ekv(vg, vs, current, ut, low, high, transfer=None):
    """beta, V_T0, gamma, phi of the EKV law over points with low <= current <= high.

    transfer = (vg, vs, current) adds a DC transfer at its operating current: at each point the
    law's current error over its own conductance there is the error of the source level in
    volts, weighed against the log current by TRANSFER_SCALE.  Returns the parameters and the
    rms error of the log current (natural log units)."""
    vg, vs, current = (np.asarray(a, dtype=float) for a in (vg, vs, current))
    keep = (current >= low) & (current <= high)
    if keep.sum() < 10:
        raise FitError(f"only {int(keep.sum())} points between {low:.2e} and {high:.2e} A")
    vg, vs, current = vg[keep], vs[keep], current[keep]
    target = np.log(current)
    if transfer is not None:
        t_vg, t_vs, t_current = (np.asarray(a, dtype=float) for a in transfer)
        if t_vg.size < 3 or not np.all(t_current > 0):
            raise FitError("the DC transfer needs three points with positive current")
        t_weight = 1.0 / (TRANSFER_SCALE * math.sqrt(t_vg.size))

    def residuals(p):
        log_beta, vt0, gamma, phi = p
        model = ekv(math.exp(log_beta), vt0, gamma, phi, ut, vg, vs)
        log_error = np.log(np.maximum(model, 1e-30)) - target
        if transfer is None:
            return log_error
        volts = source_error(math.exp(log_beta), vt0, gamma, phi, ut, t_vg, t_vs, t_current)
        return np.concatenate([log_error / math.sqrt(target.size), volts * t_weight])

    def solve(start, evaluations, tolerance):
        return least_squares(residuals, start, bounds=(EKV_LOWER, EKV_UPPER), x_scale="jac",
                             ftol=tolerance, xtol=tolerance, gtol=tolerance,
                             max_nfev=evaluations)

    # starts over the plausible range; the log-current surface has flat valleys
    best = None
    for gamma in (0.2, 0.5, 0.9):
        for vt0 in (-0.2, 0.2, 0.5, 0.8):
            for log_beta in (math.log(1e-5), math.log(1e-4), math.log(1e-3)):
                result = solve([log_beta, vt0, gamma, 0.8], 60, 1e-8)
                if best is None or result.cost < best.cost:
                    best = result
    result = solve(best.x, 2000, 1e-12)
    if not np.all(np.isfinite(result.fun)):
        raise FitError("the EKV fit did not converge to finite residuals")
    params = result.x
    log_error = np.log(np.maximum(ekv(math.exp(params[0]), params[1], params[2], params[3], ut,
                                      vg, vs), 1e-30)) - target
    rms = math.sqrt(float(np.mean(log_error ** 2)))
    return {"beta": math.exp(params[0]), "vt0": float(params[1]), "gamma": float(params[2]),
            "phi": float(params[3])}, rms


def fit_line(x, y):
    """Least-squares straight line: (value at x_ref = 0 offset, slope)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or np.ptp(x) == 0:
        raise FitError("a line needs two distinct points")
    slope, offset = np.polyfit(x, y, 1)
    return float(offset), float(slope)


def fit_parabola(x, y):
    """Least-squares parabola: (value, slope, curvature) at x = 0."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if np.unique(x).size < 3:
        raise FitError("a parabola needs three distinct points")
    curvature, slope, offset = np.polyfit(x, y, 2)
    return float(offset), float(slope), float(curvature)


# the least headroom below V_on at which R_s is taken, and the least that the fit leaves
SERIES_HEADROOM = 0.05


def series_resistance(series, v):
    """R_s(v) = R_0 + 1 / (G_sel (V_on - v)) of the dict series (r0, g_sel, v_on)."""
    headroom = np.maximum(series["v_on"] - np.asarray(v, dtype=float), SERIES_HEADROOM)
    return series["r0"] + 1.0 / (series["g_sel"] * headroom)


def fit_series(level, drop, current):
    """R_0, G_sel, V_on of the series resistance from its drop (V) at a current (A) at each
    level (V), in volts; the row select's triode conductance falls as the level nears V_on."""
    level, drop, current = (np.asarray(a, dtype=float) for a in (level, drop, current))
    if level.size < 4 or np.unique(level).size < 4:
        raise FitError("the series drop needs four distinct levels")
    if not (np.all(drop > 0) and np.all(current > 0)):
        raise FitError("the series drop and its current must be positive")
    resistance = drop / current
    top = float(level.max())

    def residuals(p):
        r0, log_g, headroom = p
        series = {"r0": r0, "g_sel": math.exp(log_g), "v_on": top + headroom}
        return current * series_resistance(series, level) - drop

    best = None
    for headroom in (0.1, 0.3, 1.0):
        for share in (0.3, 0.7):
            r0 = (1.0 - share) * float(resistance.min())
            g_sel = 1.0 / (share * float(resistance.min()) * (top + headroom - float(level.min())))
            result = least_squares(residuals, [r0, math.log(g_sel), headroom],
                                   bounds=((-np.inf, -np.inf, SERIES_HEADROOM),
                                           (np.inf, np.inf, 5.0)),
                                   x_scale="jac", ftol=1e-12, xtol=1e-12, gtol=1e-12)
            if best is None or result.cost < best.cost:
                best = result
    r0, log_g, headroom = best.x
    rms = math.sqrt(2.0 * best.cost / level.size)
    return {"r0": float(r0), "g_sel": math.exp(log_g), "v_on": top + float(headroom)}, rms


def crossing(x, y):
    """The x at which y first changes sign (linear between points); fails where it never does."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    signs = np.flatnonzero(np.sign(y[:-1]) * np.sign(y[1:]) <= 0)
    if x.size < 2 or signs.size == 0:
        raise FitError("the sweep never crosses its operating current")
    k = signs[0]
    if y[k] == y[k + 1]:
        return float(x[k])
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def sink_current(sink, v):
    """I(v) = I_B0 (1 + lambda x + lambda2 x^2) (1 - exp(-v / v_knee)), x = v - v_ref."""
    v = np.asarray(v, dtype=float)
    x = v - sink["v_ref"]
    return sink["ib"] * (1.0 + sink["lambda"] * x + sink["lambda2"] * x * x) * \
        (1.0 - np.exp(-np.maximum(v, 0.0) / sink["knee"]))


def fit_sink(voltage, current, v_ref, span):
    """I_B0, lambda, lambda2, v_knee of a sink swept from 0 V; span = (low, high) of its
    straight part.  A line and the knee below it give the start, and least squares on the
    relative current from 0.2 V to 0.2 V above the span refine all four."""
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    straight = (voltage >= span[0]) & (voltage <= span[1])
    if straight.sum() < 3:
        raise FitError("the sink sweep has too few points in its straight part")
    offset, slope = fit_line(voltage[straight] - v_ref, current[straight])
    if offset <= 0:
        raise FitError(f"sink current {offset:.3e} A is not positive")
    line = offset * (1.0 + slope / offset * (voltage - v_ref))
    low = (voltage > 0.0) & (voltage < span[0]) & (current > 0.05 * offset) & \
          (current < 0.95 * line)
    if low.sum() < 2:
        raise FitError("the sink sweep shows no knee below its straight part")
    knees = -voltage[low] / np.log(1.0 - current[low] / line[low])
    used = (voltage >= 0.2) & (voltage <= span[1] + 0.2)

    def residuals(p):
        sink = {"ib": p[0] * offset, "lambda": p[1], "lambda2": p[2], "knee": p[3], "v_ref": v_ref}
        return sink_current(sink, voltage[used]) / current[used] - 1.0

    result = least_squares(residuals, [1.0, slope / offset, 0.0, float(np.median(knees))],
                           bounds=((0.5, -np.inf, -np.inf, 1e-3), (2.0, np.inf, np.inf, 1.0)),
                           x_scale="jac")
    ib, lam, lam2, knee = result.x
    return {"ib": float(ib * offset), "lambda": float(lam), "lambda2": float(lam2),
            "knee": float(knee), "v_ref": v_ref}


def read_table(path, columns):
    """Rows of a whitespace table with a header line, as arrays; fails on garbled lines."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise FitError(f"{path}: table is missing") from None
    if len(lines) < 3:
        raise FitError(f"{path}: table has {len(lines)} lines")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != columns:
            raise FitError(f"{path}: line {number} has {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}: line {number} is not numeric") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: non-finite values")
    return table.T
