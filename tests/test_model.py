import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_bench as mb  # noqa: E402
from model import converter as mc  # noqa: E402
from model import thresholds as th  # noqa: E402

CASES = ROOT / "tests" / "cases"
MV = 1e-3
VREFN, VREFP = 0.65, 1.05
LSB = 12.5 * MV
POINTS, CYCLES = mc.LONG_RECORD
REQUESTS = {1: (8, 0.66), 16: (8, 0.85), 31: (8, 1.04)}


def ideal_converter(**changes):
    none = np.zeros(th.SLICES)
    converter = mc.Converter(VREFN, VREFP, th.ideal_thresholds(VREFN, VREFP), none, none, none,
                             np.array([VREFN]), np.array([0.0]), none, 0.0)
    return replace(converter, **changes)


def sndr(converter):
    return mc.spectrum(converter.sine(POINTS, CYCLES)[0], CYCLES)


# spectrum and quantiser

def test_ideal_quantiser_sqnr_of_a_half_db_down_sine():
    figures = sndr(ideal_converter())
    expected = 6.02 * 5 + 1.76 - 0.5
    assert figures["sndr_db"] == pytest.approx(expected, abs=1.0)
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)


def test_ideal_quantiser_tone_is_its_amplitude_in_codes():
    amplitude = 16 * 10 ** (-0.5 / 20)
    assert sndr(ideal_converter())["tone_codes"] == pytest.approx(amplitude, rel=0.01)


def test_known_tone_in_a_known_noise():
    n = np.arange(256)
    tone = 10 * np.sin(2 * np.pi * 13 * n / 256)
    spur = 0.1 * np.sin(2 * np.pi * 40 * n / 256)
    figures = mc.spectrum(tone + spur, 13)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)


def test_spectrum_refuses_a_tone_outside_the_record_or_repeating():
    codes = np.sin(2 * np.pi * 5 * np.arange(64) / 64)
    with pytest.raises(ValueError):
        mc.spectrum(codes, 40)
    with pytest.raises(ValueError):
        mc.spectrum(codes, 8)


def test_code_error_of_an_ideal_converter_is_zero_and_sees_one_code():
    converter = ideal_converter()
    codes, levels = converter.sine(*mc.SHORT_RECORD)
    assert mc.code_error(codes, levels, VREFN, VREFP) == 0
    codes[7] += 1
    assert mc.code_error(codes, levels, VREFN, VREFP) == 1


# thresholds, DNL and INL

def test_one_threshold_moved_moves_dnl_and_inl_by_exactly_that():
    ideal = th.ideal_thresholds(VREFN, VREFP)
    dnl, inl = th.dnl_inl(ideal, VREFN, VREFP)
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)
    moved = ideal.copy()
    moved[9] += 0.3 * LSB
    dnl, inl = th.dnl_inl(moved, VREFN, VREFP)
    assert inl[9] == pytest.approx(0.3)
    assert dnl[8] == pytest.approx(0.3) and dnl[9] == pytest.approx(-0.3)
    assert np.allclose(np.delete(dnl, [8, 9]), 0) and np.allclose(np.delete(inl, 9), 0)


def test_dnl_inl_refuses_a_short_set():
    with pytest.raises(th.ParameterError):
        th.dnl_inl(np.zeros(30))


def test_ladder_taps_without_reference_resistance_are_ideal():
    assert np.allclose(th.ladder_taps(VREFN, VREFP, reference_ohms=0), th.ideal_thresholds(VREFN, VREFP))
    # the 10 ohm feeds pull tap 1 up and tap 31 down
    taps = th.ladder_taps(VREFN, VREFP)
    assert taps[0] > VREFN + LSB and taps[-1] < VREFP - LSB


def test_bit_steps_from_the_five_codes():
    steps = [4.0 * MV, 8.5 * MV, 17.0 * MV, 35.0 * MV]
    table = {8: 0.85, 0: 0.85 - steps[3], 9: 0.85 + steps[0], 10: 0.85 + steps[1], 12: 0.85 + steps[2]}
    assert np.allclose(th.bit_steps(table), steps)
    offsets = th.code_offsets(steps)[0]
    assert offsets[8] == 0
    assert offsets[15] == pytest.approx(steps[0] + steps[1] + steps[2])
    assert offsets[7] == pytest.approx(steps[0] + steps[1] + steps[2] - steps[3])


