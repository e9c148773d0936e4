#!/usr/bin/env python3
"""pf_tracker against the model's DIR, on the model's codes of a droop, a recovery and a bubbly ramp."""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "netlist"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import enc_logic  # noqa: E402
from icarus import BenchError, figures, simulate  # noqa: E402
from model.slope import Tracker  # noqa: E402

PERIOD_NS = 4.0
VREFN = 0.65
LSB = 0.0125
SEED = 7

SOURCES = ["benches/tb_pf_tracker.sv", "rtl/pf_tracker.sv"]


def thermometer(vin, bubble=False):
    """T[0..31] of the ideal ladder; a bubble clears the comparator just below the top one."""
    T = [0] + [int(vin > VREFN + k * LSB) for k in range(1, 32)]
    if bubble:
        top = max((k for k in range(1, 32) if T[k]), default=0)
        if top >= 2:
            T[top - 1] = 0
    return T


def droop(cycles, start_ns=10.3, high=1.0, depth=0.3, slope=0.125):
    """The rail falling at slope V/ns from high by depth, then holding, sampled each CLK."""
    t = np.arange(cycles) * PERIOD_NS
    return high - np.clip((t - start_ns) * slope, 0.0, depth)


def recovery(cycles, start_ns=6.7, low=0.7, height=0.3, slope=0.06):
    t = np.arange(cycles) * PERIOD_NS
    return low + np.clip((t - start_ns) * slope, 0.0, height)


def ramp(step_lsb, low=0.655, high=1.045):
    """Up from low to high and back, step_lsb LSB a conversion."""
    up = np.arange(low, high, step_lsb * LSB)
    return np.concatenate([up, up[::-1]])


def convert(vins, bubbles, resets):
    """Codes of the converter with DIR fed back from the model.

    The code of sample n is registered at edge n + 1 and reaches the tracker at edge n + 2, so
    sample n is encoded with the DIR of codes n - 2 and n - 3.
    """
    tracker = Tracker()
    codes = []
    for n, (vin, bubble, reset) in enumerate(zip(vins, bubbles, resets)):
        codes.append(enc_logic.encode(thermometer(vin, bubble), tracker.dir))
        if reset:
            tracker.reset()
        elif n >= 1:
            tracker.clock(codes[n - 1])
    return codes


def expected(codes, resets):
    """The model's DIR after each cycle, RSTN low on the cycles in resets."""
    tracker = Tracker()
    out = []
    for code, reset in zip(codes, resets):
        if reset:
            tracker.reset()
            out.append(tracker.dir)
        else:
            out.append(tracker.clock(code))
    return out


def stimulus():
    """(rstn, code, dir) a cycle: reset, droop, recovery, reset, then ramps with bubbles."""
    rng = np.random.default_rng(SEED)
    parts = []

    def add(vins, bubble_every=0, reset_cycles=0):
        vins = np.asarray(vins, dtype=float)
        bubbles = np.zeros(len(vins), dtype=bool)
        if bubble_every:
            bubbles[bubble_every - 1::bubble_every] = True
        resets = np.zeros(len(vins), dtype=bool)
        resets[:reset_cycles] = True
        parts.append((vins, bubbles, resets))

    add(np.full(3, 1.0), reset_cycles=2)
    add(droop(12))
    add(recovery(12))
    add(np.full(3, 0.86), reset_cycles=2)
    add(ramp(1.3), bubble_every=3)
    add(ramp(0.5), bubble_every=4)
    # dither of up to 0.4 LSB turns the slow ramp's holds into short reversals
    slow = ramp(0.5)
    add(slow + rng.uniform(-0.4, 0.4, len(slow)) * LSB, bubble_every=5)

    vins = np.concatenate([p[0] for p in parts])
    bubbles = np.concatenate([p[1] for p in parts])
    resets = np.concatenate([p[2] for p in parts])
    codes = convert(vins, bubbles, resets)
    dirs = expected(codes, resets)
    return [(int(not r), c, d) for r, c, d in zip(resets, codes, dirs)]


def write_vectors(path, vectors):
    with open(path, "w") as f:
        f.write("# pf_tracker vectors: rstn code dir, one CLK cycle a line\n")
        for rstn, code, dir in vectors:
            f.write(f"{rstn} {code} {dir}\n")


def read_vectors(path):
    """(rstn, code, dir) of each line; a missing, empty or garbled file raises BenchError."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    vectors = []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            try:
                rstn, code, dir = (int(x) for x in fields)
            except ValueError:
                raise BenchError(f"{path}:{number}: garbled line {line.strip()!r}")
            if rstn not in (0, 1) or dir not in (0, 1) or not 0 <= code <= 31:
                raise BenchError(f"{path}:{number}: value out of range {line.strip()!r}")
            vectors.append((rstn, code, dir))
    if not vectors:
        raise BenchError(f"{path}: no vectors")
    return vectors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/tracker_bench"))
    parser.add_argument("--vectors", help="replay this vector file instead of the model's")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)

    try:
        path = args.vectors
        if path is None:
            path = os.path.join(args.out, "tracker_vectors.txt")
            write_vectors(path, stimulus())
        vectors = read_vectors(path)
        sources = [os.path.join(ROOT, s) for s in SOURCES]
        text = simulate(sources, os.path.join(args.out, "tb_pf_tracker.vvp"),
                        [f"+vectors={os.path.abspath(path)}"], os.path.join(args.out, "vvp.log"))
        result = figures(text, ["cycles", "failures"])
        if result["cycles"] != len(vectors):
            raise BenchError(f"the testbench checked {result['cycles']} of {len(vectors)} cycles")
    except BenchError as err:
        print(f"tracker bench: {err}", file=sys.stderr)
        return 1

    rising = sum(d for _, _, d in vectors)
    print(f"vectors: {len(vectors)} cycles, {len(vectors) - rising} with DIR falling")
    print(f"cycles = {result['cycles']}")
    print(f"failures = {result['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
