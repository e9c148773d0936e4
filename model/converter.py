"""Behavioural model of the converter: sampling, hold node, comparators, encoder and spectrum."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "netlist"))
sys.path.insert(0, str(ROOT))

import enc_logic  # noqa: E402
from model import thresholds as th  # noqa: E402
from model.slope import track  # noqa: E402

ParameterError = th.ParameterError

PERIOD = 4e-9
AMPLITUDE_DBFS = -0.5
SEED = 1

# records: 4096 points with 1637 cycles (near 0.4 fs), and the transistor sine bench's 51 of 128
LONG_RECORD = (4096, 1637)
SHORT_RECORD = (128, 51)

# The transistor benches' clock source rises at 1 ns with a 50 ps edge.
FIRST_EDGE = 1.025e-9


@dataclass
class Converter:
    vrefn: float
    vrefp: float
    thresholds: np.ndarray        # at the kept trim codes, latch last at 0
    shift: np.ndarray             # added to a threshold while its latch holds 1
    delay_rise: np.ndarray        # sampling instant against the mean over the taps
    delay_fall: np.ndarray
    memory_levels: np.ndarray
    memory_fractions: np.ndarray
    undecided_below: np.ndarray   # overdrive under which a comparator is still open when CLK falls
    noise: float                  # input-referred sigma of one decision
    sample_delay: float = 0.0     # mean sampling instant after the clock source's edge

    def convert(self, signal, slope, times, seed=SEED):
        """Codes for the sampling instants times; signal(t) and slope(t) describe VIN."""
        rng = np.random.default_rng(seed)
        latch = np.zeros(th.SLICES)
        held = None
        codes = []
        start = None
        for n, instant in enumerate(times):
            # aperture, each tap at its own instant for the slope's sign
            delays = self.delay_rise if slope(instant) >= 0 else self.delay_fall
            sampled = signal(instant + delays)

            # hold node keeps part of the previous sample
            if held is None:
                held = sampled
            else:
                fraction = np.interp(sampled, self.memory_levels, self.memory_fractions)
                held = sampled + fraction * (held - sampled)

            # comparators, the threshold following the latch's last decision
            overdrive = held - (self.thresholds + self.shift * latch)
            overdrive = overdrive - self.noise * rng.standard_normal(th.SLICES)
            decided = np.abs(overdrive) >= self.undecided_below
            latch = np.where(decided, overdrive > 0, latch).astype(float)

            # Encoder. D changes just after CLK and the tracker compares it on the next edge, so
            # the code of cycle n sees DIR from codes n-2 and n-3. The tracker is given the codes
            # from the one before the last change it has seen, which sets DIR as the whole
            # record would.
            direction = 1
            if n >= 2:
                if n >= 3 and codes[n - 2] != codes[n - 3]:
                    start = n - 3
                direction = track(codes[n - 2 if start is None else start:n - 1])[-1]
            code = enc_logic.encode([0] + [int(t) for t in latch], direction)
            codes.append(code)
        return np.array(codes)

    def sine(self, points, cycles, amplitude_dbfs=AMPLITUDE_DBFS, period=PERIOD):
        """Codes and sampled levels of a sine of cycles in points, as the transistor sine bench drives."""
        middle = 0.5 * (self.vrefn + self.vrefp)
        amplitude = 0.5 * (self.vrefp - self.vrefn) * 10 ** (amplitude_dbfs / 20)
        omega = 2 * math.pi * cycles / (points * period)

        def signal(t):
            return middle + amplitude * np.sin(omega * t)

        def slope(t):
            return amplitude * omega * math.cos(omega * t)

        times = FIRST_EDGE + self.sample_delay + period * np.arange(points)
        return self.convert(signal, slope, times), signal(times)


def effects(converter):
    """The converter with its static thresholds alone, and with one dynamic effect added to them."""
    none = np.zeros(th.SLICES)
    static = replace(converter, shift=none, delay_rise=none, delay_fall=none,
                     memory_levels=np.array([converter.vrefn]), memory_fractions=np.array([0.0]),
                     undecided_below=none, noise=0.0)
    return {"static": static,
            "aperture": replace(static, delay_rise=converter.delay_rise, delay_fall=converter.delay_fall),
            "memory": replace(static, memory_levels=converter.memory_levels,
                              memory_fractions=converter.memory_fractions),
            "shift": replace(static, shift=converter.shift),
            "metastability": replace(static, undecided_below=converter.undecided_below),
            "noise": replace(static, noise=converter.noise)}


def spectrum(codes, cycles):
    """SNDR, SFDR and ENOB of a coherent record with the tone in bin cycles."""
    codes = np.asarray(codes, dtype=float)
    points = len(codes)
    if points < 8 or not 0 < cycles < points // 2:
        raise ValueError(f"tone bin {cycles} is not inside a record of {points}")
    if math.gcd(int(cycles), points) != 1:
        raise ValueError(f"{cycles} cycles in {points} points repeat the same samples")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2
    signal = power[cycles]
    others = np.delete(power[1:], cycles - 1)
    noise = others.sum()
    if signal <= 0 or noise <= 0:
        raise ValueError("record has no tone or no error")
    sndr = 10 * math.log10(signal / noise)
    return {"sndr_db": sndr,
            "sfdr_db": 10 * math.log10(signal / others.max()),
            "enob": (sndr - 1.76) / 6.02,
            "tone_codes": math.sqrt(2 * signal) / points}


def code_error(codes, levels, vrefn, vrefp):
    """Worst distance in codes from the ideal code of the level sampled."""
    ideal = np.clip(np.floor((np.asarray(levels) - vrefn) / th.lsb(vrefn, vrefp)), 0, th.UNITS - 1)
    return int(np.max(np.abs(np.asarray(codes) - ideal)))


# parameters

def need(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ParameterError(f"{where}: no {key}")
    return table[key]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not a finite number")
    return float(value)


def per_tap(table, taps, where):
    return np.array([number(need(table, str(tap), where), f"{where}, tap {tap}") for tap in taps])


def code_tables(table, taps, where):
    """Untrimmed threshold and per-code offsets of taps 1..31 from the simulated taps."""
    mids, steps = [], []
    for tap in taps:
        by_code = need(table, str(tap), where)
        values = {int(code, 2): number(value, f"{where}, tap {tap}, code {code}")
                  for code, value in by_code.items()}
        mids.append(values[th.MID_CODE] if th.MID_CODE in values else math.nan)
        steps.append(th.bit_steps(values))
    return np.array(mids), np.array(steps)


def load(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None


def simulated_taps(params):
    taps = need(params, "taps", "parameters")
    if not isinstance(taps, list) or len(taps) < 2 or any(not isinstance(t, int) for t in taps):
        raise ParameterError("taps must list at least two tap numbers")
    return taps


def threshold_tables(params, condition):
    """Untrimmed thresholds and code offsets of the 31 slices at tt or at the corner."""
    vrefn = number(need(params, "vrefn", "parameters"), "vrefn")
    vrefp = number(need(params, "vrefp", "parameters"), "vrefp")
    taps = simulated_taps(params)
    ladder = th.ladder_taps(vrefn, vrefp)
    mids, steps = code_tables(need(need(params, "thresholds", "parameters"), condition,
                                   "thresholds"), taps, f"thresholds at {condition}")
    untrimmed = ladder + th.interpolate(taps, mids - ladder[np.array(taps) - 1])
    return untrimmed, th.code_offsets(th.interpolate(taps, steps))


def build(params):
    """Converter at the simulated corner, trimmed with the codes searched at tt."""
    vrefn = number(need(params, "vrefn", "parameters"), "vrefn")
    vrefp = number(need(params, "vrefp", "parameters"), "vrefp")
    taps = simulated_taps(params)

    # trim codes searched at tt, kept at the corner
    _, codes = th.trim(*threshold_tables(params, "tt"), vrefn=vrefn, vrefp=vrefp)
    thresholds = th.at_codes(*threshold_tables(params, "corner"), codes)

    shift = th.interpolate(taps, per_tap(need(params, "previous_decision_shift", "parameters"),
                                         taps, "previous_decision_shift"))

    aperture = need(params, "aperture", "parameters")
    rise = th.interpolate(taps, per_tap(need(aperture, "rise", "aperture"), taps, "aperture rise"))
    fall = th.interpolate(taps, per_tap(need(aperture, "fall", "aperture"), taps, "aperture fall"))
    mean = 0.5 * (rise.mean() + fall.mean())

    memory = need(params, "memory", "parameters")
    levels = np.array([number(v, "memory level") for v in need(memory, "levels", "memory")])
    fractions = np.array([number(v, "memory fraction") for v in need(memory, "fractions", "memory")])
    order = np.argsort(levels)
    if len(levels) < 1 or len(levels) != len(fractions) or np.any(np.abs(fractions) >= 1):
        raise ParameterError("memory needs one fraction under 1 for each level")

    decision = need(params, "decision", "parameters")
    window = number(need(decision, "window", "decision"), "decision window")
    offset = th.interpolate(taps, per_tap(need(decision, "offset", "decision"), taps, "decision offset"))
    slope = th.interpolate(taps, per_tap(need(decision, "slope", "decision"), taps, "decision slope"))
    if np.any(slope <= 0):
        raise ParameterError("decision time must fall with the overdrive")

    noise = number(need(need(params, "noise", "parameters"), "total", "noise"), "noise total")
    if noise < 0:
        raise ParameterError("noise must not be negative")

    # sampling instant after the clock source's edge: the slices' CLK, then the taps' mean delay
    delay = number(need(params, "clock_to_slices", "parameters"), "clock_to_slices") + mean

    return Converter(vrefn=vrefn, vrefp=vrefp, thresholds=thresholds, shift=shift,
                     delay_rise=rise - mean, delay_fall=fall - mean,
                     memory_levels=levels[order], memory_fractions=fractions[order],
                     undecided_below=np.exp((offset - window) / slope), noise=noise,
                     sample_delay=delay), codes


def main():
    parser = argparse.ArgumentParser(description="model conversion of the transistor sine bench's record")
    parser.add_argument("params", help="params.json of a model bench run")
    args = parser.parse_args()
    try:
        converter, _ = build(load(args.params))
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    points, cycles = SHORT_RECORD
    codes, levels = converter.sine(points, cycles)
    figures = spectrum(codes, cycles)
    print(f"sndr_db = {figures['sndr_db']:.2f}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"code_error = {code_error(codes, levels, converter.vrefn, converter.vrefp)}")
    print("codes = " + " ".join(str(code) for code in codes), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
