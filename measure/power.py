import numpy as np

from .base import MeasureError, waveform


def average_current(time, current, start, stop):
    """Mean of a current waveform (A) over [start, stop] (s), trapezoid on the simulator's own steps."""
    time, current = waveform(time, current, "current")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start}..{stop} s is empty or outside the data {time[0]}..{time[-1]} s")

    inside = (time > start) & (time < stop)
    edges = np.array([start, stop])
    points = np.concatenate([edges[:1], time[inside], edges[1:]])
    values = np.concatenate([np.interp(edges[:1], time, current), current[inside], np.interp(edges[1:], time, current)])
    return float(np.trapezoid(values, points) / (stop - start))


def average_power_mw(time, current, vdd, start, stop):
    """Average power (mW) drawn from a supply of vdd volts.

    The current is the one drawn from the supply. For a source written
    `vdd vdd 0 ...`, ngspice's i(vdd) is negative, so pass -i(vdd).
    """
    power = average_current(time, current, start, stop) * vdd * 1e3
    if power < 0:
        raise MeasureError(f"average power {power:.4g} mW is negative: the current sign is likely reversed")
    return power


def block_power_mw(time, currents, vdd, start, stop):
    """Average power (mW) of each block from a mapping of name to supply current, and their total."""
    if not currents:
        raise MeasureError("no supply currents given")
    powers = {}
    for name, current in currents.items():
        try:
            powers[name] = average_power_mw(time, current, vdd, start, stop)
        except MeasureError as exc:
            raise MeasureError(f"{name}: {exc}") from None
    return powers, sum(powers.values())
