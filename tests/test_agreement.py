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
from model.thresholds import ParameterError  # noqa: E402

MV = 1e-3
LSB = 12.5 * MV


def predict_one(before_mv, step_mv, tap=16):
    ideal = trim.ideal_threshold(tap, 0.65, 1.05)
    thresholds, codes = agreement.predict([ideal + before_mv * MV], [step_mv * MV], [ideal],
                                          0.65, 1.05)
    return ideal, thresholds[0], codes[0]


def linear_results(offsets_mv, step_mv=4.0):
    """Transistor results of slices whose trim is exactly the model's equal steps."""
    results = {}
    for k, offset in enumerate(offsets_mv, start=1):
        ideal, after, code = predict_one(offset, step_mv, tap=k)
        results[k] = ts.SliceResult(ideal=ideal, before=ideal + offset * MV, code=int(code),
                                    after=after, step=step_mv * MV, found=int(code))
    return results


# equal steps

def test_steps_move_one_step_a_code_about_mid_scale():
    offsets = agreement.equal_steps(4 * MV)
    assert offsets[8] == pytest.approx(0)
    assert offsets[9] == pytest.approx(4 * MV)
    assert offsets[0] == pytest.approx(-32 * MV)
    assert len(offsets) == 16


@pytest.mark.parametrize("step", [0.0, -4 * MV, float("nan")])
def test_steps_without_a_positive_step_fail(step):
    with pytest.raises(ParameterError):
        agreement.equal_steps(step)


# prediction through the transistors' search

def test_prediction_picks_the_code_nearest_the_ideal():
    # +15.9 mV at mid-scale with 4 mV steps: code 4 leaves -0.1 mV, code 5 +3.9 mV
    ideal, after, code = predict_one(15.9, 4.0)
    assert code == 4
    assert after - ideal == pytest.approx(-0.1 * MV)


def test_prediction_past_a_boundary_keeps_the_upper_code():
    # 0.9 step below code 9's crossing: code 9 leaves +0.4 mV, code 8 -3.6 mV
    ideal, after, code = predict_one(-3.6, 4.0)
    assert code == 9
    assert after - ideal == pytest.approx(0.4 * MV)


# DNL

def test_dnl_of_ideal_thresholds_is_zero():
    levels = 0.65 + LSB * np.arange(1, 32)
    assert agreement.max_dnl(levels, 0.65, 1.05) == pytest.approx(0, abs=1e-9)


def test_one_threshold_up_by_a_quarter_lsb_gives_a_quarter_lsb():
    levels = 0.65 + LSB * np.arange(1, 32)
    levels[15] += 0.25 * LSB
    assert agreement.max_dnl(levels, 0.65, 1.05) == pytest.approx(0.25)


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1)])
def test_max_dnl_takes_the_larger_magnitude_either_way(first, second):
    levels = 0.65 + LSB * np.arange(1, 32)
    levels[5] += first * LSB
    levels[20] += second * LSB
    assert agreement.max_dnl(levels, 0.65, 1.05) == pytest.approx(0.3)


@pytest.mark.parametrize("levels", [[0.7], list(0.65 + LSB * np.arange(1, 31)) + [float("nan")], []])
def test_garbled_thresholds_fail(levels):
    with pytest.raises(ParameterError):
        agreement.max_dnl(levels, 0.65, 1.05)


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
    assert values["threshold_diff_worst_mv"] == pytest.approx(2.5)


def test_missing_slices_fail():
    results = linear_results([0.0] * 31)
    del results[7]
    with pytest.raises(ts.SearchError):
        bench.compare(results, 0.65, 1.05)
