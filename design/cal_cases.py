#!/usr/bin/env python3
# ==============================================================================
# cal_cases.py -- calibration case report from cal_edge runs
# ==============================================================================
"""Judges the cal_edge runs of make cal-cases and writes doc/calibration_cases.rst.

    python3 design/cal_cases.py --runs build/cal_cases --corners tt,ss_hot \\
        --inject=-48,1,48 --command "signoff sim ..." --out doc/calibration_cases.rst
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
CODES = 64
RESIDUAL_LIMIT_MV = 1.0
RESIDUAL_TARGET_MV = 0.8
ZERO_CURRENT_LIMIT_PCT = 10.0
CODE_TOLERANCE = 1.0

BENCH = "cal_edge"
FIGURES = ("t_cal_us", "final_code", "vos_residual_mv", "vinj_mv",
           "i_quiescent_ua", "i_zero_ua")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)_inject_(?P<inject>[-+]?\d+(?:\.\d*)?)$")


class CaseError(Exception):
    """A run log that is missing or that holds a figure which is not a number."""


@dataclass
class Case:
    corner: str
    inject: int
    folder: Path = None
    figures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    misses: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_figures(log_path):
    """({name: value}, [error lines]) from the bare "name = value" lines of a run log."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise CaseError(f"{log_path}: no run log; the run did not start or was removed")
    figures, errors = {}, []
    for line in log_path.read_text(errors="replace").splitlines():
        if line.lstrip().startswith("ERROR"):
            errors.append(line.strip())
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise CaseError(f"{log_path}: figure {name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise CaseError(f"{log_path}: figure {name} is {text}, not finite")
        figures[name] = value
    return figures, errors


def find_runs(runs):
    """{(corner, inject): folder} for every cal_edge run folder under runs."""
    bench = Path(runs) / "spec" / BENCH
    found = {}
    if not bench.is_dir():
        return found
    for folder in sorted(bench.iterdir()):
        match = RUN_FOLDER.match(folder.name)
        if folder.is_dir() and match:
            inject = float(match["inject"])
            if inject != round(inject):
                raise CaseError(f"{folder}: inject {inject} is not a whole number of copies")
            found[(match["corner"], int(round(inject)))] = folder
    return found


def netlist_kind(runs):
    """'schematic' when every netlist of the run is a schematic, else 'extracted netlists'."""
    netlists = list((Path(runs) / "netlists").glob("*.spice"))
    if not netlists:
        raise CaseError(f"{runs}: no netlists folder, so the runs are not from signoff sim")
    if all(".schematic." in path.name for path in netlists):
        return "schematic"
    return "extracted netlists"


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------
def ideal_code(inject):
    """Code at which the DAC cancels inject unit copies, half a step each."""
    return (CODES - 1 + inject) / 2


def zero_current_pct(i_zero, i_quiescent):
    """Change of supply current during zero, in percent of the quiescent current."""
    if i_quiescent <= 0:
        raise CaseError(f"quiescent supply current {i_quiescent} uA is not positive")
    return 100.0 * (i_zero - i_quiescent) / i_quiescent


def judge(case):
    """Fills case.misses; an empty list means the case is met."""
    figures = case.figures
    case.misses = list(case.errors)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        case.misses.append("no figure " + ", ".join(missing) + " in run.log")
        return case
    residual = figures["vos_residual_mv"]
    if abs(residual) > RESIDUAL_LIMIT_MV:
        case.misses.append(f"residual {residual:+.3f} mV outside +/-{RESIDUAL_LIMIT_MV:g} mV")
    change = zero_current_pct(figures["i_zero_ua"], figures["i_quiescent_ua"])
    if abs(change) > ZERO_CURRENT_LIMIT_PCT:
        case.misses.append(f"supply current during zero {change:+.2f} % of quiescent, "
                           f"outside +/-{ZERO_CURRENT_LIMIT_PCT:g} %")
    code_error = figures["final_code"] - ideal_code(case.inject)
    if abs(code_error) > CODE_TOLERANCE:
        case.misses.append(f"final code {figures['final_code']:.0f} is {code_error:+.1f} codes "
                           f"from the ideal {ideal_code(case.inject):g}")
    return case


def collect(runs, corners, injects):
    found = find_runs(runs)
    cases = []
    for corner in corners:
        for inject in injects:
            case = Case(corner, inject, found.get((corner, inject)))
            if case.folder is None:
                case.misses.append("no run folder")
                cases.append(case)
                continue
            try:
                case.figures, case.errors = read_figures(case.folder / "run.log")
            except CaseError as error:
                case.misses.append(str(error))
                cases.append(case)
                continue
            cases.append(judge(case))
    return cases


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def cell(case, name, form):
    value = case.figures.get(name)
    return "--" if value is None else format(value, form)


def status(case):
    if case.misses:
        return "missed"
    if abs(case.figures["vos_residual_mv"]) > RESIDUAL_TARGET_MV:
        return "met, above 0.8 mV"
    return "met"


def table(cases):
    head = ("Copies", "Ideal code", "Injected (mV)", "Final code", "Residual (mV)",
            "Zero current (%)", "Result")
    rows = []
    for case in cases:
        change = "--"
        if "i_zero_ua" in case.figures and "i_quiescent_ua" in case.figures:
            try:
                change = f"{zero_current_pct(case.figures['i_zero_ua'], case.figures['i_quiescent_ua']):+.2f}"
            except CaseError:
                change = "--"
        rows.append((f"{case.inject:+d}", f"{ideal_code(case.inject):g}",
                     cell(case, "vinj_mv", "+.2f"), cell(case, "final_code", ".0f"),
                     cell(case, "vos_residual_mv", "+.3f"), change, status(case)))
    widths = [max(len(text) for text in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


def report(cases, corners, command, kind):
    title = "Luzora calibration cases"
    lines = [
        ".. Generated by design/cal_cases.py from the runs of make cal-cases. Edit the",
        "   script or mk/calibration.mk, not this file.",
        "",
        "=" * len(title), title, "=" * len(title), "",
    ]
    lines += heading("1 Cases", "=")
    lines += [
        "Each case runs the wake-up calibration of the cal_edge testbench with an offset",
        "injected at the folding nodes. The offset is made by copies of the trim DAC unit",
        "whose gates sit on the DAC's own reference, so each copy sinks one unit current",
        "from n1a (positive count) or n1b (negative count) and is worth half a step at",
        "every corner. A count of 2c - 63 copies is cancelled exactly by code c, so it",
        "lies on the boundary between codes c - 1 and c. The ideal code is (63 + count)/2.",
        "",
        "Counts are stepped over two steps either side of the boundaries 15/16, 31/32 (the",
        "mid-scale carry) and 47/48. A count of 13 is the worked case of 4.2 mV in the",
        "Luzora design review (finding DR-5). Counts of -48 and +48 are 15.4 mV at tt,",
        "four times the 3.85 mV sigma of the untrimmed offset for which the trim span is",
        "sized. The injected offset is read in the same run, as the change of the input",
        "offset when the copies are removed after the residual window.",
        "",
    ]
    lines += heading("2 Criteria", "=")
    lines += [
        "A case is met when every criterion in the table holds. A residual above 0.8 mV",
        "is met but shown, because the design target keeps 20 % margin to the limit.",
        "",
        "=====================================  ===========================",
        "Criterion                              Limit",
        "=====================================  ===========================",
        f"Residual offset after trim             within +/-{RESIDUAL_LIMIT_MV:g} mV",
        f"Supply current during zero             within +/-{ZERO_CURRENT_LIMIT_PCT:g} % of quiescent",
        f"Final code against the ideal code      within {CODE_TOLERANCE:g} code",
        "=====================================  ===========================",
        "",
        "The supply current during zero is the worst of the seven zero phases of the",
        "calibration, each averaged over the high half of clk. The quiescent current is",
        "averaged over the same clock phase after calibration, with the outputs at vocm.",
        "",
    ]
    section = 3
    for corner in corners:
        chosen = [case for case in cases if case.corner == corner]
        lines += heading(f"{section} Results at {corner}", "=")
        lines += [
            f"The table gives the figures of the {corner} corner, one run on the {kind} for each",
            "row. They were made by the command below, which runs every row of every corner.",
            "",
            ".. code-block:: none",
            "",
            "   " + command,
            "",
        ]
        lines += table(chosen) + [""]
        section += 1

    missed = [case for case in cases if case.misses]
    lines += heading(f"{section} Misses", "=")
    if not missed:
        lines += ["Every case was met.", ""]
    else:
        lines += [f"{len(missed)} of {len(cases)} cases missed, as listed.", ""]
        for case in missed:
            lines.append(f"- {case.corner}, {case.inject:+d} copies: " + "; ".join(case.misses))
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def integers(text):
    try:
        return [int(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of whole numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, required=True, help="signoff sim --out folder")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--inject", type=integers, required=True, help="signed copy counts")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    corners = [name.strip() for name in arguments.corners.split(",") if name.strip()]
    if not corners or not arguments.inject:
        parser.error("--corners and --inject must each name at least one case")
    try:
        cases = collect(arguments.runs, corners, arguments.inject)
    except CaseError as error:
        print(f"cal_cases: {error}", file=sys.stderr)
        return 2
    try:
        kind = netlist_kind(arguments.runs)
    except CaseError as error:
        print(f"cal_cases: {error}", file=sys.stderr)
        kind = "unknown netlists"
    arguments.out.write_text(report(cases, corners, arguments.command, kind))

    missed = [case for case in cases if case.misses]
    for case in missed:
        print(f"cal_cases: {case.corner} {case.inject:+d}: " + "; ".join(case.misses), file=sys.stderr)
    print(f"cal_cases: {len(cases) - len(missed)} of {len(cases)} cases met, report in {arguments.out}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
