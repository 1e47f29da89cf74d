import math
from pathlib import Path

import numpy as np
import pytest

from spicerun import characterise_noise as noise

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
PERIOD = 1 / 4.5e9


def trains_with(shifts, times, drift=0.0, count=16, periods=90):
    """Edge trains of a ring whose edges move by each shift after its kick, with a slow period drift."""
    trains = []
    for train in range(count):
        index = np.arange(periods)
        edges = times[0] - 10 * PERIOD + train * PERIOD / count + index * PERIOD
        edges = edges + drift * ((edges - times[0]) / (times[-1] - times[0])) ** 2
        for at, shift in zip(times, shifts):
            edges = edges + shift * (edges > at)
        trains.append(edges)
    return trains


def test_kick_shifts_read_known_steps():
    times, _ = noise.kick_plan(PERIOD)
    shifts = 400e-15 * np.sin(2 * math.pi * np.arange(len(times)) / 7) - 100e-15
    found, period, residual = noise.kick_shifts(trains_with(shifts, times), times, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-18)
    assert period == pytest.approx(PERIOD, rel=1e-12)
    assert residual < 1e-18


def test_kick_shifts_see_through_a_slow_drift():
    times, _ = noise.kick_plan(PERIOD)
    shifts = np.linspace(-600e-15, 300e-15, len(times))
    found, _, _ = noise.kick_shifts(trains_with(shifts, times, drift=-200e-15), times, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-17)


def test_kick_shifts_keep_the_sign():
    times, _ = noise.kick_plan(PERIOD)
    late = np.full(len(times), 200e-15)
    found, _, _ = noise.kick_shifts(trains_with(late, times), times, PERIOD)
    assert np.all(found > 150e-15)
    found, _, _ = noise.kick_shifts(trains_with(-late, times), times, PERIOD)
    assert np.all(found < -150e-15)


def test_kick_shifts_without_edges_fail():
    times, _ = noise.kick_plan(PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts([np.array([times[0]])] * 16, times, PERIOD)


def test_halved_run_repeats_the_first_kicks():
    full, full_charge = noise.kick_plan(PERIOD)
    halved, halved_charge = noise.kick_plan(PERIOD, halved=True)
    assert halved == pytest.approx(full[:noise.HALVED], abs=0)
    assert halved_charge == pytest.approx(full_charge[:noise.HALVED] / 2)
    phases = np.sort(((full - full[0]) / PERIOD) % 1)
    assert phases == pytest.approx(np.arange(noise.KICKS) / noise.KICKS, abs=1e-9)


def test_cycle_mean():
    phases = np.linspace(0, 1, 20, endpoint=False) + 0.013
    assert noise.cycle_mean(phases, np.full(20, 3.0)) == pytest.approx(3.0)
    assert noise.cycle_mean(phases, np.sin(2 * math.pi * phases)) == pytest.approx(0.0, abs=1e-12)
    assert noise.cycle_mean(phases, np.sin(2 * math.pi * phases) ** 2) == pytest.approx(0.5, rel=1e-3)


def test_white_and_flicker_fit():
    frequencies = np.logspace(3, 7, 21)
    white, flicker = noise.fit_white_flicker(frequencies, 4e-24 + 1e-18 / frequencies, "case")
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(1e-18, rel=1e-6)


@pytest.mark.parametrize("density", [lambda f: 1e-24 * (1 + (f / 1e6) ** 2), lambda f: -1e-24 + 0 * f])
def test_white_and_flicker_fit_refuses_other_shapes(density):
    frequencies = np.logspace(3, 7, 21)
    with pytest.raises(noise.NoiseError):
        noise.fit_white_flicker(frequencies, density(frequencies), "case")


def test_ring_stage_and_header_from_the_netlist():
    ring = noise.subckt_devices(ROOT / "spice/ring.sp", "ring")
    stage = noise.driving(ring, noise.KICK_NODE)
    assert sorted(device[2] for device in stage) == ["p5", "p5", "p6", "p6"]
    assert {device[3] for device in stage} == {"vring", "vss"}
    header = noise.header_devices(ring, noise.TAP_NAMES)
    assert sorted(device[0] for device in header) == ["Nhbot", "Nhfix", "Nhtop"]


def test_missing_subcircuit_fails():
    with pytest.raises(noise.NoiseError):
        noise.subckt_devices(ROOT / "spice/ring.sp", "nokit_ring")


def test_lock_voltage_from_a_band():
    values = {"ring_c0_b03": 5e9, "ring_c1_b03": -10e9, "ring_c2_b03": 0.0, "ring_window_low_v": 0.15,
              "ring_window_high_v": 0.35}
    level, kvco = noise.lock_voltage(values, 3, 3e9)
    assert level == pytest.approx(0.2)
    assert kvco == pytest.approx(10e9)
    with pytest.raises(noise.NoiseError):
        noise.lock_voltage(values, 3, 9e9)


def test_temperature_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp -40\n.param vdd=0.665\n")
    assert noise.corner_kelvin(header) == pytest.approx(233.15)
    header.write_text("* slow\n.param vdd=0.665\n")
    with pytest.raises(noise.NoiseError):
        noise.corner_kelvin(header)
