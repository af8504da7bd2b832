#!/usr/bin/env python3
# ==============================================================================
# crossings_report.py -- crossing-corner runs to a datasheet page
# ==============================================================================
import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Functional criteria of the block benches
# ------------------------------------------------------------------------------
@dataclass
class Criterion:
    label: str
    basis: str
    needs: tuple
    test: object
    shown: object


def _within(value, centre, fraction):
    return abs(value - centre) <= fraction * abs(centre)


# Each test takes the figures (one value a name) and the corner's supply in volts.
BLOCK_CRITERIA = {
    "tb_ota_core": [
        Criterion("output common mode within 50 mV of vocm",
                  "a fifth of the 0.25 V swing a side",
                  ("out_cm", "vocm_ref"),
                  lambda f, vdd: abs(f["out_cm"] - f["vocm_ref"]) <= 0.050,
                  lambda f, vdd: f"out_cm - vocm = {1e3 * (f['out_cm'] - f['vocm_ref']):.1f} mV"),
        Criterion("output difference within 50 mV",
                  "11 times the input offset here, so 4.5 mV of offset, inside the trim span",
                  ("out_diff",),
                  lambda f, vdd: abs(f["out_diff"]) <= 0.050,
                  lambda f, vdd: f"out_diff = {1e3 * f['out_diff']:.1f} mV"),
        Criterion("tail source has 0.14 V across it",
                  "saturation voltage of the 5 uA PMOS unit at gm/ID 12",
                  ("tailv",),
                  lambda f, vdd: vdd - f["tailv"] >= 0.14,
                  lambda f, vdd: f"vdd - tail = {vdd - f['tailv']:.3f} V"),
        Criterion("N1 at or above 0.20 V",
                  "lowest N1 at which the trim DAC is characterised",
                  ("n1",),
                  lambda f, vdd: f["n1"] >= 0.20,
                  lambda f, vdd: f"n1 = {f['n1']:.3f} V"),
        Criterion("M2 cascode has 0.16 V across it",
                  "saturation voltage of M2 at gm/ID 10",
                  ("n1", "n2"),
                  lambda f, vdd: f["n2"] - f["n1"] >= 0.16,
                  lambda f, vdd: f"n2 - n1 = {f['n2'] - f['n1']:.3f} V"),
        Criterion("M3 cascode has 0.15 V across it",
                  "saturation voltage of M3 at gm/ID 13.5",
                  ("n2", "n3"),
                  lambda f, vdd: f["n3"] - f["n2"] >= 0.15,
                  lambda f, vdd: f"n3 - n2 = {f['n3'] - f['n2']:.3f} V"),
        Criterion("PMOS sources have 0.14 V across them",
                  "saturation voltage of the 5 uA PMOS unit at gm/ID 12",
                  ("n3",),
                  lambda f, vdd: vdd - f["n3"] >= 0.14,
                  lambda f, vdd: f"vdd - n3 = {vdd - f['n3']:.3f} V"),
    ],
    "tb_bias": [
        Criterion("sink unit 5 uA within 10 % at N1 = 0.25 V",
                  "the CMFB's 5 uA a side takes up about a tenth of the 60 uA of sinks",
                  ("i_sink_unit_ua",),
                  lambda f, vdd: _within(f["i_sink_unit_ua"], 5.0, 0.10),
                  lambda f, vdd: f"i_sink_unit_ua = {f['i_sink_unit_ua']:.3f}"),
        Criterion("source unit 5 uA within 10 % at N3 = vdd - 0.2 V",
                  "as for the sinks, against 35 uA of sources a side",
                  ("i_source_unit_ua",),
                  lambda f, vdd: _within(f["i_source_unit_ua"], 5.0, 0.10),
                  lambda f, vdd: f"i_source_unit_ua = {f['i_source_unit_ua']:.3f}"),
        Criterion("DAC reference 1.5 uA within 20 %",
                  "the trim step and span scale with it",
                  ("i_dac_ua",),
                  lambda f, vdd: _within(f["i_dac_ua"], 1.5, 0.20),
                  lambda f, vdd: f"i_dac_ua = {f['i_dac_ua']:.3f}"),
        Criterion("CMFB reference 1 uA within 20 %",
                  "sets the CMFB's share of the N3 current",
                  ("i_cm_ua",),
                  lambda f, vdd: _within(f["i_cm_ua"], 1.0, 0.20),
                  lambda f, vdd: f"i_cm_ua = {f['i_cm_ua']:.3f}"),
    ],
    "tb_cmfb": [
        Criterion("current into N3 at vocm between 5 and 15 uA",
                  "half to one and a half times the 10 uA design, so the loop can move both ways",
                  ("i_nominal",),
                  lambda f, vdd: 5.0 <= f["i_nominal"] <= 15.0,
                  lambda f, vdd: f"i_nominal = {f['i_nominal']:.3f} uA"),
        Criterion("a rise of the output common mode adds current at N3",
                  "the sign of the common-mode loop",
                  ("gm_cm_us",),
                  lambda f, vdd: f["gm_cm_us"] > 0,
                  lambda f, vdd: f"gm_cm_us = {f['gm_cm_us']:.3f}"),
    ],
    "tb_trim_dac": [
        Criterion("monotonic at N1 = 0.30 V (DNL below 1 LSB)",
                  "a monotonic DAC lets the SAR converge",
                  ("iunit", "dnl_worst"),
                  lambda f, vdd: f["iunit"] > 0 and f["dnl_worst"] < 1,
                  lambda f, vdd: f"iunit = {1e9 * f['iunit']:.2f} nA, dnl_worst = {f['dnl_worst']:.3f}"),
        Criterion("monotonic at N1 = 0.20 V (DNL below 1 LSB)",
                  "as above, at the low end of N1",
                  ("iunit_020", "dnl_worst_020"),
                  lambda f, vdd: f["iunit_020"] > 0 and f["dnl_worst_020"] < 1,
                  lambda f, vdd: f"iunit_020 = {1e9 * f['iunit_020']:.2f} nA, "
                                 f"dnl_worst_020 = {f['dnl_worst_020']:.3f}"),
        Criterion("step at N1 = 0.20 V within 10 % of the step at 0.30 V",
                  "the units keep their headroom above the switch drop",
                  ("iunit", "iunit_020"),
                  lambda f, vdd: _within(f["iunit_020"], f["iunit"], 0.10),
                  lambda f, vdd: f"iunit_020 / iunit = {f['iunit_020'] / f['iunit']:.3f}"),
    ],
    "tb_calsw": [
        Criterion("every closed short below 20 kohm",
                  "twice the largest design value, 10 kohm for the output short at ss_cold",
                  ("ron_input", "ron_output", "ron_n2_045", "ron_n2_070"),
                  lambda f, vdd: max(f["ron_input"], f["ron_output"],
                                     f["ron_n2_045"], f["ron_n2_070"]) <= 20e3,
                  lambda f, vdd: "ron = {:.0f}, {:.0f}, {:.0f}, {:.0f} ohm".format(
                      f["ron_input"], f["ron_output"], f["ron_n2_045"], f["ron_n2_070"])),
        Criterion("outputs and N2 equalise within 1 us",
                  "less than half of the 2.5 us half period of the calibration clock",
                  ("t_equalise_out", "t_equalise_n2"),
                  lambda f, vdd: max(f["t_equalise_out"], f["t_equalise_n2"]) <= 1e-6,
                  lambda f, vdd: "t_equalise_out = {:.1f} ns, t_equalise_n2 = {:.1f} ns".format(
                      1e9 * f["t_equalise_out"], 1e9 * f["t_equalise_n2"])),
    ],
    "tb_comparator": [
        Criterion("resolves +1 mV and -1 mV with the right sign",
                  "a fifth of the 5 mV step of the SAR bench",
                  ("cmp_pos", "cmp_neg"),
                  lambda f, vdd: f["cmp_pos"] == 1 and f["cmp_neg"] == 0,
                  lambda f, vdd: f"cmp_pos = {f['cmp_pos']:g}, cmp_neg = {f['cmp_neg']:g}"),
        Criterion("sar_clk rises after cmp is valid",
                  "the SAR samples a settled decision",
                  ("margin_ns",),
                  lambda f, vdd: f["margin_ns"] > 0,
                  lambda f, vdd: f"margin_ns = {f['margin_ns']:.2f}"),
    ],
    "tb_sar_cosim": [
        Criterion("SAR ends on code 41 and is idle",
                  "the bench offset of 41.3 steps must end on code 41",
                  ("final_code", "failures"),
                  lambda f, vdd: f["failures"] == 0 and f["final_code"] == 41,
                  lambda f, vdd: f"final_code = {f['final_code']:g}, failures = {f['failures']:g}"),
    ],
}

