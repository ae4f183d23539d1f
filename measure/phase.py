import numpy as np

from .base import MeasureError, ascending, samples


def edges_from_phase(time, cycles):
    """Times (s) at which a continuous phase, in cycles, passes each whole number.

    The phase must rise at every sample, as an oscillator's does; between
    samples it is taken as linear.
    """
    time = ascending(time, "phase time", minimum=2)
    phase = samples(cycles, "phase", minimum=2)
    if phase.size != time.size:
        raise MeasureError(f"{phase.size} phase samples for {time.size} times")
    if np.any(np.diff(phase) <= 0):
        raise MeasureError("phase does not rise at every sample")
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    if whole.size < 2:
        raise MeasureError(f"phase spans {phase[-1] - phase[0]:.3f} cycles, too few for two edges")
    return np.interp(whole, phase, time)


def counts_per_period(fast_edges, slow_edges):
    """Number of fast edges in each period [t_k, t_k+1) of the slow clock's edges."""
    fast = ascending(fast_edges, "fast clock edges")
    slow = ascending(slow_edges, "slow clock edges", minimum=2)
    below = np.searchsorted(fast, slow, side="left")
    return np.diff(below)
