import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "netlist"))

import trim  # noqa: E402
import trim_search as ts  # noqa: E402

CASES = ROOT / "tests" / "cases"
MV = 1e-3
VDD = 1.2


def result(tap, before_mv, after_mv, code=8, step_mv=4.0):
    ideal = trim.ideal_threshold(tap, 0.65, 1.05)
    return ts.SliceResult(ideal=ideal, before=ideal + before_mv * MV, code=code,
                          after=ideal + after_mv * MV, step=step_mv * MV, found=code)


# deck and commands

def test_ideal_thresholds_are_taps_of_12_5_mv():
    assert trim.ideal_threshold(1, 0.65, 1.05) == pytest.approx(0.6625)
    assert trim.ideal_threshold(16, 0.65, 1.05) == pytest.approx(0.85)
    assert trim.ideal_threshold(31, 0.65, 1.05) == pytest.approx(1.0375)


def test_deck_gives_every_slice_its_own_source_and_ballast():
    text = trim.deck("/h/header.spice", "/h/cells.spice", VDD, 0.65, 1.05)
    assert text.splitlines()[0].startswith("pemroflash trim search")
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    for k, cell in ((1, "pf_cmp_t1"), (6, "pf_cmp_t1"), (7, "pf_cmp_t7"), (16, "pf_cmp_t7"), (24, "pf_cmp_t17"),
                    (25, "pf_cmp_t25"), (31, "pf_cmp_t25")):
        assert f"rin{k} insrc{k} in{k} 3100" in text
        assert f"cin{k} in{k} 0 {64 / 31:.4f}f" in text
        assert f"tr{k}_3 tr{k}_2 tr{k}_1 tr{k}_0 vdd 0 {cell}\n" in text
    assert len(re.findall(r" pf_cmp_t\d+\n", text)) == 31
    assert text.count(" pf_srlatch") == 31
    assert "xclocks clkin clkc clkcb smp smpb vdd 0 pf_slicebed absent=0" in text
    assert f".include {trim.SLICE_BED}" in text
    assert "xcmp1 in1 tap1 smp smpb clkc clkcb op1 on1 " in text


def test_rounds_are_bounded_by_the_worst_search():
    assert trim.MAX_ROUNDS == ts.slice_rounds(trim.SPAN, trim.NEAR_SPAN, trim.RESOLUTION,
                                              trim.BEFORE_RESOLUTION, trim.WIDENINGS)
    assert 31 <= trim.MAX_ROUNDS <= 100


class Slice:
    """Threshold = ideal + offset + step (code - 8), falling with the code when rising is False."""

    def __init__(self, ideal, offset_mv, step_mv, rising=True):
        self.ideal, self.offset = ideal, offset_mv * MV
        self.step = (step_mv if rising else -step_mv) * MV

    def threshold(self, code):
        return self.ideal + self.offset + self.step * (code - ts.MID_CODE)

    def decide(self, code, vin):
        return vin > self.threshold(code)


def bench_search(slices, rising=True):
    searches = {k: ts.trim_slice(s.ideal, rising, trim.SPAN, trim.NEAR_SPAN, trim.RESOLUTION,
                                 trim.BEFORE_RESOLUTION, trim.WIDENINGS) for k, s in slices.items()}
    return ts.run_lockstep(searches, lambda requests: {
        k: slices[k].decide(*request) for k, request in requests.items()}, trim.MAX_ROUNDS)


@pytest.mark.parametrize("rising", [True, False])
def test_bench_search_known_answer_in_22_rounds(rising):
    ideal = trim.ideal_threshold(9, 0.65, 1.05)
    # code 5 sits 1.3 mV from the ideal and code 6 3.2 mV from it on the other side
    slices = {9: Slice(ideal, offset_mv=(12.2 if rising else -12.2), step_mv=4.5, rising=rising)}
    results, rounds = bench_search(slices, rising)
    result = results[9]
    # seven halvings untrimmed, three new code decisions, six halvings for each of two codes
    assert rounds == 7 + 3 + 2 * 6
    assert result.code == 5
    assert result.residual == pytest.approx(slices[9].threshold(5) - ideal, abs=trim.RESOLUTION / 2)
    assert abs(result.residual) == pytest.approx(1.3 * MV, abs=trim.RESOLUTION / 2)
    assert result.step == pytest.approx(4.5 * MV, abs=trim.RESOLUTION)
    assert result.before - ideal == pytest.approx((12.2 if rising else -12.2) * MV,
                                                  abs=trim.BEFORE_RESOLUTION / 2)


