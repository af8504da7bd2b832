# ==============================================================================
# test_sar_model.py -- SAR bench readers and expected codes
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import sar_model as sm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sar_model"
US = 1e-6

# model parameters of the run that wrote the records
VOS = -6.85e-11
STEP = 0.642358e-3


def record(name):
    return sm.Record.read(CASES / name)


def full_case(ideal, enable, until, margin=0.0):
    return sm.Case("case", "full", ideal, margin, enable=enable * US, until=until * US)


# ------------------------------------------------------------------------------
# Expected codes
# ------------------------------------------------------------------------------
def test_ideal_code_known_answer():
    assert sm.ideal_code(5e-3, 0.0, 0.5e-3) == pytest.approx(41.5)
    assert sm.ideal_code(5e-3, -1e-3, 0.5e-3) == pytest.approx(39.5)
    assert sm.ideal_code(-5e-3, 0.0, 0.5e-3) == pytest.approx(21.5)
    assert sm.offset_for(41.5, 0.0, 0.5e-3) == pytest.approx(5e-3)


def test_swapped_trim_step_is_refused():
    with pytest.raises(sm.SarError, match="higher code must lower the offset"):
        sm.ideal_code(5e-3, 0.0, -0.5e-3)


def test_final_codes_known_answers():
    assert sm.final_codes(0.5) == [0]
    assert sm.final_codes(63.5) == [63]
    assert sm.final_codes(-10) == [0]
    assert sm.final_codes(75) == [63]
    assert sm.final_codes(32 - 1 / 3) == [31]
    assert sm.final_codes(32 + 1 / 3) == [32]
    assert sm.final_codes(32, margin=0.5) == [31, 32]
    assert sm.final_codes(16, margin=0.5) == [15, 16]


def test_trial_sequence_known_answer():
    assert sm.expected_sequences(39.28) == [(32, 32, 48, 40, 36, 38, 39, 39)]
    assert sorted(sm.expected_sequences(16, margin=0.5)) == [
        (32, 32, 16, 8, 12, 14, 15, 15), (32, 32, 16, 24, 20, 18, 17, 16)]
    # the start-up wait keeps the code found before
    assert sm.expected_sequences(39.28, previous=10) == [(10, 32, 48, 40, 36, 38, 39, 39)]


# ------------------------------------------------------------------------------
# Calibrations read from records
# ------------------------------------------------------------------------------
def test_calibration_known_answer():
    case = sm.judge(record("calibration.dat"), full_case(48 + 1 / 3, 454.5, 499.5))
    assert case.misses == []
    # the wait step holds 47, the code of the calibration before
    assert case.read.startswith("code 48, codes 47 32 48 56 52 50 49 48")
    assert "36.51 us after cal_en" in case.read


def test_record_read_at_its_offset():
    ideal = sm.ideal_code(sm.offset_for(48 + 1 / 3, VOS, STEP), VOS, STEP)
    case = sm.judge(record("calibration.dat"), full_case(ideal, 454.5, 499.5))
    assert case.misses == []


def test_wrong_neighbour_is_a_miss():
    case = sm.judge(record("calibration.dat"), full_case(48 - 1 / 3, 454.5, 499.5))
    assert case.misses and "expected 47 32 48 40 44 46 47 47" in case.misses[0]


def test_mirrored_trim_sign_is_a_miss():
    case = sm.judge(record("calibration.dat"), full_case(63 - (48 + 1 / 3), 454.5, 499.5))
    assert case.misses


def test_swapped_comparator_is_a_miss():
    case = sm.judge(record("swapped_comparator.dat"), full_case(0.5, 4.5, 49.5))
    assert case.read.startswith("code 63,")
    assert case.misses == ["codes 32 32 48 56 60 62 63 63, expected 32 32 16 8 4 2 1 0"]


def test_late_enable_meets_the_time_limit():
    case = sm.judge(record("late_enable.dat"), full_case(21.4, 586.1, 634.5))
    assert case.misses == []
    assert "39.91 us after cal_en" in case.read


