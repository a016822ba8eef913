# ===========================================================================
# encoder_model.py: cycle model of the thermometer encoder
# ===========================================================================
from dataclasses import dataclass, field

WAKE_CYCLES = 2


def ones(bits):
    """Code of a thermometer word: the count of set bits, whatever bubbles."""
    return sum(1 for bit in bits if bit)


def combine(code1, code2, code3):
    """Overlap and add of the three stage codes."""
    return 64 * code1 + 8 * code2 + code3


@dataclass
class EncoderModel:
    """Register-level model of rtl/encoder.sv.

    SUBADC2's bus is taken on CLK rising, the other two and the output on CLK
    falling, which aligns the three codes of one sample.
    """

    code1: int = 0
    code2: int = 0
    code: int = 0
    valid: bool = False
    pd_sync: list = field(default_factory=lambda: [1, 1])
    wake_count: int = 0

    def reset(self):
        self.__init__()

    def rising(self, t2):
        self.code2 = ones(t2)

    def falling(self, t1, t3, pd):
        self.code = combine(self.code1, self.code2, ones(t3))
        self.code1 = ones(t1)

        powered_down = self.pd_sync[1]
        if powered_down:
            self.wake_count = 0
            self.valid = False
        elif self.wake_count != WAKE_CYCLES:
            self.wake_count += 1
            self.valid = False
        else:
            self.valid = True
        self.pd_sync = [pd, self.pd_sync[0]]
