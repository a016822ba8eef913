# ===========================================================================
# test_compare_settings.py: decision records of two simulator settings
# ===========================================================================
import pytest

from arnad.compare_settings import differing_bits, read_decisions
from arnad.measure import MeasurementError


def write(path, rows):
    path.write_text("".join(f"{t} {a} {b} {c}\n" for t, a, b, c in rows))
    return path


def test_rows_before_the_window_are_skipped(tmp_path):
    path = write(tmp_path / "d.txt", [(125.5, "0000", "0000", "7b64"), (625.5, "3fff", "0007", "7fff")])
    rows = read_decisions(path, from_ns=600.0)
    assert rows == [(625.5, (0x3FFF, 0x0007, 0x7FFF))]


def test_each_flipped_comparator_counts_once():
    reference = [(100.0, (0x0003, 0x0007, 0x7FFF)), (600.0, (0x1FFF, 0x03FF, 0x03FF))]
    one = [(100.2, (0x0003, 0x0007, 0x7FFF)), (600.1, (0x1FFF, 0x01FF, 0x03FF))]
    three = [(100.0, (0x0001, 0x0007, 0x7FFE)), (600.0, (0x1FFF, 0x03FF, 0x07FF))]
    assert differing_bits(reference, one) == 1
    assert differing_bits(one, reference) == 1
    assert differing_bits(reference, three) == 3
    assert differing_bits(reference, reference) == 0


def test_records_of_other_edges_fail():
    with pytest.raises(MeasurementError):
        differing_bits([(100.0, (0, 0, 0))], [(600.0, (0, 0, 0))])
    with pytest.raises(MeasurementError):
        differing_bits([(100.0, (0, 0, 0))], [])


@pytest.mark.parametrize("text", ["", "100.0 0000 0000\n", "100.0 00g0 0000 0000\n"])
def test_garbled_or_empty_record_fails(tmp_path, text):
    path = tmp_path / "d.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_decisions(path, from_ns=0.0)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_decisions(tmp_path / "absent.txt", from_ns=0.0)
