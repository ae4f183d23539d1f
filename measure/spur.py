import numpy as np

from .base import MeasureError, ascending

SPUR_FLOOR_DBC = -200.0


def hann_weights(times, start, stop):
    """Hann window over [start, stop) at each time."""
    return np.sin(np.pi * (times - start) / (stop - start)) ** 2


def spur_dbc(edges, offset, start, stop, tolerance=0.01):
    """Phase-modulation sideband (dBc) at offset (Hz) from the output clock's rising edges (s).

    The edges in [start, stop) are fitted by a uniform period plus a tone at
    the offset, by least squares with Hann weights. The tone's amplitude, as
    phase of the output clock, is beta (rad), and the result is
    20 log10(beta / 2), never below SPUR_FLOOR_DBC.
    """
    if not offset > 0 or not stop > start:
        raise MeasureError(f"bad offset {offset} Hz or window {start}..{stop} s")
    periods = (stop - start) * offset
    whole = round(periods)
    if whole < 2:
        raise MeasureError(f"window holds {periods:.3f} periods of {offset / 1e6:g} MHz, at least 2 needed")
    if abs(periods - whole) > tolerance:
        raise MeasureError(f"window holds {periods:.4f} periods of {offset / 1e6:g} MHz, not a whole number")

    times = ascending(edges, "clock edges")
    times = times[(times >= start) & (times < stop)]
    if times.size < 4 * whole:
        raise MeasureError(f"{times.size} clock edges for {whole} periods of {offset / 1e6:g} MHz, too few")

    # line and tone fitted together, because over a finite window a line fitted
    # alone absorbs part of the tone's sine and reads the spur low; the Hann
    # weights keep a decaying start error out of the tone
    count = np.arange(times.size)
    angle = 2 * np.pi * offset * times
    basis = np.column_stack([np.ones(times.size), count, np.cos(angle), np.sin(angle)])
    root = np.sqrt(hann_weights(times, start, stop))
    coefficients, *_ = np.linalg.lstsq(basis * root[:, None], (times - times[0]) * root, rcond=None)
    period = coefficients[1]
    if not period > 0:
        raise MeasureError("clock edges give no positive period")
    beta = 2 * np.pi * np.hypot(coefficients[2], coefficients[3]) / period
    if beta == 0:
        return SPUR_FLOOR_DBC
    return float(max(20 * np.log10(beta / 2), SPUR_FLOOR_DBC))
