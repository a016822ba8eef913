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
from model.converter import Converter
from model.stage import FLASH_THRESHOLDS, SUBADC_THRESHOLDS, mcs_levels, thermometer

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
WARMUP_CYCLES = 1
CYCLE_NS = 500.0
CHANGE_NS = 100.0
SAMPLE_NS = 200.0
# end of the 233 ns amplification window, as in mdac_settle
RESIDUE_NS = 250.5 + 233.0
MAX_STEP_NS = 100.0
# With their reference nets wire-loaded the MDACs run at the relaxed
# tolerance. The banks stay at the header's, because at 1e-3 the searched
# thresholds moved by tens of millivolts. Both decks factor with KLU: Sparse
# 1.3 stopped some samples on 'timestep too small' at vrefp, and KLU gave the
# same waveforms within 10 nV for a fifth less CPU in the MDAC deck.
MDAC_OPTIONS = ["option klu", "option reltol=1e-3"]
BANK_OPTIONS = ["option klu"]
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

    stop_ns = cycles * CYCLE_NS
    lines += [
        ".control",
        *MDAC_OPTIONS,
        "save v(in1p) v(in1n) v(out1p) v(out1n) v(in2p) v(in2n) v(out2p) v(out2n) v(vrefp) v(vrefn)",
        f"tran 10n {stop_ns:.1f}n 0 {MAX_STEP_NS:.1f}n uic",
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
STROBE_NS = 100.0
STROBES = 10
FIRST_STEP_V = 0.064
READ_NS = 9.0
UPDATE_NS = (10.0, 30.0)
BRACKET_LIMIT_V = 0.5e-3
HYSTERESIS_V = 0.5e-3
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

    kept = [p for p in ports if p.upper() not in ("INP", "INN")]
    split_ports, comparators, lines = [], [], []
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

    all_ports = kept + split_ports
    header = f".subckt {name}_split " + " ".join(all_ports)
    return SplitBank("\n".join([header] + lines + [f".ends {name}_split"]), all_ports, comparators)


def step_sizes():
    """Input step after each strobe but the last, halving from FIRST_STEP_V."""
    return FIRST_STEP_V / 2.0 ** np.arange(STROBES - 1)


def strobe_times_ns():
    return STROBE_NS * (1 + np.arange(STROBES))


def banks_stimulus(netlist_text):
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
                f"V0{name} u0_{name} 0 {start:.6f}",
                # 10 Mohm: through 1 Gohm the operating point left the outer
                # searches 0.19 V short of their start; 10 ms of leak still
                # moves u by under 20 uV over the search
                f"RU{name} u_{name} u0_{name} 10meg",
                f"CU{name} u_{name} 0 1n",
                f"BU{name} 0 u_{name} I = -1n*v(rate)*(2*v({q})/{{vddd}}-1)",
                f"BP{name} p_{name} 0 V = {{vcm}} + v(u_{name})/2",
                f"BN{name} n_{name} 0 V = {{vcm}} - v(u_{name})/2",
                f"RP{name} p_{name} {name.replace(bank + '_', bank + '_inp_', 1)} 200",
                f"RN{name} n_{name} {name.replace(bank + '_', bank + '_inn_', 1)} 200",
            ]
            layout.append((bank, bit, name, q))

    # input slew of each update, in V/s, on a 1 ns ramp
    points = ["0 0"]
    for t, step in zip(strobe_times_ns(), step_sizes()):
        begin, end = t + UPDATE_NS[0], t + UPDATE_NS[1]
        rate = step / ((end - begin) * 1e-9)
        points.append(f"{begin:.3f}n 0 {begin + 1:.3f}n {rate:.6e} {end:.3f}n {rate:.6e} {end + 1:.3f}n 0")
    lines.append("VRATE rate 0 pwl(" + " ".join(points) + ")")

    stop_ns = strobe_times_ns()[-1] + 12.0
    vectors = ["v(vrefp)", "v(vrefn)"]
    for _, _, name, q in layout:
        vectors += [f"v(u_{name})", f"v({q})"]
    lines += [
        ".control",
        *BANK_OPTIONS,
        "save " + " ".join(vectors),
        f"tran 1n {stop_ns:.1f}n 0 {BANK_MAX_STEP_NS:.1f}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata banks_waves.txt " + " ".join(vectors),
        ".endc",
    ]
    return "\n".join(lines) + "\n", layout


