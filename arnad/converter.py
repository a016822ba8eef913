# ===========================================================================
# converter.py: whole-converter decks for the command benches
# ===========================================================================
import os
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from arnad.encoder_model import WAKE_CYCLES
from arnad.spice import ROOT, BenchError, corner_environment, run_ngspice, write_spiceinit

CLOCK_HZ = 2e6
PERIOD = 1.0 / CLOCK_HZ
PERIOD_NS = PERIOD * 1e9
RESET_NS = 100.0
LEVELS = ("cells/mdac1", "top/sha", "top/subadc", "top/flash", "top/adc_core")

# encoder inputs, in the replay's line order
LOGIC_LINES = (
    ["clk", "rst_src", "pd"]
    + [f"t1_{bit}" for bit in range(1, 15)]
    + [f"t2_{bit}" for bit in range(1, 15)]
    + [f"t3_{bit}" for bit in range(1, 16)]
)
LOGIC_THRESHOLD = 0.55
LINE_RECORD = "lines.txt"
DEFAULTS = {
    "fin": 0.0,
    "amplitude": 0.0,
    "phase": 17,
    "xdc": 0.0,
    "xstep": 0.0,
    "step_ns": 1e6,
    "pd_on": 0,
    "pd_fall_ns": 0.0,
    "rst_ns": RESET_NS,
}

# CLK rises a quarter period into each period and falls three quarters in
CLK_RISE_NS = 0.25 * PERIOD_NS
CLK_FALL_NS = 0.75 * PERIOD_NS

# ---------------------------------------------------------------------------
# Simulator settings
# ---------------------------------------------------------------------------
# Every CLK edge sets off the phase buffers, the comparators' regeneration,
# the delayed fall of Px (3.3 to 5.8 ns over corners), the non-overlap (1.2 to
# 2.9 ns) and the other phase's OTA step. A breakpoint every half nanosecond
# over the first 16 ns after each edge, twice the slowest of those delays,
# holds the step short wherever a node can snap. Outside the windows the
# relaxed tolerances take steps of up to 5 ns (the print step) through the
# amplification tails.
SWITCHING_WINDOW_NS = 16.0
BREAKPOINT_STEP_NS = 0.5

# A run that stops on 'timestep too small' is run once more at the steady
# settings, whose trtol of 1 stopped at other edges in the trials. Every
# setting factors with KLU. With Sparse 1.3 the slow_cold decks stopped
# ('cause unrecorded', or trouble at VREFP) while RDY rose; with KLU they
# still can, at an edge that moves with the run's own step history.
SOLVER = ".options klu"
SETTINGS = {
    "tight": {"options": f"{SOLVER}\n.options trtol=1", "breakpoints": False},
    "fast": {"options": f"{SOLVER}\n.options reltol=1e-3 trtol=3", "breakpoints": True},
    "steady": {"options": f"{SOLVER}\n.options reltol=1e-3 trtol=1", "breakpoints": True},
}
# A third attempt at the tight settings would cost up to an hour of one core
# at slow_cold, more than CI's time allows, so a run that stops twice gives
# no figure.
FALLBACK = {"fast": "steady"}


def settings_name():
    name = os.environ.get("ARNAD_SETTINGS", "fast")
    if name not in SETTINGS:
        raise BenchError(f"ARNAD_SETTINGS={name!r}: choose one of {', '.join(SETTINGS)}")
    return name


def breakpoint_source(stop_ns):
    """A bench-only PWL source whose corners are the breakpoints."""
    corners = []
    level = 0
    edge = CLK_RISE_NS
    while edge < stop_ns:
        steps = int(SWITCHING_WINDOW_NS / BREAKPOINT_STEP_NS)
        for k in range(steps + 1):
            corners.append(f"{edge + k * BREAKPOINT_STEP_NS:.3f}n {level}")
            level ^= 1
        edge += PERIOD_NS / 2
    rows = [" ".join(corners[i:i + 8]) for i in range(0, len(corners), 8)]
    body = "\n+ ".join(rows)
    return f"VBREAK breaks 0 pwl(\n+ {body})\nRBREAK breaks 0 1k\n"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def first_valid_ns(release_ns):
    """Time of the first code with VALID high after PD falls at release_ns.

    The encoder's synchroniser takes two falling edges and its count
    WAKE_CYCLES more, and VALID rises on the edge after that.
    """
    edges = (release_ns - CLK_FALL_NS) // PERIOD_NS + 1
    first_edge = CLK_FALL_NS + edges * PERIOD_NS
    return first_edge + (2 + WAKE_CYCLES) * PERIOD_NS


