#!/usr/bin/env python3
# ==============================================================================
# measure.py -- loop-gain and settling readers for the benches
# ==============================================================================
"""Figures from the columns that the decks write with wrdata.

    python3 design/measure.py loop FILE --name pm_deg [--gain gain_db] [--scale 0.6]
    python3 design/measure.py poles FILE --re t_re --im t_im --closed cl_pole
    python3 design/measure.py settle FILE --start T --band 0.001 --name ts_0p1_ns
    python3 design/measure.py coef FILE --output vod --input vd --sample-in T1 --sample-out T2 ...
    python3 design/measure.py startup FILE --window T0 T1 --common vcm --half half --bias vbp --name t_start_us
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that is missing, garbled, or never does what the figure needs."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_columns(path):
    """{name: array} from a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such file; did the deck run its analysis?")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a row holds something other than numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not have the {len(names)} columns of its header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios (Middlebrook's double injection)."""
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def crossover(freq, loop):
    """(frequency, phase margin in degrees) where |loop| falls through 1, the first such crossing."""
    freq, loop = np.asarray(freq, float), np.asarray(loop, complex)
    if freq.size < 2 or freq.size != loop.size:
        raise MeasureError("the loop gain needs two or more points and one frequency per point")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies must rise")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, below 1 from the start")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError(f"the loop gain never falls to 1 below {freq[-1]:.3g} Hz")
    index = below[0]
    phase = np.unwrap(np.angle(loop))
    # A negative-feedback loop starts near 0 degrees; fold any whole turns out of the start.
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    log_freq = np.log10(freq[index - 1]) + share * (np.log10(freq[index]) - np.log10(freq[index - 1]))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 10 ** log_freq, 180.0 + math.degrees(angle)


def low_frequency_sign(loop):
    """+1 when the loop's return ratio at its first point is negative feedback (real part above zero)."""
    value = complex(np.asarray(loop, complex)[0])
    if value.real == 0:
        raise MeasureError("the return ratio has no real part at its first point")
    return 1 if value.real > 0 else -1


