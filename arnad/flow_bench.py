# ===========================================================================
# flow_bench.py: encoder through the stock flow, violations and slack
# ===========================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

from arnad.spice import ROOT

PLATFORM = "ihp-sg13g2"
NICKNAME = "arnad_encoder"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def last_count(path, pattern):
    counts = re.findall(pattern, Path(path).read_text(errors="replace"))
    if not counts:
        raise FlowError(f"no '{pattern}' line in {path}")
    return int(counts[-1])


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    command = [
        "make", "-f", f"{flow_home}/Makefile",
        f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"ARNAD_ROOT={ROOT}",
        f"WORK_HOME={work}", f"NUM_CORES={os.cpu_count() or 2}",
    ]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, TMPDIR="/tmp"))
    if result.returncode != 0:
        raise FlowError(f"the flow exited {result.returncode}; see {work / 'flow.log'}")


def violations(work):
    logs = work / "logs" / PLATFORM / NICKNAME / "base"
    reports = work / "reports" / PLATFORM / NICKNAME / "base"
    routing = last_count(logs / "5_2_route.log", r"Number of violations = (\d+)")
    antenna = last_count(logs / "5_2_route.log", r"Found (\d+) net violations")
    report = reports / "5_route_drc.rpt"
    if not report.exists():
        raise FlowError(f"{report} is missing")
    listed = sum(1 for line in report.read_text().splitlines() if "violation type" in line.lower())
    return routing + antenna + listed


def slack(work, corner, kind):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    env = dict(
        os.environ,
        CORNER_LIB=f"{flow_home}/platforms/{PLATFORM}/lib/{LIBERTY[corner]}",
        RESULTS=str(work / "results" / PLATFORM / NICKNAME / "base"),
    )
    result = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")],
                            cwd=work, env=env, capture_output=True, text=True)
    (work / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    found = re.search(rf"^{kind}_slack_ns (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not found:
        raise FlowError(f"no {kind} slack from STA at the {corner} corner")
    return float(found.group(1))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work)
        count = violations(work)
        setup = slack(work, "slow", "setup")
        hold = slack(work, "fast", "hold")
    except (FlowError, OSError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
