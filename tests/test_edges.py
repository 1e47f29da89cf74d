from pathlib import Path

import numpy as np
import pytest

from measure import edges

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def square(period, delay, high, stop, vdd=0.7, edge=20 * PS, step=1 * PS):
    """A clock with straight edges, sampled every step."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return time, vdd * (rise - fall)


def test_reads_columns():
    data = edges.read_wrdata(CASES / "wrdata_ramp.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(a)"][2] == pytest.approx(0.4)
    assert data["v(b)"][3] == pytest.approx(0.1)


def test_missing_file_fails():
    with pytest.raises(edges.MeasureError, match="no such waveform file"):
        edges.read_wrdata(CASES / "absent.txt")


def test_garbled_value_fails():
    with pytest.raises(edges.MeasureError, match="not a number"):
        edges.read_wrdata(CASES / "wrdata_garbled.txt")


def test_short_row_fails():
    with pytest.raises(edges.MeasureError, match="columns"):
        edges.read_wrdata(CASES / "wrdata_short_row.txt")


@pytest.mark.parametrize("case", ["wrdata_nan.txt", "wrdata_inf.txt"])
def test_value_that_is_not_finite_fails(case):
    with pytest.raises(edges.MeasureError, match="not finite"):
        edges.read_wrdata(CASES / case)


def test_repeated_column_fails():
    with pytest.raises(edges.MeasureError, match="more than once: time"):
        edges.read_wrdata(CASES / "wrdata_repeated_time.txt")


def test_file_without_header_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("0 0\n1e-12 0.1\n")
    with pytest.raises(edges.MeasureError, match="name the columns"):
        edges.read_wrdata(path)


def test_crossing_interpolates():
    data = edges.read_wrdata(CASES / "wrdata_ramp.txt")
    assert edges.crossings(data["time"], data["v(a)"], 0.35) == pytest.approx([17.5 * PS])
    assert edges.crossings(data["time"], data["v(b)"], 0.35, rising=False) == pytest.approx([17.5 * PS])
    assert len(edges.crossings(data["time"], data["v(b)"], 0.35)) == 0


def test_period_of_a_45ghz_clock():
    time, value = square(1 / 4.5e9, 10 * PS, 111 * PS, 3e-9)
    rising = edges.crossings(time, value, 0.35)
    assert edges.period(rising) == pytest.approx(1 / 4.5e9, rel=1e-3)


def test_halved_period_is_seen():
    time, value = square(1 / 9e9, 10 * PS, 55 * PS, 3e-9)
    rising = edges.crossings(time, value, 0.35)
    assert edges.period(rising) != pytest.approx(1 / 4.5e9, rel=0.1)
    assert edges.period(rising) == pytest.approx(1 / 9e9, rel=1e-3)


def test_phase_error_sign():
    ref = np.arange(10) * 4e-9 + 1e-9
    late = edges.phase_errors(ref, ref + 12 * PS)
    early = edges.phase_errors(ref, ref - 30 * PS)
    assert late == pytest.approx(np.full(10, 12 * PS))
    assert early == pytest.approx(np.full(10, -30 * PS))


def test_phase_error_ignores_a_missing_edge():
    ref = np.arange(10) * 4e-9 + 1e-9
    div = np.delete(ref + 5 * PS, 4)
    assert edges.phase_errors(ref, div) == pytest.approx(np.full(9, 5 * PS))


def test_phase_error_needs_edges():
    with pytest.raises(edges.MeasureError):
        edges.phase_errors([1e-9], [1e-9])


def test_spacing_of_quadrature():
    cycle = 1 / 4.5e9
    time, clock_i = square(cycle, 10 * PS, cycle / 2, 4e-9)
    _, clock_q = square(cycle, 10 * PS + cycle / 4 + 2 * PS, cycle / 2, 4e-9)
    rise_i = edges.crossings(time, clock_i, 0.35)
    rise_q = edges.crossings(time, clock_q, 0.35)
    assert np.mean(edges.spacing_errors(rise_i, rise_q)) == pytest.approx(2 * PS, abs=0.05 * PS)


def test_swapped_i_and_q_are_seen():
    cycle = 1 / 4.5e9
    time, clock_i = square(cycle, 10 * PS, cycle / 2, 4e-9)
    _, clock_q = square(cycle, 10 * PS + cycle / 4, cycle / 2, 4e-9)
    rise_i = edges.crossings(time, clock_i, 0.35)
    rise_q = edges.crossings(time, clock_q, 0.35)
    assert np.mean(edges.spacing_errors(rise_i, rise_q)) == pytest.approx(0, abs=0.05 * PS)
    assert np.mean(edges.spacing_errors(rise_q, rise_i)) == pytest.approx(cycle / 2, rel=1e-3)


def test_duty():
    cycle = 1 / 3e9
    time, value = square(cycle, 10 * PS, 0.48 * cycle, 5e-9)
    rising = edges.crossings(time, value, 0.35)
    falling = edges.crossings(time, value, 0.35, rising=False)
    assert edges.duty(rising, falling) == pytest.approx(0.48, abs=1e-3)
    assert edges.duty(falling, rising) == pytest.approx(0.52, abs=1e-3)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [-3.0, 2.0, 1.0], [2.0, 1.0, -3.0]])
def test_worst_keeps_sign_in_any_order(values):
    assert edges.worst(values) == -3.0


@pytest.mark.parametrize("values", [[3.0, -2.0], [-2.0, 3.0]])
def test_worst_of_two(values):
    assert edges.worst(values) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(edges.MeasureError):
        edges.worst([])


def test_time_mean_ignores_sample_density():
    time = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 4e-9, 30)])
    value = np.where(time < 1e-9, 1.0, 0.0)
    assert edges.time_mean(time, value, 0, 4e-9) == pytest.approx(0.25, abs=0.02)
    assert np.mean(value) > 0.9


def test_time_mean_span_must_lie_inside():
    with pytest.raises(edges.MeasureError):
        edges.time_mean([0, 1e-9], [1, 1], 0, 2e-9)
