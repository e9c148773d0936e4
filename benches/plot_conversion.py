#!/usr/bin/env python3
"""Prints and plots the codes of a whole-converter record against the sampled input."""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.conversion import DROPPED, evaluate, read_codes, read_record  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("png")
    parser.add_argument("--period", type=float, default=4e-9)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--vrefn", type=float, default=0.65)
    args = parser.parse_args()

    record = read_record(args.record)
    edges, codes = read_codes(record, args.vdd, args.period)
    figures = evaluate(record["time"], record["vin"], edges, codes, args.vrefn)
    instants = edges[DROPPED - 1:-1] + figures["sample_delay_ns"] * 1e-9
    vin = np.interp(instants, record["time"], record["vin"])
    kept = codes[DROPPED:]

    print("  t_ns    vin_V  code")
    for instant, level, code in zip(instants, vin, kept):
        print(f"{instant * 1e9:7.2f}  {level:.4f}  {code:4d}")
    for name, value in figures.items():
        print(f"{name} = {value}")

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(record["time"] * 1e9, (record["vin"] - args.vrefn) / 0.0125, lw=0.8,
              label="input (LSB above VREFN)")
    axis.step(instants * 1e9, kept, where="post", lw=0.8, label="code")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("code")
    axis.set_ylim(-1, 33)
    axis.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
