# ==============================================================================
# test_measure.py -- loop-gain and settling readers
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
def two_pole(freq, gain, pole1, pole2):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_margin(gain, pole1, pole2):
    def magnitude(f):
        return gain / math.sqrt((1 + (f / pole1) ** 2) * (1 + (f / pole2) ** 2))

    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return low, 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


def test_two_pole_margin_known_answer():
    freq = np.logspace(0, 10, 2001)
    fc, pm = measure.crossover(freq, two_pole(freq, 1e4, 1e3, 20e6))
    fc_exact, pm_exact = exact_margin(1e4, 1e3, 20e6)
    assert fc == pytest.approx(fc_exact, rel=2e-3)
    assert pm == pytest.approx(pm_exact, abs=0.1)
    assert 60 < pm < 70


def test_margin_catches_factor_two_and_sign():
    freq = np.logspace(0, 10, 2001)
    _, pm = measure.crossover(freq, two_pole(freq, 1e4, 1e3, 20e6))
    _, pm_double = measure.crossover(freq, two_pole(freq, 2e4, 1e3, 20e6))
    assert pm_double < pm - 5
    loop = two_pole(freq, 1e4, 1e3, 20e6)
    assert measure.low_frequency_sign(loop) == 1
    assert measure.low_frequency_sign(-loop) == -1


def test_middlebrook_recovers_loaded_loop():
    # driver e = -G v_x with output impedance zo, load zi: T = G zi / (zi + zo)
    gain, zo, zi = 50 * np.exp(-0.3j), 2e3 + 500j, 8e3 - 4e3j
    tv = gain + zo / zi
    ti = (1 + gain) * zi / zo
    assert measure.middlebrook(tv, ti) == pytest.approx(gain * zi / (zi + zo), rel=1e-12)


def test_margin_refuses_a_loop_that_never_crosses():
    freq = np.logspace(0, 3, 50)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.crossover(freq, two_pole(freq, 1e4, 1e6, 1e7))
    with pytest.raises(measure.MeasureError, match="below 1 from the start"):
        measure.crossover(freq, two_pole(freq, 0.5, 1e6, 1e7))
    with pytest.raises(measure.MeasureError, match="rise"):
        measure.crossover(freq[::-1], two_pole(freq, 1e4, 1e3, 1e7))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_first_order_settling_known_answer():
    tau = 20e-9
    time = np.linspace(0, 500e-9, 50001)
    value = np.where(time < 100e-9, 0.0, 0.5 * (1 - np.exp(-(time - 100e-9) / tau)))
    found = measure.settling_time(time, value, 100e-9, 1e-3, final=0.5)
    assert found == pytest.approx(tau * math.log(1000), rel=5e-3)
    slower = 0.5 * (1 - np.exp(-(np.maximum(time - 100e-9, 0)) / (2 * tau)))
    assert measure.settling_time(time, slower, 100e-9, 1e-3, final=0.5) > 1.9 * found


def test_settling_reads_the_last_exit_of_a_ringing_step():
    time = np.linspace(0, 1e-6, 100001)
    wn, zeta = 2 * np.pi * 10e6, 0.3
    wd = wn * math.sqrt(1 - zeta ** 2)
    value = 1 - np.exp(-zeta * wn * time) * (np.cos(wd * time) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * time))
    first = time[np.argmax(value > 0.999)]
    found = measure.settling_time(time, value, 0.0, 1e-3, final=1.0)
    assert found > 3 * first
    envelope = math.log(1000 / math.sqrt(1 - zeta ** 2)) / (zeta * wn)
    assert found == pytest.approx(envelope, rel=0.1)


def test_settling_is_the_same_for_a_falling_step():
    time = np.linspace(0, 500e-9, 50001)
    rising = 0.5 * (1 - np.exp(-time / 30e-9))
    assert measure.settling_time(time, -rising, 0.0, 1e-3) == pytest.approx(measure.settling_time(time, rising, 0.0, 1e-3))


def test_settling_refuses_a_record_still_outside():
    time = np.linspace(0, 100e-9, 1001)
    value = 1 - np.exp(-time / 50e-9)
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.settling_time(time, value, 0.0, 1e-3, final=1.0)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.settling_time(time, value, 200e-9, 1e-3)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.settling_time(time, np.zeros_like(time), 0.0, 1e-3)


