#!/usr/bin/env python3
# ==============================================================================
# compensation.py -- hybrid cascode compensation solver
# ==============================================================================
"""Closed loop of the Fig. 2 half circuit, the fit to the fourth-order form and
the linear settling, after Yavari et al., "A New Compensation Technique for
Two-Stage CMOS Operational Transconductance Amplifiers", ICECS 2003, sections 2 and 3.

    python3 design/compensation.py [--json FILE] [--ca 1p] [--f 0.6] ...

The exit status is 1 when the design check fails and 2 on bad input.

Finite output resistances are ignored, as in the paper, so the loop gain is
infinite at DC and the closed-loop gain is exactly 1/f.
Polynomial coefficients are in descending powers of s, as scipy.signal takes them.
"""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, field

import numpy as np
from numpy.polynomial import polynomial as P
from scipy.optimize import brentq

# ------------------------------------------------------------------------------
# Design targets and loads
# ------------------------------------------------------------------------------
OMEGA_N_TS = 17.0
SETTLE_TARGET = 200e-9
MIN_DAMPING = 0.5
TOLERANCES = (1e-3, 1e-4)


@dataclass(frozen=True)
class Targets:
    omega_n: float = OMEGA_N_TS / SETTLE_TARGET
    damping: float = 0.9
    alpha: float = 0.95
    beta: float = 0.95
    zero_ratio: float = 0.9


@dataclass(frozen=True)
class Loads:
    ca: float = 1e-12
    cl: float = 2e-12
    c1: float = 0.1e-12
    c3: float = 0.05e-12
    f: float = 0.6


@dataclass(frozen=True)
class DesignPoint:
    gm1: float
    gm2: float
    gm3: float
    gm45_c2: float
    cs: float


@dataclass(frozen=True)
class Mirror:
    """Active-mirror pole of the class-AB stage, in the gm4 path only."""
    pole: float = 2e9
    share: float = 0.5


class DesignError(ValueError):
    """A design input that is garbled, or a design that has no solution."""


def _finite(name, value):
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise DesignError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def check_loads(loads):
    for name in ("ca", "cl", "c1", "c3"):
        value = _finite(name, getattr(loads, name))
        if value < 0:
            raise DesignError(f"capacitance {name} = {value:g} F is negative")
    if loads.ca <= 0 or loads.cl <= 0:
        raise DesignError("Ca and CL must be above zero")
    f = _finite("f", loads.f)
    if not 0 < f <= 1:
        raise DesignError(f"feedback factor f = {f:g} is outside (0, 1]")


def check_point(point):
    for name in ("gm1", "gm2", "gm3", "gm45_c2"):
        if _finite(name, getattr(point, name)) <= 0:
            raise DesignError(f"{name} must be above zero")
    if _finite("cs", point.cs) < 0:
        raise DesignError(f"capacitance cs = {point.cs:g} F is negative")


def check_mirror(mirror):
    if mirror is None:
        return
    if _finite("mirror pole", mirror.pole) <= 0:
        raise DesignError(f"mirror pole {mirror.pole:g} rad/s must be above zero")
    if not 0 <= _finite("mirror share", mirror.share) <= 1:
        raise DesignError(f"mirror share {mirror.share:g} is outside [0, 1]")


def check_targets(targets):
    for name in ("omega_n", "damping", "alpha", "beta", "zero_ratio"):
        if _finite(name, getattr(targets, name)) <= 0:
            raise DesignError(f"target {name} must be above zero")
    if targets.damping >= 1:
        raise DesignError("target damping must be below 1 for a complex pole pair")


# ------------------------------------------------------------------------------
# Polynomial helpers
# ------------------------------------------------------------------------------
# Entries of the node matrix are ascending coefficient arrays in s.
def _determinant(matrix):
    size = len(matrix)
    if size == 1:
        return np.asarray(matrix[0][0], dtype=float)
    total = np.zeros(1)
    for column in range(size):
        entry = np.asarray(matrix[0][column], dtype=float)
        if not np.any(entry):
            continue
        minor = [row[:column] + row[column + 1:] for row in matrix[1:]]
        term = P.polymul(entry, _determinant(minor))
        total = P.polyadd(total, term if column % 2 == 0 else -term)
    return total


