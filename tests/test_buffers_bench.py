import re
from pathlib import Path

import numpy as np
import pytest

from benches import buffers

ROOT = Path(__file__).resolve().parents[1]
SIGMA = 0.015
CELLS = """.subckt ring a b vdd vss
Nm1 a b vdd vdd pmos_slvt l=20n nfin=4 $ a comment with nfin=99
Nm2 a b vss vss nmos_slvt l=20n nfin=4
Xcap a b vdd vss bandcap fins=2 ; a comment
.ends
.subckt bandcap node bit vdd vss fins=1
Nsw node bit plate vss nmos_slvt l=20n nfin={fins} // a comment
.ends
.subckt quadbuf a b vdd vss
Nq1 a b vss vss nmos_slvt l=20n nfin=1
.ends
.subckt qdet a b vdd vss
Nd1 a b vss vss nmos_slvt l=20n nfin=1
.ends
.subckt comparator a b vdd vss
Nc1 a b vss vss nmos_slvt l=20n nfin=1
.ends
"""
# the die's blocks as the cells hold them, and as signoff hands them over
DIE_CELLS = ("ring", "bandcap", "quadbuf", "trimbank", "qdet", "comparator")


def stripped(text):
    return "\n".join(buffers.split_comment(line)[0] for line in text.split("\n"))


def offsets(text):
    """delvtrand of every transistor, keyed by its subcircuit and name, read from the statements alone."""
    found, block = {}, None
    for line in text.split("\n"):
        statement = buffers.split_comment(line)[0]
        words = statement.split()
        if words and words[0].lower() == ".subckt":
            block = words[1]
        match = re.search(r"\bdelvtrand=(\S+)", statement)
        if match:
            found[f"{block}.{words[0]}"] = float(match[1])
    return found


@pytest.mark.parametrize("line, statement, comment", [
    ("Nm1 a b vdd vdd pmos l=20n nfin=4 $ note", "Nm1 a b vdd vdd pmos l=20n nfin=4", " $ note"),
    ("Nm1 a b vdd vdd pmos l=20n nfin=4 ; note", "Nm1 a b vdd vdd pmos l=20n nfin=4", " ; note"),
    ("Nm1 a b vdd vdd pmos l=20n nfin=4; note", "Nm1 a b vdd vdd pmos l=20n nfin=4", "; note"),
    ("Nm1 a b vdd vdd pmos l=20n nfin=4 // note", "Nm1 a b vdd vdd pmos l=20n nfin=4", " // note"),
    ("Nm1 a b vdd vdd pmos l=20n nfin=4", "Nm1 a b vdd vdd pmos l=20n nfin=4", ""),
    ("Nm1 a$b c vdd vdd pmos l=20n nfin=4", "Nm1 a$b c vdd vdd pmos l=20n nfin=4", ""),
])
def test_split_comment(line, statement, comment):
    assert buffers.split_comment(line) == (statement, comment)


def test_offset_goes_ahead_of_the_comment():
    cells, count = buffers.with_mismatch(CELLS, 1, SIGMA)
    lines = cells.split("\n")
    commented = next(line for line in lines if line.startswith("Nm1"))
    statement, comment = buffers.split_comment(commented)
    assert comment == " $ a comment with nfin=99"
    expected = buffers.draw(1, "xring.nm1", "Nm1 a b vdd vdd pmos_slvt l=20n nfin=4", SIGMA)
    assert statement.endswith(f" delvtrand={expected:.6e}")
    plain = next(line for line in lines if line.startswith("Nm2"))
    expected = buffers.draw(1, "xring.nm2", "Nm2 a b vss vss nmos_slvt l=20n nfin=4", SIGMA)
    assert plain == f"Nm2 a b vss vss nmos_slvt l=20n nfin=4 delvtrand={expected:.6e}"
    # the nested copy takes the instance's fins and keeps its comment
    copy = lines.index(".subckt bandcap_xring_xcap node bit vdd vss fins=1")
    nested = lines[copy + 1]
    assert nested.startswith("Nsw node bit plate vss nmos_slvt l=20n nfin=2 delvtrand=")
    assert nested.endswith(" // a comment")
    assert next(line for line in lines if line.startswith("Xcap")) == "Xcap a b vdd vss bandcap_xring_xcap fins=2 ; a comment"
    assert count == 6


