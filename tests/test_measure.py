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


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def run(*words):
    return subprocess.run([sys.executable, str(ROOT / "design" / "measure.py"), *map(str, words)], capture_output=True, text=True)


def test_command_reads_a_written_loop(tmp_path):
    freq = np.logspace(0, 10, 801)
    loop = two_pole(freq, 1e4, 1e3, 20e6)
    path = tmp_path / "loop.dat"
    np.savetxt(path, np.column_stack([freq, loop.real, loop.imag]), header="f lre lim", comments="")
    done = run("loop", path, "--freq", "f", "--re", "lre", "--im", "lim", "--name", "pm_deg", "--gain", "gain_db")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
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
