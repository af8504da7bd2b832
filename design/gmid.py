#!/usr/bin/env python3
# ==============================================================================
# gmid.py -- gm/ID tables of nfet_01v8 and pfet_01v8
# ==============================================================================
"""gm/ID tables from ngspice sweeps, and the lookup that sizes every device.

    python3 design/gmid.py build [--out build/gmid] [--corner NAME ...]
    python3 design/gmid.py show nfet tt 0.5 12
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Sweep set-up
# ------------------------------------------------------------------------------
CORNERS = {
    "tt":      ("tt", 27.0),
    "ss_cold": ("ss", -40.0),
    "ss_hot":  ("ss", 105.0),
    "ff_cold": ("ff", -40.0),
}
DEVICES = ("nfet", "pfet")
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0, 8.0)
WIDTH = 4.0
VDS = 0.6
VGS_STEP = 0.005
QUANTITIES = ("id", "gm", "gds", "cgg", "vdsat", "vth")
DEFAULT_OUT = Path(__file__).resolve().parent.parent / "build" / "gmid"


class TableError(Exception):
    """A table that is missing, garbled or asked for something it does not hold."""


def _instance(device, index, length):
    model = f"sky130_fd_pr__{device}_01v8"
    area, perimeter = WIDTH * 0.29, 2 * (WIDTH + 0.29)
    if device == "nfet":
        nodes = "dn gn 0 0"
    else:
        nodes = "dp gp 0 0"
    return (f"X{device}{index} {nodes} {model} L={length} W={WIDTH} nf=1 "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")


def deck(corner):
    """The sweep deck of one corner: every length of both devices in one run."""
    process, temp = CORNERS[corner]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.exists():
        raise TableError(f"no SKY130 model library at {library}; set PDK_ROOT")
    lines = [f"* gm/ID sweep at {corner}", f".lib {library} {process}", f".temp {temp}",
             f"vdn dn 0 {VDS}", "vgn gn 0 0", f"vdp dp 0 {-VDS}", "vgp gp 0 0"]
    saves = []
    for device in DEVICES:
        for index, length in enumerate(LENGTHS):
            lines.append(_instance(device, index, length))
            inner = f"@m.x{device}{index}.msky130_fd_pr__{device}_01v8"
            saves += [f"{inner}[{name}]" for name in QUANTITIES]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(gn) v(gp) " + " ".join(saves),
              f"dc vgn 0 1.8 {VGS_STEP} vgp 0 0 1",
              "alter vgp dc=0",
              "let vgs = v(gn)",
              "wrdata nfet.dat vgs " + " ".join(s for s in saves if "nfet" in s),
              f"dc vgp 0 -1.8 {-VGS_STEP}",
              "let vgs = -v(gp)",
              "wrdata pfet.dat vgs " + " ".join(s for s in saves if "pfet" in s),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read(path):
    """Columns of a wrdata file with vector names, as {name: array}."""
    text = path.read_text().split("\n")
    names = text[0].split()
    rows = [line.split() for line in text[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise TableError(f"{path}: garbled wrdata output")
    data = np.array(rows, dtype=float)
    return {name: data[:, column] for column, name in enumerate(names)}


def build(corner, out):
    """Run the sweep of one corner and write out/CORNER.npz."""
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    if not shutil.which("ngspice"):
        raise TableError("ngspice is not on PATH")
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"gmid_{corner}_") as folder:
        folder = Path(folder)
        (folder / "sweep.sp").write_text(deck(corner))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        if done.returncode != 0 or not (folder / "pfet.dat").exists():
            raise TableError(f"ngspice failed on the {corner} sweep:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        tables = {}
        for device in DEVICES:
            columns = _read(folder / f"{device}.dat")
            vgs = np.abs(columns["vgs"])
            for index, length in enumerate(LENGTHS):
                inner = f"@m.x{device}{index}.msky130_fd_pr__{device}_01v8"
                for name in QUANTITIES:
                    key = f"{inner}[{name}]"
                    if key not in columns:
                        raise TableError(f"{corner}: the sweep did not save {key}")
                    tables[f"{device}/{length}/{name}"] = np.abs(columns[key])
                tables[f"{device}/{length}/vgs"] = vgs
    np.savez(out / f"{corner}.npz", width=WIDTH, vds=VDS, lengths=np.array(LENGTHS), **tables)
    return out / f"{corner}.npz"


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------
_CACHE = {}


def load(corner, folder=None):
    folder = Path(folder or os.environ.get("LUZORA_GMID", DEFAULT_OUT))
    path = folder / f"{corner}.npz"
    if path not in _CACHE:
        if not path.exists():
            raise TableError(f"no gm/ID table {path}; run 'make gmid' first")
        try:
            with np.load(path) as data:
                _CACHE[path] = {name: data[name] for name in data.files}
        except (OSError, ValueError) as error:
            raise TableError(f"{path}: unreadable table ({error})") from None
    return _CACHE[path]


def curve(table, device, length):
    """gm/ID and the per-width figures against vgs, over strong to weak inversion."""
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; use nfet or pfet")
    key = f"{device}/{float(length)}"
    if f"{key}/id" not in table:
        raise TableError(f"no {device} of L = {length} um in the table; lengths are {list(table['lengths'])}")
    width = float(table["width"])
    current = table[f"{key}/id"]
    vgs = table[f"{key}/vgs"]
    keep = current > 1e-12 * width
    if keep.sum() < 3:
        raise TableError(f"{key}: too few conducting points")
    gm = table[f"{key}/gm"][keep]
    current = current[keep]
    return {
        "gm_id": gm / current,
        "vgs": vgs[keep],
        "id_w": current / width,
        "gm_gds": gm / np.maximum(table[f"{key}/gds"][keep], 1e-30),
        "cgg_w": table[f"{key}/cgg"][keep] / width,
        "vdsat": table[f"{key}/vdsat"][keep],
        "vth": table[f"{key}/vth"][keep],
    }


def lookup(device, corner, length, gm_id, folder=None):
    """Per-width figures of a device biased at gm/ID (1/V), on its strong-inversion side of the peak."""
    if not np.isfinite(gm_id) or gm_id <= 0:
        raise TableError(f"gm/ID must be a positive number, not {gm_id!r}")
    table = curve(load(corner, folder), device, length)
    peak = int(np.argmax(table["gm_id"]))
    values = table["gm_id"][peak:]
    if not values[-1] <= gm_id <= values[0]:
        raise TableError(f"{device} L = {length} at {corner} spans gm/ID {values[-1]:.2f} to {values[0]:.2f}, not {gm_id}")
    order = np.argsort(values)
    point = {name: float(np.interp(gm_id, values[order], column[peak:][order])) for name, column in table.items()}
    point["ft"] = gm_id * point["id_w"] / (2 * np.pi * point["cgg_w"])
    return point


def size(device, corner, length, gm_id, current, folder=None):
    """Width in um that carries this current at this gm/ID, with the point's figures."""
    if not np.isfinite(current) or current <= 0:
        raise TableError(f"the current must be positive, not {current!r}")
    point = lookup(device, corner, length, gm_id, folder)
    point["w"] = current / point["id_w"]
    point["gm"] = gm_id * current
    return point


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of nfet_01v8 and pfet_01v8")
    verbs = parser.add_subparsers(dest="verb", required=True)
    making = verbs.add_parser("build")
    making.add_argument("--out", type=Path, default=DEFAULT_OUT)
    making.add_argument("--corner", action="append", choices=list(CORNERS))
    showing = verbs.add_parser("show")
    showing.add_argument("device", choices=DEVICES)
    showing.add_argument("corner", choices=list(CORNERS))
    showing.add_argument("length", type=float)
    showing.add_argument("gm_id", type=float)
    args = parser.parse_args(argv)
    try:
        if args.verb == "build":
            for corner in args.corner or CORNERS:
                print(f"wrote {build(corner, args.out)}")
        else:
            point = lookup(args.device, args.corner, args.length, args.gm_id)
            for name, value in point.items():
                print(f"{name:8s} {value:.4g}")
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
