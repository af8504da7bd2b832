# ==============================================================================
# test_layout_stress.py -- drawn SA and SB of the core layout
# ==============================================================================

import csv
import json
import math
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
sys.path.insert(0, str(ROOT / "layout"))

import annotate  # noqa: E402
import ota_core  # noqa: E402

MATCHED = ["pair", "sink", "casn", "source", "casp", "output", "mirror", "fixed"]


# ------------------------------------------------------------------------------
# Finger table of the layout script
# ------------------------------------------------------------------------------
def draw(tmp_path, schematic=None):
    gds = tmp_path / "ota_core.gds"
    command = [sys.executable, str(ROOT / "layout" / "ota_core.py"), str(gds)]
    subprocess.run(command + ([str(schematic)] if schematic else []), check=True,
                   capture_output=True, text=True, cwd=ROOT)
    with open(tmp_path / "ota_core.fingers.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    return [ota_core.Finger(row["instance"], row["group"], row["side"].strip("-"),
                            (), row["gate"], float(row["width"]), float(row["length"]),
                            float(row["x"]), float(row["y"]), float(row["sa"]), float(row["sb"]))
            for row in rows]


@pytest.fixture(scope="module")
def fingers(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("layout"))


def scaled_schematic(path, scale):
    """The schematic with M5 W and the C2 plates scaled."""
    lines = []
    for line in (ROOT / "netlist" / "ota_core.spice").read_text().splitlines():
        if re.match(r"XM5[ab]\s", line):
            line = re.sub(r"W=([0-9.]+)", lambda m: f"W={float(m.group(1)) * scale:.3f}", line)
        if re.match(r"XC2[ab]\s", line):
            line = re.sub(r"([WL])=([0-9.]+)",
                          lambda m: f"{m.group(1)}={float(m.group(2)) * math.sqrt(scale):.2f}",
                          line)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_every_group_matched_side_for_side(fingers):
    assert ota_core.mismatched(fingers) == []
    groups = {finger.group for finger in fingers if finger.side}
    assert set(MATCHED) <= groups


def test_mismatch_is_seen_in_either_side():
    a = ota_core.Finger("xm1a1", "pair", "a", (), "inp", 1, 0.5, sa=1.08, sb=2.0)
    b = ota_core.Finger("xm1b1", "pair", "b", (), "inn", 1, 0.5, sa=2.0, sb=1.08)
    assert ota_core.mismatched([a, b]) == []
    for moved in (a, b):
        moved.sa = 0.29
        assert ota_core.mismatched([a, b]) == ["pair"]
        moved.sa = 1.08 if moved is a else 2.0


def test_no_matched_finger_at_a_diffusion_end(fingers):
    for finger in fingers:
        if finger.instance != "dummy":
            assert min(finger.sa, finger.sb) > ota_core.SD + 0.15, finger


def test_pair_on_two_strips_around_the_tail(fingers):
    pair = [f for f in fingers if f.group == "pair" and f.side]
    tail = [f for f in fingers if f.group == "tail" and f.instance != "dummy"]
    for side in "ab":
        xs = [f.x for f in pair if f.side == side]
        assert sum(x < min(t.x for t in tail) for x in xs) == len(xs) / 2
        assert sum(x > max(t.x for t in tail) for x in xs) == len(xs) / 2