def _trim(ascending, scale):
    """Drop top coefficients that are rounding residue once s is scaled by scale."""
    coefficients = np.array(ascending, dtype=float)
    weights = np.abs(coefficients) * scale ** np.arange(len(coefficients))
    keep = np.nonzero(weights > 1e-12 * weights.max())[0]
    return coefficients[: keep[-1] + 1]


def roots(descending):
    """Roots of a polynomial whose coefficients span many decades."""
    coefficients = np.trim_zeros(np.asarray(descending, dtype=float), "f")
    order = len(coefficients) - 1
    if order < 1:
        return np.array([], dtype=complex)
    scale = abs(coefficients[-1] / coefficients[0]) ** (1.0 / order) if coefficients[-1] else 1.0
    scaled = coefficients * scale ** np.arange(order, -1, -1)
    return np.roots(scaled).astype(complex) * scale


def damping(pole):
    return -pole.real / abs(pole)


def is_complex(value):
    # A repeated real root comes back from the eigenvalue solver split by a few
    # ppm into a near-real pair, which must not count as a complex pole.
    return abs(value.imag) > 1e-4 * abs(value)


# ------------------------------------------------------------------------------
# Node equations of the Fig. 2 half circuit
# ------------------------------------------------------------------------------
def node_equations(point, loads, mirror=None):
    """Y(s) x = b vin with x = (v1, q2, v3, vo[, qm]), currents leaving each node.

    N2 carries only C2, so its charge q2 = C2 v2 is the unknown there and the
    class-AB stage enters only as (gm4 + gm5)/C2. With a mirror, the gm4 share
    reaches the output through qm = q2 pm/(s + pm).
    """
    gm1, gm2, gm3, w45, cs = point.gm1, point.gm2, point.gm3, point.gm45_c2, point.cs
    ca, cl, c1, c3, f = loads.ca, loads.cl, loads.c1, loads.c3, loads.f
    zero = [0.0]

    if mirror is None:
        w5, w4 = w45, 0.0
    else:
        w4 = mirror.share * w45
        w5 = w45 - w4

    # N1: gm1 (vin - f vo) + gm2 v1 + s C1 v1 + s Ca (v1 - vo) = 0
    n1 = [[gm2, c1 + ca], zero, zero, [-f * gm1, -ca]]
    # N2: s q2 - gm2 v1 - gm3 v3 = 0
    n2 = [[-gm2], [0.0, 1.0], [-gm3], zero]
    # N3: gm3 v3 + s C3 v3 + s Cs (v3 - vo) = 0
    n3 = [zero, zero, [gm3, c3 + cs], [0.0, -cs]]
    # out: w5 q2 + w4 qm + s CL vo + s Ca (vo - v1) + s Cs (vo - v3) = 0
    out = [[0.0, -ca], [w5], [0.0, -cs], [0.0, cl + ca + cs]]
    rows = [n1, n2, n3, out]
    rhs = [[-gm1], zero, zero, zero]

    if mirror is not None:
        # mirror: (s + pm) qm - pm q2 = 0
        for row in rows:
            row.append(zero)
        out[4] = [w4]
        rows.append([zero, [-mirror.pole], zero, zero, [mirror.pole, 1.0]])
        rhs.append(zero)
    return rows, rhs


def closed_loop(point, loads, mirror=None):
    """vo/vin as (num, den), solved from the node equations by Cramer's rule."""
    check_loads(loads)
    check_point(point)
    check_mirror(mirror)
    rows, rhs = node_equations(point, loads, mirror)
    output = 3
    swapped = [row[:output] + [b] + row[output + 1:] for row, b in zip(rows, rhs)]
    den = _determinant(rows)
    num = _determinant(swapped)
    scale = abs(den[0] / den[-1]) ** (1.0 / (len(den) - 1)) if den[-1] else 1.0
    return _trim(num, scale)[::-1], _trim(den, scale)[::-1]


