"""Spacing and duty of the four quadrature clocks, and the trim arithmetic of the buffers bench."""

import math

import numpy as np

from measure.edges import MeasureError, worst

PHASES = ("i", "q", "ib", "qb")
# each pair is (early phase, late phase), a quarter period apart
PAIRS = (("i", "q"), ("q", "ib"), ("ib", "qb"), ("qb", "i"))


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
    """Worst spacing errors and extreme duties over every seed and N.

    Each case holds 'trimmed' and 'untrimmed' spacing errors (as from spacings) and 'duty' of
    every phase at the centre code. Spacings are returned as magnitudes.
    """
    if not cases:
        raise MeasureError("no cases to summarise")
    trimmed, untrimmed, duty_values = [], [], []
    for case in cases:
        trimmed += trimmed_pairs(case["trimmed"])
        untrimmed += trimmed_pairs(case["untrimmed"])
        missing = [phase for phase in PHASES if phase not in case["duty"]]
        if missing:
            raise MeasureError(f"no duty of phase {', '.join(missing)}")
        duty_values += [case["duty"][phase] for phase in PHASES]
    low, high = extremes(duty_values)
    return {"spacing_trimmed": abs(worst(trimmed)), "spacing_untrimmed": abs(worst(untrimmed)),
            "duty_min": low, "duty_max": high}