def slow_tail_step(time, start=20.51e-6, step=0.5, tail=0.01, tau_fast=15e-9, tau_slow=3e-6):
    """A step whose last share creeps in slowly, as from a leaky node."""
    after = np.maximum(time - start, 0)
    return np.where(time < start, 0.0, step * (1 - (1 - tail) * np.exp(-after / tau_fast) - tail * np.exp(-after / tau_slow)))


def test_settling_refuses_a_record_that_still_creeps():
    time = np.linspace(20.4e-6, 20.985e-6, 1171)
    creeping = slow_tail_step(time)
    # without the flatness check the 1 % tail reads as settled, though 4.6 mV remain at 250 ns
    assert measure.settling_time(time, creeping, 20.51e-6, 1e-3, step=0.5) * 1e9 < 250
    left = 0.5 - creeping[np.searchsorted(time, 20.76e-6)]
    assert left == pytest.approx(4.6e-3, rel=0.05)
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.settling_time(time, creeping, 20.51e-6, 1e-3, step=0.5, flat=100e-9)
    settled = slow_tail_step(time, tail=0.0)
    found = measure.settling_time(time, settled, 20.51e-6, 1e-3, step=0.5, flat=100e-9)
    assert found == pytest.approx(15e-9 * math.log(1000), rel=5e-3)


def test_settling_flatness_refuses_a_short_record():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(measure.MeasureError, match="does not fit"):
        measure.settling_time(time, 1 - np.exp(-time / 2e-9), 0.0, 1e-3, flat=100e-9)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def run(*words):
    return subprocess.run([sys.executable, str(ROOT / "design" / "measure.py"), *map(str, words)], capture_output=True, text=True)


def run_on_loop(tmp_path, freq, loop, verb, *words):
    """Figures that a verb prints for a loop written to a file as f, lre and lim."""
    path = tmp_path / "loop.dat"
    np.savetxt(path, np.column_stack([freq, loop.real, loop.imag]), header="f lre lim", comments="")
    done = run(verb, path, "--freq", "f", "--re", "lre", "--im", "lim", *words)
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.strip().splitlines())


def test_command_reads_a_written_loop(tmp_path):
    freq = np.logspace(0, 10, 801)
    figures = run_on_loop(tmp_path, freq, two_pole(freq, 1e4, 1e3, 20e6), "loop", "--name", "pm_deg", "--gain", "gain_db")
    assert float(figures["gain_db"]) == pytest.approx(80, abs=0.01)
    assert float(figures["pm_deg"]) == pytest.approx(exact_margin(1e4, 1e3, 20e6)[1], abs=0.2)


@pytest.mark.parametrize("case", ["garbled_loop.dat", "short_loop.dat"])
def test_command_fails_on_garbled_files(case):
    done = run("loop", CASES / case, "--freq", "f", "--re", "lre", "--im", "lim", "--name", "pm_deg")
    assert done.returncode == 2
    assert "measure: error:" in done.stderr


def test_command_fails_on_a_missing_file_or_column(tmp_path):
    done = run("settle", tmp_path / "none.dat", "--value", "v", "--start", "0", "--band", "1e-3", "--name", "ts")
    assert done.returncode == 2 and "no such file" in done.stderr
    path = tmp_path / "step.dat"
    np.savetxt(path, np.column_stack([np.arange(5.0), np.arange(5.0)]), header="time w", comments="")
    done = run("settle", path, "--value", "v", "--start", "0", "--band", "1e-3", "--name", "ts")
    assert done.returncode == 2 and "no column v" in done.stderr


def test_command_scales_the_loop_but_prints_the_unscaled_gain(tmp_path):
    freq = np.logspace(0, 10, 801)
    figures = run_on_loop(tmp_path, freq, two_pole(freq, 1e4, 1e3, 20e6), "loop", "--scale", "0.6",
                          "--name", "pm_deg", "--gain", "gain_db", "--fc", "fc_mhz")
    fc, pm = exact_margin(0.6e4, 1e3, 20e6)
    assert float(figures["gain_db"]) == pytest.approx(80, abs=0.01)
    assert float(figures["pm_deg"]) == pytest.approx(pm, abs=0.2)
    assert float(figures["fc_mhz"]) == pytest.approx(fc / 1e6, rel=0.01)
    unscaled = exact_margin(1e4, 1e3, 20e6)[1]
    assert abs(unscaled - pm) > 1