def denominator(point, loads):
    """d4 to d0 of Fig. 2 without the mirror, expanded by hand from the node equations."""
    gm1, gm2, gm3, w, cs = point.gm1, point.gm2, point.gm3, point.gm45_c2, point.cs
    ca, cl, c1, c3, f = loads.ca, loads.cl, loads.c1, loads.c3, loads.f
    n1_total = c1 + ca
    n3_total = c3 + cs
    out_total = cl + ca + cs

    d4 = n1_total * (out_total * n3_total - cs ** 2) - ca ** 2 * n3_total
    d3 = (gm2 * (out_total * n3_total - cs ** 2) + gm3 * (n1_total * out_total - ca ** 2)
          - f * gm1 * ca * n3_total)
    d2 = w * (ca * n3_total * gm2 + n1_total * cs * gm3) + gm3 * (gm2 * out_total - f * gm1 * ca)
    d1 = w * gm2 * (gm3 * (ca + cs) + f * gm1 * n3_total)
    d0 = f * gm1 * gm2 * gm3 * w
    return np.array([d4, d3, d2, d1, d0])


# ------------------------------------------------------------------------------
# Fourth-order form
# ------------------------------------------------------------------------------
def target_poles(targets):
    sigma = targets.damping * targets.omega_n
    ringing = targets.omega_n * math.sqrt(1 - targets.damping ** 2)
    return np.array([-targets.alpha * sigma, -targets.beta * sigma,
                     complex(-sigma, ringing), complex(-sigma, -ringing)])


def target_denominator(targets):
    """(s + a)(s + b)(s^2 + 2 zeta wn s + wn^2), monic."""
    return np.real(np.poly(target_poles(targets)))


def fit_fourth_order(num, den):
    """Read omega_n, damping, alpha, beta, zero ratio and gamma off a closed loop."""
    poles = roots(den)
    zeros = roots(num)
    if len(poles) != 4:
        raise DesignError(f"closed loop has {len(poles)} poles, the fourth-order form needs 4")
    pair = poles[np.argmax(poles.imag)]
    if pair.imag <= 0:
        raise DesignError("closed loop has no complex pole pair")
    omega_n = abs(pair)
    zeta = damping(pair)
    sigma = zeta * omega_n
    rest = sorted(np.delete(poles, [np.argmax(poles.imag), np.argmin(poles.imag)]),
                  key=lambda pole: abs(pole.real))
    fit = {"omega_n": omega_n, "damping": zeta,
           "alpha": -rest[0].real / sigma, "beta": -rest[1].real / sigma,
           "zero_ratio": math.inf, "gamma": math.inf}

    zeros = list(zeros)
    if zeros:
        right = max(zeros, key=lambda zero: zero.real)
        if right.real > 0:
            zeros.remove(right)
            if zeros:
                zeros.remove(min(zeros, key=lambda zero: abs(zero + right)))
            fit["gamma"] = right.real / sigma
        left = [zero for zero in zeros if zero.real < 0]
        if left:
            fit["zero_ratio"] = -min(left, key=lambda zero: abs(zero)).real / sigma
    return fit


# ------------------------------------------------------------------------------
# Solver, equations 17 to 21
# ------------------------------------------------------------------------------
def _point_for(cs, loads, targets):
    """The point that meets d3, d1, d0 and the zero ratio for a given Cs.

    Equation 21 fixes gm3. The ratio d1/d0 = 1/a + 1/b + 2 zeta/wn then gives
    f gm1 alone, d3 is linear in gm2, and d0 gives (gm4 + gm5)/C2, so d2 is
    left as a residual in Cs.
    """
    ca, cl, c1, c3, f = loads.ca, loads.cl, loads.c1, loads.c3, loads.f
    monic = target_denominator(targets)
    zero = targets.zero_ratio * targets.damping * targets.omega_n

    gm3 = zero * (c3 + cs)
    spread = monic[3] / monic[4] - 1.0 / zero
    if spread <= 0:
        return None
    gm1 = (ca + cs) / spread / f

    caps = denominator(DesignPoint(0.0, 0.0, 0.0, 0.0, cs), loads)
    d4 = caps[0]
    out_total = cl + ca + cs
    gm2 = ((d4 * monic[1] - gm3 * ((c1 + ca) * out_total - ca ** 2) + f * gm1 * ca * (c3 + cs))
           / (out_total * (c3 + cs) - cs ** 2))
    if gm2 <= 0:
        return None
    w45 = d4 * monic[4] / (f * gm1 * gm2 * gm3)
    return DesignPoint(gm1, gm2, gm3, w45, cs)