# ------------------------------------------------------------------------------
# Poles of a loop
# ------------------------------------------------------------------------------
def _basis(s, poles):
    """Columns of the real partial-fraction basis, one per real pole or two per pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _realisation(poles):
    """State matrix and input vector whose states are the basis functions of _basis."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    state, drive = np.zeros((size, size)), np.zeros(size)
    row = 0
    for pole in poles:
        if pole.imag == 0:
            state[row, row], drive[row] = pole.real, 1.0
            row += 1
        else:
            state[row:row + 2, row:row + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            drive[row] = 2.0
            row += 2
    return state, drive


def _upper_half(eigenvalues):
    """One pole per conjugate pair (the one with positive imaginary part), and every real pole."""
    kept = []
    for value in eigenvalues:
        if abs(value.imag) <= 1e-9 * abs(value):
            kept.append(complex(value.real, 0.0))
        elif value.imag > 0:
            kept.append(complex(value))
    return kept


def fit_rational(freq, response, order=10, iterations=20):
    """Vector fit of a response sampled on the j-omega axis.

    Returns (state, drive, output, direct) of a real state-space model and the
    relative RMS error of the fit. Poles start as lightly damped pairs spread
    over the band, and unstable poles are reflected at each step.
    """
    freq, response = np.asarray(freq, float), np.asarray(response, complex)
    if freq.size < 2 * order + 4 or freq.size != response.size:
        raise MeasureError(f"the fit of order {order} needs at least {2 * order + 4} points and one frequency per point")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies must be positive and rise")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("the response must be finite and non-zero")
    if order < 2 or order % 2:
        raise MeasureError("the order must be an even number of two or more")
    s = 2j * np.pi * freq
    weight = 1 / np.abs(response)
    spread = 2 * np.pi * np.logspace(np.log10(freq[0]), np.log10(freq[-1]), order // 2)
    poles = [complex(-omega / 100, omega) for omega in spread]

    for _ in range(iterations):
        basis = _basis(s, poles)
        columns = np.hstack([basis, np.ones((s.size, 1)), -response[:, None] * basis])
        matrix = weight[:, None] * columns
        target = weight * response
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        sigma = solution[basis.shape[1] + 1:]
        state, drive = _realisation(poles)
        zeros = np.linalg.eigvals(state - np.outer(drive, sigma))
        zeros = np.where(zeros.real > 0, -zeros.real + 1j * zeros.imag, zeros)
        poles = _upper_half(zeros)

    basis = _basis(s, poles)
    columns = np.hstack([basis, np.ones((s.size, 1))])
    matrix = weight[:, None] * columns
    target = weight * response
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    state, drive = _realisation(poles)
    output, direct = solution[:-1], solution[-1]
    model = columns @ solution
    error = float(np.sqrt(np.mean(np.abs((model - response) / response) ** 2)))
    return state, drive, output, direct, error


def least_damped(poles, fmin, fmax):
    """(damping, natural frequency in Hz) of the least-damped pole between fmin and fmax."""
    chosen = [pole for pole in poles if fmin <= abs(pole) / (2 * np.pi) <= fmax]
    if not chosen:
        raise MeasureError(f"no pole lies between {fmin:.3g} and {fmax:.3g} Hz")
    worst = min(chosen, key=lambda pole: (-pole.real / abs(pole), abs(pole)))
    return float(-worst.real / abs(worst)), float(abs(worst) / (2 * np.pi))


def _evaluate(state, drive, output, direct, omega):
    return output @ np.linalg.solve(1j * omega * np.eye(len(drive)) - state, drive) + direct


def significant_poles(state, drive, output, direct, threshold=0.01):
    """Poles whose resonant peak, residue over real part, is at least threshold of the response there.

    A fit of more order than the data hold leaves pole-zero pairs with no weight,
    which this leaves out.
    """
    eigenvalues, vectors = np.linalg.eig(state)
    left = np.linalg.solve(vectors, drive)
    right = output @ vectors
    kept = []
    for index, pole in enumerate(eigenvalues):
        if pole.imag < 0:
            continue
        residue = right[index] * left[index]
        level = abs(_evaluate(state, drive, output, direct, abs(pole)))
        if level > 0 and abs(residue) / max(abs(pole.real), 1e-30) >= threshold * level:
            kept.append(complex(pole))
    return kept


def loop_poles(freq, loop, order=10, max_error=0.02):
    """Open-loop poles of the return ratio T and closed-loop poles, the roots of 1 + T, that carry weight."""
    state, drive, output, direct, error = fit_rational(freq, loop, order)
    if error > max_error:
        raise MeasureError(f"the rational fit misses the loop gain by {100 * error:.2g} % RMS, over {100 * max_error:g} %")
    if abs(1 + direct) < 1e-9:
        raise MeasureError("the loop gain tends to -1 at high frequency, so the closed loop has no proper model")
    opened = significant_poles(state, drive, output, direct)
    closed_state = state - np.outer(drive, output) / (1 + direct)
    closed = significant_poles(closed_state, drive / (1 + direct), output / (1 + direct), direct / (1 + direct))
    return opened, closed, error

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def settling_time(time, value, start, band, final=None, step=None, flat=None):
    """Time from start until the value last leaves final +/- band*step, in the units of time.

    final defaults to the mean of the last 2 % of the record, step to |final - value at start|.
    With flat, the record must also have stopped moving: over its last flat seconds the value
    may drift by a tenth of the band at most, or final would not be the settled value.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 3 or time.size != value.size:
        raise MeasureError("the settling record needs three or more points and one time per value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the times must not fall")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the step at {start:.4g} lies outside the record ({time[0]:.4g} to {time[-1]:.4g})")
    if not 0 < band < 1:
        raise MeasureError(f"the band is a fraction of the step, not {band}")
    keep = time >= start
    time, value = time[keep], value[keep]
    if final is None:
        tail = time >= time[-1] - 0.02 * (time[-1] - start)
        final = float(np.mean(value[tail]))
    if step is None:
        step = abs(final - value[0])
    if step <= 0:
        raise MeasureError("the record holds no step")
    if flat is not None:
        drift = end_drift(time, value, flat)
        if abs(drift) > 0.1 * band * step:
            raise MeasureError(f"the value still moves by {drift * 1e3:.3g} mV over the last {flat * 1e9:g} ns, "
                               f"more than a tenth of the {band:g} band, so the record ends before it settles")
    outside = np.nonzero(np.abs(value - final) > band * step)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"the value is still outside the {band:g} band at the end of the record")
    # edge of the band between the last point outside and the next one inside
    edge = final + np.sign(value[last] - final) * band * step
    share = (value[last] - edge) / (value[last] - value[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def end_drift(time, value, span):
    """Change of the value over the last span of the record, from the means of its first and last fifths."""
    if not 0 < span < time[-1] - time[0]:
        raise MeasureError(f"the flatness span of {span:.4g} does not fit the record")
    early = (time >= time[-1] - span) & (time <= time[-1] - 0.8 * span)
    late = time >= time[-1] - 0.2 * span
    if not (np.any(early) and np.any(late)):
        raise MeasureError(f"too few points in the last {span:.4g} of the record to judge its flatness")
    return float(np.mean(value[late]) - np.mean(value[early]))


# ------------------------------------------------------------------------------
# Charge transfer
# ------------------------------------------------------------------------------
def charge_coefficients(time, output, source, sample_in, sample_out, period, count):
    """Transfer coefficient of each integrator cycle, -(change of output) / input.

    The input is read at sample_in + k*period (end of sampling) and the output at
    sample_out + k*period (end of transfer), for k = 1 .. count; cycle 0 gives the
    starting output only.
    """
    time, output, source = (np.asarray(column, float) for column in (time, output, source))
    if time.size < 3 or not time.size == output.size == source.size:
        raise MeasureError("the integrator record needs three or more points and one time per value")
    if period <= 0 or count < 1:
        raise MeasureError("the period must be positive and the count at least 1")
    last = max(sample_in, sample_out) + count * period
    if min(sample_in, sample_out) < time[0] or last > time[-1]:
        raise MeasureError(f"the cycles run to {last:.4g}, past the record ({time[0]:.4g} to {time[-1]:.4g})")
    cycles = np.arange(count + 1)
    held = np.interp(sample_out + cycles * period, time, output)
    sampled = np.interp(sample_in + cycles[1:] * period, time, source)
    if np.any(np.abs(sampled) < 1e-6):
        raise MeasureError("an input sample is zero, so its cycle has no coefficient")
    return -np.diff(held) / sampled


def worst_error_pct(coefficients, ideal):
    """Signed error in % of the cycle that lies furthest from the ideal coefficient."""
    errors = (np.asarray(coefficients, float) / ideal - 1) * 100
    if errors.size == 0:
        raise MeasureError("no cycle to judge")
    return float(errors[np.argmax(np.abs(errors))])


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
def tail_mean(time, value, end, average):
    """Mean of the value over the last average seconds before end."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    tail = (time <= end) & (time >= end - average)
    if not np.any(tail):
        raise MeasureError(f"no point lies in the {average:.4g} before {end:.4g}")
    return float(np.mean(value[tail]))


def centred_mean(time, value, span):
    """Mean of the value over [t - span/2, t + span/2] at each time, where that window fits the record."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    inside = (time - span / 2 >= time[0]) & (time + span / 2 <= time[-1])
    upper = np.interp(time[inside] + span / 2, time, area)
    lower = np.interp(time[inside] - span / 2, time, area)
    return time[inside], (upper - lower) / span


def start_time(time, value, start, end, band, scale=None, average=1e-6):
    """Time from start until the value last leaves final +/- band*scale, within start to end.

    final is the mean over the last average seconds before end, scale defaults to |final|.
    The value is first averaged over a centred window of the same span, so that the
    ripple of a clocked circuit, which repeats every period, does not count as unsettled.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 3 or time.size != value.size:
        raise MeasureError("the start-up record needs three or more points and one time per value")
    if not end > start:
        raise MeasureError(f"the window ends at {end:.4g}, not after its start at {start:.4g}")
    if not (time[0] <= start and end <= time[-1]):
        raise MeasureError(f"the window {start:.4g} to {end:.4g} lies outside the record ({time[0]:.4g} to {time[-1]:.4g})")
    if not 0 < average < end - start:
        raise MeasureError(f"the averaging span of {average:.4g} does not fit the window")
    final = tail_mean(time, value, end, average)
    if scale is None:
        scale = abs(final)
    if not scale > 0:
        raise MeasureError("the band has no size, because the final value is zero")
    keep = (time <= end) & (time >= start)
    smooth_time, smooth = centred_mean(time[keep], value[keep], average)
    if smooth_time.size < 3:
        raise MeasureError("the window is too short for the averaging span")
    found = smooth_time[0] - start + settling_time(smooth_time, smooth, smooth_time[0], band, final=final, step=scale)
    if start + found > end - 2 * average:
        raise MeasureError(f"the value is still outside the {band:g} band within {2 * average:.4g} of the end of the record")
    return found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def _column(columns, name, path):
    if name not in columns:
        raise MeasureError(f"{path}: no column {name} (there are {', '.join(columns)})")
    return columns[name]


def _loop(args):
    columns = read_columns(args.file)
    freq = _column(columns, args.freq, args.file)
    loop = _column(columns, args.re, args.file) + 1j * _column(columns, args.im, args.file)
    loop = args.scale * loop
    if args.gain:
        print(f"{args.gain} = {20 * math.log10(abs(loop[0]) / args.scale):.4f}")
    if args.sign:
        print(f"{args.sign} = {low_frequency_sign(loop)}")
    band = freq >= args.fmin
    if np.count_nonzero(band) < 2:
        raise MeasureError(f"{args.file}: fewer than two points at or above {args.fmin:.4g} Hz")
    fc, pm = crossover(freq[band], loop[band])
    print(f"{args.name} = {pm:.3f}")
    if args.fc:
        print(f"{args.fc} = {fc / 1e6:.4f}")


def _poles(args):
    columns = read_columns(args.file)
    freq = _column(columns, args.freq, args.file)
    loop = _column(columns, args.re, args.file) + 1j * _column(columns, args.im, args.file)
    band = (freq >= args.fmin) & (freq <= args.fmax)
    opened, closed, error = loop_poles(freq[band], loop[band], args.order)
    for name, poles in ((args.open, opened), (args.closed, closed)):
        if name:
            zeta, natural = least_damped(poles, args.fmin, args.fmax / 2)
            print(f"{name}_damping = {zeta:.4f}")
            print(f"{name}_mhz = {natural / 1e6:.4f}")
    print(f"measure: rational fit of order {args.order}, {100 * error:.3g} % RMS", file=sys.stderr)


def _settle(args):
    columns = read_columns(args.file)
    time = _column(columns, args.time, args.file)
    value = _column(columns, args.value, args.file)
    for band, name in zip(args.band, args.name):
        print(f"{name} = {settling_time(time, value, args.start, band, step=args.step, flat=args.flat) * 1e9:.3f}")


def _coef(args):
    columns = read_columns(args.file)
    time = _column(columns, args.time, args.file)
    coefficients = charge_coefficients(time, _column(columns, args.output, args.file), _column(columns, args.input, args.file),
                                       args.sample_in, args.sample_out, args.period, args.count)
    print(f"{args.name} = {worst_error_pct(coefficients, args.ideal):.4f}")
    print(f"coef_mean = {float(np.mean(coefficients)):.6f}")


def _check_alive(name, final, half, common, near):
    # A dead bias or a latched output also settles, so the final values must be plausible.
    if common and abs(final - half) > near * half:
        raise MeasureError(f"the output common mode ends at {final:.4g} V, more than {near:g} of {half:.4g} V from it")
    if not common and not 0 < final < 2 * half:
        raise MeasureError(f"{name} ends at {final:.4g} V, outside the supply (0 to {2 * half:.4g} V)")


def _check_reference(name, final, settled, match):
    # A bias can also settle at another operating point, so it must end where the reference record's did.
    if abs(final - settled) > match * abs(settled):
        raise MeasureError(f"{name} ends at {final:.4g} V, more than {match:g} from the reference's {settled:.4g} V")


def _startup(args):
    columns = read_columns(args.file)
    time = _column(columns, args.time, args.file)
    signals = {name: _column(columns, name, args.file) for name in [args.common, *args.bias]}
    half = _column(columns, args.half, args.file)
    settled = {}
    if args.reference:
        if args.reference_at is None:
            raise MeasureError("--reference needs --reference-at, the time at which the reference has settled")
        reference = read_columns(args.reference)
        reference_time = _column(reference, args.time, args.reference)
        settled = {name: tail_mean(reference_time, _column(reference, name, args.reference), args.reference_at, args.average)
                   for name in args.bias}
    failed = []
    for start, end in args.window:
        times = {}
        for name, value in signals.items():
            try:
                scale = tail_mean(time, half, end, args.average) if name == args.common else None
                found = start_time(time, value, start, end, args.band, scale=scale, average=args.average)
                final = tail_mean(time, value, end, args.average)
                _check_alive(name, final, tail_mean(time, half, end, args.average), name == args.common, args.near)
                if name in settled:
                    _check_reference(name, final, settled[name], args.match)
                times[name] = found
            except MeasureError as error:
                failed.append(f"{name} from {start * 1e6:g} us: {error}")
        if len(times) == len(signals):
            last = max(times, key=times.get)
            print(f"{args.name} = {times[last] * 1e6:.4f}")
            print(f"measure: from {start * 1e6:g} us, {last} settles last", file=sys.stderr)
    if failed:
        raise MeasureError("; ".join(failed))


def _loop_columns(parser):
    parser.add_argument("file", type=Path)
    parser.add_argument("--freq", default="frequency")
    parser.add_argument("--re", required=True)
    parser.add_argument("--im", required=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from wrdata columns")
    verbs = parser.add_subparsers(dest="verb", required=True)
    loop = verbs.add_parser("loop", help="phase margin of a loop gain given as real and imaginary columns")
    _loop_columns(loop)
    loop.add_argument("--scale", type=float, default=1.0, help="feedback factor to apply to an open-loop gain")
    loop.add_argument("--name", required=True, help="figure name of the phase margin")
    loop.add_argument("--gain", help="figure name of the low-frequency gain in dB, before scaling")
    loop.add_argument("--fc", help="figure name of the crossover frequency in MHz")
    loop.add_argument("--sign", help="figure name of the low-frequency sign, +1 for negative feedback")
    loop.add_argument("--fmin", type=float, default=0.0,
                      help="lowest frequency of the phase reading in Hz; below it a bench's DC paths may turn the phase")
    poles = verbs.add_parser("poles", help="least-damped open-loop and closed-loop poles from a fitted loop gain")
    _loop_columns(poles)
    poles.add_argument("--fmin", type=float, default=1e4, help="lowest frequency of the fit in Hz")
    poles.add_argument("--fmax", type=float, default=1e9, help="highest frequency of the fit in Hz; poles are read below half of it")
    poles.add_argument("--order", type=int, default=10)
    poles.add_argument("--open", help="figure prefix of the least-damped pole of the loop gain itself")
    poles.add_argument("--closed", help="figure prefix of the least-damped pole of the closed loop")
    settle = verbs.add_parser("settle", help="settling time of a step, last exit from the band")
    settle.add_argument("file", type=Path)
    settle.add_argument("--time", default="time")
    settle.add_argument("--value", required=True)
    settle.add_argument("--start", type=float, required=True)
    settle.add_argument("--band", type=float, nargs="+", required=True)
    settle.add_argument("--name", nargs="+", required=True)
    settle.add_argument("--step", type=float, help="size of the step that the band is a fraction of (default: as measured)")
    settle.add_argument("--flat", type=float, default=100e-9,
                        help="span at the end of the record over which the value may drift by a tenth of the band at most")
    coef = verbs.add_parser("coef", help="worst charge-transfer coefficient error of integrator cycles, in %")
    coef.add_argument("file", type=Path)
    coef.add_argument("--time", default="time")
    coef.add_argument("--output", required=True)
    coef.add_argument("--input", required=True)
    coef.add_argument("--sample-in", type=float, required=True)
    coef.add_argument("--sample-out", type=float, required=True)
    coef.add_argument("--period", type=float, required=True)
    coef.add_argument("--count", type=int, required=True)
    coef.add_argument("--ideal", type=float, required=True)
    coef.add_argument("--name", required=True)
    startup = verbs.add_parser("startup", help="time to settled bias and output common mode, last exit from the bands")
    startup.add_argument("file", type=Path)
    startup.add_argument("--time", default="time")
    startup.add_argument("--window", type=float, nargs=2, action="append", required=True, metavar=("START", "END"),
                         help="event time and end of its record, where the final values are read")
    startup.add_argument("--common", required=True, help="output common-mode column, banded on the half-supply column")
    startup.add_argument("--half", required=True, help="half-supply column")
    startup.add_argument("--bias", nargs="+", default=[], help="bias columns, each banded on its own final value")
    startup.add_argument("--band", type=float, default=0.01)
    startup.add_argument("--average", type=float, default=1e-6, help="span of the averages: the final value before the end, and the centred mean that removes clock ripple")
    startup.add_argument("--near", type=float, default=0.05, help="largest final common-mode error, as a fraction of the half supply")
    startup.add_argument("--reference", type=Path, help="record of the same circuit whose biases have settled, such as the forced-rail record")
    startup.add_argument("--reference-at", type=float, help="time in the reference record at which its biases are read")
    startup.add_argument("--match", type=float, default=0.01, help="largest final bias error against the reference, as a fraction")
    startup.add_argument("--name", required=True)
    args = parser.parse_args(argv)
    try:
        if args.verb == "settle" and len(args.band) != len(args.name):
            raise MeasureError("give one --name for each --band")
        if args.verb == "settle" and args.step is not None and not (math.isfinite(args.step) and args.step > 0):
            raise MeasureError("the step must be a positive number")
        if args.verb == "poles" and not (0 < args.fmin < args.fmax):
            raise MeasureError("the band needs 0 < fmin < fmax")
        if args.verb == "poles" and not (args.open or args.closed):
            raise MeasureError("give --open, --closed or both")
        if args.verb == "loop" and not (math.isfinite(args.scale) and args.scale > 0):
            raise MeasureError("the scale must be a positive number")
        {"loop": _loop, "poles": _poles, "settle": _settle, "coef": _coef, "startup": _startup}[args.verb](args)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
