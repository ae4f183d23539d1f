import numpy as np

FRACTION_BITS = 7
UNIT = 1 << FRACTION_BITS
COARSE_SHIFT = 3
FINE_SHIFT = 6
LEAD_STEPS = 2

# the control register's fine_step is set at reset
RESET_FINE_STEP = True


class Accumulator:
    """The integral accumulator and its sigma-delta, one copy a batch element.

    It follows the logic's accumulator clock for clock: a step of one LSB that
    halves at each reversal down to 1/8 LSB (1/64 with fine_step), a value of
    11 integer and 7 fraction bits saturating at both ends, and a first-order
    sigma-delta whose carry is added to the integer part. After a decision the
    sigma-delta takes the value two steps further in the decision's direction,
    clipped at both ends, and after a cycle without a decision the value alone.
    """

    def __init__(self, code, batch=1, fine_step=False, bits=11):
        self.top = (1 << (bits + FRACTION_BITS)) - 1
        self.code_top = (1 << bits) - 1
        code = np.broadcast_to(np.asarray(code, dtype=np.int64), (batch,))
        self.value = code * UNIT
        self.residue = np.zeros(batch, dtype=np.int64)
        self.shift = np.zeros(batch, dtype=np.int64)
        self.last_up = np.zeros(batch, dtype=bool)
        self.stepped = np.zeros(batch, dtype=bool)
        self.last_shift = FINE_SHIFT if fine_step else COARSE_SHIFT
        self.code = code.copy()

    def clock(self, up=None):
        """One rising reference edge, with the captured decision or None."""
        lead = 0
        if up is not None:
            up = np.asarray(up, dtype=bool)
            reversal = self.stepped & (up != self.last_up)
            shift = np.where(reversal & (self.shift < self.last_shift), self.shift + 1, self.shift)
            size = UNIT >> shift
            self.value = np.where(up, np.minimum(self.value + size, self.top),
                                  np.maximum(self.value - size, 0))
            self.shift = shift
            self.last_up = up
            self.stepped[:] = True
            lead = np.where(up, LEAD_STEPS * size, -LEAD_STEPS * size)
        shown = np.clip(self.value + lead, 0, self.top)
        total = self.residue + (shown & (UNIT - 1))
        self.residue = total & (UNIT - 1)
        self.code = np.minimum((shown >> FRACTION_BITS) + (total >> FRACTION_BITS),
                               self.code_top)
        return self.code

    @property
    def lsb(self):
        return self.value / UNIT

    @property
    def step_lsb(self):
        return (UNIT >> self.shift) / UNIT
