# ===========================================================================
# converter.py: three-stage pipeline with overlap and add
# ===========================================================================
from dataclasses import dataclass

import numpy as np

from model.stage import Flash, Stage

CODES = 1024


@dataclass
class Converter:
    stage1: Stage
    stage2: Stage
    flash: Flash

    def convert(self, x):
        """Output code D (0..1023) for inputs x, full scale at x = +/-1."""
        c1, r1 = self.stage1.convert(x)
        c2, r2 = self.stage2.convert(r1)
        c3 = self.flash.convert(r2)
        return overlap_and_add(c1, c2, c3)


def overlap_and_add(c1, c2, c3):
    """D = 64 c1 + 8 c2 + c3, which stays within 0..1023 by construction."""
    return 64 * np.asarray(c1) + 8 * np.asarray(c2) + np.asarray(c3)
