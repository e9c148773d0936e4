"""Trim search of the comparator slices: the code from the MSB on the comparator's decision,
then the nearer of the code found and the next one, and threshold searches by bisection.

Each search is a generator that yields (code, vin) requests and is sent the comparator's
decision (True when it calls the input above its threshold). run_lockstep() drives many
searches together, one request each per simulation round.
"""

from dataclasses import dataclass
import math
import re

BITS = 4
CODES = 1 << BITS
MID_CODE = 1 << (BITS - 1)


class SearchError(Exception):
    pass


@dataclass
class SliceResult:
    ideal: float
    before: float
    code: int
    after: float
    step: float
    found: int

    @property
    def error_before(self):
        return abs(self.before - self.ideal)

    @property
    def residual(self):
        return self.after - self.ideal


def check_decision(decision):
    if decision is not True and decision is not False:
        raise SearchError(f"no decision from the comparator (got {decision!r})")
    return decision


def halvings(width, resolution):
    """Halvings that bring a bracket of width down to resolution or below."""
    if width <= 0 or resolution <= 0:
        raise SearchError("bracket width and resolution must be positive")
    # A width that is a power of two times the resolution must not earn an extra halving from
    # rounding (64 mV / 0.5 mV is 7, not 8).
    return max(0, math.ceil(math.log2(width / resolution) - 1e-9))


def bisect(code, low, high, resolution):
    """Halves [low, high] to resolution; returns the bracket and which ways it moved."""
    seen_above = seen_below = False
    for _ in range(halvings(high - low, resolution)):
        middle = 0.5 * (low + high)
        if check_decision((yield code, middle)):
            high, seen_above = middle, True
        else:
            low, seen_below = middle, True
    return low, high, seen_above, seen_below


def threshold_search(code, center, span, resolution, widenings=0, side=None):
    """Threshold at code, searched between center - span and center + span to resolution.

    A threshold beyond the window is followed outward in steps that double, at most
    widenings times, and then bisected, so that a far threshold is still measured. side
    ("above" or "below") says that the threshold is known to lie on that side of center, so the
    search steps outward from center at once.
    """
    if span <= 0 or resolution <= 0 or 2 * span <= resolution:
        raise SearchError("span and resolution must be positive, and the window wider than resolution")
    if side is None:
        low, high, seen_above, seen_below = yield from bisect(code, center - span, center + span,
                                                              resolution)
        if seen_above and seen_below:
            return 0.5 * (low + high)

        # never crossed one way, so test the window's own end, then step outward
        upward = not seen_above
        inner, edge = (low, high) if upward else (high, low)
    elif side in ("above", "below"):
        upward = side == "above"
        inner, edge = center, (center + span if upward else center - span)
    else:
        raise SearchError(f"side must be above or below, not {side!r}")

    width = 2 * span
    for _ in range(widenings + 1):
        above = check_decision((yield code, edge))
        if above == upward:
            low, high = sorted((inner, edge))
            low, high, _, _ = yield from bisect(code, low, high, resolution)
            return 0.5 * (low + high)
        inner = edge
        edge = edge + width if upward else edge - width
        width *= 2
    direction = "above" if upward else "below"
    raise SearchError(f"threshold at code {code} is {direction} {inner:.6f} V")


