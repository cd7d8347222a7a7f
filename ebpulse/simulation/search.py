import math
from dataclasses import dataclass, field

PS = 1e-12
NS = 1e-9
CLOSURE = 0.5 * PS
LIMIT = 40
SCAN_POINTS = 5
NARROWEST_WINDOW = 20 * PS
WIDE_WINDOWS = (2 * NS, 8 * NS)
WARM_WINDOW = 4 * PS
GUARDS = (10 * PS, 20 * PS)
SHORTEST_GAP = 1 * PS

FOUND = "found"
UNCONSTRAINED = "unconstrained"
NOT_WORKING = "not_working"
NON_MONOTONIC = "non_monotonic"
AT_LIMIT = "limit"


class LimitReached(Exception):
    pass


@dataclass
class Outcome:
    status: str
    value: float = None
    bracket: tuple = None
    simulations: int = 0
    trials: list = field(default_factory=list)

    def record(self):
        record = {
            "status": self.status,
            "value": self.value,
            "bracket": list(self.bracket) if self.bracket else None,
            "simulations": self.simulations,
        }
        # a window that is not monotonic keeps each verdict change as the two swept times around it
        # and the verdict after it, which QA reports in place of a value
        if self.status == NON_MONOTONIC:
            record["changes"] = [[low, high, passed] for (low, _), (high, passed) in changes(self.trials)]
        return record


class Counter:
    """Trials of one search, counted. A trial gives a verdict or, where margins is set, a margin
    that passes at zero and above, or None where the trial fails with no margin to measure."""

    def __init__(self, evaluate, limit, floor=None, margins=False):
        self.evaluate = evaluate
        self.limit = limit
        self.floor = floor
        self.known = {}
        self.margins = {} if margins else None
        self.seeded = 0

    def seed(self, results):
        """Trials of another search at the same point, which this one reads but did not run."""
        for swept, result in results.items():
            if swept in self.known:
                continue
            self.seeded += 1
            if self.margins is None or result is None:
                self.known[swept] = bool(result) if self.margins is None else False
            else:
                self.margins[swept] = float(result)
                self.known[swept] = self.margins[swept] >= 0.0

    @property
    def simulations(self):
        return len(self.known) - self.seeded

    def __call__(self, swept):
        if self.floor is not None and swept < self.floor:
            swept = self.floor
        if swept in self.known:
            return self.known[swept]
        if self.simulations >= self.limit:
            raise LimitReached()
        result = self.evaluate(swept)
        if self.margins is None:
            self.known[swept] = bool(result)
        elif result is None:
            self.known[swept] = False
        else:
            self.margins[swept] = float(result)
            self.known[swept] = self.margins[swept] >= 0.0
        return self.known[swept]

    def ordered(self):
        return sorted(self.known.items())


def changes(ordered):
    return [
        (ordered[index], ordered[index + 1])
        for index in range(len(ordered) - 1)
        if ordered[index][1] != ordered[index + 1][1]
    ]


def scan(counter, centre, width):
    step = width / (SCAN_POINTS - 1)
    for position in range(SCAN_POINTS):
        counter(centre - width / 2 + position * step)


def window_for(last_step):
    return max(NARROWEST_WINDOW, abs(last_step) / 2 if last_step is not None else 0.0)


def search(
    evaluate, prediction, last_step=None, limit=LIMIT, closure=CLOSURE, floor=None, floor_passes=None, margins=False,
    window=None,
):
    """Find the least swept time that passes, where a point passes at and above its boundary.

    A floor is the least swept time that can be tried (the full-ramp width of a pulse); a trial
    below it is taken at the floor, and floor_passes gives its result when it is known already.
    Where margins is set, evaluate gives a margin rather than a verdict, and the bracket closes by
    false position on the margins at its ends, and by halving where an end has none.

    Where window is given, the point starts warm: the two ends of that window around the prediction
    are tried and the window is doubled outward until the verdict changes, and once the bracket has
    closed, the guard trials above the result must pass. Otherwise five swept times are scanned.
    """
    counter = Counter(evaluate, limit, floor, margins)
    if floor is not None:
        prediction = max(prediction, floor)
        if floor_passes is not None:
            counter.known[floor] = bool(floor_passes)
    try:
        if window is None:
            bracket = _locate(counter, prediction, window_for(last_step))
        else:
            bracket = _open(counter, prediction, window)
        if isinstance(bracket, str):
            return _outcome(counter, bracket)
        failing, passing = _close(counter, *bracket, closure)
        if window is not None:
            for guard in GUARDS:
                counter(passing + guard)
            if len(changes(counter.ordered())) > 1:
                return _outcome(counter, NON_MONOTONIC)
    except LimitReached:
        return _outcome(counter, AT_LIMIT)
    return _found(counter, failing, passing)


