# ==============================================================================
# test_crossings_report.py -- crossing-corner report on known runs
# ==============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "design" / "crossings_report.py"

sys.path.insert(0, str(ROOT / "design"))
import crossings_report  # noqa: E402

CORNERS = ["ss_cold", "ff_hot_low"]
BENCHES = ["ac", "cal", "startup", "tb_comparator", "tb_bias", "offset"]


def report(folder, out, corners=CORNERS, limits=CASES / "crossings_limits.toml"):
    command = [sys.executable, str(SCRIPT), str(folder),
               "--config", str(CASES / "crossings_config.toml"),
               "--limits", str(limits), "--root", str(ROOT),
               "--corners", *corners, "--benches", *BENCHES, "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "crossings_run", folder)
    return folder


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_verdicts_known_answer(tmp_path):
    out = tmp_path / "crossings.rst"
    result = report(CASES / "crossings_run", out)
    assert result.returncode == 1, result.stderr

    text = out.read_text()
    assert "commit abc1234, with uncommitted changes to netlist/trim_dac.spice" in text
    assert "10.0 minutes of wall time" in text
    assert "from the schematic with estimated wire loads" in text
    assert "changed while the pass ran" not in text

    expected = {
        ("ac", "ss_cold"): "met", ("ac", "ff_hot_low"): "missed",
        ("cal", "ss_cold"): "met", ("cal", "ff_hot_low"): "failed",
        ("startup", "ss_cold"): "missed", ("startup", "ff_hot_low"): "missed",
        ("tb_comparator", "ss_cold"): "met", ("tb_comparator", "ff_hot_low"): "missed",
        ("tb_bias", "ss_cold"): "failed", ("tb_bias", "ff_hot_low"): "met",
        ("offset", "ss_cold"): "reported", ("offset", "ff_hot_low"): "reported",
    }
    for (bench, corner), status in expected.items():
        line = f"crossings: {bench} at {corner} {status}"
        assert (line in result.stdout) == (status in ("missed", "failed")), line

    definitions = crossings_report.read_corners(CASES / "crossings_config.toml", ROOT)
    rows = crossings_report.read_rows(CASES / "crossings_limits.toml", set(BENCHES))
    runs = crossings_report.collect(CASES / "crossings_run", CORNERS, BENCHES, rows, definitions)
    assert {(run.bench, run.corner): run.status for run in runs} == expected


def test_misses_listed_with_figures(tmp_path):
    out = tmp_path / "crossings.rst"
    report(CASES / "crossings_run", out)
    misses = out.read_text().split("5 Misses and failures")[1]

    assert "ac at ff_hot_low missed ac.gain_db at least 74 dB (row gain_dc) with gain_db = 72.5." in misses
    assert "startup at ff_hot_low missed startup.t_start_us at most 5 us (row startup)" in misses
    assert "t_start_us = 1.3148 to 5.6" in misses
    assert "cmp_neg = 1" in misses
    assert ("cal at ff_hot_low failed with ``signoff sim exited with 1: "
            "ngspice: Error: no such vector t_done") in misses
    assert "tb_bias at ss_cold failed with ``printed no figure: the log holds no other line``." in misses
    assert "pm_diff" not in misses
    assert ("startup at ss_cold missed project row startup_input_cm, judged by signoff with "
            "row startup_input_cm, missed on the schematic: 1.45 mV") in misses


def test_netlist_of_each_run(tmp_path):
    definitions = crossings_report.read_corners(CASES / "crossings_config.toml", ROOT)
    rows = crossings_report.read_rows(CASES / "crossings_limits.toml", set(BENCHES))
    runs = crossings_report.collect(CASES / "crossings_run", CORNERS, BENCHES, rows, definitions)
    netlists = {(run.bench, run.corner): run.netlist for run in runs}
    assert netlists[("ac", "ff_hot_low")] == "extracted ota_core"
    assert netlists[("cal", "ff_hot_low")] == "unknown"
    assert netlists[("ac", "ss_cold")] == "schematic"

    out = tmp_path / "crossings.rst"
    report(CASES / "crossings_run", out)
    assert "except where the Netlist column names a cell" in out.read_text()


def test_change_during_pass_noted(run_copy, tmp_path):
    source = run_copy / "source.txt"
    source.write_text(source.read_text().replace("tree_finished 0123456789ab", "tree_finished ba9876543210"))
    report(run_copy, tmp_path / "out.rst")
    assert "changed while the pass ran" in (tmp_path / "out.rst").read_text()


def test_stretch_and_foreign_rows_left_out():
    rows = crossings_report.read_rows(CASES / "crossings_limits.toml", set(BENCHES))
    assert [row.name for row in rows] == ["gain_dc", "pm_diff", "startup", "cal_time", "cal_residual"]
    assert rows[-1].limit_text() == "-1 to 1 mV"


def test_corners_follow_include():
    corners = crossings_report.read_corners(CASES / "crossings_config.toml", ROOT)
    assert corners["ss_cold"]["temp"] == -40
    assert corners["ff_hot_low"]["process"] == "ff"


def test_repeated_figure_reads_as_range():
    assert crossings_report.parse_values("1.5367..4.112") == [1.5367, 4.112]
    assert crossings_report.parse_values("-2e-3") == [-0.002]


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
def test_missing_status_fails(run_copy, tmp_path):
    (run_copy / "ss_cold" / "cal.status").unlink()
    result = report(run_copy, tmp_path / "out.rst")
    assert result.returncode == 2
    assert "cal.status: no such file" in result.stderr
    assert not (tmp_path / "out.rst").exists()


def test_missing_log_fails(run_copy, tmp_path):
    (run_copy / "ff_hot_low" / "ac.log").unlink()
    result = report(run_copy, tmp_path / "out.rst")
    assert result.returncode == 2
    assert "ac.log: no such file" in result.stderr


def test_garbled_status_fails(run_copy, tmp_path):
    (run_copy / "ss_cold" / "ac.status").write_text("exit zero\n")
    result = report(run_copy, tmp_path / "out.rst")
    assert result.returncode == 2
    assert "expected 'exit N seconds S', found 'exit zero'" in result.stderr


def test_garbled_source_fails(run_copy, tmp_path):
    (run_copy / "source.txt").write_text("commit abc1234\nstarted yesterday\n")
    result = report(run_copy, tmp_path / "out.rst")
    assert result.returncode == 2
    assert "'yesterday' is not a time" in result.stderr


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname = 'gain_dc'\n")
    result = report(CASES / "crossings_run", tmp_path / "out.rst", limits=limits)
    assert result.returncode == 2
    assert "not valid TOML" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = report(tmp_path / "absent", tmp_path / "out.rst")
    assert result.returncode == 2
    assert "no such file" in result.stderr or "no such folder" in result.stderr


def test_unknown_corner_fails(tmp_path):
    result = report(CASES / "crossings_run", tmp_path / "out.rst", corners=["ss_cold", "tt_warm"])
    assert result.returncode == 2
    assert "corner tt_warm is not defined" in result.stderr


def test_garbled_figure_recorded_as_failed(run_copy, tmp_path):
    (run_copy / "ss_cold" / "offset.log").write_text("offset ss_cold: vos_mv=abc\n")
    result = report(run_copy, tmp_path / "out.rst")
    assert result.returncode == 1
    assert "offset at ss_cold failed with ``unreadable figures: vos_mv=abc``." in (tmp_path / "out.rst").read_text()
