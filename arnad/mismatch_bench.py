# ===========================================================================
# mismatch_bench.py: one mismatch sample, schematic residues to model DNL
# ===========================================================================
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arnad.spice import (ROOT, BenchError, corner_environment, run_ngspice, subckt,
                         write_spiceinit)
from model import Flash, RecordError, Stage, linearity, read_record, write_record
from model.converter import CODES, Converter, overlap_and_add
from model.linearity import DNL_LIMIT_LSB, ramp
from model.stage import FLASH_THRESHOLDS, SUBADC_THRESHOLDS, mcs_levels, ones, thermometer

# ---------------------------------------------------------------------------
# Forced-code plan
# ---------------------------------------------------------------------------
# (code, target residue) of each amplification. Every point sits on a
# sub-ADC threshold, where the residue steps that set the DNL are taken, and
# code 7 takes capacitor 4 to VCM. Of the plans tried, this one passes the
# least measurement error into the predicted steps (4 times at most).
PLAN = (
    (0, 0.5), (2, -0.5), (4, 0.5), (6, -0.5), (7, 0.5),
    (8, -0.5), (10, 0.5), (12, -0.5), (14, -0.5),
)
# The first cycle only samples while the bias starts. Inputs and T codes
# change as each sampling phase starts, beside the clock edges there.
WARMUP_CYCLES = 1
CYCLE_NS = 500.0
CHANGE_NS = 0.0
SAMPLE_NS = 200.0
# end of the 233 ns amplification window, as in mdac_settle
RESIDUE_NS = 250.5 + 233.0
MAX_STEP_NS = 100.0
# The bias raises RDY and the CMFB leaves its preset 300 to 450 ns into the
# run. Stepped at 1e-3 over up to 100 ns, Newton diverged there on the bias
# and OTA resistors in some samples ('timestep too small' at vrefp, rppd
# above its vmax), so breakpoints hold the step to 10 ns over that start.
START_GRID_NS = (250.0, 500.0, 10.0)
# Both decks run at the relaxed tolerance. With the present comparator the
# banks at 1e-3 gave every threshold of a sample within 3 uV of the header's
# 1e-4, for 0.6 of its CPU. Both decks factor with KLU: Sparse 1.3 stopped
# some samples on 'timestep too small' at vrefp, and KLU gave the same
# waveforms within 10 nV for a fifth less CPU in the MDAC deck.
MDAC_OPTIONS = ["option klu", "option reltol=1e-3"]
BANK_OPTIONS = ["option klu", "option reltol=1e-3"]
# Some banks decks stop on 'timestep too small' at vrefp just after a strobe
# rises, where Newton diverges on the ladder resistors and the matrix turns
# singular at their taps. Such a deck runs again with first-order Gear
# integration, which ran through, but it put the thresholds of one sample
# up to 1.23 mV from the second-order run, so its brackets widen by more.
FALLBACK_OPTIONS = BANK_OPTIONS + ["option maxord=1"]
FALLBACK_V = 1.5e-3
BANK_MAX_STEP_NS = 25.0


class MeasurementError(Exception):
    pass


class OutsideSearch(MeasurementError):
    """A threshold beyond the search, known only by the input it lies beyond."""

    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


def plan_inputs(plan=PLAN):
    """Stage input x for each (code, target residue): r = 8x - (c - 7)."""
    return np.array([(code - 7 + residue) / 8 for code, residue in plan])


# ---------------------------------------------------------------------------
# Residue fit
# ---------------------------------------------------------------------------
def fit_stage(x, codes, residues):
    """Gain, weights and offset of r = g ((1 + sum w) x - sum w d) + r_os.

    Written as r = a x - sum b_k d_k + r_os, the equations are linear in
    a, b and r_os, and g = a - sum b, w = b / g.
    """
    x = np.asarray(x, dtype=float)
    residues = np.asarray(residues, dtype=float)
    levels = mcs_levels(thermometer_of(codes))
    design = np.column_stack([x, -levels, np.ones_like(x)])
    if x.size < design.shape[1] or np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasurementError("the forced codes and inputs do not separate gain, weights and offset")
    if not np.all(np.isfinite(residues)) or not np.all(np.isfinite(x)):
        raise MeasurementError("a residue or input is not a number")

    solution, *_ = np.linalg.lstsq(design, residues, rcond=None)
    slope, weighted, offset = solution[0], solution[1:-1], solution[-1]
    gain = slope - weighted.sum()
    return gain, weighted / gain, offset


