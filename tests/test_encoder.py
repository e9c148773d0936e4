"""Encoder logic reference and the bubble and encdelay measurements."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "netlist"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bubble as bubble_post  # noqa: E402
import encdelay as encdelay_post  # noqa: E402
import enc_logic as logic  # noqa: E402
import gen_encoder as gen  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2
STEP = 5e-12
EDGE = 20e-12
B_EDGE = 100e-12


# logic reference

def test_clean_codes_and_single_bubbles():
    assert logic.check(True) == (64, 60)
    assert logic.check(False) == (64, 30)


def test_one_zero_anywhere_codes_24_and_25():
    assert logic.one_zero(24, 1) == (23, 23)
    assert logic.one_zero(24, 0) == (22, 23)
    assert logic.one_zero(25, 1) == (24, 24)
    assert logic.one_zero(25, 0) == (24, 24)
    assert logic.one_zero(24, 1, False) == (12, 23)
    assert logic.one_zero(25, 1, False) == (18, 24)


def test_rom_lines():
    assert logic.z_lines(logic.correct(logic.thermometer(16), 1))[1:] == [int(i == 16) for i in range(1, 32)]
    assert logic.encode(logic.thermometer(21), 0) == 21
    assert [logic.trailing_zeros(i) for i in (1, 2, 12, 16, 24)] == [0, 1, 2, 4, 3]


def test_slope_rule_on_one_bubble():
    # top 20, zero at 19: rising reads 20, falling 18
    assert logic.encode(logic.bubble(20), 1) == 20
    assert logic.encode(logic.bubble(20), 0) == 18
    # odd top 21 needs no correction cell
    assert logic.encode(logic.bubble(21), 1) == 21
    assert logic.encode(logic.bubble(21), 0) == 19


def test_bubble_schedule_from_top_down():
    cycles, checks = gen.bubble_schedule()
    assert len(checks) == 60
    assert len(cycles) == 62
    assert checks[0]["name"] == "top31_dir1" and checks[-1]["name"] == "top2_dir0"
    assert [c["want"] for c in checks[:4]] == [31, 29, 30, 28]


# synthetic waveforms

def ramp(t, start, width, height):
    return height * np.clip((t - start) / width, 0.0, 1.0)


def synth(events, D=1):
    """Waveforms for conversions given as dicts of code and edge times after CLK rises.

    t_T, t_Z, t_eval and t_B are the starts of 20 ps ramps (100 ps for B); t_T_taps overrides
    t_T for single taps, z_glitch adds a Z1 pulse at that time.
    """
    n = len(events)
    t = np.arange(0.0, (gen.WARMUP + n + 1) * gen.PERIOD + 2e-9, STEP)
    w = {"time": t}
    for name in gen.SAVED:
        w[name] = np.zeros_like(t)
    prev_T, prev_Z = logic.thermometer(0), [0] * 32
    for c, ev in enumerate(events):
        t0 = (gen.WARMUP + c) * gen.PERIOD
        T = logic.thermometer(ev["code"])
        Z = logic.z_lines(logic.correct(T, D))
        for k in range(1, 32):
            start = t0 + ev.get("t_T_taps", {}).get(k, ev["t_T"])
            w[f"t{k}"] += ramp(t, start, EDGE, (T[k] - prev_T[k]) * VDD)
            w[f"z{k}"] += ramp(t, t0 + ev["t_Z"], EDGE, (Z[k] - prev_Z[k]) * VDD)
        if "z_glitch" in ev:
            w["z1"] += ramp(t, t0 + ev["z_glitch"], EDGE, VDD) - ramp(t, t0 + ev["z_glitch"] + 0.1e-9, EDGE, VDD)
        w["pre"] += ramp(t, t0 + ev.get("t_pre", 0.4e-9), EDGE, VDD) - ramp(t, t0 + ev.get("t_pre", 0.4e-9) + 0.5e-9, EDGE, VDD)
        if "t_eval" in ev:
            w["eval"] += ramp(t, t0 + ev["t_eval"], EDGE, VDD) - ramp(t, t0 + gen.PERIOD + 0.3e-9, EDGE, VDD)
        for b in range(5):
            bit = (ev["code"] >> b) & 1
            w[f"b{b}"] += bit * (ramp(t, t0 + ev["t_B"], B_EDGE, VDD)
                                 - ramp(t, t0 + gen.PERIOD + 0.3e-9, EDGE, VDD))
        prev_T, prev_Z = T, Z

    # register: D takes the previous conversion's code just after each CLK rise
    registered = [0] + [ev["code"] for ev in events]
    for c in range(1, n + 1):
        t0 = (gen.WARMUP + c) * gen.PERIOD
        for b in range(5):
            step = ((registered[c] >> b) & 1) - ((registered[c - 1] >> b) & 1)
            w[f"d{b}"] += ramp(t, t0 + 0.1e-9, EDGE, step * VDD)
    return w


def base_event(code, **kw):
    ev = {"code": code, "t_T": 1.0e-9, "t_Z": 1.2e-9, "t_eval": 1.5e-9, "t_B": 1.8e-9}
    ev.update(kw)
    return ev


def test_synth_register_reads_each_code():
    codes = [3, 17, 30, 0, 31]
    w = synth([base_event(k) for k in codes])
    assert [bubble_post.registered(w, c, VDD) for c in range(len(codes))] == codes


# bubble measurement

def checks_for(codes, wants):
    return [{"cycle": c, "want": want, "name": f"case{c}", "low": None}
            for c, want in enumerate(wants) if want is not None]


def test_bubble_known_answer():
    codes = [31, 29, 30]
    w = synth([base_event(k) for k in codes])
    figures, lines = bubble_post.evaluate(w, VDD, codes, checks_for(codes, [31, 29, 28]))
    assert figures["correct_cases"] == 2
    assert figures["z_moves_after_eval"] == 0
    assert figures["z_eval_margin_ns"] == pytest.approx(0.3, abs=1e-6)
    assert figures["pre_eval_gap_ns"] == pytest.approx(0.6, abs=1e-6)
    assert lines == ["miss case2: got 30, want 28"]


def test_bubble_pre_gap_in_both_orders_and_overlap_fails():
    late = base_event(7, t_pre=0.8e-9)
    early = base_event(8)
    for order in ([late, early], [early, late]):
        codes = [ev["code"] for ev in order]
        figures, _ = bubble_post.evaluate(synth(order), VDD, codes, checks_for(codes, codes))
        assert figures["pre_eval_gap_ns"] == pytest.approx(0.2, abs=1e-6)
    codes = [7, 8]
    overlap = [base_event(7), base_event(8, t_pre=1.2e-9)]
    with pytest.raises(SystemExit):
        bubble_post.evaluate(synth(overlap), VDD, codes, checks_for(codes, codes))


def test_bubble_z_after_eval_and_margin_in_both_orders():
    late = base_event(16, t_Z=1.4e-9, z_glitch=2.0e-9)
    early = base_event(20, t_Z=1.0e-9)
    for order in ([late, early], [early, late]):
        codes = [ev["code"] for ev in order]
        figures, _ = bubble_post.evaluate(synth(order), VDD, codes, checks_for(codes, codes))
        assert figures["z_moves_after_eval"] == 1
        assert figures["z_eval_margin_ns"] == pytest.approx(0.1, abs=1e-6)


def test_bubble_missing_eval_counts_as_move():
    codes = [5, 6]
    events = [base_event(5), base_event(6)]
    del events[1]["t_eval"]
    figures, _ = bubble_post.evaluate(synth(events), VDD, codes, checks_for(codes, codes))
    assert figures["z_moves_after_eval"] == 1
    assert figures["z_eval_margin_ns"] < 0


def test_bubble_short_record_fails():
    codes = [5, 6]
    w = synth([base_event(k) for k in codes])
    keep = w["time"] < (gen.WARMUP + 2) * gen.PERIOD
    w = {k: v[keep] for k, v in w.items()}
    with pytest.raises(SystemExit):
        bubble_post.evaluate(w, VDD, codes, checks_for(codes, codes))


# encdelay measurement

def delay_checks(codes, kinds):
    out = []
    for c, (code, kind) in enumerate(zip(codes, kinds)):
        if kind:
            out.append({"cycle": c, "name": f"case{c}", "kind": kind, "want": code,
                        "allowed": (code, code - 1), "hung": 16 if kind == "hung" else None})
    return out


def test_encdelay_known_answer():
    # last T edge at 1.01 ns, B at 90% at 1.89 ns: 0.88 ns; first edge 0.2 ns earlier
    events = [base_event(7), base_event(24, t_T_taps={8: 0.8e-9})]
    codes = [7, 24]
    figures, _ = encdelay_post.evaluate(synth(events), VDD, codes, delay_checks(codes, [None, "delay"]))
    assert figures["delay_ns"] == pytest.approx(0.88, abs=1e-6)
    assert figures["delay_first_ns"] == pytest.approx(1.08, abs=1e-6)
    assert figures["z_eval_margin_ns"] == pytest.approx(0.3, abs=1e-6)
    assert figures["union_codes"] == 0 and figures["wrong_codes"] == 0


def test_encdelay_worst_in_both_orders():
    slow = base_event(16, t_B=2.2e-9, t_eval=1.3e-9)
    fast = base_event(15, t_B=1.6e-9)
    for order in ([slow, fast], [fast, slow]):
        codes = [ev["code"] for ev in order]
        figures, _ = encdelay_post.evaluate(synth(order), VDD, codes, delay_checks(codes, ["delay", "delay"]))
        assert figures["delay_ns"] == pytest.approx(1.28, abs=1e-6)
        assert figures["z_eval_margin_ns"] == pytest.approx(0.1, abs=1e-6)


def test_encdelay_union_and_hung_latch():
    # a late tap 16 that ends in the union 31, then a hung tap 16 whose T moves
    events = [base_event(15), base_event(31), base_event(15), base_event(16)]
    codes = [15, 31, 15, 16]
    checks = delay_checks(codes, ["delay", "late", None, "hung"])
    checks[1]["allowed"] = (16, 15)
    checks[2]["allowed"] = (16, 15)
    figures, lines = encdelay_post.evaluate(synth(events), VDD, codes, checks)
    assert figures["union_codes"] == 2
    assert "case case1: code 31 (not allowed)" in lines


def test_encdelay_missing_code_fails():
    events = [base_event(7), base_event(24)]
    codes = [7, 24]
    w = synth(events)
    for b in range(5):
        w[f"b{b}"][:] = 0.0
    with pytest.raises(SystemExit):
        encdelay_post.evaluate(w, VDD, codes, delay_checks(codes, [None, "delay"]))


# waveform files

def write_wrdata(path, w, names):
    cols = ["time"] + names
    with open(path, "w") as f:
        f.write(" ".join(["time"] + [gen.probe(n) for n in names]) + "\n")
        for i in range(len(w["time"])):
            f.write(" ".join(f"{w[c][i]:.6e}" for c in cols) + "\n")


def test_load_round_trip(tmp_path):
    w = synth([base_event(9), base_event(10)])
    path = tmp_path / "bubble.dat"
    write_wrdata(path, {k: v[::40] for k, v in w.items()}, gen.SAVED)
    back = bubble_post.load(str(path))
    assert set(back) == {"time", *gen.SAVED}
    assert back["eval"][-1] == pytest.approx(w["eval"][::40][-1])


@pytest.mark.parametrize("name", ["enc_wrdata_garbled.dat", "enc_wrdata_missing_vector.dat",
                                  "enc_wrdata_short.dat", "enc_wrdata_absent.dat"])
def test_load_rejects_bad_files(name):
    with pytest.raises(SystemExit):
        bubble_post.load(os.path.join(CASES, name))


def test_swapped_neighbours_lose_bubbles():
    # T[K-1] and T[K+1] traded inside the K = 2 to 28 cells, as the planted fault does
    def swapped(T, D):
        Y = logic.correct(T, D)
        t = list(T) + [0] * 3
        for k in range(2, 29, 2):
            x1, x3, x4, x5 = t[k], t[k + 1], t[k - 1], t[k + 3]
            Y[k] = (x1 & x3) | (x4 & (x1 | x5)) | (D & (x1 ^ x4))
        return Y
    hits = sum(logic.rom(logic.z_lines(swapped(logic.bubble(top), D))) == want
               for top, D, want in logic.bubble_cases())
    assert hits == 47
