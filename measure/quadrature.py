"""Spacing and duty of the four quadrature clocks, and the trim arithmetic of the buffers bench."""

import math

import numpy as np

from measure.edges import MeasureError, worst

PHASES = ("i", "q", "ib", "qb")
# each pair is (early phase, late phase), a quarter period apart
PAIRS = (("i", "q"), ("q", "ib"), ("ib", "qb"), ("qb", "i"))
# a, b, c and d
INTERVALS = tuple(f"{early}_{late}" for early, late in PAIRS)


def _edges(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1:
        raise MeasureError(f"{name}: edges must be a flat list")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: an edge time is not a finite number")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: edge times must rise strictly")
    return values


def spacing(early, late, start=-math.inf, stop=math.inf):
    """Mean error of the delay from each early rising edge to the next late one, against a
    quarter of the early phase's own period around that edge.

    Only periods that lie wholly inside [start, stop] are used. The quarter is taken from the
    local period, so that a slow drift of the frequency does not read as skew.
    """
    early = _edges(early, "early")
    late = _edges(late, "late")
    errors = []
    for first, second in zip(early[:-1], early[1:]):
        if first < start or second > stop:
            continue
        cycle = second - first
        following = late[(late > first) & (late < second)]
        if len(following) != 1:
            raise MeasureError(f"{len(following)} late edges inside the period that starts at {first:.4e}")
        errors.append(following[0] - first - cycle / 4)
    if not errors:
        raise MeasureError("no whole period of the early phase lies inside the window")
    return float(np.mean(errors))


def duty(rising, falling, start=-math.inf, stop=math.inf):
    """Mean high time over the periods that lie wholly inside [start, stop], as a share of each period."""
    rising = _edges(rising, "rising")
    falling = _edges(falling, "falling")
    shares = []
    for first, second in zip(rising[:-1], rising[1:]):
        if first < start or second > stop:
            continue
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges inside the period that starts at {first:.4e}")
        shares.append((inside[0] - first) / (second - first))
    if not shares:
        raise MeasureError("no whole period inside the window")
    return float(np.mean(shares))


def spacings(rising, start=-math.inf, stop=math.inf):
    """Spacing errors of all four pairs, keyed 'i_q', 'q_ib', 'ib_qb' and 'qb_i'."""
    missing = [phase for phase in PHASES if phase not in rising]
    if missing:
        raise MeasureError(f"no edges of phase {', '.join(missing)}")
    return {f"{early}_{late}": spacing(rising[early], rising[late], start, stop) for early, late in PAIRS}


def duties(rising, falling, start=-math.inf, stop=math.inf):
    missing = [phase for phase in PHASES if phase not in rising or phase not in falling]
    if missing:
        raise MeasureError(f"no edges of phase {', '.join(missing)}")
    return {phase: duty(rising[phase], falling[phase], start, stop) for phase in PHASES}


def trimmed_pairs(errors):
    """The two errors that the detector nulls together: I to Q and Ib to Qb."""
    missing = [pair for pair in ("i_q", "ib_qb") if pair not in errors]
    if missing:
        raise MeasureError(f"no spacing error for {', '.join(missing)}")
    return [errors["i_q"], errors["ib_qb"]]


