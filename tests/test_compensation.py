# ==============================================================================
# test_compensation.py -- compensation solver and settling reader
# ==============================================================================
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import compensation as comp  # noqa: E402

# ------------------------------------------------------------------------------
# Known figures
# ------------------------------------------------------------------------------
# Design point of the compensation section of the architecture, in SI units
EXPECTED = {"gm1": 266e-6, "gm2": 120e-6, "gm3": 310e-6, "gm45_c2": 68e6, "cs": 4.46e-12}
FIRST_POINT = {"gm1": 266e-6, "cs": 0.0, "gm45_c2": 5400e6}
TAU = 20e-9


@pytest.fixture(scope="module")
def solved():
    return comp.solve(comp.Loads(), comp.Targets())


def _scipy_step(zeros, poles, t):
    num, den = signal.zpk2tf(zeros, poles, 1.0)
    num, den = np.atleast_1d(np.real(num)), np.real(den)
    _, y = signal.step((num * den[-1] / num[-1], den), T=t)
    return y


# ------------------------------------------------------------------------------
# Step response against scipy
# ------------------------------------------------------------------------------
def test_step_matches_scipy_for_distinct_poles():
    zeros = [-5e7, 8e7, -8e7]
    poles = [-1e7, -3e7, complex(-2e7, 4e7), complex(-2e7, -4e7)]
    t = np.linspace(0, 600e-9, 3001)
    ours = comp.step_from_poles(t, zeros, poles)
    assert np.max(np.abs(ours - _scipy_step(zeros, poles, t))) < 1e-6


def test_fourth_order_step_matches_scipy_with_repeated_pole():
    omega_n, zeta, ratio, zero_ratio, gamma = 85e6, 0.9, 0.95, 0.9, 0.95
    sigma = zeta * omega_n
    ringing = omega_n * math.sqrt(1 - zeta ** 2)
    poles = [-ratio * sigma, -ratio * sigma, complex(-sigma, ringing), complex(-sigma, -ringing)]
    zeros = [-zero_ratio * sigma, gamma * sigma, -gamma * sigma]
    t = np.linspace(0, 400e-9, 2001)
    ours = comp.fourth_order_step(t, omega_n, zeta, ratio, ratio, zero_ratio, gamma)
    assert np.max(np.abs(ours - _scipy_step(zeros, poles, t))) < 1e-6

    without_pair = comp.fourth_order_step(t, omega_n, zeta, ratio, ratio, zero_ratio)
    assert np.max(np.abs(without_pair - _scipy_step(zeros[:1], poles, t))) < 1e-6


# ------------------------------------------------------------------------------
# Solver round trip
# ------------------------------------------------------------------------------
def test_solved_point_is_the_architecture_point(solved):
    for name, value in EXPECTED.items():
        assert getattr(solved, name) == pytest.approx(value, rel=0.01), name


def test_round_trip_through_node_equations(solved):
    loads, targets = comp.Loads(), comp.Targets()
    num, den = comp.closed_loop(solved, loads)
    assert num[-1] / den[-1] == pytest.approx(1 / loads.f, rel=1e-9)

    fit = comp.fit_fourth_order(num, den)
    for name in ("omega_n", "damping", "alpha", "beta", "zero_ratio"):
        assert fit[name] == pytest.approx(getattr(targets, name), rel=0.01), name

    hand = comp.denominator(solved, loads)
    assert np.allclose(den / den[0], hand / hand[0], rtol=1e-9)


def test_other_loads_round_trip():
    loads = replace(comp.Loads(), cl=1.3e-12, f=0.95)
    point = comp.solve(loads)
    fit = comp.fit_fourth_order(*comp.closed_loop(point, loads))
    assert fit["omega_n"] == pytest.approx(85e6, rel=0.01)
    assert fit["zero_ratio"] == pytest.approx(0.9, rel=0.01)


