import math

import numpy as np
import pytest

from measure.edges import MeasureError
from measure import quadrature

PS = 1e-12
PERIOD = 300 * PS
BASE = {"i": 40 * PS, "q": 116 * PS, "ib": 189 * PS, "qb": 298 * PS}
# delay of each phase per code step of each trim
SLOPES = {"trim_i": {"i": -0.03 * PS, "ib": 0.06 * PS}, "trim_q": {"q": -0.02 * PS, "qb": 0.05 * PS},
          "trim_iq": {"q": 0.17 * PS, "qb": 0.18 * PS}}
OFFSETS = {"i_q": 0.172, "q_ib": 0.176, "ib_qb": 0.175, "qb_i": 0.174}
GAIN = 0.7 / PERIOD
WINDOWS = ({"trim_iq": 0, "trim_i": 0, "trim_q": 0}, {"trim_iq": 0, "trim_i": 63, "trim_q": 63},
           {"trim_iq": -64, "trim_i": 63, "trim_q": 63})


def true_edges(codes):
    found = dict(BASE)
    for trim, moves in SLOPES.items():
        for phase, slope in moves.items():
            found[phase] += slope * codes[trim]
    return found


def true_intervals(codes):
    found = true_edges(codes)
    return {f"{early}_{late}": (found[late] - found[early]) % PERIOD - PERIOD / 4
            for early, late in quadrature.PAIRS}


def window(codes):
    found = {phase: value % PERIOD for phase, value in true_edges(codes).items()}
    levels = {name: OFFSETS[name] + GAIN * value for name, value in true_intervals(codes).items()}
    return codes, found, PERIOD, levels


def model():
    return quadrature.TrimModel([window(codes) for codes in WINDOWS])


# edges against a reference

def test_delays_read_known_offsets():
    reference = np.arange(10) * PERIOD
    rising = {phase: np.arange(-1, 11) * PERIOD + value for phase, value in BASE.items()}
    found, cycle = quadrature.delays(reference, rising, 0, 9 * PERIOD)
    assert cycle == pytest.approx(PERIOD)
    for phase, value in BASE.items():
        # Qb sits 2 ps before the next reference edge and must not average towards half a period
        assert found[phase] == pytest.approx(value, abs=1e-16)


@pytest.mark.parametrize("garble", [lambda edges: np.sort(np.append(edges, edges[3] + PERIOD / 2)),
                                    lambda edges: edges[::-1], lambda edges: np.append(edges, math.nan),
                                    lambda edges: edges[::2]])
def test_delays_reject_garbled_edges(garble):
    reference = np.arange(10) * PERIOD
    rising = {phase: np.arange(-1, 11) * PERIOD + value for phase, value in BASE.items()}
    rising["q"] = garble(rising["q"])
    with pytest.raises(MeasureError):
        quadrature.delays(reference, rising, 0, 9 * PERIOD)


def test_delays_need_every_phase_and_a_period():
    reference = np.arange(10) * PERIOD
    rising = {phase: np.arange(-1, 11) * PERIOD + value for phase, value in BASE.items()}
    with pytest.raises(MeasureError):
        quadrature.delays(reference, rising, 0.2 * PERIOD, 0.9 * PERIOD)
    del rising["ib"]
    with pytest.raises(MeasureError):
        quadrature.delays(reference, rising)


def test_wrap():
    assert quadrature.wrap(0.9 * PERIOD, PERIOD) == pytest.approx(-0.1 * PERIOD)
    assert quadrature.wrap(-0.7 * PERIOD, PERIOD) == pytest.approx(0.3 * PERIOD)
    assert quadrature.wrap(0.2 * PERIOD, PERIOD) == pytest.approx(0.2 * PERIOD)


# trim model

@pytest.mark.parametrize("codes", [{"trim_iq": 17, "trim_i": -40, "trim_q": 5},
                                   {"trim_iq": -64, "trim_i": 63, "trim_q": -64}])
