import numpy as np
import pytest

from spicerun import compare

PS = 1e-12
PERIOD = 4e-9


def decaying(stop, tail=0.0):
    stamps = np.arange(1, int(stop / PERIOD)) * PERIOD
    errors = -200 * PS * np.exp(-stamps / 80e-9) * np.cos(stamps / 60e-9)
    # a slow drift that starts where the shorter run ends
    errors = errors + tail * np.clip(stamps - 600e-9, 0, None) / 400e-9
    return stamps, errors


def test_model_is_judged_over_the_transistor_span():
    transistor = decaying(600e-9)
    model = decaying(1.5e-6, tail=30 * PS)
    result = compare.compare(transistor, model, "frequency")
    assert result.error_pct == pytest.approx(0.0, abs=1e-9)


def test_longer_model_tail_would_move_its_final_value():
    model = decaying(1.5e-6, tail=30 * PS)
    whole = compare.response(*model, "frequency")
    assert whole.final > 25 * PS


def test_a_different_model_still_shows():
    transistor = decaying(600e-9)
    stamps, errors = decaying(1.5e-6)
    result = compare.compare(transistor, (stamps, 1.5 * errors), "frequency")
    assert result.error_pct == pytest.approx(50.0, rel=1e-6)
