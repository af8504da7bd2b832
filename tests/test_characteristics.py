# ==============================================================================
# test_characteristics.py -- datasheet table from a run's values
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import characteristics as ch  # noqa: E402

SPECS = {"settle_0p1": {"name": "settle_0p1", "max": 250, "unit": "ns"},
         "cal_residual": {"name": "cal_residual", "min": -1, "max": 1, "unit": "mV"}}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_minimum_typical_maximum(tmp_path):
    values = ch.read_values(write(tmp_path, "settle_0p1,ss_hot,122,ns,x\nsettle_0p1,tt,116,ns,x\n"
                                            "settle_0p1,ff_cold,98,ns,x\n"))
    assert ch.summary(values["settle_0p1"]) == (98, 116, 122)


def test_samples_take_the_median_at_tt(tmp_path):
    values = ch.read_values(write(tmp_path, "cal_residual,tt sample 1,0.5,mV,x\n"
                                            "cal_residual,tt sample 2,-0.2,mV,x\n"
                                            "cal_residual,ss_hot sample 1,0.8,mV,x\n"
                                            "cal_residual,tt sample 3,0.1,mV,x\n"))
    assert ch.summary(values["cal_residual"]) == (-0.2, 0.1, 0.8)


def test_table_lists_limits_and_sources(tmp_path):
    values = ch.read_values(write(tmp_path, "settle_0p1,tt,116,ns,x\ncal_residual,tt sample 1,0.5,mV,x\n"))
    text = ch.table(values, SPECS, "run of commit abc")
    assert "run of commit abc" in text
    assert "at most 250" in text and "-1 to 1" in text
    assert text.count("extracted core") == 2


def test_missing_row_fails(tmp_path):
    values = ch.read_values(write(tmp_path, "settle_0p1,tt,116,ns,x\n"))
    with pytest.raises(ch.TableError, match="cal_residual"):
        ch.table(values, SPECS, "run")


@pytest.mark.parametrize("text", ["settle_0p1,tt,fast,ns,x\n", "settle_0p1,tt,nan,ns,x\n"])
def test_garbled_value_fails(tmp_path, text):
    with pytest.raises(ch.TableError):
        ch.read_values(write(tmp_path, text))


def test_not_a_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(ch.TableError, match="not a values file"):
        ch.read_values(path)
    with pytest.raises(ch.TableError):
        ch.read_values(tmp_path / "missing.csv")


def test_model_table_reads_every_corner(tmp_path):
    for corner in ch.CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        text = "".join(f"{key} = {index + 1}.5\n" for index, (key, _, _) in enumerate(ch.MODEL_ROWS))
        (folder / "command.log").write_text("model: a note, not a figure\n" + text)
    table = ch.model_table(tmp_path, "run")
    assert "   * - gm1\n     - uS\n     - 1.5\n     - 1.5" in table
    (tmp_path / "ss_hot" / "command.log").write_text("gm1_us = 1\n")
    with pytest.raises(ch.TableError, match="at ss_hot"):
        ch.model_table(tmp_path, "run")
    (tmp_path / "ss_hot" / "command.log").write_text("gm1_us = lots\n")
    with pytest.raises(ch.TableError, match="cannot read"):
        ch.model_table(tmp_path, "run")
