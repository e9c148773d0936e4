import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from measure.conversion import (RecordError, error_at_delay, evaluate, ideal_codes,  # noqa: E402
                                read_codes, read_record, worst_over_window)

CASES = os.path.join(ROOT, "tests", "cases")
PERIOD = 4e-9
VREFN = 0.65
VDD = 1.2


def sine(time):
    amplitude = 0.2 * 10 ** (-0.5 / 20)
    return 0.85 + amplitude * np.sin(2 * np.pi * 51 / 128 / PERIOD * time + 0.3)


def ramp(time):
    return 0.6375 + (1.0625 - 0.6375) * time / (130 * PERIOD)


def quantise(signal, late_ns, cycles=130, latency=1):
    """Ideal quantiser: sample at each edge plus late_ns, code out after latency edges."""
    edges = 1e-9 + PERIOD * np.arange(cycles)
    codes = np.zeros(cycles, dtype=int)
    samples = ideal_codes(signal(edges + late_ns * 1e-9), VREFN)
    codes[latency:] = samples[:cycles - latency]
    time = np.linspace(0, edges[-1] + PERIOD, 200 * cycles)
    return time, signal(time), edges, codes


def test_sine_sampled_late_fits_its_delay():
    time, vin, edges, codes = quantise(sine, 0.30)
    figures = evaluate(time, vin, edges, codes, VREFN)
    assert figures["max_error_lsb"] == 0
    assert abs(figures["sample_delay_ns"] - 0.30) < 0.03
    assert error_at_delay(time, vin, edges, codes, VREFN, 0.0) >= 2


def test_over_range_ramp_is_clipped():
    time, vin, edges, codes = quantise(ramp, 0.25)
    figures = evaluate(time, vin, edges, codes, VREFN)
    assert figures["max_error_lsb"] == 0
    assert figures["codes_present"] == 32


def test_one_cycle_shift_fails():
    time, vin, edges, codes = quantise(sine, 0.30, latency=2)
    with pytest.raises(RecordError, match="window edge"):
        evaluate(time, vin, edges, codes, VREFN)


def test_first_codes_do_not_count():
    time, vin, edges, codes = quantise(sine, 0.30)
    clean = evaluate(time, vin, edges, codes, VREFN)
    garbled = codes.copy()
    garbled[0], garbled[1] = 31, 17
    assert evaluate(time, vin, edges, garbled, VREFN) == clean


def test_worst_error_in_either_order():
    time, vin, edges, codes = quantise(ramp, 0.25)
    for first, second in ((40, 90), (90, 40)):
        bad = codes.copy()
        bad[first] += 1 if bad[first] < 31 else -1
        bad[second] += 3 if bad[second] < 28 else -3
        assert evaluate(time, vin, edges, bad, VREFN)["max_error_lsb"] == 3


def test_ramp_reading_low_fits_inside_window():
    time, vin, edges, codes = quantise(ramp, 0.25)
    low = np.where(codes > 0, codes - 1, codes)
    figures = evaluate(time, vin, edges, low, VREFN)
    assert figures["max_error_lsb"] == 1
    assert figures["sample_delay_ns"] == pytest.approx(0.3)


def test_ramp_reading_high_fits_inside_window():
    time, vin, edges, codes = quantise(ramp, 0.25)
    high = np.where(codes < 31, codes + 1, codes)
    figures = evaluate(time, vin, edges, high, VREFN)
    assert figures["max_error_lsb"] == 1
    assert figures["sample_delay_ns"] == pytest.approx(0.3)


def test_delay_beyond_window_fails():
    time, vin, edges, codes = quantise(sine, 0.9)
    with pytest.raises(RecordError):
        evaluate(time, vin, edges, codes, VREFN)


def write_record(path, time, vin, edges, codes, garble=None):
    clk = np.where(((time - edges[0]) % PERIOD < PERIOD / 2) & (time >= edges[0]), VDD, 0.0)
    bits = []
    for bit in range(5):
        level = np.zeros_like(time)
        for index, edge in enumerate(edges):
            value = (codes[index] >> bit) & 1
            level[(time >= edge + 0.3e-9) & (time < edge + PERIOD + 0.3e-9)] = value * VDD
        bits.append(level)
    with open(path, "w") as handle:
        handle.write(" ".join(["time", "v(vsig)", "v(clk)"] + [f"v(d{b})" for b in range(5)]) + "\n")
        for row in zip(time, vin, clk, *bits):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    if garble:
        garble(path)


def test_record_round_trip(tmp_path):
    time, vin, edges, codes = quantise(sine, 0.30)
    path = tmp_path / "record.txt"
    write_record(path, time, vin, edges, codes)
    record = read_record(path)
    read_edges, read = read_codes(record, VDD, PERIOD)
    assert np.all(read[:len(read)] == codes[:len(read)])
    assert np.allclose(read_edges, edges[:len(read_edges)], atol=1e-11)


@pytest.mark.parametrize("name", ["record_missing_column.txt", "record_not_a_number.txt",
                                  "record_empty.txt", "record_mid_rail_bit.txt"])
def test_garbled_records_fail(name):
    with pytest.raises(RecordError):
        record = read_record(os.path.join(CASES, name))
        read_codes(record, VDD, PERIOD)


def test_missing_record_fails():
    with pytest.raises(RecordError):
        read_record(os.path.join(CASES, "no_such_record.txt"))


def test_post_script_exits_non_zero_without_record(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", SIGNOFF_VREFN="0.65")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "convert.py"),
                             "--period", "4e-9"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "max_error_lsb" not in result.stdout


def short_ramp(time):
    return 0.6375 + (1.0625 - 0.6375) * time / (18 * PERIOD)


def test_short_ramp_takes_worst_over_window():
    time, vin, edges, codes = quantise(short_ramp, 0.25, cycles=18)
    figures = worst_over_window(time, vin, edges, codes, VREFN)
    assert figures["codes_present"] == 16
    assert figures["max_error_lsb"] <= 1
    assert figures["max_error_lsb"] >= error_at_delay(time, vin, edges, codes, VREFN, 0.25)


def test_short_ramp_worst_in_either_order():
    time, vin, edges, codes = quantise(short_ramp, 0.25, cycles=18)
    for first, second in ((5, 12), (12, 5)):
        bad = codes.copy()
        bad[first] = min(bad[first] + 1, 31)
        bad[second] = max(bad[second] - 4, 0)
        assert worst_over_window(time, vin, edges, bad, VREFN)["max_error_lsb"] >= 4
        assert worst_over_window(time, vin, edges, bad, VREFN)["max_error_lsb"] <= 5


def test_short_ramp_one_cycle_shift_is_seen():
    time, vin, edges, codes = quantise(short_ramp, 0.25, cycles=18, latency=2)
    assert worst_over_window(time, vin, edges, codes, VREFN)["max_error_lsb"] >= 2


def test_short_ramp_too_few_conversions_fails():
    time, vin, edges, codes = quantise(short_ramp, 0.25, cycles=5)
    with pytest.raises(RecordError, match="too few"):
        worst_over_window(time, vin, edges, codes, VREFN)