def _d2_residual(cs, loads, targets):
    point = _point_for(cs, loads, targets)
    if point is None:
        return math.nan
    coefficients = denominator(point, loads)
    return coefficients[2] / coefficients[0] / target_denominator(targets)[2] - 1.0


def solve(loads=Loads(), targets=Targets()):
    """gm1, gm2, gm3, (gm4 + gm5)/C2 and Cs, taking the smallest Cs that solves."""
    check_loads(loads)
    check_targets(targets)
    scale = loads.ca + loads.cl
    grid = np.geomspace(1e-3 * scale, 20 * scale, 600)
    residual = np.array([_d2_residual(cs, loads, targets) for cs in grid])

    for index in range(len(grid) - 1):
        low, high = residual[index], residual[index + 1]
        if np.isfinite(low) and np.isfinite(high) and low * high <= 0:
            cs = brentq(_d2_residual, grid[index], grid[index + 1],
                        args=(loads, targets), xtol=1e-20, rtol=1e-13)
            return _point_for(cs, loads, targets)
    raise DesignError(f"no design point for these loads: d2 cannot be matched with Cs "
                      f"between {grid[0]:.3g} and {grid[-1]:.3g} F")


# ------------------------------------------------------------------------------
# Step response and settling
# ------------------------------------------------------------------------------
def _clusters(poles, tolerance=1e-6):
    """Group poles that are one repeated pole split by rounding."""
    groups = []
    for pole in sorted(poles, key=lambda p: (p.real, p.imag)):
        for group in groups:
            if abs(pole - group[0]) <= tolerance * abs(group[0]):
                group.append(pole)
                break
        else:
            groups.append([pole])
    return [(np.mean(group), len(group)) for group in groups]


def _step_terms(zeros, poles):
    """Residues of H(s)/s at each pole, H scaled to a DC gain of 1.

    Each repeated pole p of order m gives sum_k c_k t^(k-1)/(k-1)! e^(pt), with
    c_k read from the Taylor series of (s - p)^m H(s)/s about p.
    """
    zeros = np.asarray(zeros, dtype=complex)
    poles = np.asarray(poles, dtype=complex)
    if len(poles) == 0:
        raise DesignError("transfer function has no poles")
    if np.any(poles == 0) or not np.all(np.isfinite(poles)):
        raise DesignError("transfer function has a pole at zero or a garbled pole")
    gain = np.prod(-poles) / np.prod(-zeros) if len(zeros) else np.prod(-poles)
    if not np.isfinite(gain) or gain == 0:
        raise DesignError("transfer function has a zero at DC, so its step has no final value")

    terms = []
    groups = _clusters(poles)
    for index, (pole, order) in enumerate(groups):
        others = [other for position, (other, count) in enumerate(groups) if position != index
                  for _ in range(count)]
        numerator = gain * np.poly(zeros - pole)[::-1] if len(zeros) else np.array([gain])
        below = np.poly(np.array(others + [0.0]) - pole)[::-1]
        series = np.zeros(order, dtype=complex)
        for k in range(order):
            head = numerator[k] if k < len(numerator) else 0.0
            tail = sum(below[j] * series[k - j] for j in range(1, min(k, len(below) - 1) + 1))
            series[k] = (head - tail) / below[0]
        coefficients = [series[order - k] for k in range(1, order + 1)]
        terms.append((pole, coefficients))
    return terms


def _evaluate(terms, t):
    t = np.asarray(t, dtype=float)
    error = np.zeros(t.shape, dtype=complex)
    for pole, coefficients in terms:
        power = np.ones_like(t)
        for k, coefficient in enumerate(coefficients):
            error += coefficient * power * np.exp(pole * t)
            power = power * t / (k + 1)
    return np.real(error)


def step_from_poles(t, zeros, poles):
    """Unit-final-value step of K prod(s - zeros)/prod(s - poles) at the times t."""
    t = np.asarray(t, dtype=float)
    if t.size == 0:
        raise DesignError("time vector is empty")
    return 1.0 + _evaluate(_step_terms(zeros, poles), t)


