import os
import stat

import pytest

from spicerun import ngspice

# a stand-in for ngspice that spends some CPU, writes its waveform and reports as a finished run does
FAKE = """#!/bin/sh
i=0
while [ $i -lt {loops} ]; do i=$((i + 1)); done
printf 'time v(out)\\n0 0\\n1e-9 1\\n' > out.txt
echo {ending}
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def install(loops=50000, ending="run_complete"):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        path = folder / "ngspice"
        path.write_text(FAKE.format(loops=loops, ending=ending))
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install


def test_each_folder_keeps_its_own_cpu(tmp_path, fake_ngspice):
    fake_ngspice()
    busy, idle = tmp_path / "part" / "busy", tmp_path / "idle"
    busy.mkdir(parents=True)
    idle.mkdir()
    ngspice.run(busy, "deck", "* deck\n", "out.txt")
    spent = ngspice.cpu_seconds(busy)
    assert spent > 0.01
    assert ngspice.cpu_seconds(tmp_path / "part") == pytest.approx(spent)
    assert ngspice.cpu_seconds(idle) == 0
    ngspice.run(busy, "again", "* deck\n", "out.txt")
    assert ngspice.cpu_seconds(busy) > spent + 0.01


def test_a_failed_run_still_counts(tmp_path, fake_ngspice):
    fake_ngspice(ending="stopped")
    with pytest.raises(ngspice.SimulationError, match="did not finish"):
        ngspice.run(tmp_path, "deck", "* deck\n", "out.txt")
    assert ngspice.cpu_seconds(tmp_path) > 0.01
