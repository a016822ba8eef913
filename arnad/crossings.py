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
    "tt_hot_low_supply": "tt, 1.08 V, 85 C, typical rppd and cap_cmim",
    "ss_hot_low_supply": "ss, 1.08 V, 85 C, rppd and cap_cmim at wcs",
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


def run_one(bench, corner):
    """One bench at one crossing, in its own folder."""
    rows = []
    keep = ROOT / "build" / "crossings" / bench / corner
    if keep.exists():
        shutil.rmtree(keep)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner,
                             "--out", str(keep)], cwd=ROOT, capture_output=True, text=True)
    values = keep / "spec" / "values.csv"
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
    return rows


def earlier_rows(benches):
    """Rows of the benches left out of this run, from the record as it stands."""
    if not OUTPUT.exists():
        return []
    rows = []
    in_table = False
    for line in OUTPUT.read_text().splitlines():
        if line.startswith("| Bench | Corner | Row |"):
            in_table = True
            continue
        if not in_table or not line.startswith("| ") or line.startswith("|---"):
            continue
        fields = [field.strip() for field in line.strip().strip("|").split(" | ")]
        if len(fields) != 7:
            raise SystemExit(f"crossings: cannot read this row of {OUTPUT}: {line}")
        if fields[0] not in benches:
            rows.append(tuple(fields))
    return rows


def main(argv):
    """Every bench named in argv (all of them if none) at each of its crossings."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    benches = tuple(argv) or BENCHES + tuple(SINGLE)
    unknown = [bench for bench in benches if bench not in BENCHES + tuple(SINGLE)]
    if unknown:
        print(f"crossings: no such bench: {' '.join(unknown)}")
        return 2
    kept = earlier_rows(benches)
    runs = [(bench, corner) for bench in benches for corner in SINGLE.get(bench, CROSSINGS)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda run: run_one(*run), runs))
    label = (f"{commit}{' with uncommitted changes' if dirty else ''}, "
             f"{datetime.now(timezone.utc):%Y-%m-%d}, drawn OTA and MDAC array")
    fresh = [row + (label,) for rows in results for row in rows]

    lines = [
        "# Crossings",
        "",
        "This file is written by `make crossings` (arnad/crossings.py), which runs each",
        "block's shortest bench with `signoff sim crossings/crossings.toml BENCH --corner C`",
        "at the crossings of the specification's ranges below. `BENCHES=\"...\"` runs only",
        "the benches named, and the rows of the others stay as their last run left them.",
        "The Run column names the commit and date of each row's run, and whether the OTA",
        "and MDAC array were their extracted drawings there or schematics. Every other",
        "block is its schematic.",
        "",
        "The crossings are the corners below.",
        "",
        "| Corner | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {name} | {text} |" for name, text in CROSSINGS.items()]
    lines += ["", "The table below lists every row that each bench judged there.", "",
              "| Bench | Corner | Row | Figure | Unit | Status | Run |",
              "|---|---|---|---|---|---|---|"]
    order = BENCHES + tuple(SINGLE)
    table = sorted(kept + fresh, key=lambda row: order.index(row[0]) if row[0] in order else len(order))
    lines += [f"| {' | '.join(str(field) for field in row)} |" for row in table]
    OUTPUT.write_text("\n".join(lines) + "\n")
    failed = [row for row in fresh if not row[5].startswith("met")]
    print(f"{len(fresh)} rows run, {len(failed)} not met, {len(kept)} kept; see {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
