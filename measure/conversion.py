"""Code error of a converter record against its own sampling instant."""

import numpy as np

LSB = 0.0125
BITS = 5
CODES = 2 ** BITS
DROPPED = 2
WINDOW_NS = (0.0, 0.6)
STEP_NS = 0.005
UNRESOLVED_LSB = 0.25


class RecordError(Exception):
    pass


def read_record(path, columns=("time", "vin", "clk", "d0", "d1", "d2", "d3", "d4")):
    """Read an ngspice wrdata file (single scale, vector names on the first line)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise RecordError(f"{path} holds no data")
    names = lines[0].split()
    if len(names) != len(columns):
        raise RecordError(f"{path}: expected {len(columns)} columns, header has {len(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise RecordError(f"{path}:{number}: {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(columns)}


def rising_edges(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_codes(record, vdd, period):
    """Codes read half a period after each CLK rising edge, with those edges."""
    edges = rising_edges(record["time"], record["clk"], vdd / 2)
    if len(edges) < DROPPED + 4:
        raise RecordError(f"only {len(edges)} clock edges")
    if np.any(np.abs(np.diff(edges) - period) > 0.05 * period):
        raise RecordError("clock edges do not match the period")
    edges = edges[edges + period / 2 <= record["time"][-1]]
    codes = np.zeros(len(edges), dtype=int)
    for bit in range(BITS):
        level = np.interp(edges + period / 2, record["time"], record[f"d{bit}"])
        if np.any(np.abs(level - vdd / 2) < 0.25 * vdd):
            raise RecordError(f"d{bit} is not at a logic level when read")
        codes += (level > vdd / 2).astype(int) << bit
    return edges, codes


def ideal_codes(vin, vrefn):
    return np.clip(np.floor((vin - vrefn) / LSB), 0, CODES - 1).astype(int)


def checked(codes, edges):
    codes = np.asarray(codes)
    edges = np.asarray(edges)
    if len(codes) != len(edges):
        raise RecordError("codes and edges differ in length")
    if np.any((codes < 0) | (codes >= CODES)):
        raise RecordError("code out of range")
    return codes, edges


def evaluate(time, vin, edges, codes, vrefn, window_ns=WINDOW_NS, step_ns=STEP_NS):
    """Worst code error at the one sampling delay that best fits the record.

    codes[k] is read after edges[k] and converts the sample taken at edges[k - 1]. A best
    delay on the window's edge means the record does not fit, so it is an error. A record whose
    input moves less than a quarter LSB across the window is taken at the window's centre.
    """
    codes, edges = checked(codes, edges)
    kept = codes[DROPPED:]
    sample_edges = edges[DROPPED - 1:-1]
    if len(kept) < 4:
        raise RecordError("too few conversions")

    delays = np.arange(window_ns[0], window_ns[1] + step_ns / 2, step_ns) * 1e-9
    if sample_edges[-1] + delays[-1] > time[-1]:
        raise RecordError("record ends before the last sample")

    # A slow ramp moves far less than an LSB across the window, so no delay fits it better than
    # another. Its error is taken at the window's centre instead of failing on the edge.
    travel = np.abs(np.interp(sample_edges + delays[-1], time, vin)
                    - np.interp(sample_edges + delays[0], time, vin))
    if np.max(travel) < UNRESOLVED_LSB * LSB:
        best = len(delays) // 2
    else:
        costs = []
        for delay in delays:
            level = np.interp(sample_edges + delay, time, vin)
            position = np.clip((level - vrefn) / LSB, 0.0, CODES)
            # integer error first, the distance to mid-code as a tie-break
            costs.append(np.sum(np.abs(kept - ideal_codes(level, vrefn)))
                         + 1e-3 * np.sum(np.abs(kept + 0.5 - position)))
        best = int(np.argmin(costs))
        if best == 0 or best == len(delays) - 1:
            raise RecordError(f"best sampling delay {delays[best] * 1e9:.3f} ns is on the window edge")

    level = np.interp(sample_edges + delays[best], time, vin)
    error = np.abs(kept - ideal_codes(level, vrefn))
    return {
        "max_error_lsb": int(np.max(error)),
        "codes_present": int(len(np.unique(kept))),
        "sample_delay_ns": float(delays[best] * 1e9),
        "conversions": int(len(kept)),
    }


def error_at_delay(time, vin, edges, codes, vrefn, delay_ns):
    """Worst code error with a fixed sampling delay (no search)."""
    kept = np.asarray(codes)[DROPPED:]
    level = np.interp(np.asarray(edges)[DROPPED - 1:-1] + delay_ns * 1e-9, time, vin)
    return int(np.max(np.abs(kept - ideal_codes(level, vrefn))))


def worst_over_window(time, vin, edges, codes, vrefn, window_ns=WINDOW_NS, step_ns=STEP_NS):
    """Worst code error over every sampling delay in the window, for records too short to fit one.

    A ramp of two codes a conversion moves under a quarter LSB between neighbouring delays, so
    its fit is decided by the tie-break alone. The largest error found anywhere in the window
    is kept instead.
    """
    codes, edges = checked(codes, edges)
    kept = codes[DROPPED:]
    if len(kept) < 4:
        raise RecordError("too few conversions")
    delays = np.arange(window_ns[0], window_ns[1] + step_ns / 2, step_ns)
    if edges[-2] + delays[-1] * 1e-9 > time[-1]:
        raise RecordError("record ends before the last sample")
    errors = [error_at_delay(time, vin, edges, codes, vrefn, delay) for delay in delays]
    return {
        "max_error_lsb": int(max(errors)),
        "codes_present": int(len(np.unique(kept))),
        "conversions": int(len(kept)),
    }