def pushout(evaluate, start, gap, seeds, limit=LIMIT, closure=CLOSURE, margins=True):
    """The push-out boundary at or above a pass-fail result, from margins that evaluate gives, or
    verdicts where margins is not set.

    seeds holds the trials of the pass-fail search at this point (its failing end with no margin,
    its result and its guards with theirs), given as evaluate would give them, which are read and
    not run again. The upper end is placed at start + gap and the gap doubled until the upper end
    passes, after which the bracket closes as in search.
    """
    counter = Counter(evaluate, limit, margins=margins)
    counter.seed(seeds)
    step = max(gap, SHORTEST_GAP)
    try:
        counter(start)
        while True:
            bracket = _judge(counter)
            if isinstance(bracket, str):
                return _outcome(counter, bracket)
            if bracket is not None:
                break
            if counter.ordered()[0][1]:
                # nothing below the start was tried, as at a pulse's floor, which is then the value
                bracket = (start, start)
                break
            highest = counter.ordered()[-1][0]
            while start + step <= highest:
                step *= 2
            if step > WIDE_WINDOWS[-1]:
                return _outcome(counter, NOT_WORKING)
            counter(start + step)
        failing, passing = _close(counter, *bracket, closure)
    except LimitReached:
        return _outcome(counter, AT_LIMIT)
    return _found(counter, failing, passing)


def _close(counter, failing, passing, closure):
    """Bisect a bracket down to the closure, by false position where both ends have margins."""
    weights = {True: 1.0, False: 1.0}
    kept = None
    # steps that halving would take, and one more that false position may spend
    steps = max(math.ceil(math.log2((passing - failing) / closure)), 0) + 1
    step = 0
    while passing - failing > closure:
        radius = max(closure / 2 * 2 ** (steps - step) - (passing - failing) / 2, 0.0)
        step += 1
        trial = _next_trial(counter, failing, passing, closure, weights, radius)
        passed = counter(trial)
        if passed:
            passing = trial
        else:
            failing = trial
        # Illinois: an end kept for a second step in a row counts half, so that false
        # position steps across the boundary rather than creeping up on it from one side
        weights[passed] = 1.0
        if kept == (not passed):
            weights[not passed] /= 2
        kept = not passed
    return failing, passing


def _next_trial(counter, failing, passing, closure, weights, radius):
    """False position on the margins at both ends, or the middle where an end has no margin.

    The trial stays half a closure inside the bracket, so that a trial next to the boundary closes
    it, and within radius of the middle, which bounds the steps by those of halving plus one
    (the projection of the ITP method)."""
    middle = (failing + passing) / 2
    if counter.margins is None:
        return middle
    below, above = counter.margins.get(failing), counter.margins.get(passing)
    if below is None or above is None or not below < 0.0 <= above:
        return middle
    below, above = below * weights[False], above * weights[True]
    estimate = failing + (passing - failing) * below / (below - above)
    estimate = min(max(estimate, middle - radius), middle + radius)
    return min(max(estimate, failing + closure / 2), passing - closure / 2)


def _open(counter, prediction, width):
    """The two ends of a window around the prediction, the end on the side that the verdict points
    to moved out by doubling until the verdict changes, up to the widest scan."""
    low, high = prediction - width / 2, prediction + width / 2
    counter(low)
    counter(high)
    while True:
        verdict = _judge(counter)
        if verdict is not None:
            return verdict
        all_pass = counter.ordered()[0][1]
        if width >= WIDE_WINDOWS[-1]:
            return UNCONSTRAINED if all_pass else NOT_WORKING
        width *= 2
        if all_pass:
            low = prediction - width / 2
            counter(low)
        else:
            high = prediction + width / 2
            counter(high)


def _locate(counter, prediction, width):
    scan(counter, prediction, width)
    verdict = _judge(counter)
    if verdict is not None:
        return verdict
    # one shift toward the side the scan points to, then the wide windows
    all_pass = counter.ordered()[0][1]
    shifted = prediction - width if all_pass else prediction + width
    scan(counter, shifted, width)
    verdict = _judge(counter)
    if verdict is not None:
        return verdict
    for wide in WIDE_WINDOWS:
        scan(counter, prediction, wide)
        verdict = _judge(counter)
        if verdict is not None:
            return verdict
    return UNCONSTRAINED if counter.ordered()[0][1] else NOT_WORKING


def _judge(counter):
    found = changes(counter.ordered())
    if not found:
        return None
    if len(found) > 1:
        return NON_MONOTONIC
    (low, low_pass), (high, high_pass) = found[0]
    if low_pass and not high_pass:
        return NON_MONOTONIC
    return (low, high)


def _outcome(counter, status):
    return Outcome(status, simulations=counter.simulations, trials=counter.ordered())


def _found(counter, failing, passing):
    outcome = _outcome(counter, FOUND)
    outcome.value = passing
    outcome.bracket = (failing, passing)
    return outcome


def predict(measured, shipped, positions, index):
    """Start of the point at positions[index] of one table row, with the last step for its window."""
    before = [(positions[k], measured[k]) for k in range(index) if measured[k] is not None]
    if len(before) >= 2:
        (x0, y0), (x1, y1) = before[-2], before[-1]
        slope = (y1 - y0) / (x1 - x0)
        return y1 + slope * (positions[index] - x1), y1 - y0
    if len(before) == 1 and shipped is not None:
        x1, y1 = before[-1]
        previous = positions.index(x1)
        return y1 + shipped[index] - shipped[previous], None
    if shipped is not None:
        return shipped[index], None
    if before:
        return before[-1][1], None
    raise ValueError("no prediction: neither a shipped entry nor a measured neighbour")
