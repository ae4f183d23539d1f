from dataclasses import dataclass

import numpy as np

from .analysis import sequence_rms, tone_response
from .closed import ClosedLoop, LockError, settle
from .linear import JITTER_HIGH_HZ, JITTER_LOW_HZ
from .logic import RESET_FINE_STEP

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


def snapped(freqs, cycles, rate):
    """Modulation frequencies moved to a whole number of periods in the window."""
    resolution = rate / cycles
    return np.array([max(1, round(freq / resolution)) * resolution for freq in freqs])


def loop_figures(fit, ndiv, band, dac, gain, fine_step=RESET_FINE_STEP, seed=1, freqs=MODULATION_HZ,
                 settle_cycles=SETTLE_CYCLES, measure_cycles=MEASURE_CYCLES):
    """The locked loop's phase transfer, noise and limit cycle from one batch of model runs.

    The trimmed loop and the loop at gain code 16 each run as pairs of copies
    with every noise source, one pair a modulation frequency. The two copies
    of a pair share one noise record and see 5 ps of sinusoidal reference
    phase modulation of opposite sign, so half their difference is the
    response to the modulation with the noise of the pair cancelled. Three
    more copies run the trimmed loop with noise and no modulation, and
    without noise, alone and with 20 mV of supply ripple at 1 MHz.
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
                      noise_rows=rows)
    engine = loop.engine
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
    if np.any(codes.min(axis=1) < END_ZONE) or np.any(codes.max(axis=1) > engine.dac_top - END_ZONE):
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
    )
