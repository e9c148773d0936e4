import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import plot_datasheet  # noqa: E402
from measure.frontend import FigureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_residuals_are_read_in_slice_order():
    residual = plot_datasheet.residuals_mv(CASES / "trim_log_residuals.txt")
    assert len(residual) == 31
    assert residual[0] == pytest.approx(-1.5)
    assert residual[30] == pytest.approx(1.5)
    assert np.all(np.diff(residual) > 0)


def test_a_missing_slice_fails():
    with pytest.raises(FigureError):
        plot_datasheet.residuals_mv(CASES / "trim_log_slice_missing.txt")


def decision_run(folder, name, tap1, tap31):
    run = folder / name
    run.mkdir()
    (run / "run.log").write_text(f"decision_tap1_ns = {tap1}\ndecision_tap31_ns = {tap31}\n")
    return run


def test_decision_points_are_sorted_by_overdrive_with_each_tap_kept(tmp_path):
    runs = [decision_run(tmp_path, "ss_hot_overdrive_25m", 0.84, 0.80),
            decision_run(tmp_path, "ss_hot_overdrive_6.25m", 1.14, 1.11)]
    points = plot_datasheet.decision_curve(runs)
    assert points == [(6.25, 1.14, 1.11), (25.0, 0.84, 0.80)]
    assert plot_datasheet.decision_curve(list(reversed(runs))) == points


def test_a_run_without_its_decision_fails(tmp_path):
    run = tmp_path / "ss_hot_overdrive_3m"
    run.mkdir()
    (run / "run.log").write_text("decision_tap1_ns = 1.5\n")
    with pytest.raises(FigureError):
        plot_datasheet.decision_curve([run])


def test_a_run_named_without_its_overdrive_fails(tmp_path):
    run = decision_run(tmp_path, "ss_hot", 1.1, 1.1)
    with pytest.raises(FigureError):
        plot_datasheet.decision_curve([run])


def test_sndr_sweep_falls_with_frequency_and_stays_under_the_ideal_quantiser():
    points = plot_datasheet.sndr_sweep(CASES / "model_params_good.json")
    frequencies = [frequency for frequency, _ in points]
    assert frequencies[0] == pytest.approx(2.5, abs=0.1)
    assert frequencies[-1] == pytest.approx(122.5, abs=0.1)
    assert all(sndr < 32 for _, sndr in points)
    assert points[0][1] > points[-1][1]


def test_sndr_sweep_of_a_garbled_parameter_file_fails():
    from model.thresholds import ParameterError
    with pytest.raises(ParameterError):
        plot_datasheet.sndr_sweep(CASES / "model_params_garbled.json")


def test_power_parts_are_read_and_must_add_up(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("frontend_mw = 2.5\nencoder_mw = 1.0\nladder_mw = 0.1\npower_mw = 3.6\n")
    parts, total = plot_datasheet.power_parts(log)
    assert parts == [("front end", 2.5), ("encoder side", 1.0), ("ladder", 0.1)]
    assert total == pytest.approx(3.6)
    log.write_text("frontend_mw = 2.5\nencoder_mw = 1.0\nladder_mw = 0.1\npower_mw = 7.2\n")
    with pytest.raises(FigureError):
        plot_datasheet.power_parts(log)


def test_a_missing_power_part_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("frontend_mw = 2.5\nladder_mw = 0.1\npower_mw = 2.6\n")
    with pytest.raises(FigureError):
        plot_datasheet.power_parts(log)
