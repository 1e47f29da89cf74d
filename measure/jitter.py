"""Integrated jitter from a single-sideband phase noise spectrum."""

import math
from pathlib import Path

import numpy as np

from measure.edges import MeasureError

# the specification's band
BAND = (10e3, 100e6)


def _checked(frequencies, levels):
    frequencies = np.asarray(frequencies, float)
    levels = np.asarray(levels, float)
    if frequencies.ndim != 1 or frequencies.shape != levels.shape or len(frequencies) < 2:
        raise MeasureError("phase noise: frequencies and levels must be lists of equal length, at least two")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(levels))):
        raise MeasureError("phase noise: a frequency or level is not a number")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("phase noise: frequencies must be positive and rise")
    return frequencies, levels


def _segment(f1, f2, s1, s2):
    """Integral of a power law through (f1, s1) and (f2, s2), both in linear units per hertz."""
    if s1 == 0.0 and s2 == 0.0:
        return 0.0
    if s1 <= 0.0 or s2 <= 0.0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1.0) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1.0) * ((f2 / f1) ** (slope + 1.0) - 1.0)


def phase_rms(frequencies, levels_dbc, band=BAND):
    """RMS phase in radians over band from L(f) in dBc/Hz, both sidebands, power law between points."""
    frequencies, levels = _checked(frequencies, levels_dbc)
    low, high = band
    if not 0 < low < high:
        raise MeasureError(f"phase noise: the band {low:g} to {high:g} Hz is empty")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise MeasureError(f"phase noise: the spectrum spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                           f"not the band {low:g} to {high:g} Hz")
    power = 10.0 ** (levels / 10.0)
    total = 0.0
    for f1, f2, s1, s2 in zip(frequencies, frequencies[1:], power, power[1:]):
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        # the power law of the whole segment, read at the band's edges where they cut it
        slope = math.log(s2 / s1) / math.log(f2 / f1) if s1 > 0 and s2 > 0 else None
        at_start = s1 * (start / f1) ** slope if slope is not None else np.interp(start, [f1, f2], [s1, s2])
        at_stop = s1 * (stop / f1) ** slope if slope is not None else np.interp(stop, [f1, f2], [s1, s2])
        total += _segment(start, stop, float(at_start), float(at_stop))
    return math.sqrt(2.0 * total)


def jitter_rms(frequencies, levels_dbc, carrier_hz, band=BAND):
    """RMS jitter in seconds of a carrier from its phase noise over band."""
    if not (math.isfinite(carrier_hz) and carrier_hz > 0):
        raise MeasureError(f"phase noise: carrier of {carrier_hz} Hz")
    return phase_rms(frequencies, levels_dbc, band) / (2.0 * math.pi * carrier_hz)


def read_spectrum(path):
    """Frequency and L(f) columns of a text file; a line that is not two numbers fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such spectrum file")
    frequencies, levels = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2:
                raise ValueError
            frequency, level = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"{path} line {number} cannot be read: {line.strip()}") from None
        frequencies.append(frequency)
        levels.append(level)
    return _checked(frequencies, levels)