def test_model_gives_the_intervals_and_levels_at_any_code(codes):
    found = model()
    for name, value in true_intervals(codes).items():
        assert found.intervals(codes)[name] == pytest.approx(value, abs=1e-17)
        assert found.levels(codes)[name] == pytest.approx(OFFSETS[name] + GAIN * value, abs=1e-9)
    assert found.gain == pytest.approx(GAIN, rel=1e-6)


def test_model_steps_are_the_skews_moves():
    found = model()
    assert found.step("trim_i") == pytest.approx(0.09 * PS)
    assert found.step("trim_q") == pytest.approx(0.07 * PS)
    assert found.step("trim_iq") == pytest.approx(0.175 * PS)


@pytest.mark.parametrize("trim", quadrature.TRIMS)
def test_a_higher_code_raises_its_own_pairing(trim):
    found = model()
    codes = {"trim_iq": 0, "trim_i": 0, "trim_q": 0}
    sides = [found.sides(codes | {trim: code}, quadrature.QSEL[trim]) for code in (-10, 10)]
    difference = [sum(plus) - sum(minus) for plus, minus in sides]
    assert difference[1] > difference[0]
    null = found.null(trim, codes)
    plus, minus = found.sides(codes | {trim: null}, quadrature.QSEL[trim])
    assert sum(plus) == pytest.approx(sum(minus), abs=1e-9)


def test_qsel_3_puts_the_same_latches_on_both_sides():
    plus, minus = model().sides(WINDOWS[0], 3)
    assert plus == minus


def test_model_rejects_windows_it_cannot_split():
    windows = [window(codes) for codes in WINDOWS]
    # trim_q and trim_iq both move Q and Qb, so they cannot change in the same step
    clashing = [windows[0], window({"trim_iq": 20, "trim_i": 63, "trim_q": 63}), windows[2]]
    with pytest.raises(MeasureError):
        quadrature.TrimModel(clashing)
    with pytest.raises(MeasureError):
        quadrature.TrimModel(windows[:2])
    broken = list(windows)
    del broken[1][1]["qb"]
    with pytest.raises(MeasureError):
        quadrature.TrimModel(broken)


# the logic's searches

@pytest.mark.parametrize("null, expected", [(37.4, 37), (37.0, 37), (0.6, 0), (-3.0, 0), (200.0, 127), (126.5, 126)])
def test_trim_search_ends_on_the_floor(null, expected):
    search = quadrature.Search(7, keep=0)
    tried = []
    while not search.done:
        tried.append(search.trial)
        search.update(int(search.trial > null))
    assert search.code == expected
    assert 0 not in tried


@pytest.mark.parametrize("null, expected", [(-20.3, -21), (0.5, 0), (126.2, 126), (300, 127)])
def test_offset_search_raises_on_one(null, expected):
    # over the code + 128, q = 1 while the code is below the null
    search = quadrature.Search(8, keep=1)
    while not search.done:
        search.update(int(search.trial - 128 < null))
    assert search.code - 128 == expected


def test_search_rejects_a_garbled_decision():
    search = quadrature.Search(7, keep=0)
    with pytest.raises(MeasureError):
        search.update(2)
    for _ in range(7):
        search.update(1)
    with pytest.raises(MeasureError):
        search.trial


@pytest.mark.parametrize("straight, swapped, up, expected", [(30, 31, False, (31, False)), (31, 30, True, (31, False)),
                                                            (30, 30, False, (30, True)), (30, 30, True, (31, True)),
                                                            (40, 20, False, (30, True)), (0, 127, True, (64, False))])
def test_kept_code(straight, swapped, up, expected):
    assert quadrature.kept_code(straight, swapped, up) == expected


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan], []])
def test_spread_rejects_too_few_or_bad_values(values):
    with pytest.raises(MeasureError):
        quadrature.spread(values)


def test_spread_known_answer():
    assert quadrature.spread([1.0, 3.0]) == pytest.approx(1.0)