def extremes(values):
    """Lowest and highest of a set of values."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick extremes from")
    return float(np.min(values)), float(np.max(values))


def null(code_a, value_a, code_b, value_b):
    """Code at which a quantity that is linear in the code crosses zero."""
    if code_a == code_b:
        raise MeasureError("a null needs two different codes")
    slope = (value_b - value_a) / (code_b - code_a)
    if not math.isfinite(slope) or slope == 0:
        raise MeasureError("the quantity does not move with the code")
    return code_a - value_a / slope


def at_code(code_a, value_a, code_b, value_b, code):
    """Linear interpolation of a quantity measured at two codes."""
    if code_a == code_b:
        raise MeasureError("interpolation needs two different codes")
    return value_a + (value_b - value_a) * (code - code_a) / (code_b - code_a)


def chop_mean(code_straight, code_swapped):
    """The code kept after the two chopped searches: their mean, rounded half up."""
    return int(math.floor((code_straight + code_swapped) / 2 + 0.5))


def flip(codes, decisions):
    """Code where a row of comparator decisions over rising codes turns from 1 to 0.

    decisions[k] is 1 when the comparator asks for a larger code at codes[k]. The code
    returned is the last one that still asks for more, so that the null lies between it
    and the next code. A row that never turns, or turns more than once, is an error.
    """
    codes = list(codes)
    decisions = list(decisions)
    if len(codes) != len(decisions) or len(codes) < 2:
        raise MeasureError("a flip needs at least two codes, each with one decision")
    if any(decision not in (0, 1) for decision in decisions):
        raise MeasureError("a decision must be 0 or 1")
    if any(second <= first for first, second in zip(codes[:-1], codes[1:])):
        raise MeasureError("codes must rise")
    turns = [k for k in range(len(codes) - 1) if decisions[k] != decisions[k + 1]]
    if len(turns) != 1 or decisions[turns[0]] != 1:
        raise MeasureError(f"decisions {decisions} over codes {codes} do not turn once from 1 to 0")
    return codes[turns[0]]


def figures(cases):
    """Worst spacing errors of all four intervals and extreme duties over every seed and N.

    Each case holds 'trimmed' and 'untrimmed' spacing errors (as from spacings) and 'duty' of
    every phase untrimmed. Spacings are returned as magnitudes.
    """
    if not cases:
        raise MeasureError("no cases to summarise")
    trimmed, untrimmed, duty_values = [], [], []
    for case in cases:
        trimmed += interval_values(case["trimmed"])
        untrimmed += interval_values(case["untrimmed"])
        missing = [phase for phase in PHASES if phase not in case["duty"]]
        if missing:
            raise MeasureError(f"no duty of phase {', '.join(missing)}")
        duty_values += [case["duty"][phase] for phase in PHASES]
    low, high = extremes(duty_values)
    return {"spacing_trimmed": abs(worst(trimmed)), "spacing_untrimmed": abs(worst(untrimmed)),
            "duty_min": low, "duty_max": high}


def interval_values(errors):
    """The spacing errors of a, b, c and d in that order."""
    missing = [name for name in INTERVALS if name not in errors]
    if missing:
        raise MeasureError(f"no spacing error for {', '.join(missing)}")
    values = [float(errors[name]) for name in INTERVALS]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a spacing error is not a finite number")
    return values


def skews(errors):
    """I/Q skew (a + c - b - d)/4, I-pair skew (a + b - c - d)/2 and Q-pair skew (b + c - d - a)/2 of the
    four spacing errors."""
    a, b, c, d = interval_values(errors)
    return {"iq": (a + c - b - d) / 4, "i_pair": (a + b - c - d) / 2, "q_pair": (b + c - d - a) / 2}


# edges against a fixed reference

def delays(reference, rising, start=-math.inf, stop=math.inf):
    """Mean delay of each phase's rising edge after the reference's rising edge, over the reference's
    periods that lie wholly inside [start, stop], and that mean period.

    Each edge is taken as a share of the reference period that holds it, and the shares are averaged on
    the circle, so that an edge close to a reference edge does not average to half a period.
    """
    reference = _edges(reference, "reference")
    missing = [phase for phase in PHASES if phase not in rising]
    if missing:
        raise MeasureError(f"no edges of phase {', '.join(missing)}")
    inside = reference[(reference >= start) & (reference <= stop)]
    if len(inside) < 2:
        raise MeasureError("no whole reference period inside the window")
    cycle = float(np.mean(np.diff(inside)))
    found = {}
    for phase in PHASES:
        late = _edges(rising[phase], phase)
        late = late[(late >= inside[0]) & (late < inside[-1])]
        if len(late) != len(inside) - 1:
            raise MeasureError(f"{len(late)} edges of {phase} over {len(inside) - 1} reference periods")
        holder = np.searchsorted(inside, late, side="right") - 1
        share = (late - inside[holder]) / (inside[holder + 1] - inside[holder])
        angle = np.angle(np.mean(np.exp(2j * np.pi * share)))
        found[phase] = float(angle / (2 * np.pi) % 1.0 * cycle)
    return found, cycle


def wrap(value, cycle):
    """A time difference folded into (-cycle/2, cycle/2]."""
    return cycle / 2 - (cycle / 2 - value) % cycle


# trims

TRIMS = ("trim_iq", "trim_i", "trim_q")
# phases each trim moves
MOVES = {"trim_iq": ("q", "qb"), "trim_i": ("i", "ib"), "trim_q": ("q", "qb")}
QSEL = {"trim_iq": 0, "trim_i": 1, "trim_q": 2}
# detector pairings: (vp side, vn side) intervals at each qsel
PAIRINGS = {0: (("i_q", "ib_qb"), ("q_ib", "qb_i")), 1: (("i_q", "q_ib"), ("ib_qb", "qb_i")),
            2: (("q_ib", "ib_qb"), ("qb_i", "i_q")), 3: (("i_q", "ib_qb"), ("i_q", "ib_qb"))}


class TrimModel:
    """Edges and latch levels at any three codes, linear in each code, from windows at known codes.

    Each window is (codes, delays, period, levels): codes a dict over TRIMS, delays each phase's rising
    edge after a fixed reference (as from delays), and levels each latch's mean output keyed by interval.
    A trim's slope comes from the first pair of successive windows that changes it, in which no other
    trim that moves the same phases may change. Every latch level is its first window's level plus one
    gain, fitted over all windows, times its interval's move.
    """

    def __init__(self, windows):
        if len(windows) < 2:
            raise MeasureError("a trim model needs at least two windows")
        for codes, found, cycle, levels in windows:
            if set(codes) != set(TRIMS) or set(found) != set(PHASES) or set(levels) != set(INTERVALS):
                raise MeasureError("a window lacks a code, a phase or a latch level")
            if not cycle > 0:
                raise MeasureError("a window's period must be positive")
        self.base_codes, self.base_delays, self.period, self.base_levels = windows[0]
        self.slopes = {}
        for trim in TRIMS:
            for (codes, found, cycle, _), (after, moved, _, _) in zip(windows[:-1], windows[1:]):
                change = after[trim] - codes[trim]
                if change == 0:
                    continue
                clash = [other for other in TRIMS if other != trim and after[other] != codes[other]
                         and set(MOVES[other]) & set(MOVES[trim])]
                if clash:
                    raise MeasureError(f"{trim} changes with {', '.join(clash)}, which moves the same edges")
                self.slopes[trim] = {phase: wrap(moved[phase] - found[phase], cycle) / change
                                     for phase in MOVES[trim]}
                break
            else:
                raise MeasureError(f"no pair of windows changes {trim}")

        # one gain for all four latches, least squares through the measured moves
        moves, steps = [], []
        base = self.intervals(self.base_codes)
        for codes, _, _, levels in windows[1:]:
            shifted = self.intervals(codes)
            for name in INTERVALS:
                moves.append(levels[name] - self.base_levels[name])
                steps.append(shifted[name] - base[name])
        steps, moves = np.array(steps), np.array(moves)
        if not np.sum(steps ** 2) > 0:
            raise MeasureError("no interval moved between the windows")
        self.gain = float(np.sum(steps * moves) / np.sum(steps ** 2))

    def edges(self, codes):
        found = dict(self.base_delays)
        for trim in TRIMS:
            for phase, slope in self.slopes[trim].items():
                found[phase] += slope * (codes[trim] - self.base_codes[trim])
        return found

    def intervals(self, codes):
        """Spacing errors of the four intervals, keyed as spacings()."""
        found = self.edges(codes)
        quarter = self.period / 4
        errors = {}
        for early, late in PAIRS:
            errors[f"{early}_{late}"] = wrap(found[late] - found[early] - quarter, self.period)
        return errors

    def levels(self, codes):
        base = self.intervals(self.base_codes)
        shifted = self.intervals(codes)
        return {name: self.base_levels[name] + self.gain * (shifted[name] - base[name]) for name in INTERVALS}

    def sides(self, codes, qsel):
        """The two latch levels on the vp side and the two on the vn side at a qsel."""
        found = self.levels(codes)
        plus, minus = PAIRINGS[qsel]
        return [found[name] for name in plus], [found[name] for name in minus]

    def step(self, trim):
        """Move per code of the skew that a trim corrects."""
        slope = self.slopes[trim]
        if trim == "trim_iq":
            return (slope["q"] + slope["qb"]) / 2
        early, late = MOVES[trim]
        return slope[late] - slope[early]

    def null(self, trim, codes):
        """Code of one trim, the others held, at which the detector's sides are equal, unrounded."""
        def difference(code):
            plus, minus = self.sides(codes | {trim: code}, QSEL[trim])
            return sum(plus) / 2 - sum(minus) / 2
        return null(0, difference(0), 1, difference(1))


