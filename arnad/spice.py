# ===========================================================================
# spice.py: run folders and ngspice for command benches
# ===========================================================================
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(Exception):
    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


def corner_environment():
    """Header, netlist, run folder and corner values that signoff sets."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", "set norefvalue"]
    for model in OSDI_MODELS:
        path = kit / "osdi" / model
        if not path.exists():
            raise BenchError(f"compiled device model {path} is missing")
        lines.append(f"osdi {path}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck_name, log_name="ngspice.log"):
    """Runs one deck in batch mode, one thread, and returns its CPU seconds."""
    log_path = Path(folder) / log_name
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            ["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT
        )
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    text = log_path.read_text(errors="replace")
    for marker in ("Timestep too small", "Error:", "error on line", "simulation(s) aborted"):
        if marker.lower() in text.lower():
            raise BenchError(f"ngspice reported '{marker}'; see {log_path}", cpu)
    if process.returncode != 0:
        raise BenchError(f"ngspice exited {process.returncode}; see {log_path}", cpu)
    return cpu


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)