# why each crossing is run, by corner name
CROSSING_PURPOSE = {
    "ss_cold":     "slow and cold at low supply, where headroom is least",
    "ff_hot_low":  "fast and hot at low supply, with low passives as at the locked fast corner",
    "ss_cap_low":  "slow transistors against low MIM capacitance. Low supply leaves the least "
                   "headroom, and at 105 C the differential and CMFB phase margins and the "
                   "crossover frequency were lowest in an ac and cmloop sweep of both supplies "
                   "and both temperatures",
    "ff_cap_high": "fast transistors against high MIM capacitance, where the loads slow the "
                   "settling most. Supply and temperature as for ss_cap_low, from the same sweep",
}


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: not valid TOML ({error})") from None


def read_corners(config, root):
    """Corners of a configuration and of every file that it includes."""
    corners = {}
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        data = read_toml(path)
        for corner in data.get("corner", []):
            if "name" not in corner:
                raise ReportError(f"{path}: a [[corner]] has no name")
            corners[corner["name"]] = corner
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            pending.append(Path(root) / name)
    return corners


def read_rows(limits, benches):
    """Limited, non-stretch rows of the specification whose bench was run."""
    rows = []
    for spec in read_toml(limits).get("spec", []):
        figure = spec.get("figure", "")
        if "." not in figure:
            raise ReportError(f"{limits}: row {spec.get('name', '?')} has no BENCH.NAME figure")
        bench, name = figure.split(".", 1)
        if bench not in benches or spec.get("stretch"):
            continue
        if "min" not in spec and "max" not in spec:
            continue
        rows.append(Row(spec["name"], bench, name, spec.get("min"), spec.get("max"),
                        spec.get("unit", "")))
    return rows