def test_command_reads_the_phase_above_fmin(tmp_path):
    freq = np.logspace(-1, 9, 201)
    loop = two_pole(freq, 1e4, 1e3, 20e6)
    # a low-frequency doublet that turns the phase by a whole turn before the loop's own poles
    s = 2j * np.pi * freq
    doublet = (1 - s / (2 * np.pi * 3)) ** 2 / (1 + s / (2 * np.pi * 3)) ** 2
    turned = loop * doublet
    fooled = run_on_loop(tmp_path, freq, turned, "loop", "--name", "pm_deg")
    read = run_on_loop(tmp_path, freq, turned, "loop", "--fmin", "1e4", "--name", "pm_deg")
    exact = exact_margin(1e4, 1e3, 20e6)[1]
    assert abs(float(fooled["pm_deg"]) - exact) > 300
    assert float(read["pm_deg"]) == pytest.approx(exact, abs=0.3)
    path = tmp_path / "loop.dat"
    done = run("loop", path, "--freq", "f", "--re", "lre", "--im", "lim", "--fmin", "1e10", "--name", "pm_deg")
    assert done.returncode == 2 and "fewer than two points" in done.stderr


def test_command_bands_on_the_given_step(tmp_path):
    time = np.linspace(20.4e-6, 20.985e-6, 5851)
    # a 0.4 V step read with --step 0.5: the band is 0.5 mV, not 0.4 mV
    path = tmp_path / "settle.dat"
    np.savetxt(path, np.column_stack([time, -slow_tail_step(time, step=0.4, tail=0.0)]), header="time vod", comments="")
    done = run("settle", path, "--value", "vod", "--start", "20.51e-6", "--step", "0.5", "--band", "1e-3", "1e-4",
               "--name", "ts_0p1_ns", "ts_0p01_ns")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert float(figures["ts_0p1_ns"]) == pytest.approx(15 * math.log(1000 * 0.4 / 0.5), rel=5e-3)
    assert float(figures["ts_0p01_ns"]) == pytest.approx(15 * math.log(10000 * 0.4 / 0.5), rel=5e-3)
    np.savetxt(path, np.column_stack([time, slow_tail_step(time)]), header="time vod", comments="")
    done = run("settle", path, "--value", "vod", "--start", "20.51e-6", "--step", "0.5", "--band", "1e-3", "--name", "ts")
    assert done.returncode == 2 and "still moves" in done.stderr


# ------------------------------------------------------------------------------
# Poles of a loop
# ------------------------------------------------------------------------------
def resonant_loop(freq, gain=1e4, dominant=1e3, natural=60e6, damping=0.4, zero=200e6):
    """A loop with a dominant pole, a resonant pair and one left-half-plane zero."""
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * natural
    return gain * (1 + s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * dominant)) * (1 + 2 * damping * s / w0 + (s / w0) ** 2))


def exact_closed_poles(gain=1e4, dominant=1e3, natural=60e6, damping=0.4, zero=200e6):
    w0 = 2 * np.pi * natural
    denominator = np.polymul([1 / (2 * np.pi * dominant), 1], [1 / w0 ** 2, 2 * damping / w0, 1])
    numerator = [gain / (2 * np.pi * zero), gain]
    return np.roots(np.polyadd(denominator, numerator))


def least_of(poles):
    pole = min((p for p in poles if p.imag > 0), key=lambda p: -p.real / abs(p))
    return -pole.real / abs(pole), abs(pole) / (2 * np.pi)


