from dataclasses import dataclass

import numpy as np

from .logic import Accumulator, DacLines, RESET_FINE_STEP
from .plant import Engine, SOURCES

BEFORE = 20


class LockError(Exception):
    pass


@dataclass
class Record:
    edge_error: np.ndarray
    error_end: np.ndarray
    cmp: np.ndarray
    code: np.ndarray
    comparator_input: np.ndarray
    f_vco: np.ndarray
    edge_offset: np.ndarray
    coarse: np.ndarray
    track: np.ndarray
    advance: np.ndarray


class ClosedLoop:
    """The engine closed through the logic's integral path, from given codes.

    The comparator decides at the rising edge that ends a period, the logic
    captures the decision on the next falling edge, and the accumulator's code
    and the DAC lines split from it move on the rising edge after that. The
    code starts as a load.
    """

    def __init__(self, fit, ndiv, band, dac, gain, batch=1, seed=1, noise=True,
                 sources=SOURCES, fine_step=RESET_FINE_STEP, offset_run=None, noise_cycles=4096,
                 substeps=None, noise_rows=None, dac_seed=None, dac_state=None):
        options = {} if substeps is None else {"substeps": substeps}
        self.engine = Engine(fit, ndiv, batch, seed, noise, sources, offset_run,
                             noise_cycles=noise_cycles, noise_rows=noise_rows, dac_seed=dac_seed,
                             **options)
        self.accumulator = Accumulator(dac, batch, fine_step)
        self.lines = DacLines(self.accumulator.code, batch)
        # a loop started at a given DAC state starts as if locked there, on the
        # last step, so that acquisition does not carry it across a re-centring
        if dac_state is not None:
            self.lines.start(dac_state)
            self.accumulator.shift[:] = self.accumulator.last_shift
            self.accumulator.stepped[:] = True
        self.band = band
        self.gain = gain
        self.code = self.accumulator.code.copy()
        self.state = (self.lines.coarse.copy(), self.lines.track.copy())
        self.pending = None

    def run(self, cycles):
        batch = self.engine.batch
        names = ("edge_error", "error_end", "cmp", "code", "comparator_input", "f_vco",
                 "edge_offset", "coarse", "track", "advance")
        store = {name: np.empty((batch, cycles)) for name in names}
        for index in range(cycles):
            out = self.engine.step(self.band, self.state, self.gain, False, 0)
            store["code"][:, index] = self.code
            store["coarse"][:, index], store["track"][:, index] = self.state
            self.code = self.accumulator.clock(self.pending).copy()
            self.state = self.lines.follow(self.code)
            self.pending = out["cmp"]
            for name in ("edge_error", "error_end", "cmp", "comparator_input", "edge_offset"):
                store[name][:, index] = out[name]
            store["f_vco"][:, index] = out["f_vco"]
            store["advance"][:, index] = out["f_vco"] * out["length"]
        return Record(**store)


def settle(loop, cycles, window=64, limit=100e-12, checked=None):
    """Runs the loop and checks that it has locked over its last window.

    A copy that has no divided edge in some period of the window, or one
    farther than a quarter period from quadrature, has not locked. A checked
    copy (every copy by default) whose divided edge still moves by more than
    limit either way over the window has not locked either.
    """
    record = loop.run(cycles)
    tail = record.edge_error[:, -window:]
    if np.any(np.isnan(tail)):
        raise LockError("a divided edge is missing from a period of the last window")
    if np.any(np.abs(tail) > loop.engine.period / 4):
        raise LockError("a divided edge is a quarter period or more from quadrature")
    spread = np.max(tail, axis=1) - np.min(tail, axis=1)
    if checked is not None:
        spread = np.where(checked, spread, 0.0)
    if np.any(spread > 2 * limit):
        worst = int(np.argmax(spread))
        raise LockError(f"copy {worst}: divided edge moves {spread[worst] * 1e12:.0f} ps over the"
                        f" last {window} cycles")
    return record


def step_response(fit, ndiv, band, dac, gain, step_s=1e-9, cycles=30, settle_cycles=1500,
                  fine_step=RESET_FINE_STEP, offset_run=None, dac_seed=None):
    """Divided-edge error of each cycle after a reference phase step (s).

    The loop starts at the given codes without noise, settles, and the step
    delays every reference edge from the next one on. Each error is taken
    relative to the mean error over the 20 cycles before the step, so a step
    of +1 ns starts near -1 ns.
    """
    loop = ClosedLoop(fit, ndiv, band, dac, gain, noise=False, fine_step=fine_step,
                      offset_run=offset_run, dac_seed=dac_seed)
    before = np.mean(settle(loop, settle_cycles).edge_error[0, -BEFORE:])

    # the period now running started on the last edge before the step
    loop.engine.shift = loop.engine.shift + step_s
    after = loop.run(cycles + 1).edge_error[0, 1:]
    if np.any(np.isnan(after)):
        raise LockError("a divided edge is missing after the step")
    return after - before
