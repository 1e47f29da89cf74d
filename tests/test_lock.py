import numpy as np
import pytest

from measure import lock
from measure.edges import MeasureError

PS = 1e-12
PERIOD = 4e-9
START = 250 * PS


def settling_errors(final, tau=60e-9, wobble=0.0, stop=0.8e-6):
    """Phase error of a loop that settles from the start error to final, sampled at each div edge."""
    stamps = np.arange(1, round(stop / PERIOD) + 1) * PERIOD
    errors = final + (START - final) * np.exp(-stamps / tau)
    errors += wobble * np.sin(2 * np.pi * stamps / 37e-9)
    return stamps, errors


# settling run

def test_settled_loop_is_locked():
    stamps, errors = settling_errors(-2 * PS, wobble=0.5 * PS)
    settle = lock.settling(stamps, errors, START)
    assert settle.mean == pytest.approx(-2 * PS, abs=0.1 * PS)
    assert settle.spread == pytest.approx(0.5 * PS, abs=0.05 * PS)
    assert settle.locked


def test_constant_error_that_never_falls_is_not_lock():
    stamps = np.arange(1, 201) * PERIOD
    settle = lock.settling(stamps, np.full(200, START), START)
    assert settle.spread == 0
    assert not settle.locked


@pytest.mark.parametrize("final, locked", [(45 * PS, True), (55 * PS, False), (-45 * PS, True), (-55 * PS, False)])
def test_settled_error_limit(final, locked):
    stamps, errors = settling_errors(final, tau=20e-9)
    assert lock.settling(stamps, errors, START).locked == locked


def test_settled_error_must_fall_below_a_fifth_of_the_start():
    stamps, errors = settling_errors(30 * PS, tau=20e-9)
    assert lock.settling(stamps, errors, START).locked
    assert not lock.settling(stamps, errors, 140 * PS).locked


@pytest.mark.parametrize("wobble, locked", [(1.5 * PS, True), (2.5 * PS, False)])
def test_spread_limit(wobble, locked):
    stamps, errors = settling_errors(-2 * PS, wobble=wobble)
    assert lock.settling(stamps, errors, START).locked == locked


