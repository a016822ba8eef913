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


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------
def logical_lines(text):
    """Lines with their '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split("$ ")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt(text, name):
    """Ports and element lines of the one flat .subckt of that name."""
    found = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            if found is not None:
                raise BenchError(f"the netlist defines .subckt {name} twice")
            found = ([t for t in fields[2:] if "=" not in t], [])
        elif keyword == ".ends" and found is not None:
            return found
        elif found is not None:
            if keyword == ".subckt":
                raise BenchError(f".subckt {name} holds a nested .subckt; a flat netlist is expected")
            found[1].append(line)
    if found is None:
        raise BenchError(f"the netlist holds no .subckt {name}")
    raise BenchError(f".subckt {name} has no .ends")