def read_source(folder):
    path = Path(folder) / "source.txt"
    if not path.is_file():
        raise ReportError(f"{path}: no such file; the pass of make crossings did not start")
    source = {"commit": "unknown", "changed": [], "started": None, "finished": None,
              "tree_started": None, "tree_finished": None}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key, _, value = line.strip().partition(" ")
        if key == "commit":
            source["commit"] = value
        elif key == "changed":
            source["changed"].append(value.split()[-1])
        elif key in ("tree_started", "tree_finished"):
            source[key] = value
        elif key in ("started", "finished"):
            try:
                source[key] = float(value)
            except ValueError:
                raise ReportError(f"{path}:{number}: '{value}' is not a time") from None
        elif line.strip():
            raise ReportError(f"{path}:{number}: unexpected line '{line.strip()}'")
    return source


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float
    high: float
    unit: str

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}".strip()
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}".strip()
        return f"at most {self.high:g} {self.unit}".strip()

    def holds(self, value):
        if math.isnan(value):
            return False
        return ((self.low is None or value >= self.low)
                and (self.high is None or value <= self.high))


@dataclass
class Check:
    label: str
    shown: str
    status: str


@dataclass
class Run:
    bench: str
    corner: str
    exit_code: int
    seconds: float
    figures: dict = field(default_factory=dict)
    netlist: str = "unknown"
    message: str = ""
    checks: list = field(default_factory=list)
    signoff_missed: dict = field(default_factory=dict)

    @property
    def status(self):
        if self.message:
            return "failed"
        if any(check.status != "met" for check in self.checks):
            return "missed"
        return "met" if self.checks else "reported"


