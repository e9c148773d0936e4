"""The model's trim against the transistors' own, for one mismatch sample."""

import numpy as np

from model.thresholds import CODES, MID_CODE, ParameterError, dnl_inl, trim


def equal_steps(step):
    """Shift of every trim code from 1000, one equal step a code.

    The mirror array moves the threshold by (ID/gm)·ln(C_A/C_B), which is close to linear in
    the code over the array's range, so the model takes each slice's step at the code that
    the transistors' search found as the step of every code.
    """
    if not np.isfinite(step) or step <= 0:
        raise ParameterError(f"trim step must be positive, not {step!r}")
    return step * (np.arange(CODES) - MID_CODE)


def predict(untrimmed, steps, targets, vrefn, vrefp):
    """Thresholds and codes that the trim search finds on the model's slices."""
    offsets = np.array([equal_steps(step) for step in steps])
    return trim(untrimmed, offsets, targets, vrefn, vrefp)


def max_dnl(thresholds, vrefn, vrefp):
    """Largest |DNL| of codes 1 to 30, in LSB."""
    widths, _ = dnl_inl(thresholds, vrefn, vrefp)
    return float(np.max(np.abs(widths)))
