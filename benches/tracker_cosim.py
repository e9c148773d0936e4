#!/usr/bin/env python3
"""Reads the tracker_cosim bench: each code against the slope rule under the tracker's own DIR."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "netlist"))
import gen_encoder as gen  # noqa: E402
from bubble import code_at, crossings, cycle_start, eval_window, level_at, load, registered  # noqa: E402

# D moves a clock-to-output delay after CLK rises, so the code before an edge is read this early
SAMPLE_BEFORE_EDGE = 0.1e-9


def clock_edges(w, vdd, count):
    """CLK rise of each of count conversions, one in the first half of its cycle."""
    rises = crossings(w["time"], w["ck"], vdd / 2, 0.0, w["time"][-1], +1)
    edges = []
    for c in range(count):
        start = cycle_start(c)
        inside = [t for t in rises if start <= t < start + gen.PERIOD / 2]
        if len(inside) != 1:
            raise SystemExit(f"conversion {c}: {len(inside)} CLK rises where one is due")
        edges.append(inside[0])
    if len(rises) < count or rises[0] < cycle_start(0):
        raise SystemExit(f"CLK rises {len(rises)} times, first at {rises[0] * 1e9 if rises else 0:.3f} ns")
    return edges


def tracker_rule(w, vdd, edges):
    """DIR that the tracker's rule gives for each conversion, from RSTN and the code on D at each edge.

    As in rtl/pf_tracker.sv, reset leaves DIR high, the first code after reset is only stored,
    and DIR holds while two codes are equal.
    """
    previous, primed, flag = 0, False, 1
    dirs = []
    for edge in edges:
        if not level_at(w, "rstn", edge, vdd):
            previous, primed, flag = 0, False, 1
        else:
            code = code_at(w, edge - SAMPLE_BEFORE_EDGE, vdd)
            if primed and code != previous:
                flag = int(code > previous)
            previous, primed = code, True
        dirs.append(flag)
    return dirs


def evaluate(w, vdd, checks):
    """Figures and report lines for the closed-loop conversions in checks."""
    count = len(checks)
    if w["time"][-1] < cycle_start(count) + 1.6e-9:
        raise SystemExit("the waveforms end before the last code is registered")
    dirs = tracker_rule(w, vdd, clock_edges(w, vdd, count))
    lines = []
    failures = moved = 0
    margin = None
    for check, want_dir in zip(checks, dirs):
        c = check["cycle"]
        window = eval_window(w, c, vdd)
        if window is None:
            failures += 1
            lines.append(f"{check['name']}: no EVAL")
            continue
        rise, clear = window
        got_dir = level_at(w, "diri", rise, vdd)
        changes = crossings(w["time"], w["diri"], vdd / 2, cycle_start(c), rise)
        if changes:
            margin = rise - changes[-1] if margin is None else min(margin, rise - changes[-1])
        late = crossings(w["time"], w["diri"], vdd / 2, rise, clear)
        moved += bool(late)
        got = registered(w, c, vdd)
        want = gen.expected_code(check, want_dir)
        problems = []
        if got_dir != want_dir:
            problems.append(f"DIR {got_dir} at EVAL, tracker rule {want_dir}")
        if late:
            problems.append("DIR moved while evaluating")
        if got != want:
            problems.append(f"got {got}, want {want}")
        if problems:
            failures += 1
            lines.append(f"{check['name']}: " + ", ".join(problems))
    if margin is None:
        raise SystemExit("DIR never changed before an EVAL, so the record cannot show the tracker working")
    figures = {"failures": failures, "conversions": count, "dir_moves_after_eval": moved,
               "dir_eval_margin_ns": margin * 1e9}
    return figures, lines


def main(path=None):
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = path or os.path.join(os.environ["SIGNOFF_DIR"], "tracker_cosim.dat")
    w = load(path, gen.TRACKER_SAVED)
    _, checks = gen.tracker_schedule()
    figures, lines = evaluate(w, vdd, checks)
    for line in lines:
        print(line)
    print(f"failures = {figures['failures']:d}")
    print(f"conversions = {figures['conversions']:d}")
    print(f"dir_moves_after_eval = {figures['dir_moves_after_eval']:d}")
    print(f"dir_eval_margin_ns = {figures['dir_eval_margin_ns']:.4f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
