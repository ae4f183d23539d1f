import numpy as np

RING_NOISE_HZ = 1.2e9


def loglog(freq, table_freq, table_value, slope_beyond=False):
    """Density table interpolated in log frequency and log value.

    Beyond the table the end value is held, or with slope_beyond the end
    segment's slope is carried on, as a ring's phase noise needs.
    """
    freq = np.asarray(freq, dtype=float)
    table_freq = np.asarray(table_freq, dtype=float)
    table_value = np.asarray(table_value, dtype=float)
    if table_freq.size == 1:
        return np.full(freq.shape, table_value[0])
    floor = 1e-300
    x = np.log(np.maximum(freq, floor))
    xs = np.log(table_freq)
    ys = np.log(np.maximum(table_value, floor))
    y = np.interp(x, xs, ys)
    if slope_beyond:
        low = x < xs[0]
        high = x > xs[-1]
        y[low] = ys[0] + (x[low] - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
        y[high] = ys[-1] + (x[high] - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return np.exp(y)


def dbc(freq, table_freq, table_dbc):
    """Single-sideband phase noise (dBc/Hz) with the end slopes carried on."""
    linear = loglog(freq, table_freq, 10 ** (np.asarray(table_dbc, dtype=float) / 10), True)
    return 10 * np.log10(linear)


def ring_phase_density(fit, freq, f0):
    """Free-running ring phase noise S_phi (rad^2/Hz) at f0.

    The table is taken at 1.2 GHz. A ring's phase noise for a given offset
    scales with the square of its frequency, so the table is moved by
    20 log(f0 / 1.2 GHz).
    """
    table = fit.noise.ring_dbc_per_hz
    level = dbc(freq, table.freq_hz, table.value)
    return 2 * 10 ** (level / 10) * (f0 / RING_NOISE_HZ) ** 2


def ring_frequency_density(fit, freq, f0):
    """Frequency noise S_nu (Hz^2/Hz) of the free-running ring."""
    freq = np.asarray(freq, dtype=float)
    return ring_phase_density(fit, freq, f0) * freq ** 2


def current_frequency_density(table, freq, kf):
    """Frequency noise S_nu (Hz^2/Hz) of a noise current into ctl, below the control pole."""
    return kf ** 2 * loglog(freq, table.freq_hz, table.value)


def reference_time_density(fit):
    """Reference jitter density (s^2/Hz) of the flat floor."""
    return 2 * 10 ** (fit.noise.reference_dbc_per_hz / 10) / (2 * np.pi * fit.fref_hz) ** 2


def shaped(rng, shape, rate, density):
    """Samples at rate whose one-sided density is density(f) up to rate / 2.

    Each row is independent. White Gaussian noise is shaped in the frequency
    domain, so a row has no power below rate / length.
    """
    batch, length = shape
    white = rng.standard_normal((batch, length))
    freq = np.fft.rfftfreq(length, 1 / rate)
    gain = np.zeros(freq.size)
    gain[1:] = np.sqrt(np.asarray(density(freq[1:]), dtype=float) * rate / 2)
    return np.fft.irfft(np.fft.rfft(white, axis=1) * gain, n=length, axis=1)