def test_bit_steps_refuse_a_missing_code_or_a_step_the_wrong_way():
    with pytest.raises(th.ParameterError):
        th.bit_steps({8: 0.85, 0: 0.81, 9: 0.854, 10: 0.859})
    with pytest.raises(th.ParameterError):
        th.bit_steps({8: 0.85, 0: 0.89, 9: 0.854, 10: 0.859, 12: 0.868})


def test_interpolation_is_linear_in_the_tap():
    values = th.interpolate([1, 16, 31], [0.0, 15.0, 45.0])
    assert values[0] == 0 and values[15] == 15 and values[30] == 45
    assert values[7] == pytest.approx(7) and values[23] == pytest.approx(31)


@pytest.mark.parametrize("offset_mv", [-9.0, 3.3, 14.0])
def test_trim_on_the_model_lands_within_half_a_step(offset_mv):
    step = 4.5 * MV
    ideal = th.ideal_thresholds(VREFN, VREFP)
    untrimmed = ideal + offset_mv * MV
    offsets = th.code_offsets(np.tile([step, 2 * step, 4 * step, 8 * step], (th.SLICES, 1)))
    trimmed, codes = th.trim(untrimmed, offsets, vrefn=VREFN, vrefp=VREFP)
    assert np.all(np.abs(trimmed - ideal) <= step / 2 + 1e-9)
    assert np.all(codes == 8 - round(offset_mv * MV / step))


# dynamic effects

def test_tracking_memory_lowers_the_tone_by_the_first_order_hold():
    fraction = 0.2
    omega = 2 * math.pi * CYCLES / POINTS
    expected = (1 - fraction) / abs(1 - fraction * np.exp(-1j * omega))
    plain = sndr(ideal_converter())["tone_codes"]
    held = sndr(ideal_converter(memory_fractions=np.array([fraction])))["tone_codes"]
    assert held / plain == pytest.approx(expected, abs=0.01)


def test_an_undecided_comparator_keeps_its_last_decision():
    wide = np.full(th.SLICES, 1.0)
    converter = ideal_converter(undecided_below=wide)
    codes = converter.convert(lambda t: np.full_like(np.asarray(t, dtype=float), 0.955),
                              lambda t: 0.0, np.arange(4) * 4e-9)
    assert list(codes) == [0, 0, 0, 0]
    codes = ideal_converter().convert(lambda t: np.full_like(np.asarray(t, dtype=float), 0.955),
                                      lambda t: 0.0, np.arange(4) * 4e-9)
    assert list(codes) == [24, 24, 24, 24]


def test_previous_decision_shift_follows_the_latch():
    # a threshold 6 mV above the input decides low unless the last decision lowers it by 10 mV
    thresholds = th.ideal_thresholds(VREFN, VREFP)
    level = thresholds[15] - 6 * MV
    shift = np.zeros(th.SLICES)
    shift[15] = -10 * MV
    converter = ideal_converter(shift=shift)
    levels = iter([0.905, level, level])
    codes = converter.convert(lambda t: np.full(th.SLICES, next(levels)), lambda t: 0.0,
                              np.arange(3) * 4e-9)
    assert list(codes) == [20, 16, 16]
    levels = iter([0.805, level, level])
    codes = converter.convert(lambda t: np.full(th.SLICES, next(levels)), lambda t: 0.0,
                              np.arange(3) * 4e-9)
    assert list(codes) == [12, 15, 15]


def test_aperture_samples_each_tap_at_its_delay():
    delays = np.zeros(th.SLICES)
    delays[15] = 100e-12
    converter = ideal_converter(delay_rise=delays, delay_fall=delays)
    # a ramp at 0.1 V/ns, 5 mV under tap 16 at the nominal instant, is 5 mV over it 100 ps later
    level = th.ideal_thresholds(VREFN, VREFP)[15] - 5 * MV
    codes = converter.convert(lambda t: level + 1e8 * (np.asarray(t) - 1e-9), lambda t: 1e8,
                              np.array([1e-9]))
    assert list(codes) == [16]


# parameter file

def test_parameters_of_a_run_build_a_converter():
    converter, codes = mc.build(mc.load(CASES / "model_params_good.json"))
    assert len(codes) == th.SLICES and np.all((codes >= 0) & (codes < 16))
    dnl, inl = th.dnl_inl(converter.thresholds, VREFN, VREFP)
    assert np.max(np.abs(inl)) < 0.5


