import numpy as np

from .base import MeasureError, ascending


def phase_errors(ref_edges, div_edges, period, start=0.0, stop=np.inf):
    """Reference edge times and quadrature errors e = t_div - t_ref - period/4 (s).

    Every reference edge whose whole cycle lies in [start, stop] is paired with
    the first divided edge at or after it, which must come within one period.
    A divided edge later than quadrature gives a positive error.
    """
    ref = ascending(ref_edges, "reference edges")
    div = ascending(div_edges, "divided edges")
    if not period > 0:
        raise MeasureError(f"reference period must be positive, not {period}")

    ref = ref[(ref >= start) & (ref + period <= stop)]
    index = np.searchsorted(div, ref, side="left")
    missing = index >= div.size
    missing[~missing] = div[index[~missing]] >= ref[~missing] + period
    if np.any(missing):
        first = ref[np.argmax(missing)]
        raise MeasureError(f"no divided edge within one period of the reference edge at {first * 1e9:.3f} ns")
    return ref, div[index] - ref - period / 4


def _window(ref_edges, div_edges, period, stop, cycles, start=0.0):
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles}")
    times, errors = phase_errors(ref_edges, div_edges, period, start, stop)
    if times.size < cycles:
        raise MeasureError(f"{times.size} reference cycles before {stop * 1e9:.3f} ns, {int(cycles)} asked")
    return times, errors, errors[-int(cycles):]


def lock_error_ps(ref_edges, div_edges, period, stop, cycles):
    """Largest deviation (ps) of e from its mean over the last cycles before stop."""
    _, _, window = _window(ref_edges, div_edges, period, stop, cycles)
    return float(np.max(np.abs(window - window.mean())) * 1e12)


def quadrature_offset_ps(ref_edges, div_edges, period, stop, cycles):
    """Mean of e (ps) over the last cycles before stop; positive when the divided clock lags."""
    _, _, window = _window(ref_edges, div_edges, period, stop, cycles)
    return float(window.mean() * 1e12)


def settle_ns(ref_edges, div_edges, period, stop, cycles, band, start=0.0):
    """Time (ns, from start) after which e stays within band (s) of its final value.

    The final value is the mean of e over the last cycles before stop.
    """
    if not band > 0:
        raise MeasureError(f"settling band must be positive, not {band}")
    times, errors, window = _window(ref_edges, div_edges, period, stop, cycles, start)
    outside = np.flatnonzero(np.abs(errors - window.mean()) > band)
    if outside.size == 0:
        return float((times[0] - start) * 1e9)
    if outside[-1] == times.size - 1:
        raise MeasureError(f"phase error outside the band at {times[-1] * 1e9:.3f} ns, not settled before stop")
    return float((times[outside[-1] + 1] - start) * 1e9)


def settled_lock_window_ns(ref_edges, div_edges, period, closing, window_start, cycles, band):
    """Settling time (ns) from the closing edge, checked to end before the lock window.

    The final value is the mean error over the cycles-long lock window that
    starts at the reference edge window_start, and the error is followed up to
    the window's end.
    """
    stop = window_start + (cycles + 0.25) * period
    settle = settle_ns(ref_edges, div_edges, period, stop, cycles, band, start=closing)
    if settle > (window_start - closing) * 1e9 + 1e-3:
        raise MeasureError(f"phase error settles {settle:.1f} ns after the closing edge, "
                           f"after the lock window starts at {(window_start - closing) * 1e9:.1f} ns")
    return settle