def test_capacitors_over_their_stages(tmp_path):
    draw(tmp_path)
    cell = gdstk.read_gds(tmp_path / "ota_core.gds").cells[0]
    plates = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (89, 44)]
    _, _, caps = ota_core.read_schematic()
    stages = {"xc2a": {"sink", "casn", "casp", "source"},
              "xcaa": {"output", "mirror", "fixed"}, "xcsa": {"output", "mirror", "fixed"}}
    with open(tmp_path / "ota_core.fingers.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    for name, allowed in stages.items():
        width = caps[name][2]
        (x0, y0), (x1, y1) = next(box for box in plates
                                  if box[1][0] < 0 and box[1][0] - box[0][0] == pytest.approx(width))
        under = {row["group"] for row in rows
                 if x0 <= float(row["x"]) <= x1 and y0 <= float(row["y"]) <= y1}
        assert under and under <= allowed, name


def test_shared_track_falls_back_where_stubs_cross():
    ups = [(0.0, 0.0, "vss"), (5.0, 0.0, "vbn")]
    downs = [(5.0, 9.0, "vss"), (9.0, 9.0, "vbn")]
    assert ota_core.plan_tracks(ups, downs) == [("up", "vbn"), ("both", "vss"), ("down", "vbn")]
    downs = [(9.0, 9.0, "vss"), (0.0, 9.0, "vbn")]
    assert ota_core.plan_tracks(ups, downs) == [("both", "vss"), ("both", "vbn")]


def test_widths_follow_the_schematic(fingers):
    _, devices, _ = ota_core.read_schematic()
    drawn = defaultdict(float)
    for finger in fingers:
        drawn[finger.instance] += finger.width
    for name, device in devices.items():
        assert drawn[name] == pytest.approx(device.width, rel=0.01), name


def test_resized_schematic_still_matched(tmp_path):
    schematic = scaled_schematic(tmp_path / "ota_core.spice", 0.75)
    resized = draw(tmp_path, schematic)
    assert ota_core.mismatched(resized) == []
    output = [f for f in resized if f.instance == "xm5a"]
    assert sum(f.width for f in output) == pytest.approx(46.79 * 0.75, rel=0.01)


def test_unreadable_schematic(tmp_path):
    garbled = tmp_path / "ota_core.spice"
    garbled.write_text(".subckt other a b\n.ends\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "ota_core.py"),
                             str(tmp_path / "x.gds"), str(garbled)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "no subcircuit ota_core" in result.stderr


# ------------------------------------------------------------------------------
# Annotation
# ------------------------------------------------------------------------------
@pytest.fixture
def strip_gds(tmp_path):
    shapes = json.loads((CASES / "strip.json").read_text())
    cell = gdstk.Cell("strip")
    for layer, (number, datatype) in (("diff", annotate.DIFF), ("poly", annotate.POLY)):
        for x0, y0, x1, y1 in shapes[layer]:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "strip.gds"
    library.write_gds(path)
    return path


def test_gates_measured_to_the_diffusion_ends(strip_gds):
    found = sorted(annotate.gates(strip_gds, "strip"), key=lambda g: g["box"][:2])
    measured = [(g["sa"], g["sb"], g["l"], g["w"]) for g in found]
    assert measured == [pytest.approx(v) for v in [
        (0.5, 2.0, 0.5, 1.0), (1.5, 1.2, 0.3, 1.0), (2.3, 0.5, 0.2, 1.0), (1.0, 1.5, 0.5, 1.0)]]


def test_devices_tagged_by_position(strip_gds):
    found = annotate.gates(strip_gds, "strip")
    names = annotate.names_by_gate(found, annotate.read_table(CASES / "strip.fingers.csv"))
    assert sorted(names.values()) == ["xdummy1", "xm1", "xm2", "xm2_2"]
    text, tags = annotate.tag_devices((CASES / "strip.ext").read_text(), 0.005, found, names)
    lines = [line for line in text.splitlines() if line.startswith("device msubckt")]
    assert "l=60 w=200 sa=1.5 sb=1.2 tag=1 " in lines[0]
    assert "l=100 w=200 sa=1 sb=1.5 tag=2 " in lines[1]
    assert [tags[1][0], tags[2][0]] == ["xm2", "xdummy1"]


def test_netlist_named_after_the_schematic():
    ports, caps = annotate.schematic_ports(CASES / "strip.schematic.spice", "strip")
    tags = {1: ("xm2", None), 2: ("xdummy1", None)}
    lines = annotate.rewrite((CASES / "strip.spice").read_text(), "strip", ports, caps, tags)
    assert lines[0] == ".subckt strip vss g2 d s top bot"
    assert lines[1].startswith("xm2 d g2 s vss sky130_fd_pr__nfet_01v8")
    assert lines[1].endswith("sb=1.2 sa=1.5") and "tag=" not in lines[1]
    assert lines[2].startswith("xdummy1 d d d vss")
    assert lines[3].startswith("xc1 top bot")


def test_missing_layout(tmp_path):
    with pytest.raises(annotate.AnnotateError, match="cannot read the layout"):
        annotate.gates(tmp_path / "none.gds", "strip")


def test_garbled_table(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text("instance,x\nxm1,0.75\n")
    with pytest.raises(annotate.AnnotateError, match="line 2: no instance, x and y"):
        annotate.read_table(table)
    with pytest.raises(annotate.AnnotateError, match="cannot read the finger table"):
        annotate.read_table(tmp_path / "none.csv")


def test_device_off_every_gate(strip_gds):
    found = annotate.gates(strip_gds, "strip")
    text = "device msubckt sky130_fd_pr__nfet_01v8 800 800 801 801 l=60 w=200\n"
    with pytest.raises(annotate.AnnotateError, match="0 drawn gates at"):
        annotate.tag_devices(text, 0.005, found, {})


def test_untagged_transistor():
    text = ".subckt strip vss g2 d s top bot\nX0 d g2 s vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    with pytest.raises(annotate.AnnotateError, match="has no tag"):
        annotate.rewrite(text, "strip", "vss g2 d s top bot".split(), {}, {})


# ------------------------------------------------------------------------------
# The built netlist
# ------------------------------------------------------------------------------
def test_extracted_netlist_matched_side_for_side():
    path = ROOT / "build" / "layout" / "ota_core.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing; make all builds it")
    found = defaultdict(list)
    for line in path.read_text().splitlines():
        match = re.match(r"(x\w+?)([ab])\d*(?:_\d+)? .*fet_01v8", line)
        if match:
            sa, sb = (float(re.search(rf" {key}=([0-9.]+)", line).group(1)) for key in ("sa", "sb"))
            found[(match.group(1), match.group(2))].append(tuple(sorted((sa, sb))))
    prefixes = {prefix for prefix, _ in found}
    assert {"xm1", "xms", "xm2", "xmp", "xm3", "xm5", "xm6", "xm7", "xm4", "xm8"} <= prefixes
    for prefix in prefixes:
        assert sorted(found[(prefix, "a")]) == sorted(found[(prefix, "b")]), prefix
