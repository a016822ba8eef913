# ===========================================================================
# wakeup_bench.py: power-down release to settled codes
# ===========================================================================
import sys

import numpy as np

from arnad.converter import PERIOD, run_converters
from arnad.measure import MeasurementError, read_code_record, wakeup_time_us
from arnad.spice import BenchError

# DC input near full scale, differential volts (x = 0.9)
INPUT_V = 0.45
TOLERANCE_CODES = 2
START_PD_NS = 100.0
RUN_CYCLES = 13
REFERENCE_CYCLES = 16

# Each run starts from the power-down operating point. The releases come just
# after each CLK edge: CLK rises at 125 ns and falls at 375 ns of every period.
RELEASES_NS = {"clk_high": 130.0, "clk_low": 380.0}


def runs():
    """The reference (16 clock periods) and both releases (13), side by side.

    The reference leaves power-down at 100 ns only because the SC CMFB has no
    DC operating point. Its settled code is the median of its last four codes,
    7 to 8 us after that start, which must agree within one code.
    """
    stop = RUN_CYCLES * PERIOD
    table = {
        "reference": ("Arnad wake-up reference, powered up from the start",
                      {"xdc": INPUT_V, "pd_on": 1, "pd_fall_ns": START_PD_NS},
                      REFERENCE_CYCLES * PERIOD),
    }
    for name, release_ns in RELEASES_NS.items():
        table[name] = (f"Arnad wake-up, PD released at {release_ns} ns",
                       {"xdc": INPUT_V, "pd_on": 1, "pd_fall_ns": release_ns}, stop)
    return table


def settled_code(folder):
    record = read_code_record(folder / "codes.txt")
    codes = record.code[record.valid]
    if codes.size < 4:
        raise MeasurementError("the reference run gave fewer than 4 valid codes")
    last = codes[-4:]
    if np.ptp(last) > 1:
        raise MeasurementError(f"the reference codes {list(last)} have not settled")
    return int(np.median(last))


def main():
    try:
        # The wake-up runs yield to the SNDR runs when both share the cores.
        results = run_converters(runs(), niceness=10)
        reference = settled_code(results["reference"][0])
        times = {}
        for name, release_ns in RELEASES_NS.items():
            record = read_code_record(results[name][0] / "codes.txt")
            times[name] = wakeup_time_us(record, release_ns, reference, TOLERANCE_CODES)
    except (BenchError, MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1

    cpu = sum(cpu for _, cpu in results.values())
    print(f"settled_code = {reference}")
    for name, value in times.items():
        print(f"wakeup_{name}_us = {value:.3f}")
    print(f"wakeup_us = {max(times.values()):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