def test_poles_known_answer():
    freq = np.logspace(4, 9, 101)
    opened, closed, error = measure.loop_poles(freq, resonant_loop(freq))
    assert error < 1e-3
    zeta, natural = measure.least_damped(closed, 1e4, 5e8)
    zeta_exact, natural_exact = least_of(exact_closed_poles())
    assert zeta == pytest.approx(zeta_exact, rel=0.01)
    assert natural == pytest.approx(natural_exact, rel=0.01)
    zeta, natural = measure.least_damped(opened, 1e4, 5e8)
    assert zeta == pytest.approx(0.4, rel=0.01)
    assert natural == pytest.approx(60e6, rel=0.01)


def test_poles_catch_factor_two_and_sign():
    freq = np.logspace(4, 9, 101)
    base = measure.least_damped(measure.loop_poles(freq, resonant_loop(freq))[1], 1e4, 5e8)
    double = measure.least_damped(measure.loop_poles(freq, 2 * resonant_loop(freq))[1], 1e4, 5e8)
    assert double[0] < base[0] - 0.05
    assert double[0] == pytest.approx(least_of(exact_closed_poles(gain=2e4))[0], rel=0.01)
    # Positive feedback puts a closed-loop pole in the right half plane.
    _, closed, _ = measure.loop_poles(freq, -resonant_loop(freq))
    assert max(pole.real for pole in closed) > 0


def test_least_damped_picks_the_worst_in_either_order():
    poles = [complex(-0.9, 0.4), complex(-0.3, 1.0), complex(-2.0, 0.0)]
    scale = 2 * np.pi * 1e7
    poles = [pole * scale for pole in poles]
    first = measure.least_damped(poles, 1e5, 1e9)
    second = measure.least_damped(poles[::-1], 1e5, 1e9)
    assert first == second
    assert first[0] == pytest.approx(0.3 / abs(complex(-0.3, 1.0)))
    with pytest.raises(measure.MeasureError, match="no pole"):
        measure.least_damped(poles, 1e9, 2e9)


def test_poles_refuse_a_garbled_loop():
    freq = np.logspace(4, 9, 101)
    loop = resonant_loop(freq)
    with pytest.raises(measure.MeasureError, match="at least"):
        measure.loop_poles(freq[:10], loop[:10])
    with pytest.raises(measure.MeasureError, match="rise"):
        measure.loop_poles(freq[::-1], loop)
    noisy = loop * (1 + 0.3 * np.random.default_rng(7).standard_normal(freq.size))
    with pytest.raises(measure.MeasureError, match="misses"):
        measure.loop_poles(freq, noisy)


def test_poles_command(tmp_path):
    freq = np.logspace(3, 9, 121)
    figures = run_on_loop(tmp_path, freq, resonant_loop(freq), "poles", "--closed", "cl", "--open", "ol")
    assert float(figures["ol_damping"]) == pytest.approx(0.4, rel=0.01)
    assert float(figures["cl_damping"]) == pytest.approx(least_of(exact_closed_poles())[0], rel=0.01)
    done = run("poles", CASES / "garbled_loop.dat", "--freq", "f", "--re", "lre", "--im", "lim", "--closed", "cl")
    assert done.returncode == 2 and "measure: error:" in done.stderr


# ------------------------------------------------------------------------------
# Charge transfer
# ------------------------------------------------------------------------------
def integrator_record(coefficient, period=1e-6, cycles=6, late=0.0):
    """Output steps of -coefficient * input at 0.8 of each period, input alternating in sign."""
    time = np.linspace(0, (cycles + 1) * period, 20001)
    cycle = np.floor(time / period)
    source = np.where(cycle % 2 == 0, 0.5, -0.3)
    output = np.zeros_like(time)
    level = 0.0
    for k in range(1, cycles + 1):
        level -= coefficient * (0.5 if k % 2 == 0 else -0.3)
        output[time >= k * period + 0.6 * period + late] = level
    return time, output, source


def test_coefficients_known_answer():
    time, output, source = integrator_record(0.5)
    found = measure.charge_coefficients(time, output, source, 0.3e-6, 0.9e-6, 1e-6, 5)
    assert found == pytest.approx([0.5] * 5, rel=1e-9)
    assert measure.worst_error_pct(found, 0.5) == pytest.approx(0, abs=1e-7)
    doubled = measure.charge_coefficients(*integrator_record(1.0), 0.3e-6, 0.9e-6, 1e-6, 5)
    assert measure.worst_error_pct(doubled, 0.5) == pytest.approx(100)


