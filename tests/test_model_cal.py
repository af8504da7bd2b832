# ==============================================================================
# test_model_cal.py -- residual record of the SAR over model draws
# ==============================================================================
import csv
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import model_cal as mc  # noqa: E402
import sar_model as sm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model_cal"

# model parameters of the run that wrote the record
VOS = -6.85e-11
STEP = 0.642358e-3


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------
def test_draws_have_a_quarter_of_the_half_span_as_sigma():
    offsets = mc.draw_offsets(0.5e-3)
    assert len(offsets) == 500
    assert np.std(offsets) == pytest.approx(31.5 * 0.5e-3 / 4, rel=0.1)
    assert abs(np.mean(offsets)) < 0.5e-3


def test_draws_repeat_with_the_seed():
    assert np.array_equal(mc.draw_offsets(0.5e-3), mc.draw_offsets(0.5e-3))
    assert not np.array_equal(mc.draw_offsets(0.5e-3), mc.draw_offsets(0.5e-3, seed=1))


def test_draws_refuse_a_swapped_trim_step():
    with pytest.raises(sm.SarError, match="higher code must lower the offset"):
        mc.draw_offsets(-0.5e-3)


# ------------------------------------------------------------------------------
# Residuals
# ------------------------------------------------------------------------------
OFFSETS = [1e-3, -2e-3, 25e-3]
CODES = [33, 27, 63]


def test_residuals_known_answer():
    draws = mc.residuals(OFFSETS, CODES, 0.0, 0.5e-3)
    assert [draw.residual for draw in draws] == pytest.approx([0.25e-3, 0.25e-3, 9.25e-3])
    assert [draw.ideal for draw in draws] == pytest.approx([33.5, 27.5, 81.5])
    figures = mc.figures(draws, 0.0, 0.5e-3)
    assert figures["residual_max_mv"] == pytest.approx(9.25)
    assert figures["residual_mean_mv"] == pytest.approx(3.25)
    assert figures["residual_sigma_mv"] == pytest.approx(5.196152, rel=1e-6)
    assert figures["saturated"] == 1
    assert figures["code_mismatches"] == 0
    assert figures["draws"] == 3


def test_worst_residual_in_either_order():
    forward = mc.figures(mc.residuals(OFFSETS, CODES, 0.0, 0.5e-3), 0.0, 0.5e-3)
    backward = mc.figures(mc.residuals(OFFSETS[::-1], CODES[::-1], 0.0, 0.5e-3), 0.0, 0.5e-3)
    assert forward["residual_max_mv"] == backward["residual_max_mv"] == pytest.approx(9.25)


def test_negative_residual_counts_by_magnitude():
    figures = mc.figures(mc.residuals([1e-3, -2e-3], [36, 27], 0.0, 0.5e-3), 0.0, 0.5e-3)
    assert figures["residual_max_mv"] == pytest.approx(1.25)


def test_model_offset_enters_the_residual():
    draws = mc.residuals([1e-3], [31], 1e-3, 0.5e-3)
    assert draws[0].residual == pytest.approx(2.25e-3)
    assert mc.figures(draws, 1e-3, 0.5e-3)["code_mismatches"] == 1


def test_mirrored_codes_are_caught():
    mirrored = [63 - code for code in CODES[:2]]
    figures = mc.figures(mc.residuals(OFFSETS[:2], mirrored, 0.0, 0.5e-3), 0.0, 0.5e-3)
    assert figures["code_mismatches"] == 2
    assert figures["residual_max_mv"] > 1


def test_draws_and_codes_must_pair():
    with pytest.raises(sm.SarError, match="3 draws against 2 codes"):
        mc.residuals(OFFSETS, CODES[:2], 0.0, 0.5e-3)


def test_csv_holds_every_draw(tmp_path):
    mc.write_csv(tmp_path / "model_cal.csv", mc.residuals(OFFSETS, CODES, 0.0, 0.5e-3))
    with open(tmp_path / "model_cal.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["code"] for row in rows] == ["33", "27", "63"]
    assert float(rows[2]["residual_mv"]) == pytest.approx(9.25)


# ------------------------------------------------------------------------------
# Codes read from a record
# ------------------------------------------------------------------------------
def first_draws(count):
    offsets = mc.draw_offsets(STEP)[:count]
    return offsets, mc.sequence_for(offsets, VOS, STEP)


def test_codes_read_from_record_known_answer():
    offsets, sequence = first_draws(3)
    record = sm.Record.read(CASES / "three_draws.dat", mc.RECORD_SIGNALS)
    codes = mc.read_codes(record, sequence.cases)
    assert codes == [42, 49, 17]
    draws = mc.residuals(offsets, codes, VOS, STEP)
    assert mc.figures(draws, VOS, STEP)["code_mismatches"] == 0
    assert max(abs(draw.residual) for draw in draws) < STEP


def test_missing_calibration_fails_clearly():
    _, sequence = first_draws(4)
    record = sm.Record.read(CASES / "three_draws.dat", mc.RECORD_SIGNALS)
    with pytest.raises(sm.SarError, match="calibration 3 .* has no cal_done"):
        mc.read_codes(record, sequence.cases)


def test_record_without_cal_done_fails_clearly():
    with pytest.raises(sm.SarError, match="no column cal_done"):
        sm.Record.read(CASES / "no_cal_done.dat", mc.RECORD_SIGNALS)
