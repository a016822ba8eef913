# ===========================================================================
# test_mismatch.py: residue fit, threshold search and deck plumbing
# ===========================================================================
from pathlib import Path

import numpy as np
import pytest

from arnad.mismatch_bench import (
    FIRST_STEP_V,
    MEMORY_V,
    PLAN,
    STROBES,
    MeasurementError,
    OutsideSearch,
    bracket_threshold,
    dnl_bounds,
    fit_stage,
    plan_inputs,
    read_waves,
    split_bank,
    step_sizes,
    subckt,
)
from arnad.spice import ROOT, BenchError
from model import Converter, Flash, Stage, linearity
from model.stage import FLASH_THRESHOLDS, SUBADC_THRESHOLDS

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
def search(threshold, start, first_step=FIRST_STEP_V["subadc"], shortfall=0.0):
    """Bench integrator: up after a low decision, down after a high one."""
    inputs, decisions, value = [], [], start
    steps = list(step_sizes(first_step)) + [0.0]
    for step in steps:
        above = value > threshold
        inputs.append(value)
        decisions.append(above)
        value += -step * (1 - shortfall) if above else step
    return np.array(inputs), np.array(decisions)


def midpoint(bracket):
    return 0.5 * (bracket[0] + bracket[1])


@pytest.mark.parametrize("offset", [-0.0313, -0.0213, -0.004, 0.0, 0.0007, 0.0301])
def test_search_finds_the_threshold(offset):
    low, high = bracket_threshold(*search(0.25 + offset, 0.25))
    assert low + MEMORY_V <= 0.25 + offset <= high - MEMORY_V
    last_step = FIRST_STEP_V["subadc"] / 2 ** (STROBES - 2)
    assert high - low - 2 * MEMORY_V <= last_step * 1.001


@pytest.mark.parametrize("offset", [0.1e-3, 0.3e-3, -0.1e-3, -0.3e-3])
def test_search_closes_on_a_threshold_beside_its_start(offset):
    inputs, decisions = search(0.25 + offset, 0.25)
    low, high = bracket_threshold(inputs, decisions)
    assert low + MEMORY_V < 0.25 + offset <= high - MEMORY_V
    assert high - low - 2 * MEMORY_V <= FIRST_STEP_V["subadc"] / 2 ** (STROBES - 2) * 1.001


def test_short_steps_down_leave_a_wide_bracket():
    # steps down 0.5 % short, as Q's high level made them, never return to the start
    low, high = bracket_threshold(*search(0.25 + 0.1e-3, 0.25, first_step=0.064, shortfall=0.005))
    assert high - low - 2 * MEMORY_V > 0.064 / 2 ** (STROBES - 2) + 0.2e-3


def test_bracket_in_either_order():
    inputs = np.array([0.010, 0.002, 0.006, 0.0042, 0.0046])
    decisions = np.array([True, False, True, False, True])
    forward = bracket_threshold(inputs, decisions)
    backward = bracket_threshold(inputs[::-1], decisions[::-1])
    assert forward == backward == pytest.approx((0.0042 - MEMORY_V, 0.0046 + MEMORY_V))


def test_threshold_outside_the_search_fails():
    # the search reaches twice its first step either way
    first = FIRST_STEP_V["subadc"]
    beyond = 2.2 * first
    with pytest.raises(OutsideSearch, match="outside the search") as high:
        bracket_threshold(*search(0.25 + beyond, 0.25))
    with pytest.raises(OutsideSearch, match="outside the search") as low:
        bracket_threshold(*search(0.25 - beyond, 0.25))
    assert 0.25 + 1.9 * first < high.value.bound < 0.25 + beyond
    assert 0.25 - beyond < low.value.bound < 0.25 - 1.9 * first


def test_disagreeing_decisions_fail():
    with pytest.raises(MeasurementError, match="disagree"):
        bracket_threshold([0.010, 0.002], [False, True])
    with pytest.raises(MeasurementError):
        bracket_threshold([0.010], [True, False])


def test_decisions_that_cross_a_little_widen_the_bracket():
    bracket = bracket_threshold([0.0102, 0.0100, 0.0104], [False, True, True])
    assert bracket == pytest.approx((0.0100 - MEMORY_V, 0.0102 + MEMORY_V))


