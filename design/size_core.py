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
import compensation  # noqa: E402
import gmid  # noqa: E402
import numpy as np  # noqa: E402

# ------------------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------------------
# Currents in A, lengths in um. Every current source is built from 5 uA units of
# its bias reference (PMOS W 7.33 L 1, NMOS W 2.84 L 4), so the tail, sources and
# sinks are whole numbers of units. gm1 is set against the noise of the sinks and
# sources, which fall with gm1 squared, and the N3 current is kept near 0.6 of
# the tail for the damping of the class-AB local loop. The trim DAC's mid-scale
# current leaves the folding nodes too, so the fold balance counts it: the sinks
# carry half the tail and the N3 current less the DAC's share, and the CMFB makes
# up the rest of N3. C2 and the compensation capacitors were then set on the
# extracted core (transistor loops of both phases), because its N1 and N3 loads
# cut the local loop's damping.
GM1 = 370e-6
UNIT = 5e-6
I_TAIL = 11 * UNIT
I_SOURCE = 5 * UNIT
I_DAC_SIDE = 4.3e-6
SINK_UNITS = 11
I_SINK = SINK_UNITS * UNIT
I_CASCODE = I_SINK + I_DAC_SIDE - I_TAIL / 2
I_CMFB_SIDE = I_CASCODE - I_SOURCE
I_OUT_PMOS = 16e-6
I_OUT_SENSE = I_OUT_PMOS / 4
I_OUT_MIRROR = 2 * I_OUT_SENSE
I_OUT_FIXED = I_OUT_PMOS - I_OUT_MIRROR
MIM_DENSITY = 2e-15
CA = 1.8e-12
CL = 2.1e-12
C1 = 0.3e-12
C3 = 0.2e-12
FEEDBACK = 0.62
CHOSEN_CS = 2.7e-12
CHOSEN_RATIO = 148e6
MIM_EDGE = 0.15

# role, device, L, gm/ID, current, note
DEVICES = [
    ("pair",          "pfet", 0.5, GM1 / (I_TAIL / 2), I_TAIL / 2, "gm1 from the solver"),
    ("pmos_unit",     "pfet", 1.0, 12.0, UNIT,          "tail, sources and CMFB mirror are units of it"),
    ("pcascode",      "pfet", 0.5, 13.5, I_CASCODE,     "gm3 near 470 uS, the gm/ID that keeps vbpc above 0.2 V"),
    ("ncascode_unit", "nfet", 0.35, 10.0, 2 * UNIT,     "M2 is four units, sized at 10 uA and run near 8.3 uA"),
    ("nmos_unit",     "nfet", 4.0, 8.1, UNIT,           "sinks are eleven units a side, long for offset and flicker"),
    ("out_pmos",      "pfet", 0.5, 16.0, I_OUT_PMOS,    "low Vsg keeps N2 above the cascode at ss_cold"),
    ("out_sense",     "pfet", 0.5, 16.0, I_OUT_SENSE,   "quarter of the output PMOS"),
    ("out_diode",     "nfet", 0.5, 12.0, I_OUT_SENSE,   "mirror input"),
    ("out_mirror",    "nfet", 0.5, 12.0, I_OUT_MIRROR,  "two copies of the diode"),
    ("out_fixed",     "nfet", 4.0, 8.0, I_OUT_FIXED,    "sink density, gate on vbn"),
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

    print(f"\nfold balance a side: sinks {I_SINK * 1e6:.1f} uA + DAC {I_DAC_SIDE * 1e6:.1f} uA = pair {I_TAIL / 2 * 1e6:.1f} uA "
          f"+ N3 {I_CASCODE * 1e6:.1f} uA (sources {I_SOURCE * 1e6:.1f} uA, CMFB {I_CMFB_SIDE * 1e6:.1f} uA, "
          f"{I_CASCODE / I_TAIL:.2f} of the tail)")
    gm = {role: point["gm"] for role, _, _, _, _, point in rows}
    gm2 = 4 * gm["ncascode_unit"]
    gm3 = gm["pcascode"]
    gm45 = gm["out_pmos"] + 2 * gm["out_sense"]
    loads = compensation.Loads(ca=CA, cl=CL, c1=C1, c3=C3, f=FEEDBACK)
    print(f"\ngm2 = {gm2 * 1e6:.0f} uS, gm3 = {gm3 * 1e6:.0f} uS, (gm4 + gm5) = {gm45 * 1e6:.0f} uS")

    # settling check over Cs and (gm4 + gm5)/C2 at the real gm2, gm3, C1 and C3
    results = []
    for cs in np.arange(1.0e-12, 6.01e-12, 0.5e-12):
        for ratio in (68e6, 100e6, 150e6, 250e6, 400e6):
            check = compensation.check_design(compensation.DesignPoint(GM1, gm2, gm3, ratio, cs), loads)
            if not check.failures:
                results.append((check.settling[0], cs, ratio))
    if not results:
        print("size_core: no Cs and C2 pass the settling check", file=sys.stderr)
        return 1
    settling, cs, ratio = min(results)
    print(f"fastest point: Cs = {cs * 1e12:.1f} pF, (gm4 + gm5)/C2 = {ratio / 1e6:.0f} Mrad/s, "
          f"0.1 % in {settling * 1e9:.0f} ns (model)")
    chosen = compensation.check_design(compensation.DesignPoint(GM1, gm2, gm3, CHOSEN_RATIO, CHOSEN_CS), loads)
    print(f"netlist point: Cs = {CHOSEN_CS * 1e12:.1f} pF, (gm4 + gm5)/C2 = {CHOSEN_RATIO / 1e6:.0f} Mrad/s, "
          f"0.1 % in {chosen.settling[0] * 1e9:.0f} ns (model), failures: {chosen.failures or 'none'}")
    c2 = gm45 / CHOSEN_RATIO
    for name, value in (("Ca", CA), ("Cs", CHOSEN_CS), ("C2", c2)):
        print(f"{name}: {value * 1e12:.2f} pF, one unit of {mim_side(value, 1):.2f} um square")
    return 0


if __name__ == "__main__":
    sys.exit(main())
