import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .logic import COARSE_STEP, COARSE_TOP, RECENTRE_HIGH, TRACK_CELLS, load_split

BANDS = 16
GAIN_CODES = 32
MISMATCH_RUNS = 8
MIXER_POINTS = 9
MIXER_SPAN = 1.5e-9
STEP_TOLERANCE = 0.5
CODE_TOP = 2047


class FitError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass
class Mixer:
    delay_s: np.ndarray
    mean_v: np.ndarray
    mute_v: float
    trim_v: float


@dataclass
class Amp:
    gain: float
    poles_hz: np.ndarray


@dataclass
class V2i:
    gm_a_per_v: np.ndarray
    offset_a: np.ndarray
    limit_a: float


@dataclass
class Ring:
    dac_code: np.ndarray
    f_hz: np.ndarray
    kf_hz_per_a: np.ndarray
    supply_hz_per_v: float
    pole_hz: float


@dataclass
class DacTable:
    """The DAC's current at every coarse code (tracking code held) and every tracking code
    (coarse code held), each relative to its own code 0; lsb_a is the mean tracking cell."""
    zero_a: float
    lsb_a: float
    coarse_a: np.ndarray
    track_a: np.ndarray

    def current(self, coarse, track):
        coarse = np.asarray(coarse, dtype=np.int64)
        track = np.asarray(track, dtype=np.int64)
        return self.zero_a + self.coarse_a[coarse] + self.track_a[track]

    def track_steps_lsb(self):
        """Each tracking cell's step in mean cells."""
        return np.diff(self.track_a) / self.lsb_a

    def largest_step_lsb(self):
        return float(np.max(self.track_steps_lsb()))

    def largest_step_at(self):
        """Tracking code that the largest step ends on."""
        return int(np.argmax(self.track_steps_lsb())) + 1

    def recentring_error_lsb(self):
        """Error (LSB) of each upward re-centring, coarse c to c + 1.

        The logic re-centres upwards when the tracking code reaches RECENTRE_HIGH + 1,
        which takes the state to (c + 1, RECENTRE_HIGH + 1 - 32). The error is the coarse
        step less the 32 cells that it stands in for, so the code's step of one
        cell comes out as one cell plus the error.
        """
        move = self.track_a[RECENTRE_HIGH + 1] - self.track_a[RECENTRE_HIGH + 1 - COARSE_STEP]
        return (np.diff(self.coarse_a) - move) / self.lsb_a

    def worst_recentring(self):
        """Coarse code c whose re-centring to c + 1 steps the current furthest from one LSB."""
        return worst_index(self.recentring_error_lsb())


@dataclass
class Dac:
    nominal: DacTable
    seeds: dict
    worst_seed: int | None

    @property
    def lsb_a(self):
        return self.nominal.lsb_a

    def table(self, seed=None):
        """The nominal table, or the table of one fixed-seed mismatch sample."""
        if seed is None:
            return self.nominal
        if seed not in self.seeds:
            raise FitError(f"the fit has no DAC table for seed {seed}")
        return self.seeds[seed]


@dataclass
class Comparator:
    offset_v: np.ndarray
    seeds: list


@dataclass
class Intdump:
    gain: float


@dataclass
class Density:
    freq_hz: np.ndarray
    value: np.ndarray


@dataclass
class Noise:
    ring_dbc_per_hz: Density
    detector_v2_per_hz: Density
    v2i_a2_per_hz: Density
    dac_a2_per_hz: Density
    control_a2_per_hz: Density
    reference_dbc_per_hz: float


@dataclass
class Fit:
    generated_by: str
    corner: Corner
    view: str
    fref_hz: float
    mixer: Mixer
    amp: Amp
    v2i: V2i
    ring: Ring
    dac: Dac
    comparator: Comparator
    intdump: Intdump
    noise_tables: Noise | None
    extra: dict = field(default_factory=dict)

    @property
    def noise(self):
        """The noise section; a fit made without the noise runs has none."""
        if self.noise_tables is None:
            raise FitError("the fit has no noise section: it was made without the noise runs")
        return self.noise_tables

    def worst_offset(self):
        """Index of the mismatch run whose comparator offset is largest in magnitude."""
        return worst_index(self.comparator.offset_v)

    def dac_current(self, coarse, track, seed=None):
        """DAC output current (A) of a DAC state, from the nominal table or a seed's."""
        return self.dac.table(seed).current(coarse, track)

    def held_current(self, code):
        """Nominal DAC current at 11-bit codes split as the logic loads them."""
        return self.dac_current(*load_split(code))