# ---------------------------------------------------------------------------
# DNL over the brackets
# ---------------------------------------------------------------------------
def sample_converter(shift1=0.0, shift2=0.0, shift3=0.0, gain1=0.996):
    """A sample whose stage-1 gain error puts about 0.26 LSB into each stage-1 step."""
    rng = np.random.default_rng(7)
    weights = 1 + rng.normal(0, 0.002, 7)
    return Converter(
        Stage(SUBADC_THRESHOLDS + 0.003 + shift1, gain=gain1, weights=weights, offset=0.002),
        Stage(SUBADC_THRESHOLDS - 0.002 + shift2, gain=0.998),
        Flash(FLASH_THRESHOLDS + 0.004 + shift3),
    )


def test_bounds_of_closed_brackets_are_the_figure():
    converter = sample_converter()
    bounds = dnl_bounds(converter, converter)
    assert bounds.dnl_worst == pytest.approx(linearity(converter).dnl_max, abs=1e-9)
    assert bounds.dnl_best == pytest.approx(bounds.dnl_worst, abs=1e-9)


@pytest.mark.parametrize("half_width", [0.25e-3, 1e-3])
def test_bounds_hold_every_threshold_inside_the_brackets(half_width):
    low = sample_converter(-half_width, -half_width, -half_width)
    high = sample_converter(half_width, half_width, half_width)
    bounds = dnl_bounds(low, high)
    rng = np.random.default_rng(11)
    figures = []
    for _ in range(12):
        draw = [rng.uniform(-half_width, half_width, n) for n in (14, 14, 15)]
        figures.append(linearity(sample_converter(*draw)).dnl_max)
    assert bounds.dnl_best - 1e-9 <= min(figures)
    assert max(figures) <= bounds.dnl_worst + 1e-9
    # judged at the worse end, never better than the middle
    assert bounds.dnl_worst >= linearity(sample_converter()).dnl_max


def test_a_wide_stage1_bracket_spreads_the_bounds():
    # a 1 LSB bracket lets each stage-1 step fall anywhere within a code
    middle = linearity(sample_converter()).dnl_max
    narrow = dnl_bounds(sample_converter(-0.1e-3), sample_converter(0.1e-3))
    wide = dnl_bounds(sample_converter(-1e-3), sample_converter(1e-3))
    assert narrow.dnl_worst - middle < 0.05
    assert wide.dnl_worst >= narrow.dnl_worst
    assert wide.dnl_best < narrow.dnl_best - 0.1


def test_bounds_tell_pass_fail_and_open():
    passing = dnl_bounds(sample_converter(-0.1e-3), sample_converter(0.1e-3))
    assert passing.passes and not passing.fails
    # a gain 1.5 % short opens a code of about 1 LSB at every stage-1 step
    failing = dnl_bounds(sample_converter(-0.1e-3, gain1=0.985), sample_converter(0.1e-3, gain1=0.985))
    assert failing.fails and not failing.passes
    # flash brackets of 0.6 of its LSB leave the verdict open
    wide = dnl_bounds(sample_converter(shift3=-0.04), sample_converter(shift3=0.04))
    assert not wide.passes and not wide.fails


def test_overlapping_brackets_fail():
    low = sample_converter()
    high = sample_converter(shift3=0.13)
    with pytest.raises(MeasurementError, match="overlap"):
        dnl_bounds(low, high)
    with pytest.raises(MeasurementError, match="below its start"):
        dnl_bounds(high, low)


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


def test_each_search_starts_at_its_nominal_threshold():
    # the integrating node starts from zero, so a transient operating point
    # from zero still starts every search at its nominal threshold
    from arnad.mismatch_bench import banks_stimulus

    netlist = (ROOT / "cells" / "comparator.spice").read_text()
    text, layout = banks_stimulus(netlist)
    assert len(layout) == 43
    for bank, bit, name, q, start in layout:
        nominal = (FLASH_THRESHOLDS if bank == "flash" else SUBADC_THRESHOLDS)[bit - 1]
        assert start == pytest.approx(nominal / 2)
        assert f"BP{name} p_{name} 0 V = {{vcm}} + ({start:.6f} + v(u_{name}))/2" in text
        assert f"RU{name} u_{name} 0 10meg" in text
