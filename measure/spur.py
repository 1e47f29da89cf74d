"""Reference spur from the control-voltage ripple in lock, as narrowband FM of the oscillator."""

import math
from pathlib import Path

import numpy as np

from measure.edges import MeasureError, read_wrdata

REFERENCE = 250e6
COLUMN = "v(vctrl)"
KVCO = "kvco_ghz_v"


def _integral(time, value):
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2))


def tone(time, value, frequency=REFERENCE):
    """Amplitude in volts of the component at frequency, over the whole periods that end at the last sample.

    A straight line through the window's two ends is taken off first, so that a slow drift of the held
    level does not leak into the tone; on a periodic ripple the two ends are equal and nothing is removed.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal runs of at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency} is not positive")

    period = 1 / frequency
    periods = math.floor((time[-1] - time[0]) / period * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"the ripple spans {(time[-1] - time[0]) * 1e9:.3g} ns, less than one period")

    # window of whole periods
    start = time[-1] - periods * period
    inside = time > start
    window_time = np.concatenate(([start], time[inside]))
    window = np.concatenate(([np.interp(start, time, value)], value[inside]))

    # drift and level
    # The level is taken off as well, because a microvolt tone rides on a few hundred millivolts and the
    # trapezoid rule leaves a share of the level in the products.
    span = periods * period
    window = window - (window[-1] - window[0]) * (window_time - start) / span
    window = window - _integral(window_time, window) / span

    phase = 2 * math.pi * frequency * (window_time - start)
    cosine = 2 / span * _integral(window_time, window * np.cos(phase))
    sine = 2 / span * _integral(window_time, window * np.sin(phase))
    return math.hypot(cosine, sine)


def spur_dbc(kvco, amplitude, reference=REFERENCE):
    """Sideband against carrier for a tone of amplitude volts on vctrl, with kvco in Hz/V."""
    if not (math.isfinite(kvco) and kvco > 0):
        raise MeasureError(f"Kvco {kvco} is not a positive number")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasureError(f"ripple tone {amplitude} V is not a positive number")
    return 20 * math.log10(kvco * amplitude / (2 * reference))


def worst(spurs):
    """The level with the highest spur, and the spur."""
    if not spurs:
        raise MeasureError("no level was measured")
    for level, value in spurs.items():
        if not math.isfinite(value):
            raise MeasureError(f"spur at {level} is {value}")
    level = max(spurs, key=spurs.get)
    return level, spurs[level]


def read_ripple(path):
    """Time and vctrl of one level's lock run, as the pump deck writes them."""
    data = read_wrdata(path)
    if COLUMN not in data:
        raise MeasureError(f"{path}: no column {COLUMN}")
    return data["time"], data[COLUMN]


def read_kvco(path, name=KVCO):
    """The ring's gain in Hz/V that the pump deck printed in its log as 'name = GHz/V', exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = []
    for line in path.read_text(errors="replace").split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0] == name and words[1] == "=":
            if len(words) != 3:
                raise MeasureError(f"{path}: garbled line: {line.strip()[:60]}")
            try:
                found.append(float(words[2]) * 1e9)
            except ValueError:
                raise MeasureError(f"{path}: {name} is not a number: {words[2][:30]}") from None
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines of {name}, where the deck prints one")
    if not (math.isfinite(found[0]) and found[0] > 0):
        raise MeasureError(f"{path}: {name} = {found[0] / 1e9} is not a positive number")
    return found[0]
