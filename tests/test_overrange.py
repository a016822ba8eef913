# ===========================================================================
# test_overrange.py: clipping and recovery of the over-range bench
# ===========================================================================
import numpy as np
import pytest

from arnad.measure import CodeRecord, MeasurementError
from arnad.overrange_bench import judge, plan


def record(over_code, after_codes):
    first_ns, _, first_code_ns, stop_ns = plan()
    times = np.arange(375.0, stop_ns, 500.0) + 1.0
    codes = np.where(times < first_code_ns, over_code, 0)
    after = times >= first_code_ns
    codes[after] = after_codes
    valid = times >= first_ns
    return CodeRecord(times, codes.astype(int), valid)


def test_clipped_and_recovered():
    assert judge(record(1023, [972, 972, 973, 972]), 1) == (0, 0.0)
    assert judge(record(0, [51, 52, 51, 51]), -1) == (0, 0.0)


def test_codes_short_of_the_end_count():
    assert judge(record(1022, [972, 972, 972, 972]), 1)[0] > 0
    assert judge(record(1023, [972, 972, 972, 972]), -1)[0] > 0


def test_slow_recovery_shows_its_distance():
    assert judge(record(1023, [960, 972, 972, 972]), 1)[1] == pytest.approx(12.0)
    assert judge(record(0, [63, 51, 51, 51]), -1)[1] == pytest.approx(12.0)


def test_unsettled_or_short_record_fails():
    with pytest.raises(MeasurementError):
        judge(record(1023, [972, 960, 972, 985]), 1)
    short = record(1023, [972, 972, 972, 972])
    short.valid[-1] = False
    with pytest.raises(MeasurementError):
        judge(short, 1)
