import math

import numpy as np
import pytest

from measure.edges import MeasureError
from measure import quadrature

PS = 1e-12
PERIOD = 300 * PS


def clocks(period=PERIOD, cycles=8, skew=None, duty=None):
    """Rising and falling edges of I, Q, Ib and Qb, each late by its skew and high for its duty."""
    skew = {phase: 0.0 for phase in quadrature.PHASES} | (skew or {})
    duty = {phase: 0.5 for phase in quadrature.PHASES} | (duty or {})
    rising, falling = {}, {}
    for index, phase in enumerate(quadrature.PHASES):
        starts = np.arange(cycles) * period + index * period / 4 + skew[phase]
        rising[phase] = starts
        falling[phase] = starts + duty[phase] * period
    return rising, falling


# spacing

def test_spacing_reads_a_late_q():
    rising, _ = clocks(skew={"q": 1.5 * PS})
    errors = quadrature.spacings(rising)
    assert errors["i_q"] == pytest.approx(1.5 * PS, abs=1e-16)
    assert errors["q_ib"] == pytest.approx(-1.5 * PS, abs=1e-16)
    assert errors["ib_qb"] == pytest.approx(0, abs=1e-16)
    assert errors["qb_i"] == pytest.approx(0, abs=1e-16)


def test_spacing_sign_follows_the_late_phase():
    rising, _ = clocks(skew={"qb": -2 * PS})
    errors = quadrature.spacings(rising)
    assert errors["ib_qb"] == pytest.approx(-2 * PS, abs=1e-16)
    assert errors["qb_i"] == pytest.approx(2 * PS, abs=1e-16)


def test_swapped_i_and_q_read_half_a_period_off():
    rising, _ = clocks()
    rising["i"], rising["q"] = rising["q"], rising["i"]
    errors = quadrature.spacings(rising)
    assert errors["i_q"] == pytest.approx(PERIOD / 2, rel=1e-9)


def test_spacing_uses_the_local_period():
    # the frequency drifts by 1 % a cycle; the quarter follows it, so a true quadrature reads zero
    starts = np.cumsum(PERIOD * 1.01 ** np.arange(10))
    cycles = np.diff(starts)
    early = starts[:-1]
    late = early + cycles / 4
    assert quadrature.spacing(early, late) == pytest.approx(0, abs=1e-16)


def test_halved_period_is_not_a_quarter():
    early = np.arange(8) * PERIOD
    late = np.arange(16) * PERIOD / 2 + PERIOD / 8
    with pytest.raises(MeasureError):
        quadrature.spacing(early, late)


def test_spacing_window_keeps_whole_periods():
    rising, _ = clocks(cycles=10)
    rising["q"] = rising["q"] + np.where(rising["i"] < 4 * PERIOD, 0, 3 * PS)
    assert quadrature.spacing(rising["i"], rising["q"], 0, 4 * PERIOD) == pytest.approx(0, abs=1e-16)
    assert quadrature.spacing(rising["i"], rising["q"], 4 * PERIOD, 9 * PERIOD) == pytest.approx(3 * PS, abs=1e-16)


# duty

def test_duty_reads_the_high_share():
    rising, falling = clocks(duty={"ib": 0.52})
    duties = quadrature.duties(rising, falling)
    assert duties["ib"] == pytest.approx(0.52, abs=1e-12)
    assert duties["i"] == pytest.approx(0.5, abs=1e-12)


def test_swapped_edges_give_the_complement():
    rising, falling = clocks(duty={"i": 0.47})
    assert quadrature.duty(falling["i"], rising["i"][1:]) == pytest.approx(0.53, abs=1e-12)


def test_duty_is_a_share_not_a_time():
    rising, falling = clocks(period=2 * PERIOD, duty={"q": 0.51})
    assert quadrature.duty(rising["q"], falling["q"]) == pytest.approx(0.51, abs=1e-12)


# worst over phases and seeds

@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 2.0], -3.0),
                                              ([2.0, -1.0, 3.0], 3.0), ([3.0, -1.0, 2.0], 3.0)])
def test_worst_keeps_the_largest_magnitude(values, expected):
    assert quadrature.worst(values) == expected


@pytest.mark.parametrize("values", [[0.49, 0.53, 0.51], [0.53, 0.51, 0.49]])
def test_extremes_in_either_order(values):
    assert quadrature.extremes(values) == (0.49, 0.53)


def case(trimmed, untrimmed=None, duty=0.5, phase="i"):
    """A die's spacing errors (a, b, c, d) trimmed and untrimmed, and its duties."""
    duties = {name: 0.5 for name in quadrature.PHASES} | {phase: duty}
    untrimmed = untrimmed or (0.0, 0.0, 0.0, 0.0)
    return {"trimmed": dict(zip(quadrature.INTERVALS, trimmed)),
            "untrimmed": dict(zip(quadrature.INTERVALS, untrimmed)), "duty": duties}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_seed(order):
    cases = [case((0.5 * PS, 0.2 * PS, -1.8 * PS, 1.1 * PS), (3 * PS, 0, 0, -3 * PS), duty=0.48, phase="qb"),
             case((1.2 * PS, -0.3 * PS, 0.1 * PS, -1.0 * PS), (0, 0, -4 * PS, 4 * PS), duty=0.52, phase="q")][::order]
    found = quadrature.figures(cases)
    assert found["spacing_trimmed"] == pytest.approx(1.8 * PS)
    assert found["spacing_untrimmed"] == pytest.approx(4 * PS)
    assert found["duty_min"] == pytest.approx(0.48)
    assert found["duty_max"] == pytest.approx(0.52)


