"""Fits that turn the block runs into the parameters of the real-number model."""

import numpy as np

from meas import MeasError


def _band(f, values, low, high, least=8):
    inside = (f >= low) & (f <= high)
    if np.count_nonzero(inside) < least:
        raise MeasError(f"fewer than {least} points between {low:.3g} and {high:.3g} Hz")
    return f[inside], values[inside]


def _finite(**named):
    for name, value in named.items():
        if not np.isfinite(value):
            raise MeasError(f"{name} is not finite")


def capacitance(f, admittance, at):
    """Capacitance of an admittance at the point nearest to a frequency."""
    k = int(np.argmin(np.abs(f - at)))
    if abs(f[k] / at - 1) > 0.2:
        raise MeasError(f"no point near {at:.3g} Hz")
    value = admittance[k].imag / (2 * np.pi * f[k])
    if value <= 0:
        raise MeasError(f"admittance at {f[k]:.3g} Hz is not capacitive")
    return value


def parallel_rc(f, admittance, low, high):
    """R and C of an admittance G + sC, by least squares over a band."""
    f, y = _band(f, admittance, low, high)
    resistance = 1.0 / np.mean(y.real)
    cap = np.sum(y.imag * 2 * np.pi * f) / np.sum((2 * np.pi * f) ** 2)
    _finite(resistance=resistance, cap=cap)
    if resistance <= 0 or cap <= 0:
        raise MeasError("feedback network is not a positive R in parallel with C")
    return resistance, cap


def _levenberg(residual, x, iterations=60):
    """Least squares of residual(x) by Levenberg-Marquardt steps with a numerical Jacobian."""
    error = residual(x)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(x)))
        for k in range(len(x)):
            step = np.zeros(len(x))
            step[k] = 1e-5
            jacobian[:, k] = (residual(x + step) - error) / 1e-5
        normal = jacobian.T @ jacobian
        delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ error)
        trial = residual(x + delta)
        if np.sum(trial**2) < np.sum(error**2):
            x, error, damping = x + delta, trial, damping / 3
        else:
            damping *= 10
            if damping > 1e8:
                break
    return x, error