FIGURE_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+): (?P<body>.*)$")
ROW_LINE = re.compile(r"^row (?P<row>\S+), (?P<verdict>met|missed)\b")
NETLIST_LINE = re.compile(r"^Not a sign-off\.")
STATUS_LINE = re.compile(r"^exit (?P<exit>-?\d+) seconds (?P<seconds>[0-9.]+)$")


def parse_status(path):
    if not path.is_file():
        raise ReportError(f"{path}: no such file; the run did not finish, so rerun make crossings")
    text = path.read_text().strip()
    match = STATUS_LINE.match(text)
    if not match:
        raise ReportError(f"{path}: expected 'exit N seconds S', found '{text}'")
    return int(match["exit"]), float(match["seconds"])


def error_message(lines, prefix):
    """The first log line that says why a run failed, without the run's own name."""
    for line in lines:
        if re.search(r"error|fail|abort|not found|no such|traceback|timed out", line, re.IGNORECASE):
            return line.strip().removeprefix(prefix)
    text = [line.strip().removeprefix(prefix) for line in lines if line.strip()]
    return text[-1] if text else "the log holds no other line"


def parse_values(text):
    """A figure printed more than once reads LEAST..GREATEST."""
    least, dots, greatest = text.strip().partition("..")
    return [float(least), float(greatest)] if dots else [float(least)]


def parse_figures(body):
    figures, bad = {}, []
    for item in body.split(", "):
        name, equals, value = item.partition("=")
        try:
            if not equals:
                raise ValueError
            figures.setdefault(name.strip(), []).extend(parse_values(value))
        except ValueError:
            bad.append(item)
    return figures, bad


def parse_log(run, text):
    prefix = f"{run.bench} {run.corner}: "
    others, bad = [], []
    for line in (line.strip() for line in text.splitlines()):
        row = ROW_LINE.match(line)
        if row and row["verdict"] == "missed":
            run.signoff_missed[row["row"]] = line
        if NETLIST_LINE.match(line):
            continue
        if line.startswith(prefix):
            figures, unread = parse_figures(line[len(prefix):])
            if figures:
                for name, values in figures.items():
                    run.figures.setdefault(name, []).extend(values)
                bad += unread
                continue
        others.append(line)

    # signoff sim also exits non-zero when a row of its own configuration is missed.
    # Such a run still measured, so it is judged rather than failed.
    problems = [line for line in others if line and not ROW_LINE.match(line)]
    only_missed_rows = run.figures and run.signoff_missed and not problems
    if run.exit_code != 0 and not only_missed_rows:
        run.message = f"signoff sim exited with {run.exit_code}: {error_message(others, prefix)}"
    elif bad:
        run.message = "unreadable figures: " + ", ".join(bad)
    elif not run.figures:
        run.message = f"printed no figure: {error_message(others, prefix)}"


def read_netlists(run, folder):
    """Cells that signoff took from an extracted layout rather than the schematic."""
    netlists = folder / run.corner / run.bench / "netlists"
    if not netlists.is_dir():
        run.netlist = "unknown"
        return
    extracted = sorted(path.name.removesuffix(".spice") for path in netlists.glob("*.spice")
                       if not path.name.endswith(".schematic.spice"))
    run.netlist = "extracted " + ", ".join(extracted) if extracted else "schematic"


def judge(run, rows, vdd):
    if run.message:
        return

    for row in (row for row in rows if row.bench == run.bench):
        values = run.figures.get(row.figure)
        if not values:
            run.message = f"printed no {row.figure}, which row {row.name} needs"
            return
        failing = [value for value in values if not row.holds(value)]
        shown = " to ".join(f"{value:g}" for value in values)
        missed = failing or row.name in run.signoff_missed
        label = f"{row.bench}.{row.figure} {row.limit_text()} (row {row.name})"
        run.checks.append(Check(label, f"{row.figure} = {shown}", "missed" if missed else "met"))

    judged = {row.name for row in rows}
    for name, line in run.signoff_missed.items():
        if name not in judged:
            run.checks.append(Check(f"project row {name}, judged by signoff", line, "missed"))

    # Block benches print each name once, so the last value is the one judged.
    single = {name: values[-1] for name, values in run.figures.items()}
    for criterion in BLOCK_CRITERIA.get(run.bench, []):
        absent = [name for name in criterion.needs if name not in single]
        if absent:
            run.message = f"printed no {', '.join(absent)}, which the criterion needs"
            run.checks.clear()
            return
        if any(math.isnan(single[name]) for name in criterion.needs):
            run.checks.append(Check(criterion.label, "a figure is nan", "missed"))
            continue
        status = "met" if criterion.test(single, vdd) else "missed"
        run.checks.append(Check(criterion.label, criterion.shown(single, vdd), status))


