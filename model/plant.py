import math
from dataclasses import dataclass

import numpy as np

from .fit import FitError
from .logic import COARSE_TOP, TRACK_CELLS, DacLines
from .noise import reference_time_density, ring_frequency_density, loglog, shaped

NDIVS = (16, 20, 24)
COUNTER_DIVIDE = 4
SUBSTEPS = 20
NOISE_BLOCK = 4096
SOURCES = ("ring", "control", "detector", "v2i", "dac", "reference")
SLOPE_SPAN = 0.5e-9

# tanh(acosh(sqrt(2))): a tanh law's output where its slope has fallen to half
HALF_GM_SHARE = math.sqrt(0.5)


@dataclass
class Cycle:
    cnt_edges: np.ndarray
    cmp: int
    error_s: float
    f_vco_hz: float


class Engine:
    """The analog loop and divider for a batch of independent copies.

    Every copy advances one reference period per call. Inside the period the
    proportional path, the control node and the ring phase are integrated over
    equal sub-steps, each holding the mixer output at its exact average over
    the sub-step.
    """

    def __init__(self, fit, ndiv, batch=1, seed=1, noise=True, sources=SOURCES,
                 offset_run=None, substeps=SUBSTEPS, noise_cycles=NOISE_BLOCK, counter=False,
                 noise_rows=None, dac_seed=None):
        if ndiv not in NDIVS:
            raise FitError(f"divider ratio {ndiv} is not one of {NDIVS}")
        unknown = set(sources) - set(SOURCES)
        if unknown:
            raise ValueError(f"unknown noise sources {sorted(unknown)}")
        self.fit = fit
        self.ndiv = ndiv
        self.batch = batch
        self.period = 1 / fit.fref_hz
        self.substeps = substeps
        self.counter = counter
        self.rng = np.random.default_rng(seed)
        self.sources = set(sources) if noise else set()
        self.noise_cycles = 1 << max(12, math.ceil(math.log2(max(noise_cycles, 2))))
        self.noise_at = self.noise_cycles
        self.noise_rows = np.arange(batch) if noise_rows is None else np.asarray(noise_rows)
        if self.noise_rows.shape != (batch,) or np.any(self.noise_rows < 0):
            raise ValueError("noise_rows must give each copy a row")

        # detector: table inside its span, the ideal triangle scaled to each end outside it
        mixer = fit.mixer
        self.delay = mixer.delay_s
        self.mean = mixer.mean_v
        near = np.abs(self.delay) <= SLOPE_SPAN * (1 + 1e-6)
        if np.sum(near) < 2:
            near = np.ones(self.delay.size, dtype=bool)
        self.kd = np.polyfit(self.delay[near], self.mean[near], 1)[0]
        self.swing = self.kd * self.period / 4
        self.end_scale = (self.mean[0] / self._triangle(self.delay[0]),
                          self.mean[-1] / self._triangle(self.delay[-1]))

        # amplifier poles as independent modes; a repeated pole is moved by a millionth,
        # because the cascade cannot be diagonalised with two equal poles
        poles = 2 * np.pi * np.array(fit.amp.poles_hz, dtype=float)
        for index in range(1, poles.size):
            while np.any(np.isclose(poles[index], poles[:index], rtol=1e-9)):
                poles[index] *= 1 + 1e-6
        size = poles.size
        matrix = np.diag(-poles)
        for index in range(1, size):
            matrix[index, index - 1] = poles[index]
        drive = np.zeros(size)
        drive[0] = poles[0] * fit.amp.gain
        eigen, vectors = np.linalg.eig(matrix)
        self.modes = np.real(eigen)
        self.mode_drive = np.real(np.linalg.solve(vectors, drive))
        self.mode_out = np.real(vectors[-1, :])

        # v2i, ring and dac
        self.gm = fit.v2i.gm_a_per_v
        self.v2i_offset = fit.v2i.offset_a
        self.v2i_limit = fit.v2i.limit_a / HALF_GM_SHARE
        self.kf = fit.ring.kf_hz_per_a
        self.control_pole = 2 * np.pi * fit.ring.pole_hz
        self.dac_seed = dac_seed
        self.dac_table = fit.dac.table(dac_seed)
        self.band_table = self._band_table(fit)
        self.extra_current = np.zeros(batch)
        self.extra_slope = np.zeros(batch)

        # comparator
        offsets = fit.comparator.offset_v
        run = fit.worst_offset() if offset_run is None else offset_run
        if not 0 <= run < offsets.size:
            raise FitError(f"comparator run {run} does not exist")
        self.offset_run = run
        self.offset = offsets[run]

        # state
        shape = (batch,)
        self.phase = np.full(shape, 0.75 * ndiv)
        self.modal = np.zeros((batch, size))
        self.control = None
        self.shift = np.zeros(shape)
        self.edge_offset = np.zeros(shape)
        self.start = np.zeros(shape)
        self.cycles = 0
        self.modulation = None
        self.supply = None
        self.noise_scale = np.ones(shape)

    # detector

    def _triangle(self, delay):
        """Ideal mixer mean for a delay from quadrature, in units of the swing."""
        share = np.mod(delay / self.period + 0.25, 1.0)
        return 4 * np.minimum(share, 1 - share) - 1

    def detector(self, delay):
        mean = np.interp(delay, self.delay, self.mean)
        low = delay < self.delay[0]
        high = delay > self.delay[-1]
        triangle = self._triangle(delay)
        mean = np.where(low, self.end_scale[0] * triangle, mean)
        return np.where(high, self.end_scale[1] * triangle, mean)

    # ring

    def _band_table(self, fit):
        """Ring frequency of each band at each DAC state, [band, coarse, track].

        The ring's points were run at held codes on the nominal DAC, so they
        stand at the nominal table's currents; a state is looked up at its own
        table's current.
        """
        coarse, track = np.meshgrid(np.arange(COARSE_TOP + 1), np.arange(TRACK_CELLS + 1),
                                    indexing="ij")
        self.state_current = self.dac_table.current(coarse, track)
        points = fit.held_current(fit.ring.dac_code)
        table = np.empty((fit.ring.f_hz.shape[0], *coarse.shape))
        for band, row in enumerate(fit.ring.f_hz):
            if points.size == 3:
                table[band] = np.polyval(np.polyfit(points, row, 2), self.state_current)
            else:
                table[band] = np.interp(self.state_current, points, row)
        return table

    def state(self, dac):
        """(coarse, track) of a DAC state given as a pair, each clipped to its range."""
        coarse, track = dac
        coarse = np.clip(np.broadcast_to(np.asarray(coarse, dtype=np.int64), (self.batch,)),
                         0, COARSE_TOP)
        track = np.clip(np.broadcast_to(np.asarray(track, dtype=np.int64), (self.batch,)),
                        0, TRACK_CELLS)
        return coarse, track

    def frequency(self, band, dac):
        """Ring frequency (Hz) of bands at DAC states, with the v2i at its gain-16 offset."""
        coarse, track = dac
        return self.band_table[band, coarse, track]

    def v2i_current(self, gain, voltage):
        limit = self.v2i_limit
        return self.v2i_offset[gain] + limit * np.tanh(self.gm[gain] * voltage / limit)

    def target(self, band, dac, gain, voltage, extra_current):
        """Ring frequency that the control node settles to (Hz)."""
        fine = self.v2i_current(gain, voltage) + extra_current - self.v2i_offset[16]
        return self.frequency(band, dac) + self.kf[band] * fine

    # noise

    def _refill(self):
        count = self.noise_cycles
        rate = 1 / self.period
        zeros = np.zeros((int(self.noise_rows.max()) + 1, count))
        f0 = self.ndiv * self.fit.fref_hz
        table = {}
        if "ring" in self.sources:
            table["ring"] = shaped(self.rng, zeros.shape, rate,
                                   lambda f: ring_frequency_density(self.fit, f, f0))
        if "detector" in self.sources:
            detector = self.fit.noise.detector_v2_per_hz
            table["detector"] = shaped(self.rng, zeros.shape, rate, lambda f: loglog(
                f, detector.freq_hz, detector.value))
        current = zeros.copy()
        for name, key in (("v2i", "v2i_a2_per_hz"), ("dac", "dac_a2_per_hz"),
                          ("control", "control_a2_per_hz")):
            if name in self.sources:
                entry = getattr(self.fit.noise, key)
                current += shaped(self.rng, zeros.shape, rate,
                                  lambda f, entry=entry: loglog(f, entry.freq_hz, entry.value))
        table["current"] = current
        if "reference" in self.sources:
            sigma = math.sqrt(reference_time_density(self.fit) * rate / 2)
            table["reference"] = sigma * self.rng.standard_normal(zeros.shape)
        self.noise = {name: table.get(name, zeros) for name in
                      ("ring", "detector", "current", "reference")}
        self.noise_at = 0

    def _draw(self):
        if self.noise_at >= self.noise_cycles:
            self._refill()
        index = self.noise_at
        self.noise_at += 1
        rows = self.noise_rows
        return {name: values[rows, index] * self.noise_scale for name, values in self.noise.items()}

    # stimulus

    def reference_offset(self, cycle, noise):
        """Reference edge time offset (s) of edge number cycle."""
        offset = self.shift + noise
        if self.modulation is not None:
            amplitude, freq = self.modulation
            offset = offset + amplitude * np.sin(2 * np.pi * freq * cycle * self.period)
        return offset

    def supply_ripple(self, time):
        if self.supply is None:
            return 0.0
        amplitude, freq = self.supply
        return amplitude * np.sin(2 * np.pi * freq * time)

    # one reference period

    def step(self, band, dac, gain, mute, trim):
        """One reference period at band, DAC state dac = (coarse, track), gain, mute and trim."""
        band = np.broadcast_to(np.asarray(band, dtype=np.int64), (self.batch,))
        dac = self.state(dac)
        gain = np.broadcast_to(np.asarray(gain, dtype=np.int64), (self.batch,))
        mute = np.broadcast_to(np.asarray(mute, dtype=bool), (self.batch,))
        trim = np.broadcast_to(np.asarray(trim, dtype=float), (self.batch,))
        noise = self._draw()
        ndiv = self.ndiv
        period = self.period
        fit = self.fit

        # this period's end
        next_offset = self.reference_offset(self.cycles + 1, noise["reference"])
        length = period + next_offset - self.edge_offset
        dt = length / self.substeps
        absolute = self.cycles * period + self.edge_offset

        decay = np.exp(self.modes[None, :] * dt[:, None])
        average = (decay - 1) / (self.modes[None, :] * dt[:, None])
        control_decay = np.exp(-self.control_pole * dt)
        control_share = (1 - control_decay) / self.control_pole
        kf = self.kf[band]
        ring = noise["ring"]
        current = noise["current"] + self.extra_current + self.extra_slope * self.cycles
        detector_noise = noise["detector"]
        base = self.frequency(band, dac)
        if self.control is None:
            self.control = self.target(band, dac, gain, self.modal @ self.mode_out, current)

        mixer_sum = np.zeros(self.batch)
        edge_error = np.full(self.batch, np.nan)
        phase_total = np.zeros(self.batch)
        counts = []
        for index in range(self.substeps):
            begin = index * dt
            time_mid = absolute + begin + dt / 2
            direct = ring + fit.ring.supply_hz_per_v * self.supply_ripple(time_mid)

            # ring phase over the sub-step, with the target held from the sub-step's mixer output
            # estimated first from the frequency at its start
            rate = (self.control + direct) / ndiv
            position = self.phase / ndiv
            position = position - np.floor(position)

            # reference high for half a nominal period from the period's start, as the source is
            ref_high = np.clip(period / 2 - begin, 0, dt)
            rising = np.minimum(dt, (1 - position) / rate)
            falling = np.minimum(dt, (0.5 - position) / rate)
            lower = np.where(position < 0.5, 0.0, rising)
            upper = np.where(position < 0.5, falling, dt)
            overlap = np.clip(np.minimum(ref_high, upper) - lower, 0, None)
            xor = (ref_high + (upper - lower) - 2 * overlap) / dt

            lag = np.mod((begin + dt / 2) / length - (position + rate * dt / 2), 1.0)
            delay = period * (np.mod(lag - 0.25 + 0.5, 1.0) - 0.5)
            mixer = self.detector(delay) + 2 * self.swing * (xor - 2 * np.minimum(lag, 1 - lag))
            mixer = np.where(mute, fit.mixer.mute_v, mixer) + trim * fit.mixer.trim_v
            mixer_sum += mixer

            # amplifier modes, exact for the held input
            steady = -(self.mode_drive[None, :] * mixer[:, None]) / self.modes[None, :]
            mean_modes = steady + (self.modal - steady) * average
            self.modal = steady + (self.modal - steady) * decay
            voltage = mean_modes @ self.mode_out + detector_noise

            # control node and phase
            frequency = base + kf * (self.v2i_current(gain, voltage) + current
                                     - self.v2i_offset[16])
            advance = frequency * dt + (self.control - frequency) * control_share + direct * dt
            self.control = frequency + (self.control - frequency) * control_decay
            old = self.phase
            self.phase = old + advance
            phase_total += advance

            # divided and counter edges inside the sub-step
            crossed = np.floor(self.phase / ndiv) > np.floor(old / ndiv)
            first = crossed & np.isnan(edge_error)
            if np.any(first):
                share = (np.ceil(old / ndiv) * ndiv - old) / advance
                edge_error = np.where(first, begin + share * dt - period / 4, edge_error)
            if self.counter:
                marks = np.floor(self.phase / COUNTER_DIVIDE) > np.floor(old / COUNTER_DIVIDE)
                if marks[0]:
                    share = (np.ceil(old[0] / COUNTER_DIVIDE) * COUNTER_DIVIDE - old[0]) / advance[0]
                    counts.append(begin[0] + share * dt[0])

        # integrate-and-dump over exactly this period, compared at its closing edge
        mixer_mean = mixer_sum / self.substeps
        comparator_input = fit.intdump.gain * (mixer_mean + detector_noise / fit.amp.gain)
        decision = comparator_input > self.offset

        # phase error at the closing reference edge
        position = self.phase / ndiv
        position = position - np.floor(position)
        error_end = period * (np.mod(-position - 0.25 + 0.5, 1.0) - 0.5)

        start_offset = self.edge_offset - self.shift
        wrap = np.floor(self.phase / ndiv) * ndiv
        self.phase = self.phase - wrap
        self.edge_offset = next_offset
        self.cycles += 1
        return {
            "cmp": decision,
            "error_end": error_end,
            "edge_error": edge_error,
            "f_vco": phase_total / length,
            "comparator_input": comparator_input,
            "mixer_mean": mixer_mean,
            "counts": np.array(counts),
            "length": length,
            "edge_offset": start_offset,
        }


