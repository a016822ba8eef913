# ===========================================================================
# sha_spectrum.py: spectrum of the held SHA samples of sha_hd3
# ===========================================================================
import os
import sys
from pathlib import Path

import numpy as np

from arnad.measure import MeasurementError, coherent_spectrum, harmonic_dbc

SAMPLES = 32
CYCLES = 15


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "sha_samples.txt"
    try:
        held = np.loadtxt(path, ndmin=1)
        if held.size != SAMPLES:
            raise MeasurementError(f"{path}: {held.size} samples, {SAMPLES} expected")
        spectrum = coherent_spectrum(held, CYCLES)
        third = harmonic_dbc(spectrum, SAMPLES, 3)
    except (OSError, ValueError, MeasurementError) as error:
        print(f"post failed: {error}", file=sys.stderr)
        return 1
    print(f"sha_sndr_db = {spectrum.sndr_db:.3f}")
    print(f"sha_hd3_dbc = {third:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