def test_coefficients_catch_a_swapped_sign_and_a_late_step():
    time, output, source = integrator_record(0.5)
    swapped = measure.charge_coefficients(time, -output, source, 0.3e-6, 0.9e-6, 1e-6, 5)
    assert measure.worst_error_pct(swapped, 0.5) == pytest.approx(-200)
    late = measure.charge_coefficients(*integrator_record(0.5, late=0.35e-6), 0.3e-6, 0.9e-6, 1e-6, 5)
    assert abs(measure.worst_error_pct(late, 0.5)) > 50


def test_worst_error_picks_the_largest_in_either_order():
    assert measure.worst_error_pct([0.5005, 0.4990], 0.5) == pytest.approx(-0.2)
    assert measure.worst_error_pct([0.4990, 0.5005], 0.5) == pytest.approx(-0.2)
    assert measure.worst_error_pct([0.5015, 0.4995], 0.5) == pytest.approx(0.3)


def test_coefficients_refuse_cycles_past_the_record():
    time, output, source = integrator_record(0.5)
    with pytest.raises(measure.MeasureError, match="past the record"):
        measure.charge_coefficients(time, output, source, 0.3e-6, 0.9e-6, 1e-6, 50)
    with pytest.raises(measure.MeasureError, match="input sample is zero"):
        measure.charge_coefficients(time, output, np.zeros_like(time), 0.3e-6, 0.9e-6, 1e-6, 3)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
def wake(time, start, tau, final, initial):
    return np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))


def smoothed_settling(tau, span, band):
    """Last exit of an exponential step averaged over a centred window: tau ln(sinh(x)/(x band)), x = span/(2 tau)."""
    x = span / (2 * tau)
    return tau * math.log(math.sinh(x) / x / band)


def test_start_time_known_answer():
    time = np.linspace(0, 20e-6, 20001)
    value = wake(time, 1e-6, 0.5e-6, 0.9, 0.0)
    found = measure.start_time(time, value, 1e-6, 16e-6, 0.01, scale=0.9)
    assert found == pytest.approx(smoothed_settling(0.5e-6, 1e-6, 0.01), rel=5e-3)
    slower = wake(time, 1e-6, 1e-6, 0.9, 0.0)
    assert measure.start_time(time, slower, 1e-6, 16e-6, 0.01, scale=0.9) > 1.9 * found


def test_start_time_is_the_same_from_either_rail_and_reads_its_own_window():
    time = np.linspace(0, 40e-6, 40001)
    low = wake(time, 2e-6, 0.5e-6, 0.9, 0.0)
    high = wake(time, 2e-6, 0.5e-6, 0.9, 1.8)
    assert measure.start_time(time, low, 2e-6, 17e-6, 0.01, scale=0.9) == pytest.approx(
        measure.start_time(time, high, 2e-6, 17e-6, 0.01, scale=0.9), rel=1e-3)
    # a later event outside the window must not count
    kicked = np.where(time > 20e-6, 0.0, low)
    assert measure.start_time(time, kicked, 2e-6, 17e-6, 0.01, scale=0.9) == pytest.approx(
        measure.start_time(time, low, 2e-6, 17e-6, 0.01, scale=0.9))


def test_start_time_refuses_a_dead_or_misplaced_record():
    time = np.linspace(0, 16e-6, 1601)
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.start_time(time, 5e4 * time, 1e-6, 16e-6, 0.01, scale=0.9)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.start_time(time, np.ones_like(time), 1e-6, 30e-6, 0.01)
    with pytest.raises(measure.MeasureError, match="not after"):
        measure.start_time(time, np.ones_like(time), 16e-6, 1e-6, 0.01)
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.start_time(time, np.zeros_like(time), 1e-6, 16e-6, 0.01)


def write_wake(path, bias_final=0.7, cm_final=0.9):
    time = np.linspace(0, 16e-6, 16001)
    columns = {
        "time": time,
        "vcm": wake(time, 1e-6, 0.5e-6, cm_final, 0.0),
        "half": np.full_like(time, 0.9),
        "vbp": wake(time, 1e-6, 1e-6, bias_final, 0.0),
    }
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


