# ===========================================================================
# plot_spectrum.py: spectrum PNG of the whole-converter run
# ===========================================================================
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from arnad.adc_bench import CLOCK_HZ, CYCLES
from arnad.measure import coherent_spectrum


def main(run_folder, png):
    codes = np.loadtxt(Path(run_folder) / "window_codes.txt")
    spectrum = coherent_spectrum(codes, CYCLES)
    power = spectrum.power / spectrum.power[CYCLES]
    frequency = np.arange(power.size) * CLOCK_HZ / codes.size / 1e6
    level = 10 * np.log10(np.maximum(power, 1e-12)) - 1.0

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.stem(frequency[1:], level[1:], bottom=-120, basefmt=" ")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_ylim(-110, 5)
    axes.set_title(f"{codes.size} codes, SNDR {spectrum.sndr_db:.1f} dB, SFDR {spectrum.sfdr_db:.1f} dB",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    print(f"sndr_db = {spectrum.sndr_db:.2f}")
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
