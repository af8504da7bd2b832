# ==============================================================================
# test_plots.py -- corner choice and missing runs of the datasheet curves
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import plots  # noqa: E402


def test_slowest_in_both_orders():
    assert plots.slowest({"tt": 116e-9, "ss_hot": 122e-9}) == "ss_hot"
    assert plots.slowest({"ss_hot": 122e-9, "tt": 116e-9}) == "ss_hot"
    with pytest.raises(plots.PlotError):
        plots.slowest({})


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "make plots" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path):
    folder = tmp_path / "ac" / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "ac.dat").write_text("f t2_re t2_im\n1 2\n3 4 x\n")
    with pytest.raises(plots.PlotError):
        plots.loop_gains(tmp_path, tmp_path)