def collect(folder, corners, benches, rows, definitions):
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder}: no such folder; run make crossings first")
    runs = []
    for corner in corners:
        if corner not in definitions:
            raise ReportError(f"corner {corner} is not defined in the configuration")
        for bench in benches:
            log = folder / corner / f"{bench}.log"
            exit_code, seconds = parse_status(folder / corner / f"{bench}.status")
            if not log.is_file():
                raise ReportError(f"{log}: no such file; rerun make crossings")
            run = Run(bench, corner, exit_code, seconds)
            parse_log(run, log.read_text(errors="replace"))
            read_netlists(run, folder)
            judge(run, rows, float(definitions[corner]["vdd"]))
            runs.append(run)
    return runs


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------
def list_table(intro, header, body, widths):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1",
             "   :widths: " + " ".join(str(width) for width in widths), ""]
    for cells in [header] + body:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (cell if cell else " "))
    lines.append("")
    return lines


def figure_text(run):
    parts = []
    for name, values in run.figures.items():
        parts.append(f"{name} = " + " to ".join(f"{value:.5g}" for value in values))
    return ", ".join(parts)


def literal(text):
    """Log text as an inline literal, so that stars and underscores stay as printed."""
    return "``" + text.replace("``", "` `") + "``"


def heading(text, underline):
    return [text, underline * len(text), ""]


