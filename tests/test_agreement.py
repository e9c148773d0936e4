import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import agreement as bench  # noqa: E402
import trim  # noqa: E402
import trim_search as ts  # noqa: E402
from model import agreement  # noqa: E402

MV = 1e-3
LSB = 12.5 * MV


def predict_one(before_mv, step_mv, tap=16):
    ideal = trim.ideal_threshold(tap, 0.65, 1.05)
    line = agreement.trim_line(ideal + before_mv * MV, step_mv * MV)
    predicted = agreement.predict({tap: ideal}, {tap: line}, trim.SPAN, trim.NEAR_SPAN,
                                  trim.RESOLUTION, trim.BEFORE_RESOLUTION, trim.WIDENINGS)
    return ideal, predicted[tap]


def linear_results(offsets_mv, step_mv=4.0):
    """Transistor results of slices whose trim is exactly the model's line."""
    results = {}
    for k, offset in enumerate(offsets_mv, start=1):
        ideal, predicted = predict_one(offset, step_mv, tap=k)
        results[k] = ts.SliceResult(ideal=ideal, before=ideal + offset * MV, code=predicted.code,
                                    after=predicted.after, step=step_mv * MV, found=predicted.code)
    return results


# trim line

def test_line_moves_one_step_a_code_about_mid_scale():
    line = agreement.trim_line(0.85, 4 * MV)
    assert line(8) == pytest.approx(0.85)
    assert line(9) == pytest.approx(0.854)
    assert line(0) == pytest.approx(0.818)


def test_falling_line_moves_the_other_way():
    assert agreement.trim_line(0.85, 4 * MV, rising=False)(9) == pytest.approx(0.846)


@pytest.mark.parametrize("step", [0.0, -4 * MV])
def test_line_without_a_positive_step_fails(step):
    with pytest.raises(ts.SearchError):
        agreement.trim_line(0.85, step)


def test_code_outside_the_array_fails():
    with pytest.raises(ts.SearchError):
        agreement.trim_line(0.85, 4 * MV)(16)


# prediction through the transistors' search

def test_prediction_picks_the_code_nearest_the_ideal():
    # +15.9 mV at mid-scale with 4 mV steps: code 4 leaves -0.1 mV, code 5 +3.9 mV
    ideal, predicted = predict_one(15.9, 4.0)
    assert predicted.code == 4
    assert predicted.after - ideal == pytest.approx(-0.1 * MV, abs=trim.RESOLUTION / 2)


def test_prediction_past_a_boundary_keeps_the_upper_code():
    # 0.9 step below code 9's crossing: code 9 leaves +0.4 mV, code 8 -3.6 mV
    ideal, predicted = predict_one(-3.6, 4.0)
    assert predicted.code == 9
    assert predicted.after - ideal == pytest.approx(0.4 * MV, abs=trim.RESOLUTION / 2)


# DNL

def test_dnl_of_ideal_thresholds_is_zero():
    levels = 0.65 + LSB * np.arange(1, 32)
    assert np.allclose(agreement.dnl(levels, LSB), 0)


def test_one_threshold_up_by_a_quarter_lsb_widens_the_code_below_it():
    levels = 0.65 + LSB * np.arange(1, 32)
    levels[15] += 0.25 * LSB
    widths = agreement.dnl(levels, LSB)
    assert widths[14] == pytest.approx(0.25)
    assert widths[15] == pytest.approx(-0.25)
    assert agreement.max_dnl(levels, LSB) == pytest.approx(0.25)


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1)])
def test_max_dnl_takes_the_larger_magnitude_either_way(first, second):
    levels = 0.65 + LSB * np.arange(1, 32)
    levels[5] += first * LSB
    levels[20] += second * LSB
    assert agreement.max_dnl(levels, LSB) == pytest.approx(0.3)


@pytest.mark.parametrize("levels", [[0.7], [0.7, float("nan"), 0.8], []])
def test_garbled_thresholds_fail(levels):
    with pytest.raises(ValueError):
        agreement.dnl(levels, LSB)


# the bench's comparison

def test_a_linear_trim_agrees_exactly():
    offsets = [(-1) ** k * (3.0 + 0.7 * k) for k in range(31)]
    values = bench.compare(linear_results(offsets), 0.65, 1.05)
    assert values["dnl_diff_lsb"] == pytest.approx(0, abs=1e-9)
    assert values["codes_equal"] == 31


def test_a_transistor_threshold_off_the_line_shows_as_dnl_difference():
    offsets = [0.0] * 31
    results = linear_results(offsets)
    before = bench.compare(results, 0.65, 1.05)["dnl_max_transistor_lsb"]
    moved = results[16]
    results[16] = ts.SliceResult(ideal=moved.ideal, before=moved.before, code=moved.code,
                                 after=moved.after + 2.5 * MV, step=moved.step, found=moved.found)
    values = bench.compare(results, 0.65, 1.05)
    assert values["dnl_max_transistor_lsb"] == pytest.approx(before + 0.2, abs=0.011)
    assert values["dnl_diff_lsb"] == pytest.approx(0.2, abs=0.011)
    assert values["threshold_diff_worst_slice"] == 16
    assert values["threshold_diff_worst_mv"] == pytest.approx(2.5, abs=0.07)


def test_missing_slices_fail():
    results = linear_results([0.0] * 31)
    del results[7]
    with pytest.raises(ts.SearchError):
        bench.compare(results, 0.65, 1.05)