def fourth_order_step(t, omega_n, zeta, alpha, beta, zero_ratio, gamma=math.inf):
    """Step of equation 9 with unit final value, which is equation 10 when gamma is infinite.

    The zero pair sits at +/- gamma zeta wn, the left zero at zero_ratio zeta wn.
    An infinite alpha, beta or zero ratio drops that pole or zero.
    """
    for name, value in (("omega_n", omega_n), ("damping", zeta)):
        if not math.isfinite(value) or value <= 0:
            raise DesignError(f"{name} must be finite and above zero")
    if zeta >= 1:
        raise DesignError("damping must be below 1 for the complex pole pair")
    sigma = zeta * omega_n
    ringing = omega_n * math.sqrt(1 - zeta ** 2)
    poles = [complex(-sigma, ringing), complex(-sigma, -ringing)]
    zeros = []
    for ratio in (alpha, beta):
        if not ratio > 0:
            raise DesignError("alpha and beta must be above zero")
        if math.isfinite(ratio):
            poles.append(-ratio * sigma)
    if not (zero_ratio > 0 and gamma > 0):
        raise DesignError("zero ratio and gamma must be above zero")
    if math.isfinite(zero_ratio):
        zeros.append(-zero_ratio * sigma)
    if math.isfinite(gamma):
        zeros += [gamma * sigma, -gamma * sigma]
    return step_from_poles(t, zeros, poles)


