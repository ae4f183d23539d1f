import argparse
import sys

import numpy as np

from .closed import ClosedLoop
from .fit import load_fit
from .logic import FINE_SHIFT, load_split

SETTLE_CYCLES = 3000
RUN_CYCLES = 400
OFFSETS_LSB = (-5.0, -3.5, -2.0, 2.0, 3.5, 5.0)
START_ERRORS = (-1e-9, 1e-9)


def settled_value(fit, ndiv, band, dac, gain, dac_seed=None):
    """Accumulator value (LSB) that the loop without noise settles at from the given codes."""
    loop = ClosedLoop(fit, ndiv, band, dac, gain, noise=False, dac_seed=dac_seed)
    loop.run(SETTLE_CYCLES)
    return float(loop.accumulator.lsb[0])


def closing_decisions(fit, ndiv, band, dacs, gain, start_errors, cycles=RUN_CYCLES, fine=False,
                      offset_run=None, dac_seed=None):
    """Decisions of the loop without noise closed at each DAC code with its divided edge the
    matching start error (s) from quadrature, negative when early, one row a copy.

    With fine the accumulator starts at its last step, as if the decisions had
    already changed sign six times.
    """
    dacs = np.asarray(dacs, dtype=np.int64)
    start_errors = np.broadcast_to(np.asarray(start_errors, dtype=float), dacs.shape)
    loop = ClosedLoop(fit, ndiv, band, dacs, gain, batch=dacs.size, noise=False,
                      offset_run=offset_run, dac_seed=dac_seed)
    engine = loop.engine
    engine.phase = engine.phase - start_errors * engine.frequency(band, load_split(dacs))
    if fine:
        loop.accumulator.shift[:] = FINE_SHIFT
        loop.accumulator.stepped[:] = True
    return loop.run(cycles).cmp.astype(int)


def main(argv=None):
    from benches.closed_loop import BALANCE_SPAN, LOCK_CYCLES, balanced_from, fine_step_cycle
    from benches.whole_loop import EARLIEST_WINDOW, LATEST_WINDOW
    from measure import MeasureError

    parser = argparse.ArgumentParser(description="cycles until the integral path settles after closing")
    parser.add_argument("fit")
    parser.add_argument("codes", help="band,dac,gain at N = 24")
    parser.add_argument("--ndiv", type=int, default=24)
    parser.add_argument("--fine", action="store_true", help="start at the last step")
    args = parser.parse_args(argv)
    fit = load_fit(args.fit)
    band, dac, gain = (int(value) for value in args.codes.split(","))
    settled = settled_value(fit, args.ndiv, band, dac, gain)
    engine = ClosedLoop(fit, args.ndiv, band, dac, gain, noise=False).engine
    lsb_hz = float(np.diff(engine.frequency(band, load_split([dac - 8, dac + 8])))[0]) / 16
    print(f"settled_lsb = {settled:.3f}")
    print(f"lsb_mhz = {lsb_hz / 1e6:.4f}")

    pairs = [(offset, error) for offset in OFFSETS_LSB for error in START_ERRORS]
    dacs = [int(round(settled + offset)) for offset, _ in pairs]
    decisions = closing_decisions(fit, args.ndiv, band, dacs, gain, [error for _, error in pairs],
                                  fine=args.fine)
    for code, (_, error), row in zip(dacs, pairs, decisions):
        try:
            opened = balanced_from(row[:LATEST_WINDOW + LOCK_CYCLES + BALANCE_SPAN], EARLIEST_WINDOW)
        except MeasureError:
            opened = None
        line = (f"preset {(code - settled) * lsb_hz / 1e6:+.2f} MHz ({code - settled:+.2f} LSB), "
                f"start {error * 1e9:+.0f} ns: up share "
                f"{100 * row[EARLIEST_WINDOW:EARLIEST_WINDOW + LOCK_CYCLES].mean():.0f} % at cycle "
                f"{EARLIEST_WINDOW}, window opens at {opened}")
        if not args.fine:
            line += f", step at 1/64 LSB from {fine_step_cycle(row)}"
        print(line)


if __name__ == "__main__":
    sys.exit(main())