def test_garbled_parameter_file_fails():
    with pytest.raises(mc.ParameterError):
        mc.load(CASES / "model_params_garbled.json")


def test_missing_parameter_file_fails():
    with pytest.raises(mc.ParameterError):
        mc.load(CASES / "model_params_absent.json")


@pytest.mark.parametrize("path", [("memory",), ("aperture", "fall"), ("thresholds", "tt", "16"),
                                  ("decision", "window"), ("noise", "total")])
def test_parameter_file_without_a_parameter_fails(path):
    params = json.loads((CASES / "model_params_good.json").read_text())
    table = params
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    with pytest.raises(mc.ParameterError):
        mc.build(params)


def test_parameter_that_is_not_a_number_fails():
    params = json.loads((CASES / "model_params_good.json").read_text())
    params["previous_decision_shift"]["16"] = "n/a"
    with pytest.raises(mc.ParameterError):
        mc.build(params)


def test_cli_prints_sndr_and_code_error(capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["converter", str(CASES / "model_params_good.json")])
    assert mc.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["sndr_db", "sfdr_db", "code_error"]


def test_cli_fails_on_a_garbled_file(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["converter", str(CASES / "model_params_garbled.json")])
    assert mc.main() == 1


# block simulation logs

def test_round_log_gives_each_slice_its_decision():
    _, decisions = mb.read_round((CASES / "model_round_good.txt").read_text(), mb.CHECK, REQUESTS,
                                 1.08, False, last=True)
    assert decisions == {1: False, 16: True, 31: False}


@pytest.mark.parametrize("name", ["model_round_failed_print.txt", "model_round_missing_time.txt",
                                  "model_round_undecided.txt", "model_round_latch_high.txt"])
def test_round_log_with_a_failed_read_fails(name):
    with pytest.raises(mb.BenchError):
        mb.read_round((CASES / name).read_text(), mb.CHECK, REQUESTS, 1.08, False, last=True)


def test_noise_log_without_its_density_fails():
    assert mb.density((CASES / "model_noise_good.txt").read_text(), "pair") > 0
    with pytest.raises(mb.BenchError):
        mb.density((CASES / "model_noise_failed.txt").read_text(), "pair")


def test_garbled_memory_table_fails():
    with pytest.raises(mb.BenchError):
        mb.read_table(CASES / "model_memory_garbled.txt", 12)


def test_decision_fit_recovers_a_known_time_constant():
    threshold = 0.85
    decisions = [(8, threshold + sign * d, 0.3e-9 - 50e-12 * math.log(d))
                 for sign, d in ((1, 32e-3), (-1, 16e-3), (1, 4e-3), (-1, 1e-3), (1, 0.25e-3))]
    offset, slope, count = mb.decision_fit(decisions, threshold, 2e-9)
    assert slope == pytest.approx(50e-12) and offset == pytest.approx(0.3e-9) and count == 5


# tt header

HEADER = """* ss_hot
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.temp 110
.param vdd=1.08
.param vrefn=0.65
"""


def test_typical_header_replaces_sections_temperature_and_supply():
    text = mb.typical_header(HEADER)
    assert "mos_ss" not in text and "wcs" not in text and "dio_ss" not in text
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt" in text
    assert ".lib /kit/models/cornerRES.lib res_typ" in text
    assert ".temp 27" in text and ".param vdd=1.2" in text and ".param vrefn=0.65" in text


@pytest.mark.parametrize("line", [".temp 110", ".param vdd=1.08", ".lib /kit/models/cornerCAP.lib cap_wcs"])
def test_typical_header_fails_when_a_line_is_missing(line):
    with pytest.raises(mb.BenchError):
        mb.typical_header(HEADER.replace(line + "\n", ""))


def test_code_error_takes_the_larger_error_either_way():
    converter = ideal_converter()
    codes, levels = converter.sine(*mc.SHORT_RECORD)
    for first, second in ((1, -2), (-2, 1)):
        changed = codes.copy()
        changed[5] += first
        changed[9] += second
        assert mc.code_error(changed, levels, VREFN, VREFP) == 2


