#!/usr/bin/env python3
"""Reads the encdelay bench's waveforms: latch-to-code delay, Z-to-EVAL margin and union codes."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "netlist"))
import gen_encoder as gen  # noqa: E402
from bubble import crossings, cycle_start, level_at, post, registered, z_timing  # noqa: E402


def latch_edges(w, c, vdd):
    t0 = cycle_start(c)
    edges = []
    for k in range(1, 32):
        edges += crossings(w["time"], w[f"t{k}"], vdd / 2, t0, t0 + gen.PERIOD)
    return edges


def code_settled(w, c, vdd):
    """Time when the last B bit that rises in conversion c is within 10% of the rail, or None.

    Bit lines are precharged, so B only rises while evaluating and a bit that stays low is
    settled from the start.
    """
    t0 = cycle_start(c)
    last = None
    for b in range(5):
        up = crossings(w["time"], w[f"b{b}"], 0.9 * vdd, t0, t0 + gen.PERIOD, +1)
        if up:
            last = up[-1] if last is None else max(last, up[-1])
    return last


def evaluate(w, vdd, cycles, checks):
    """Figures and report lines for the encdelay cases in checks."""
    if w["time"][-1] < cycle_start(len(cycles)) + 1.6e-9:
        raise SystemExit("the waveforms end before the last code is registered")
    lines = []
    delay = delay_first = margin = None
    union = wrong = 0
    for check in checks:
        c = check["cycle"]
        t0 = cycle_start(c)
        got = registered(w, c, vdd)
        _, m = z_timing(w, c, vdd)
        margin = m if margin is None else min(margin, m)
        if check["kind"] == "delay":
            if got != check["want"]:
                wrong += 1
                lines.append(f"wrong code in {check['name']}: got {got}, want {check['want']}")
            edges = latch_edges(w, c, vdd)
            settled = code_settled(w, c, vdd)
            if not edges:
                raise SystemExit(f"{check['name']}: no latch edge")
            if settled is None:
                if check["want"] != 0:
                    raise SystemExit(f"{check['name']}: no B bit settled for code {check['want']}")
                lines.append(f"case {check['name']}: code 0, no bit line discharges")
                continue
            d, f = settled - max(edges), settled - min(edges)
            lines.append(f"case {check['name']}: {d * 1e9:.3f} ns from the last latch edge, "
                         f"{f * 1e9:.3f} ns from the first")
            delay = d if delay is None else max(delay, d)
            delay_first = f if delay_first is None else max(delay_first, f)
        else:
            bad = got not in check["allowed"]
            if check["kind"] == "hung":
                k = check["hung"]
                bad = bad or level_at(w, f"t{k}", t0 + 0.05e-9, vdd) != \
                    level_at(w, f"t{k}", t0 + gen.PERIOD - 0.05e-9, vdd)
            union += bad
            lines.append(f"case {check['name']}: code {got}" + (" (not allowed)" if bad else ""))
    if delay is None:
        raise SystemExit("no delay case produced a latch edge and a settled code")
    figures = {"delay_ns": delay * 1e9, "delay_first_ns": delay_first * 1e9,
               "z_eval_margin_ns": margin * 1e9, "union_codes": union, "wrong_codes": wrong}
    return figures, lines


def main():
    post("encdelay.dat", gen.encdelay_schedule, evaluate,
         {"delay_ns": ".4f", "delay_first_ns": ".4f", "z_eval_margin_ns": ".4f",
          "union_codes": "d", "wrong_codes": "d"})


if __name__ == "__main__":
    main()
