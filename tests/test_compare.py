import subprocess
from pathlib import Path

import numpy as np
import pytest

from spicerun import compare, model_run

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


# the harness without pfd_lockwin_s

ROOT = Path(__file__).resolve().parents[1]
STEP_ARGS = ["+n=18", "+band=11", "+vctrl=0.29", "+phase_ps=250", "+stop_us=0.3"]


@pytest.fixture(scope="module")
def harness():
    """The harness as `make model` leaves it; make rebuilds it only where a source has changed."""
    result = subprocess.run(["make", "-C", str(ROOT / "model")], capture_output=True, text=True)
    binary = ROOT / "build" / "model" / "model_tb"
    assert result.returncode == 0 and binary.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    return binary


def params_without(tmp_path, name):
    lines = (ROOT / "model" / "params" / "tt.txt").read_text().splitlines(keepends=True)
    kept = [line for line in lines if line.split()[:1] != [name]]
    assert len(kept) == len(lines) - 1
    path = tmp_path / f"without_{name}.txt"
    path.write_text("".join(kept))
    return path


@pytest.mark.parametrize("mode", ["phase_step", "freq_step"])
def test_step_modes_run_without_the_lock_window(tmp_path, harness, mode):
    edges = {}
    for tag, params in (("whole", ROOT / "model" / "params" / "tt.txt"),
                        ("short", params_without(tmp_path, "pfd_lockwin_s"))):
        path = tmp_path / f"{tag}.edges"
        model_run.run(tmp_path, params, [f"+mode={mode}", *STEP_ARGS, f"+edges={path}"], f"{mode}_{tag}",
                      harness=harness)
        edges[tag] = path.read_text()
    assert edges["whole"].count("div ") > 50
    assert edges["short"] == edges["whole"]


def test_reset_mode_needs_the_lock_window(tmp_path, harness):
    params = params_without(tmp_path, "pfd_lockwin_s")
    with pytest.raises(model_run.ModelError, match="stopped"):
        model_run.run(tmp_path, params, ["+mode=reset", "+n=18", "+stop_us=1"], "reset", harness=harness)
    assert "no pfd_lockwin_s" in (tmp_path / "reset.log").read_text()


def test_step_mode_still_needs_the_reset_pulse(tmp_path, harness):
    params = params_without(tmp_path, "pfd_reset_s")
    with pytest.raises(model_run.ModelError, match="stopped"):
        model_run.run(tmp_path, params, ["+mode=phase_step", *STEP_ARGS], "phase_step", harness=harness)
    assert "no pfd_reset_s" in (tmp_path / "phase_step.log").read_text()
