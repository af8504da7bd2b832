#!/usr/bin/env python3
# ==============================================================================
# measure.py -- loop-gain and settling readers for the benches
# ==============================================================================
"""Figures from the columns that the decks write with wrdata.

    python3 design/measure.py loop FILE --name pm_deg [--gain gain_db] [--scale 0.6]
    python3 design/measure.py settle FILE --start T --band 0.001 --name ts_0p1_ns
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
# Settling
# ------------------------------------------------------------------------------
def settling_time(time, value, start, band, final=None, step=None):
    """Time from start until the value last leaves final +/- band*step, in the units of time.

    final defaults to the mean of the last 2 % of the record, step to |final - value at start|.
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
    fc, pm = crossover(freq, loop)
    print(f"{args.name} = {pm:.3f}")
    if args.fc:
        print(f"{args.fc} = {fc / 1e6:.4f}")


def _settle(args):
    columns = read_columns(args.file)
    time = _column(columns, args.time, args.file)
    value = _column(columns, args.value, args.file)
    for band, name in zip(args.band, args.name):
        print(f"{name} = {settling_time(time, value, args.start, band, step=args.step) * 1e9:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from wrdata columns")
    verbs = parser.add_subparsers(dest="verb", required=True)
    loop = verbs.add_parser("loop", help="phase margin of a loop gain given as real and imaginary columns")
    loop.add_argument("file", type=Path)
    loop.add_argument("--freq", default="frequency")
    loop.add_argument("--re", required=True)
    loop.add_argument("--im", required=True)
    loop.add_argument("--scale", type=float, default=1.0, help="feedback factor to apply to an open-loop gain")
    loop.add_argument("--name", required=True, help="figure name of the phase margin")
    loop.add_argument("--gain", help="figure name of the low-frequency gain in dB, before scaling")
    loop.add_argument("--fc", help="figure name of the crossover frequency in MHz")
    loop.add_argument("--sign", help="figure name of the low-frequency sign, +1 for negative feedback")
    settle = verbs.add_parser("settle", help="settling time of a step, last exit from the band")
    settle.add_argument("file", type=Path)
    settle.add_argument("--time", default="time")
    settle.add_argument("--value", required=True)
    settle.add_argument("--start", type=float, required=True)
    settle.add_argument("--band", type=float, nargs="+", required=True)
    settle.add_argument("--name", nargs="+", required=True)
    settle.add_argument("--step", type=float, help="size of the step that the band is a fraction of (default: as measured)")
    args = parser.parse_args(argv)
    try:
        if args.verb == "settle" and len(args.band) != len(args.name):
            raise MeasureError("give one --name for each --band")
        if args.verb == "settle" and args.step is not None and not (math.isfinite(args.step) and args.step > 0):
            raise MeasureError("the step must be a positive number")
        if args.verb == "loop" and not (math.isfinite(args.scale) and args.scale > 0):
            raise MeasureError("the scale must be a positive number")
        {"loop": _loop, "settle": _settle}[args.verb](args)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