def worst_index(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise FitError("worst of an empty list")
    return int(np.argmax(np.abs(values)))


def _worst_of(tables, measure):
    if not tables:
        raise FitError("worst of no seeds")
    seeds = sorted(tables)
    return seeds[int(np.argmax([measure(tables[seed]) for seed in seeds]))]


def worst_seed(tables):
    """Seed whose largest tracking step, in its own mean cells, is largest."""
    return _worst_of(tables, lambda table: table.largest_step_lsb())


def worst_recentring_seed(tables):
    """Seed whose worst re-centring steps the current furthest from one LSB."""
    return _worst_of(tables, lambda table: np.max(np.abs(table.recentring_error_lsb())))


# field readers

def _section(data, path, key):
    where = f"{path}.{key}" if path else key
    if key not in data:
        raise FitError(f"{where}: missing")
    value = data[key]
    if not isinstance(value, dict):
        raise FitError(f"{where}: expected an object, got {type(value).__name__}")
    return value, where


def _get(data, path, key):
    where = f"{path}.{key}" if path else key
    if key not in data:
        raise FitError(f"{where}: missing")
    return data[key], where


def _number(data, path, key, positive=False):
    value, where = _get(data, path, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FitError(f"{where}: expected a number, got {type(value).__name__}")
    if not math.isfinite(value):
        raise FitError(f"{where}: not finite ({value})")
    if positive and not value > 0:
        raise FitError(f"{where}: must be positive, got {value}")
    return float(value)


def _nonzero(data, path, key):
    value = _number(data, path, key)
    if value == 0:
        raise FitError(f"{path}.{key}: zero")
    return value


def _integer(data, path, key):
    value, where = _get(data, path, key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise FitError(f"{where}: expected an integer, got {type(value).__name__}")
    return value


def _text(data, path, key):
    value, where = _get(data, path, key)
    if not isinstance(value, str):
        raise FitError(f"{where}: expected a string, got {type(value).__name__}")
    return value


def _numbers(data, path, key, length=None, minimum=1, positive=False):
    value, where = _get(data, path, key)
    return _array(value, where, length, minimum, positive)


def _array(value, where, length=None, minimum=1, positive=False):
    if not isinstance(value, list):
        raise FitError(f"{where}: expected a list, got {type(value).__name__}")
    for index, item in enumerate(value):
        if isinstance(item, bool) or not isinstance(item, (int, float)):
            raise FitError(f"{where}[{index}]: expected a number, got {type(item).__name__}")
        if not math.isfinite(item):
            raise FitError(f"{where}[{index}]: not finite ({item})")
        if positive and not item > 0:
            raise FitError(f"{where}[{index}]: must be positive, got {item}")
    if length is not None and len(value) != length:
        raise FitError(f"{where}: {len(value)} values, {length} expected")
    if len(value) < minimum:
        raise FitError(f"{where}: {len(value)} values, at least {minimum} needed")
    return np.array(value, dtype=float)


def _integers(data, path, key, length=None):
    value, where = _get(data, path, key)
    if not isinstance(value, list):
        raise FitError(f"{where}: expected a list, got {type(value).__name__}")
    for index, item in enumerate(value):
        if isinstance(item, bool) or not isinstance(item, int):
            raise FitError(f"{where}[{index}]: expected an integer, got {type(item).__name__}")
    if length is not None and len(value) != length:
        raise FitError(f"{where}: {len(value)} values, {length} expected")
    return list(value)


def _ascending(array, where):
    if np.any(np.diff(array) <= 0):
        raise FitError(f"{where}: not strictly ascending")


def _density(data, path, key, axis):
    section, where = _section(data, path, key)
    freq = _numbers(section, where, axis, minimum=1, positive=True)
    _ascending(freq, f"{where}.{axis}")
    value = _numbers(section, where, "value", length=freq.size)
    return Density(freq, value)


def _power_density(data, path, key):
    density = _density(data, path, key, "freq_hz")
    if np.any(density.value < 0):
        raise FitError(f"{path}.{key}.value: a noise density is negative")
    return density


# sections

def _corner(data):
    section, where = _section(data, "", "corner")
    return Corner(_text(section, where, "name"), _text(section, where, "process"),
                  _number(section, where, "vdd", positive=True), _number(section, where, "temp"),
                  _text(section, where, "res"), _text(section, where, "cap"))


def _mixer(data):
    section, where = _section(data, "", "mixer")
    delay = _numbers(section, where, "delay_s", minimum=MIXER_POINTS)
    _ascending(delay, f"{where}.delay_s")
    if delay[0] > -MIXER_SPAN * (1 + 1e-9) or delay[-1] < MIXER_SPAN * (1 - 1e-9):
        raise FitError(f"{where}.delay_s: spans {delay[0] * 1e9:.3f} to {delay[-1] * 1e9:.3f} ns,"
                       f" at least -1.5 to +1.5 ns needed")
    mean = _numbers(section, where, "mean_v", length=delay.size)
    return Mixer(delay, mean, _number(section, where, "mute_v"), _number(section, where, "trim_v"))


def _amp(data):
    section, where = _section(data, "", "amp")
    return Amp(_number(section, where, "gain", positive=True),
               _numbers(section, where, "poles_hz", minimum=1, positive=True))


def _v2i(data):
    section, where = _section(data, "", "v2i")
    return V2i(_numbers(section, where, "gm_a_per_v", length=GAIN_CODES, positive=True),
               _numbers(section, where, "offset_a", length=GAIN_CODES),
               _number(section, where, "limit_a", positive=True))


def _ring(data, dac):
    section, where = _section(data, "", "ring")
    codes = _integers(section, where, "dac_code")
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != CODE_TOP:
        raise FitError(f"{where}.dac_code: must run from 0 to {CODE_TOP}, got {codes}")
    codes = np.array(codes, dtype=np.int64)
    _ascending(codes, f"{where}.dac_code")
    _ascending(dac.nominal.current(*load_split(codes)), f"{where}.dac_code's DAC current")
    rows, row_where = _get(section, where, "f_hz")
    if not isinstance(rows, list) or len(rows) != BANDS:
        raise FitError(f"{row_where}: expected {BANDS} lists, one a band")
    f_hz = np.array([_array(row, f"{row_where}[{band}]", length=codes.size, positive=True)
                     for band, row in enumerate(rows)])
    for band, row in enumerate(f_hz):
        _ascending(row, f"{row_where}[{band}]")
    return Ring(codes, f_hz, _numbers(section, where, "kf_hz_per_a", length=BANDS, positive=True),
                _number(section, where, "supply_hz_per_v"),
                _number(section, where, "pole_hz", positive=True))


def _dac_table(section, where):
    zero = _number(section, where, "zero_a")
    lsb = _number(section, where, "lsb_a", positive=True)
    coarse = _numbers(section, where, "coarse_a", length=COARSE_TOP + 1)
    track = _numbers(section, where, "track_a", length=TRACK_CELLS + 1)
    for key, table in (("coarse_a", coarse), ("track_a", track)):
        if table[0] != 0:
            raise FitError(f"{where}.{key}[0]: {table[0]:.4g} A, a table starts at 0 A at its code 0")
        _ascending(table, f"{where}.{key}")
    mean = track[-1] / TRACK_CELLS
    if abs(lsb / mean - 1) > 1e-6:
        raise FitError(f"{where}.lsb_a: {lsb:.4g} A, the mean tracking cell is {mean:.4g} A")
    share = np.diff(coarse) / (COARSE_STEP * lsb)
    wrong = np.flatnonzero(np.abs(share - 1) > STEP_TOLERANCE)
    if wrong.size:
        code = int(wrong[0]) + 1
        raise FitError(f"{where}.coarse_a[{code}]: a step of {share[code - 1]:.3g} times"
                       f" {COARSE_STEP} LSB, a coarse step must lie within {STEP_TOLERANCE:.0%} of it")
    return DacTable(zero, lsb, coarse, track)


def _dac(data):
    section, where = _section(data, "", "dac")
    nominal = _dac_table(section, where)
    seeds, worst = {}, None
    if "seeds" in section:
        rows, rows_where = _get(section, where, "seeds")
        if not isinstance(rows, list) or not rows:
            raise FitError(f"{rows_where}: expected a list of seed tables")
        for index, row in enumerate(rows):
            row_where = f"{rows_where}[{index}]"
            if not isinstance(row, dict):
                raise FitError(f"{row_where}: expected an object")
            seed = _integer(row, row_where, "seed")
            if seed in seeds:
                raise FitError(f"{row_where}.seed: seed {seed} given twice")
            seeds[seed] = _dac_table(row, row_where)
        worst = worst_seed(seeds)
        stated = _integer(section, where, "worst_seed")
        if stated != worst:
            raise FitError(f"{where}.worst_seed: {stated}, but seed {worst} has the largest step")
    return Dac(nominal, seeds, worst)


def _comparator(data):
    section, where = _section(data, "", "comparator")
    return Comparator(_numbers(section, where, "offset_v", length=MISMATCH_RUNS),
                      _integers(section, where, "seeds", length=MISMATCH_RUNS))


def _noise(data):
    section, where = _section(data, "", "noise")
    return Noise(_density(section, where, "ring_dbc_per_hz", "offset_hz"),
                 _power_density(section, where, "detector_v2_per_hz"),
                 _power_density(section, where, "v2i_a2_per_hz"),
                 _power_density(section, where, "dac_a2_per_hz"),
                 _power_density(section, where, "control_a2_per_hz"),
                 _number(section, where, "reference_dbc_per_hz"))


KNOWN = {"generated_by", "corner", "view", "fref_hz", "mixer", "amp", "v2i", "ring", "dac",
         "comparator", "intdump", "noise"}


def _reject_constant(name):
    raise FitError(f"{name} is not a number a fit may hold")


def parse_fit(text, source="fit"):
    try:
        data = json.loads(text, parse_constant=_reject_constant)
    except json.JSONDecodeError as error:
        raise FitError(f"{source}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise FitError(f"{source}: expected an object at the top")
    try:
        dac = _dac(data)
        intdump, where = _section(data, "", "intdump")
        fit = Fit(_text(data, "", "generated_by"), _corner(data), _text(data, "", "view"),
                  _number(data, "", "fref_hz", positive=True), _mixer(data), _amp(data),
                  _v2i(data), _ring(data, dac), dac, _comparator(data),
                  Intdump(_nonzero(intdump, where, "gain")),
                  _noise(data) if "noise" in data else None,
                  {key: value for key, value in data.items() if key not in KNOWN})
    except FitError as error:
        raise FitError(f"{source}: {error}") from None
    return fit


def load_fit(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: cannot be read ({error.strerror})") from None
    return parse_fit(text, str(path))
