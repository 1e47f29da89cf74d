import math

import numpy as np
import pytest

from measure import noise_budget
from measure.edges import MeasureError
from measure.noise_budget import Loop

CARRIER = 4.5e9
N = 18
ICP = 25e-6
KVCO = 10e9
NATURAL = 1e6
DAMPING = 1 / math.sqrt(2)


def second_order(natural=NATURAL):
    """With C2 = 0 the loop is the textbook second order: natural frequency natural, damping 1/sqrt(2)."""
    omega = 2 * math.pi * natural
    c1 = ICP * KVCO / (N * omega ** 2)
    return Loop(icp=ICP, resistance=2 * DAMPING / (omega * c1), c1=c1, c2=0.0, kvco=KVCO, n=N)


def grid(per_decade=40):
    return np.logspace(4, 8, 4 * per_decade + 1)


def only(kind, density, loop=None, frequencies=None):
    frequencies = grid() if frequencies is None else frequencies
    loop = second_order() if loop is None else loop
    return noise_budget.budget(loop, {"source": (kind, density(frequencies))}, CARRIER, frequencies)


def test_oscillator_noise_through_the_loop():
    # A/f^2 through s^2/(s^2 + 2 zeta wn s + wn^2) integrates to A pi/(4 zeta fn) over all f; the band
    # leaves out the tail above 100 MHz, about A/f_high
    level = 1e-2
    result = only("oscillator_phase", lambda f: level / f ** 2)
    variance = level * (math.pi / (4 * DAMPING * NATURAL) - 1 / 100e6)
    assert result.total_jitter == pytest.approx(math.sqrt(variance) / (2 * math.pi * CARRIER), rel=5e-3)
    assert result.jitter["source"] == pytest.approx(result.total_jitter, rel=1e-9)


def test_a_factor_of_two_in_the_loop_bandwidth_shows():
    level = 1e-2
    narrow = only("oscillator_phase", lambda f: level / f ** 2).total_jitter
    wide = only("oscillator_phase", lambda f: level / f ** 2, loop=second_order(2 * NATURAL)).total_jitter
    assert narrow / wide == pytest.approx(math.sqrt(2), rel=1e-2)


def test_reference_noise_through_the_loop():
    # N^2 S0 (1 + 2x^2)/(1 + x^4) integrates to N^2 S0 fn 3 pi/(2 sqrt 2); the band leaves out about 2/x
    # above 100 MHz and x below 10 kHz
    level = 1e-14
    result = only("input_phase", lambda f: np.full_like(f, level))
    high, low = 100e6 / NATURAL, 10e3 / NATURAL
    variance = N ** 2 * level * NATURAL * (3 * math.pi / (2 * math.sqrt(2)) - 2 / high - low)
    assert result.total_jitter == pytest.approx(math.sqrt(variance) / (2 * math.pi * CARRIER), rel=5e-3)


