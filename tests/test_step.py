import numpy as np
import pytest

from measure import step
from measure.edges import MeasureError

PS = 1e-12
PERIOD = 4e-9
START = 4e-9


def sampled(function, stop=0.6e-6):
    stamps = START + np.arange(1, round(stop / PERIOD)) * PERIOD
    return stamps, function(stamps - START)


def second_order(amplitude, damping=0.5, natural=2 * np.pi * 4e6):
    """Phase error of a second-order loop after a phase step of the given amplitude."""
    ringing = natural * np.sqrt(1 - damping ** 2)

    def error(t):
        return (amplitude * np.exp(-damping * natural * t) / np.sqrt(1 - damping ** 2)
                * np.sin(ringing * t + np.arccos(damping)))
    return error


def last_outside(error, band, final=0.0):
    """Settling time found on a 1 ps grid, against which the 4 ns samples are checked."""
    t = np.arange(0, 0.5e-6, 1e-12)
    return t[np.nonzero(np.abs(error(t) - final) > band)[0][-1]]


# phase step

@pytest.mark.parametrize("amplitude", [250 * PS, -250 * PS])
def test_phase_step_overshoot_of_a_second_order_loop(amplitude):
    error = second_order(amplitude)
    stamps, errors = sampled(error)
    figure = step.response(stamps, errors, START, "phase")
    overshoot = 250 * PS * np.exp(-np.pi * 0.5 / np.sqrt(1 - 0.25))
    assert figure.peak == pytest.approx(overshoot, rel=1e-2)
    assert figure.settle == pytest.approx(last_outside(error, 10 * PS), abs=1e-9)
    assert figure.final == pytest.approx(0, abs=0.1 * PS)


def test_phase_step_peak_is_measured_from_the_final_value():
    error = second_order(250 * PS)
    stamps, errors = sampled(error)
    figure = step.response(stamps, errors - 3 * PS, START, "phase")
    assert figure.peak == pytest.approx(250 * PS * np.exp(-np.pi / np.sqrt(3)), rel=1e-2)
    assert figure.final == pytest.approx(-3 * PS, abs=0.1 * PS)


def test_phase_step_without_overshoot():
    tau = 60e-9
    stamps, errors = sampled(lambda t: 250 * PS * np.exp(-t / tau))
    figure = step.response(stamps, errors, START, "phase")
    assert figure.peak == pytest.approx(0, abs=0.1 * PS)
    assert figure.settle == pytest.approx(tau * np.log(25), rel=0.01)


def test_settling_time_doubles_with_the_time_constant():
    fast = step.response(*sampled(lambda t: 250 * PS * np.exp(-t / 40e-9)), START, "phase")
    slow = step.response(*sampled(lambda t: 250 * PS * np.exp(-t / 80e-9)), START, "phase")
    assert slow.settle == pytest.approx(2 * fast.settle, rel=0.02)


def test_settling_counts_from_the_step():
    stamps, errors = sampled(lambda t: 250 * PS * np.exp(-t / 60e-9))
    early = step.response(stamps, errors, START, "phase")
    late = step.response(stamps, errors, START - 100e-9, "phase")
    assert late.settle - early.settle == pytest.approx(100e-9)


# frequency step

@pytest.mark.parametrize("sign", [1, -1])
def test_frequency_step_peak_of_a_critically_damped_loop(sign):
    tau, slope = 50e-9, 0.01
    error = lambda t: sign * slope * t * np.exp(-t / tau)
    stamps, errors = sampled(error)
    figure = step.response(stamps, errors, START, "frequency")
    assert figure.peak == pytest.approx(slope * tau / np.e, rel=1e-3)
    assert figure.settle == pytest.approx(last_outside(error, 10 * PS), abs=1e-9)


def test_frequency_step_peak_is_the_largest_error_of_either_sign():
    stamps, errors = sampled(lambda t: 100 * PS * np.exp(-t / 40e-9) * np.sin(2 * np.pi * t / 200e-9))
    errors[10] = -180 * PS
    assert step.response(stamps, errors, START, "frequency").peak == pytest.approx(180 * PS)
    errors[10] = 180 * PS
    errors[20] = -190 * PS
    assert step.response(stamps, errors, START, "frequency").peak == pytest.approx(190 * PS)


# comparison

@pytest.mark.parametrize("transistor, model, expected", [
    ((40, 300), (50, 310), 25.0),
    ((50, 300), (40, 310), 20.0),
    ((40, 300), (41, 360), 20.0),
    ((40, 360), (41, 300), 100 * 60 / 360),
])
def test_error_pct_takes_the_larger_share(transistor, model, expected):
    first = step.Response(transistor[0] * PS, transistor[1] * 1e-9, 0.0)
    second = step.Response(model[0] * PS, model[1] * 1e-9, 0.0)
    assert step.error_pct(first, second) == pytest.approx(expected)


def test_error_pct_is_zero_for_equal_figures():
    figure = step.Response(40 * PS, 300e-9, 0.0)
    assert step.error_pct(figure, figure) == 0


@pytest.mark.parametrize("transistor", [step.Response(0.0, 300e-9, 0.0), step.Response(40 * PS, np.nan, 0.0)])
def test_error_pct_needs_a_transistor_figure(transistor):
    with pytest.raises(MeasureError):
        step.error_pct(transistor, step.Response(40 * PS, 300e-9, 0.0))


# inputs that must fail

def test_unknown_kind_fails():
    stamps, errors = sampled(second_order(250 * PS))
    with pytest.raises(MeasureError, match="kind"):
        step.response(stamps, errors, START, "ramp")


def test_unsettled_run_fails():
    stamps, errors = sampled(lambda t: 250 * PS * (1 - t / 1e-6))
    with pytest.raises(MeasureError, match="settled"):
        step.response(stamps, errors, START, "phase")


def test_settling_inside_the_final_span_fails():
    stamps, errors = sampled(lambda t: np.where(t < 300e-9, 250 * PS, 0.0), stop=0.38e-6)
    with pytest.raises(MeasureError, match="settle"):
        step.response(stamps, errors, START, "phase")


@pytest.mark.parametrize("garble", ["nan", "length", "order", "empty", "before", "flat"])
def test_garbled_input_fails(garble):
    stamps, errors = sampled(second_order(250 * PS))
    start = START
    if garble == "nan":
        errors[30] = np.nan
    elif garble == "length":
        errors = errors[:-1]
    elif garble == "order":
        stamps[[5, 6]] = stamps[[6, 5]]
    elif garble == "empty":
        stamps, errors = np.array([]), np.array([])
    elif garble == "before":
        start = stamps[3]
    elif garble == "flat":
        errors = np.zeros_like(errors)
    with pytest.raises(MeasureError):
        step.response(stamps, errors, start, "phase")
