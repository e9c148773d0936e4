#!/usr/bin/env python3
"""Model against transistors on the maximum DNL of the 31 trimmed thresholds, one mismatch sample."""

import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import trim  # noqa: E402
import trim_search as ts  # noqa: E402
from model import agreement  # noqa: E402

MV = 1e-3


def compare(results, vrefn, vrefp):
    """Figures of the model's prediction against the transistors' trim."""
    if len(results) != trim.SLICES:
        raise ts.SearchError(f"{len(results)} slice results, not {trim.SLICES}")
    lsb = (vrefp - vrefn) / (trim.SLICES + 1)
    slices = sorted(results)
    ideals = {k: results[k].ideal for k in slices}
    lines = {k: agreement.trim_line(results[k].before, results[k].step) for k in slices}
    predicted = agreement.predict(ideals, lines, trim.SPAN, trim.NEAR_SPAN, trim.RESOLUTION,
                                  trim.BEFORE_RESOLUTION, trim.WIDENINGS)

    measured_dnl = agreement.max_dnl([results[k].after for k in slices], lsb)
    model_dnl = agreement.max_dnl([predicted[k].after for k in slices], lsb)
    worst_slice, worst = ts.worst({k: predicted[k].after - results[k].after for k in slices})
    return {
        "dnl_max_transistor_lsb": measured_dnl,
        "dnl_max_model_lsb": model_dnl,
        "dnl_diff_lsb": abs(model_dnl - measured_dnl),
        "codes_equal": sum(predicted[k].code == results[k].code for k in slices),
        "threshold_diff_worst_mv": abs(worst) / MV,
        "threshold_diff_worst_slice": worst_slice,
    }


def main():
    env = os.environ
    workdir, vdd, vrefn, vrefp = trim.corner_settings(env)

    started = time.time()
    try:
        results, rounds = trim.search_all(workdir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                          vdd, vrefn, vrefp)
        values = compare(results, vrefn, vrefp)
    except (ts.SearchError, ValueError) as error:
        print(f"agreement failed: {error}", file=sys.stderr)
        return 1
    children = os.times()

    for k in sorted(results):
        print(f"slice{k}_code = {results[k].code}")
        print(f"slice{k}_after_mv = {(results[k].after - results[k].ideal) / MV:.4f}")
    for name, value in values.items():
        print(f"{name} = {trim.format_value(value)}")
    print(f"rounds = {rounds}")
    print(f"ngspice_cpu_s = {children.children_user + children.children_system:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