def deck_text(title, header, netlist, params, stop, control, settings="fast"):
    chosen = SETTINGS[settings]
    values = dict(DEFAULTS, period=PERIOD, **params)
    param_line = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    includes = "\n".join(f".include {ROOT}/{level}.spice" for level in LEVELS)
    breaks = breakpoint_source(stop * 1e9) if chosen["breakpoints"] else ""
    release_ns = values["pd_fall_ns"] if values["pd_on"] else 0.0
    lines = " ".join(f"v({line})" for line in LOGIC_LINES)
    return f"""{title}
.include {header}
.include {netlist}
{includes}
{chosen["options"]}
.param {param_line}
.include {ROOT}/tb/converter.inc
{breaks}
* A breakpoint every 2 ns for 800 ns after the release: a long step across
* RDY's rise sent Newton off the rails in the clock generator's enable
* latches at slow_cold, and every shorter retry started from that NaN.
VWAKE wake 0 pulse(0 1 {release_ns:.3f}n 2n 2n 2n 8n 100)
RWAKE wake 0 1k
.control
save vdda#branch vddd#branch vrefp#branch vrefn#branch vcm#branch {lines}
tran 5n {stop:.6e}
set wr_singlescale
set wr_vecnames
wrdata {LINE_RECORD} {lines}
{control}
.endc
.end
"""


def prepare(name, title, params, stop, control="", settings="fast"):
    env = corner_environment()
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = deck_text(title, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params, stop,
                     control, settings)
    (folder / f"{name}.sp").write_text(deck)
    return folder


# ---------------------------------------------------------------------------
# Encoder
# ---------------------------------------------------------------------------
# The encoder runs in Icarus on the logic lines of the finished run, crossed
# at one threshold as a bridge would. In the deck, d_cosim's event handling
# stopped the slow_cold runs 2.7 ns after a CLK rise ('cause unrecorded'),
# where the same deck without the encoder ran through. The encoder drives
# nothing analog, so the replay gives it the same inputs at the same times.
def line_events(waves, threshold=LOGIC_THRESHOLD):
    """(time_ns, line, level) for the start level and every crossing."""
    time = waves["time"]
    events = []
    for index, line in enumerate(LOGIC_LINES):
        volts = waves[f"v({line})"]
        high = volts > threshold
        events.append((0.0, index, int(high[0])))
        for k in np.flatnonzero(high[1:] != high[:-1]):
            t0, t1, v0, v1 = time[k], time[k + 1], volts[k], volts[k + 1]
            crossing = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
            events.append((crossing * 1e9, index, int(high[k + 1])))
    return sorted(events)


def replay_encoder(folder):
    """Runs the encoder on the run's logic lines; it writes codes.txt."""
    binary = ROOT / "build" / "rtl" / "encoder_replay.vvp"
    if not binary.exists():
        raise BenchError(f"{binary} is missing: run 'make rtl' first")
    waves = read_line_record(Path(folder) / LINE_RECORD)
    with open(Path(folder) / "events.txt", "w") as handle:
        for time_ns, index, level in line_events(waves):
            handle.write(f"{time_ns:.4f} {index} {level}\n")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["vvp", "-n", str(binary), "+events=events.txt"], cwd=folder,
                            capture_output=True, text=True)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)
    (Path(folder) / "encoder.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the encoder replay failed; see {Path(folder) / 'encoder.log'}")
    return cpu


def read_line_record(path):
    try:
        with open(path) as handle:
            names = [name.lower() for name in handle.readline().split()]
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable line record {path}: {error}") from error
    wanted = ["time"] + [f"v({line})" for line in LOGIC_LINES]
    missing = [name for name in wanted if name not in names]
    if missing or data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: lines missing or rows short ({', '.join(missing) or 'rows'})")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a line holds a value that is not a number")
    return {name: data[:, i] for i, name in enumerate(names)}


def run_with_fallback(name, run, settings):
    """One deck, run again at the fallback settings if it stops on a step.

    Returns (folder, CPU seconds of every attempt, retries).
    """
    cpu = 0.0
    retries = 0
    while True:
        folder = prepare(name, *run, settings=settings)
        try:
            cpu += run_ngspice(folder, f"{name}.sp")
        except BenchError as error:
            cpu += error.cpu
            if "timestep too small" not in str(error).lower() or settings not in FALLBACK:
                raise
            # the stopped attempt's log stays beside the retry's
            (folder / "ngspice.log").rename(folder / f"ngspice.{settings}.log")
            settings = FALLBACK[settings]
            retries += 1
            continue
        return folder, cpu + replay_encoder(folder), retries


def run_converters(runs, settings=None):
    """Runs several decks side by side, one ngspice thread each.

    runs maps a name to (title, params, stop[, control]); returns
    name -> (folder, CPU seconds, retries).
    """
    chosen = settings or settings_name()
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(run_with_fallback, name, run, chosen)
                   for name, run in runs.items()}
        return {name: future.result() for name, future in futures.items()}