class Search:
    """Successive approximation over the unsigned codes of some bits, as the logic runs it.

    Each trial sets the next bit below the ones already decided. The bit is kept when the decision
    equals keep, so that the search ends on the highest code that was never judged past the null.
    """

    def __init__(self, bits, keep):
        if bits < 1 or keep not in (0, 1):
            raise ValueError("a search needs one bit or more and a decision of 0 or 1 to keep")
        self.bit, self.code, self.keep = bits - 1, 0, keep

    @property
    def done(self):
        return self.bit < 0

    @property
    def trial(self):
        if self.done:
            raise MeasureError("the search has ended")
        return self.code | 1 << self.bit

    def update(self, decision):
        if decision not in (0, 1):
            raise MeasureError("a decision must be 0 or 1")
        if decision == self.keep:
            self.code = self.trial
        self.bit -= 1


def kept_code(straight, swapped, up):
    """(c0 + c1 + 1)/2 of the two chop states' codes; a tie goes up when up is true, else down. Returns the
    code and whether it was a tie."""
    total = straight + swapped + 1
    if total % 2:
        return total // 2 + int(bool(up)), True
    return total // 2, False


def spread(values):
    """Standard deviation over samples (population), which needs two or more finite values."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs two or more finite values")
    return float(np.std(values))
