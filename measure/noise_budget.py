"""Phase noise of the closed loop from its noise sources, and the jitter that each leaves in the band."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

from measure import jitter
from measure.edges import MeasureError

BOLTZMANN = 1.380649e-23

# where each source enters the loop, with the unit of its one-sided density
KINDS = {
    "oscillator_phase": "rad^2/Hz of the free-running ring",
    "control_voltage": "V^2/Hz at the ring's control input",
    "control_current": "A^2/Hz into vctrl",
    "resistor_voltage": "V^2/Hz in series with the filter resistor",
    "input_phase": "rad^2/Hz at the detector's input, in reference cycles",
}

# a source with no noise at all still needs a finite level for the integration
FLOOR = 1e-40


@dataclass(frozen=True)
class Loop:
    """Charge pump (A), filter R in series with C1 and C2 across both (ohm, F), |Kvco| (Hz/V) and N."""
    icp: float
    resistance: float
    c1: float
    c2: float
    kvco: float
    n: int

    def __post_init__(self):
        for name in ("icp", "resistance", "c1", "c2", "kvco", "n"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"loop: {name} is {value!r}, not a number")
        if self.icp <= 0 or self.c1 <= 0 or self.kvco <= 0 or self.n < 1:
            raise MeasureError(f"loop: Icp, C1, Kvco and N must be positive ({self})")
        if self.resistance < 0 or self.c2 < 0:
            raise MeasureError(f"loop: R and C2 cannot be negative ({self})")


def _frequencies(frequencies):
    frequencies = np.asarray(frequencies, float)
    if frequencies.ndim != 1 or len(frequencies) < 2:
        raise MeasureError("noise budget: at least two frequencies are needed")
    if not np.all(np.isfinite(frequencies)) or frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("noise budget: frequencies must be positive, finite and rising")
    return frequencies


def impedance(loop, frequencies):
    """The filter's impedance from vctrl to ground."""
    s = 2j * math.pi * _frequencies(frequencies)
    branch = loop.resistance + 1 / (s * loop.c1)
    return branch / (1 + s * loop.c2 * branch)


def open_loop(loop, frequencies):
    """G(f) = Icp Z Kvco / (N s), with Kvco in Hz/V, as a ratio of polynomials in s."""
    frequencies = _frequencies(frequencies)
    gain = loop.icp * loop.kvco / loop.n
    numerator = [gain * loop.resistance * loop.c1, gain]
    denominator = [loop.resistance * loop.c1 * loop.c2, loop.c1 + loop.c2, 0.0, 0.0]
    _, response = signal.freqs(numerator, denominator, worN=2 * math.pi * frequencies)
    return response


def transfer(loop, kind, frequencies):
    """Squared magnitude of the transfer from a source of this kind to the output phase."""
    frequencies = _frequencies(frequencies)
    s = 2j * math.pi * frequencies
    gain = open_loop(loop, frequencies)
    high_pass = 1 / (1 + gain)
    oscillator = 2 * math.pi * loop.kvco / s
    if kind == "oscillator_phase":
        found = high_pass
    elif kind == "control_voltage":
        found = oscillator * high_pass
    elif kind == "control_current":
        found = impedance(loop, frequencies) * oscillator * high_pass
    elif kind == "resistor_voltage":
        # the resistor's voltage divides between its branch and C2 before it reaches vctrl
        share = 1 / (1 + s * loop.c2 * (loop.resistance + 1 / (s * loop.c1)))
        found = share * oscillator * high_pass
    elif kind == "input_phase":
        found = loop.n * gain * high_pass
    else:
        raise MeasureError(f"noise budget: unknown source kind {kind!r}, not one of {sorted(KINDS)}")
    return np.abs(found) ** 2


def output_spectrum(loop, kind, frequencies, density):
    """One-sided output phase density (rad^2/Hz) of one source."""
    frequencies = _frequencies(frequencies)
    density = np.asarray(density, float)
    if density.shape != frequencies.shape:
        raise MeasureError(f"noise budget: {density.shape} density values for {frequencies.shape} frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("noise budget: a density is negative or not a number")
    return transfer(loop, kind, frequencies) * density


def levels_dbc(phase_density):
    """L(f) in dBc/Hz of a one-sided phase density."""
    return 10 * np.log10(np.maximum(np.asarray(phase_density, float) / 2, FLOOR))


@dataclass(frozen=True)
class Budget:
    frequencies: np.ndarray
    levels: dict
    jitter: dict
    total_levels: np.ndarray
    total_jitter: float


def budget(loop, sources, carrier_hz, frequencies, band=jitter.BAND):
    """L(f) and rms jitter (s) of each source at the output, and of all of them together.

    sources maps a name to (kind, one-sided density at frequencies)."""
    frequencies = _frequencies(frequencies)
    if not sources:
        raise MeasureError("noise budget: no sources")
    levels, jitters = {}, {}
    total = np.zeros_like(frequencies)
    for name, entry in sources.items():
        try:
            kind, density = entry
        except (TypeError, ValueError):
            raise MeasureError(f"noise budget: source {name} is not a kind and a density") from None
        spectrum = output_spectrum(loop, kind, frequencies, density)
        total += spectrum
        levels[name] = levels_dbc(spectrum)
        jitters[name] = jitter.jitter_rms(frequencies, levels[name], carrier_hz, band)
    total_levels = levels_dbc(total)
    return Budget(frequencies, levels, jitters, total_levels,
                  jitter.jitter_rms(frequencies, total_levels, carrier_hz, band))


def worst(jitters):
    """Key and value of the largest of a mapping of jitters."""
    if not jitters:
        raise MeasureError("noise budget: no jitter to pick the worst of")
    for key, value in jitters.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise MeasureError(f"noise budget: jitter {value!r} at {key}")
    key = max(jitters, key=jitters.get)
    return key, jitters[key]


def resistor_density(resistance, kelvin):
    """4kTR, V^2/Hz."""
    if not (math.isfinite(resistance) and resistance >= 0 and math.isfinite(kelvin) and kelvin > 0):
        raise MeasureError(f"resistor noise: R {resistance} ohm at {kelvin} K")
    return 4 * BOLTZMANN * kelvin * resistance


def figure_of_merit(jitter_s, power_w):
    """10 log10((sigma / 1 s)^2 (P / 1 mW)) in dB."""
    if not (math.isfinite(jitter_s) and jitter_s > 0 and math.isfinite(power_w) and power_w > 0):
        raise MeasureError(f"figure of merit: jitter {jitter_s} s, power {power_w} W")
    return 10 * math.log10(jitter_s ** 2 * power_w / 1e-3)
