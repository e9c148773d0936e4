import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim_search as ts  # noqa: E402

CASES = ROOT / "tests" / "cases"
MV = 1e-3
IDEAL = 0.85


class Comparator:
    """Threshold = ideal + offset + slope (code - 8); decides on the input against it."""

    def __init__(self, offset_mv, step_mv, rising=True):
        self.offset = offset_mv * MV
        self.slope = (step_mv if rising else -step_mv) * MV

    def threshold(self, code):
        return IDEAL + self.offset + self.slope * (code - ts.MID_CODE)

    def decide(self, code, vin):
        return vin > self.threshold(code)


def run(comparator, rising=True):
    search = ts.trim_slice(IDEAL, rising, span=64 * MV, near_span=16 * MV, resolution=0.05 * MV)
    results, _ = ts.run_lockstep({"s": search}, lambda requests: {
        name: comparator.decide(*request) for name, request in requests.items()})
    return results["s"]


# known answers

@pytest.mark.parametrize("rising", [True, False])
def test_picks_upper_code_past_nine_tenths_of_a_step(rising):
    step = 4.0
    # code 5's threshold sits 0.9 step below the ideal when rising, above it when falling
    comparator = Comparator(offset_mv=(2.1 if rising else -2.1) * step, step_mv=step, rising=rising)
    assert abs(comparator.threshold(5) - IDEAL) == pytest.approx(0.9 * step * MV)
    result = run(comparator, rising)
    assert result.found == 5
    assert result.code == 6
    assert abs(result.residual) == pytest.approx(0.1 * step * MV, abs=0.05 * MV)


def test_untrimmed_plus_15_9_mv_ends_within_half_step():
    step = 4.0
    comparator = Comparator(offset_mv=15.9, step_mv=step, rising=False)

    # the decision's sign alone stops on 1011, 3.9 mV off
    sign_only = ts.code_search(IDEAL, rising=False)
    request = next(sign_only)
    try:
        while True:
            request = sign_only.send(comparator.decide(*request))
    except StopIteration as stop:
        assert stop.value == 0b1011
    assert comparator.threshold(0b1011) - IDEAL == pytest.approx(3.9 * MV)

    result = run(comparator, rising=False)
    assert result.code == 0b1100
    assert abs(result.residual) <= (step / 2 + 0.05) * MV
    assert result.error_before == pytest.approx(15.9 * MV, abs=0.05 * MV)
    assert result.step == pytest.approx(step * MV, abs=0.1 * MV)


@pytest.mark.parametrize("offset_mv", [170.0, -170.0])
def test_far_threshold_is_followed_outward(offset_mv):
    comparator = Comparator(offset_mv=offset_mv, step_mv=4.0)
    search = ts.threshold_search(ts.MID_CODE, IDEAL, 10 * MV, 0.05 * MV, widenings=4)
    results, rounds = ts.run_lockstep({"a": search}, lambda requests: {
        name: comparator.decide(*request) for name, request in requests.items()})
    assert results["a"] == pytest.approx(IDEAL + offset_mv * MV, abs=0.05 * MV)
    assert rounds <= ts.search_rounds(10 * MV, 0.05 * MV, widenings=4)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("offset_mv, end_code", [(170.0, 0), (-170.0, 15)])
def test_far_slice_prints_its_residual_at_the_end_code(rising, offset_mv, end_code):
    # every code sits on one side of the ideal, so the search keeps the end code and its error
    comparator = Comparator(offset_mv=offset_mv if rising else -offset_mv, step_mv=4.0,
                            rising=rising)
    search = ts.trim_slice(IDEAL, rising, 32 * MV, 8 * MV, 0.05 * MV, widenings=4)
    results, rounds = ts.run_lockstep({"s": search}, lambda requests: {
        name: comparator.decide(*request) for name, request in requests.items()})
    result = results["s"]
    code = end_code
    assert result.code == code
    assert result.residual == pytest.approx(comparator.threshold(code) - IDEAL, abs=0.05 * MV)
    assert result.step == pytest.approx(4.0 * MV, abs=0.1 * MV)
    assert result.error_before == pytest.approx(170.0 * MV, abs=0.125 * MV)
    # 26 to measure it untrimmed, 3 code decisions, 17 to follow one end code out and 9 for its
    # neighbour from there
    assert rounds <= 26 + 3 + 17 + 9


