#!/usr/bin/env python3
# ==============================================================================
# size_core.py -- device sizes of the OTA core, bias and CMFB
# ==============================================================================
"""Widths from the gm/ID tables at the typical corner, printed as the netlists use them.

    python3 design/size_core.py [--corner tt]
"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# ------------------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------------------
# Currents in A, lengths in um. The compensation solver gives gm1 and gm3 and the
# (gm4 + gm5)/C2 ratio. The current at N3 (source plus CMFB share) is what Cs slews
# with, so it is set for the slew into Cs rather than for gm3.
GM1 = 266e-6
GM3 = 310e-6
GM45_OVER_C2 = 68e6
I_TAIL = 40e-6
I_SOURCE = 36e-6
I_CMFB_SIDE = 4e-6
I_CASCODE = I_SOURCE + I_CMFB_SIDE
I_SINK = I_TAIL / 2 + I_CASCODE
I_OUT_PMOS = 16e-6
I_OUT_SENSE = I_OUT_PMOS / 4
I_OUT_MIRROR = 2 * I_OUT_SENSE
I_OUT_FIXED = I_OUT_PMOS - I_OUT_MIRROR
MIM_DENSITY = 2e-15
MIM_EDGE = 0.15

# role, device, L, gm/ID, current, note
DEVICES = [
    ("pair",          "pfet", 0.5, GM1 / (I_TAIL / 2), I_TAIL / 2, "gm1 from the solver"),
    ("tail",          "pfet", 1.0, 12.0, I_TAIL,        "low vdsat for the input stack at ss_cold"),
    ("source",        "pfet", 1.0, 12.0, I_SOURCE,      "same density as the tail, one vbp"),
    ("pcascode",      "pfet", 0.5, GM3 / I_CASCODE, I_CASCODE, "gm3 from the solver"),
    ("ncascode",      "nfet", 0.5, 8.0, I_CASCODE,      "vdsat near 0.2 V for N2 headroom"),
    ("sink",          "nfet", 1.0, 8.0, I_SINK,         "low gm/ID for noise"),
    ("out_pmos",      "pfet", 0.5, 16.0, I_OUT_PMOS,    "low Vsg keeps N2 above the cascode at ss_cold"),
    ("out_sense",     "pfet", 0.5, 16.0, I_OUT_SENSE,   "quarter of the output PMOS"),
    ("out_diode",     "nfet", 1.0, 12.0, I_OUT_SENSE,   "mirror input"),
    ("out_mirror",    "nfet", 1.0, 12.0, I_OUT_MIRROR,  "two copies of the diode"),
    ("out_fixed",     "nfet", 1.0, 8.0, I_OUT_FIXED,    "sink density, gate on vbn"),
]


def mim_side(capacitance, units):
    """Side in um of one square MIM unit, so that units of them give the capacitance."""
    area = capacitance / units / MIM_DENSITY
    return math.sqrt(area) - MIM_EDGE


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", choices=list(gmid.CORNERS))
    args = parser.parse_args(argv)
    try:
        rows = []
        for role, device, length, gm_id, current, note in DEVICES:
            point = gmid.size(device, args.corner, length, gm_id, current)
            rows.append((role, device, length, gm_id, current, point))
    except gmid.TableError as error:
        print(f"size_core: {error}", file=sys.stderr)
        return 2

    print(f"{'role':12s} {'dev':5s} {'L':>5s} {'gm/ID':>6s} {'I/uA':>6s} {'W/um':>7s} {'gm/uS':>7s} {'Vgs':>6s} {'vdsat':>6s} {'gm/gds':>7s}")
    for role, device, length, gm_id, current, point in rows:
        print(f"{role:12s} {device:5s} {length:5.2f} {gm_id:6.2f} {current * 1e6:6.2f} {point['w']:7.2f} "
              f"{point['gm'] * 1e6:7.1f} {point['vgs']:6.3f} {point['vdsat']:6.3f} {point['gm_gds']:7.1f}")

    gm = {role: point["gm"] for role, _, _, _, _, point in rows}
    gm45 = gm["out_pmos"] + 2 * gm["out_sense"]
    c2 = gm45 / GM45_OVER_C2
    print(f"\n(gm4 + gm5) = {gm45 * 1e6:.1f} uS, so C2 = {c2 * 1e12:.2f} pF per side")
    for name, value, units in (("Ca", 1e-12, 1), ("Cs", 4.46e-12, 4), ("C2", c2, 4)):
        print(f"{name}: {units} units of {mim_side(value, units):.2f} um square")
    return 0


if __name__ == "__main__":
    sys.exit(main())