def test_a_flat_level_over_the_band():
    # a loop of almost no gain passes the oscillator's noise unchanged
    level = 2e-12
    loop = Loop(icp=1e-15, resistance=1e3, c1=1e-9, c2=1e-11, kvco=KVCO, n=N)
    result = only("oscillator_phase", lambda f: np.full_like(f, level), loop=loop)
    expected = math.sqrt(level * (100e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert result.total_jitter == pytest.approx(expected, rel=1e-6)
    assert result.levels["source"] == pytest.approx(10 * math.log10(level / 2), abs=1e-4)


def test_pump_current_is_reference_noise_scaled_by_the_pump():
    loop = Loop(icp=ICP, resistance=2.2e3, c1=54e-12, c2=1.8e-12, kvco=13e9, n=N)
    frequencies = np.logspace(3, 9, 25)
    current = noise_budget.transfer(loop, "control_current", frequencies)
    reference = noise_budget.transfer(loop, "input_phase", frequencies)
    assert current == pytest.approx(reference * (2 * math.pi / ICP) ** 2, rel=1e-9)
    assert current[0] == pytest.approx((2 * math.pi * N / ICP) ** 2, rel=1e-3)


def test_resistor_noise_reaches_vctrl_through_c2():
    loop = Loop(icp=ICP, resistance=2.2e3, c1=54e-12, c2=1.8e-12, kvco=13e9, n=N)
    frequencies = np.array([1e3, 1e6, 1e8])
    resistor = noise_budget.transfer(loop, "resistor_voltage", frequencies)
    control = noise_budget.transfer(loop, "control_voltage", frequencies)
    s = 2j * math.pi * frequencies
    share = (1 / (s * loop.c2)) / (loop.resistance + 1 / (s * loop.c1) + 1 / (s * loop.c2))
    assert resistor == pytest.approx(control * np.abs(share) ** 2, rel=1e-9)
    assert resistor[0] / control[0] == pytest.approx((loop.c1 / (loop.c1 + loop.c2)) ** 2, rel=1e-3)
    # without C2 the whole resistor voltage stands at vctrl
    bare = Loop(icp=ICP, resistance=2.2e3, c1=54e-12, c2=0.0, kvco=13e9, n=N)
    assert noise_budget.transfer(bare, "resistor_voltage", frequencies) == pytest.approx(
        noise_budget.transfer(bare, "control_voltage", frequencies), rel=1e-12)


def test_control_voltage_at_high_offset_is_free_running():
    # far above the loop, a control voltage noise gives (Kvco/f)^2 S
    loop = second_order()
    frequency = np.array([1e8, 2e8])
    found = noise_budget.transfer(loop, "control_voltage", frequency)
    assert found == pytest.approx((KVCO / frequency) ** 2, rel=1e-3)


def test_sources_add():
    frequencies = grid()
    sources = {"a": ("oscillator_phase", 1e-2 / frequencies ** 2),
               "b": ("input_phase", np.full_like(frequencies, 1e-14))}
    both = noise_budget.budget(second_order(), sources, CARRIER, frequencies)
    assert both.total_jitter ** 2 == pytest.approx(both.jitter["a"] ** 2 + both.jitter["b"] ** 2, rel=1e-2)


def test_resistor_density():
    assert noise_budget.resistor_density(1e3, 300.0) == pytest.approx(1.6568e-17, rel=1e-4)
    with pytest.raises(MeasureError):
        noise_budget.resistor_density(-1.0, 300.0)
    with pytest.raises(MeasureError):
        noise_budget.resistor_density(1e3, 0.0)


def test_figure_of_merit():
    assert noise_budget.figure_of_merit(1e-12, 1e-3) == pytest.approx(-240.0, abs=1e-9)
    assert noise_budget.figure_of_merit(2e-12, 4e-3) == pytest.approx(-240.0 + 20 * math.log10(2) + 10 * math.log10(4),
                                                                      abs=1e-9)
    for jitter, power in ((0.0, 1e-3), (1e-12, -1e-3), (math.nan, 1e-3)):
        with pytest.raises(MeasureError):
            noise_budget.figure_of_merit(jitter, power)


@pytest.mark.parametrize("jitters, expected", [({18: 3e-12, 12: 2e-12}, (18, 3e-12)),
                                               ({18: 2e-12, 12: 3e-12}, (12, 3e-12))])
def test_worst_in_both_orders(jitters, expected):
    assert noise_budget.worst(jitters) == expected
    assert noise_budget.worst(dict(reversed(list(jitters.items())))) == expected


@pytest.mark.parametrize("jitters", [{}, {18: math.nan}, {18: -1e-12}, {18: None}])
def test_worst_of_nothing_or_garbage_fails(jitters):
    with pytest.raises(MeasureError):
        noise_budget.worst(jitters)


@pytest.mark.parametrize("change", [{"icp": None}, {"icp": math.nan}, {"kvco": 0.0}, {"c1": -1e-12},
                                    {"c2": -1e-12}, {"resistance": -1.0}, {"n": True}, {"n": 0}])
def test_a_bad_loop_fails(change):
    values = dict(icp=ICP, resistance=2.2e3, c1=54e-12, c2=1.8e-12, kvco=13e9, n=N)
    values.update(change)
    with pytest.raises(MeasureError):
        Loop(**values)


@pytest.mark.parametrize("sources", [
    {},
    {"a": ("oscillator_phase",)},
    {"a": ("no_such_kind", np.ones(161))},
    {"a": ("oscillator_phase", np.ones(160))},
    {"a": ("oscillator_phase", np.full(161, math.nan))},
    {"a": ("oscillator_phase", -np.ones(161))},
])
def test_garbled_sources_fail(sources):
    with pytest.raises(MeasureError):
        noise_budget.budget(second_order(), sources, CARRIER, grid())


def test_a_grid_short_of_the_band_fails():
    frequencies = np.logspace(4, 7, 31)
    with pytest.raises(MeasureError):
        noise_budget.budget(second_order(), {"a": ("oscillator_phase", 1 / frequencies ** 2)}, CARRIER, frequencies)


def test_falling_frequencies_fail():
    frequencies = grid()[::-1]
    with pytest.raises(MeasureError):
        noise_budget.budget(second_order(), {"a": ("oscillator_phase", 1 / frequencies ** 2)}, CARRIER, frequencies)