def thermometer_of(codes):
    """T bits of clean thermometer codes c (T1..Tc set)."""
    codes = np.asarray(codes)
    return np.arange(1, 15) <= codes[..., np.newaxis]


# ---------------------------------------------------------------------------
# Deck writing
# ---------------------------------------------------------------------------
def template_body(name):
    """A tb/ template without its title line, its levels from the project."""
    lines = (ROOT / "tb" / name).read_text().splitlines()
    body = []
    for line in lines[1:]:
        fields = line.split(None, 1)
        if fields and fields[0].lower() == ".include" and fields[1].startswith(("top/", "cells/")):
            line = f".include {ROOT}/{fields[1]}"
        body.append(line)
    return lines[0], "\n".join(body)


def write_deck(folder, name, seed, env, template):
    title, body = template_body(template)
    # The first seed option wins in ngspice, so this one takes precedence over
    # the header's. Each deck of a sample draws from its own seed.
    text = f"""{title}
.option seed={seed}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{body}
"""
    (folder / f"{name}.sp").write_text(text)


def pwl(times_ns, values, edge_ns=1.0):
    """PWL text holding each value from its time, with an edge of edge_ns."""
    points = [f"0 {values[0]}"]
    for t, previous, value in zip(times_ns[1:], values[:-1], values[1:]):
        points.append(f"{t:.3f}n {previous} {t + edge_ns:.3f}n {value}")
    return "pwl(" + " ".join(points) + ")"


