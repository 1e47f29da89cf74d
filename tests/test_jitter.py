import math

import numpy as np
import pytest

from measure import jitter
from measure.edges import MeasureError

CARRIER = 4.5e9


def flat(level=-100.0, low=1e3, high=1e9, points=61):
    frequencies = np.logspace(math.log10(low), math.log10(high), points)
    return frequencies, np.full(points, level)


def test_flat_level_over_the_band():
    frequencies, levels = flat(-100.0)
    expected = math.sqrt(2 * 1e-10 * (100e6 - 10e3))
    assert jitter.phase_rms(frequencies, levels) == pytest.approx(expected, rel=1e-9)


def test_flat_level_as_jitter():
    frequencies, levels = flat(-100.0)
    expected = math.sqrt(2 * 1e-10 * (100e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert jitter.jitter_rms(frequencies, levels, CARRIER) == pytest.approx(expected, rel=1e-9, abs=0)
    assert 4.9e-12 < expected < 5.1e-12


@pytest.mark.parametrize("pole", [1e6, 5e6])
def test_single_pole_shape(pole):
    frequencies = np.logspace(3, 9, 2001)
    level0 = 1e-9
    levels = 10 * np.log10(level0 / (1 + (frequencies / pole) ** 2))
    low, high = jitter.BAND
    expected = math.sqrt(2 * level0 * pole * (math.atan(high / pole) - math.atan(low / pole)))
    assert jitter.phase_rms(frequencies, levels) == pytest.approx(expected, rel=2e-3)


def test_a_factor_of_two_in_frequency_shows():
    shaped = np.logspace(3, 9, 601)
    slope = -20 * np.log10(shaped / 1e3) - 60
    assert jitter.phase_rms(shaped * 2, slope) == pytest.approx(2 * jitter.phase_rms(shaped, slope), rel=1e-3)


def test_one_over_f_squared_segment():
    frequencies = np.array([1e4, 1e8])
    levels = np.array([-60.0, -140.0])
    expected = math.sqrt(2 * 1e-6 * 1e4 * (1 - 1e4 / 1e8))
    assert jitter.phase_rms(frequencies, levels) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_segment():
    frequencies = np.array([1e4, 1e8])
    levels = np.array([-60.0, -100.0])
    expected = math.sqrt(2 * 1e-6 * 1e4 * math.log(1e4))
    assert jitter.phase_rms(frequencies, levels) == pytest.approx(expected, rel=1e-9)


def test_band_edges_inside_a_segment():
    frequencies = np.array([1e3, 1e9])
    levels = np.array([-100.0, -100.0])
    assert jitter.phase_rms(frequencies, levels) == pytest.approx(math.sqrt(2 * 1e-10 * (1e8 - 1e4)), rel=1e-9)


@pytest.mark.parametrize("frequencies, levels", [
    ([1e4], [-100.0]),
    ([1e4, 1e8], [-100.0]),
    ([1e4, 1e8], [-100.0, float("nan")]),
    ([1e8, 1e4], [-100.0, -100.0]),
    ([0.0, 1e8], [-100.0, -100.0]),
    ([2e4, 1e8], [-100.0, -100.0]),
    ([1e4, 5e7], [-100.0, -100.0]),
])
def test_bad_spectrum_fails(frequencies, levels):
    with pytest.raises(MeasureError):
        jitter.phase_rms(frequencies, levels)


def test_bad_carrier_fails():
    frequencies, levels = flat()
    with pytest.raises(MeasureError):
        jitter.jitter_rms(frequencies, levels, 0.0)


def test_spectrum_file(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("# f L\n1e3 -100\n1e6 -100\n1e9 -100\n")
    frequencies, levels = jitter.read_spectrum(path)
    assert list(frequencies) == [1e3, 1e6, 1e9]
    assert jitter.phase_rms(frequencies, levels) == pytest.approx(math.sqrt(2 * 1e-10 * (1e8 - 1e4)), rel=1e-9)


@pytest.mark.parametrize("text", ["1e3 -100\n1e6\n", "1e3 -100\n1e6 -1o0\n", "1e3 -100 3\n"])
def test_garbled_spectrum_file_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        jitter.read_spectrum(path)


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        jitter.read_spectrum(tmp_path / "none.txt")
