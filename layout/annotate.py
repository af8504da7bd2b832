# ==============================================================================
# annotate.py -- Magic's extraction with the drawn SA and SB
# ==============================================================================

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

DIFF = (65, 20)
POLY = (66, 20)
MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
TOLERANCE = 0.01


class AnnotateError(RuntimeError):
    """An input that cannot be read or a device that cannot be placed."""


# ------------------------------------------------------------------------------
# Gates and their diffusion ends, from the GDS
# ------------------------------------------------------------------------------
def read_layers(gds, cell_name):
    try:
        library = gdstk.read_gds(gds)
    except (OSError, RuntimeError) as error:
        raise AnnotateError(f"cannot read the layout {gds}: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise AnnotateError(f"{gds} holds no cell {cell_name}")
    polygons = cells[cell_name].get_polygons()
    shapes = {}
    for layer in (DIFF, POLY):
        found = [p for p in polygons if (p.layer, p.datatype) == layer]
        shapes[layer] = gdstk.boolean(found, [], "or") if found else []
    return shapes[DIFF], shapes[POLY]


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def gates(gds, cell_name="ota_core"):
    """Every channel with its SA and SB, measured along the channel to the
    ends of its own diffusion."""
    diffusion, poly = read_layers(gds, cell_name)
    found = []
    for piece in diffusion:
        for channel in gdstk.boolean(piece, poly, "and"):
            x0, y0, x1, y1 = box(channel)
            crossing = [p for p in poly if gdstk.inside([((x0 + x1) / 2, (y0 + y1) / 2)], p)[0]]
            px0, py0, px1, py1 = box(crossing[0])
            vertical = py1 - py0 > y1 - y0 + TOLERANCE
            if vertical:
                band = gdstk.rectangle((px0 - 1e4, y0), (px1 + 1e4, y1))
            else:
                band = gdstk.rectangle((x0, py0 - 1e4), (x1, py1 + 1e4))
            run = [p for p in gdstk.boolean(piece, band, "and")
                   if gdstk.inside([((x0 + x1) / 2, (y0 + y1) / 2)], p)[0]]
            if not run:
                raise AnnotateError(f"no diffusion around the gate at ({x0:.3f}, {y0:.3f})")
            dx0, dy0, dx1, dy1 = box(run[0])
            if vertical:
                sa, sb, length, width = x0 - dx0, dx1 - x1, x1 - x0, y1 - y0
            else:
                sa, sb, length, width = y0 - dy0, dy1 - y1, y1 - y0, x1 - x0
            found.append({"box": (x0, y0, x1, y1), "sa": round(sa, 4), "sb": round(sb, 4),
                          "l": round(length, 4), "w": round(width, 4)})
    return found


def gate_at(found, x, y):
    hits = [g for g in found if g["box"][0] - 1e-6 <= x <= g["box"][2] + 1e-6
            and g["box"][1] - 1e-6 <= y <= g["box"][3] + 1e-6]
    if len(hits) != 1:
        raise AnnotateError(f"{len(hits)} drawn gates at ({x:.3f}, {y:.3f}), not one")
    return hits[0]


# ------------------------------------------------------------------------------
# Finger table of the layout script
# ------------------------------------------------------------------------------
def read_table(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise AnnotateError(f"cannot read the finger table {path}: {error.strerror}") from None
    fingers = []
    for number, row in enumerate(rows, start=2):
        try:
            fingers.append((row["instance"], float(row["x"]), float(row["y"])))
        except (KeyError, TypeError, ValueError):
            raise AnnotateError(f"{path}, line {number}: no instance, x and y") from None
    if not fingers:
        raise AnnotateError(f"{path} lists no finger")
    return fingers


def names_by_gate(found, fingers):
    """Schematic name of each gate: the first finger of an instance takes its
    name, the others its name and their number."""
    names = {}
    count = {}
    for instance, x, y in fingers:
        gate = gate_at(found, x, y)
        if id(gate) in names:
            raise AnnotateError(f"two fingers of the table on the gate at ({x:.3f}, {y:.3f})")
        count[instance] = count.get(instance, 0) + 1
        number = count[instance]
        if instance == "dummy":
            names[id(gate)] = f"xdummy{number}"
        else:
            names[id(gate)] = instance if number == 1 else f"{instance}_{number}"
    return names


# ------------------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------------------
def magic(work, script):
    (work / "run.tcl").write_text(script + "quit -noprompt\n")
    rcfile = os.path.expandvars(MAGICRC)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "run.tcl"],
                            cwd=work, capture_output=True, text=True, timeout=600)
    (work / "magic.log").write_text(result.stdout + result.stderr)
    if "Error" in result.stdout or result.returncode:
        raise AnnotateError(f"Magic failed, see {work / 'magic.log'}")
    return result.stdout


