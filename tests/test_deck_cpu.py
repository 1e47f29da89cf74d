import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import deck_cpu  # noqa: E402

# utime 12345 and stime 655 ticks, with the children's 999 and 888 after them
STAT = ("13415 (ngspice) S 13410 13410 7862 0 -1 4194304 5371 0 1 0 12345 655 999 888 20 0 1 0 98764 "
        "36855808 7328 18446744073709551615 94236199567360 94236206214585 140723805979984 0 0 0 65536 6 "
        "1073741896 1 0 0 17 2 0 0 0 0 0")
LOG = f"kvco_ratio = 1.42976\n{STAT}\nNote: Simulation executed from .control section\n"


def test_cpu_of_known_line():
    assert deck_cpu.cpu_seconds(LOG, 100) == pytest.approx(130.0)
    assert deck_cpu.cpu_seconds(LOG, 1000) == pytest.approx(13.0)


@pytest.mark.parametrize("text, message", [
    ("kvco_ratio = 1.42976\n", "no /proc stat line"),
    (LOG + STAT + "\n", "2 /proc stat lines"),
    (STAT.replace("12345", "12x45") + "\n", "no /proc stat line"),
    (STAT.replace("(ngspice)", "(cat)") + "\n", "no /proc stat line"),
    (" ".join(STAT.split()[:12]) + "\n", "no /proc stat line"),
])
def test_missing_twice_or_garbled_line_fails(text, message):
    with pytest.raises(deck_cpu.LogError, match=message):
        deck_cpu.cpu_seconds(text, 100)


def post(folder):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "benches/deck_cpu.py")], capture_output=True, text=True,
                          env=environment | {"SIGNOFF_DIR": str(folder)})


def test_post_prints_cpu(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    ticks = os.sysconf("SC_CLK_TCK")
    assert done.stdout == f"cpu_s = {13000 / ticks:.0f}\n"


@pytest.mark.parametrize("log", [None, "kvco_ratio = 1.42976\n"])
def test_post_fails_without_the_line(tmp_path, log):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    done = post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
