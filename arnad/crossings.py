# ===========================================================================
# crossings.py: block benches at the crossings, written to doc/crossings.md
# ===========================================================================
import csv
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from arnad.spice import ROOT

CONFIG = "crossings/crossings.toml"
BENCHES = ("ota_ac", "ota_loop", "bias_startup", "mdac_settle", "cmp_edge", "clock_phases")
CROSSINGS = {
    "ss_cold_passives_typ": "ss, 1.08 V, -20 C, typical rppd and cap_cmim",
    "ff_hot_low_supply": "ff, 1.08 V, 85 C, rppd and cap_cmim at bcs",
    "ss_passives_fast": "ss, 1.08 V, -20 C, rppd and cap_cmim at bcs",
    "ff_passives_slow": "ff, 1.32 V, 85 C, rppd and cap_cmim at wcs",
}
# runs at one named corner: the SHA's distortion (design-review DR-7) and
# the over-range inputs (DR-9), both at slow_cold
SINGLE = {"sha_hd3": ("slow_cold",), "overrange": ("slow_cold",)}
OUTPUT = ROOT / "doc" / "crossings.md"
# benches side by side; the over-range bench runs two decks of its own
WORKERS = 3


def run_bench(bench):
    """Every crossing of one bench in turn; signoff empties the bench's folder each run."""
    rows = []
    folder = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec"
    keep = ROOT / "build" / "crossings" / bench
    for corner in SINGLE.get(bench, CROSSINGS):
        result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                                cwd=ROOT, capture_output=True, text=True)
        values = folder / "values.csv"
        statuses = {}
        for line in result.stdout.splitlines():
            if line.startswith("row "):
                name, _, status = line[4:].partition(", ")
                statuses[name] = status
        if values.exists():
            with open(values) as table:
                for entry in csv.DictReader(table):
                    rows.append((bench, corner, entry["row"], entry["value"], entry["unit"],
                                 statuses.get(entry["row"], "see the run's log")))
        if not statuses:
            tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
            rows.append((bench, corner, "(bench)", "", "", f"did not run: {tail[0]}"))
        if folder.exists():
            shutil.copytree(folder, keep / corner, dirs_exist_ok=True)
    return rows


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    benches = BENCHES + tuple(SINGLE)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run_bench, benches))

    lines = [
        "# Crossings",
        "",
        "This file is written by `make crossings` (arnad/crossings.py), which runs each",
        "block's shortest bench with `signoff sim crossings/crossings.toml BENCH --corner C`",
        "at the crossings of the specification's ranges below. Every figure is from the",
        f"schematic, commit {commit}{' with uncommitted changes' if dirty else ''}, run on",
        f"{datetime.now(timezone.utc):%Y-%m-%d}.",
        "",
        "The crossings are the corners below.",
        "",
        "| Corner | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {name} | {text} |" for name, text in CROSSINGS.items()]
    lines += ["", "The table below lists every row that each bench judged there.", "",
              "| Bench | Corner | Row | Figure | Unit | Status |", "|---|---|---|---|---|---|"]
    for rows in results:
        lines += [f"| {' | '.join(str(field) for field in row)} |" for row in rows]
    OUTPUT.write_text("\n".join(lines) + "\n")
    failed = [row for rows in results for row in rows if not row[5].startswith("met")]
    print(f"{sum(len(rows) for rows in results)} rows, {len(failed)} not met; see {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