def bracket_threshold(inputs, decisions):
    """Threshold between the highest input read low and the lowest read high.

    inputs in volts at each strobe, decisions True where the comparator
    read the input above its threshold.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if not decisions.any() or decisions.all():
        side = "above" if decisions.all() else "below"
        bound = inputs.min() if decisions.all() else inputs.max()
        raise OutsideSearch(f"every input read {side} the threshold: it lies outside the search", bound)
    below = inputs[~decisions].max()
    above = inputs[decisions].min()
    if above < below - HYSTERESIS_V:
        raise MeasurementError(f"decisions disagree: {below * 1e3:.3f} mV read low, {above * 1e3:.3f} mV high")
    if abs(above - below) > BRACKET_LIMIT_V:
        raise MeasurementError(f"threshold bracketed to {abs(above - below) * 1e3:.3f} mV only")
    return 0.5 * (above + below)


def bank_thresholds(waves, layout, vddd):
    """Normalised thresholds of each bank, T1 first."""
    strobes = strobe_times_ns() * 1e-9
    reference = at(waves, "v(vrefp)", strobes) - at(waves, "v(vrefn)", strobes)
    reads = strobes + READ_NS * 1e-9
    thresholds = {bank: np.full(nominal.size, np.nan) for bank, _, nominal in BANKS}
    outside = []
    for bank, bit, name, q in layout:
        inputs = at(waves, f"v(u_{name})", strobes)
        decisions = at(waves, f"v({q})", reads) > vddd / 2
        try:
            volts = bracket_threshold(inputs, decisions)
        except OutsideSearch as error:
            # The threshold lies at least this far out, which fails the
            # sample whatever its exact value, so the bound stands in for it.
            volts = error.bound
            outside.append(f"{bank} T{bit}")
        except MeasurementError as error:
            raise MeasurementError(f"{bank} T{bit}: {error}") from error
        thresholds[bank][bit - 1] = volts / reference.mean()
    return thresholds, outside


# ---------------------------------------------------------------------------
# One sample
# ---------------------------------------------------------------------------
def run_deck(folder, name, seed, env, stimulus):
    write_deck(folder, name, seed, env, f"mismatch_{name}.sp")
    (folder / f"{name}_stimulus.inc").write_text(stimulus)
    return run_ngspice(folder, f"{name}.sp", log_name=f"{name}.log")


def measure_sample(env, sample_seed):
    folder = Path(env["SIGNOFF_DIR"])
    write_spiceinit(folder)
    vddd = float(os.environ["SIGNOFF_VDDD"])

    # Two decks, so each draws from its own seed and no device shares a draw
    # with a device of the other deck.
    cpu = run_deck(folder, "mdac", 2 * sample_seed, env, mdac_stimulus([PLAN, PLAN]))
    stages = []
    for x, r in mdac_measurements(read_waves(folder / "mdac_waves.txt")):
        stages.append(fit_stage(x, [code for code, _ in PLAN], r))

    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    stimulus, layout = banks_stimulus(netlist)
    cpu += run_deck(folder, "banks", 2 * sample_seed + 1, env, stimulus)
    thresholds, outside = bank_thresholds(read_waves(folder / "banks_waves.txt"), layout, vddd)

    converter = Converter(
        Stage(thresholds["sub1"], *stages[0]),
        Stage(thresholds["sub2"], *stages[1]),
        Flash(thresholds["flash"]),
    )
    return converter, outside, cpu


def main():
    start = time.process_time()
    try:
        env = corner_environment()
        seed = int(os.environ.get("SIGNOFF_SEED", "0"))
        if seed <= 0:
            raise BenchError("SIGNOFF_SEED is unset: a mismatch sample needs its seed")
        converter, outside, cpu = measure_sample(env, seed)

        # The model reads its parameters back from the record, as any later
        # user of the sample would.
        record = Path(env["SIGNOFF_DIR"]) / "residues.txt"
        write_record(record, converter, f"{env['SIGNOFF_CORNER']} sample seed {seed}, schematic")
        result = linearity(read_record(record))
    except (BenchError, MeasurementError, RecordError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1

    cpu += time.process_time() - start
    stage1, stage2 = converter.stage1, converter.stage2
    if outside:
        print(f"thresholds beyond the search: {', '.join(outside)}", file=sys.stderr)
    print(f"dnl_pass = {int(result.passes and not outside)}")
    print(f"thresholds_outside = {len(outside)}")
    print(f"dnl_max_lsb = {result.dnl_max:.4f}")
    print(f"inl_max_lsb = {result.inl_max:.4f}")
    print(f"missing_codes = {result.missing_codes.size}")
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
