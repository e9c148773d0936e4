#!/usr/bin/env python3
"""Reads the encdelay bench's waveforms: latch-to-code delay, Z-to-EVAL margin and union codes."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "netlist"))
import gen_encoder as gen  # noqa: E402
from bubble import load, crossings, code_at, cycle_start, z_timing  # noqa: E402


def latch_edges(w, c, vdd):
    t0 = cycle_start(c)
    edges = []
    for k in range(1, 32):
        edges += crossings(w["time"], w[f"t{k}"], vdd / 2, t0, t0 + gen.PERIOD)
    return edges


def code_settled(w, c, vdd):
    """Time when the last B bit that rises in conversion c is within 10% of the rail, or None."""
    t0 = cycle_start(c)
    last = None
    for b in range(5):
        up = crossings(w["time"], w[f"b{b}"], 0.9 * vdd, t0, t0 + gen.PERIOD, +1)
        if up:
            last = max(last or up[-1], up[-1])
    return last


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = load("encdelay.dat")
    cycles, checks = gen.encdelay_schedule()
    if w["time"][-1] < cycle_start(len(cycles)) + 1.6e-9:
        raise SystemExit("encdelay.dat ends before the last code is registered")
    delay = delay_first = margin = None
    union = wrong = 0
    for check in checks:
        c = check["cycle"]
        got = code_at(w, cycle_start(c) + gen.PERIOD + 1.5e-9, vdd)
        _, m = z_timing(w, c, vdd)
        margin = m if margin is None else min(margin, m)
        if check["kind"] == "delay":
            if got != check["want"]:
                wrong += 1
                print(f"wrong code in {check['name']}: got {got}, want {check['want']}")
            edges = latch_edges(w, c, vdd)
            settled = code_settled(w, c, vdd)
            if not edges or settled is None:
                continue
            d, f = settled - max(edges), settled - min(edges)
            print(f"case {check['name']}: {d * 1e9:.3f} ns from the last latch edge")
            delay = d if delay is None else max(delay, d)
            delay_first = f if delay_first is None else max(delay_first, f)
        else:
            bad = got not in check["allowed"]
            if check["kind"] == "hung":
                t0 = cycle_start(c)
                k = 16
                before = code_at_node(w, f"t{k}", t0 + 0.05e-9, vdd)
                after = code_at_node(w, f"t{k}", t0 + gen.PERIOD - 0.05e-9, vdd)
                bad = bad or before != after
            union += bad
            print(f"case {check['name']}: code {got}" + (" (not allowed)" if bad else ""))
    if delay is None:
        raise SystemExit("no delay case produced a latch edge and a settled code")
    print(f"delay_ns = {delay * 1e9:.4f}")
    print(f"delay_first_ns = {delay_first * 1e9:.4f}")
    print(f"z_eval_margin_ns = {margin * 1e9:.4f}")
    print(f"union_codes = {union}")
    print(f"wrong_codes = {wrong}")


def code_at_node(w, name, time, vdd):
    import numpy as np
    i = np.searchsorted(w["time"], time)
    return int(w[name][i] > vdd / 2)


if __name__ == "__main__":
    main()
