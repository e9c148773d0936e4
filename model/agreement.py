"""The model's trim against the transistors' own, for one mismatch sample."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trim_search as ts  # noqa: E402


@dataclass
class Prediction:
    code: int
    after: float


def trim_line(before, step, rising=True):
    """Threshold against code: the untrimmed threshold at mid-scale and one equal step a code.

    The mirror array moves the threshold by (ID/gm)·ln(C_A/C_B), which is close to linear in
    the code over the array's range, so the model takes each slice's step at the code that
    the transistors' search found as the step of every code.
    """
    if step <= 0:
        raise ts.SearchError(f"trim step must be positive, not {step!r}")
    sign = 1 if rising else -1

    def threshold(code):
        if not 0 <= code < ts.CODES:
            raise ts.SearchError(f"no trim code {code}")
        return before + sign * step * (code - ts.MID_CODE)

    return threshold


def predict(ideals, lines, span, near_span, resolution, before_resolution, widenings, rising=True):
    """Runs the transistors' trim search on the model's thresholds; returns {slice: Prediction}."""
    searches = {k: ts.trim_slice(ideals[k], rising, span, near_span, resolution, before_resolution,
                                 widenings)
                for k in ideals}

    def simulate(requests):
        return {k: vin > lines[k](code) for k, (code, vin) in requests.items()}

    results, _ = ts.run_lockstep(searches, simulate)
    return {k: Prediction(code=r.code, after=r.after) for k, r in results.items()}


def dnl(thresholds, lsb):
    """Widths of codes 1 to 30 from the 31 thresholds, less one LSB, in LSB."""
    levels = np.asarray(thresholds, dtype=float)
    if levels.ndim != 1 or len(levels) < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("thresholds must be a list of at least two finite values")
    if lsb <= 0:
        raise ValueError("LSB must be positive")
    return np.diff(levels) / lsb - 1


def max_dnl(thresholds, lsb):
    return float(np.max(np.abs(dnl(thresholds, lsb))))