@pytest.mark.parametrize("rising", [True, False])
def test_threshold_between_the_two_lowest_codes(rising):
    # code 0 sits 1.0 mV from the ideal and code 1 3.0 mV from it on the other side
    comparator = Comparator(offset_mv=31.0 if rising else -31.0, step_mv=4.0, rising=rising)
    result = run(comparator, rising)
    assert (result.found, result.code) == (0, 0)
    assert result.residual == pytest.approx(-1.0 * MV if rising else 1.0 * MV, abs=0.05 * MV)


def test_threshold_beyond_every_widening_raises():
    comparator = Comparator(offset_mv=400.0, step_mv=4.0)
    search = ts.threshold_search(ts.MID_CODE, IDEAL, 10 * MV, 0.05 * MV, widenings=4)
    with pytest.raises(ts.SearchError, match="above"):
        ts.run_lockstep({"a": search}, lambda requests: {
            name: comparator.decide(*request) for name, request in requests.items()})


def test_search_error_names_the_slice():
    searches = {"slice7": ts.threshold_search(ts.MID_CODE, IDEAL, 10 * MV, 0.05 * MV)}
    with pytest.raises(ts.SearchError, match="slice7"):
        ts.run_lockstep(searches, lambda requests: {name: False for name in requests})


def test_no_request_is_simulated_twice():
    comparator = Comparator(offset_mv=3.0, step_mv=4.2)
    asked = []

    def simulate(requests):
        asked.extend((code, round(vin, 9)) for code, vin in requests.values())
        return {name: comparator.decide(*request) for name, request in requests.items()}

    search = ts.trim_slice(IDEAL, True, 64 * MV, 16 * MV, 0.05 * MV)
    results, rounds = ts.run_lockstep({"s": search}, simulate)
    assert len(asked) == len(set(asked)) == rounds
    # at most 12 halvings before trim, 3 new code decisions and 9 halvings for each of two
    # codes; code 8 is one of the two here, so its points near the ideal are reused as well
    assert rounds <= 12 + 3 + 2 * 9
    assert abs(results["s"].residual) <= 2.1 * MV + 0.05 * MV


def test_threshold_search_lands_within_resolution():
    comparator = Comparator(offset_mv=-7.31, step_mv=4.0)
    search = ts.threshold_search(ts.MID_CODE, IDEAL, 32 * MV, 0.05 * MV)
    results, _ = ts.run_lockstep({"a": search}, lambda requests: {
        name: comparator.decide(*request) for name, request in requests.items()})
    assert results["a"] == pytest.approx(IDEAL - 7.31 * MV, abs=0.05 * MV)


def test_slices_search_in_lockstep():
    comparators = {"s1": Comparator(3.0, 4.2), "s2": Comparator(-11.0, 3.6), "s3": Comparator(0.4, 5.0)}
    searches = {name: ts.trim_slice(IDEAL, True, 64 * MV, 16 * MV, 0.05 * MV) for name in comparators}
    seen = []

    def simulate(requests):
        seen.append(len(requests))
        return {name: comparators[name].decide(*request) for name, request in requests.items()}

    results, rounds = ts.run_lockstep(searches, simulate)
    assert rounds == len(seen)
    for name, comparator in comparators.items():
        result = results[name]
        assert result.after == pytest.approx(comparator.threshold(result.code), abs=0.05 * MV)
        assert abs(result.residual) <= (comparator.slope / 2 + 0.05 * MV)


# wrong direction, out of range, garbled or missing decisions

def test_wrong_direction_raises():
    comparator = Comparator(offset_mv=5.0, step_mv=4.0, rising=True)
    with pytest.raises(ts.SearchError):
        run(comparator, rising=False)


def test_threshold_out_of_reach_raises():
    comparator = Comparator(offset_mv=80.0, step_mv=4.0)
    with pytest.raises(ts.SearchError):
        run(comparator)