def test_command_prints_the_slowest_signal(tmp_path):
    path = tmp_path / "wake.dat"
    write_wake(path)
    done = run("startup", path, "--window", "1e-6", "16e-6", "--common", "vcm", "--half", "half",
               "--bias", "vbp", "--name", "t_start_us")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert float(figures["t_start_us"]) == pytest.approx(smoothed_settling(1.0, 1.0, 0.01), rel=5e-3)
    assert "vbp settles last" in done.stderr


def test_command_fails_on_a_dead_start(tmp_path):
    path = tmp_path / "dead.dat"
    write_wake(path, bias_final=40.0)
    done = run("startup", path, "--window", "1e-6", "16e-6", "--common", "vcm", "--half", "half",
               "--bias", "vbp", "--name", "t_start_us")
    assert done.returncode == 2 and "outside the supply" in done.stderr
    write_wake(path, cm_final=0.05)
    done = run("startup", path, "--window", "1e-6", "16e-6", "--common", "vcm", "--half", "half",
               "--bias", "vbp", "--name", "t_start_us")
    assert done.returncode == 2 and "common mode ends at 0.05" in done.stderr
    done = run("startup", path, "--window", "1e-6", "16e-6", "--common", "vcm", "--half", "half",
               "--bias", "vbx", "--name", "t_start_us")
    assert done.returncode == 2 and "no column vbx" in done.stderr


def test_start_time_ignores_clock_ripple():
    time = np.linspace(0, 20e-6, 200001)
    period = 0.5e-6
    ripple = 0.02 * np.sign(np.sin(2 * np.pi * time / period))
    settled = 0.9 * (1 - np.exp(-time / 1e-6))
    found = measure.start_time(time, settled + ripple, 0.0, 20e-6, 0.01, scale=0.9, average=period)
    assert found == pytest.approx(1e-6 * math.log(100), abs=0.3e-6)
    slower = 0.9 * (1 - np.exp(-time / 2e-6))
    assert measure.start_time(time, slower + ripple, 0.0, 20e-6, 0.01, scale=0.9, average=period) > 1.8 * found


def test_command_fails_a_start_at_the_wrong_operating_point(tmp_path):
    # common mode settled at 0.50 V instead of 0.90 V, and vbp near the rail
    path = tmp_path / "wrong.dat"
    write_wake(path, bias_final=1.75, cm_final=0.5)
    words = ["--window", "1e-6", "16e-6", "--common", "vcm", "--half", "half", "--bias", "vbp", "--name", "t_start_us"]
    done = run("startup", path, *words)
    assert done.returncode == 2 and "common mode ends at 0.5 V" in done.stderr
    reference = tmp_path / "rail.dat"
    write_wake(reference, bias_final=0.7)
    write_wake(path, bias_final=1.75)
    done = run("startup", path, *words, "--reference", reference, "--reference-at", "16e-6")
    assert done.returncode == 2 and "vbp ends at 1.75 V" in done.stderr
    write_wake(path, bias_final=0.7 * 1.02)
    done = run("startup", path, *words, "--reference", reference, "--reference-at", "16e-6")
    assert done.returncode == 2 and "from the reference's 0.7 V" in done.stderr
    write_wake(path, bias_final=0.7 * 1.005)
    done = run("startup", path, *words, "--reference", reference, "--reference-at", "16e-6")
    assert done.returncode == 0, done.stderr


def test_command_needs_the_reference_time(tmp_path):
    path = tmp_path / "wake.dat"
    write_wake(path)
    done = run("startup", path, "--window", "1e-6", "16e-6", "--common", "vcm", "--half", "half", "--bias", "vbp",
               "--name", "t_start_us", "--reference", path)
    assert done.returncode == 2 and "--reference-at" in done.stderr
    done = run("startup", path, "--window", "1e-6", "16e-6", "--common", "vcm", "--half", "half", "--bias", "vbp",
               "--name", "t_start_us", "--reference", tmp_path / "none.dat", "--reference-at", "16e-6")
    assert done.returncode == 2 and "no such file" in done.stderr
