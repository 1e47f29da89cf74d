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

    line = bench.clock("ref_in", [4e-9, 8e-9], edge=30e-12).split("\n")[0]
    points = [float(word) for word in line.split("PWL(")[1].rstrip(")").replace("{vdd}", "0.7").split()]
    time, level = np.array(points[0::2]), np.array(points[1::2])
    rising = time[1:][(level[:-1] == 0) & (level[1:] > 0)]
    falling = time[:-1][(level[:-1] == 0) & (level[1:] > 0)]
    assert (rising + falling) / 2 == pytest.approx([4e-9, 8e-9])


def test_cycles_keep_the_mean_reference_period_at_both_signs_of_the_dither():
    sys.path.insert(0, str(ROOT / "benches"))
    import loop as bench

    cycles = np.arange(bench.CYCLES + 1)
    offsets = (bench.cycle_edges(0.0, bench.CYCLES, bench.DITHER) - cycles / bench.FREF) / bench.PS
    assert offsets[[0, -1]] == pytest.approx([bench.DITHER / bench.PS] * 2)
    assert min(np.sum(offsets > 0), np.sum(offsets < 0)) >= 2
    assert bench.cycle_edges(1e-9, 4) * 1e9 == pytest.approx(1 + 4 * np.arange(5))
