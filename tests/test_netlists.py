import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parents[1] / "spice"
BLOCKS = sorted(SPICE.glob("*.sp"))


def statements(path):
    """Logical lines of a netlist, continuations joined, comments dropped."""
    joined = []
    for line in path.read_text().split("\n"):
        line = re.sub(r"\s+\$\s.*", "", line).rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def test_blocks_exist():
    assert BLOCKS, "no netlists under spice/"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.stem)
def test_one_subcircuit_named_as_its_file(path):
    names = [line.split()[1] for line in statements(path) if line.lower().startswith(".subckt")]
    assert names == [path.stem]


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.stem)
def test_every_transistor_is_20nm(path):
    for line in statements(path):
        if line[0] in "Nn":
            assert re.search(r"\bl\s*=\s*20n\b", line, re.I), line
            assert re.search(r"\b[np]mos_(lvt|rvt|slvt|sram)\b", line), line


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.stem)
def test_no_multiplier_on_own_subcircuits(path):
    for line in statements(path):
        if line[0] in "Xx":
            assert not re.search(r"\bm\s*=", line, re.I), line


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.stem)
def test_no_ideal_elements_or_initial_conditions(path):
    for line in statements(path):
        assert line[0] not in "VvIiBbEeFfGgHhAaSsWwTt", line
        assert not line.lower().startswith((".ic", ".nodeset", ".include", ".lib", ".model")), line


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.stem)
def test_passives_scale_with_the_corner(path):
    for line in statements(path):
        if line[0] in "Rr":
            assert "rscale" in line, line
        if line[0] in "Cc":
            assert "cscale" in line or "wire" in line, line
