import math

import numpy as np

from .analysis import closed_loop, integrated_rms, log_grid
from .logic import LEAD_STEPS, TRACK_CELLS, load_split
from .noise import current_frequency_density, loglog, reference_time_density, ring_phase_density
from .plant import Engine

BANG_BANG_GAIN = math.sqrt(2 / math.pi)
JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 25e6
JITTER_SOURCES = ("ring", "control", "detector", "v2i", "dac", "reference")


class LinearLoop:
    """The locked loop linearised about its codes, for the noise estimate.

    The proportional path is continuous. The integral path is sampled once a
    period: the integrate-and-dump averages the error over the period, the
    comparator acts as a gain of sqrt(2/pi)/sigma on an input whose rms
    deviation is sigma, the decision reaches the DAC one period later, and the
    accumulator with the held DAC current acts as an integrator. The code's
    lead of two steps adds a proportional term beside it.

    The integral path's step is the tracking cell that the locked loop dithers
    across: dac is the locked state (coarse, mean tracking code), or an 11-bit
    code split as on a load.
    """

    def __init__(self, fit, ndiv, band, dac, gain, step_lsb, sigma_v, dac_seed=None):
        engine = Engine(fit, ndiv, noise=False, dac_seed=dac_seed)
        self.fit = fit
        self.ndiv = ndiv
        self.f0 = ndiv * fit.fref_hz
        self.period = 1 / fit.fref_hz
        self.kd = engine.kd
        self.gm = fit.v2i.gm_a_per_v[gain]
        self.kf = fit.ring.kf_hz_per_a[band]
        if np.ndim(dac) == 0:
            dac = load_split(dac)
        coarse, track = dac
        lower = int(np.clip(np.floor(track), 0, TRACK_CELLS - 1))
        row = engine.band_table[band, int(coarse)]
        self.state = (int(coarse), lower)
        self.f_lsb = float(row[lower + 1] - row[lower])
        self.step_lsb = step_lsb
        self.sigma_v = sigma_v
        self.bang_bang = BANG_BANG_GAIN / sigma_v if sigma_v > 0 else 0.0

    def _s(self, freq):
        return 2j * np.pi * np.asarray(freq, dtype=float)

    def amplifier(self, freq):
        s = self._s(freq)
        response = np.full(s.shape, self.fit.amp.gain, dtype=complex)
        for pole in self.fit.amp.poles_hz:
            response = response / (1 + s / (2 * np.pi * pole))
        return response

    def control(self, freq):
        return 1 / (1 + self._s(freq) / (2 * np.pi * self.fit.ring.pole_hz))

    def integral(self, freq):
        """Ring frequency (Hz) from the integral path per second of phase error."""
        s = self._s(freq)
        sample = s * self.period
        average = (1 - np.exp(-sample)) / sample
        gain = self.f_lsb * self.step_lsb * self.bang_bang * self.fit.intdump.gain * self.kd
        return gain * average * np.exp(-sample) * (1 / sample + LEAD_STEPS)

    def proportional(self, freq):
        return self.kd * self.amplifier(freq) * self.gm * self.kf

    def open_loop(self, freq, integral=True):
        path = self.proportional(freq) + (self.integral(freq) if integral else 0)
        return path * self.control(freq) / (self.f0 * self._s(freq))

    def crossover_hz(self):
        """K/2pi of the proportional path alone."""
        return self.kd * self.fit.amp.gain * self.gm * self.kf / self.f0 / (2 * np.pi)

    def transfer(self, freq, integral=True):
        return closed_loop(self.open_loop(freq, integral))

    def densities(self, freq):
        """Output jitter density (s^2/Hz) of each noise source at freq."""
        freq = np.asarray(freq, dtype=float)
        noise = self.fit.noise
        loop = self.open_loop(freq)
        error = np.abs(1 / (1 + loop)) ** 2
        through_ring = error / (self.f0 * 2 * np.pi * freq) ** 2
        control = np.abs(self.control(freq)) ** 2

        detector = loglog(freq, noise.detector_v2_per_hz.freq_hz, noise.detector_v2_per_hz.value)
        detector_gain = np.abs(self.control(freq) * (
            self.gm * self.kf + self.integral(freq) / (self.fit.amp.gain * self.kd))) ** 2
        v2i = current_frequency_density(noise.v2i_a2_per_hz, freq, self.kf)
        dac = current_frequency_density(noise.dac_a2_per_hz, freq, self.kf)
        node = current_frequency_density(noise.control_a2_per_hz, freq, self.kf)
        ring = ring_phase_density(self.fit, freq, self.f0) / (2 * np.pi * self.f0) ** 2
        return {
            "ring": ring * error,
            "control": node * control * through_ring,
            "detector": detector * detector_gain * through_ring,
            "v2i": v2i * control * through_ring,
            "dac": dac * control * through_ring,
            "reference": reference_time_density(self.fit) * np.abs(closed_loop(loop)) ** 2,
        }

    def jitter_s(self, f_low=JITTER_LOW_HZ, f_high=JITTER_HIGH_HZ):
        """Integrated rms jitter (s) of each source from f_low to f_high."""
        freq = log_grid(f_low, f_high)
        return {name: integrated_rms(freq, density, f_low, f_high)
                for name, density in self.densities(freq).items()}
