from dataclasses import dataclass

import numpy as np

from .analysis import sequence_rms, tone_response
from .closed import ClosedLoop, LockError, settle
from .fit import CODE_TOP
from .linear import JITTER_HIGH_HZ, JITTER_LOW_HZ
from .logic import COARSE_STEP, RECENTRE_HIGH, RECENTRE_LOW, RESET_FINE_STEP

MODULATION_S = 5e-12
MODULATION_HZ = (0.2e6, 0.5e6, 0.8e6, 1.1e6, 1.4e6, 1.7e6, 2.0e6, 2.4e6, 2.8e6, 3.2e6, 3.6e6,
                 4.0e6, 4.5e6, 5.0e6, 5.5e6, 6.0e6, 7.0e6, 8.0e6)
SETTLE_CYCLES = 1500
MEASURE_CYCLES = 4096
RIPPLE_V = 20e-3
RIPPLE_HZ = 1e6
UNTRIMMED_GAIN = 16
END_ZONE = 8


@dataclass
class LoopFigures:
    freq: np.ndarray
    trimmed: np.ndarray
    untrimmed: np.ndarray
    sigma_v: float
    run_jitter_s: float
    limit_cycle_s: float
    ripple_pp_s: float
    step_lsb: float
    codes: np.ndarray
    state: tuple


def snapped(freqs, cycles, rate):
    """Modulation frequencies moved to a whole number of periods in the window."""
    resolution = rate / cycles
    return np.array([max(1, round(freq / resolution)) * resolution for freq in freqs])


def loop_figures(fit, ndiv, band, dac, gain, fine_step=RESET_FINE_STEP, seed=1, freqs=MODULATION_HZ,
                 settle_cycles=SETTLE_CYCLES, measure_cycles=MEASURE_CYCLES, dac_seed=None,
                 extra_current=0.0, dac_state=None):
    """The locked loop's phase transfer, noise and limit cycle from one batch of model runs.

    The trimmed loop and the loop at gain code 16 each run as pairs of copies
    with every noise source, one pair a modulation frequency. The two copies
    of a pair share one noise record and see 5 ps of sinusoidal reference
    phase modulation of opposite sign, so half their difference is the
    response to the modulation with the noise of the pair cancelled. Three
    more copies run the trimmed loop with noise and no modulation, and
    without noise, alone and with 20 mV of supply ripple at 1 MHz.

    dac_seed runs the loop on a seed's DAC table, and extra_current (A) is held
    into the control node of every copy, which moves the locked code;
    dac_state starts the lines at a state that a load does not give.
    """
    rate = fit.fref_hz
    freqs = snapped(freqs, measure_cycles, rate)
    count = freqs.size
    pairs = 2 * count
    batch = 2 * pairs + 3
    noisy, quiet, rippled = 2 * pairs, 2 * pairs + 1, 2 * pairs + 2
    gains = np.full(batch, gain)
    gains[pairs:2 * pairs] = UNTRIMMED_GAIN

    # copy 2k and 2k + 1 of each half are the pair at freqs[k]
    tone = np.tile(np.repeat(np.arange(count), 2), 2)
    sign = np.tile([1.0, -1.0], pairs)
    rows = np.concatenate([tone, [count, count + 1, count + 1]])
    loop = ClosedLoop(fit, ndiv, band, dac, gains, batch=batch, seed=seed, noise=True,
                      fine_step=fine_step, noise_cycles=settle_cycles + measure_cycles,
                      noise_rows=rows, dac_seed=dac_seed, dac_state=dac_state)
    engine = loop.engine
    engine.extra_current[:] = extra_current
    amplitude = np.zeros(batch)
    amplitude[:2 * pairs] = MODULATION_S * sign
    modulation = np.zeros(batch)
    modulation[:2 * pairs] = freqs[tone]
    engine.modulation = (amplitude, modulation)
    engine.noise_scale[[quiet, rippled]] = 0
    supply = np.zeros(batch)
    supply[rippled] = RIPPLE_V
    engine.supply = (supply, RIPPLE_HZ)

    checked = np.ones(batch, dtype=bool)
    checked[rippled] = False
    settle(loop, settle_cycles, checked=checked)
    start = engine.cycles
    record = loop.run(measure_cycles)
    if np.any(np.isnan(record.edge_error)):
        raise LockError("a divided edge is missing from a period of the measurement")
    codes = record.code
    if np.any(codes.min(axis=1) < END_ZONE) or np.any(codes.max(axis=1) > CODE_TOP - END_ZONE):
        raise LockError("the DAC code reached the end of its range")

    # output edge time: the error plus the reference edge's own offset
    output = record.edge_error + record.edge_offset
    difference = (output[0:2 * pairs:2] - output[1:2 * pairs:2]) / 2
    delay = np.exp(2j * np.pi * freqs[np.tile(np.arange(count), 2)] * start / rate)
    response = np.array([
        tone_response(difference[index], MODULATION_S, freqs[index % count], rate)
        for index in range(pairs)]) * delay

    return LoopFigures(
        freq=freqs,
        trimmed=response[:count],
        untrimmed=response[count:],
        sigma_v=float(np.std(record.comparator_input[noisy])),
        run_jitter_s=sequence_rms(output[noisy], rate, JITTER_LOW_HZ, JITTER_HIGH_HZ),
        limit_cycle_s=sequence_rms(output[quiet], rate, JITTER_LOW_HZ, JITTER_HIGH_HZ),
        ripple_pp_s=float(np.ptp(output[rippled])),
        step_lsb=float(loop.accumulator.step_lsb[noisy]),
        codes=codes,
        state=locked_state(record, quiet),
    )


