import numpy as np

from .base import MeasureError, waveform


def crossings(time, value, threshold, edge="rise", hysteresis=0.0):
    """Times (s) at which the waveform crosses threshold on a rising or falling edge.

    A crossing is counted when the signal moves from below threshold - hysteresis
    to above threshold + hysteresis (or the reverse for "fall"). It is timed at
    the last threshold crossing before that, by linear interpolation.
    """
    time, value = waveform(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not np.isfinite(threshold) or not np.isfinite(hysteresis) or hysteresis < 0:
        raise MeasureError(f"bad threshold {threshold} or hysteresis {hysteresis}")

    # a falling edge of v is a rising edge of -v
    if edge == "fall":
        value, threshold = -value, -threshold

    # schmitt state, held while inside the band
    level = np.where(value > threshold + hysteresis, 1, np.where(value < threshold - hysteresis, -1, 0))
    last = np.maximum.accumulate(np.where(level != 0, np.arange(level.size), 0))
    state = level[last]
    confirmed = np.flatnonzero((state[:-1] == -1) & (state[1:] == 1)) + 1

    # time at the last threshold crossing before each confirmation
    upward = np.flatnonzero((value[:-1] < threshold) & (value[1:] >= threshold)) + 1
    after = upward[np.searchsorted(upward, confirmed, side="right") - 1]
    before = after - 1
    fraction = (threshold - value[before]) / (value[after] - value[before])
    return time[before] + fraction * (time[after] - time[before])
