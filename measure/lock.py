"""Lock decisions of the loop bench, from edge times and waveforms."""

from dataclasses import dataclass

import numpy as np

from measure.edges import MeasureError, paired_phase_errors, time_mean

PS = 1e-12
REFERENCE_PERIOD = 4e-9

# settling run
LOCK_SPAN = 200e-9
LOCK_SPREAD = 2 * PS
LOCK_ERROR = 50 * PS
LOCK_SHARE = 0.2

# transistor cycles
PERIOD_TOLERANCE = 0.05e-2
GAIN_SHARE = 0.5


def _finite(name, *arrays):
    out = []
    for array in arrays:
        array = np.asarray(array, float)
        if array.ndim != 1:
            raise MeasureError(f"{name}: expected a list of numbers")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: input holds a value that is not finite")
        out.append(array)
    return out


def paired_errors(ref_edges, div_edges, period=REFERENCE_PERIOD):
    """Each feedback edge with its offset from the nearest reference edge (positive when div is late).

    Feedback edges more than half a period from every reference edge are left out, with their times.
    """
    ref_edges, div_edges = _finite("phase error", ref_edges, div_edges)
    return paired_phase_errors(ref_edges, div_edges, period)


@dataclass(frozen=True)
class Settling:
    mean: float
    spread: float
    start: float
    points: int

    @property
    def locked(self):
        settled = abs(self.mean) <= LOCK_ERROR and abs(self.mean) < LOCK_SHARE * abs(self.start)
        return bool(settled and self.spread <= LOCK_SPREAD)


def settling(stamps, errors, start_error, span=LOCK_SPAN, period=REFERENCE_PERIOD):
    """Mean and largest departure from the mean of the phase error over the last span of a run."""
    stamps, errors = _finite("settling", stamps, errors)
    if len(stamps) != len(errors):
        raise MeasureError("settling: stamps and errors differ in length")
    if len(stamps) < 2 or np.any(np.diff(stamps) <= 0):
        raise MeasureError("settling: stamps must rise")
    if stamps[-1] - stamps[0] < span:
        raise MeasureError("settling: the run is shorter than the lock span")
    late = errors[stamps > stamps[-1] - span]
    # a dropped edge inside the span would hide a cycle slip
    if len(late) < round(span / period) - 1:
        raise MeasureError(f"settling: {len(late)} feedback edges in the last {span * 1e9:.0f} ns")
    mean = float(np.mean(late))
    return Settling(mean, float(np.max(np.abs(late - mean))), float(start_error), len(late))


@dataclass(frozen=True)
class Alignment:
    period: float
    vctrl_step: float
    next_edge: float


def alignment(div_edge, ring_edges, ratio, target, kvco, kick, lead):
    """The free-running deck's div period from the ring's edges after div_edge, the vctrl step that brings the
    ring to target, and the first div edge at least lead after a kick that makes the step at once.

    The ring keeps its phase through the kick and runs at target after it."""
    (ring_edges,) = _finite("alignment", ring_edges)
    div_edge, target, kvco, kick, lead = (float(value) for value in (div_edge, target, kvco, kick, lead))
    if not np.all(np.isfinite([div_edge, target, kvco, kick, lead])):
        raise MeasureError("alignment: a value that is not finite")
    if len(ring_edges) < 2 or np.any(np.diff(ring_edges) <= 0):
        raise MeasureError("alignment: needs at least two rising ring edges")
    if ring_edges[0] <= div_edge or kick <= ring_edges[-1]:
        raise MeasureError("alignment: the ring edges must lie between the div edge and the kick")
    if target <= 0 or kvco == 0:
        raise MeasureError("alignment: target and gain must be non-zero")
    period = ratio * float(np.mean(np.diff(ring_edges)))
    step = (target - ratio / period) / kvco
    phase = (kick - div_edge) / period
    left = 1 - (phase - np.floor(phase))
    after = ratio / target
    later = max(0.0, float(np.ceil(lead / after - left)))
    return Alignment(period, float(step), float(kick + (left + later) * after))


def cycle_counts(clock_edges, div_edges):
    """Clock edges counted in each div period."""
    clock_edges, div_edges = _finite("count", clock_edges, div_edges)
    if len(div_edges) < 2:
        raise MeasureError("count: fewer than two div edges")
    return [int(np.sum((clock_edges > start) & (clock_edges <= stop)))
            for start, stop in zip(div_edges[:-1], div_edges[1:])]


def counted_right(counts, ratio, periods):
    return len(counts) >= periods and all(count == ratio for count in counts)


def period_error(div_edges, period=REFERENCE_PERIOD):
    """Mean div period against the reference period, as a fraction."""
    (div_edges,) = _finite("div period", div_edges)
    if len(div_edges) < 2 or np.any(np.diff(div_edges) <= 0):
        raise MeasureError("div period: needs at least two rising div edges")
    mean = (div_edges[-1] - div_edges[0]) / (len(div_edges) - 1)
    return float(mean / period - 1)


@dataclass(frozen=True)
class ChargeLine:
    gain: float
    static: float


def charge_line(errors, charges):
    """Line through the pump's charge per cycle against that cycle's phase error.

    The charge is what the pump adds to the filter, so it falls as div falls later: gain is the slope's
    negative (a current) and static is the phase error at which the line crosses zero.
    """
    errors, charges = _finite("charge line", errors, charges)
    if len(errors) != len(charges):
        raise MeasureError("charge line: errors and charges differ in length")
    if len(errors) < 3:
        raise MeasureError("charge line: fewer than three cycles")
    if np.ptp(errors) < 5 * PS:
        raise MeasureError("charge line: the phase errors span less than 5 ps")
    slope, offset = np.polyfit(errors, charges, 1)
    return ChargeLine(float(-slope), float(-offset / slope))


def corrects(line, current):
    """The pump pulls the right way, with at least half its design current."""
    return line.gain >= GAIN_SHARE * current


def locked(settle, counts_right, line, current, div_period_error):
    return bool(settle.locked and counts_right and corrects(line, current)
                and abs(div_period_error) <= PERIOD_TOLERANCE)


def power(time, supply_current, start, stop, vdd):
    """Mean power drawn from a supply whose source current is negative while it delivers."""
    time, supply_current = _finite("power", time, supply_current)
    drawn = -time_mean(time, supply_current, start, stop) * vdd
    if drawn <= 0:
        raise MeasureError("power: the supply delivers no power; check the current's sign")
    return drawn


def band_search(frequency_at, target, bits=4):
    """Binary search over the band code for the band whose frequency is nearest the target.

    frequency_at(code) measures one band; frequency rises with the code. A bit is kept while its trial band
    is not above the target, so the search ends between the last kept and the next band up, and keeps the
    nearer of the two. Returns the code and every measured frequency by code.
    """
    measured = {}

    def measure(code):
        if code not in measured:
            value = float(frequency_at(code))
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"band search: band {code} gave {value}")
            measured[code] = value
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if measure(trial) <= target:
            code = trial
    low, high = code, min(code + 1, 2 ** bits - 1)
    if abs(measure(high) - target) < abs(measure(low) - target):
        code = high
    else:
        code = low
    for lower, upper in zip(sorted(measured), sorted(measured)[1:]):
        if measured[upper] <= measured[lower]:
            raise MeasureError(f"band search: band {upper} is not faster than band {lower}")
    return code, measured
