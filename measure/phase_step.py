import numpy as np

from .base import MeasureError, ascending

MIN_EDGES = 8


def _line(index, edges, name):
    """Offset and period of edges against their index, with an alternating term for edges
    that differ between even and odd cycles (a divide-by-2 load toggling on the output)."""
    if edges.size < MIN_EDGES:
        raise MeasureError(f"{name}: {edges.size} edges, at least {MIN_EDGES} needed")
    basis = np.column_stack([np.ones(edges.size), index, (-1.0) ** index])
    scale = np.median(np.diff(edges))
    (offset, period, _), *_ = np.linalg.lstsq(basis, (edges - edges[0]) / scale, rcond=None)
    if period <= 0:
        raise MeasureError(f"{name}: edges do not advance")
    return edges[0] + offset * scale, period * scale


def phase_step_ps(edges, event, settle, window):
    """Phase step (ps) of an oscillator at an event, from its rising edges (s).

    The reference runs at the period fitted over `window` before the event until
    the event, and at the period fitted over `window` from `settle` after the
    event on. The result is how far the settled edges lie ahead of that
    reference, as time at the settled period: positive when the oscillator
    gained phase. A clean frequency step reads zero, and a transient reads the
    phase it left behind.
    """
    edges = ascending(edges, "edges", minimum=2 * MIN_EDGES)
    for name, value in (("event", event), ("settle", settle), ("window", window)):
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"{name} must be a finite time of at least 0, not {value}")
    if window <= 0:
        raise MeasureError("window must be longer than 0")

    if edges[-1] < event + settle + window:
        raise MeasureError(f"edges end at {edges[-1]:.4g} s, before the settled window ends at "
                           f"{event + settle + window:.4g} s")
    if edges[0] > event - window:
        raise MeasureError(f"edges start at {edges[0]:.4g} s, after the window before the event opens")
    edges = edges[(edges >= event - window) & (edges <= event + settle + window)]

    # every period within a third of the median, so no edge is missing or doubled
    periods = np.diff(edges)
    median = np.median(periods)
    if median <= 0 or np.any(np.abs(periods / median - 1) > 1 / 3):
        worst = periods[np.argmax(np.abs(periods / median - 1))]
        raise MeasureError(f"a period of {worst * 1e12:.1f} ps against a median of {median * 1e12:.1f} ps: "
                           "an edge is missing or doubled")

    index = np.arange(edges.size)
    before = (edges >= event - window) & (edges < event)
    after = (edges >= event + settle) & (edges <= event + settle + window)
    offset_before, period_before = _line(index[before], edges[before], "window before the event")
    offset_after, period_after = _line(index[after], edges[after], "settled window")

    # cycles of the reference at the event, and of the settled edges extrapolated back to it
    cycles_reference = (event - offset_before) / period_before
    cycles_settled = (event - offset_after) / period_after
    return (cycles_settled - cycles_reference) * period_after * 1e12
