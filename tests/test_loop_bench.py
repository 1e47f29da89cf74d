import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("folder, module", [(ROOT, "benches.loop"), (ROOT / "benches", "loop")])
def test_bench_imports_from_root_and_benches(folder, module):
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    result = subprocess.run([sys.executable, "-c", f"import {module} as bench; print(bench.N, bench.lock.__name__)"],
                            cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["18", "measure.lock"]


def test_spicerun_needs_the_kit(tmp_path, monkeypatch):
    from spicerun import ngspice

    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT"):
        ngspice.prepare(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SimulationError, match="no OSDI model"):
        ngspice.prepare(tmp_path)


def test_lock_point_on_a_falling_band():
    sys.path.insert(0, str(ROOT / "benches"))
    import loop as bench

    coefficients = np.polyfit([0.15, 0.27, 0.35], [5.0e9, 4.4e9, 4.0e9], 2)
    vctrl = bench.lock_point(coefficients, 4.5e9, 0.15, 0.35)
    assert np.polyval(coefficients, vctrl) == pytest.approx(4.5e9, rel=1e-3)
    assert bench.lock_point(coefficients, 5.5e9, 0.15, 0.35) is None


def test_reference_edges_fall_where_asked():
    sys.path.insert(0, str(ROOT / "benches"))
    import loop as bench

    text = " ".join(line.lstrip("+") for line in bench.pulses("time", [4e-9, 8e-9]))
    numbers = [float(word) for word in text.split("pwl(time,")[1].rstrip(") ").replace(",", " ").split()]
    time, level = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(time) > 0)
    assert level[0] == level[-1] == 0
    rising = np.nonzero((level[:-1] == 0) & (level[1:] == 1))[0]
    assert (time[rising] + time[rising + 1]) / 2 == pytest.approx([4e-9, 8e-9])
    assert time[rising + 2] - time[rising] == pytest.approx(2e-9)


def test_cycles_keep_the_mean_reference_period_at_both_signs_of_the_dither():
    sys.path.insert(0, str(ROOT / "benches"))
    import loop as bench

    cycles = np.arange(bench.CYCLES + 1)
    offsets = (bench.cycle_edges(0.0, bench.CYCLES, bench.DITHER) - cycles / bench.FREF) / bench.PS
    assert offsets[[0, -1]] == pytest.approx([bench.DITHER / bench.PS] * 2)
    assert min(np.sum(offsets > 0), np.sum(offsets < 0)) >= 2
    assert bench.cycle_edges(1e-9, 4) * 1e9 == pytest.approx(1 + 4 * np.arange(5))


# the whole session on a stand-in for the IP: a buffered reference, the real filter, and div and ck_i from
# behavioural clocks whose period ignores vctrl (pulse sources at two unrelated periods set breakpoints so
# close together that the run took a minute)

def stand_in(path, div_period):
    lines = (ROOT / "spice" / "kunqgen.sp").read_text().split("\n")
    ports = [lines[0]] + [line for line in lines[1:] if line.startswith("+")][:6]
    ring_period = div_period / 18
    path.write_text("\n".join(ports + [
        "Rbuffer ref_in ref 1k", "Cbuffer ref 0 20f",
        "xfilter vctrl vdd vss filter",
        f"Bdiv div 0 V={{vdd}}/2*(1 + tanh(3*sin(2*pi*(time - 1.5n)/{div_period:.6e})))",
        f"Bring ck_i 0 V={{vdd}}/2*(1 + tanh(3*sin(2*pi*(time - 1.52n)/{ring_period:.6e})))",
        ".ends", ""]))


