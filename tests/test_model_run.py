import numpy as np
import pytest

from spicerun import model_run
from spicerun.harness import HarnessError
from measure.edges import MeasureError

PS = 1e-12
PERIOD = 4e-9


# parameter file

VALUES = {"ring_c0_b00": 6.1234567891e9, "pfd_delay_s": 3.2e-11, "pump_points": 8, "qdet_offset_v": -1.2e-3,
          "comparator_offset_v": 0.0}


def read_params(path):
    lines = path.read_text().splitlines()
    return lines[0], {name: float(value) for name, value in (line.split() for line in lines[1:])}, lines[1:]


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_run.write_params(path, "slow", VALUES)
    corner, values, lines = read_params(path)
    assert corner == "corner slow"
    assert values == pytest.approx(VALUES, rel=1e-9, abs=0)
    assert [line.split()[0] for line in lines] == sorted(VALUES)
    assert path.read_text().endswith("\n")


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_params_reject_values_that_are_not_finite(tmp_path, value):
    path = tmp_path / "params.txt"
    with pytest.raises(model_run.ModelError, match="pfd_reset_s"):
        model_run.write_params(path, "tt", {**VALUES, "pfd_reset_s": value})
    assert not path.exists()


@pytest.mark.parametrize("name", ["Ring_c0_b00", "0ring", "ring-c0", "ring c0", "", "pump_up_a_0\n"])
def test_params_reject_names_the_models_cannot_read(tmp_path, name):
    path = tmp_path / "params.txt"
    with pytest.raises(model_run.ModelError, match="cannot be read"):
        model_run.write_params(path, "tt", {**VALUES, name: 1.0})
    assert not path.exists()


def test_params_reject_a_value_that_is_not_a_number(tmp_path):
    with pytest.raises(ValueError):
        model_run.write_params(tmp_path / "params.txt", "tt", {**VALUES, "hold_v": "high"})


# printed figures

def test_figures_of_a_run():
    text = ("corner tt\n%Info: model_tb.sv:12: reset released\nlock_time_us = 2.9500\n  band = 7\n"
            "vctrl_lock_v = -0.00120\nmiss: not a figure = at all\nfail_lock = 0\n")
    assert model_run.figures_of(text) == {"lock_time_us": 2.95, "band": 7.0, "vctrl_lock_v": -0.0012,
                                          "fail_lock": 0.0}


@pytest.mark.parametrize("line", ["lock_time_us = 2.9.5", "band = seven", "in_window = 1x"])
def test_garbled_figure_fails(line):
    with pytest.raises(model_run.ModelError, match="unparsed"):
        model_run.figures_of(f"band = 7\n{line}\n")


@pytest.mark.parametrize("word", ["nan", "inf", "-nan"])
def test_figure_that_is_not_finite_fails(word):
    with pytest.raises(model_run.ModelError):
        model_run.figures_of(f"lock_time_us = {word}\n")


# edge file

def write_edges(path, offset, count=60, first=1e-9):
    ref = first + np.arange(count) * PERIOD
    div = ref + offset
    lines = sorted([(time, "ref") for time in ref] + [(time, "div") for time in div])
    path.write_text("".join(f"{kind} {time:.15e}\n" for time, kind in lines))
    return ref, div


@pytest.mark.parametrize("offset", [12 * PS, -30 * PS])
def test_phase_errors_of_an_edge_file(tmp_path, offset):
    path = tmp_path / "edges.txt"
    ref, div = write_edges(path, offset)
    read_ref, read_div = model_run.read_edges(path)
    assert read_ref == pytest.approx(ref, abs=1e-20)
    assert read_div == pytest.approx(div, abs=1e-20)
    stamps, errors = model_run.phase_errors(path)
    assert stamps == pytest.approx(div, abs=1e-20)
    assert errors == pytest.approx(np.full(60, offset), abs=1e-6 * PS)


