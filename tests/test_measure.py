# ===========================================================================
# test_measure.py: spectrum, code record and wake-up measurement
# ===========================================================================
import numpy as np
import pytest

from arnad.measure import (
    CodeRecord,
    MeasurementError,
    coherent_spectrum,
    harmonic_dbc,
    read_code_record,
    settled_code,
    wakeup_time_us,
)

COUNT = 32
CYCLES = 15


def sine(amplitude, cycles=CYCLES, count=COUNT, phase=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * n / count + phase)


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------
def test_third_harmonic_at_known_level():
    record = 512 + sine(400.0) + sine(4.0, cycles=3 * CYCLES)
    result = coherent_spectrum(record, CYCLES)
    assert result.sndr_db == pytest.approx(40.0, abs=0.01)
    assert result.sfdr_db == pytest.approx(40.0, abs=0.01)


def test_spur_twice_as_large_costs_six_db():
    record = 512 + sine(400.0) + sine(8.0, cycles=3 * CYCLES)
    assert coherent_spectrum(record, CYCLES).sndr_db == pytest.approx(33.98, abs=0.01)


def test_sndr_sums_spurs_and_sfdr_takes_the_largest():
    small_then_large = 512 + sine(400.0) + sine(2.0, cycles=3) + sine(4.0, cycles=7)
    large_then_small = 512 + sine(400.0) + sine(4.0, cycles=3) + sine(2.0, cycles=7)
    for record in (small_then_large, large_then_small):
        result = coherent_spectrum(record, CYCLES)
        assert result.sfdr_db == pytest.approx(40.0, abs=0.01)
        assert result.sndr_db == pytest.approx(10 * np.log10(400.0**2 / (4.0**2 + 2.0**2)), abs=0.01)


def test_ideal_ten_bit_quantizer():
    codes = np.round(511.5 + sine(511.5 * 10 ** (-1 / 20)))
    assert 57.0 < coherent_spectrum(codes, CYCLES).sndr_db < 64.0


def test_signal_in_the_wrong_bin_is_not_signal():
    record = 512 + sine(400.0, cycles=13) + sine(4.0, cycles=CYCLES)
    assert coherent_spectrum(record, CYCLES).sndr_db == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("cycles", [16, 0, 12, 40])
def test_incoherent_cycles_fail(cycles):
    with pytest.raises(MeasurementError):
        coherent_spectrum(512 + sine(400.0), cycles)


def test_short_or_garbled_record_fails():
    with pytest.raises(MeasurementError):
        coherent_spectrum([1, 2, 3], 1)
    garbled = 512 + sine(400.0)
    garbled[4] = np.nan
    with pytest.raises(MeasurementError):
        coherent_spectrum(garbled, CYCLES)


# ---------------------------------------------------------------------------
# Code records
# ---------------------------------------------------------------------------
def test_record_reads_rows(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("500.0 12 0\n1000.0 1023 1\n")
    record = read_code_record(path)
    assert list(record.code) == [12, 1023]
    assert list(record.valid) == [False, True]
    assert record.time_ns[1] == 1000.0


@pytest.mark.parametrize(
    "text", ["", "500.0 12\n", "500.0 x 1\n", "500.0 1024 1\n", "500.0 12 2\n"]
)
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_code_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_code_record(tmp_path / "absent.txt")


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------
def record_of(codes, valid, period_ns=500.0):
    times = period_ns * (1 + np.arange(len(codes)))
    return CodeRecord(times, np.array(codes), np.array(valid, dtype=bool))


def test_wakeup_first_code_within_tolerance():
    record = record_of([0, 0, 0, 990, 1000, 1001, 1000, 999], [0, 0, 0, 1, 1, 1, 1, 1])
    assert wakeup_time_us(record, 0.0, settled_code=1000) == pytest.approx(2.5)


def test_wakeup_counts_from_the_release():
    record = record_of([0, 0, 0, 990, 1000, 1001, 1000, 999], [0, 0, 0, 1, 1, 1, 1, 1])
    assert wakeup_time_us(record, 250.0, settled_code=1000) == pytest.approx(2.25)


def test_wakeup_waits_for_valid():
    record = record_of([1000, 1000, 1000, 1000, 1000], [0, 0, 0, 1, 1])
    assert wakeup_time_us(record, 0.0, settled_code=1000) == pytest.approx(2.0)


def test_wakeup_late_excursion_moves_the_time():
    early_spike = record_of([1000, 1010, 1000, 1000, 1000, 1000], [1] * 6)
    late_spike = record_of([1000, 1000, 1000, 1010, 1000, 1000], [1] * 6)
    assert wakeup_time_us(early_spike, 0.0, 1000) == pytest.approx(1.5)
    assert wakeup_time_us(late_spike, 0.0, 1000) == pytest.approx(2.5)


def test_wakeup_slow_drift_fails_against_the_true_settled_code():
    drifting = record_of(list(range(988, 998)), [1] * 10)
    with pytest.raises(MeasurementError):
        wakeup_time_us(drifting, 0.0, settled_code=1000)


def test_wakeup_without_valid_fails():
    with pytest.raises(MeasurementError):
        wakeup_time_us(record_of([1000] * 4, [0] * 4), 0.0, 1000)
    with pytest.raises(MeasurementError):
        wakeup_time_us(record_of([1000] * 4, [1, 1, 0, 1]), 0.0, 1000)


# ---------------------------------------------------------------------------
# Settled code
# ---------------------------------------------------------------------------
def test_settled_code_from_the_tail():
    record = record_of([0, 700, 990, 1000, 1001, 1000, 1001], [0, 1, 1, 1, 1, 1, 1])
    assert settled_code(record, after_ns=2000.0) == 1000
    record = record_of([0, 700, 990, 1003, 1002, 1003, 1002], [0, 1, 1, 1, 1, 1, 1])
    assert settled_code(record, after_ns=2000.0) == 1002


def test_settled_code_needs_agreeing_codes():
    with pytest.raises(MeasurementError):
        settled_code(record_of([1000, 1000, 1002, 1000], [1] * 4), after_ns=0.0)


def test_settled_code_needs_four_late_codes():
    record = record_of([1000] * 6, [1] * 6)
    assert settled_code(record, after_ns=1500.0) == 1000
    with pytest.raises(MeasurementError):
        settled_code(record, after_ns=2000.0)
    with pytest.raises(MeasurementError):
        settled_code(record_of([1000] * 6, [1, 1, 1, 1, 1, 0]), after_ns=0.0)


# ---------------------------------------------------------------------------
# Harmonics
# ---------------------------------------------------------------------------
def test_aliased_third_harmonic_at_known_level():
    # 3 x 15 = 45 cycles alias to bin 13 in 32 samples
    third = 512 + sine(400.0) + sine(0.4, cycles=3 * CYCLES, phase=1.1)
    second = 512 + sine(400.0) + sine(0.4, cycles=2 * CYCLES, phase=1.1)
    assert harmonic_dbc(coherent_spectrum(third, CYCLES), COUNT, 3) == pytest.approx(-60.0, abs=0.01)
    assert harmonic_dbc(coherent_spectrum(second, CYCLES), COUNT, 3) < -200.0
    assert harmonic_dbc(coherent_spectrum(second, CYCLES), COUNT, 2) == pytest.approx(-60.0, abs=0.01)


def test_harmonic_on_the_signal_bin_fails():
    spectrum = coherent_spectrum(512 + sine(400.0), CYCLES)
    with pytest.raises(MeasurementError):
        harmonic_dbc(spectrum, COUNT, 1)
