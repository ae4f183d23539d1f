import math

import numpy as np

HALF_POWER = 1 / math.sqrt(2)


class AnalysisError(Exception):
    pass


def closed_loop(open_loop):
    """Phase transfer from reference to output of a unity-feedback loop."""
    open_loop = np.asarray(open_loop)
    return open_loop / (1 + open_loop)


def pole_loop(freq, crossover_hz, poles_hz=()):
    """Open-loop gain K/s with real poles, K/2pi = crossover_hz."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    gain = 2 * np.pi * crossover_hz / s
    for pole in poles_hz:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def bandwidth_hz(freq, magnitude):
    """Closed-loop -3 dB frequency from sampled magnitudes of the phase transfer.

    The low-frequency gain of the phase transfer is one. The bandwidth is the
    first frequency above the largest magnitude at which the transfer falls
    below 1/sqrt(2), interpolated in log frequency and dB.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    if freq.size != magnitude.size or freq.size < 2:
        raise AnalysisError("bandwidth: frequencies and magnitudes must pair, two at least")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(magnitude)):
        raise AnalysisError("bandwidth: frequencies must ascend and magnitudes be finite")
    peak = int(np.argmax(magnitude))
    below = np.flatnonzero(magnitude[peak:] < HALF_POWER)
    if below.size == 0:
        raise AnalysisError(f"bandwidth: the transfer stays above -3 dB up to {freq[-1]:.4g} Hz")
    index = peak + below[0]
    if index == 0:
        raise AnalysisError(f"bandwidth: the transfer is below -3 dB at {freq[0]:.4g} Hz already")
    low, high = index - 1, index
    level = 20 * np.log10(magnitude[[low, high]])
    share = (20 * np.log10(HALF_POWER) - level[0]) / (level[1] - level[0])
    return float(np.exp(np.log(freq[low]) + share * np.log(freq[high] / freq[low])))


def peaking_db(magnitude):
    """Largest magnitude of the phase transfer in dB, zero when it never exceeds one."""
    magnitude = np.abs(np.asarray(magnitude))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise AnalysisError("peaking: no finite magnitudes")
    return max(0.0, float(20 * np.log10(np.max(magnitude))))


def log_grid(f_low, f_high, points=4000):
    return np.logspace(np.log10(f_low), np.log10(f_high), points)


def integrated_rms(freq, density, f_low, f_high):
    """Square root of a one-sided density integrated from f_low to f_high (trapezoid)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size != density.size or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise AnalysisError("integral: frequencies must ascend and pair with the density")
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise AnalysisError(f"integral: density given from {freq[0]:.4g} to {freq[-1]:.4g} Hz,"
                            f" {f_low:.4g} to {f_high:.4g} Hz needed")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise AnalysisError("integral: density must be finite and not negative")
    grid = np.unique(np.concatenate([[f_low, f_high], freq[(freq > f_low) & (freq < f_high)]]))
    values = np.interp(grid, freq, density)
    return float(math.sqrt(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))


def sequence_rms(values, rate, f_low, f_high):
    """RMS of a sampled sequence within f_low to f_high, mean removed, from its spectrum."""
    values = np.asarray(values, dtype=float)
    if values.size < 16 or not np.all(np.isfinite(values)):
        raise AnalysisError("sequence: at least 16 finite samples needed")
    length = values.size
    spectrum = np.fft.rfft(values - values.mean())
    freq = np.fft.rfftfreq(length, 1 / rate)
    power = np.abs(spectrum) ** 2 / length ** 2
    power[1:] *= 2
    if length % 2 == 0:
        power[-1] /= 2
    inside = (freq >= f_low) & (freq <= f_high * (1 + 1e-12))
    return float(math.sqrt(np.sum(power[inside])))


def tone_response(output, stimulus_amplitude, freq, rate):
    """Complex response at freq of a sequence to a sine of known amplitude and zero phase.

    The sequence must hold a whole number of periods of freq.
    """
    output = np.asarray(output, dtype=float)
    length = output.size
    periods = freq * length / rate
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise AnalysisError(f"{length} samples hold {periods:.4f} periods of {freq:.4g} Hz")
    index = np.arange(length)
    phasor = np.exp(-2j * np.pi * freq * index / rate)
    measured = 2 * np.sum(output * phasor) / length
    return measured / (-1j * stimulus_amplitude)