@pytest.mark.parametrize("line", ["ref", "ref 1e-9 2e-9", "clk 1.0e-09", "div 1.0e-09ps", "", "ref; 1e-9"])
def test_garbled_edge_line_fails(tmp_path, line):
    path = tmp_path / "edges.txt"
    write_edges(path, 12 * PS, count=5)
    path.write_text(path.read_text() + line + "\n" + "div 2.1e-08\n")
    with pytest.raises(MeasureError, match="line 11"):
        model_run.read_edges(path)


@pytest.mark.parametrize("keep", ["ref", "div", "none"])
def test_edge_file_needs_both_edges(tmp_path, keep):
    path = tmp_path / "edges.txt"
    write_edges(path, 12 * PS, count=5)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if line.startswith(keep)))
    with pytest.raises(MeasureError, match="holds"):
        model_run.read_edges(path)


def test_missing_edge_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_run.phase_errors(tmp_path / "edges.txt")


def test_edge_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "edges.txt"
    write_edges(path, 12 * PS, count=5)
    path.write_text(path.read_text() + "div nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        model_run.phase_errors(path)


# harness run

def harness(tmp_path, lines, status):
    """A stand-in for the model harness that prints its arguments and the given lines."""
    script = tmp_path / "model_tb"
    script.write_text("#!/bin/sh\necho \"args $*\"\n" + "".join(f"echo '{line}'\n" for line in lines)
                      + f"exit {status}\n")
    script.chmod(0o755)
    return script


def test_run_returns_the_output_and_figures(tmp_path):
    params = tmp_path / "params.txt"
    model_run.write_params(params, "tt", VALUES)
    binary = harness(tmp_path, ["lock_time_us = 2.9500", "band = 7"], 0)
    text, figures = model_run.run(tmp_path, params, ["+mode=reset", "+n=18"], "reset_n18", harness=binary)
    assert text.splitlines()[0] == f"args +params={params.resolve()} +mode=reset +n=18"
    assert figures == {"lock_time_us": 2.95, "band": 7.0}
    assert (tmp_path / "reset_n18.log").read_text() == text


@pytest.mark.parametrize("status", [1, 3])
def test_run_that_stops_fails(tmp_path, status):
    binary = harness(tmp_path, ["lock_time_us = 2.9500"], status)
    with pytest.raises(model_run.ModelError, match=f"exit {status}"):
        model_run.run(tmp_path, tmp_path / "params.txt", [], "reset_n18", harness=binary)
    assert "lock_time_us = 2.9500" in (tmp_path / "reset_n18.log").read_text()


@pytest.mark.parametrize("word", ["%Error: model_tb.sv:40: no parameter pfd_delay_s", "%Fatal: ring.sv:33: band",
                                  "Assertion failed in TOP.model_tb"])
def test_run_that_reports_an_error_fails(tmp_path, word):
    binary = harness(tmp_path, [word, "lock_time_us = 2.9500"], 0)
    with pytest.raises(model_run.ModelError, match="reported"):
        model_run.run(tmp_path, tmp_path / "params.txt", [], "reset_n18", harness=binary)


# the prebuilt harness

def test_run_without_a_harness_uses_the_checked_build(tmp_path, monkeypatch):
    binary = harness(tmp_path, ["band = 7"], 0)
    asked = []
    monkeypatch.setattr(model_run, "prebuilt", lambda name: asked.append(name) or binary)
    _, figures = model_run.run(tmp_path, tmp_path / "params.txt", [], "reset_n12")
    assert asked == ["model"] and figures == {"band": 7.0}


def test_stale_harness_fails_before_a_run(tmp_path, monkeypatch):
    def stale(name):
        raise HarnessError("build/model/model_tb was built from other sources (differ: rtl/kunqgen_logic.sv)")

    monkeypatch.setattr(model_run, "prebuilt", stale)
    with pytest.raises(model_run.ModelError, match="model harness: .*kunqgen_logic"):
        model_run.run(tmp_path, tmp_path / "params.txt", [], "reset_n12")
    assert not (tmp_path / "reset_n12.log").exists()
