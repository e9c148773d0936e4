#!/usr/bin/env python3
"""Reads the bubble bench's waveforms and checks each registered code against the slope rule."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "netlist"))
import gen_encoder as gen  # noqa: E402


def load(path, saved=gen.SAVED):
    """Columns of a wrdata file by vector name, lower case and without v(...) or the xenc. prefix."""
    if not os.path.exists(path):
        raise SystemExit(f"{path}: missing")
    with open(path) as f:
        names = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as err:
            raise SystemExit(f"{path}: unreadable row ({err})")
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: values that are not numbers")
    cols = {}
    for k, n in enumerate(names):
        n = n.lower()
        if n.startswith("v(") and n.endswith(")"):
            n = n[2:-1]
        cols[n.split(".")[-1]] = data[:, k]
    missing = [s for s in ["time"] + saved if s not in cols]
    if missing:
        raise SystemExit(f"{path}: missing vectors {missing}")
    # wrdata's five digits can repeat a time stamp, but never step back
    if np.any(np.diff(cols["time"]) < 0):
        raise SystemExit(f"{path}: time steps back")
    return cols


def crossings(t, v, level, start, stop, direction=0):
    """Times where v crosses level inside [start, stop]; direction +1 rising, -1 falling, 0 both."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        rising = above[i + 1]
        if direction and (rising != (direction > 0)):
            continue
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if start <= tc <= stop:
            out.append(tc)
    return out


def level_at(w, name, time, vdd):
    """Logic level of one vector at a time inside the record."""
    if time > w["time"][-1]:
        raise SystemExit(f"no data at {time * 1e9:.3f} ns")
    i = np.searchsorted(w["time"], time)
    return int(w[name][i] > vdd / 2)


def code_at(w, time, vdd):
    return sum(level_at(w, f"d{b}", time, vdd) << b for b in range(5))


def cycle_start(c):
    return (gen.WARMUP + c) * gen.PERIOD


def registered(w, c, vdd):
    """The code of conversion c, read from the register after the next CLK rise."""
    return code_at(w, cycle_start(c) + gen.PERIOD + 1.5e-9, vdd)


def eval_window(w, c, vdd):
    """EVAL rise in conversion c and the end of its window, or None.

    The window ends at the register's capture (CLK rising) or at an earlier clear of EVAL,
    since the next DIR and the next latches may move Z after the capture.
    """
    t0 = cycle_start(c)
    up = crossings(w["time"], w["eval"], vdd / 2, t0, t0 + gen.PERIOD, +1)
    if not up:
        return None
    down = crossings(w["time"], w["eval"], vdd / 2, up[0], t0 + gen.PERIOD, -1)
    return up[0], (down[0] if down else t0 + gen.PERIOD)


def z_timing(w, c, vdd):
    """(Z crossings after EVAL, EVAL rise minus last Z crossing) for conversion c.

    A conversion without an EVAL rise counts as one move and a margin of minus one period.
    """
    t0 = cycle_start(c)
    window = eval_window(w, c, vdd)
    if window is None:
        return 1, -gen.PERIOD
    rise, clear = window
    moves, last = 0, t0
    for i in range(1, 32):
        z = w[f"z{i}"]
        moves += len(crossings(w["time"], z, vdd / 2, rise, clear))
        before = crossings(w["time"], z, vdd / 2, t0, rise)
        if before:
            last = max(last, before[-1])
    return moves, rise - last


def pre_gap(w, c, vdd):
    """EVAL rise minus the end of the PRE pulse before it in conversion c, or None."""
    window = eval_window(w, c, vdd)
    if window is None:
        return None
    ends = crossings(w["time"], w["pre"], vdd / 2, cycle_start(c), window[0], -1)
    return window[0] - ends[-1] if ends else None


def evaluate(w, vdd, cycles, checks):
    """Figures and report lines for the bubble cases in checks."""
    if w["time"][-1] < cycle_start(len(cycles)) + 1.6e-9:
        raise SystemExit("the waveforms end before the last code is registered")
    lines = []
    correct = moved = 0
    margin = gap = None
    for check in checks:
        c = check["cycle"]
        got = registered(w, c, vdd)
        moves, m = z_timing(w, c, vdd)
        margin = m if margin is None else min(margin, m)
        if eval_window(w, c, vdd) is not None:
            g = pre_gap(w, c, vdd)
            if g is None:
                raise SystemExit(f"{check['name']}: no PRE pulse ends before EVAL rises")
            gap = g if gap is None else min(gap, g)
        moved += moves > 0
        if got == check["want"]:
            correct += 1
        else:
            lines.append(f"miss {check['name']}: got {got}, want {check['want']}")
        if moves:
            lines.append(f"z moved after EVAL in {check['name']}")
    if margin is None or gap is None:
        raise SystemExit("no bubble case with an EVAL to check")
    figures = {"correct_cases": correct, "z_moves_after_eval": moved, "z_eval_margin_ns": margin * 1e9,
               "pre_eval_gap_ns": gap * 1e9}
    return figures, lines


def post(record, schedule, evaluate, formats):
    """Reads SIGNOFF_DIR/record, evaluates the schedule's cases and prints lines and figures."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = load(os.path.join(os.environ["SIGNOFF_DIR"], record))
    cycles, checks = schedule()
    figures, lines = evaluate(w, vdd, cycles, checks)
    for line in lines:
        print(line)
    for name, form in formats.items():
        print(f"{name} = {figures[name]:{form}}")


def main():
    post("bubble.dat", gen.bubble_schedule, evaluate,
         {"correct_cases": "d", "z_moves_after_eval": "d", "z_eval_margin_ns": ".4f",
          "pre_eval_gap_ns": ".4f"})


if __name__ == "__main__":
    main()
