#!/usr/bin/env python3
# ==============================================================================
# plots.py -- datasheet curves from bench runs
# ==============================================================================
"""Draws the datasheet's PNG curves from the folders that `make plots` fills
with `signoff sim` runs:

    python3 design/plots.py --runs build/plots --out doc

Exit status 1 when a run or one of its records is missing.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
STEP_TIME = 20.51e-6
STEP = 0.5
SIZE = (6.4, 3.6)


class PlotError(RuntimeError):
    """A run folder or record that the plots need is missing or garbled."""


def run_folder(runs, bench, corner):
    folder = Path(runs) / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing; run make plots")
    return folder


def read(path):
    try:
        return measure.read_columns(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


# ------------------------------------------------------------------------------
# Settling, transistors against the model
# ------------------------------------------------------------------------------
def settle_record(folder):
    columns = read(folder / "settle.dat")
    time, value = columns["time"], columns["vod"]
    keep = time >= STEP_TIME
    final = np.mean(value[time >= time[-1] - 0.02 * (time[-1] - STEP_TIME)])
    return (time[keep] - STEP_TIME) * 1e9, (value[keep] - final) / STEP * 100


def slowest(times):
    """The corner with the longest settling time, from {corner: seconds}."""
    if not times:
        raise PlotError("no settling time to compare")
    return max(times, key=times.get)


def settling(runs, out):
    times = {}
    for corner in CORNERS:
        columns = read(run_folder(runs, "model", corner) / "model_ota" / "settle.dat")
        times[corner] = measure.settling_time(columns["time"], columns["vod"], STEP_TIME, 1e-3,
                                              step=STEP)
    worst = slowest(times)
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, corner in zip(axes, ("tt", worst)):
        folder = run_folder(runs, "model", corner)
        for name, label, style in (("model_ota", "extracted OTA", "-"),
                                   ("model_amp", "Verilog-A model", "--")):
            time, error = settle_record(folder / name)
            axis.plot(time, error, style, label=label)
        axis.axhspan(-0.1, 0.1, color="0.85")
        axis.set_xlim(0, 250)
        axis.set_ylim(-10, 10)
        axis.set_title(f"{corner}, 0.5 V step")
        axis.set_xlabel("time after the step (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("error (% of the step)")
    axes[0].legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "settling.png", dpi=100)
    plt.close(figure)
    return worst


# ------------------------------------------------------------------------------
# Loop gains of the two phases
# ------------------------------------------------------------------------------
LOOPS = (("t2", "transfer phase (phi2)"), ("t1", "hold phase (phi1)"))
LOOP_FMIN = 1e4


def loop_gains(runs, out):
    columns = read(run_folder(runs, "ac", "tt") / "ac.dat")
    freq = columns["f"]
    band = freq >= LOOP_FMIN
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for index, (name, label) in enumerate(LOOPS):
        loop = columns[f"{name}_re"][band] + 1j * columns[f"{name}_im"][band]
        crossing, margin = measure.crossover(freq[band], loop)
        angle = np.degrees(np.unwrap(np.angle(loop)))
        angle -= 360 * np.round(angle[0] / 360)
        colour = f"C{index}"
        magnitude.semilogx(freq[band], 20 * np.log10(np.abs(loop)), colour, label=label)
        phase.semilogx(freq[band], angle, colour)
        for axis in (magnitude, phase):
            axis.axvline(crossing, color=colour, linestyle=":", linewidth=1)
        phase.annotate(f"{margin:.1f} deg at {crossing / 1e6:.1f} MHz", (crossing, margin - 180),
                       xytext=(6, -14 - 12 * index), textcoords="offset points", color=colour, fontsize=8)
        phase.plot([crossing], [margin - 180], "o", color=colour)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (degrees)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("integrator loop gain, tt, extracted core")
    magnitude.legend(fontsize=8)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png", dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------
def calibration(runs, out):
    columns = read(run_folder(runs, "cal", "tt") / "cal.dat")
    time = columns["time"] * 1e6
    figure, (code, output) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True)
    code.step(time, columns["code"], where="post")
    code.set_ylabel("trim code")
    code.set_ylim(-2, 65)
    code.grid(True, alpha=0.3)
    code.set_title("wake-up calibration, tt, extracted core")
    output.plot(time, columns["vod"])
    output.set_ylabel("outp - outn (V)")
    output.set_xlabel("time (us)")
    output.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "calibration.png", dpi=100)
    plt.close(figure)


def residuals(runs, out):
    path = run_folder(runs, "model_cal", "tt") / "model_cal.csv"
    try:
        with open(path, newline="") as handle:
            values = [float(row["residual_mv"]) for row in csv.DictReader(handle)]
    except (OSError, KeyError, ValueError) as error:
        raise PlotError(f"{path}: cannot read the residuals ({error})") from None
    if not values:
        raise PlotError(f"{path} holds no draws")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=40)
    axis.axvline(1.0, color="C3", linestyle="--", label="limit 1 mV")
    axis.axvline(-1.0, color="C3", linestyle="--")
    axis.set_xlabel("residual input offset after trim (mV)")
    axis.set_ylabel("draws")
    axis.set_title(f"{len(values)} offset draws, Verilog-A model, tt")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "residuals.png", dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("--runs", required=True, help="folder of the signoff sim runs")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        worst = settling(args.runs, out)
        loop_gains(args.runs, out)
        calibration(args.runs, out)
        residuals(args.runs, out)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: settling at tt and {worst}, loop gains, calibration, residuals in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
