import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import frontend  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_front(path, offsets, ohms=100):
    lines = [f"offset_mv_{k} = {value}" for k, value in offsets.items()]
    lines.append(f"source_ohms = {ohms}")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_slices(path, before):
    path.write_text("\n".join(f"slice{k}_before_mv = {value}" for k, value in before.items()) + "\n")
    return path


def flat(value, **changes):
    levels = {k: value for k in range(1, 32)}
    for name, changed in changes.items():
        levels[int(name[1:])] = changed
    return levels


# known answers

def test_front_log_reads_every_tap_among_the_measure_lines():
    offsets = frontend.front_thresholds(CASES / "frontend_front_good.txt")
    assert len(offsets) == 31
    assert offsets[1] == 2.0 and offsets[7] == -1.5 and offsets[20] == 4.5
    assert frontend.source_ohms(CASES / "frontend_front_good.txt") == 100


def test_agreement_is_front_minus_slice_with_its_sign():
    lines, met = frontend.report_agreement(CASES / "frontend_front_good.txt",
                                           CASES / "frontend_slices_good.txt")
    assert "agreement_mv_1 = 1.000" in lines
    assert "agreement_mv_20 = 0.500" in lines
    assert "worst_agreement_tap = 7" in lines
    assert "worst_agreement_mv = -2.500" in lines
    assert met


def test_source_spread_is_largest_minus_smallest_of_three_runs():
    paths = [CASES / "frontend_source_50.txt", CASES / "frontend_front_good.txt",
             CASES / "frontend_source_200.txt"]
    lines, met = frontend.report_source(paths)
    assert "source_spread_mv_12 = 1.500" in lines
    assert "source_spread_mv_25 = 0.750" in lines
    assert "source_spread_mv_7 = 0.000" in lines
    assert "worst_source_tap = 12" in lines
    assert "worst_source_mv = 1.500" in lines
    assert "sources_ohm = 50 100 200" in lines
    assert not met


def test_limits_are_a_quarter_and_a_tenth_of_an_lsb():
    assert frontend.AGREEMENT_MV == pytest.approx(3.125)
    assert frontend.SOURCE_MV == pytest.approx(1.25)


def test_agreement_just_past_its_limit_is_missed(tmp_path):
    front = write_front(tmp_path / "front.log", flat(1.0, t31=4.2))
    slices = write_slices(tmp_path / "slices.log", flat(1.0))
    lines, met = frontend.report_agreement(front, slices)
    assert "worst_agreement_mv = 3.200" in lines
    assert not met
    assert frontend.main(["agreement", str(front), str(slices)]) == 1


# worst picked in both orders

@pytest.mark.parametrize("first, last, tap, value", [(-3.0, 2.0, 1, -3.0), (2.0, -3.0, 31, -3.0),
                                                     (3.0, -2.0, 1, 3.0), (-2.0, 3.0, 31, 3.0)])
def test_worst_is_the_largest_magnitude_wherever_it_stands(first, last, tap, value):
    assert frontend.worst({1: first, 16: 0.5, 31: last}) == (tap, value)


@pytest.mark.parametrize("tap", [1, 31])
def test_agreement_finds_the_worst_tap_at_either_end(tmp_path, tap):
    front = write_front(tmp_path / "front.log", flat(1.0, **{f"t{tap}": -1.0, f"t{32 - tap}": 2.5}))
    slices = write_slices(tmp_path / "slices.log", flat(1.0))
    lines, _ = frontend.report_agreement(front, slices)
    assert f"worst_agreement_tap = {tap}" in lines
    assert "worst_agreement_mv = -2.000" in lines


def test_source_spread_does_not_depend_on_the_order_of_runs(tmp_path):
    runs = [write_front(tmp_path / "a.log", flat(1.0, t3=1.4), 50),
            write_front(tmp_path / "b.log", flat(1.0), 100),
            write_front(tmp_path / "c.log", flat(1.0, t29=2.1), 200)]
    forward, _ = frontend.report_source(runs)
    backward, _ = frontend.report_source(runs[::-1])
    assert forward == backward
    assert "worst_source_tap = 29" in forward
    assert "worst_source_mv = 1.100" in forward


# missing and garbled input

@pytest.mark.parametrize("name", ["frontend_front_missing_tap.txt", "frontend_front_garbled.txt",
                                  "frontend_front_nan.txt", "frontend_front_twice.txt",
                                  "no_such_file.txt"])
def test_bad_front_log_fails(name):
    with pytest.raises(frontend.FigureError):
        frontend.front_thresholds(CASES / name)


def test_front_log_as_slice_log_fails():
    with pytest.raises(frontend.FigureError):
        frontend.slice_thresholds(CASES / "frontend_front_good.txt")


def test_run_without_its_source_resistance_fails():
    with pytest.raises(frontend.FigureError):
        frontend.report_source([CASES / "frontend_front_no_ohms.txt", CASES / "frontend_source_50.txt"])


def test_two_runs_at_one_source_fail():
    with pytest.raises(frontend.FigureError):
        frontend.report_source([CASES / "frontend_front_good.txt", CASES / "frontend_front_good.txt"])


def test_one_run_alone_fails():
    with pytest.raises(frontend.FigureError):
        frontend.report_source([CASES / "frontend_front_good.txt"])


def test_command_line_exits_2_on_bad_input(capsys):
    assert frontend.main(["agreement", str(CASES / "frontend_front_garbled.txt"),
                          str(CASES / "frontend_slices_good.txt")]) == 2
    assert "offset_mv_5" in capsys.readouterr().err