def code_search(ideal, rising):
    """Sets the bits from the MSB with the input at its ideal threshold.

    rising says whether the threshold rises with the code. The result is the last code whose
    threshold lies on the starting side of the ideal, so the next code lies on the other side.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        above = check_decision((yield trial, ideal))
        if above == rising:
            code = trial
    return code


def nearest_code(ideal, thresholds, rising):
    """Picks the code whose threshold is nearer the ideal, from two neighbouring codes."""
    if len(thresholds) != 2:
        raise SearchError("nearest-code choice needs exactly two codes")
    lower, upper = sorted(thresholds)
    if upper != lower + 1:
        raise SearchError(f"codes {lower} and {upper} are not neighbours")
    step = thresholds[upper] - thresholds[lower]
    if (step > 0) != rising or step == 0:
        raise SearchError(f"threshold moves the wrong way from code {lower} to {upper} ({step * 1e3:+.3f} mV)")
    chosen = min((lower, upper), key=lambda code: abs(thresholds[code] - ideal))
    return chosen, abs(step)


def remembered(search, memo):
    """Runs search, answering a request already decided from memo instead of simulating it again."""
    try:
        request = next(search)
        while True:
            # keyed to 1 nV, far below the 0.1 uV that the decks are given
            key = (request[0], round(request[1], 9))
            if key not in memo:
                memo[key] = check_decision((yield request))
            request = search.send(memo[key])
    except StopIteration as stop:
        return stop.value


def trim_slice(ideal, rising, span, near_span, resolution, before_resolution=None, widenings=0):
    # The searches all start at the ideal threshold, so a code's first decision there is reused.
    memo = {}
    before = yield from remembered(
        threshold_search(MID_CODE, ideal, span, before_resolution or resolution, widenings), memo)
    found = yield from remembered(code_search(ideal, rising), memo)

    # the last code has no next one, so its lower neighbour gives the step
    pair = (found, found + 1) if found < CODES - 1 else (found - 1, found)
    sides = {}
    for code in pair:
        key = (code, round(ideal, 9))
        if key in memo:
            sides[code] = "below" if memo[key] else "above"

    thresholds = {}
    if len(sides) == 2 and sides[pair[0]] != sides[pair[1]]:
        for code in pair:
            thresholds[code] = yield from remembered(
                threshold_search(code, ideal, near_span, resolution, widenings), memo)
    else:
        # Out of the trim's reach: both codes lie on one side of the ideal. The code whose side
        # is known is followed outward from the ideal, and its neighbour from there.
        first = next(code for code in (pair[1], pair[0]) if code in sides)
        other = pair[0] if first == pair[1] else pair[1]
        thresholds[first] = yield from remembered(
            threshold_search(first, ideal, near_span, resolution, widenings, sides[first]), memo)
        other_side = "above" if (other > first) == rising else "below"
        thresholds[other] = yield from remembered(
            threshold_search(other, thresholds[first], near_span, resolution, widenings,
                             other_side), memo)

    chosen, step = nearest_code(ideal, thresholds, rising)
    return SliceResult(ideal=ideal, before=before, code=chosen, after=thresholds[chosen],
                       step=step, found=found)


def search_rounds(span, resolution, widenings=0):
    """Most requests that threshold_search() can make."""
    return 2 * halvings(2 * span, resolution) + 2 * widenings + 1


def slice_rounds(span, near_span, resolution, before_resolution=None, widenings=0):
    """Most requests that trim_slice() can make."""
    return (search_rounds(span, before_resolution or resolution, widenings) + BITS
            + 2 * search_rounds(near_span, resolution, widenings))


def run_lockstep(searches, simulate, max_rounds=200):
    """Runs searches together. simulate(requests) gets {name: (code, vin)} and returns {name: decision}."""
    results, pending, generators = {}, {}, dict(searches)
    for name, generator in generators.items():
        try:
            pending[name] = next(generator)
        except StopIteration as stop:
            results[name] = stop.value

    rounds = 0
    while pending:
        rounds += 1
        if rounds > max_rounds:
            raise SearchError(f"searches still open after {max_rounds} rounds: {sorted(pending)}")
        decisions = simulate(dict(pending))
        for name in list(pending):
            if name not in decisions:
                raise SearchError(f"no decision for {name}")
            try:
                pending[name] = generators[name].send(check_decision(decisions[name]))
            except StopIteration as stop:
                results[name] = stop.value
                del pending[name]
            except SearchError as error:
                raise SearchError(f"{name}: {error}") from None
    return results, rounds


def worst(values):
    """The entry of largest magnitude, as (name, value)."""
    if not values:
        raise SearchError("no values to pick the worst from")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


# reading ngspice output

LEVEL = re.compile(r"^\s*(?:v\()?(\w+)\)?(?:\[\w+\])?\s*=\s*(\S+)\s*$")


def read_levels(text, nets):
    """Final voltages of the named nets from ngspice 'print' lines; every net exactly once."""
    levels = {}
    for line in text.splitlines():
        match = LEVEL.match(line)
        if not match or match.group(1).lower() not in nets:
            continue
        net = match.group(1).lower()
        if net in levels:
            raise SearchError(f"{net} printed twice")
        try:
            levels[net] = float(match.group(2))
        except ValueError:
            raise SearchError(f"unreadable level for {net}: {match.group(2)!r}") from None
    missing = [net for net in nets if net not in levels]
    if missing:
        raise SearchError(f"no level for {', '.join(missing[:5])}")
    return levels


def decision(outp, outn, vdd):
    """True when OUTP won, False when OUTN won. A pair that has not split raises."""
    high, low = 0.7 * vdd, 0.3 * vdd
    if outp > high and outn < low:
        return True
    if outn > high and outp < low:
        return False
    raise SearchError(f"comparator has not decided (OUTP {outp:.3f} V, OUTN {outn:.3f} V)")
