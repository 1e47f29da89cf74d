from pathlib import Path

import pytest

from scripts import area_estimate
from scripts.area_estimate import NetlistError

CASES = Path(__file__).resolve().parent / "cases"
SPICE = Path(__file__).resolve().parents[1] / "spice"


def rows_of(name, top="top"):
    return {block: (part, transistors, capacitors)
            for block, part, transistors, capacitors in area_estimate.estimate([CASES / name], top)}


def test_counts_through_the_hierarchy():
    rows = rows_of("area_small.sp")
    total = rows["total"][0]
    assert total["fins"] == 57
    assert total["transistors"] == 15
    assert total["capacitance"] == pytest.approx(1.509e-12, rel=1e-9)
    assert total["wire_capacitance"] == pytest.approx(0.9e-15, rel=1e-9)
    assert total["resistance"] == pytest.approx(2e3, rel=1e-9)


def test_rows_by_block():
    rows = area_estimate.estimate([CASES / "area_small.sp"], "top")
    assert [row[0] for row in rows] == ["pair", "pair", "pair", "top (own elements)", "total"]
    for block, part, _, _ in rows[:3]:
        assert part["fins"] == 19
        assert part["capacitance"] == pytest.approx(3e-15, rel=1e-9)
    own = rows[3][1]
    assert own["fins"] == 0
    assert own["capacitance"] == pytest.approx(1.5e-12, rel=1e-9)


def test_area_figures():
    _, transistors, capacitors = rows_of("area_small.sp")["total"]
    # 57 fins x 27 nm x 54 nm / 0.25, and 1509 fF / (2 fF/um2) / 0.75
    assert transistors == pytest.approx(0.332424, rel=1e-6)
    assert capacitors == pytest.approx(1006.0, rel=1e-6)


def test_density_option():
    rows = area_estimate.estimate([CASES / "area_small.sp"], "top", density=10.0)
    assert rows[-1][3] == pytest.approx(201.2, rel=1e-6)


def test_project_netlists_read():
    rows = area_estimate.estimate(sorted(SPICE.glob("*.sp")))
    total = rows[-1][1]
    assert total["transistors"] > 0 and total["fins"] >= total["transistors"]
    assert total["capacitance"] > 0


@pytest.mark.parametrize("name, message", [
    ("area_undefined.sp", "leaf is not defined"),
    ("area_no_nfin.sp", "no nfin"),
    ("area_garbled_value.sp", "cannot read"),
    ("area_unclosed.sp", "no .ends"),
    ("area_wrong_ports.sp", "3 nodes"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(NetlistError, match=message):
        area_estimate.estimate([CASES / name], "top")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        area_estimate.estimate([tmp_path / "missing.sp"], "top")


def test_missing_top_fails():
    with pytest.raises(NetlistError, match="no subcircuit kunqgen"):
        area_estimate.estimate([CASES / "area_small.sp"], "kunqgen")


def test_command_status(tmp_path, capsys):
    assert area_estimate.main([str(CASES / "area_small.sp"), "--top", "top"]) == 0
    assert "estimate" in capsys.readouterr().out
    assert area_estimate.main([str(tmp_path / "missing.sp"), "--top", "top"]) == 1
    assert area_estimate.main([str(CASES / "area_no_nfin.sp"), "--top", "top"]) == 1
