"""Time of the closing edge of a transistor run, called by ngspice while the run is paused."""

import sys
import time
from pathlib import Path

import numpy as np

from measure import MeasureError, read_wrdata

from .closed_loop import CLOSING_EDGE, CLOSING_SHIFT, edges_of
from .deck import TREF

PERIODS = 4
POLL_S = 1.0


def closing_edge(divided, reference, first, wanted):
    """The closing edge's time that puts the divided edge nearest quadrature of it at wanted (s).

    Quadrature and the error are taken at the reference buffer's output, as in
    every other run, so the buffer's delay is measured on the edges before
    the pause, whose pin edges lie whole periods after first. The divided
    clock's next edges are extrapolated from the mean of its last periods. The
    closing edge moves from its nominal time, CLOSING_EDGE - 1 periods after
    first, by a shift inside CLOSING_SHIFT periods. The time is the middle of
    the pin's rising edge, and the run shapes the edge around it from the
    reference's one definition.
    """
    divided = np.asarray(divided, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if divided.size < PERIODS + 1 or reference.size < PERIODS:
        raise MeasureError(f"{divided.size} divided and {reference.size} reference edges before the pause, "
                           f"{PERIODS + 1} and {PERIODS} needed")
    periods = np.diff(divided[-(PERIODS + 1):])
    period = periods.mean()
    if not 0.5 * TREF < period < 1.5 * TREF:
        raise MeasureError(f"the divided clock runs at a period of {period * 1e9:.3f} ns, not near the reference's")
    lags = reference - first
    lags = lags - np.round(lags / TREF) * TREF
    if np.ptp(lags) > 0.05 * TREF or not 0 <= lags.mean() < 0.25 * TREF:
        raise MeasureError("the reference buffer's edges do not follow the reference pin's")
    delay = float(lags.mean())

    nominal = first + (CLOSING_EDGE - 1) * TREF
    low, high = CLOSING_SHIFT
    for step in range(1, 4):
        shift = divided[-1] + step * period - TREF / 4 - wanted - delay - nominal
        if low * TREF < shift <= high * TREF:
            return nominal + shift
    raise MeasureError("no divided edge within reach of the closing edge")


def lock_point(path):
    """The lock point (s) that the settling run writes, waited for; a failed settling run fails here."""
    path = Path(path)
    failed = path.with_suffix(".failed")
    while not path.is_file():
        if failed.is_file():
            raise MeasureError(f"the settling run failed: {failed.read_text().strip()}")
        time.sleep(POLL_S)
    return float(path.read_text())


def write_raw(path, name, value):
    """One value as an ngspice ASCII raw file, which the paused run loads."""
    Path(path).write_text(f"Title: closing\nDate: -\nPlotname: closing\nFlags: real\nNo. Variables: 1\n"
                          f"No. Points: 1\nVariables:\n\t0\t{name}\tnotype\nValues:\n 0\t{value:.12e}\n")


def main(argv):
    edges, raw, lock_file, first, wanted, vdd = argv

    # a negative time tells the paused run to stop with an error
    try:
        wave = read_wrdata(edges, single_scale=True)
        closing = closing_edge(edges_of(wave, "xtop.div", float(vdd)), edges_of(wave, "refo", float(vdd)),
                               float(first), lock_point(lock_file) + float(wanted))
    except (MeasureError, ValueError) as error:
        write_raw(raw, "closing", -1.0)
        print(f"closing: {error}")
        return 1
    write_raw(raw, "closing", closing)
    print(f"closing: edge at {closing * 1e9:.6f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
