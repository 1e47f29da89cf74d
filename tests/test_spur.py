import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import spur
from measure.edges import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FREF = 250e6
PERIOD = 1 / FREF
KVCO = 18.4e9
UV = 1e-6
LOG = """ring_f_v4_ghz = 5.01369
kvco_ghz_v = 18.4
spur_dbc_low = -3.0
"""


def ripple(amplitude, stop=4.3 * PERIOD, level=0.3, drift=0.0, seed=5):
    """A tone at the reference on a DC level, with its second and third harmonics larger than itself, on
    uneven time steps as a simulator takes them."""
    steps = np.random.default_rng(seed).uniform(2e-12, 10e-12, int(stop / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    phase = 2 * math.pi * FREF * time
    value = level + amplitude * np.sin(phase + 0.7)
    value += 2.5 * amplitude * np.sin(2 * phase) + 1.5 * amplitude * np.cos(3 * phase)
    return time, value + drift * time / stop


def write_ripple(path, time, value):
    lines = [f" time {spur.COLUMN}"] + [f" {t:.15e}  {v:.15e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


# tone
def test_tone_of_known_level():
    assert spur.tone(*ripple(3 * UV)) == pytest.approx(3 * UV, rel=1e-3)


def test_tone_ignores_level_and_harmonics():
    time, value = ripple(3 * UV, level=0.55)
    assert spur.tone(time, value) == pytest.approx(3 * UV, rel=1e-3)
    assert spur.tone(time, value, 2 * FREF) == pytest.approx(7.5 * UV, rel=1e-3)
    assert spur.tone(time, value, FREF / 2) < 0.2 * UV


def test_tone_takes_off_a_drift():
    time, value = ripple(3 * UV, drift=40 * UV)
    assert spur.tone(time, value) == pytest.approx(3 * UV, rel=2e-3)


def test_tone_needs_a_whole_period():
    time, value = ripple(3 * UV, stop=0.9 * PERIOD)
    with pytest.raises(MeasureError, match="less than one period"):
        spur.tone(time, value)


def test_tone_refuses_bad_samples():
    time, value = ripple(3 * UV)
    value[10] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        spur.tone(time, value)
    with pytest.raises(MeasureError, match="backwards"):
        spur.tone(time[::-1], np.zeros_like(time))


# spur
def test_spur_of_known_tone():
    # 18.4 GHz/V and 3 uV: a deviation of 55.2 kHz, beta = 2.208e-4, sidebands at -79.14 dBc
    assert spur.spur_dbc(KVCO, 3 * UV, FREF) == pytest.approx(-79.14, abs=0.01)
    assert spur.spur_dbc(KVCO, 6 * UV, FREF) == pytest.approx(-79.14 + 6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude", [(KVCO, 0.0), (KVCO, -1 * UV), (0.0, UV), (KVCO, math.nan)])
def test_spur_refuses_a_tone_or_gain_that_is_not_positive(kvco, amplitude):
    with pytest.raises(MeasureError):
        spur.spur_dbc(kvco, amplitude, FREF)


def test_worst_level_in_either_order():
    assert spur.worst({"low": -90.0, "mid": -70.0, "high": -80.0}) == ("mid", -70.0)
    assert spur.worst({"high": -80.0, "mid": -70.0, "low": -90.0}) == ("mid", -70.0)
    assert spur.worst({"low": -60.0, "high": -95.0}) == ("low", -60.0)
    assert spur.worst({"high": -95.0, "low": -60.0}) == ("low", -60.0)


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(MeasureError):
        spur.worst({})
    with pytest.raises(MeasureError):
        spur.worst({"low": math.nan, "mid": -70.0})


# files
def test_reads_ripple(tmp_path):
    time, value = ripple(3 * UV)
    write_ripple(tmp_path / "ripple.txt", time, value)
    read_time, read_value = spur.read_ripple(tmp_path / "ripple.txt")
    assert spur.tone(read_time, read_value) == pytest.approx(3 * UV, rel=1e-3)


def test_missing_ripple_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        spur.read_ripple(tmp_path / "ripple_low.txt")


def test_garbled_ripple_fails():
    with pytest.raises(MeasureError, match="not a number"):
        spur.read_ripple(CASES / "wrdata_garbled.txt")


def test_ripple_without_vctrl_fails():
    with pytest.raises(MeasureError, match="no column v\\(vctrl\\)"):
        spur.read_ripple(CASES / "wrdata_ramp.txt")


# gain from the deck's log
def test_reads_kvco(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    assert spur.read_kvco(tmp_path / "run.log") == pytest.approx(18.4e9)


@pytest.mark.parametrize("text, message", [
    ("ring_f_v4_ghz = 5.01369\n", "0 lines of kvco_ghz_v"),
    (LOG + "kvco_ghz_v = 10.9\n", "2 lines of kvco_ghz_v"),
    ("kvco_ghz_v = 1.84e+01x\n", "not a number"),
    ("kvco_ghz_v = 18.4 GHz/V\n", "garbled"),
    ("kvco_ghz_v = -18.4\n", "not a positive number"),
    ("kvco_ghz_v = nan\n", "not a positive number"),
])
def test_kvco_missing_twice_or_garbled_fails(tmp_path, text, message):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError, match=message):
        spur.read_kvco(tmp_path / "run.log")


def test_kvco_without_a_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such log"):
        spur.read_kvco(tmp_path / "run.log")


# post script
def post(folder):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "benches/spur.py")], capture_output=True, text=True,
                          env=environment | {"SIGNOFF_DIR": str(folder)})


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().split("\n"))}


def write_levels(folder, amplitudes=(3, 3, 3), log=LOG):
    for level, amplitude in zip(("low", "mid", "high"), amplitudes):
        write_ripple(folder / f"ripple_{level}.txt", *ripple(amplitude * UV))
    (folder / "run.log").write_text(log)


@pytest.mark.parametrize("amplitudes", [(2, 8, 4), (8, 4, 2)])
def test_post_prints_each_level_and_the_worst(tmp_path, amplitudes):
    write_levels(tmp_path, amplitudes)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    expected = [spur.spur_dbc(KVCO, amplitude * UV, FREF) for amplitude in amplitudes]
    assert [found[f"spur_dbc_{level}"] for level in ("low", "mid", "high")] == pytest.approx(expected, abs=0.01)
    assert found["spur_dbc"] == pytest.approx(max(expected), abs=0.01)
    assert "kvco_ghz_v" not in found


def test_post_takes_the_gain_of_its_own_run(tmp_path):
    write_levels(tmp_path, log="kvco_ghz_v = 36.8\n")
    found = figures(post(tmp_path).stdout)
    assert found["spur_dbc"] == pytest.approx(-79.14 + 6.02, abs=0.01)


def test_post_fails_without_the_gain(tmp_path):
    write_levels(tmp_path, log="ring_f_v4_ghz = 5.01369\n")
    done = post(tmp_path)
    assert done.returncode != 0
    assert "kvco_ghz_v" in done.stderr
    assert "spur_dbc" not in done.stdout


def test_post_fails_on_a_missing_level(tmp_path):
    write_levels(tmp_path)
    (tmp_path / "ripple_mid.txt").unlink()
    done = post(tmp_path)
    assert done.returncode != 0
    assert "ripple_mid.txt" in done.stderr
    assert "spur_dbc" not in done.stdout


def test_post_fails_on_a_garbled_level(tmp_path):
    write_levels(tmp_path)
    (tmp_path / "ripple_mid.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    done = post(tmp_path)
    assert done.returncode != 0
    assert "not a number" in done.stderr
