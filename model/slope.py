"""Slope tracker reference: the DIR that pf_tracker registers for a sequence of codes."""

RISING = 1
FALLING = 0


class Tracker:
    """One pf_tracker. clock() is a CLK rising edge with the code on D, reset() is RSTN low."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.previous = 0
        self.primed = False
        self.dir = RISING

    def clock(self, code):
        code = int(code)
        if not 0 <= code <= 31:
            raise ValueError(f"code {code} is outside 0 to 31")
        if self.primed and code > self.previous:
            self.dir = RISING
        elif self.primed and code < self.previous:
            self.dir = FALLING
        self.previous = code
        self.primed = True
        return self.dir


def track(codes):
    """DIR after each edge, starting from reset: element n compares codes[n] with codes[n - 1].

    The first code only loads the comparison register, so DIR reads 1 until the code moves.
    """
    tracker = Tracker()
    return [tracker.clock(code) for code in codes]