@pytest.mark.parametrize("div_period", [4.1e-9, 3.9e-9])
def test_session_kicks_vctrl_and_places_the_reference(tmp_path, div_period):
    sys.path.insert(0, str(ROOT / "benches"))
    import loop as bench
    from measure import edges, lock

    header, cells, top = tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "top.spice"
    header.write_text(".param vdd=0.7 wire=1 rscale=1 cscale=1\n")
    cells.write_text((ROOT / "spice" / "filter.sp").read_text())
    stand_in(top, div_period)
    kvco = -13e9
    offsets = bench.cycle_edges(0.0, bench.CYCLES, bench.DITHER)
    text = bench.session_deck("cycles", header, cells, 0.3, 11, 0.7, kvco, bench.START, offsets, 3e-12)
    text = text.replace(f".include {ROOT / 'spice' / 'kunqgen.sp'}", f".include {top}")
    wave, analysis = bench.run_session(tmp_path, "cycles", text, "cycles.txt")
    held = {name: bench.ngspice.echoed(tmp_path, "cycles", name) for name in bench.SESSION_VALUES}
    assert 0 <= analysis[0] <= analysis[1]

    # the session's arithmetic against the measurement code, from the stand-in's own edges
    div = 1.5e-9 + div_period * bench.ALIGN_EDGE
    ring = 1.52e-9 + div_period / 18 * np.arange(200)
    ring = ring[ring > div][:bench.RING_EDGES]
    align = lock.alignment(div, ring, 18, 4.5e9, kvco, bench.KICK, bench.CYCLE_LEAD)
    assert held["div_edge"] == pytest.approx(div, abs=0.1e-12)
    assert held["align_period"] == pytest.approx(div_period, rel=2e-5)
    assert held["vctrl_step"] == pytest.approx((4.5e9 - 18 / div_period) / kvco, rel=1e-3)
    assert held["next_div"] == pytest.approx(align.next_edge, abs=0.1e-12)

    # both filter nodes move by the step in the kick's window, and stay
    after = wave["time"] > bench.KICK_START + bench.KICK_WIDTH
    for node in ("v(vctrl)", "v(xk.xfilter.zero)"):
        assert wave[node][wave["time"] < bench.KICK_START] == pytest.approx(0.3, abs=1e-6)
        assert wave[node][after] == pytest.approx(0.3 + held["vctrl_step"], abs=2e-3 * abs(held["vctrl_step"]))

    # the detector comes on after the kick, and the first reference edge at the detector lies start ahead
    # of the next div edge, before the dither
    enable = edges.crossings(wave["time"], wave["v(pfd_en)"], 0.35)
    ref = edges.crossings(wave["time"], wave["v(xk.ref)"], 0.35)
    cycles = ref[ref > bench.ALIGN_STOP]
    assert len(enable) == 1 and bench.KICK_START + bench.KICK_WIDTH < enable[0] < cycles[0]
    assert len(cycles) == bench.CYCLES + 1
    assert cycles[0] - offsets[0] == pytest.approx(held["next_div"] - bench.START, abs=0.5e-12)
    assert np.diff(cycles) == pytest.approx(np.diff(offsets), abs=0.5e-12)
    assert wave["time"][-1] == pytest.approx(held["stop_at"], abs=5e-12)


@pytest.mark.parametrize("pauses", [2, 1, 3])
def test_session_counts_its_pauses(tmp_path, pauses):
    sys.path.insert(0, str(ROOT / "benches"))
    import loop as bench

    control = ["stop when time > 2n", "run", "rusage time"]
    for number in range(1, pauses):
        control += ["delete all", f"stop when time > {2 + 2 * number}n", "resume"]
    if pauses == 1:
        control += ["delete all", "resume"]
    control += ["rusage time", "set wr_singlescale", "set wr_vecnames", "wrdata out.txt v(a)", "echo run_complete"]
    text = "\n".join(["pause", "V1 a 0 PWL(0 0 10n 1)", "R1 a 0 1k", ".tran 1p 10n 0 10p", ".control", *control,
                      ".endc", ".end", ""])
    if pauses == 2:
        wave, analysis = bench.run_session(tmp_path, "pause", text, "out.txt")
        assert wave["time"][-1] == pytest.approx(4e-9, abs=20e-12)
        assert len(analysis) == 2
    else:
        with pytest.raises(bench.ngspice.SimulationError, match="pause"):
            bench.run_session(tmp_path, "pause", text, "out.txt")


def test_session_fails_on_a_lost_time_step(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import loop as bench

    text = "\n".join(["lost", "V1 a 0 PWL(0 0 10n 1)", "R1 a 0 1k", ".tran 1p 10n 0 10p", ".control",
                      "stop when time > 2n", "run", "echo doAnalyses: TRAN:  Timestep too small", "resume",
                      "echo run_complete", ".endc", ".end", ""])
    with pytest.raises(bench.ngspice.SimulationError, match="timestep too small"):
        bench.run_session(tmp_path, "lost", text, "out.txt", 1)