# ------------------------------------------------------------------------------
# Design check
# ------------------------------------------------------------------------------
def test_first_design_point_is_flagged(solved):
    first = replace(solved, **FIRST_POINT)
    check = comp.check_design(first, comp.Loads())
    worst = comp.least_damped(check.poles)
    too_slow = not check.settling[0] <= comp.SETTLE_TARGET
    assert (worst is not None and comp.damping(worst) < 0.5) or too_slow
    assert not check.passed
    assert any("damping" in failure or "settling" in failure for failure in check.failures)


def test_halved_gm3_fails(solved):
    assert comp.check_design(solved, comp.Loads()).passed

    halved = replace(solved, gm3=solved.gm3 / 2)
    check = comp.check_design(halved, comp.Loads())
    assert not check.passed
    assert any("Mrad/s has damping" in failure for failure in check.failures)
    assert check.settling[0] > comp.SETTLE_TARGET


def test_least_damped_in_both_orders():
    light = complex(-10e6, 100e6)
    heavy = complex(-80e6, 40e6)
    poles = [light, light.conjugate(), heavy, heavy.conjugate(), -5e6]
    assert comp.least_damped(poles) == light
    assert comp.least_damped(poles[::-1]) == light
    assert comp.least_damped([-1e6, -2e6]) is None


# ------------------------------------------------------------------------------
# Settling reader
# ------------------------------------------------------------------------------
def test_first_order_settling():
    t = np.linspace(0, 20 * TAU, 40001)
    expected = TAU * math.log(1000)

    rising = 1 - np.exp(-t / TAU)
    assert comp.read_settling(t, rising, 1e-3, final=1.0) == pytest.approx(expected, rel=0.005)

    falling = -rising
    assert comp.read_settling(t, falling, 1e-3, final=-1.0) == pytest.approx(expected, rel=0.005)

    slower = 1 - np.exp(-t / (2 * TAU))
    reading = comp.read_settling(t, slower, 1e-3, final=1.0)
    assert reading == pytest.approx(2 * expected, rel=0.005)
    assert reading != pytest.approx(expected, rel=0.005)

    fine, finer = comp.settling_times([1.0], [TAU, 1.0])
    assert fine == pytest.approx(expected, rel=0.005)
    assert finer == pytest.approx(TAU * math.log(10000), rel=0.005)


def test_underdamped_reads_last_exit():
    omega, zeta = 50e6, 0.3
    num, den = [omega ** 2], [1.0, 2 * zeta * omega, omega ** 2]
    t = np.linspace(0, 600e-9, 200001)
    _, y = signal.step((num, den), T=t)

    outside = np.nonzero(np.abs(y - 1) > 1e-3)[0]
    first_entry = t[np.argmax(np.abs(y - 1) <= 1e-3)]
    last_exit = t[outside[-1]]
    assert last_exit > 2 * first_entry

    assert comp.read_settling(t, y, 1e-3, final=1.0) == pytest.approx(last_exit, rel=1e-3)
    assert comp.settling_times(num, den)[0] == pytest.approx(last_exit, rel=1e-3)


def test_unsettled_record_fails():
    t = np.linspace(0, 2 * TAU, 1001)
    with pytest.raises(ValueError, match="still outside"):
        comp.read_settling(t, 1 - np.exp(-t / TAU), 1e-3, final=1.0)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------
def test_garbled_input():
    with pytest.raises(ValueError, match="c1 must be a finite number"):
        comp.solve(replace(comp.Loads(), c1=math.nan))
    with pytest.raises(ValueError, match="feedback factor"):
        comp.solve(replace(comp.Loads(), f=0.0))
    with pytest.raises(ValueError, match="empty"):
        comp.read_settling([], [], 1e-3)
    with pytest.raises(ValueError, match="empty"):
        comp.fourth_order_step([], 85e6, 0.9, 0.95, 0.95, 0.9)
    with pytest.raises(ValueError, match="NaN"):
        comp.read_settling([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 1e-3)
    with pytest.raises(ValueError, match="unstable"):
        comp.settling_times([1.0], [1.0, -1e6])


def test_command_line_rejects_bad_loads(capsys):
    assert comp.main(["--ca=-1p"]) == 2
    assert "negative" in capsys.readouterr().err
    assert comp.main(["--f", "1.5"]) == 2
    assert "outside (0, 1]" in capsys.readouterr().err
