#!/usr/bin/env python3
"""Model against transistors on the maximum DNL of the 31 trimmed thresholds, one mismatch sample."""

import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import trim  # noqa: E402
import trim_search as ts  # noqa: E402
from model import agreement  # noqa: E402
from model.thresholds import ParameterError  # noqa: E402

MV = 1e-3


def compare(results, vrefn, vrefp):
    """Figures of the model's prediction against the transistors' trim."""
    if len(results) != trim.SLICES:
        raise ts.SearchError(f"{len(results)} slice results, not {trim.SLICES}")
    slices = sorted(results)
    predicted, codes = agreement.predict([results[k].before for k in slices],
                                         [results[k].step for k in slices],
                                         [results[k].ideal for k in slices], vrefn, vrefp)
    measured = np.array([results[k].after for k in slices])

    measured_dnl = agreement.max_dnl(measured, vrefn, vrefp)
    model_dnl = agreement.max_dnl(predicted, vrefn, vrefp)
    differences = dict(zip(slices, predicted - measured))
    worst_slice, worst = ts.worst(differences)
    return {
        "dnl_max_transistor_lsb": measured_dnl,
        "dnl_max_model_lsb": model_dnl,
        "dnl_diff_lsb": abs(model_dnl - measured_dnl),
        "codes_equal": int(sum(code == results[k].code for k, code in zip(slices, codes))),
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
    except (ts.SearchError, ParameterError) as error:
        print(f"agreement failed: {error}", file=sys.stderr)
        return 1
    slice_values = {}
    for k in sorted(results):
        slice_values[f"slice{k}_code"] = results[k].code
        slice_values[f"slice{k}_residual_mv"] = results[k].residual / MV
    trim.print_figures(slice_values | values, rounds, started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
