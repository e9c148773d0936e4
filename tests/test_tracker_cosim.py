"""The tracker_cosim bench's measurement: the slope rule under the tracker's DIR.

tests/cases/tracker_cosim_tt.dat is the bench's record at tt (signoff sim, 24 conversions), thinned
to the points that a straight line between them misses by more than 30 mV. The swapped case
mirrors its two DIR nodes about half the supply, and the garbled one has a value that is not a
number.
"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "netlist"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bubble  # noqa: E402
import gen_encoder as gen  # noqa: E402
import tracker_cosim as post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2
STEP = 5e-12
EDGE = 20e-12


def case(name):
    return bubble.load(os.path.join(CASES, f"tracker_cosim_{name}.dat"), gen.TRACKER_SAVED)


def schedule_checks():
    return gen.tracker_schedule()[1]


def run_post(path):
    env = dict(os.environ, SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "tracker_cosim.py"), path],
                          capture_output=True, text=True, env=env)


# synthetic records

def ramp(t, start, height):
    return height * np.clip((t - start) / EDGE, 0.0, 1.0)


def synth(codes, flags, dir_times=None, release=0.25, late_dir=None):
    """Record of len(codes) conversions that read codes, with DIR at flags[c] from dir_times[c].

    CLK rises at each cycle start, D takes the previous code 0.2 ns later, EVAL rises at 1 ns
    and RSTN rises release periods after the first edge. late_dir moves DIR of that conversion
    once more after EVAL.
    """
    n = len(codes)
    dir_times = dir_times or [0.4e-9] * n
    t = np.arange(0.0, bubble.cycle_start(n) + 2.5e-9, STEP)
    w = {"time": t}
    for name in gen.TRACKER_SAVED:
        w[name] = np.zeros_like(t)
    w["rstn"] += ramp(t, bubble.cycle_start(0) + release * gen.PERIOD, VDD)
    previous_flag, previous_code = 1, 0
    w["dir"] += VDD
    for c in range(n + 1):
        start = bubble.cycle_start(c)
        w["ck"] += ramp(t, start, VDD) - ramp(t, start + gen.PERIOD / 2, VDD)
        if c == n:
            break
        w["eval"] += ramp(t, start + 1e-9, VDD) - ramp(t, start + 3.5e-9, VDD)
        w["dir"] += ramp(t, start + dir_times[c], (flags[c] - previous_flag) * VDD)
        previous_flag = flags[c]
        for b in range(5):
            step = ((codes[c] >> b) & 1) - ((previous_code >> b) & 1)
            w[f"d{b}"] += ramp(t, start + gen.PERIOD + 0.2e-9, step * VDD)
        previous_code = codes[c]
    if late_dir is not None:
        start = bubble.cycle_start(late_dir) + 1.5e-9
        w["dir"] += ramp(t, start, -VDD) + ramp(t, start + 0.2e-9, VDD)
    w["diri"] = w["dir"].copy()
    return w


def clean_checks(codes):
    return [{"cycle": c, "top": code, "bubble": False, "name": f"code{code}_{c}"}
            for c, code in enumerate(codes)]


# schedule

def ideal_loop():
    """DIR and code of each conversion with ideal logic: edge c samples the code of c-2, and
    RSTN is low over the first two edges."""
    flags, codes = [], []
    previous, primed, flag = 0, False, 1
    for check in schedule_checks():
        c = check["cycle"]
        if c >= 2:
            if primed and codes[c - 2] != previous:
                flag = int(codes[c - 2] > previous)
            previous, primed = codes[c - 2], True
        flags.append(flag)
        codes.append(gen.expected_code(check, flag))
    return flags, codes


def test_schedule_has_bubbles_under_both_flags_within_24_conversions():
    checks = schedule_checks()
    flags, codes = ideal_loop()
    assert len(checks) == 24
    under = [flags[c["cycle"]] for c in checks if c["bubble"]]
    assert under.count(1) == 4 and under.count(0) == 3
    assert codes[:14] == sorted(codes[:14]) and codes[13:] == sorted(codes[13:], reverse=True)


# tracker rule

def test_rule_holds_on_equal_codes_and_starts_rising():
    # D in conversion c holds the code of c - 1, and DIR of c follows codes c-2 and c-3
    codes = [4, 4, 9, 9, 7, 7, 7, 12]
    w = synth(codes, [1] * len(codes))
    dirs = post.tracker_rule(w, VDD, post.clock_edges(w, VDD, len(codes)))
    assert dirs == [1, 1, 1, 1, 1, 1, 0, 0]


def test_rule_resets_to_rising():
    codes = [20, 10, 5, 3]
    w = synth(codes, [1] * len(codes))
    w["rstn"] = np.where(w["time"] > bubble.cycle_start(3) - 0.5e-9, 0.0, w["rstn"])
    dirs = post.tracker_rule(w, VDD, post.clock_edges(w, VDD, len(codes)))
    assert dirs == [1, 1, 1, 1]
    w = synth(codes, [1] * len(codes))
    assert post.tracker_rule(w, VDD, post.clock_edges(w, VDD, len(codes))) == [1, 1, 1, 0]


def test_missing_clock_edge_fails():
    codes = [1, 2, 3]
    w = synth(codes, [1, 1, 1])
    w["ck"] = np.where(w["time"] < bubble.cycle_start(1) + 2.5e-9, w["ck"], 0.0)
    with pytest.raises(SystemExit):
        post.clock_edges(w, VDD, len(codes))


# synthetic loops

def test_clean_loop_known_answer():
    codes = [2, 5, 9, 6, 3, 3, 1]
    flags = [1, 1, 1, 1, 1, 0, 0]
    figures, lines = post.evaluate(synth(codes, flags), VDD, clean_checks(codes))
    assert lines == []
    assert figures["failures"] == 0 and figures["conversions"] == 7
    assert figures["dir_eval_margin_ns"] == pytest.approx(0.6, abs=0.01)


def test_bubble_under_each_flag():
    # a bubble under top 12: reads 12 when DIR says rising, 10 when falling
    checks = clean_checks([2, 5, 9, 12, 6, 3, 12])
    checks[3]["bubble"] = checks[6]["bubble"] = True
    flags = [1, 1, 1, 1, 1, 1, 0]
    figures, lines = post.evaluate(synth([2, 5, 9, 12, 6, 3, 10], flags), VDD, checks)
    assert figures["failures"] == 0, lines
    figures, lines = post.evaluate(synth([2, 5, 9, 10, 6, 3, 12], flags), VDD, checks)
    assert figures["failures"] == 2
    assert lines == ["code12_3: got 10, want 12", "code12_6: got 12, want 10"]


def test_swapped_flag_fails_every_conversion():
    codes = [2, 5, 9, 6, 3, 3, 1]
    flags = [1, 1, 1, 1, 1, 0, 0]
    figures, lines = post.evaluate(synth(codes, [1 - f for f in flags]), VDD, clean_checks(codes))
    assert figures["failures"] == 7
    assert lines[0] == "code2_0: DIR 0 at EVAL, tracker rule 1"


def test_margin_is_the_worst_in_both_orders():
    codes = [2, 5, 9, 6, 3, 5, 8, 9]
    flags = [1, 1, 1, 1, 1, 0, 0, 1]
    for late, early in ((5, 7), (7, 5)):
        times = [0.4e-9] * len(codes)
        times[late], times[early] = 0.7e-9, 0.3e-9
        figures, _ = post.evaluate(synth(codes, flags, times), VDD, clean_checks(codes))
        assert figures["dir_eval_margin_ns"] == pytest.approx(0.3, abs=0.01)
        assert figures["failures"] == 0


def test_flag_moving_while_evaluating_fails():
    codes = [2, 5, 9, 6, 3, 1]
    flags = [1, 1, 1, 1, 1, 0]
    figures, lines = post.evaluate(synth(codes, flags, late_dir=2), VDD, clean_checks(codes))
    assert figures["dir_moves_after_eval"] == 1
    assert figures["failures"] == 1
    assert lines == ["code9_2: DIR moved while evaluating"]


def test_no_flag_change_fails():
    codes = [2, 5, 9, 12]
    with pytest.raises(SystemExit):
        post.evaluate(synth(codes, [1, 1, 1, 1]), VDD, clean_checks(codes))


def test_short_record_fails():
    codes = [2, 5, 9, 6, 3]
    w = synth(codes, [1, 1, 1, 1, 0])
    keep = w["time"] < bubble.cycle_start(5)
    with pytest.raises(SystemExit):
        post.evaluate({k: v[keep] for k, v in w.items()}, VDD, clean_checks(codes))


# the bench's own record

def test_tt_record_known_answer():
    figures, lines = post.evaluate(case("tt"), VDD, schedule_checks())
    assert lines == []
    assert figures["failures"] == 0
    assert figures["conversions"] == 24
    assert figures["dir_moves_after_eval"] == 0
    assert figures["dir_eval_margin_ns"] == pytest.approx(0.475, abs=0.005)


def test_tt_record_reads_the_bubbles_by_the_slope_rule():
    w = case("tt")
    checks = schedule_checks()
    got = {c["name"]: bubble.registered(w, c["cycle"], VDD) for c in checks if c["bubble"]}
    assert got == {"top12_bubble": 12, "top22_bubble": 22, "top28_bubble": 28, "top27_bubble": 27,
                   "top24_bubble": 22, "top17_bubble": 15, "top6_bubble": 4}


def test_tt_record_with_a_wrong_code_fails_once():
    w = case("tt")
    checks = schedule_checks()
    # conversion 16 (top 24 under a falling DIR) read as 23 instead of 22
    window = (w["time"] > bubble.cycle_start(17) + 0.5e-9) & (w["time"] < bubble.cycle_start(18))
    w["d0"] = np.where(window, VDD, w["d0"])
    figures, lines = post.evaluate(w, VDD, checks)
    assert figures["failures"] == 1
    assert lines == ["top24_bubble: got 23, want 22"]


def test_swapped_dir_record_fails_every_conversion():
    figures, _ = post.evaluate(case("swapped_dir"), VDD, schedule_checks())
    assert figures["failures"] == 24


def test_post_script_on_good_swapped_garbled_and_missing_records():
    done = run_post(os.path.join(CASES, "tracker_cosim_tt.dat"))
    assert done.returncode == 0
    assert "failures = 0" in done.stdout.splitlines()
    done = run_post(os.path.join(CASES, "tracker_cosim_swapped_dir.dat"))
    assert done.returncode == 0
    assert "failures = 24" in done.stdout.splitlines()
    for name in ("tracker_cosim_garbled.dat", "no_such_record.dat"):
        done = run_post(os.path.join(CASES, name))
        assert done.returncode != 0
        assert "failures" not in done.stdout