def locked_state(record, copy):
    """Last coarse code of one copy over a run, and its mean tracking code while at that code."""
    coarse = record.coarse[copy]
    held = coarse == coarse[-1]
    return int(coarse[-1]), float(np.mean(record.track[copy][held]))


# lock placement and the re-centring run
PLACE_CYCLES = 1500
PLACE_WINDOW = 400
LOCK_WINDOW_S = 100e-12
COUNT_CYCLES = 64
COUNT_DIVIDE = 4
COUNT_MISS = 2
RECENTRE_START = RECENTRE_HIGH - 2
RAMP_CODES = 4
RAMP_CYCLES = 4000
RECOVER_CYCLES = 1500
SETTLED_CYCLES = 200


def lock_current(engine, ndiv, band, gain, state, share=0.5):
    """Extra control current (A) that puts the lock a share of the way across the cell above state.

    The v2i is taken at the output that the comparator's offset leaves at the
    amplifier, where the integral path settles.
    """
    coarse, track = state
    low, high = engine.frequency(band, ([coarse, coarse], [track, track + 1]))
    wanted = (1 - share) * low + share * high
    voltage = engine.fit.amp.gain * engine.offset / engine.fit.intdump.gain
    held = engine.v2i_current(gain, voltage) - engine.v2i_offset[16]
    return float((ndiv * engine.fit.fref_hz - wanted) / engine.kf[band] - held)


def nearest_band(engine, ndiv, state):
    """Band whose frequency at a DAC state is nearest the output frequency."""
    coarse, track = state
    column = engine.band_table[:, coarse, track]
    return int(np.argmin(np.abs(column - ndiv * engine.fit.fref_hz)))


def placed_lock(fit, ndiv, band, gain, state, dac_seed=None, fine_step=RESET_FINE_STEP):
    """Extra current that locks the loop without noise across the cell above state (coarse, track).

    The first guess comes from the band table; one correction by the mean
    tracking code of a settled run moves the lock onto the cell's middle.
    """
    coarse, track = state
    loop = ClosedLoop(fit, ndiv, band, COARSE_STEP * coarse + track, gain, noise=False,
                      fine_step=fine_step, dac_seed=dac_seed, dac_state=state)
    engine = loop.engine
    cell = engine.dac_table.track_a[track + 1] - engine.dac_table.track_a[track]
    extra = lock_current(engine, ndiv, band, gain, state)
    for _ in range(2):
        loop = ClosedLoop(fit, ndiv, band, COARSE_STEP * coarse + track, gain, noise=False,
                          fine_step=fine_step, dac_seed=dac_seed, dac_state=state)
        loop.engine.extra_current[:] = extra
        record = loop.run(PLACE_CYCLES)
        tail = slice(-PLACE_WINDOW, None)
        if np.any(record.coarse[0, tail] != coarse):
            raise LockError(f"the lock placed at coarse code {coarse} settled at another")
        mean = float(np.mean(record.track[0, tail]))
        extra = extra + (mean - (track + 0.5)) * cell
    if not track <= mean <= track + 1:
        raise LockError(f"the lock placed across tracking cell {track} settled at a mean code"
                        f" of {mean:.2f}")
    return extra


@dataclass
class Recentring:
    excursion_s: float
    lock_lost: bool
    recentred_at: int
    settled_s: float
    record: object


