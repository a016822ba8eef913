# ===========================================================================
# compare_settings.py: adc record at two simulator settings, side by side
# ===========================================================================
import sys
from pathlib import Path

import numpy as np

from arnad.adc_bench import CYCLES, segment_runs
from arnad.converter import PERIOD_NS
from arnad.measure import MeasurementError, coherent_spectrum

SNDR_TOLERANCE_DB = 0.3


def read_decisions(path, from_ns):
    """Rows of 'time_ns T1 T2 T3' (hex) at or after from_ns."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"no decision record at {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 4:
            raise MeasurementError(f"{path}:{number}: expected 4 fields, got {line!r}")
        try:
            time_ns = float(fields[0])
            buses = tuple(int(field, 16) for field in fields[1:])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: unreadable row {line!r}") from error
        if time_ns >= from_ns:
            rows.append((time_ns, buses))
    if not rows:
        raise MeasurementError(f"{path}: no decisions after {from_ns} ns")
    return rows


def differing_bits(reference, other):
    """Comparator decisions that differ between two records, edge by edge."""
    if len(reference) != len(other):
        raise MeasurementError(f"{len(reference)} against {len(other)} decision rows")
    count = 0
    for (time_a, buses_a), (time_b, buses_b) in zip(reference, other):
        if abs(time_a - time_b) > 1.0:
            raise MeasurementError(f"rows at {time_a} and {time_b} ns are not the same edge")
        count += sum(bin(a ^ b).count("1") for a, b in zip(buses_a, buses_b))
    return count


def record_sndr(folder):
    codes = np.loadtxt(Path(folder) / "window_codes.txt", ndmin=1)
    return coherent_spectrum(codes, CYCLES).sndr_db


def main(tight, fast):
    runs, first_ns, _ = segment_runs()
    # the samples behind the first code of the window, and every one after
    from_ns = first_ns - 3 * PERIOD_NS
    try:
        compared = 0
        differing = 0
        for name in runs:
            reference = read_decisions(Path(tight) / name / "decisions.txt", from_ns)
            other = read_decisions(Path(fast) / name / "decisions.txt", from_ns)
            compared += len(reference) * (14 + 14 + 15)
            differing += differing_bits(reference, other)
        sndr_tight = record_sndr(tight)
        sndr_fast = record_sndr(fast)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"comparison failed: {error}", file=sys.stderr)
        return 1

    print(f"decisions compared = {compared}")
    print(f"decisions differing = {differing}")
    print(f"sndr_tight_db = {sndr_tight:.3f}")
    print(f"sndr_fast_db = {sndr_fast:.3f}")
    print(f"sndr_change_db = {sndr_fast - sndr_tight:.3f}")
    same = differing == 0 and abs(sndr_fast - sndr_tight) < SNDR_TOLERANCE_DB
    print("settings agree" if same else "settings DISAGREE")
    return 0 if same else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m arnad.compare_settings TIGHT_FOLDER FAST_FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
