# ===========================================================================
# overrange_bench.py: DC inputs beyond full scale, then back in range
# ===========================================================================
import sys

import numpy as np

from arnad.converter import CLK_FALL_NS, PERIOD_NS, first_valid_ns, run_converters
from arnad.measure import MeasurementError, read_code_record
from arnad.spice import BenchError

START_PD_NS = 100.0
OVER_V = 0.55
IN_RANGE_V = 0.45
FULL_CODES = {1: 1023, -1: 0}

# Three valid codes over range, then the input steps back to 0.9 of full
# scale just after a CLK fall; the SHA's next sample is the first in range.
OVER_CODES = 3
AFTER_CODES = 4


def plan():
    first_ns = first_valid_ns(START_PD_NS)
    step_ns = first_ns + (OVER_CODES - 1) * PERIOD_NS + 25.0
    # a sample ends at each CLK fall and its code comes two periods later
    first_in_range_ns = CLK_FALL_NS + PERIOD_NS * np.ceil((step_ns - CLK_FALL_NS) / PERIOD_NS)
    first_code_ns = first_in_range_ns + 2 * PERIOD_NS
    stop_ns = first_code_ns + (AFTER_CODES - 1) * PERIOD_NS + 10.0
    return first_ns, step_ns, first_code_ns, stop_ns


def runs():
    _, step_ns, _, stop_ns = plan()
    table = {}
    for sign, name in ((1, "over_high"), (-1, "over_low")):
        params = {"xdc": sign * OVER_V, "xstep": -sign * (OVER_V - IN_RANGE_V),
                  "step_ns": step_ns, "pd_on": 1, "pd_fall_ns": START_PD_NS}
        table[name] = (f"Arnad DC input at {sign * 1.1:+.1f} of full scale, then {sign * 0.9:+.1f}",
                       params, stop_ns * 1e-9)
    return table


def judge(record, sign):
    """Over-range codes off the end code, and the first in-range code's
    distance from the codes that follow it."""
    first_ns, _, first_code_ns, _ = plan()
    valid = record.valid
    over = record.code[valid & (record.time_ns >= first_ns) & (record.time_ns < first_code_ns)]
    after = record.code[valid & (record.time_ns >= first_code_ns)]
    if over.size < OVER_CODES or after.size != AFTER_CODES:
        raise MeasurementError(f"{over.size} over-range and {after.size} in-range valid codes")
    clip_errors = int(np.count_nonzero(over != FULL_CODES[sign]))
    settled = np.median(after[1:])
    if np.ptp(after[1:]) > 1:
        raise MeasurementError(f"the in-range codes {[int(code) for code in after[1:]]} have not settled")
    return clip_errors, abs(int(after[0]) - settled)


def main():
    table = runs()
    try:
        results = run_converters(table)
        clip_errors = 0
        recovery = 0.0
        for sign, name in ((1, "over_high"), (-1, "over_low")):
            record = read_code_record(results[name][0] / "codes.txt")
            errors, distance = judge(record, sign)
            clip_errors += errors
            recovery = max(recovery, distance)
    except (BenchError, MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print(f"clip_errors = {clip_errors}")
    print(f"recovery_error_lsb = {recovery:.1f}")
    print(f"cpu_s = {sum(cpu for _, cpu, _ in results.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
