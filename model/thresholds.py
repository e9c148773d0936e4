"""Comparator thresholds: ladder taps, slice offsets and the 4-bit offset-binary trim."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "netlist"))

import trim as trim_bench  # noqa: E402
import trim_search as ts  # noqa: E402

SLICES = 31
UNITS = 32
BITS = ts.BITS
CODES = ts.CODES
MID_CODE = ts.MID_CODE

# 32 rppd units of about 50 ohm, each reference fed through 10 ohm
REFERENCE_OHMS = 10.0
UNIT_OHMS = 1597.0 / 32


class ParameterError(Exception):
    pass


def lsb(vrefn, vrefp):
    return (vrefp - vrefn) / UNITS


def ideal_thresholds(vrefn, vrefp):
    """vrefn + k LSB for k = 1..31, the levels the trim aims at."""
    return vrefn + lsb(vrefn, vrefp) * np.arange(1, SLICES + 1)


def ladder_taps(vrefn, vrefp, unit_ohms=UNIT_OHMS, reference_ohms=REFERENCE_OHMS):
    """Tap voltages of the loaded-free ladder, compressed by the two reference feeds."""
    k = np.arange(1, SLICES + 1)
    total = 2 * reference_ohms + UNITS * unit_ohms
    return vrefn + (vrefp - vrefn) * (reference_ohms + k * unit_ohms) / total


def interpolate(taps, values):
    """Values at taps 1..31, linear in the tap number between the simulated taps."""
    taps = np.asarray(taps, dtype=float)
    values = np.asarray(values, dtype=float)
    if taps.ndim != 1 or len(taps) < 2 or values.shape[0] != len(taps):
        raise ParameterError("interpolation needs at least two taps, one value each")
    if np.any(np.diff(taps) <= 0):
        raise ParameterError("taps must rise")
    if not np.all(np.isfinite(values)):
        raise ParameterError("non-finite value to interpolate")
    k = np.arange(1, SLICES + 1)
    if values.ndim == 1:
        return np.interp(k, taps, values)
    return np.stack([np.interp(k, taps, column) for column in values.T], axis=1)


def bits(code):
    return np.array([(code >> bit) & 1 for bit in range(BITS)], dtype=float)


def bit_steps(thresholds_by_code):
    """Threshold shift of each trim bit, from code 1000 and its four single-bit neighbours.

    thresholds_by_code maps code to threshold. Bit 3 is the step from 0000 to 1000, the others
    the step from 1000 to 1000 with that bit set.
    """
    needed = (MID_CODE, 0, MID_CODE | 1, MID_CODE | 2, MID_CODE | 4)
    missing = [code for code in needed if code not in thresholds_by_code]
    if missing:
        raise ParameterError(f"no threshold at codes {', '.join(format(c, '04b') for c in missing)}")
    mid = thresholds_by_code[MID_CODE]
    steps = np.array([thresholds_by_code[MID_CODE | 1] - mid,
                      thresholds_by_code[MID_CODE | 2] - mid,
                      thresholds_by_code[MID_CODE | 4] - mid,
                      mid - thresholds_by_code[0]])
    if not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise ParameterError(f"trim steps must be positive, got {np.round(steps * 1e3, 3)} mV")
    return steps


def code_offsets(steps):
    """Threshold of every code against code 1000, with the bits adding up."""
    steps = np.asarray(steps, dtype=float)
    middle = bits(MID_CODE)
    return np.array([[float(np.dot(bits(code) - middle, row)) for code in range(CODES)]
                     for row in np.atleast_2d(steps)])


# trim search on the model, with the trim bench's windows and resolutions

def trim(untrimmed, offsets, targets=None, vrefn=0.65, vrefp=1.05):
    """Trimmed thresholds and codes from the search of benches/trim_search.py, run on the model.

    untrimmed holds each slice's threshold at code 1000, offsets[k][code] the shift of code from
    1000 for slice k, and targets the ideal thresholds (vrefn + k LSB when not given). The
    comparator of the model calls the input above its threshold when it is strictly above.
    """
    untrimmed = np.asarray(untrimmed, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if targets is None:
        targets = ideal_thresholds(vrefn, vrefp)
    targets = np.asarray(targets, dtype=float)
    if offsets.shape != (len(untrimmed), CODES) or len(targets) != len(untrimmed):
        raise ParameterError("one untrimmed threshold, one target and 16 code offsets a slice")

    def threshold(k, code):
        return untrimmed[k] + offsets[k][code]

    settings = (trim_bench.SPAN, trim_bench.NEAR_SPAN, trim_bench.RESOLUTION,
                trim_bench.BEFORE_RESOLUTION, trim_bench.WIDENINGS)
    searches = {k: ts.trim_slice(targets[k], True, *settings) for k in range(len(untrimmed))}

    def simulate(requests):
        return {k: bool(vin > threshold(k, code)) for k, (code, vin) in requests.items()}

    results, _ = ts.run_lockstep(searches, simulate, max_rounds=trim_bench.MAX_ROUNDS)
    codes = np.array([results[k].code for k in range(len(untrimmed))])
    return np.array([threshold(k, codes[k]) for k in range(len(untrimmed))]), codes


def at_codes(untrimmed, offsets, codes):
    """Thresholds of the slices at given codes."""
    offsets = np.asarray(offsets, dtype=float)
    return np.asarray(untrimmed, dtype=float) + offsets[np.arange(len(codes)), np.asarray(codes)]


def dnl_inl(thresholds, vrefn=0.65, vrefp=1.05):
    """DNL of codes 1..30 and INL of the 31 thresholds, in LSB, against the ideal thresholds."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (SLICES,) or not np.all(np.isfinite(thresholds)):
        raise ParameterError(f"need {SLICES} finite thresholds")
    step = lsb(vrefn, vrefp)
    dnl = np.diff(thresholds) / step - 1
    inl = (thresholds - ideal_thresholds(vrefn, vrefp)) / step
    return dnl, inl