@pytest.mark.parametrize("offset_mv", [2.28, 2.22])
def test_bench_search_near_tie_keeps_a_code_within_the_resolution(offset_mv):
    # codes 8 and 7 sit 2.28 and -2.22 mV from the ideal, or the other way round
    ideal = trim.ideal_threshold(29, 0.65, 1.05)
    slices = {29: Slice(ideal, offset_mv=offset_mv, step_mv=4.5)}
    result = bench_search(slices)[0][29]
    best = min(abs(slices[29].threshold(code) - ideal) for code in (7, 8))
    assert result.code in (7, 8)
    assert abs(result.residual) <= best + trim.RESOLUTION


@pytest.mark.parametrize("offset_mv, code, residual_mv", [(60.3, 0, 24.3), (-60.3, 15, -28.8)])
def test_bench_search_beyond_the_reach_prints_an_error_over_the_row(offset_mv, code, residual_mv):
    ideal = trim.ideal_threshold(16, 0.65, 1.05)
    slices = {16: Slice(ideal, offset_mv=offset_mv, step_mv=4.5)}
    result = bench_search(slices)[0][16]
    assert result.code == code
    assert result.residual == pytest.approx(residual_mv * MV, abs=trim.RESOLUTION / 2)
    assert abs(result.residual) > 3.75 * MV


@pytest.mark.parametrize("offset_mv", [400.0, -400.0])
def test_bench_search_beyond_every_widening_raises(offset_mv):
    ideal = trim.ideal_threshold(16, 0.65, 1.05)
    with pytest.raises(ts.SearchError):
        bench_search({16: Slice(ideal, offset_mv=offset_mv, step_mv=4.5)})


def test_round_sets_trim_bits_msb_first():
    commands = trim.round_commands({5: (0b1010, 0.7125)}, VDD)
    assert "alter vin5 dc = 0.7125000" in commands
    assert "alter vtr5_3 dc = 1.2" in commands
    assert "alter vtr5_2 dc = 0.0" in commands
    assert "alter vtr5_1 dc = 1.2" in commands
    assert "alter vtr5_0 dc = 0.0" in commands
    assert commands.index("destroy all") < commands.index("alter vin5 dc = 0.7125000")


def test_round_halts_at_the_first_check_and_prints_the_time():
    commands = trim.round_commands({5: (8, 0.7125)}, VDD)
    tran = commands.index(f"tran {trim.STEP:g} {trim.LAST_STOP:g}")
    assert commands.index(f"stop when time > {trim.CHECKS[0]:g}") < tran
    assert commands.index("delete all") < commands.index(f"stop when time > {trim.CHECKS[0]:g}")
    assert tran < commands.index("print time[last]") < commands.index("print v(op1)[last]")
    assert commands[-1] == "print v(on31)[last]"


def test_resume_moves_the_halt_or_runs_to_the_end():
    commands = trim.resume_commands(2.0e-9)
    assert commands.index("stop when time > 2e-09") < commands.index("resume")
    assert commands.index("delete all") < commands.index("resume")
    assert commands[0] == "delete all"
    assert commands[1].startswith("save v(op1) v(on1)")
    last = trim.resume_commands()
    assert not any(c.startswith("stop ") for c in last)
    assert "resume" in last and last[-1] == "print v(on31)[last]"


def test_checks_rise_to_the_last_stop():
    stops = trim.CHECKS + (trim.LAST_STOP,)
    assert list(stops) == sorted(set(stops))
    assert trim.CHECKS[0] > 0.8e-9
    assert 2.0e-9 in trim.CHECKS and trim.LAST_STOP == pytest.approx(6.4e-9)


# reading a round

def test_reads_decisions_of_a_round():
    text = (CASES / "trim_round_good.txt").read_text()
    assert trim.read_decisions(text, [1, 2], VDD) == {1: True, 2: False}
    assert trim.read_decisions(text, [2, 1], VDD) == {1: True, 2: False}


@pytest.mark.parametrize("case", ["trim_round_aborted.txt", "trim_round_undecided.txt",
                                  "trim_round_truncated.txt", "trim_levels_garbled.txt",
                                  "trim_levels_missing.txt"])
def test_failed_or_garbled_round_raises(case):
    with pytest.raises(ts.SearchError):
        trim.read_decisions((CASES / case).read_text(), [1, 2], VDD)


def test_empty_output_raises():
    with pytest.raises(ts.SearchError):
        trim.read_decisions("", [1], VDD)


def test_simulator_that_ends_raises(tmp_path):
    spice = trim.Ngspice(tmp_path / "none.sp", tmp_path / "log.txt", program=("true",))
    with pytest.raises(ts.SearchError):
        spice.run(["tran 20p 1.6n"])
    spice.close()


# figures

