import numpy as np
import pytest

from measure.edges import MeasureError
from scripts import buffers_settle

PERIOD = 1 / 3e9
PS = 1e-12
NS = 1e-9
OFFSETS = {"i": 0.1, "q": 0.35, "ib": 0.6, "qb": 0.85}


def clocks(step, late_until, shift):
    """Reference and clock edges around one step at time step; q's rising edges before late_until are late by
    shift."""
    count = 12
    reference = step - PERIOD + PERIOD * np.arange(count)
    rising, falling = {}, {}
    for phase, share in OFFSETS.items():
        edges = reference + share * PERIOD
        falling[phase] = edges + PERIOD / 2
        if phase == "q":
            edges = edges + np.where(edges < late_until, shift, 0.0)
        rising[phase] = edges
    time = np.linspace(reference[0], reference[-1], 4001)
    drives = {"i_q": np.where(time < late_until, 0.2, 0.3), "q_ib": np.full_like(time, 0.3)}
    return time, rising, falling, reference, drives


def test_late_edges_read_at_an_early_start_only():
    step = 1 * NS
    time, rising, falling, reference, drives = clocks(step, step + 0.5 * NS, 1 * PS)
    found = buffers_settle.readings(time, rising, falling, reference, drives, [step], PERIOD,
                                    (0.1 * NS, 0.5 * NS, 0.7 * NS), 2.1)
    moves = buffers_settle.deviations(found, 0.7 * NS)
    # the window from 0.1 ns holds one reference period, whose q edge is the late one
    assert moves[0.1 * NS]["delay"] == pytest.approx(1 * PS, rel=1e-6)
    assert moves[0.5 * NS]["delay"] == pytest.approx(0.0, abs=1e-18)
    assert moves[0.7 * NS] == {"delay": 0.0, "duty": 0.0, "level": 0.0}
    # q's two periods in that window start on a late edge, and the second ends on a settled one
    assert moves[0.1 * NS]["duty"] == pytest.approx(0.75 * PS / PERIOD, rel=0.01)
    # i_q's latch reads 0.2 V for 0.133 ns and 0.3 V for 0.2 ns between i's edges there
    assert moves[0.1 * NS]["level"] == pytest.approx(0.04, rel=0.02)
    assert found[0, 0.7 * NS]["delays"]["q"] == pytest.approx(0.35 * PERIOD, rel=1e-9)


def test_window_without_edges_fails():
    step = 1 * NS
    time, rising, falling, reference, drives = clocks(step, step, 0.0)
    with pytest.raises(MeasureError):
        buffers_settle.readings(time, rising, falling, reference, drives, [step], PERIOD, (5 * NS,), 2.1)