def render(runs, rows, definitions, corners, benches, source, command):
    if all(run.netlist == "schematic" for run in runs):
        netlist_text = "Every figure below is from the schematic with estimated wire loads"
    else:
        netlist_text = ("Every figure below is from the schematic with estimated wire loads, "
                        "except where the Netlist column names a cell that signoff took from "
                        "its extracted layout (or says unknown, where the run left no netlist)")
    changed = (", with uncommitted changes to " + ", ".join(source["changed"])
               if source["changed"] else "")
    wall = ""
    if source["started"] is not None and source["finished"] is not None:
        wall = f" The pass took {(source['finished'] - source['started']) / 60:.1f} minutes of wall time."
    if source["tree_started"] != source["tree_finished"]:
        wall += (" Note that the netlists or benches changed while the pass ran, so runs "
                 "of different benches may have read different versions.")

    out = [
        ".. " + "=" * 76,
        ".. crossings.rst -- bench figures at the crossing corners",
        ".. " + "=" * 76,
        ".. Generated by design/crossings_report.py; a rerun of make crossings",
        ".. overwrites it.",
        "",
        *heading("Luzora at the crossing corners", "="),
        "Each block of Luzora and each short row bench is run once at the crossings "
        "of the supply and temperature ranges (1.62 to 1.98 V, -40 to 105 C) with the "
        "process and passive corners. A block that stops working, or a row that is "
        "missed, at a crossing is listed in section 5.",
        "",
        netlist_text
        + f". The figures are from the pass of ``make crossings`` on commit "
        f"{source['commit']}{changed}. "
        "Each bench ran once at each corner with ``signoff sim mk/crossings.toml BENCH "
        "--corner CORNER --samples 0``, so no mismatch was drawn and the calibration "
        f"residual is that of the nominal circuit.{wall} The page was written by "
        "``design/crossings_report.py`` with the command below.",
        "",
        "::",
        "",
        "   " + command,
        "",
    ]

    out += heading("1 Corners", "-")
    body = []
    for name in corners:
        corner = definitions[name]
        passives = (f"{corner.get('res', 'nominal')} / {corner.get('cap', 'nominal')}")
        body.append([name, corner.get("process", ""), f"{float(corner['vdd']):.2f} V",
                     f"{float(corner['temp']):g} C", passives, CROSSING_PURPOSE.get(name, "")])
    out += list_table("The crossings are run at the corners in the table.",
                      ["Corner", "Process", "Supply", "Temperature", "Resistors / MIM", "Purpose"],
                      body, [14, 8, 8, 10, 12, 48])

    out += heading("2 Criteria", "-")
    out += ["A row bench is judged by the limits of its specification rows, and a block "
            "bench by the functional criteria below, taken from the levels that the "
            "neighbouring blocks need. The offset bench has no limit at a nominal run and "
            "is reported only. A run that failed, or printed no figure, fails every check "
            "of its bench.", ""]
    body = [[row.bench, f"{row.bench}.{row.figure} {row.limit_text()} (row {row.name})",
             "specification row"] for row in rows]
    for bench in benches:
        for criterion in BLOCK_CRITERIA.get(bench, []):
            body.append([bench, criterion.label, criterion.basis])
    out += list_table("The checks and the reason for each threshold are listed in the table.",
                      ["Bench", "Check", "Basis"], body, [16, 42, 42])

    out += heading("3 Summary", "-")
    by_key = {(run.bench, run.corner): run for run in runs}
    body = [[bench] + [by_key[(bench, corner)].status for corner in corners] for bench in benches]
    out += list_table("The verdict of each bench at each corner is given in the table.",
                      ["Bench"] + list(corners), body, [20] + [20] * len(corners))

    out += heading("4 Figures", "-")
    for number, corner in enumerate(corners, 1):
        out += heading(f"4.{number} {corner}", "~")
        body = []
        for bench in benches:
            run = by_key[(bench, corner)]
            if run.message:
                checks = "failed, " + literal(run.message)
            elif run.checks:
                checks = "\n       ".join(f"* {check.label}, {check.shown}, {check.status}"
                                          for check in run.checks)
            else:
                checks = "reported"
            body.append([bench, figure_text(run) or "none", checks, run.status,
                         run.netlist, f"{run.seconds:.0f} s"])
        out += list_table(f"The figures printed at {corner} are given in the table.",
                          ["Bench", "Figures", "Checks", "Status", "Netlist", "Time"],
                          body, [12, 36, 32, 6, 8, 6])

    out += heading("5 Misses and failures", "-")
    misses = []
    for run in runs:
        if run.message:
            misses.append(f"- {run.bench} at {run.corner} failed with {literal(run.message)}.")
        for check in run.checks:
            if check.status != "met":
                misses.append(f"- {run.bench} at {run.corner} missed {check.label} "
                              f"with {check.shown}.")
    if misses:
        out += ["Every check that was missed or could not run is listed below.", ""] + misses
    else:
        out += ["Every check was met."]
    return "\n".join(out).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Crossing-corner runs to doc/crossings.rst")
    parser.add_argument("folder", help="run folder of make crossings")
    parser.add_argument("--config", required=True)
    parser.add_argument("--limits", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--root", default=".", help="project root that includes are relative to")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    command = " ".join(["python3", "design/crossings_report.py"]
                       + (sys.argv[1:] if argv is None else list(argv)))

    try:
        definitions = read_corners(arguments.config, arguments.root)
        rows = read_rows(arguments.limits, set(arguments.benches))
        source = read_source(arguments.folder)
        runs = collect(arguments.folder, arguments.corners, arguments.benches, rows, definitions)
    except ReportError as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        return 2

    Path(arguments.out).write_text(
        render(runs, rows, definitions, arguments.corners, arguments.benches, source, command))

    bad = [run for run in runs if run.status in ("missed", "failed")]
    for run in bad:
        print(f"crossings: {run.bench} at {run.corner} {run.status}")
    print(f"crossings: {len(runs) - len(bad)} of {len(runs)} runs met or reported; "
          f"written to {arguments.out}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
