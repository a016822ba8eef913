# ===========================================================================
# adc_bench.py: whole converter converting a coherent sine
# ===========================================================================
import os
import sys
from pathlib import Path

import numpy as np

from arnad.converter import CLOCK_HZ, PERIOD, first_valid_ns, run_converters
from arnad.measure import MeasurementError, coherent_spectrum, read_code_record
from arnad.spice import BenchError

SAMPLES = 32
CYCLES = 15
SEGMENTS = 2
AMPLITUDE_DBFS = -1.0
FULL_SCALE_VPP = 1.0
START_PD_NS = 100.0
PHASE_DEG = 17.0

# supply and reference sources whose power counts, with their corner values
POWER_SOURCES = {
    "vdda": "SIGNOFF_VDD",
    "vddd": "SIGNOFF_VDDD",
    "vrefp": "SIGNOFF_VREFP",
    "vrefn": "SIGNOFF_VREFN",
    "vcm": "SIGNOFF_VCM",
}


def segment_runs():
    """The 32-sample record in two runs side by side, 16 codes each.

    The second run advances the sine by 16 periods of the clock (7.5 input
    cycles) on the first, so its codes continue that run's record. Each run
    starts in power-down and wakes as in use, because the SC CMFB has no DC
    operating point, and its codes count from the first with VALID.
    """
    per_segment = SAMPLES // SEGMENTS
    # peak differential volts: full scale is 1 Vpp, so 0.5 V peak
    amplitude = FULL_SCALE_VPP / 2 * 10 ** (AMPLITUDE_DBFS / 20)
    fin = CYCLES / SAMPLES * CLOCK_HZ
    period_ns = PERIOD * 1e9
    first_ns = first_valid_ns(START_PD_NS)
    stop = (first_ns + (per_segment - 1) * period_ns + 10.0) * 1e-9
    window_start = (first_ns - 2.5 * period_ns) * 1e-9
    window_stop = window_start + per_segment * PERIOD
    measures = "\n".join(
        f"meas tran i_{name} avg i({name}) from={window_start:.6e} to={window_stop:.6e}"
        for name in POWER_SOURCES
    )

    runs = {}
    for segment in range(SEGMENTS):
        advance_deg = 360.0 * fin * segment * per_segment * PERIOD
        params = {
            "fin": fin,
            "amplitude": amplitude,
            "phase": (PHASE_DEG + advance_deg) % 360.0,
            "pd_on": 1,
            "pd_fall_ns": START_PD_NS,
        }
        title = f"Arnad whole converter, coherent sine, codes {segment * per_segment} to {(segment + 1) * per_segment - 1}"
        runs[f"adc{segment}"] = (title, params, stop, measures)
    return runs, first_ns, stop


def segment_codes(folder, first_ns, count):
    record = read_code_record(folder / "codes.txt")
    chosen = (record.time_ns >= first_ns) & (record.time_ns < first_ns + count * PERIOD * 1e9)
    if chosen.sum() != count:
        raise MeasurementError(f"{folder.name}: {chosen.sum()} codes in the window, {count} expected")
    if not record.valid[chosen].all():
        raise MeasurementError(f"{folder.name}: VALID is low on a code of the window")
    return record.code[chosen]


def supply_power(log_path):
    """Sum of |V * I| over the supplies and references, from the deck's averages."""
    levels = {name: float(os.environ[variable]) for name, variable in POWER_SOURCES.items()}
    averages = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) >= 3 and fields[0].startswith("i_") and fields[1] == "=":
            try:
                averages[fields[0][2:]] = float(fields[2])
            except ValueError as error:
                raise MeasurementError(f"unreadable current in {line!r}") from error
    missing = [name for name in POWER_SOURCES if name not in averages]
    if missing:
        raise MeasurementError(f"no average current for {', '.join(missing)} in {log_path}")
    return sum(abs(levels[name] * averages[name]) for name in POWER_SOURCES)


def main():
    try:
        runs, first_ns, stop = segment_runs()
        results = run_converters(runs)
        per_segment = SAMPLES // SEGMENTS
        codes = np.concatenate([segment_codes(results[name][0], first_ns, per_segment)
                                for name in runs])
        spectrum = coherent_spectrum(codes, CYCLES)
        power = np.mean([supply_power(results[name][0] / "ngspice.log") for name in runs])
    except (BenchError, MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1

    cpu = sum(cpu for _, cpu, _ in results.values())
    retries = sum(count for _, _, count in results.values())
    converter_us = SEGMENTS * stop * 1e6
    folder = results["adc0"][0].parent
    np.savetxt(folder / "window_codes.txt", codes, fmt="%d")
    print(f"sndr_db = {spectrum.sndr_db:.3f}")
    print(f"sfdr_db = {spectrum.sfdr_db:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"retries = {retries}")
    print(f"cpu_per_us = {cpu / converter_us:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