def extract(gds, cell_name, work):
    log = magic(work, f"""crashbackups stop
drc off
gds read {Path(gds).resolve()}
load {cell_name}
select top cell
expand
puts "UNIT [cif scale out]"
extract do local
extract no resistance
extract do aliases
extract all
""")
    match = re.search(r"UNIT\s+([0-9.eE+-]+)", log)
    if not match:
        raise AnnotateError(f"Magic gave no unit, see {work / 'magic.log'}")
    return float(match.group(1))


def ext2spice(cell_name, work):
    magic(work, f"""ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {cell_name}.spice {cell_name}
""")
    return (work / f"{cell_name}.spice").read_text()


def tag_devices(ext_text, unit, found, names):
    """Adds sa, sb and a tag to each transistor record of the .ext file."""
    lines = []
    tags = {}
    for line in ext_text.splitlines():
        fields = line.split(" ")
        if line.startswith("device msubckt") and "fet_01v8" in fields[2]:
            x, y = (int(fields[3]) + 0.5) * unit, (int(fields[4]) + 0.5) * unit
            gate = gate_at(found, x, y)
            if id(gate) not in names:
                raise AnnotateError(f"the gate at ({x:.3f}, {y:.3f}) is not in the finger table")
            tag = len(tags) + 1
            tags[tag] = (names[id(gate)], gate)
            end = next((k for k, field in enumerate(fields) if field.startswith('"')), len(fields))
            fields[end:end] = [f"sa={gate['sa']:g}", f"sb={gate['sb']:g}", f"tag={tag}"]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n", tags


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def schematic_ports(path, cell_name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AnnotateError(f"cannot read the schematic {path}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{cell_name}\s+([^\n]*(?:\n\+[^\n]*)*)", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise AnnotateError(f"{path} holds no subcircuit {cell_name}")
    ports = match.group(1).replace("\n+", " ").split()
    caps = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 3 and "cap_mim_m3_1" in fields[3]:
            caps[(fields[1].lower(), fields[2].lower())] = fields[0].lower()
    return ports, caps


def rewrite(spice, cell_name, ports, caps, tags):
    lines = []
    for line in spice.replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            drawn = fields[2:]
            if sorted(drawn) != sorted(ports):
                raise AnnotateError(f"the layout's ports {' '.join(drawn)} are not the "
                                    f"schematic's {' '.join(ports)}")
            lines.append(f".subckt {cell_name} " + " ".join(ports))
            continue
        if fields[0].startswith("X") and "fet_01v8" in line:
            tag = [f for f in fields if f.startswith("tag=")]
            if len(tag) != 1:
                raise AnnotateError(f"a transistor of Magic's netlist has no tag: {line}")
            name, _ = tags.pop(int(tag[0][4:]))
            fields = [name] + [f for f in fields[1:] if not f.startswith("tag=")]
        elif fields[0].startswith("X") and "cap_mim_m3_1" in line:
            key = (fields[1].lower(), fields[2].lower())
            if key not in caps:
                raise AnnotateError(f"no schematic capacitor from {key[0]} to {key[1]}")
            fields[0] = caps.pop(key)
        lines.append(" ".join(fields))
    if tags:
        raise AnnotateError(f"{len(tags)} tagged transistors missing from Magic's netlist")
    return lines


def annotate(gds, table, schematic, output, cell_name="ota_core", work=None):
    output = Path(output)
    work = Path(work) if work else output.parent / f"{cell_name}.annotate"
    work.mkdir(parents=True, exist_ok=True)
    found = gates(gds, cell_name)
    names = names_by_gate(found, read_table(table))
    ports, caps = schematic_ports(schematic, cell_name)

    unit = extract(gds, cell_name, work)
    ext = work / f"{cell_name}.ext"
    if not ext.exists():
        raise AnnotateError(f"Magic wrote no {ext}")
    text, tags = tag_devices(ext.read_text(), unit, found, names)
    ext.write_text(text)
    lines = rewrite(ext2spice(cell_name, work), cell_name, ports, caps, tags)

    output.parent.mkdir(parents=True, exist_ok=True)
    header = [f"* {cell_name}, extracted by Magic from {gds}, with the drawn SA and SB",
              "* of every transistor, measured from its gate to the ends of its diffusion"]
    output.write_text("\n".join(header + lines) + "\n")
    return len(names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic's extraction with the drawn SA and SB")
    parser.add_argument("gds")
    parser.add_argument("table", help="finger table written with the GDS")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--cell", default="ota_core")
    args = parser.parse_args(argv)
    try:
        count = annotate(args.gds, args.table, args.schematic, args.output, args.cell)
    except AnnotateError as error:
        sys.exit(f"annotate.py: {error}")
    print(f"{args.output}: {count} transistors with SA and SB")


if __name__ == "__main__":
    main()
