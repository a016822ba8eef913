# ===========================================================================
# stage.py: MDAC stages and the final flash, static transfer
# ===========================================================================
from dataclasses import dataclass, field

import numpy as np

# ---------------------------------------------------------------------------
# Nominal thresholds, in units of the stage input (0.5 V differential = 1)
# ---------------------------------------------------------------------------
SUBADC_THRESHOLDS = np.arange(-13, 14, 2) / 16.0
FLASH_THRESHOLDS = np.arange(-14, 15, 2) / 16.0
MERGED_CAPACITORS = 7


def thermometer(x, thresholds):
    """T bits, last axis from T1 up: set where the input lies above the threshold."""
    return np.asarray(x, dtype=float)[..., np.newaxis] > np.asarray(thresholds)


def ones(bits):
    """Stage code: the count of set T bits, as the encoder takes it."""
    return np.count_nonzero(bits, axis=-1)


def mcs_levels(bits):
    """Reference of each merged capacitor, +1 VREFP, 0 VCM, -1 VREFN.

    Capacitor k (1..7) takes VREFP when T(2k) is set, VCM when only T(2k-1)
    is set and VREFN otherwise, so a bubble follows the decode of the array.
    """
    lower = bits[..., 0::2]
    upper = bits[..., 1::2]
    return np.where(upper, 1, np.where(lower, 0, -1))


# ---------------------------------------------------------------------------
# MDAC stage
# ---------------------------------------------------------------------------
@dataclass
class Stage:
    """Sub-ADC and MDAC of one stage.

    With gain g, weights w_k = C_k / C_8 and offset r_os, the residue is

        r = g * ((1 + sum w_k) * x - sum w_k * d_k) + r_os

    which is 8x - (c - 7) for an ideal stage.
    """

    thresholds: np.ndarray = field(default_factory=lambda: SUBADC_THRESHOLDS.copy())
    gain: float = 1.0
    weights: np.ndarray = field(default_factory=lambda: np.ones(MERGED_CAPACITORS))
    offset: float = 0.0

    def __post_init__(self):
        self.thresholds = np.asarray(self.thresholds, dtype=float)
        self.weights = np.asarray(self.weights, dtype=float)
        if self.thresholds.shape != SUBADC_THRESHOLDS.shape:
            raise ValueError(f"a stage has 14 thresholds, got {self.thresholds.size}")
        if self.weights.shape != (MERGED_CAPACITORS,):
            raise ValueError(f"a stage has 7 merged capacitors, got {self.weights.size}")

    def bits(self, x):
        return thermometer(x, self.thresholds)

    def residue(self, x, bits):
        x = np.asarray(x, dtype=float)
        d = mcs_levels(bits)
        sampled = (1.0 + self.weights.sum()) * x
        subtracted = d @ self.weights
        return self.gain * (sampled - subtracted) + self.offset

    def convert(self, x):
        """Stage code c (0..14) and residue r."""
        bits = self.bits(x)
        return ones(bits), self.residue(x, bits)


# ---------------------------------------------------------------------------
# Final flash
# ---------------------------------------------------------------------------
@dataclass
class Flash:
    thresholds: np.ndarray = field(default_factory=lambda: FLASH_THRESHOLDS.copy())

    def __post_init__(self):
        self.thresholds = np.asarray(self.thresholds, dtype=float)
        if self.thresholds.shape != FLASH_THRESHOLDS.shape:
            raise ValueError(f"the flash has 15 thresholds, got {self.thresholds.size}")

    def convert(self, r):
        """Flash code c3 (0..15)."""
        return ones(thermometer(r, self.thresholds))


def ideal_converter():
    from model.converter import Converter

    return Converter(Stage(), Stage(), Flash())