def mdac_stimulus(plans):
    cycles = WARMUP_CYCLES + len(PLAN)
    changes = [0.0] + [n * CYCLE_NS + CHANGE_NS for n in range(1, cycles)]
    lines = []
    for stage, plan in enumerate(plans, 1):
        codes = [plan[0][0]] * WARMUP_CYCLES + [code for code, _ in plan]
        inputs = list(plan_inputs(plan[:1])) * WARMUP_CYCLES + list(plan_inputs(plan))
        half = [f"{{vcm+{0.25 * x:.6f}}}" for x in inputs]
        other = [f"{{vcm-{0.25 * x:.6f}}}" for x in inputs]
        lines.append(f"VI{stage}P i{stage}ps 0 {pwl(changes, half)}")
        lines.append(f"VI{stage}N i{stage}ns 0 {pwl(changes, other)}")
        lines.append(f"RI{stage}P i{stage}ps in{stage}p 200")
        lines.append(f"RI{stage}N i{stage}ns in{stage}n 200")
        for bit in range(1, 15):
            levels = ["{vddd}" if code >= bit else "0" for code in codes]
            lines.append(f"VT{stage}_{bit} t{stage}s_{bit} 0 {pwl(changes, levels)}")
            lines.append(f"RT{stage}_{bit} t{stage}s_{bit} t{stage}_{bit} 50")

    begin, end, step = START_GRID_NS
    grid = np.arange(begin, end + step / 2, step)
    corners = " ".join(f"{t:.1f}n {1e-3 * (n % 2):g}" for n, t in enumerate(grid))
    lines.append(f"VGRID grid 0 pwl(0 0 {corners})")

    stop_ns = cycles * CYCLE_NS
    lines += [
        ".control",
        *MDAC_OPTIONS,
        "save v(in1p) v(in1n) v(out1p) v(out1n) v(in2p) v(in2n) v(out2p) v(out2n) v(vrefp) v(vrefn)",
        f"tran 10n {stop_ns:.1f}n 0 {MAX_STEP_NS:.1f}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata mdac_waves.txt v(in1p) v(in1n) v(out1p) v(out1n) v(in2p) v(in2n) v(out2p) v(out2n) v(vrefp) v(vrefn)",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Waveform reading
# ---------------------------------------------------------------------------
def read_waves(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"unreadable waveforms {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a waveform holds a value that is not a number")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def at(waves, name, times_s):
    t = waves["time"]
    times_s = np.asarray(times_s)
    if times_s.min() < t[0] or times_s.max() > t[-1]:
        raise MeasurementError(f"a measurement time lies outside the run (0 to {t[-1]:.3e} s)")
    return np.interp(times_s, t, waves[name.lower()])


def mdac_measurements(waves):
    """Per stage: input x and residue r of each planned cycle, in reference units."""
    cycles = WARMUP_CYCLES + np.arange(len(PLAN))
    sample = (cycles * CYCLE_NS + SAMPLE_NS) * 1e-9
    settled = (cycles * CYCLE_NS + RESIDUE_NS) * 1e-9
    reference = at(waves, "v(vrefp)", sample) - at(waves, "v(vrefn)", sample)
    results = []
    for stage in (1, 2):
        x = (at(waves, f"v(in{stage}p)", sample) - at(waves, f"v(in{stage}n)", sample)) / reference
        r = (at(waves, f"v(out{stage}p)", settled) - at(waves, f"v(out{stage}n)", settled)) / reference
        results.append((x, r))
    return results


# ---------------------------------------------------------------------------
# Comparator banks with split inputs
# ---------------------------------------------------------------------------
# Each search starts at the nominal threshold and reaches twice its first
# step either way. A sub-ADC threshold beyond 32 mV exceeds the stage's
# redundancy and a flash threshold beyond 64 mV moves a code by a whole LSB,
# so a threshold outside its search fails the sample whatever its value.
STROBE_NS = 100.0
STROBES = 7
FIRST_STEP_V = {"subadc": 0.016, "flash": 0.032}
READ_NS = 9.0
UPDATE_NS = (10.0, 30.0)
HYSTERESIS_V = 0.5e-3
# A comparator still settles 70 ns after a step of its input: following a
# step up of 2 to 8 mV it read low up to 0.35 mV above an input that it read
# high after a small step, in two searches of one sample along different
# paths. Each bracket is widened by this much either way.
MEMORY_V = 0.5e-3
BANKS = (
    ("sub1", "subadc", SUBADC_THRESHOLDS),
    ("sub2", "subadc", SUBADC_THRESHOLDS),
    ("flash", "flash", FLASH_THRESHOLDS),
)


@dataclass
class SplitBank:
    text: str
    ports: list
    comparators: list      # (instance, T port) in the order of the split ports
    complements: dict      # instance: its QB net inside the bank


def split_bank(text, name, comparator_ports):
    """The bank with an INP and INN pair of its own for each comparator.

    Every line that touches INP or INN must be a comparator, so a change to
    the bank that this split can't follow stops the bench.
    """
    ports, body = subckt(text, name)
    upper = [p.upper() for p in ports]
    if "INP" not in upper or "INN" not in upper:
        raise BenchError(f"{name} has no INP and INN ports")
    q_index = [p.upper() for p in comparator_ports].index("Q")
    qb_index = [p.upper() for p in comparator_ports].index("QB")

    kept = [p for p in ports if p.upper() not in ("INP", "INN")]
    split_ports, comparators, complements, lines = [], [], {}, []
    for line in body:
        tokens = line.split()
        nodes = [t.upper() for t in tokens[1:]]
        if "INP" not in nodes and "INN" not in nodes:
            lines.append(line)
            continue
        instance = tokens[0]
        cell = [t for t in tokens[1:] if "=" not in t][-1]
        if not instance.upper().startswith("X") or cell.lower() != "comparator":
            raise BenchError(f"{name}: {instance} on INP or INN is not a comparator")
        pair = (f"INP_{instance}", f"INN_{instance}")
        renamed = [pair[0] if t.upper() == "INP" else pair[1] if t.upper() == "INN" else t
                   for t in tokens[1:]]
        lines.append(" ".join([instance] + renamed))
        split_ports += list(pair)
        comparators.append((instance, tokens[1 + q_index].upper()))
        complements[instance] = tokens[1 + qb_index]

    all_ports = kept + split_ports
    header = f".subckt {name}_split " + " ".join(all_ports)
    return SplitBank("\n".join([header] + lines + [f".ends {name}_split"]), all_ports, comparators,
                     complements)


def step_sizes(first_step):
    """Input step after each strobe but the last, halving from first_step."""
    return first_step / 2.0 ** np.arange(STROBES - 1)


def strobe_times_ns():
    return STROBE_NS * (1 + np.arange(STROBES))


def banks_stimulus(netlist_text, options=BANK_OPTIONS):
    comparator_ports, _ = subckt(netlist_text, "comparator")
    lines, layout, written = [], [], set()
    for bank, cell, nominal in BANKS:
        split = split_bank((ROOT / "top" / f"{cell}.spice").read_text(), cell, comparator_ports)
        if cell not in written:
            lines.append(split.text)
            written.add(cell)
        if len(split.comparators) != nominal.size:
            raise BenchError(f"{cell} has {len(split.comparators)} comparators, {nominal.size} expected")

        connections = {"VDDD": "vddd", "VSS": "0", "VREFP": "vrefp", "VREFN": "vrefn",
                       "CLK": "strobe", "PD": "pd"}
        nodes = []
        for port in split.ports:
            key = port.upper()
            if key in connections:
                nodes.append(connections[key])
            elif key.startswith("INP_") or key.startswith("INN_"):
                nodes.append(f"{bank}_{port.lower()}")
            elif key.startswith("T") and key[1:].isdigit():
                nodes.append(f"{bank}_q{key[1:]}")
            else:
                raise BenchError(f"{cell}: port {port} is not known to the bench")
        lines.append(f"X{bank} " + " ".join(nodes) + f" {cell}_split")

        for instance, q_port in split.comparators:
            if not (q_port.startswith("T") and q_port[1:].isdigit()):
                raise BenchError(f"{cell}: {instance} drives {q_port}, not a T line")
            bit = int(q_port[1:])
            start = nominal[bit - 1] * 0.5
            name = f"{bank}_{instance.lower()}"
            q = f"{bank}_q{bit}"
            lines += [
                f"* {bank} {instance}, T{bit}",
                f"XW{name} {q} 0 cparasitic c=10f",
                # Without a guess for its 43 set/reset latches the operating
                # point failed in some samples and fell back to a transient one.
                f".nodeset v({q})=0 v(x{bank}.{split.complements[instance].lower()})={{vddd}}",
                # The search integrates from zero on top of a fixed start, so
                # a failed operating point (a transient one from zero) still
                # starts every search at its nominal threshold.
                f"CU{name} u_{name} 0 1n",
                f"RU{name} u_{name} 0 10meg",
                # Q's high level is the comparator's gated rail, a few mV
                # under VDDD, so the step direction saturates on Q to keep
                # every step down as long as every step up.
                f"BU{name} 0 u_{name} I = -1n*{FIRST_STEP_V[cell]}*v(rate)"
                f"*tanh(50*(v({q})-{{vddd}}/2))",
                f"BP{name} p_{name} 0 V = {{vcm}} + ({start:.6f} + v(u_{name}))/2",
                f"BN{name} n_{name} 0 V = {{vcm}} - ({start:.6f} + v(u_{name}))/2",
                f"RP{name} p_{name} {name.replace(bank + '_', bank + '_inp_', 1)} 200",
                f"RN{name} n_{name} {name.replace(bank + '_', bank + '_inn_', 1)} 200",
            ]
            layout.append((bank, bit, name, q, start))

    # share of the first step taken after each strobe, per second, on 1 ns ramps
    points = ["0 0"]
    for t, share in zip(strobe_times_ns(), step_sizes(1.0)):
        begin, end = t + UPDATE_NS[0], t + UPDATE_NS[1]
        rate = share / ((end - begin) * 1e-9)
        points.append(f"{begin:.3f}n 0 {begin + 1:.3f}n {rate:.6e} {end:.3f}n {rate:.6e} {end + 1:.3f}n 0")
    lines.append("VRATE rate 0 pwl(" + " ".join(points) + ")")

    stop_ns = strobe_times_ns()[-1] + 12.0
    vectors = ["v(vrefp)", "v(vrefn)"]
    for _, _, name, q, _ in layout:
        vectors += [f"v(u_{name})", f"v({q})"]
    lines += [
        ".control",
        *options,
        "save " + " ".join(vectors),
        f"tran 1n {stop_ns:.1f}n 0 {BANK_MAX_STEP_NS:.1f}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata banks_waves.txt " + " ".join(vectors),
        ".endc",
    ]
    return "\n".join(lines) + "\n", layout


def bracket_threshold(inputs, decisions, memory=MEMORY_V):
    """Lowest and highest input that the threshold can lie between.

    inputs in volts at each strobe, decisions True where the comparator
    read the input above its threshold. The bracket runs from the highest
    input read low to the lowest read high, widened by the comparator's
    memory; where those two inputs cross by less than HYSTERESIS_V the
    decisions near threshold did not repeat, and the crossing is bracketed.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.size != decisions.size or inputs.size == 0:
        raise MeasurementError(f"{inputs.size} inputs for {decisions.size} decisions")
    if not decisions.any() or decisions.all():
        side = "above" if decisions.all() else "below"
        bound = inputs.min() if decisions.all() else inputs.max()
        raise OutsideSearch(f"every input read {side} the threshold: it lies outside the search", bound)
    below = inputs[~decisions].max()
    above = inputs[decisions].min()
    if above < below - HYSTERESIS_V:
        raise MeasurementError(f"decisions disagree: {below * 1e3:.3f} mV read low, {above * 1e3:.3f} mV high")
    return min(below, above) - memory, max(below, above) + memory


def bank_thresholds(waves, layout, vddd, memory=MEMORY_V):
    """Low and high ends of each bank's normalised thresholds, T1 first."""
    strobes = strobe_times_ns() * 1e-9
    reference = at(waves, "v(vrefp)", strobes) - at(waves, "v(vrefn)", strobes)
    reads = strobes + READ_NS * 1e-9
    low = {bank: np.full(nominal.size, np.nan) for bank, _, nominal in BANKS}
    high = {bank: np.full(nominal.size, np.nan) for bank, _, nominal in BANKS}
    outside = []
    for bank, bit, name, q, start in layout:
        inputs = start + at(waves, f"v(u_{name})", strobes)
        decisions = at(waves, f"v({q})", reads) > vddd / 2
        try:
            bracket = bracket_threshold(inputs, decisions, memory)
        except OutsideSearch as error:
            # The threshold lies at least this far out, which fails the
            # sample whatever its exact value, so the bound stands in for it.
            bracket = (error.bound, error.bound)
            outside.append(f"{bank} T{bit}")
        except MeasurementError as error:
            raise MeasurementError(f"{bank} T{bit}: {error}") from error
        low[bank][bit - 1], high[bank][bit - 1] = np.array(bracket) / reference.mean()
    return low, high, outside


# ---------------------------------------------------------------------------
# DNL over the threshold brackets
# ---------------------------------------------------------------------------
@dataclass
class Bounds:
    """Range of every code's DNL over all thresholds within their brackets."""

    dnl_low: np.ndarray
    dnl_high: np.ndarray
    surely_missing: int
    maybe_missing: int

    @property
    def dnl_worst(self):
        return float(np.max(np.maximum(np.abs(self.dnl_low), np.abs(self.dnl_high))))

    @property
    def dnl_best(self):
        """Smallest that the largest |DNL| can be."""
        straddles = (self.dnl_low <= 0) & (self.dnl_high >= 0)
        nearest = np.minimum(np.abs(self.dnl_low), np.abs(self.dnl_high))
        return float(np.max(np.where(straddles, 0.0, nearest)))

    @property
    def passes(self):
        return self.maybe_missing == 0 and self.dnl_worst <= DNL_LIMIT_LSB

    @property
    def fails(self):
        return self.surely_missing > 0 or self.dnl_best > DNL_LIMIT_LSB


def check_brackets(thresholds_low, thresholds_high, name):
    if np.any(thresholds_low > thresholds_high):
        raise MeasurementError(f"{name}: a bracket ends below its start")
    if np.any(thresholds_high[:-1] >= thresholds_low[1:]):
        raise MeasurementError(f"{name}: the brackets of two thresholds overlap")


def later_codes(stage1_bits, x, low, high):
    """Codes, four rows, for stage 1's bits and each outcome of the later banks.

    A later bank's decision is open where its input lies inside a bracket.
    Brackets of one bank never overlap, so at most one decision of a bank is
    open at an input, and the bank's thresholds all at their high (low) ends
    read it low (high).
    """
    c1 = ones(stage1_bits)
    r1 = low.stage1.residue(x, stage1_bits)
    rows = []
    for stage2 in (high.stage2, low.stage2):
        c2, r2 = stage2.convert(r1)
        for flash in (high.flash, low.flash):
            rows.append(overlap_and_add(c1, c2, flash.convert(r2)))
    return np.array(rows)


def code_counts(codes):
    """Per code: inputs that take it for every outcome, and those that may."""
    surely = np.all(codes == codes[0], axis=0)
    fixed = np.bincount(codes[0][surely], minlength=CODES)
    open_codes = np.sort(codes[:, ~surely], axis=0)
    distinct = np.ones(open_codes.shape, dtype=bool)
    distinct[1:] = open_codes[1:] != open_codes[:-1]
    return fixed, np.bincount(open_codes[distinct], minlength=CODES)


def dnl_bounds(low, high, points_per_lsb=128):
    """DNL range of each code 1..1022 with every threshold anywhere in its bracket.

    low and high are the sample with each threshold at the low and the high
    end of its bracket. Every input of a fine ramp counts towards each code
    that it can take. Inside a stage-1 bracket the comparator's one
    transition is placed at every input in turn, which keeps its open
    decision from counting an input in both neighbouring codes.
    """
    for name in ("stage1", "stage2", "flash"):
        check_brackets(getattr(low, name).thresholds, getattr(high, name).thresholds, name)

    x, _ = ramp(points_per_lsb)
    read_low = later_codes(high.stage1.bits(x), x, low, high)
    read_high = later_codes(low.stage1.bits(x), x, low, high)

    brackets = list(zip(low.stage1.thresholds, high.stage1.thresholds))
    inside = [(x > begin) & (x <= end) for begin, end in brackets]
    fixed, possible = code_counts(read_low[:, ~np.any(inside, axis=0)])
    smallest, largest = fixed.copy(), fixed + possible

    # one stage-1 transition at a time
    for region in inside:
        span = np.flatnonzero(region)
        if span.size == 0:
            continue
        region_smallest = np.full(CODES, np.iinfo(int).max)
        region_largest = np.zeros(CODES, dtype=int)
        for split in range(span.size + 1):
            codes = np.concatenate([read_low[:, span[:split]], read_high[:, span[split:]]], axis=1)
            region_fixed, region_possible = code_counts(codes)
            region_smallest = np.minimum(region_smallest, region_fixed)
            region_largest = np.maximum(region_largest, region_fixed + region_possible)
        smallest += region_smallest
        largest += region_largest

    # the LSB is the mean width of codes 1..1022
    both = np.concatenate([read_low, read_high])
    inner = (both >= 1) & (both <= CODES - 2)
    mean_smallest = np.count_nonzero(np.all(inner, axis=0)) / (CODES - 2)
    mean_largest = np.count_nonzero(np.any(inner, axis=0)) / (CODES - 2)

    inner_codes = slice(1, CODES - 1)
    return Bounds(
        dnl_low=smallest[inner_codes] / mean_largest - 1.0,
        dnl_high=largest[inner_codes] / mean_smallest - 1.0,
        surely_missing=int(np.count_nonzero(largest == 0)),
        maybe_missing=int(np.count_nonzero(smallest == 0)),
    )


# ---------------------------------------------------------------------------
# One sample
# ---------------------------------------------------------------------------
def run_deck(folder, name, seed, env, stimulus, template=None):
    """A deck from its template, with the stimulus that it includes named after it."""
    base = name if template is None else template.removeprefix("mismatch_").removesuffix(".sp")
    write_deck(folder, name, seed, env, template or f"mismatch_{name}.sp")
    deck = folder / f"{name}.sp"
    deck.write_text(deck.read_text().replace(f".include {base}_stimulus.inc", f".include {name}_stimulus.inc"))
    (folder / f"{name}_stimulus.inc").write_text(stimulus)
    return run_ngspice(folder, f"{name}.sp", log_name=f"{name}.log")


@dataclass
class Sample:
    low: Converter
    middle: Converter
    high: Converter
    outside: list
    cpu: float
    fallback: bool


def measure_sample(env, sample_seed):
    folder = Path(env["SIGNOFF_DIR"])
    write_spiceinit(folder)
    vddd = float(os.environ["SIGNOFF_VDDD"])

    # Two decks, so each draws from its own seed and no device shares a draw
    # with a device of the other deck.
    cpu = 0.0
    try:
        cpu += run_deck(folder, "mdac", 2 * sample_seed, env, mdac_stimulus([PLAN, PLAN]))
        stages = []
        for x, r in mdac_measurements(read_waves(folder / "mdac_waves.txt")):
            stages.append(fit_stage(x, [code for code, _ in PLAN], r))

        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        stimulus, layout = banks_stimulus(netlist)
        memory, fallback = MEMORY_V, False
        try:
            cpu += run_deck(folder, "banks", 2 * sample_seed + 1, env, stimulus)
        except BenchError as error:
            if "timestep too small" not in str(error).lower():
                raise
            cpu += error.cpu
            memory, fallback = FALLBACK_V, True
            stimulus, layout = banks_stimulus(netlist, FALLBACK_OPTIONS)
            cpu += run_deck(folder, "banks_order1", 2 * sample_seed + 1, env,
                            stimulus.replace("banks_waves.txt", "banks_order1_waves.txt"),
                            template="mismatch_banks.sp")
        waves = read_waves(folder / ("banks_order1_waves.txt" if fallback else "banks_waves.txt"))
        low, high, outside = bank_thresholds(waves, layout, vddd, memory)
    except BenchError as error:
        raise BenchError(str(error), cpu + error.cpu) from error
    except MeasurementError as error:
        raise BenchError(str(error), cpu) from error

    def converter(thresholds):
        return Converter(
            Stage(thresholds["sub1"], *stages[0]),
            Stage(thresholds["sub2"], *stages[1]),
            Flash(thresholds["flash"]),
        )

    middle = {bank: 0.5 * (low[bank] + high[bank]) for bank in low}
    return Sample(converter(low), converter(middle), converter(high), outside, cpu, fallback)


def main():
    start = time.process_time()
    cpu = 0.0
    try:
        env = corner_environment()
        seed = int(os.environ.get("SIGNOFF_SEED", "0"))
        if seed <= 0:
            raise BenchError("SIGNOFF_SEED is unset: a mismatch sample needs its seed")
        sample = measure_sample(env, seed)
        cpu = sample.cpu

        # The model reads its parameters back from the records, as any later
        # user of the sample would: the bracket midpoints and both ends.
        folder = Path(env["SIGNOFF_DIR"])
        title = f"{env['SIGNOFF_CORNER']} sample seed {seed}, schematic"
        converters = {}
        places = {"low": "low ends", "middle": "middles", "high": "high ends"}
        for name, place in places.items():
            record = folder / f"residues_{name}.txt"
            write_record(record, getattr(sample, name), f"{title}, thresholds at the {place} of their brackets")
            converters[name] = read_record(record)
        result = linearity(converters["middle"])
        bounds = dnl_bounds(converters["low"], converters["high"])
        if not (bounds.passes or bounds.fails or sample.outside):
            raise MeasurementError(
                f"the brackets leave |DNL| between {bounds.dnl_best:.3f} and {bounds.dnl_worst:.3f} LSB, "
                f"which does not tell pass from fail at {DNL_LIMIT_LSB} LSB")
    except (BenchError, MeasurementError, RecordError, ValueError) as error:
        cpu += getattr(error, "cpu", 0.0) + time.process_time() - start
        print(f"bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu:.1f}")
        return 1

    cpu += time.process_time() - start
    stage1, stage2 = sample.middle.stage1, sample.middle.stage2
    widths = [np.max(getattr(sample.high, name).thresholds - getattr(sample.low, name).thresholds)
              for name in ("stage1", "stage2", "flash")]
    if sample.outside:
        print(f"thresholds beyond the search: {', '.join(sample.outside)}", file=sys.stderr)
    print(f"dnl_pass = {int(bounds.passes and not sample.outside)}")
    print(f"thresholds_outside = {len(sample.outside)}")
    print(f"dnl_max_lsb = {bounds.dnl_worst:.4f}")
    print(f"dnl_best_lsb = {bounds.dnl_best:.4f}")
    print(f"dnl_mid_lsb = {result.dnl_max:.4f}")
    print(f"inl_max_lsb = {result.inl_max:.4f}")
    print(f"missing_codes = {bounds.maybe_missing}")
    print(f"bracket_max_mv = {max(widths) * 500:.4f}")
    print(f"banks_first_order = {int(sample.fallback)}")
    print(f"gain1 = {stage1.gain:.6f}")
    print(f"gain2 = {stage2.gain:.6f}")
    print(f"weight_spread1_pct = {100 * np.ptp(stage1.weights):.4f}")
    print(f"weight_spread2_pct = {100 * np.ptp(stage2.weights):.4f}")
    print(f"offset1_mv = {stage1.offset * 500:.3f}")
    print(f"offset2_mv = {stage2.offset * 500:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
