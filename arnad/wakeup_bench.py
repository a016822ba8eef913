# ===========================================================================
# wakeup_bench.py: power-down release to settled codes
# ===========================================================================
import math
import sys

from arnad.converter import CLK_FALL_NS, PERIOD_NS, run_converters
from arnad.measure import MeasurementError, read_code_record, settled_code, wakeup_time_us
from arnad.spice import BenchError

# DC input near full scale, differential volts (x = 0.9)
INPUT_V = 0.45
TOLERANCE_CODES = 2

# Each run starts from the power-down operating point. The releases come just
# after each CLK edge: CLK rises at 125 ns and falls at 375 ns of every period.
RELEASES_NS = {"clk_high": 130.0, "clk_low": 380.0}

# The CLK-high run goes on until its last four codes come 6 us or more after
# the release, and those give the settled code. The CLK-low run stops four
# periods after the last code that VALID can hold back.
SETTLED_AFTER_NS = 6000.0
SETTLED_COUNT = 4
CLK_LOW_STOP_NS = 4900.0


def stop_ns(name, release_ns):
    if name == "clk_low":
        return CLK_LOW_STOP_NS
    # codes come 1 ns after each CLK falling edge
    falls = math.ceil((release_ns + SETTLED_AFTER_NS - CLK_FALL_NS) / PERIOD_NS)
    last_code_ns = CLK_FALL_NS + (falls + SETTLED_COUNT - 1) * PERIOD_NS
    return last_code_ns + 10.0


def runs():
    table = {}
    for name, release_ns in RELEASES_NS.items():
        table[name] = (f"Arnad wake-up, PD released at {release_ns} ns",
                       {"xdc": INPUT_V, "pd_on": 1, "pd_fall_ns": release_ns},
                       stop_ns(name, release_ns) * 1e-9)
    return table


def main():
    table = runs()
    try:
        results = run_converters(table)
        records = {name: read_code_record(results[name][0] / "codes.txt") for name in table}
        settled_after = RELEASES_NS["clk_high"] + SETTLED_AFTER_NS
        reference = settled_code(records["clk_high"], settled_after, SETTLED_COUNT)
        times = {name: wakeup_time_us(records[name], release_ns, reference, TOLERANCE_CODES)
                 for name, release_ns in RELEASES_NS.items()}
    except (BenchError, MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1

    cpu = sum(cpu for _, cpu, _ in results.values())
    retries = sum(count for _, _, count in results.values())
    converter_us = sum(run[2] for run in table.values()) * 1e6
    print(f"settled_code = {reference}")
    for name, value in times.items():
        print(f"wakeup_{name}_us = {value:.3f}")
    print(f"wakeup_us = {max(times.values()):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"retries = {retries}")
    print(f"cpu_per_us = {cpu / converter_us:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
