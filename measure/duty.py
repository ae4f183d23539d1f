import numpy as np

from .base import MeasureError, ascending


def duty_percent(rising, falling, start=-np.inf, stop=np.inf):
    """Duty cycle (%) over the whole periods between the first and last rising edge in [start, stop]."""
    rise = ascending(rising, "rising edges")
    fall = ascending(falling, "falling edges")
    rise = rise[(rise >= start) & (rise <= stop)]
    if rise.size < 2:
        raise MeasureError(f"{rise.size} rising edges in the window, at least 2 needed for a whole period")

    # exactly one falling edge inside every period
    first = np.searchsorted(fall, rise[:-1], side="right")
    count = np.searchsorted(fall, rise[1:], side="left") - first
    if np.any(count != 1):
        bad = np.argmax(count != 1)
        raise MeasureError(f"period starting at {rise[bad] * 1e9:.3f} ns has {count[bad]} falling edges")

    high = fall[first] - rise[:-1]
    return float(100 * high.sum() / (rise[-1] - rise[0]))


def worst_duty(duties):
    """The (name, duty %) furthest from 50 % in a mapping of name to duty cycle.

    Ties go to the name that sorts first, so the order of the mapping never matters.
    """
    if not duties:
        raise MeasureError("no duty cycles to compare")
    for name, duty in duties.items():
        if not np.isfinite(duty):
            raise MeasureError(f"duty cycle of {name} is {duty}")
    name, duty = max(sorted(duties.items()), key=lambda item: abs(item[1] - 50))
    return name, float(duty)
