# ===========================================================================
# test_model.py: static model, linearity and residue record
# ===========================================================================
from pathlib import Path

import numpy as np
import pytest

from model import Flash, RecordError, Stage, ideal_converter, linearity, read_record, write_record
from model.stage import FLASH_THRESHOLDS, SUBADC_THRESHOLDS, mcs_levels, thermometer

CASES = Path(__file__).parent / "cases"
POINTS_PER_LSB = 256
QUANTUM = 1.0 / POINTS_PER_LSB


def around(dnl, code, reach=2):
    """DNL summed over codes code-reach..code+reach (dnl[0] is code 1)."""
    return dnl[code - reach - 1:code + reach].sum()


# ---------------------------------------------------------------------------
# Stage equations
# ---------------------------------------------------------------------------
def test_mcs_decode_of_every_code():
    for code in range(15):
        bits = thermometer(code - 6.5, np.arange(1, 15) - 7.0)
        levels = mcs_levels(bits)
        assert levels.sum() == code - 7
        for k in range(1, 8):
            expected = 1 if code >= 2 * k else (0 if code == 2 * k - 1 else -1)
            assert levels[k - 1] == expected


def test_bubble_selects_vrefp_alone():
    bits = np.zeros(14, dtype=bool)
    bits[3] = True
    assert list(mcs_levels(bits)) == [-1, 1, -1, -1, -1, -1, -1]


def test_ideal_residue_is_eight_x_less_code():
    x = np.linspace(-1, 1, 2001)
    code, residue = Stage().convert(x)
    assert np.allclose(residue, 8 * x - (code - 7))
    assert np.all(np.abs(residue[np.abs(x) <= 13 / 16]) <= 0.5 + 1e-12)


def test_thresholds_at_nominal_levels():
    assert list(SUBADC_THRESHOLDS * 16) == list(range(-13, 14, 2))
    assert list(FLASH_THRESHOLDS * 16) == list(range(-14, 15, 2))
    assert Flash().convert(np.array([-0.99, -0.87, 0.01, 0.99])).tolist() == [0, 1, 8, 15]


def test_ideal_codes():
    converter = ideal_converter()
    x = np.array([-1.0, -1 + 1.5 / 512, -0.3, 0.0005, 0.7, 1 - 0.5 / 512])
    assert converter.convert(x).tolist() == np.floor(512 * (x + 1)).astype(int).tolist()


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------
def test_ideal_converter_has_no_dnl_or_inl():
    result = linearity(ideal_converter(), POINTS_PER_LSB)
    assert result.missing_codes.size == 0
    assert result.dnl_max <= QUANTUM
    assert result.inl_max <= QUANTUM
    assert result.passes


@pytest.mark.parametrize("error", [0.005, -0.005])
def test_first_stage_capacitor_error_gives_its_step(error):
    # Capacitor 4 switches at T7 (x = -1/16, code 480) and T8 (x = 1/16,
    # code 544). Each switch moves the residue by w4, so the output steps back
    # by 64 * error LSB there: a wider code for a large capacitor, a narrower
    # one for a small capacitor.
    converter = ideal_converter()
    converter.stage1.weights[3] = 1 + error
    result = linearity(converter, POINTS_PER_LSB)
    step = 64 * error
    assert around(result.dnl, 480) == pytest.approx(step, abs=2 * QUANTUM)
    assert around(result.dnl, 544) == pytest.approx(step, abs=2 * QUANTUM)
    assert result.dnl_max == pytest.approx(abs(step), abs=0.04)

    others = np.ones(result.dnl.size, dtype=bool)
    others[477:483] = others[541:547] = False
    assert np.max(np.abs(result.dnl[others])) <= 2 * QUANTUM


def test_second_stage_capacitor_error_repeats_in_every_segment():
    # Capacitor 4 of stage 2 switches at r1 = -1/16 and +1/16, codes 64 c1 + 60
    # and 64 c1 + 68, where a capacitor 2 % small steps the output forward by
    # 8 * 0.02 LSB. The same capacitor lowers the stage-2 gain to 7.98, so
    # each first-stage transition steps back by as much.
    converter = ideal_converter()
    converter.stage2.weights[3] = 1 - 0.02
    result = linearity(converter, POINTS_PER_LSB)
    for c1 in range(15):
        for code in (64 * c1 + 60, 64 * c1 + 68):
            assert around(result.dnl, code) == pytest.approx(-0.16, abs=0.02)
    for threshold in range(14):
        assert around(result.dnl, 64 * threshold + 96) == pytest.approx(0.16, abs=0.02)
    assert result.dnl.min() > -0.16 - 0.02


def test_gain_error_against_redundancy():
    # A stage-1 gain 1 % low steps the output forward by 0.64 LSB at each of
    # 14 transitions. The transition falls mid-code, so two codes lose 0.32
    # each, and every other code is wider by the 8.96 LSB lost over the range.
    converter = ideal_converter()
    converter.stage1.gain = 0.99
    result = linearity(converter, POINTS_PER_LSB)
    wider = 1022 / (1022 - 14 * 0.64) - 1
    for threshold in range(14):
        code = 64 * threshold + 96
        assert around(result.dnl, code) == pytest.approx(-0.64 + 5 * wider, abs=2 * QUANTUM)
    assert result.dnl.min() == pytest.approx(0.68 * (1 + wider) - 1, abs=2 * QUANTUM)
    assert result.passes

    # 2.5 % low: 0.8 LSB lost on each of two codes, which fails the limit
    converter.stage1.gain = 0.975
    result = linearity(converter, POINTS_PER_LSB)
    assert result.missing_codes.size == 0
    assert not result.passes

    # 4 % low: 2.56 LSB, so codes go missing
    converter.stage1.gain = 0.96
    result = linearity(converter, POINTS_PER_LSB)
    assert result.missing_codes.size > 0
    assert not result.passes


def test_flash_threshold_shift():
    converter = ideal_converter()
    converter.flash.thresholds[8] += 0.25 / 8
    result = linearity(converter, POINTS_PER_LSB)
    assert result.dnl.max() == pytest.approx(0.25, abs=2 * QUANTUM)
    assert result.dnl.min() == pytest.approx(-0.25, abs=2 * QUANTUM)


# ---------------------------------------------------------------------------
# Residue record
# ---------------------------------------------------------------------------
def test_record_round_trip(tmp_path):
    converter = ideal_converter()
    converter.stage1.weights[2] = 1.0013
    converter.stage2.offset = -0.0021
    converter.flash.thresholds[4] = -0.3701
    path = tmp_path / "residues.txt"
    write_record(path, converter, "round trip")
    again = read_record(path)
    assert again.stage1.weights[2] == pytest.approx(1.0013)
    assert again.stage2.offset == pytest.approx(-0.0021)
    assert again.flash.thresholds[4] == pytest.approx(-0.3701)


def test_ideal_record_reads_as_ideal():
    result = linearity(read_record(CASES / "residues_ideal.txt"), 64)
    assert result.dnl_max <= 1 / 64


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no residue record"):
        read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("residues_missing_weight.txt", "missing stage2.weight5"),
        ("residues_garbled_gain.txt", "stage1.gain is not a number"),
        ("residues_truncated.txt", "missing"),
        ("residues_nan_threshold.txt", "flash.threshold9 is not finite"),
        ("residues_twice.txt", "stage1.offset is given twice"),
        ("residues_unscaled_gain.txt", "stage2.gain = 993.2 lies outside"),
    ],
)
def test_garbled_record_fails(name, message):
    with pytest.raises(RecordError, match=message):
        read_record(CASES / name)