def read_settling(t, y, tolerance, final=None, initial=None):
    """Time from t[0] to the last exit of y from final +/- tolerance |final - initial|.

    final and initial default to the last and the first sample. The exit is
    placed by linear interpolation between the samples around it.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size == 0 or y.size == 0:
        raise DesignError("time or value vector is empty")
    if t.shape != y.shape or t.ndim != 1:
        raise DesignError(f"time and value vectors differ in shape ({t.shape} and {y.shape})")
    if t.size < 2 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)):
        raise DesignError("waveform has fewer than two samples or a NaN or infinite value")
    if np.any(np.diff(t) <= 0):
        raise DesignError("time vector does not rise monotonically")
    if not 0 < tolerance < 1:
        raise DesignError(f"tolerance {tolerance:g} is outside (0, 1)")
    final = y[-1] if final is None else float(final)
    initial = y[0] if initial is None else float(initial)
    band = tolerance * abs(final - initial)
    if band == 0:
        raise DesignError("step size is zero, so no error band can be set")

    excess = np.abs(y - final) - band
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise DesignError(f"waveform is still outside the {tolerance:.3%} band at the end of the record")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last]) - t[0]


def settling_times(num, den, tolerances=TOLERANCES):
    """Linear settling times of the step of num/den, one per tolerance."""
    poles = roots(den)
    zeros = roots(num)
    if np.any(poles.real >= 0):
        worst = max(poles, key=lambda pole: pole.real)
        raise DesignError(f"closed loop is unstable (pole at {worst.real:.4g} {worst.imag:+.4g}j rad/s)")
    terms = _step_terms(zeros, poles)

    # horizon past which the envelope of every term is below the finest band
    slowest = min(abs(pole.real) for pole, _ in terms)
    horizon = 10.0 / slowest
    while True:
        envelope = sum(abs(c) * horizon ** k / math.factorial(k) * math.exp(pole.real * horizon)
                       for pole, coefficients in terms for k, c in enumerate(coefficients))
        if envelope < min(tolerances) / 10:
            break
        horizon *= 1.5
    fastest = max(abs(pole.imag) for pole, _ in terms)
    samples = int(min(2e6, max(20001, 40 * horizon * fastest / (2 * math.pi))))
    t = np.linspace(0.0, horizon, samples)
    error = _evaluate(terms, t)

    times = []
    for tolerance in tolerances:
        coarse = read_settling(t, 1.0 + error, tolerance, final=1.0, initial=0.0)
        if coarse == 0.0:
            times.append(0.0)
            continue
        index = np.searchsorted(t, coarse)
        times.append(brentq(lambda x: abs(_evaluate(terms, [x])[0]) - tolerance,
                            t[index - 1], t[index], xtol=1e-18))
    return times


# ------------------------------------------------------------------------------
# Design check
# ------------------------------------------------------------------------------
@dataclass
class Check:
    poles: list
    zeros: list
    settling: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def least_damped(poles):
    """The complex pole with the lowest damping, or None for an all-real set."""
    complex_poles = [pole for pole in poles if is_complex(pole) and pole.imag > 0]
    return min(complex_poles, key=damping, default=None)


def check_design(point, loads=Loads(), mirror=Mirror(), min_damping=MIN_DAMPING,
                 settle_limit=SETTLE_TARGET):
    """Poles, zeros and 0.1 % and 0.01 % settling with the mirror, and what fails."""
    num, den = closed_loop(point, loads, mirror)
    poles = sorted(roots(den), key=lambda pole: (abs(pole), pole.imag))
    zeros = sorted(roots(num), key=lambda zero: (abs(zero), zero.imag))
    check = Check(poles, zeros)

    for pole in poles:
        if is_complex(pole) and pole.imag > 0 and damping(pole) < min_damping:
            check.failures.append(f"pole {_mrad(pole)} Mrad/s has damping {damping(pole):.3f}, "
                                  f"below {min_damping}")
    try:
        check.settling = settling_times(num, den)
    except DesignError as error:
        check.settling = [math.nan] * len(TOLERANCES)
        check.failures.append(f"settling cannot be read: {error}")
        return check
    if check.settling[0] > settle_limit:
        check.failures.append(f"0.1 % linear settling {check.settling[0] * 1e9:.1f} ns "
                              f"is above {settle_limit * 1e9:.0f} ns")
    return check


def design_settling(point, loads=Loads(), mirror=Mirror()):
    """0.1 % and 0.01 % linear settling times of a design point."""
    return settling_times(*closed_loop(point, loads, mirror))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def _mrad(value):
    if not is_complex(value):
        return f"{value.real / 1e6:.2f}"
    return f"{value.real / 1e6:.2f} +/- j{abs(value.imag) / 1e6:.2f}"


def _unique(values):
    """One entry per conjugate pair."""
    return [value for value in values if not is_complex(value) or value.imag > 0]


def report(loads=Loads(), targets=Targets(), mirror=Mirror(), gamma=0.95):
    point = solve(loads, targets)
    num, den = closed_loop(point, loads)
    fit = fit_fourth_order(num, den)
    plain = settling_times(num, den)
    check = check_design(point, loads, mirror)

    reference = {}
    for label, value in (("eq10_gamma_inf", math.inf), ("eq10_gamma", gamma)):
        terms_num, terms_den = _form(targets, value)
        reference[label] = settling_times(terms_num, terms_den)
    return {
        "loads": asdict(loads),
        "targets": asdict(targets),
        "mirror": asdict(mirror),
        "point": asdict(point),
        "fit": fit,
        "fig2": {"poles": _unique(roots(den)), "zeros": _unique(roots(num)), "settling": plain},
        "with_mirror": {"poles": _unique(check.poles), "zeros": _unique(check.zeros),
                        "settling": check.settling},
        "gamma": gamma,
        "reference": reference,
        "failures": check.failures,
    }


def _form(targets, gamma):
    sigma = targets.damping * targets.omega_n
    zeros = [-targets.zero_ratio * sigma]
    if math.isfinite(gamma):
        zeros += [gamma * sigma, -gamma * sigma]
    return np.real(np.poly(zeros)), target_denominator(targets)


def print_report(result):
    point = result["point"]
    loads = result["loads"]
    fit = result["fit"]
    print("Loads")
    for name, value in (("Ca", loads["ca"]), ("CL", loads["cl"]), ("C1", loads["c1"]),
                        ("C3", loads["c3"])):
        print(f"  {name:<22s}{value * 1e12:10.3f}  pF")
    print(f"  {'f':<22s}{loads['f']:10.3f}")
    print(f"  {'mirror pole':<22s}{result['mirror']['pole'] / 1e9:10.3f}  Grad/s "
          f"(gm4 share {result['mirror']['share']:.2f})")

    print("\nDesign point")
    for name, value, unit in (("gm1", point["gm1"] * 1e6, "uS"), ("gm2", point["gm2"] * 1e6, "uS"),
                              ("gm3", point["gm3"] * 1e6, "uS"),
                              ("(gm4+gm5)/C2", point["gm45_c2"] / 1e6, "Mrad/s"),
                              ("Cs", point["cs"] * 1e12, "pF")):
        print(f"  {name:<22s}{value:10.3f}  {unit}")

    print("\nFit of the Fig. 2 closed loop")
    for name in ("omega_n", "damping", "alpha", "beta", "zero_ratio", "gamma"):
        value = fit[name] / 1e6 if name == "omega_n" else fit[name]
        unit = "Mrad/s" if name == "omega_n" else ""
        print(f"  {name:<22s}{value:10.4f}  {unit}")

    for title, block in (("Fig. 2", result["fig2"]), ("with mirror pole", result["with_mirror"])):
        print(f"\nClosed loop, {title}")
        for kind in ("poles", "zeros"):
            for value in block[kind]:
                tag = f"damping {damping(value):.3f}" if is_complex(value) else ""
                print(f"  {kind[:-1]:<8s}{_mrad(value):>26s}  Mrad/s  {tag}")

    print("\nLinear settling                0.1 %     0.01 %")
    rows = [("Fig. 2", result["fig2"]["settling"]),
            ("with mirror pole", result["with_mirror"]["settling"]),
            ("eq. 10, gamma inf", result["reference"]["eq10_gamma_inf"]),
            (f"eq. 9, gamma {result['gamma']:g}", result["reference"]["eq10_gamma"])]
    for name, (fine, finer) in rows:
        print(f"  {name:<22s}{fine * 1e9:9.1f} {finer * 1e9:9.1f}  ns")

    print("\nDesign check: " + ("pass" if not result["failures"] else "FAIL"))
    for failure in result["failures"]:
        print(f"  {failure}")


def _json_ready(value):
    if isinstance(value, dict):
        return {key: _json_ready(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_json_ready(item) for item in value]
    if isinstance(value, complex):
        return [value.real, value.imag]
    if isinstance(value, (np.floating, float)):
        value = float(value)
        return value if math.isfinite(value) else str(value)
    return value


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def _farads(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    try:
        return float(text)
    except ValueError:
        pass
    try:
        return float(text[:-1]) * units[text[-1].lower()]
    except (ValueError, KeyError, IndexError):
        raise argparse.ArgumentTypeError(f"not a capacitance: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hybrid cascode compensation solver")
    defaults = Loads()
    parser.add_argument("--ca", type=_farads, default=defaults.ca, help="Ca in F (1p allowed)")
    parser.add_argument("--cl", type=_farads, default=defaults.cl, help="CL in F")
    parser.add_argument("--c1", type=_farads, default=defaults.c1, help="C1 in F")
    parser.add_argument("--c3", type=_farads, default=defaults.c3, help="C3 in F")
    parser.add_argument("--f", type=float, default=defaults.f, help="feedback factor")
    parser.add_argument("--mirror-pole", type=float, default=Mirror.pole, help="rad/s")
    parser.add_argument("--mirror-share", type=float, default=Mirror.share,
                        help="gm4/(gm4 + gm5), the part that passes the mirror")
    parser.add_argument("--gamma", type=float, default=0.95, help="gamma of the reference step")
    parser.add_argument("--json", metavar="FILE", help="also write the result as JSON")
    args = parser.parse_args(argv)

    try:
        loads = Loads(args.ca, args.cl, args.c1, args.c3, args.f)
        mirror = Mirror(args.mirror_pole, args.mirror_share)
        check_mirror(mirror)
        if not args.gamma > 0:
            raise DesignError(f"gamma {args.gamma:g} must be above zero")
        result = report(loads, Targets(), mirror, args.gamma)
    except DesignError as error:
        print(f"compensation: {error}", file=sys.stderr)
        return 2

    print_report(result)
    if args.json:
        with open(args.json, "w") as handle:
            json.dump(_json_ready(result), handle, indent=2)
    return 0 if not result["failures"] else 1


if __name__ == "__main__":
    sys.exit(main())
