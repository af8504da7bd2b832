# ==============================================================================
# test_sar_flow.py -- report reader of the SAR's stock flow
# ==============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import sar_flow  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sar_flow"
REPORTS = ["5_2_route.json", "5_route_drc.rpt", "6_final.def", "6_report.json", "6_corner_slack.rpt"]


def case(tmp_path, variant=None, without=None):
    """The known reports, with the files of one variant laid over them."""
    folder = tmp_path / "reports"
    shutil.copytree(CASES / "known", folder)
    if variant:
        for file in (CASES / variant).iterdir():
            shutil.copy(file, folder / file.name)
    if without:
        (folder / without).unlink()
    return folder


def figures(folder):
    return sar_flow.figures(folder, folder, folder)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_known_answer(tmp_path):
    values = figures(case(tmp_path))
    assert values["drc_errors"] == 3
    assert values["antenna_violations"] == 1
    assert values["open_nets"] == 2
    assert values["violations"] == 6
    assert values["setup_slack_ns"] == pytest.approx(-0.25)
    assert values["hold_slack_ns"] == pytest.approx(0.12)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.40)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.80)


def test_worst_corner_in_both_orders(tmp_path):
    slow_first = sar_flow.corner_slack(case(tmp_path / "a") / "6_corner_slack.rpt")
    assert sar_flow.worst(slow_first, "setup") == (pytest.approx(-0.25), "slow")
    assert sar_flow.worst(slow_first, "hold") == (pytest.approx(0.12), "fast")

    fast_first = sar_flow.corner_slack(case(tmp_path / "b", "fast_worse") / "6_corner_slack.rpt")
    assert sar_flow.worst(fast_first, "setup") == (pytest.approx(0.30), "fast")
    assert sar_flow.worst(fast_first, "hold") == (pytest.approx(0.05), "slow")

    values = figures(case(tmp_path / "c", "fast_worse"))
    assert values["setup_slack_ns"] == pytest.approx(0.30)
    assert values["hold_slack_ns"] == pytest.approx(0.05)


# ------------------------------------------------------------------------------
# Reports that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("report", REPORTS)
def test_missing_report_fails(tmp_path, report):
    with pytest.raises(sar_flow.FlowReportError, match=f"{report}: no such report"):
        figures(case(tmp_path, without=report))


@pytest.mark.parametrize("variant, message", [
    ("garbled_slack", r"cannot read 'sar_clk +n/a' in the slow hold section"),
    ("missing_section", r"no section for fast hold"),
    ("garbled_drc", r"holds 2 markers, but .* counts 3 DRC errors"),
    ("garbled_def", r"NETS declares 5 nets, but 4 statements were read"),
    ("garbled_metrics", r"6_report.json: not JSON"),
    ("disagreeing", r"worst setup slack -0.25 ns .* disagrees with 0.25 ns"),
])
def test_garbled_report_fails(tmp_path, variant, message):
    with pytest.raises(sar_flow.FlowReportError, match=message):
        figures(case(tmp_path, variant))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def laid_out(tmp_path, gds=True):
    """A run folder whose flow work folders hold the known reports."""
    logs, reports, results = sar_flow.flow_folders(tmp_path / "run" / "orfs")
    known = case(tmp_path)
    placed = {
        logs: ["5_2_route.json", "6_report.json"],
        reports: ["5_route_drc.rpt", "6_corner_slack.rpt"],
        results: ["6_final.def"],
    }
    for folder, names in placed.items():
        folder.mkdir(parents=True)
        for name in names:
            shutil.copy(known / name, folder / name)
    if gds:
        (results / "6_final.gds").write_bytes(b"")
    return tmp_path / "run"


def read_only(folder):
    return subprocess.run([sys.executable, str(ROOT / "design" / "sar_flow.py"), str(folder), "--read-only"],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    done = read_only(laid_out(tmp_path))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert printed["violations"] == "6"
    assert printed["setup_slack_ns"] == "-0.2500"
    assert printed["hold_slack_ns"] == "0.1200"


def test_command_without_gds_fails(tmp_path):
    done = read_only(laid_out(tmp_path, gds=False))
    assert done.returncode == 1
    assert "wrote no routed GDS" in done.stderr
    assert done.stdout == ""
