# ===========================================================================
# measure.py: code records, spectra and wake-up time
# ===========================================================================
import math
from dataclasses import dataclass

import numpy as np

FULL_SCALE_CODES = 1024


class MeasurementError(Exception):
    pass


# ---------------------------------------------------------------------------
# Code records
# ---------------------------------------------------------------------------
@dataclass
class CodeRecord:
    time_ns: np.ndarray
    code: np.ndarray
    valid: np.ndarray


def read_code_record(path):
    """Rows of 'time_ns code valid' as the encoder's bench wrapper writes them."""
    times, codes, valids = [], [], []
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"no code record at {path}: {error}") from error

    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise MeasurementError(f"{path}:{number}: expected 3 fields, got {line!r}")
        try:
            time_ns = float(fields[0])
            code = int(fields[1])
            valid = int(fields[2])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: unreadable row {line!r}") from error
        if not 0 <= code < FULL_SCALE_CODES or valid not in (0, 1):
            raise MeasurementError(f"{path}:{number}: code or VALID out of range in {line!r}")
        times.append(time_ns)
        codes.append(code)
        valids.append(valid)

    if not codes:
        raise MeasurementError(f"{path}: the code record is empty")
    return CodeRecord(np.array(times), np.array(codes), np.array(valids, dtype=bool))


# ---------------------------------------------------------------------------
# Coherent spectrum
# ---------------------------------------------------------------------------
@dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    signal_bin: int
    power: np.ndarray


def coherent_spectrum(codes, cycles):
    """SNDR and SFDR of a coherently sampled sine, without a window.

    The record must hold an exact whole number of input cycles, coprime with
    its length, so every sample lands on its own phase and the signal sits in
    one bin.
    """
    samples = np.asarray(codes, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 8:
        raise MeasurementError(f"a spectrum needs a record of 8 or more codes, got {count}")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds a value that is not a number")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not coherent")

    spectrum = np.fft.rfft(samples - samples.mean())
    power = np.abs(spectrum) ** 2
    power[0] = 0.0
    if count % 2 == 0:
        power[-1] /= 2.0

    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    if signal <= 0.0:
        raise MeasurementError("no signal in the input bin")
    if rest.sum() <= 0.0:
        raise MeasurementError("no noise or distortion at all: the record is not a converter's")
    return Spectrum(
        sndr_db=10.0 * math.log10(signal / rest.sum()),
        sfdr_db=10.0 * math.log10(signal / rest.max()),
        signal_bin=int(cycles),
        power=power,
    )


def harmonic_dbc(spectrum, count, order):
    """Power of a harmonic relative to the signal, from its aliased bin."""
    if order < 2:
        raise MeasurementError(f"harmonic order {order} is not a harmonic")
    bin_index = (order * spectrum.signal_bin) % count
    bin_index = min(bin_index, count - bin_index)
    if bin_index in (0, spectrum.signal_bin):
        raise MeasurementError(f"harmonic {order} falls on DC or on the signal in {count} samples")
    signal = spectrum.power[spectrum.signal_bin]
    harmonic = max(spectrum.power[bin_index], signal * 1e-30)
    return 10.0 * math.log10(harmonic / signal)


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------
def settled_code(record, after_ns, count=4):
    """Median of the record's last count valid codes, which must all come at
    or after after_ns and lie within one code of each other."""
    late = record.valid & (record.time_ns >= after_ns)
    codes = record.code[late]
    if codes.size < count or not record.valid[-count:].all():
        raise MeasurementError(
            f"the record ends with fewer than {count} valid codes after {after_ns} ns"
        )
    last = codes[-count:]
    if np.ptp(last) > 1:
        raise MeasurementError(f"the last codes {[int(code) for code in last]} have not settled")
    return int(np.median(last))


def wakeup_time_us(record, release_ns, settled_code, tolerance=2):
    """Time from power-down release to the first valid code after which every
    valid code stays within the tolerance of the settled code.

    The settled code must come from a run that was never powered down, so a
    drift still under way at the end of the record counts against the result.
    A record that ends in a code outside the tolerance, or without VALID, has
    no wake-up time.
    """
    after = record.time_ns > release_ns
    times = record.time_ns[after]
    codes = record.code[after]
    valid = record.valid[after]
    if not valid.any():
        raise MeasurementError("VALID never rose after the release")
    if not valid[-1]:
        raise MeasurementError("VALID fell again before the end of the record")

    first_valid = int(np.argmax(valid))
    if not valid[first_valid:].all():
        raise MeasurementError("VALID dropped after it rose")

    error = np.abs(codes[first_valid:] - settled_code)
    if error[-1] > tolerance:
        raise MeasurementError(
            f"the last code is {error[-1]} codes from the settled code {settled_code}"
        )
    bad = np.nonzero(error > tolerance)[0]
    start = first_valid if bad.size == 0 else first_valid + int(bad[-1]) + 1
    return (times[start] - release_ns) / 1000.0
