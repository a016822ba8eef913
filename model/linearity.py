# ===========================================================================
# linearity.py: code transitions, DNL and INL of the static transfer
# ===========================================================================
from dataclasses import dataclass

import numpy as np

from model.converter import CODES

LSB = 2.0 / CODES
OVERRANGE_LSB = 32
DNL_LIMIT_LSB = 0.75


@dataclass
class Linearity:
    """DNL of codes 1..1022 and end-point INL at transitions 1..1023, in LSB.

    The LSB is the mean width of codes 1..1022, so the line joins the first
    and last transitions.
    """

    dnl: np.ndarray
    inl: np.ndarray
    missing_codes: np.ndarray

    @property
    def dnl_max(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_max(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def passes(self):
        return self.missing_codes.size == 0 and self.dnl_max <= DNL_LIMIT_LSB


def ramp(points_per_lsb):
    """Uniform inputs over full scale and 32 LSB beyond each end, and their step."""
    span = 2.0 + 2 * OVERRANGE_LSB * LSB
    count = int(round(span / LSB * points_per_lsb))
    step = span / count
    return -1.0 - OVERRANGE_LSB * LSB + step * (np.arange(count) + 0.5), step


def sweep(converter, points_per_lsb):
    """Codes of the ramp, and its step."""
    x, step = ramp(points_per_lsb)
    return converter.convert(x), step


def linearity(converter, points_per_lsb=128):
    """Code density of a fine ramp: each code's width is its count of points.

    The histogram holds for a transfer that is not monotonic, where a code
    can reappear after a backward step. End codes 0 and 1023 must occur, or
    the ramp did not reach full scale and the outer codes count as missing.
    """
    codes, step = sweep(converter, points_per_lsb)
    counts = np.bincount(codes, minlength=CODES)
    if counts.size > CODES:
        raise ValueError(f"code {counts.size - 1} lies beyond 1023")

    widths = counts[1:CODES - 1] * step
    mean_width = widths.sum() / widths.size
    dnl = widths / mean_width - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))

    missing = np.flatnonzero(counts == 0)
    return Linearity(dnl=dnl, inl=inl, missing_codes=missing)