def test_time_limit_catches_a_late_done(monkeypatch):
    monkeypatch.setattr(sm, "CAL_LIMIT", 39.5e-6)
    late = sm.judge(record("late_enable.dat"), full_case(21.4, 586.1, 634.5))
    early = sm.judge(record("calibration.dat"), full_case(48 + 1 / 3, 454.5, 499.5))
    assert late.misses == ["cal_done 39.91 us after cal_en, limit 40 us"]
    assert early.misses == []


def test_code_lost_after_cal_done_is_a_miss():
    # judged past the reset that follows, which returns the code to mid-scale
    case = sm.judge(record("resets.dat"), full_case(10.4, 734.5, 790))
    assert case.misses == ["at 782.00 us code 32, busy 0, done 0, held 10, 0, 1 expected"]


# ------------------------------------------------------------------------------
# Resets
# ------------------------------------------------------------------------------
def test_reset_during_calibration_known_answer():
    case = sm.Case("reset", "reset_busy", 10.4, enable=694.5 * US, reset=(717 * US, 723 * US),
                   until=734.5 * US)
    sm.judge(record("resets.dat"), case)
    assert case.misses == []
    assert case.read.startswith("codes 44 32 16 8 12")


def test_calibration_after_reset_known_answer():
    case = sm.judge(record("resets.dat"), full_case(10.4, 734.5, 777))
    assert case.misses == []


def test_reset_after_done_known_answer():
    case = sm.Case("reset", "reset_done", reset=(777 * US, 782 * US), until=796 * US)
    sm.judge(record("resets.dat"), case)
    assert case.misses == []


def test_reset_that_did_not_act_is_a_miss():
    # no reset happened in this stretch, so the code is not at mid-scale
    case = sm.Case("reset", "reset_busy", 10.4, enable=734.5 * US, reset=(756 * US, 760 * US),
                   until=765 * US)
    sm.judge(record("resets.dat"), case)
    assert any("expected 32, 0, 0" in miss for miss in case.misses)


def test_reset_with_done_low_tests_nothing():
    case = sm.Case("reset", "reset_done", reset=(744 * US, 746 * US), until=750 * US)
    sm.judge(record("resets.dat"), case)
    assert case.misses and "tests nothing" in case.misses[0]


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------
def test_standard_sequence_offsets_and_timing():
    sequence = sm.standard_sequence(VOS, STEP)
    names = [case.name for case in sequence.cases]
    assert len(names) == 18 and len(set(names)) == 18
    first = sequence.cases[0]
    assert first.enable == pytest.approx(4.5 * US)
    assert sequence.offset[2][1] == pytest.approx(-31 * STEP - VOS)
    late = next(case for case in sequence.cases if case.name.startswith("cal_en just after"))
    assert (late.enable - sm.FIRST_EDGE) % sm.PERIOD == pytest.approx(0.1 * US)
    for case, following in zip(sequence.cases, sequence.cases[1:]):
        assert case.until <= (following.enable or following.reset[0])


def test_sources_use_vdd_for_logic_high():
    sources = sm.sources_for(sm.standard_sequence(VOS, STEP))
    assert "{vdd}" in sources.splitlines()[1]
    assert sources.splitlines()[2].startswith("vrst rst_n 0 pwl(0 0 2e-06 0")


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_record_fails_clearly(tmp_path):
    with pytest.raises(sm.SarError, match="no such file"):
        sm.Record.read(tmp_path / "sar_model.dat")


def test_garbled_record_fails_clearly():
    with pytest.raises(sm.SarError, match="something other than numbers"):
        sm.Record.read(CASES / "garbled.dat")


def test_missing_column_fails_clearly():
    with pytest.raises(sm.SarError, match="no column trim5"):
        sm.Record.read(CASES / "no_trim5.dat")


def test_short_record_fails_clearly():
    short = record("calibration.dat")
    with pytest.raises(sm.SarError, match="ends at 499.92 us, before 520.00 us"):
        short.covers(520 * US)
    with pytest.raises(sm.SarError, match="before case case ends"):
        sm.judge(short, full_case(48 + 1 / 3, 454.5, 520))


def test_calibration_cut_short_is_a_miss():
    case = sm.judge(record("calibration.dat"), full_case(48 + 1 / 3, 480, 499.5))
    assert case.misses and "sar_clk edges after cal_en" in case.misses[0]