class Plant:
    """One copy of the analog loop, advanced one reference period at a time."""

    def __init__(self, fit, ndiv, seed=1, noise=True, offset_run=None, substeps=SUBSTEPS,
                 dac_seed=None):
        self.engine = Engine(fit, ndiv, 1, seed, noise, offset_run=offset_run,
                             substeps=substeps, counter=True, dac_seed=dac_seed)
        self.fit = fit
        self.ndiv = ndiv
        self.lines = None

    @property
    def offset_run(self):
        return self.engine.offset_run

    def shift_reference(self, seconds):
        """Delays every reference edge from the next one on by seconds."""
        self.engine.shift = self.engine.shift + seconds

    def set_supply_ripple(self, amplitude_v, freq_hz):
        self.engine.supply = (amplitude_v, freq_hz)

    def cycle(self, band, dac, gain, mute, trim):
        """One reference period; dac is the DAC state (coarse, track).

        An 11-bit code in place of the state is split as the logic's lines
        follow it, for a logic that still gives the code.
        """
        if trim not in (-1, 0, 1):
            raise ValueError(f"trim must be -1, 0 or +1, not {trim}")
        if np.ndim(dac) == 0:
            if self.lines is None:
                self.lines = DacLines(int(dac))
            dac = [int(value[0]) for value in self.lines.follow(int(dac))]
        coarse, track = dac
        result = self.engine.step(int(band), (int(coarse), int(track)), int(gain), bool(mute), trim)
        return Cycle(result["counts"], int(result["cmp"][0]), float(result["error_end"][0]),
                     float(result["f_vco"][0]))