@pytest.mark.parametrize("answer", [None, "1", 1, 0.0])
def test_garbled_decision_raises(answer):
    searches = {"s": ts.trim_slice(IDEAL, True, 64 * MV, 16 * MV, 0.05 * MV)}
    with pytest.raises(ts.SearchError):
        ts.run_lockstep(searches, lambda requests: {name: answer for name in requests})


def test_missing_decision_raises():
    searches = {name: ts.trim_slice(IDEAL, True, 64 * MV, 16 * MV, 0.05 * MV) for name in ["a", "b"]}
    with pytest.raises(ts.SearchError):
        ts.run_lockstep(searches, lambda requests: {"a": True})


def test_endless_search_raises():
    def endless():
        while True:
            yield ts.MID_CODE, IDEAL

    with pytest.raises(ts.SearchError):
        ts.run_lockstep({"s": endless()}, lambda requests: {"s": True}, max_rounds=10)


def test_undecided_pair_raises():
    assert ts.decision(1.19, 0.01, 1.2) is True
    assert ts.decision(0.01, 1.19, 1.2) is False
    for outp, outn in [(1.19, 1.18), (0.02, 0.01), (0.6, 0.1), (float("nan"), 0.0)]:
        with pytest.raises(ts.SearchError):
            ts.decision(outp, outn, 1.2)


def test_reads_levels():
    levels = ts.read_levels((CASES / "trim_levels_good.txt").read_text(), ["op1", "on1", "op2", "on2"])
    assert levels == {"op1": 1.19, "on1": 2.1e-3, "op2": 1.5e-3, "on2": 1.19}
    assert ts.decision(levels["op1"], levels["on1"], 1.2) is True
    assert ts.decision(levels["op2"], levels["on2"], 1.2) is False


@pytest.mark.parametrize("case", ["trim_levels_garbled.txt", "trim_levels_missing.txt"])
def test_garbled_or_missing_levels_raise(case):
    with pytest.raises(ts.SearchError):
        ts.read_levels((CASES / case).read_text(), ["op1", "on1", "op2", "on2"])


# worst over slices

def test_worst_picks_largest_magnitude_in_both_orders():
    assert ts.worst({"a": 1.0, "b": -3.0, "c": 2.0}) == ("b", -3.0)
    assert ts.worst({"c": 2.0, "b": -3.0, "a": 1.0}) == ("b", -3.0)
    assert ts.worst({"a": 0.5, "b": 2.5}) == ("b", 2.5)
    assert ts.worst({"b": 2.5, "a": 0.5}) == ("b", 2.5)


def test_worst_of_nothing_raises():
    with pytest.raises(ts.SearchError):
        ts.worst({})


# halvings of a bracket

@pytest.mark.parametrize("width_mv, resolution_mv, count", [
    (64.0, 0.5, 7), (16.0, 0.125, 7), (64.0, 0.125, 9), (16.0, 0.05, 9), (1.0, 2.0, 0), (0.5, 0.5, 0)])
def test_halvings_known_answers(width_mv, resolution_mv, count):
    assert ts.halvings(width_mv * MV, resolution_mv * MV) == count


@pytest.mark.parametrize("width, resolution", [(0.0, 1e-3), (1e-3, 0.0), (-1e-3, 1e-4), (1e-3, -1e-4)])
def test_halvings_of_an_empty_bracket_raise(width, resolution):
    with pytest.raises(ts.SearchError):
        ts.halvings(width, resolution)


@pytest.mark.parametrize("offset_mv", [-21.3, -0.2, 0.2, 30.9])
def test_untrimmed_search_takes_seven_halvings_to_half_a_millivolt(offset_mv):
    comparator = Comparator(offset_mv=offset_mv, step_mv=4.0)
    asked = []

    def simulate(requests):
        asked.extend(requests.values())
        return {name: comparator.decide(*request) for name, request in requests.items()}

    search = ts.threshold_search(ts.MID_CODE, IDEAL, 32 * MV, 0.5 * MV)
    results, rounds = ts.run_lockstep({"a": search}, simulate)
    assert rounds == len(asked) == 7
    assert results["a"] == pytest.approx(IDEAL + offset_mv * MV, abs=0.25 * MV)
