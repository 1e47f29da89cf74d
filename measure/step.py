"""Response of the loop to a phase or a frequency step, from the phase error at each div edge."""

from dataclasses import dataclass

import numpy as np

from measure.edges import MeasureError

PS = 1e-12
SETTLE_BAND = 10 * PS
# the final value is the mean over the run's tail, which must lie after the settling time
FINAL_SPAN = 100e-9
KINDS = ("phase", "frequency")


@dataclass(frozen=True)
class Response:
    peak: float
    settle: float
    final: float


def response(stamps, errors, start, kind, band=SETTLE_BAND, final_span=FINAL_SPAN):
    """Peak error and settling time of one step, with the error's final value.

    stamps are the div edges and errors their phase errors (lock.paired_errors), start the time of the step.
    A phase step's peak is its overshoot, the largest excursion past the final value against the sign of the
    first error; a frequency step's peak is the largest phase error. The settling time runs from start until
    the error stays within band of its final value, interpolated between div edges.
    """
    if kind not in KINDS:
        raise MeasureError(f"step: kind must be one of {', '.join(KINDS)}, not {kind!r}")
    stamps = np.asarray(stamps, float)
    errors = np.asarray(errors, float)
    if stamps.ndim != 1 or errors.ndim != 1 or len(stamps) != len(errors):
        raise MeasureError("step: stamps and errors must be lists of equal length")
    if not (np.all(np.isfinite(stamps)) and np.all(np.isfinite(errors)) and np.isfinite(start)):
        raise MeasureError("step: input holds a value that is not finite")
    if len(stamps) < 3 or np.any(np.diff(stamps) <= 0):
        raise MeasureError("step: needs at least three rising stamps")
    if stamps[0] < start:
        raise MeasureError("step: a stamp lies before the step")

    tail = stamps > stamps[-1] - final_span
    final = float(np.mean(errors[tail]))
    departure = errors - final

    if kind == "phase":
        sign = np.sign(departure[0])
        if sign == 0:
            raise MeasureError("step: the phase step starts at its final value")
        peak = float(max(0.0, np.max(-sign * departure)))
    else:
        peak = float(np.max(np.abs(errors)))

    outside = np.nonzero(np.abs(departure) > band)[0]
    if not len(outside):
        settle = 0.0
    else:
        last = outside[-1]
        if last == len(stamps) - 1:
            raise MeasureError("step: the error has not settled by the end of the run")
        # the band's edge between the last edge outside it and the next one inside
        before, after = abs(departure[last]), abs(departure[last + 1])
        share = (before - band) / (before - after)
        settle = float(stamps[last] + share * (stamps[last + 1] - stamps[last]) - start)
    if start + settle > stamps[-1] - final_span:
        raise MeasureError(f"step: the error settles within the last {final_span * 1e9:.0f} ns of the run")
    return Response(peak, settle, final)


def error_pct(transistor, model):
    """Larger of the peak's and the settling time's difference, model against transistors, in % of the
    transistor figure."""
    shares = []
    for name in ("peak", "settle"):
        reference, value = getattr(transistor, name), getattr(model, name)
        if not (np.isfinite(reference) and np.isfinite(value)) or reference <= 0:
            raise MeasureError(f"step: the transistor {name} is {reference} and the model's {value}")
        shares.append(abs(value - reference) / reference)
    return 100 * max(shares)
