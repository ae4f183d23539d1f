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


# The DAC's two parts: coarse steps of 32 LSB on six lines, and a tracking part
# of 64 one-LSB cells switched as a thermometer code. A load puts the tracking
# code in its middle half. A re-centring waits until the code is within 8 cells
# of either end and then moves it back by 32, into the middle half, so the
# code must walk 17 codes back before it re-centres again: more than the
# largest coarse step error, which would otherwise re-centre it to and fro.
COARSE_STEP = 32
COARSE_TOP = 63
TRACK_CELLS = 64
TRACK_LOW = 16
RECENTRE_LOW = 8
RECENTRE_HIGH = 56


def load_split(code):
    """Coarse and tracking codes of a loaded code: the tracking code lands in [16, 48) where it can."""
    code = np.asarray(code, dtype=np.int64)
    coarse = np.clip((code - TRACK_LOW) // COARSE_STEP, 0, COARSE_TOP)
    return coarse, code - COARSE_STEP * coarse


class DacLines:
    """The logic's split of the integral code into the DAC's lines, one copy a batch element.

    The code is always coarse * 32 + track. On each edge the tracking code
    follows the code at the coarse code held; when it leaves [8, 56] the
    coarse code moves one step towards it and the tracking code moves back by
    32, which leaves the sum unchanged. A code beyond the tracking part's
    reach (a load) is split afresh.
    """

    def __init__(self, code, batch=1):
        code = np.broadcast_to(np.asarray(code, dtype=np.int64), (batch,))
        self.coarse, self.track = load_split(code)

    def follow(self, code):
        """One rising edge with the new code; returns (coarse, track)."""
        code = np.broadcast_to(np.asarray(code, dtype=np.int64), self.coarse.shape)
        track = code - COARSE_STEP * self.coarse
        coarse = self.coarse + ((track > RECENTRE_HIGH) & (self.coarse < COARSE_TOP))
        coarse = coarse - ((track < RECENTRE_LOW) & (self.coarse > 0))
        track = code - COARSE_STEP * coarse
        far = (track < 0) | (track > TRACK_CELLS)
        split_coarse, split_track = load_split(code)
        self.coarse = np.where(far, split_coarse, coarse)
        self.track = np.where(far, split_track, track)
        return self.coarse.copy(), self.track.copy()

    def start(self, state):
        """Starts from a state the lines can reach by following, such as (29, 54), which no load gives."""
        coarse, track = (np.broadcast_to(np.asarray(value, dtype=np.int64), self.coarse.shape)
                         for value in state)
        code = COARSE_STEP * self.coarse + self.track
        if np.any(COARSE_STEP * coarse + track != code):
            raise ValueError("a DAC state must split the code the lines hold")
        if np.any((coarse < 0) | (coarse > COARSE_TOP) | (track < 0) | (track > TRACK_CELLS)):
            raise ValueError("a DAC state outside the coarse and tracking ranges")
        self.coarse, self.track = coarse.copy(), track.copy()

    def load(self, code):
        code = np.broadcast_to(np.asarray(code, dtype=np.int64), self.coarse.shape)
        self.coarse, self.track = load_split(code)
        return self.coarse.copy(), self.track.copy()
