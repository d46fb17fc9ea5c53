"""Fits of the real-number model's laws to block-run tables (numpy and scipy).

The follower law is the EKV forward current with the body effect,
    I = 2 n beta U_T^2 ln^2(1 + exp((V_P - v_s) / 2 U_T)),
    V_P = v_g - V_T0 - gamma (sqrt(v_g - V_T0 + (sqrt(phi) + gamma/2)^2) - sqrt(phi) - gamma/2),
    n = 1 + gamma / (2 sqrt(V_P + phi)),
fitted on log current by scipy's bounded least squares (trust region reflective).  Sinks are
    I(v) = I_B0 (1 + lambda (v - v_ref)) (1 - exp(-v / v_knee)),
and conductances and capacitances are straight lines in the node voltage.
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
EKV_UPPER = (np.inf, np.inf, 2.0, 2.0)


def fit_ekv(vg, vs, current, ut, low, high):
    """beta, V_T0, gamma, phi of the EKV law over points with low <= current <= high.

    Returns the parameters and the rms error of the log current (natural log units)."""
    vg, vs, current = (np.asarray(a, dtype=float) for a in (vg, vs, current))
    keep = (current >= low) & (current <= high)
    if keep.sum() < 10:
        raise FitError(f"only {int(keep.sum())} points between {low:.2e} and {high:.2e} A")
    vg, vs, current = vg[keep], vs[keep], current[keep]
    target = np.log(current)

    def residuals(p):
        log_beta, vt0, gamma, phi = p
        model = ekv(math.exp(log_beta), vt0, gamma, phi, ut, vg, vs)
        return np.log(np.maximum(model, 1e-30)) - target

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
    rms = math.sqrt(2.0 * result.cost / target.size)
    return {"beta": math.exp(params[0]), "vt0": float(params[1]), "gamma": float(params[2]),
            "phi": float(params[3])}, rms


def fit_line(x, y):
    """Least-squares straight line: (value at x_ref = 0 offset, slope)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or np.ptp(x) == 0:
        raise FitError("a line needs two distinct points")
    slope, offset = np.polyfit(x, y, 1)
    return float(offset), float(slope)


def fit_sink(voltage, current, v_ref, span):
    """I_B0, lambda, v_knee of a sink swept from 0 V; span = (low, high) of the straight part."""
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
    return {"ib": offset, "lambda": slope / offset, "knee": float(np.median(knees))}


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