def test_figures_known_answer():
    values = trim.figures({1: result(1, before_mv=8.0, after_mv=0.1, code=6, step_mv=4.2),
                           2: result(2, before_mv=-3.0, after_mv=-1.5, code=9, step_mv=3.6)})
    assert values["slice1_code"] == 6
    assert values["slice1_step_mv"] == pytest.approx(4.2)
    assert values["slice1_residual_mv"] == pytest.approx(0.1)
    assert values["slice2_residual_mv"] == pytest.approx(-1.5)
    assert values["slice2_before_mv"] == pytest.approx(-3.0)
    assert values["error_after_mv"] == pytest.approx(1.5)
    assert values["error_before_mv"] == pytest.approx(8.0)
    assert values["step_min_mv"] == pytest.approx(3.6)
    assert values["step_max_mv"] == pytest.approx(4.2)


def test_figures_pick_the_worst_in_both_orders():
    low, high = result(3, before_mv=-9.0, after_mv=2.0), result(5, before_mv=6.0, after_mv=-2.5)
    for ordered in ({3: low, 5: high}, {5: high, 3: low}):
        values = trim.figures(ordered)
        assert values["error_after_mv"] == pytest.approx(2.5)
        assert values["worst_after_slice"] == 5
        assert values["error_before_mv"] == pytest.approx(9.0)
        assert values["worst_before_slice"] == 3


def test_figures_of_nothing_raise():
    with pytest.raises(ts.SearchError):
        trim.figures({})


# metastable slices

def test_undecided_slice_is_collected_when_asked():
    undecided = []
    text = (CASES / "trim_round_undecided.txt").read_text()
    assert trim.read_decisions(text, [1, 2], VDD, undecided) == {1: True}
    assert undecided == [2]


def test_round_read_at_the_first_check():
    good = (CASES / "trim_check_good.txt").read_text()
    calls = []

    def run(commands):
        calls.append(commands)
        return good

    assert trim.decide_round(run, {1: (8, 0.6625), 2: (8, 0.675)}, VDD) == {1: True, 2: False}
    assert len(calls) == 1


def test_metastable_slice_is_read_again_at_the_next_check():
    undecided = (CASES / "trim_check_undecided.txt").read_text()
    resumed = (CASES / "trim_check_resumed.txt").read_text()
    calls = []

    def run(commands):
        calls.append(commands)
        return undecided if len(calls) == 1 else resumed

    assert trim.decide_round(run, {1: (8, 0.6625), 2: (8, 0.675)}, VDD) == {1: True, 2: False}
    assert len(calls) == 2
    assert any(c.startswith("tran ") for c in calls[0])
    assert "resume" in calls[1] and not any(c.startswith("tran ") for c in calls[1])
    assert f"stop when time > {trim.CHECKS[1]:g}" in calls[1]


def test_slice_undecided_at_every_stop_raises():
    undecided = (CASES / "trim_check_undecided.txt").read_text().replace("2.0020000000e-09", "6.4e-09")
    calls = []

    def run(commands):
        calls.append(commands)
        return undecided

    with pytest.raises(ts.SearchError, match="slice 2"):
        trim.decide_round(run, {1: (8, 0.6625), 2: (8, 0.675)}, VDD)
    assert len(calls) == len(trim.CHECKS) + 1
    assert not any(c.startswith("stop ") for c in calls[-1])


# time reached at a check

def test_reads_the_time_reached():
    text = (CASES / "trim_check_good.txt").read_text()
    assert trim.check_reached(text, 2.0e-9) == pytest.approx(2.002e-9)
    assert trim.check_reached((CASES / "trim_check_resumed.txt").read_text(),
                              2.4e-9) == pytest.approx(2.402e-9)


def test_transient_that_ended_before_its_check_raises():
    text = (CASES / "trim_check_early.txt").read_text()
    with pytest.raises(ts.SearchError, match="before"):
        trim.check_reached(text, 2.0e-9)
    # a halt read against a later check than it was set for raises as well
    with pytest.raises(ts.SearchError):
        trim.check_reached((CASES / "trim_check_good.txt").read_text(), 2.4e-9)


def test_round_that_ended_early_raises_though_every_slice_split():
    early = (CASES / "trim_check_early.txt").read_text()
    with pytest.raises(ts.SearchError, match="before"):
        trim.decide_round(lambda commands: early, {1: (8, 0.6625), 2: (8, 0.675)}, VDD)


@pytest.mark.parametrize("case", ["trim_check_garbled_time.txt", "trim_check_no_time.txt"])
def test_missing_or_garbled_time_raises(case):
    with pytest.raises(ts.SearchError):
        trim.check_reached((CASES / case).read_text(), 2.0e-9)


def test_two_times_in_one_read_raise():
    text = (CASES / "trim_check_good.txt").read_text()
    with pytest.raises(ts.SearchError):
        trim.check_reached(text + text, 2.0e-9)


def test_aborted_transient_raises_at_a_check():
    aborted = (CASES / "trim_round_aborted.txt").read_text()
    with pytest.raises(ts.SearchError, match="ngspice"):
        trim.decide_round(lambda commands: aborted, {1: (8, 0.6625), 2: (8, 0.675)}, VDD)
