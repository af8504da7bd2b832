#!/usr/bin/env python3
# ==============================================================================
# model_bench.py -- Verilog-A model against the transistors, one corner
# ==============================================================================
"""Command bench of the model row, run by signoff once for each corner:

    python3 design/model_bench.py --start 20.51e-6 --step 0.5 --band 1e-3

The parameters come from block runs at the corner (model_params.py). The
settle deck then runs twice, on the transistors and with the model in place of
the macro, and the 0.1 % settling times are compared. The compensation solver
prints the fit of the same parameters beside them. Exit status 1 on any failure.
"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import compensation  # noqa: E402
import measure  # noqa: E402
import model_params as mp  # noqa: E402

SETTLE_DECK = mp.ROOT / "bench" / "settle.sp"
STEP_INCLUDE = "include/settle_step.inc"
MODEL_STEP = mp.ROOT / "bench" / "include" / "model_step.inc"


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def settle_time(folder, start, step, band):
    columns = measure.read_columns(Path(folder) / "settle.dat")
    time, value = columns.get("time"), columns.get("vod")
    if time is None or value is None:
        raise mp.ModelError(f"{folder}/settle.dat has no time or vod column")
    return measure.settling_time(time, value, start, band, step=step)


def transistor_settle(corner, args):
    folder = corner.folder / "model_ota"
    mp.run(mp.deck(corner, SETTLE_DECK), folder, "settle")
    return settle_time(folder, args.start, args.step, args.band)


def model_settle(corner, params, args):
    folder = corner.folder / "model_amp"
    step = "\n".join([mp.netlist.expand(MODEL_STEP), mp.model_card(params)])
    text = mp.deck(corner, SETTLE_DECK, {STEP_INCLUDE: step}, preamble=mp.osdi_preamble())
    mp.run(text, folder, "settle")
    return settle_time(folder, args.start, args.step, args.band)


# ------------------------------------------------------------------------------
# Compensation fit
# ------------------------------------------------------------------------------
def solver_inputs(params):
    """The Fig. 2 point and loads of the as-built parameters.

    The integrator's output load is the macro's own, the next stage, and the
    integrating capacitor in series with the sampling capacitor and the input.
    """
    ci, cs_bench, cl_bench = params["bench_ci"], params["bench_cs"], params["bench_cl"]
    c_input = cs_bench + params["cin"]
    load = params["co"] + cl_bench + ci * c_input / (ci + c_input)
    f = ci / (ci + c_input)
    point = compensation.DesignPoint(params["gm1"], params["gm2"], params["gm3"],
                                     (params["gm4"] + params["gm5"]) / params["c2"], params["cs"])
    loads = compensation.Loads(params["ca"], load, params["c1"], params["c3"], f)
    mirror = compensation.Mirror(params["mirror_pole"],
                                 params["gm4"] / (params["gm4"] + params["gm5"]))
    return point, loads, mirror


def fit(params):
    point, loads, mirror = solver_inputs(params)
    num, den = compensation.closed_loop(point, loads)
    figures = compensation.fit_fourth_order(num, den)
    figures["ts_predicted"] = compensation.design_settling(point, loads, mirror)[0]
    figures["load"] = loads.cl
    figures["f"] = loads.f
    return figures


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
SCALES = (("gm1", "gm1_us", 1e6), ("gm2", "gm2_us", 1e6), ("gm3", "gm3_us", 1e6),
          ("gm4", "gm4_us", 1e6), ("gm5", "gm5_us", 1e6), ("c1", "c1_ff", 1e15),
          ("c2", "c2_ff", 1e15), ("c3", "c3_ff", 1e15), ("ca", "ca_ff", 1e15),
          ("cs", "cs_ff", 1e15), ("co", "co_ff", 1e15), ("cin", "cin_ff", 1e15),
          ("islew", "islew_ua", 1e6), ("vos", "vos_mv", 1e3), ("trim_step", "trim_step_mv", 1e3),
          ("mirror_pole", "mirror_pole_grad", 1e-9))


def print_figure(name, value):
    if math.isfinite(value):
        print(f"{name} = {value:.6g}")
    else:
        print(f"model: {name} is infinite (no such pole or zero), not printed")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model against transistors at one corner")
    parser.add_argument("--start", type=float, required=True, help="time of the step, s")
    parser.add_argument("--step", type=float, required=True, help="ideal step, V")
    parser.add_argument("--band", type=float, default=1e-3, help="settling band")
    args = parser.parse_args(argv)

    try:
        corner = mp.Corner.from_environment()
        params = mp.parameters(corner)
        for key, name, scale in SCALES:
            print_figure(name, params[key] * scale)

        solver = fit(params)
        print_figure("fit_omega_n_mrad", solver["omega_n"] / 1e6)
        for key in ("damping", "alpha", "beta", "gamma", "zero_ratio"):
            print_figure(f"fit_{key}", solver[key])
        print_figure("fit_load_ff", solver["load"] * 1e15)
        print_figure("fit_f", solver["f"])

        ts_ota = transistor_settle(corner, args)
        ts_model = model_settle(corner, params, args)
    except (mp.ModelError, mp.netlist.NetlistError, measure.MeasureError,
            compensation.DesignError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print_figure("ts_ota_ns", ts_ota * 1e9)
    print_figure("ts_model_ns", ts_model * 1e9)
    print_figure("ts_predicted_ns", solver["ts_predicted"] * 1e9)
    print_figure("settle_error_pct", 100 * (ts_model - ts_ota) / ts_ota)
    print_figure("predicted_error_pct", 100 * (solver["ts_predicted"] - ts_ota) / ts_ota)
    return 0


if __name__ == "__main__":
    sys.exit(main())