def test_comments_change_no_draw():
    cells, _ = buffers.with_mismatch(CELLS, 2, SIGMA)
    bare, _ = buffers.with_mismatch(stripped(CELLS), 2, SIGMA)
    assert stripped(cells) == bare


def test_project_cells_draw_the_same_with_and_without_comments():
    text = "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in DIE_CELLS)
    for seed in (1, 2, 3):
        raw, raw_count = buffers.with_mismatch(text, seed, SIGMA)
        bare, bare_count = buffers.with_mismatch(stripped(text), seed, SIGMA)
        found = offsets(raw)
        assert found == offsets(bare)
        assert raw_count == bare_count == len(found)
        # every transistor of the die's blocks carries a draw where ngspice reads it
        assert len(found) > 300
        assert not any("delvtrand" in buffers.split_comment(line)[1] for line in raw.split("\n"))


def test_draw_spread_follows_fins_and_length():
    one = [buffers.draw(7, f"x.n{index}", "Nx a b c d nmos l=20n nfin=1", SIGMA) for index in range(4000)]
    four = [buffers.draw(7, f"x.n{index}", "Nx a b c d nmos l=20n nfin=4", SIGMA) for index in range(4000)]
    assert np.std(one) == pytest.approx(SIGMA, rel=0.05)
    assert np.std(four) == pytest.approx(SIGMA / 2, rel=0.05)
    assert abs(np.mean(one)) < 0.1 * SIGMA


def test_garbled_cells_fail():
    with pytest.raises(buffers.BenchError):
        buffers.with_mismatch(CELLS.replace(".subckt qdet", ".subckt qdet2"), 1, SIGMA)
    with pytest.raises(buffers.BenchError):
        buffers.with_mismatch(CELLS.replace("nfin=1\n", "\n", 1), 1, SIGMA)


class Straight:
    """A trim model whose vp side carries the trial code of trim_i, so that a stand-in comparator can see it."""

    def sides(self, codes, qsel):
        return [codes["trim_i"]], [0]


def comparator(null, decks):
    """A stand-in for decide whose comparator asks for a lower code above the null."""
    def decide(folder, header, netlist, name, cases, vdd):
        decks.append(name)
        return [int(plus[0] > null) for plus, _, _, _ in cases]
    return decide


@pytest.mark.parametrize("null, ends, failed, end_decks", [
    (10.5, [74, 74], False, 0),
    (100, [127, 127], True, 0),
    (-100, [0, 0], True, 1),
])
def test_trim_search_ends(monkeypatch, null, ends, failed, end_decks):
    decks = []
    monkeypatch.setattr(buffers, "decide", comparator(null, decks))
    held = {"trim_iq": 0, "trim_i": 0, "trim_q": 0}
    assert buffers.trim_search(None, "", "", Straight(), "trim_i", held, 0, 0.7) == (ends, failed)
    assert len(decks) == buffers.TRIM_BITS + end_decks


def test_trim_search_end_at_zero_needs_both_chop_states(monkeypatch):
    def decide(folder, header, netlist, name, cases, vdd):
        # every trial asks for less, and at code 0 only the straight state asks for a code below it
        return [1, 0] if name.endswith("_end") else [1] * len(cases)

    monkeypatch.setattr(buffers, "decide", decide)
    held = {"trim_iq": 0, "trim_i": 0, "trim_q": 0}
    assert buffers.trim_search(None, "", "", Straight(), "trim_i", held, 0, 0.7) == ([0, 0], False)


def test_band_runs_once_for_both_searches(monkeypatch, tmp_path):
    runs = []

    def frequencies(folder, header, netlist, name, band, voltages, vdd):
        runs.append(band)
        return [(band + 1) * 0.5e9], [None]

    monkeypatch.setattr(buffers, "frequencies", frequencies)
    bands = buffers.Bands(tmp_path, "", "", 0.7)
    assert [bands.frequency(band) for band in (8, 8, 4, 8)] == [4.5e9, 4.5e9, 2.5e9, 4.5e9]
    assert runs == [8, 4]
    assert bands.middle == pytest.approx((0.15 + 0.35) / 2)
