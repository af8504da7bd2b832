#!/usr/bin/env python3
# ==============================================================================
# model_cal.py -- SAR residual offset over 500 model draws
# ==============================================================================
"""Command bench of the stretch row model_cal_500, run by signoff at the typical corner:

    python3 design/model_cal.py

One transient calibrates the Verilog-A model once for each offset draw, one
calibration after another, on the bench of the SAR's own testbench. The draws,
codes and residuals are written to model_cal.csv in the run folder. Exit
status 1 when the simulation fails or a calibration is missing from its record.
"""

import csv
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_params as mp  # noqa: E402
import sar_model as sm  # noqa: E402

DRAWS = 500
SEED = 5208
SPAN_SIGMAS = 4.0          # the trim half-span covers four sigma
GRID = 0.5e-6              # record interpolated onto this step
DECISION_MARGIN = 0.1      # codes, either neighbour accepted this close to a boundary
TIMEOUT = 1800             # seconds of ngspice, at most

RECORD_SIGNALS = ("vdd", "cal_done", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5")
CSV_NAME = "model_cal.csv"


# ------------------------------------------------------------------------------
# Draws and sequence
# ------------------------------------------------------------------------------
def draw_offsets(step, count=DRAWS, seed=SEED):
    """Offsets from a normal distribution whose sigma is a quarter of the trim half-span."""
    if not step > 0:
        raise sm.SarError(f"trim step {step!r} V: a higher code must lower the offset")
    sigma = sm.TRIM_MID * step / SPAN_SIGMAS
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def sequence_for(offsets, vos, step):
    sequence = sm.Sequence(vos, step)
    for number, offset in enumerate(offsets):
        sequence.full(f"draw {number}", sm.ideal_code(offset, vos, step))
    return sequence.finish()


# ------------------------------------------------------------------------------
# Codes and residuals
# ------------------------------------------------------------------------------
@dataclass
class Draw:
    number: int
    offset: float
    ideal: float
    code: int
    residual: float


def read_codes(record, cases):
    """Final code of each calibration, read once its cal_done has risen."""
    rises = record.edges("cal_done", True)
    codes = []
    for number, case in enumerate(cases):
        late = case.enable + sm.CAL_LIMIT + sm.PERIOD
        index = np.searchsorted(rises, case.enable)
        if index >= rises.size or rises[index] > late:
            raise sm.SarError(f"{record.source}: calibration {number} (cal_en at "
                              f"{case.enable * 1e6:.2f} us) has no cal_done in the record")
        codes.append(record.code(rises[index] + sm.SAMPLE_DELAY))
    return codes


def residuals(offsets, codes, vos, step):
    if len(offsets) != len(codes):
        raise sm.SarError(f"{len(offsets)} draws against {len(codes)} codes")
    return [Draw(number, offset, sm.ideal_code(offset, vos, step), code,
                 sm.residual(offset, vos, step, code))
            for number, (offset, code) in enumerate(zip(offsets, codes))]


def figures(draws, vos, step):
    if not draws:
        raise sm.SarError("no draws to judge")
    values = np.array([draw.residual for draw in draws])
    half_span = sm.TRIM_MID * step
    return {
        "residual_max_mv": float(np.max(np.abs(values))) * 1e3,
        "residual_mean_mv": float(np.mean(values)) * 1e3,
        "residual_sigma_mv": float(np.std(values, ddof=1)) * 1e3 if len(draws) > 1 else 0.0,
        "saturated": sum(1 for draw in draws if abs(draw.offset + vos) > half_span),
        "code_mismatches": sum(1 for draw in draws
                               if draw.code not in sm.final_codes(draw.ideal, DECISION_MARGIN)),
        "draws": len(draws),
    }


def write_csv(path, draws):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "offset_mv", "ideal_code", "code", "residual_mv"])
        for draw in draws:
            writer.writerow([draw.number, f"{draw.offset * 1e3:.6f}", f"{draw.ideal:.4f}",
                             draw.code, f"{draw.residual * 1e3:.6f}"])


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    try:
        corner = mp.Corner.from_environment()
        params = mp.parameters(corner)
        vos, step = params["vos"], params["trim_step"]
        offsets = draw_offsets(step)
        sequence = sequence_for(offsets, vos, step)

        text = sm.deck(corner, params, sm.sources_for(sequence), sequence.stop, "model_cal",
                       signals=RECORD_SIGNALS, grid=GRID, title="model_cal")
        folder = corner.folder / "model_cal"
        before = child_cpu()
        mp.run(text, folder, "model_cal", timeout=TIMEOUT)
        cpu = child_cpu() - before

        record = sm.Record.read(folder / "model_cal.dat", RECORD_SIGNALS)
        record.covers(sequence.stop)
        draws = residuals(offsets, read_codes(record, sequence.cases), vos, step)
        results = figures(draws, vos, step)
        write_csv(corner.folder / CSV_NAME, draws)
    except (sm.SarError, mp.ModelError, mp.netlist.NetlistError) as error:
        print(f"model_cal: {error}", file=sys.stderr)
        return 1

    print(f"model_cal: Verilog-A model, vos {vos * 1e3:.4f} mV, trim step {step * 1e3:.4f} mV, "
          f"seed {SEED}, sigma {sm.TRIM_MID * step / SPAN_SIGMAS * 1e3:.3f} mV")
    print(f"model_cal: {len(sequence.cases)} calibrations in {sequence.stop * 1e3:.2f} ms "
          f"of transient, {cpu:.0f} s of ngspice CPU")
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"sim_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