def node_admittance(f, admittance, low=0.5e6, high=500e6):
    """G_a, C_a, C_n, R_n of Y = G_a + s C_a - s C_n / (1 + s C_n R_n).

    The start comes from the two ends of the band, where Y is G_a + s (C_a - C_n) below
    the NIC's zero and G_a - 1/R_n + s C_a above it. The fit is in relative error.
    """
    f, y = _band(f, admittance, low, high)
    w = 2 * np.pi * f
    g_a = y[0].real
    c_a = y[-1].imag / w[-1]
    c_n = c_a - y[0].imag / w[0]
    r_n = 1.0 / (g_a - y[-1].real) if g_a > y[-1].real else 50.0
    if not (c_a > c_n > 0):
        raise MeasError(f"node admittance shows no negative capacitance ({c_a:.3g} F over {c_n:.3g} F)")
    scale = np.array([1e-3, c_a, c_n, r_n])

    def residual(x):
        error = (node_model(f, *(x * scale)) - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    x, error = _levenberg(residual, np.array([g_a / 1e-3, 1.0, 1.0, 1.0]))
    g_a, c_a, c_n, r_n = x * scale
    _finite(g_a=g_a, c_a=c_a, c_n=c_n, r_n=r_n)
    if c_n <= 0 or r_n <= 0 or c_a <= c_n:
        raise MeasError(f"node fit out of range: C_a {c_a:.3g} F, C_n {c_n:.3g} F, R_n {r_n:.3g} Ohm")
    rms = np.sqrt(np.mean(error**2))
    if rms > 0.05:
        raise MeasError(f"node admittance fits to {100 * rms:.1f}% only")
    return g_a, c_a, c_n, r_n


def node_model(f, g_a, c_a, c_n, r_n):
    s = 2j * np.pi * f
    return g_a + s * c_a - s * c_n / (1 + s * c_n * r_n)


def odd_cubic(v, i, span):
    """g1 and g3 of i = g1 v + g3 v^3 + g5 v^5 over |v| <= span.

    The fifth-order term only keeps g3 from absorbing the curve's outer part.
    """
    inside = np.abs(v) <= span + 1e-12
    if np.count_nonzero(inside) < 7:
        raise MeasError(f"fewer than 7 sweep points within {span} V")
    v, i = v[inside], i[inside]
    if v.min() > -0.9 * span or v.max() < 0.9 * span:
        raise MeasError(f"sweep does not cover +-{span} V")
    matrix = np.column_stack([v, v**3, v**5])
    (g1, g3, _), *_ = np.linalg.lstsq(matrix, i, rcond=None)
    _finite(g1=g1, g3=g3)
    if g1 <= 0:
        raise MeasError(f"slope {g1:.3g} S is not positive")
    return g1, g3


def softplus(x):
    return np.logaddexp(0.0, x)


def switch_conduction(gate, conductance, low_fraction=0.02):
    """slope, v_t and v_s of g = slope v_s ln(1 + exp((V_G - v_t) / v_s)).

    Points below a small fraction of the largest conductance are left out, so the fit
    follows the part of the edge where the switch carries current.
    """
    keep = conductance >= low_fraction * conductance.max()
    if np.count_nonzero(keep) < 10:
        raise MeasError("too few points with the switch on")
    gate, conductance = gate[keep], conductance[keep]
    best = None
    for v_s in np.linspace(0.01, 0.15, 57):
        for v_t in np.linspace(gate.min() - 0.2, gate.max(), 121):
            shape = v_s * softplus((gate - v_t) / v_s)
            slope = np.dot(shape, conductance) / np.dot(shape, shape)
            error = np.sum(((slope * shape - conductance) / conductance.max()) ** 2)
            if best is None or error < best[0]:
                best = (error, slope, v_t, v_s)
    _, slope, v_t, v_s = best

    def residual(x):
        return (x[0] * x[2] * softplus((gate - x[1]) / x[2]) - conductance) / conductance.max()

    (slope, v_t, v_s), error = _levenberg(residual, np.array([slope, v_t, v_s]))
    rms = np.sqrt(np.mean(error**2))
    if rms > 0.03:
        raise MeasError(f"switch conduction fits to {100 * rms:.1f}% of its peak only")
    return slope, v_t, v_s


def switch_cubic(v, current, slope, v_t, v_s, gate):
    """Third-order term c3 of i = g(V_G - v/2) v (1 + c3 v^2), with the far end held.

    g(V_G - v/2) holds the second-order term of a channel whose mean voltage moves by
    half of v, so c3 is what remains.
    """
    inside = np.abs(v) <= 0.1 + 1e-12
    v, current = v[inside], current[inside]
    g = slope * v_s * softplus((gate - v / 2 - v_t) / v_s)
    base = g * v
    nonzero = np.abs(v) > 1e-6
    ratio = current[nonzero] / base[nonzero] - 1.0
    c3 = np.dot(ratio, v[nonzero] ** 2) / np.dot(v[nonzero] ** 2, v[nonzero] ** 2)
    _finite(c3=c3)
    return c3


def partial_fractions(f, response, poles, low, high, iterations=60):
    """H(s) = d + sum r_k / (1 + s / w_k) with real w_k, fitted in relative error.

    For given poles the residues and d are a linear least-squares problem, so only the
    pole frequencies are searched, on a log scale, by Gauss-Newton steps.
    """
    f, h = _band(f, response, low, high)
    s = 2j * np.pi * f
    weight = 1.0 / np.abs(h)

    def solve(log_w):
        w = np.exp(log_w)
        columns = np.column_stack([np.ones_like(s)] + [1.0 / (1 + s / wk) for wk in w])
        columns = columns * weight[:, None]
        matrix = np.vstack([columns.real, columns.imag])
        target = np.concatenate([(h * weight).real, (h * weight).imag])
        coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        return coefficients, matrix @ coefficients - target

    # starting poles spread over the band
    log_w, _ = _levenberg(lambda x: solve(x)[1], np.log(2 * np.pi * np.geomspace(low * 3, high / 3, poles)), iterations)
    coefficients, residual = solve(log_w)
    order = np.argsort(log_w)
    d = coefficients[0]
    residues = coefficients[1:][order]
    w = np.exp(log_w[order])
    _finite(d=d)
    rms = np.sqrt(np.mean(residual**2))
    return d, residues, w, rms


def partial_fraction_model(f, d, residues, w):
    s = 2j * np.pi * f
    return d + sum(r / (1 + s / wk) for r, wk in zip(residues, w))
