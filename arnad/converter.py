# ===========================================================================
# converter.py: whole-converter decks for the command benches
# ===========================================================================
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from arnad.encoder_model import WAKE_CYCLES
from arnad.spice import ROOT, BenchError, corner_environment, run_ngspice, write_spiceinit

CLOCK_HZ = 2e6
PERIOD = 1.0 / CLOCK_HZ
PERIOD_NS = PERIOD * 1e9
RESET_NS = 100.0
LEVELS = ("cells/mdac1", "top/sha", "top/subadc", "top/flash", "top/adc_core")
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
# relaxed tolerances take long steps through the amplification tails.
SWITCHING_WINDOW_NS = 16.0
BREAKPOINT_STEP_NS = 0.5

# XSPICE holds trtol at 1 in a deck with the encoder's bridges; xtrtol sets it
# again. A run that stops on 'timestep too small' is run once more at the
# steady settings, whose trtol of 1 stopped at other edges in the trials.
# Every setting factors with KLU. With Sparse 1.3 the slow_cold decks stopped
# ('cause unrecorded', or trouble at VREFP) while RDY rose or just after a
# CLK edge, at reltol 1e-4 as well; KLU ran the same decks through.
SOLVER = ".options klu"
SETTINGS = {
    "tight": {"options": SOLVER, "xtrtol": None, "breakpoints": False},
    "fast": {"options": f"{SOLVER}\n.options reltol=1e-3", "xtrtol": 3, "breakpoints": True},
    "steady": {"options": f"{SOLVER}\n.options reltol=1e-3", "xtrtol": None, "breakpoints": True},
}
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
    vvp = ROOT / "build" / "rtl" / "encoder_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run 'make rtl' first")
    breaks = breakpoint_source(stop * 1e9) if chosen["breakpoints"] else ""
    return f"""{title}
.include {header}
.include {netlist}
{includes}
{chosen["options"]}
.param {param_line}
.model encoder_model d_cosim simulation="ivlng" sim_args=["{vvp}"]
.include {ROOT}/tb/converter.inc
{breaks}
.control
save vdda#branch vddd#branch vrefp#branch vrefn#branch vcm#branch
tran 5n {stop:.6e}
{control}
.endc
.end
"""


def prepare(name, title, params, stop, control="", settings="fast"):
    env = corner_environment()
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    xtrtol = SETTINGS[settings]["xtrtol"]
    if xtrtol:
        with open(folder / ".spiceinit", "a") as init:
            init.write(f"set xtrtol={xtrtol}\n")
    deck = deck_text(title, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params, stop,
                     control, settings)
    (folder / f"{name}.sp").write_text(deck)
    return folder


def run_with_fallback(name, run, settings):
    """One deck, run again at the fallback settings if it stops on a step.

    Returns (folder, CPU seconds of every attempt, retries).
    """
    cpu = 0.0
    retries = 0
    while True:
        folder = prepare(name, *run, settings=settings)
        try:
            return folder, cpu + run_ngspice(folder, f"{name}.sp"), retries
        except BenchError as error:
            cpu += error.cpu
            if "timestep too small" not in str(error).lower() or settings not in FALLBACK:
                raise
            # the stopped attempt's log stays beside the retry's
            (folder / "ngspice.log").rename(folder / f"ngspice.{settings}.log")
            settings = FALLBACK[settings]
            retries += 1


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
