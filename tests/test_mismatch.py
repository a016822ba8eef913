# ===========================================================================
# test_mismatch.py: residue fit, threshold search and deck plumbing
# ===========================================================================
from pathlib import Path

import numpy as np
import pytest

from arnad.mismatch_bench import (
    FIRST_STEP_V,
    PLAN,
    MeasurementError,
    OutsideSearch,
    bracket_threshold,
    fit_stage,
    plan_inputs,
    read_waves,
    split_bank,
    step_sizes,
    subckt,
)
from arnad.spice import ROOT, BenchError
from model import Stage
from model.stage import SUBADC_THRESHOLDS

CODES = [code for code, _ in PLAN]
COMPARATOR_PORTS = ["VDDD", "VSS", "INP", "INN", "REFP", "REFN", "CLK", "Q", "QB", "PD"]


# ---------------------------------------------------------------------------
# Residue fit
# ---------------------------------------------------------------------------
def measured_residues(stage):
    x = plan_inputs()
    bits = np.arange(1, 15) <= np.array(CODES)[:, np.newaxis]
    return x, stage.residue(x, bits)


def test_plan_lands_on_the_thresholds():
    x = plan_inputs()
    residues = 8 * x - (np.array(CODES) - 7)
    assert np.allclose(np.abs(residues), 0.5)
    assert all(np.isclose(SUBADC_THRESHOLDS, value).any() for value in x)


def test_fit_recovers_a_known_stage():
    weights = np.array([1.002, 0.998, 1.0011, 0.9993, 1.0, 1.0027, 0.9971])
    stage = Stage(gain=0.9935, weights=weights, offset=-0.0123)
    gain, fitted, offset = fit_stage(*measured_residues(stage)[:1], CODES, measured_residues(stage)[1])
    assert gain == pytest.approx(0.9935, abs=1e-9)
    assert fitted == pytest.approx(weights, abs=1e-9)
    assert offset == pytest.approx(-0.0123, abs=1e-9)


def test_fit_sees_which_capacitor_is_large():
    for k in range(7):
        weights = np.ones(7)
        weights[k] = 1.004
        x, residues = measured_residues(Stage(weights=weights))
        _, fitted, _ = fit_stage(x, CODES, residues)
        assert np.argmax(fitted) == k
        assert fitted[k] - 1 == pytest.approx(0.004, abs=1e-9)


def test_fit_of_an_ideal_stage():
    x, residues = measured_residues(Stage())
    gain, weights, offset = fit_stage(x, CODES, residues)
    assert gain == pytest.approx(1.0)
    assert weights == pytest.approx(np.ones(7))
    assert offset == pytest.approx(0.0, abs=1e-12)


def test_fit_needs_separable_codes():
    x = np.full(9, 0.1)
    with pytest.raises(MeasurementError, match="do not separate"):
        fit_stage(x, [7] * 9, np.zeros(9))
    with pytest.raises(MeasurementError):
        fit_stage(plan_inputs(), CODES, [np.nan] + [0.0] * 8)


# ---------------------------------------------------------------------------
# Threshold search
# ---------------------------------------------------------------------------
def search(threshold, start):
    """Bench integrator: up after a low decision, down after a high one."""
    inputs, decisions, value = [], [], start
    steps = list(step_sizes()) + [0.0]
    for step in steps:
        above = value > threshold
        inputs.append(value)
        decisions.append(above)
        value += -step if above else step
    return np.array(inputs), np.array(decisions)


@pytest.mark.parametrize("offset", [-0.1213, -0.0213, -0.004, 0.0, 0.0007, 0.0301, 0.1005])
def test_search_finds_the_threshold(offset):
    inputs, decisions = search(0.25 + offset, 0.25)
    assert bracket_threshold(inputs, decisions) == pytest.approx(0.25 + offset, abs=0.25e-3)


def test_bracket_in_either_order():
    inputs = np.array([0.010, 0.002, 0.006, 0.0042, 0.0046])
    decisions = np.array([True, False, True, False, True])
    forward = bracket_threshold(inputs, decisions)
    backward = bracket_threshold(inputs[::-1], decisions[::-1])
    assert forward == backward == pytest.approx(0.0044)


def test_threshold_outside_the_search_fails():
    # the search reaches twice its first step either way
    beyond = 2.2 * FIRST_STEP_V
    with pytest.raises(OutsideSearch, match="outside the search") as high:
        bracket_threshold(*search(0.25 + beyond, 0.25))
    with pytest.raises(OutsideSearch, match="outside the search") as low:
        bracket_threshold(*search(0.25 - beyond, 0.25))
    assert 0.25 + 1.9 * FIRST_STEP_V < high.value.bound < 0.25 + beyond
    assert 0.25 - beyond < low.value.bound < 0.25 - 1.9 * FIRST_STEP_V


def test_disagreeing_decisions_fail():
    with pytest.raises(MeasurementError, match="disagree"):
        bracket_threshold([0.010, 0.002], [False, True])
    with pytest.raises(MeasurementError, match="bracketed"):
        bracket_threshold([0.010, 0.002], [True, False])


# ---------------------------------------------------------------------------
# Bank split and waveform files
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("cell, count", [("subadc", 14), ("flash", 15)])
def test_split_gives_each_comparator_its_inputs(cell, count):
    text = (ROOT / "top" / f"{cell}.spice").read_text()
    split = split_bank(text, cell, COMPARATOR_PORTS)
    assert len(split.comparators) == count
    assert sorted(int(port[1:]) for _, port in split.comparators) == list(range(1, count + 1))
    assert "INP" not in [p.upper() for p in split.ports]
    assert len(set(split.ports)) == len(split.ports)
    _, body = subckt(split.text, f"{cell}_split")
    assert sum(line.upper().startswith("XC") for line in body) == count


def test_split_refuses_a_load_on_the_shared_input():
    text = (ROOT / "top" / "subadc.spice").read_text().replace(
        ".ends subadc", "XWIRE INP VSS cparasitic c=20f\n.ends subadc")
    with pytest.raises(BenchError, match="not a comparator"):
        split_bank(text, "subadc", COMPARATOR_PORTS)


def test_waveforms_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_waves(tmp_path / "absent.txt")
    garbled = tmp_path / "waves.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 nan\n")
    with pytest.raises(MeasurementError):
        read_waves(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(a) v(b)\n0 1\n")
    with pytest.raises(MeasurementError):
        read_waves(short)


def test_waveforms_read_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    waves = read_waves(path)
    assert list(waves["v(b)"]) == [2.0, 4.0]
