"""Slope tracker: the model, the bench's stimulus and vector file, and the flow's reports."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "netlist"))
import enc_logic  # noqa: E402
import icarus  # noqa: E402
import tracker as bench  # noqa: E402
import tracker_flow as flow  # noqa: E402
import tracker_reset  # noqa: E402
from model.slope import Tracker, track  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as f:
        return f.read()


# model

def test_rising_codes_read_rising():
    assert track([3, 4, 9, 30]) == [1, 1, 1, 1]


def test_falling_codes_read_falling():
    assert track([30, 29, 12, 0]) == [1, 0, 0, 0]


def test_equal_codes_hold_either_way():
    assert track([10, 8, 8, 8, 9, 9, 9]) == [1, 0, 0, 0, 1, 1, 1]


def test_first_code_after_reset_only_primes():
    assert track([31]) == [1]
    assert track([0, 0]) == [1, 1]
    assert track([5, 4]) == [1, 0]


def test_reset_returns_to_rising_and_reprimes():
    tracker = Tracker()
    assert [tracker.clock(c) for c in (20, 10)] == [1, 0]
    tracker.reset()
    assert tracker.dir == 1
    assert tracker.clock(2) == 1
    assert tracker.clock(1) == 0


def test_code_outside_range_is_refused():
    with pytest.raises(ValueError):
        Tracker().clock(32)
    with pytest.raises(ValueError):
        Tracker().clock(-1)


# stimulus

def test_bubble_clears_the_comparator_below_the_top():
    T = bench.thermometer(0.65 + 20.5 * bench.LSB, bubble=True)
    assert T[20] == 1 and T[19] == 0 and T[18] == 1 and T[21] == 0


def test_ideal_ladder_codes():
    assert enc_logic.encode(bench.thermometer(1.0), 1) == 27
    assert enc_logic.encode(bench.thermometer(0.7), 1) == 3
    assert enc_logic.encode(bench.thermometer(1.05), 1) == 31


def test_closed_loop_uses_the_direction_of_two_samples_back():
    # samples 0 to 2 fall, so sample 5 is encoded with DIR falling and its bubble reads K - 2
    vins = [0.65 + (k + 0.5) * bench.LSB for k in (20, 15, 10, 10, 10, 20)]
    bubbles = [False] * 5 + [True]
    codes = bench.convert(vins, bubbles, [False] * 6)
    assert codes[:5] == [20, 15, 10, 10, 10]
    assert codes[5] == 18
    # a rising history reads the same bubble as K
    vins = [0.65 + (k + 0.5) * bench.LSB for k in (5, 10, 15, 16, 17, 20)]
    assert bench.convert(vins, bubbles, [False] * 6)[5] == 20


def test_expected_dir_follows_resets():
    assert bench.expected([9, 9, 3, 7, 7, 2], [True, False, False, True, False, False]) == [1, 1, 0, 1, 1, 0]


def test_stimulus_covers_both_directions_holds_and_resets():
    vectors = bench.stimulus()
    dirs = [d for _, _, d in vectors]
    assert 0 in dirs and 1 in dirs
    assert any(r == 0 for r, _, _ in vectors[10:])
    holds = sum(1 for a, b in zip(vectors, vectors[1:]) if a[0] and b[0] and a[1] == b[1])
    assert holds > 20
    assert bench.stimulus() == vectors


# vector file

def test_vector_file_round_trip(tmp_path):
    path = tmp_path / "vectors.txt"
    bench.write_vectors(path, [(0, 4, 1), (1, 31, 0)])
    assert bench.read_vectors(str(path)) == [(0, 4, 1), (1, 31, 0)]
    assert bench.read_vectors(case("tracker_vectors_good.txt"))[2] == (1, 15, 1)


@pytest.mark.parametrize("name", ["tracker_vectors_garbled.txt", "tracker_vectors_extra_field.txt",
                                  "tracker_vectors_out_of_range.txt", "tracker_vectors_empty.txt",
                                  "tracker_vectors_missing.txt"])
def test_bad_vector_file_fails(name):
    with pytest.raises(icarus.BenchError):
        bench.read_vectors(case(name))


def test_bench_fails_on_garbled_vectors_without_a_figure(tmp_path, capsys):
    assert bench.main(["--out", str(tmp_path), "--vectors", case("tracker_vectors_garbled.txt")]) == 1
    assert bench.main(["--out", str(tmp_path), "--vectors", case("tracker_vectors_missing.txt")]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_benches_fail_without_the_simulator(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["--out", str(tmp_path)]) == 1
    assert tracker_reset.main(["--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "failures =" not in out and "unknown_outputs =" not in out


# simulator output

def test_figures_read_counts():
    text = "mismatch at cycle 3\ncycles = 330\nfailures = 2\n"
    assert icarus.figures(text, ["cycles", "failures"]) == {"cycles": 330, "failures": 2}


@pytest.mark.parametrize("text", [
    "cycles = 330\n",
    "cycles = 330\nfailures = 0\nfailures = 0\n",
    "cycles = 330\nfailures = x\n",
    "cycles = 330\nfailures = -1\n",
    "FATAL: tb.sv:36:\ncycles = 330\nfailures = 0\n",
    "error: garbled vector at line 4\ncycles = 3\nfailures = 0\n",
])
def test_figures_refuse_bad_output(text):
    with pytest.raises(icarus.BenchError):
        icarus.figures(text, ["cycles", "failures"])


# flow reports

def test_route_violations():
    assert flow.route_violations(read("tracker_route_good.txt")) == 0
    assert flow.route_violations(read("tracker_route_left.txt")) == 3
    with pytest.raises(flow.FlowError):
        flow.route_violations(read("tracker_route_unfinished.txt"))
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


def test_timing_of_each_corner():
    slow = flow.timing(read("tracker_timing_slow.txt"))
    fast = flow.timing(read("tracker_timing_fast.txt"))
    assert slow == {"setup": 0.0755, "hold": 0.045, "dir_late": 0.6245, "dir_early": 0.5638}
    assert fast == {"setup": 0.4338, "hold": 0.0734, "dir_late": 0.2662, "dir_early": 0.2402}


@pytest.mark.parametrize("name", ["tracker_timing_no_hold.txt", "tracker_timing_unconstrained.txt",
                                  "tracker_timing_garbled.txt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.timing(read(name))


def test_timing_report_cut_short_fails():
    text = read("tracker_timing_slow.txt")
    with pytest.raises(flow.FlowError):
        flow.timing(text[:text.index("== checks")])


def test_summary_takes_the_worst_corner_in_either_order():
    a = {"setup": 0.3, "hold": 0.02, "dir_late": 0.62, "dir_early": 0.56}
    b = {"setup": 0.1, "hold": 0.07, "dir_late": 0.27, "dir_early": 0.24}
    for slow, fast in ((a, b), (b, a)):
        figures = flow.summary({"slow": slow, "fast": fast})
        assert figures["setup_slack_ns"] == 0.1
        assert figures["hold_slack_ns"] == 0.02
        assert figures["dir_delay_slow_ns"] == slow["dir_late"]
        assert figures["dir_delay_fast_ns"] == fast["dir_early"]


def test_flow_fails_without_flow_home(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--out", str(tmp_path)]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out