def count_misses(advance, ndiv, window=COUNT_CYCLES):
    """Distance of each whole window's count of ring cycles / 4 from its target, from the phase record."""
    phase = np.concatenate([[0.0], np.cumsum(advance)])
    ends = np.arange(0, advance.size + 1, window)
    counts = np.diff(np.floor(phase[ends] / COUNT_DIVIDE))
    return np.abs(counts - ndiv * window / COUNT_DIVIDE)


def lock_dropped(advance, codes, ndiv):
    """The lock detector's rule: two windows in a row miss by more than two counts, or the code
    reaches either end."""
    missed = count_misses(advance, ndiv) > COUNT_MISS
    twice = bool(np.any(missed[1:] & missed[:-1]))
    return twice or bool(np.any(codes <= 0) or np.any(codes >= CODE_TOP))


def recentring_run(fit, ndiv, band, gain, coarse, dac_seed=None, fine_step=RESET_FINE_STEP,
                   ramp_codes=RAMP_CODES, ramp_cycles=RAMP_CYCLES):
    """The loop without noise walked slowly across the upward re-centring from coarse to coarse + 1.

    The lock is placed two codes below the re-centring by a held extra control
    current, which then falls as a slow drift of the ring would, so the code
    walks up by ramp_codes over ramp_cycles. The excursion is the largest
    distance of the divided edge from its mean over the settled cycles before
    the ramp, from the re-centring to the end of the run.
    """
    state = (coarse, RECENTRE_START)
    extra = placed_lock(fit, ndiv, band, gain, state, dac_seed, fine_step)
    loop = ClosedLoop(fit, ndiv, band, COARSE_STEP * coarse + RECENTRE_START, gain, noise=False,
                      fine_step=fine_step, dac_seed=dac_seed, dac_state=state)
    engine = loop.engine
    engine.extra_current[:] = extra
    settle(loop, SETTLE_CYCLES)
    before = loop.run(SETTLED_CYCLES)
    if np.any(before.coarse[0] != coarse):
        raise LockError(f"the lock placed below the re-centring from coarse code {coarse} settled"
                        " at another coarse code")
    table = engine.dac_table
    cell = (table.track_a[-1] - table.track_a[0]) / (table.track_a.size - 1)
    engine.extra_current[:] = extra + engine.cycles * ramp_codes * cell / ramp_cycles
    engine.extra_slope[:] = -ramp_codes * cell / ramp_cycles
    ramp = loop.run(ramp_cycles)
    engine.extra_current[:] = extra - ramp_codes * cell
    engine.extra_slope[:] = 0.0
    after = loop.run(RECOVER_CYCLES)

    coarse_codes = np.concatenate([ramp.coarse[0], after.coarse[0]])
    moved = np.flatnonzero(coarse_codes != coarse)
    if moved.size == 0 or coarse_codes[moved[0]] != coarse + 1:
        raise LockError(f"the drift did not re-centre from coarse code {coarse} to {coarse + 1}")
    edges = np.concatenate([ramp.edge_error[0], after.edge_error[0]])
    if np.any(np.isnan(edges)) or np.any(np.isnan(before.edge_error)):
        raise LockError("a divided edge is missing from a period of the re-centring run")
    settled = float(np.mean(before.edge_error[0]))
    excursion = float(np.max(np.abs(edges[moved[0]:] - settled)))
    advance = np.concatenate([before.advance[0], ramp.advance[0], after.advance[0]])
    codes = np.concatenate([before.code[0], ramp.code[0], after.code[0]])
    lost = lock_dropped(advance, codes, ndiv) or excursion > LOCK_WINDOW_S
    return Recentring(excursion, lost, int(moved[0]), settled, (before, ramp, after))


def dithered_cell(table):
    """Tracking cell with the largest step among those the locked loop dithers across.

    The logic keeps the tracking code within [RECENTRE_LOW, RECENTRE_HIGH], so the
    cells it switches in lock are RECENTRE_LOW to RECENTRE_HIGH - 1.
    """
    steps = table.track_steps_lsb()[RECENTRE_LOW:RECENTRE_HIGH]
    return RECENTRE_LOW + int(np.argmax(steps))


def loop_figures_across(fit, ndiv, band, gain, state, dac_seed=None, fine_step=RESET_FINE_STEP):
    """loop_figures with the lock placed across the tracking cell above state by a held extra current."""
    extra = placed_lock(fit, ndiv, band, gain, state, dac_seed, fine_step)
    coarse, track = state
    result = loop_figures(fit, ndiv, band, COARSE_STEP * coarse + track, gain, fine_step=fine_step,
                          dac_seed=dac_seed, extra_current=extra, dac_state=state)
    return result, extra
