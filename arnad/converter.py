# ===========================================================================
# converter.py: whole-converter decks for the command benches
# ===========================================================================
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from arnad.spice import ROOT, BenchError, corner_environment, run_ngspice, write_spiceinit

CLOCK_HZ = 2e6
PERIOD = 1.0 / CLOCK_HZ
PERIOD_NS = PERIOD * 1e9
RESET_NS = 100.0
WAKE_CYCLES = 5
LEVELS = ("sha", "mdac", "subadc", "flash", "adc_core")
DEFAULTS = {
    "fin": 0.0,
    "amplitude": 0.0,
    "phase": 17,
    "xdc": 0.0,
    "pd_on": 0,
    "pd_fall_ns": 0.0,
    "rst_ns": RESET_NS,
}

# CLK rises a quarter period into each period and falls three quarters in
CLK_FALL_NS = 0.75 * PERIOD_NS


def first_valid_ns(release_ns):
    """Time of the first code with VALID high after PD falls at release_ns.

    The encoder's synchroniser takes two falling edges and its count
    WAKE_CYCLES more, and VALID rises on the edge after that.
    """
    edges = (release_ns - CLK_FALL_NS) // PERIOD_NS + 1
    first_edge = CLK_FALL_NS + edges * PERIOD_NS
    return first_edge + (2 + WAKE_CYCLES) * PERIOD_NS


def deck_text(title, header, netlist, params, stop, control):
    values = dict(DEFAULTS, period=PERIOD, **params)
    param_line = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    includes = "\n".join(f".include {ROOT}/top/{level}.spice" for level in LEVELS)
    vvp = ROOT / "build" / "rtl" / "encoder_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run 'make rtl' first")
    return f"""{title}
.include {header}
.include {netlist}
{includes}
.param {param_line}
.model encoder_model d_cosim simulation="ivlng" sim_args=["{vvp}"]
.include {ROOT}/tb/converter.inc
.control
save vdda#branch vddd#branch vrefp#branch vrefn#branch vcm#branch
tran 5n {stop:.6e}
{control}
.endc
.end
"""


def prepare(name, title, params, stop, control=""):
    env = corner_environment()
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = deck_text(title, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params, stop, control)
    (folder / f"{name}.sp").write_text(deck)
    return folder


def run_converters(runs, niceness=0):
    """Runs several decks side by side, one ngspice thread each.

    runs maps a name to (title, params, stop[, control]); returns
    name -> (folder, CPU seconds).
    """
    folders = {name: prepare(name, *run) for name, run in runs.items()}
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        futures = {name: pool.submit(run_ngspice, folder, f"{name}.sp", niceness=niceness)
                   for name, folder in folders.items()}
        return {name: (folders[name], future.result()) for name, future in futures.items()}
