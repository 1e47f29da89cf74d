import pytest

from measure.edges import MeasureError
from scripts import ring_settle

BANDS = "band  0 vctrl 0.1500 V 2.9000 GHz\nband  0 vctrl 0.2000 V 3.0000 GHz\nband 15 vctrl 0.1500 V 5.0000 GHz\n"


def test_reads_every_line(tmp_path):
    path = tmp_path / "bands.txt"
    path.write_text(BANDS)
    found = ring_settle.read_bands(path)
    assert found == {(0, 0.15): pytest.approx(2.9e9), (0, 0.2): pytest.approx(3.0e9), (15, 0.15): pytest.approx(5.0e9)}


@pytest.mark.parametrize("text, message", [
    (BANDS + "band 15 vctrl 0.2000 V 5.1 MHz\n", "unparsed"),
    (BANDS + "band  0 vctrl 0.1500 V 2.9100 GHz\n", "twice"),
    ("\n", "no bands"),
])
def test_refuses_what_it_cannot_read(tmp_path, text, message):
    path = tmp_path / "bands.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        ring_settle.read_bands(path)


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(OSError):
        ring_settle.read_bands(tmp_path / "bands.txt")


def test_compares_periods_against_the_limit():
    reference = {(0, 0.15): 3.0e9, (1, 0.15): 3.2e9}
    rows, worst, passed = ring_settle.compare({(0, 0.15): 3.0e9 * (1 - 5e-4), (1, 0.15): 3.2e9}, reference)
    assert passed and worst == pytest.approx(5e-4, rel=1e-3)
    assert rows[0][:2] == (0, 0.15)
    _, worst, passed = ring_settle.compare({(0, 0.15): 3.0e9 * (1 - 2e-3), (1, 0.15): 3.2e9}, reference)
    assert not passed and worst == pytest.approx(2e-3, rel=1e-2)


def test_runs_must_hold_the_same_points():
    with pytest.raises(MeasureError, match="different"):
        ring_settle.compare({(0, 0.15): 3e9}, {(0, 0.15): 3e9, (0, 0.2): 3.1e9})