def memory_table(fractions, integration):
    """Hold nodes that keep known fractions of the step, SMP falling at 1.5 and 13.5 ns."""
    time_axis = np.linspace(0, 14.2e-9, 1421)
    smp = np.where((time_axis < 1.5e-9) | ((time_axis > 11e-9) & (time_axis < 13.5e-9)), 1.08, 0.0)
    clock = np.where(time_axis > 1.9e-9, 1.08, 0.0)
    columns = [time_axis, smp, clock]
    for k, fraction in zip(mb.TAPS, fractions):
        low = mb.ideal(k, VREFN, VREFP)
        high = {"vrefp": VREFP, "vrefn": VREFN}[mb.MEMORY_EXCURSION[k]]
        hold = np.where(time_axis > 12e-9, low + fraction * (high - low), low)
        dip = np.where(time_axis > 1.9e-9 + integration, 0.0, 1.08)
        columns += [hold, np.full_like(time_axis, low), dip]
    return np.stack(columns, axis=1)


def test_memory_fraction_and_integration_time_from_a_known_table():
    fractions = [0.08, 0.04, 0.02, 0.01]
    figures = mb.memory_figures(memory_table(fractions, 0.35e-9), 1.08, VREFN, VREFP)
    for k, fraction in zip(mb.TAPS, fractions):
        assert figures[k]["fraction"] == pytest.approx(fraction)
        assert figures[k]["integration"] == pytest.approx(0.35e-9, abs=20e-12)
        assert figures[k]["tap_side_mv"] == pytest.approx(0)


def test_bubble_is_read_with_dir_from_the_two_codes_before_the_last():
    # tap 20 set 20 mV high holds a single bubble under tap 21 at 0.91875 V; DIR 1 reads 21,
    # DIR 0 the slope rule's 19
    thresholds = th.ideal_thresholds(VREFN, VREFP)
    thresholds[19] += 20 * MV
    converter = ideal_converter(thresholds=thresholds)
    level = VREFN + 21.5 * LSB

    def run(levels):
        values = iter(levels)
        return list(converter.convert(lambda t: np.full(th.SLICES, next(values)), lambda t: 0.0,
                                      np.arange(len(levels)) * 4e-9))

    # code 2 sees DIR still at its reset value, code 3 the fall from 28 to 24
    assert run([1.005, 0.955, level, level, level]) == [28, 24, 21, 19, 19]
    assert run([0.705, 0.805, level, level, level]) == [4, 12, 21, 21, 21]


# model against the transistor sine's record

def sine_record(wrong=None):
    """An ideal quantiser on the sine bench's stimulus, sampled 0.3 ns after each edge."""
    from measure.conversion import ideal_codes
    period, vrefn = 4e-9, 0.65
    amplitude = 0.2 * 10 ** (-0.5 / 20)

    def signal(t):
        return 0.85 + amplitude * np.sin(2 * np.pi * 51 / 128 / period * t)

    edges = 1e-9 + period * np.arange(131)
    codes = np.zeros(131, dtype=int)
    codes[1:] = ideal_codes(signal(edges + 0.3e-9), vrefn)[:-1]
    if wrong is not None:
        codes[wrong] = min(31, codes[wrong] + 3)
    time = np.linspace(0, edges[-1] + period, 200 * 131)
    return time, signal(time), edges, codes


def test_transistor_record_of_an_ideal_quantiser_has_its_sqnr():
    from model import compare
    time, vin, edges, codes = sine_record()
    figures = compare.transistor_figures(time, vin, edges, codes, 0.65)
    direct = mc.spectrum(codes[-128:], 51)["sndr_db"]
    assert figures["code_error"] == 0
    assert figures["sndr_db"] == pytest.approx(direct)
    assert 29 < figures["sndr_db"] < 33


def test_one_code_three_off_shows_in_both_figures():
    from model import compare
    clean = compare.transistor_figures(*sine_record(), 0.65)
    figures = compare.transistor_figures(*sine_record(wrong=60), 0.65)
    assert figures["code_error"] == 3
    assert figures["sndr_db"] < clean["sndr_db"] - 0.5


def test_a_short_record_fails():
    from measure.conversion import RecordError
    from model import compare
    time, vin, edges, codes = sine_record()
    with pytest.raises(RecordError):
        compare.transistor_figures(time, vin, edges[:100], codes[:100], 0.65)