@pytest.mark.parametrize("off", quadrature.INTERVALS[1:])
def test_figures_judge_every_interval(off):
    # I to Q is right and another interval is 3 ps off: the die must fail a 2 ps row
    errors = {name: 0.0 for name in quadrature.INTERVALS} | {off: 3 * PS}
    found = quadrature.figures([case([errors[name] for name in quadrature.INTERVALS])])
    assert found["spacing_trimmed"] == pytest.approx(3 * PS)
    assert found["spacing_trimmed"] > 2 * PS


def test_skews_of_the_intervals():
    # Q late by 1 ps, Ib late by 2 ps
    a, b, c, d = 1 * PS, 1 * PS, -2 * PS, 0.0
    found = quadrature.skews(dict(zip(quadrature.INTERVALS, (a, b, c, d))))
    assert found["iq"] == pytest.approx(-0.5 * PS)
    assert found["i_pair"] == pytest.approx(2 * PS)
    assert found["q_pair"] == pytest.approx(-1 * PS)


# trim arithmetic

def test_null_of_a_line():
    assert quadrature.null(16, -0.08, 48, 0.08) == pytest.approx(32)
    assert quadrature.null(16, 0.04, 32, 0.12) == pytest.approx(8)


def test_at_code_interpolates():
    assert quadrature.at_code(16, -4.0, 32, 4.0, 20) == pytest.approx(-2.0)


@pytest.mark.parametrize("straight, swapped, expected", [(24, 38, 31), (27, 38, 33), (32, 32, 32), (40, 20, 30)])
def test_chop_mean(straight, swapped, expected):
    assert quadrature.chop_mean(straight, swapped) == expected


def test_flip_finds_the_last_code_that_asks_for_more():
    assert quadrature.flip([30, 31, 32], [1, 1, 0]) == 31
    assert quadrature.flip([30, 31, 32], [1, 0, 0]) == 30


@pytest.mark.parametrize("codes, decisions", [([30, 31, 32], [0, 0, 1]), ([30, 31, 32], [1, 1, 1]),
                                              ([30, 31, 32], [1, 0, 1]), ([30, 32, 31], [1, 1, 0]),
                                              ([30, 31, 32], [1, 2, 0]), ([30, 31], [1])])
def test_flip_rejects_rows_that_do_not_turn_once(codes, decisions):
    with pytest.raises(MeasureError):
        quadrature.flip(codes, decisions)


# missing or garbled input

def test_missing_phase_fails():
    rising, falling = clocks()
    del rising["qb"]
    with pytest.raises(MeasureError):
        quadrature.spacings(rising)
    with pytest.raises(MeasureError):
        quadrature.duties(rising, falling)


@pytest.mark.parametrize("garble", [lambda edges: np.append(edges, math.nan),
                                    lambda edges: edges[::-1],
                                    lambda edges: np.append(edges, edges[-1]),
                                    lambda edges: np.array([]),
                                    lambda edges: edges.reshape(2, -1)])
def test_garbled_edges_fail(garble):
    rising, falling = clocks()
    with pytest.raises(MeasureError):
        quadrature.spacing(garble(rising["i"]), rising["q"])
    with pytest.raises(MeasureError):
        quadrature.duty(garble(rising["i"]), falling["i"])


def test_two_late_edges_in_one_period_fail():
    rising, _ = clocks()
    late = np.sort(np.append(rising["q"], rising["q"][2] + PERIOD / 10))
    with pytest.raises(MeasureError):
        quadrature.spacing(rising["i"], late)


def test_empty_window_fails():
    rising, falling = clocks()
    with pytest.raises(MeasureError):
        quadrature.spacing(rising["i"], rising["q"], 100 * PERIOD, 110 * PERIOD)
    with pytest.raises(MeasureError):
        quadrature.duty(rising["i"], falling["i"], 100 * PERIOD, 110 * PERIOD)


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_worst_and_extremes_reject_bad_values(values):
    with pytest.raises(MeasureError):
        quadrature.worst(values)
    with pytest.raises(MeasureError):
        quadrature.extremes(values)


def test_null_needs_a_slope():
    with pytest.raises(MeasureError):
        quadrature.null(16, 0.1, 16, 0.2)
    with pytest.raises(MeasureError):
        quadrature.null(16, 0.1, 32, 0.1)


def test_figures_reject_missing_entries():
    broken = case((PS, PS, PS, PS))
    del broken["trimmed"]["qb_i"]
    with pytest.raises(MeasureError):
        quadrature.figures([broken])
    broken = case((PS, PS, PS, PS))
    broken["untrimmed"]["q_ib"] = math.nan
    with pytest.raises(MeasureError):
        quadrature.figures([broken])
    broken = case((PS, PS, PS, PS))
    del broken["duty"]["q"]
    with pytest.raises(MeasureError):
        quadrature.figures([broken])
    with pytest.raises(MeasureError):
        quadrature.figures([])