@pytest.mark.parametrize("where", [0, -1])
def test_spread_picks_the_largest_departure_at_either_end(where):
    stamps = np.arange(1, 201) * PERIOD
    errors = np.full(200, 1 * PS)
    late = np.nonzero(stamps > stamps[-1] - lock.LOCK_SPAN)[0]
    errors[late[where]] = 4 * PS
    errors[late[len(late) // 2]] = 0
    settle = lock.settling(stamps, errors, START)
    assert settle.spread == pytest.approx(4 * PS - settle.mean)
    assert not settle.locked


def test_spread_is_taken_over_the_last_200_ns_only():
    stamps, errors = settling_errors(-2 * PS)
    errors[stamps < stamps[-1] - 210e-9] += 10 * PS
    assert lock.settling(stamps, errors, START).locked
    errors[stamps > stamps[-1] - 190e-9][0] += 10 * PS
    late = stamps > stamps[-1] - 190e-9
    errors[np.nonzero(late)[0][0]] += 10 * PS
    assert not lock.settling(stamps, errors, START).locked


def test_slipped_cycles_fail():
    stamps, errors = settling_errors(-2 * PS)
    keep = np.ones(len(stamps), bool)
    keep[-20:-10] = False
    with pytest.raises(MeasureError, match="feedback edges"):
        lock.settling(stamps[keep], errors[keep], START)


def test_short_run_fails():
    stamps, errors = settling_errors(-2 * PS, stop=150e-9)
    with pytest.raises(MeasureError, match="shorter"):
        lock.settling(stamps, errors, START)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_settling_rejects_values_that_are_not_finite(bad):
    stamps, errors = settling_errors(-2 * PS)
    errors[-3] = bad
    with pytest.raises(MeasureError, match="not finite"):
        lock.settling(stamps, errors, START)


def test_settling_rejects_unequal_lengths():
    stamps, errors = settling_errors(-2 * PS)
    with pytest.raises(MeasureError):
        lock.settling(stamps, errors[:-1], START)


# phase error pairs

def test_pairs_keep_sign_and_time():
    ref = np.arange(10) * PERIOD + 1e-9
    div = np.delete(ref + 12 * PS, 3)
    stamps, errors = lock.paired_errors(ref, div)
    assert stamps == pytest.approx(div)
    assert errors == pytest.approx(np.full(9, 12 * PS))
    stamps, errors = lock.paired_errors(ref, ref - 30 * PS)
    assert errors == pytest.approx(np.full(10, -30 * PS))


def test_pairs_drop_a_feedback_edge_far_from_every_reference():
    ref = np.arange(3) * PERIOD
    stamps, errors = lock.paired_errors(ref, np.array([5 * PS, 12e-9 + 2.5e-9]))
    assert stamps == pytest.approx([5 * PS])


# count and period

def test_counts():
    div = np.arange(4) * PERIOD
    clock = np.arange(1, 3 * 18 + 1) * PERIOD / 18 - 1 * PS
    counts = lock.cycle_counts(clock, div)
    assert counts == [18, 18, 18]
    assert lock.counted_right(counts, 18, 3)
    assert not lock.counted_right(counts, 18, 4)
    assert not lock.counted_right([18, 17, 18], 18, 3)
    assert not lock.counted_right([18, 18, 19], 18, 3)


def test_counts_need_two_div_edges():
    with pytest.raises(MeasureError):
        lock.cycle_counts(np.arange(18) * 1e-10, [1e-9])


def test_correct_period():
    div = 1e-9 + np.arange(11) * PERIOD
    assert lock.period_error(div) == pytest.approx(0, abs=1e-9)


def test_ring_slow_by_1_4_percent_is_seen():
    div = 1e-9 + np.arange(11) * PERIOD * 1.014
    assert lock.period_error(div) == pytest.approx(0.014, rel=1e-6)


@pytest.mark.parametrize("stretch, within", [(1.0004, True), (1.0006, False), (0.9996, True), (0.9994, False)])
def test_period_tolerance(stretch, within):
    div = 1e-9 + np.arange(11) * PERIOD * stretch
    assert (abs(lock.period_error(div)) <= lock.PERIOD_TOLERANCE) == within


def test_period_needs_rising_edges():
    with pytest.raises(MeasureError):
        lock.period_error([1e-9])
    with pytest.raises(MeasureError):
        lock.period_error([5e-9, 1e-9])


# alignment

def ring_edges(start, frequency, count=9):
    return start + np.arange(count) / frequency


@pytest.mark.parametrize("frequency, kvco, sign", [(4.4e9, -13e9, -1), (4.6e9, -13e9, 1), (4.4e9, 13e9, 1)])
def test_alignment_steps_vctrl_towards_the_target(frequency, kvco, sign):
    align = lock.alignment(11.25e-9, ring_edges(11.3e-9, frequency), 18, 4.5e9, kvco, 13.57e-9, 1.65e-9)
    assert align.period == pytest.approx(18 / frequency, rel=1e-9)
    assert align.vctrl_step == pytest.approx((4.5e9 - frequency) / kvco, rel=1e-9)
    assert np.sign(align.vctrl_step) == sign


def test_next_edge_keeps_the_ring_phase_through_the_kick():
    # 2.32 ns into a period of 18 / 4.4 GHz leaves 0.4329 of it, which takes 1.7316 ns at 4 ns a period
    align = lock.alignment(11.25e-9, ring_edges(11.3e-9, 4.4e9), 18, 4.5e9, -13e9, 13.57e-9, 1.65e-9)
    assert align.next_edge == pytest.approx(15.3016e-9, abs=0.1 * PS)


def test_next_edge_too_close_to_the_kick_waits_a_period():
    align = lock.alignment(11.25e-9, ring_edges(11.3e-9, 4.4e9), 18, 4.5e9, -13e9, 13.57e-9, 1.8e-9)
    assert align.next_edge == pytest.approx(19.3016e-9, abs=0.1 * PS)
    # two whole periods after the div edge: the next edge is one period on, not zero
    align = lock.alignment(11e-9, ring_edges(11.1e-9, 4.5e9), 18, 4.5e9, -13e9, 19e-9, 1.65e-9)
    assert align.next_edge == pytest.approx(23e-9, abs=0.1 * PS)


@pytest.mark.parametrize("edges, kick", [
    (ring_edges(11.3e-9, 4.4e9)[::-1], 13.57e-9),
    (ring_edges(11.3e-9, 4.4e9)[:1], 13.57e-9),
    (ring_edges(11.2e-9, 4.4e9), 13.57e-9),
    (ring_edges(11.3e-9, 4.4e9), 12e-9),
    (np.where(np.arange(9) == 4, np.nan, ring_edges(11.3e-9, 4.4e9)), 13.57e-9),
])
def test_alignment_rejects_garbled_edges(edges, kick):
    with pytest.raises(MeasureError, match="alignment"):
        lock.alignment(11.25e-9, edges, 18, 4.5e9, -13e9, kick, 1.65e-9)


def test_alignment_needs_a_gain():
    with pytest.raises(MeasureError, match="non-zero"):
        lock.alignment(11.25e-9, ring_edges(11.3e-9, 4.4e9), 18, 4.5e9, 0, 13.57e-9, 1.65e-9)


# charge line

def pump(errors, gain=23e-6, static=3 * PS):
    return -gain * (np.asarray(errors) - static)


def test_charge_line_gain_and_zero():
    errors = np.array([3, 3.5, 2.8, 3.1, 3.2, -27, -26.5, -27.4, -26.9, -27.1]) * PS
    line = lock.charge_line(errors, pump(errors))
    assert line.gain == pytest.approx(23e-6, rel=1e-6)
    assert line.static == pytest.approx(3 * PS, rel=1e-6)
    assert lock.corrects(line, 25e-6)


def test_charge_line_sees_the_sign_of_the_static_error():
    errors = np.array([10, 11, -20, -19]) * PS
    assert lock.charge_line(errors, pump(errors, static=-4 * PS)).static == pytest.approx(-4 * PS)


def test_swapped_pump_does_not_correct():
    errors = np.array([10, 11, -20, -19]) * PS
    line = lock.charge_line(errors, -pump(errors))
    assert line.gain == pytest.approx(-23e-6)
    assert not lock.corrects(line, 25e-6)


@pytest.mark.parametrize("gain, right", [(13e-6, True), (11e-6, False)])
def test_weak_pump_does_not_correct(gain, right):
    errors = np.array([10, 11, -20, -19]) * PS
    assert lock.corrects(lock.charge_line(errors, pump(errors, gain=gain)), 25e-6) == right


def test_charge_line_needs_a_spread_of_errors():
    errors = np.array([3, 3.1, 2.9, 3.0]) * PS
    with pytest.raises(MeasureError, match="span"):
        lock.charge_line(errors, pump(errors))


def test_charge_line_rejects_nan():
    errors = np.array([10, 11, -20, -19]) * PS
    charges = pump(errors)
    charges[2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        lock.charge_line(errors, charges)


# the whole decision

def good_parts():
    stamps, errors = settling_errors(-2 * PS)
    settle = lock.settling(stamps, errors, START)
    cycle_errors = np.array([15, -15, 15, -15, 15, -15]) * PS
    line = lock.charge_line(cycle_errors, pump(cycle_errors))
    return settle, line


def test_correct_lock():
    settle, line = good_parts()
    assert lock.locked(settle, True, line, 25e-6, 0.0002)


def test_lock_needs_every_part():
    settle, line = good_parts()
    stuck = lock.settling(np.arange(1, 201) * PERIOD, np.full(200, START), START)
    assert not lock.locked(stuck, True, line, 25e-6, 0.0002)
    assert not lock.locked(settle, False, line, 25e-6, 0.0002)
    assert not lock.locked(settle, True, lock.ChargeLine(-line.gain, line.static), 25e-6, 0.0002)
    assert not lock.locked(settle, True, line, 25e-6, 0.014)
    assert not lock.locked(settle, True, line, 25e-6, -0.0006)


# power

def test_power():
    time = np.linspace(0, 40e-9, 4001)
    current = np.where(time < 20e-9, -1e-3, -3e-3)
    assert lock.power(time, current, 0, 40e-9, 0.7) == pytest.approx(1.4e-3, rel=1e-3)
    assert lock.power(time, current, 20e-9, 40e-9, 0.7) == pytest.approx(2.1e-3, rel=1e-3)


def test_power_with_the_wrong_sign_fails():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError, match="sign"):
        lock.power(time, np.full(401, 1e-3), 0, 40e-9, 0.7)


def test_power_rejects_nan():
    time = np.linspace(0, 40e-9, 401)
    current = np.full(401, -1e-3)
    current[7] = np.nan
    with pytest.raises(MeasureError):
        lock.power(time, current, 0, 40e-9, 0.7)


# band search

BANDS = 3.0e9 * 1.09 ** np.arange(16)


def counted(table):
    calls = []

    def frequency_at(code):
        calls.append(code)
        return table[code]
    return frequency_at, calls


@pytest.mark.parametrize("target", [3.4e9, 4.0e9, 4.5e9, 5.2e9, 9.0e9])
def test_band_search_keeps_the_nearest_band(target):
    frequency_at, calls = counted(BANDS)
    code, measured = lock.band_search(frequency_at, target)
    assert code == int(np.argmin(np.abs(BANDS - target)))
    assert len(calls) <= 5
    assert set(measured) == set(calls)


@pytest.mark.parametrize("share, pick", [(0.3, 7), (0.7, 8)])
def test_band_search_nearer_of_two_in_either_order(share, pick):
    target = BANDS[7] + share * (BANDS[8] - BANDS[7])
    code, _ = lock.band_search(counted(BANDS)[0], target)
    assert code == pick


def test_band_search_ends():
    assert lock.band_search(counted(BANDS)[0], 1e9)[0] == 0
    assert lock.band_search(counted(BANDS)[0], 20e9)[0] == 15


def test_band_search_rejects_a_bank_that_is_not_monotonic():
    table = BANDS.copy()
    table[4], table[12] = table[12], table[4]
    with pytest.raises(MeasureError, match="not faster"):
        lock.band_search(counted(table)[0], 4.5e9)


def test_band_search_rejects_a_failed_measurement():
    table = BANDS.copy()
    table[8] = np.nan
    with pytest.raises(MeasureError):
        lock.band_search(counted(table)[0], 4.5e9)
