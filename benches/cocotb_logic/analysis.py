import copy
import math

import numpy as np

CODES = 2048
STATUS_LOCKED = 0x1
STATUS_CAL_FAIL = 0x2
STATUS_BUSY = 0x4
STATUS_LOST = 0x8


class TraceError(ValueError):
    pass


def finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise TraceError(f"{name} is empty or not finite")
    return array


def settle_time(times, errors, tolerance, final_cycles):
    """Time of the first sample after which every error stays within tolerance of the final mean.

    The final phase is the mean of the last final_cycles errors. Returns inf
    when the last sample itself is outside the band.
    """
    times = finite(times, "times")
    errors = finite(errors, "errors")
    if times.size != errors.size or errors.size < final_cycles or final_cycles < 1:
        raise TraceError("times and errors differ in length or are shorter than the final window")
    final = errors[-final_cycles:].mean()
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    if outside.size == 0:
        return times[0]
    if outside[-1] == errors.size - 1:
        return math.inf
    return times[outside[-1] + 1]


def falling_index(values, start=0):
    """First index at or after start where values goes from 1 to 0."""
    for index in range(max(start, 1), len(values)):
        if values[index - 1] == 1 and values[index] == 0:
            return index
    return None


def first_index(values, value, start=0):
    for index in range(start, len(values)):
        if values[index] == value:
            return index
    return None


def count_matches(count, edges, index, window, slack=12, tolerance=2):
    """Whether a count equals the cnt_clk edges of some window of reference cycles ending shortly before index."""
    best = math.inf
    for delay in range(slack):
        stop = index - delay
        if stop - window < 0:
            break
        best = min(best, abs(count - sum(edges[stop - window:stop])))
    return best <= tolerance


def band_frequency(fit, band, code):
    """Oscillator frequency of one band at an integral code, linear between the fitted codes."""
    return float(np.interp(code, fit["ring"]["dac_code"], fit["ring"]["f_hz"][band]))


def reachable(fit, target):
    """Whether some band brings target within the DAC span."""
    for row in fit["ring"]["f_hz"]:
        if min(row) <= target <= max(row):
            return True
    return False


def scaled_fit(fit, scale):
    """The fit with the oscillator's frequency and gains multiplied by scale."""
    scaled = copy.deepcopy(fit)
    ring = scaled["ring"]
    ring["f_hz"] = [[value * scale for value in row] for row in ring["f_hz"]]
    ring["kf_hz_per_a"] = [value * scale for value in ring["kf_hz_per_a"]]
    ring["supply_hz_per_v"] *= scale
    return scaled


def single_band_fit(fit, band):
    """The fit with every band given one band's curve, so that the band choice cannot move the preset."""
    flat = copy.deepcopy(fit)
    ring = flat["ring"]
    ring["f_hz"] = [list(ring["f_hz"][band]) for _ in ring["f_hz"]]
    ring["kf_hz_per_a"] = [ring["kf_hz_per_a"][band] for _ in ring["kf_hz_per_a"]]
    return flat


def nearest_band(fit, target, code=CODES // 2):
    errors = [abs(band_frequency(fit, band, code) - target) for band in range(len(fit["ring"]["f_hz"]))]
    return int(np.argmin(errors))


def code_for(fit, band, target):
    """Integral code at which one band reaches target, by inverse linear interpolation."""
    row = fit["ring"]["f_hz"][band]
    codes = fit["ring"]["dac_code"]
    if not min(row) <= target <= max(row):
        raise ValueError(f"band {band} does not reach {target:.4g} Hz")
    order = np.argsort(row)
    return float(np.interp(target, np.asarray(row)[order], np.asarray(codes)[order]))


def middle_codes(share=0.8):
    margin = CODES * (1 - share) / 2
    return math.ceil(margin), math.floor(CODES - 1 - margin)


TRACK_MASK = (1 << 64) - 1
COARSE_MASK = (1 << 6) - 1


def dac_state(coarse, coarse_b, track, track_b):
    """Coarse code, tracking cells on, and whether the lines are a valid state.

    Valid means every line known, the tracking lines a thermometer from cell 0
    and every complement the inverse of its line. The cells on are counted
    whatever their order, as the DAC sums them.
    """
    if None in (coarse, coarse_b, track, track_b):
        return coarse, None, False
    valid = (coarse_b == ~coarse & COARSE_MASK and track_b == ~track & TRACK_MASK
             and track & (track + 1) == 0)
    return coarse, bin(track).count("1"), valid


def split_errors(trace, start=0):
    """Rows from start on whose coarse and tracking codes differ from the logic's split of their code.

    A row is a load, split afresh, when the loop was open before or after its
    edge (mute high on this row or the last); any other row follows the code
    from the last row's coarse code. Rows with an unknown line are counted
    elsewhere and skipped here.
    """
    from model.logic import DacLines, load_split

    coarse, track, mute = trace["coarse"], trace["track"], trace["mute"]
    errors = []
    for row in range(max(start, 1), len(coarse)):
        if None in (coarse[row], track[row], coarse[row - 1], mute[row]):
            continue
        code = 32 * coarse[row] + track[row]
        if mute[row] != 0 or mute[row - 1] != 0:
            expected = load_split(code)
        else:
            lines = DacLines(0)
            lines.coarse[:] = coarse[row - 1]
            expected = lines.follow(code)
        if (coarse[row], track[row]) != tuple(int(value) for value in np.ravel(expected)):
            errors.append(row)
    return errors


def recentrings(trace, start=0):
    """Coarse steps up and down on rows that follow the code (not loads), from start on."""
    coarse, mute = trace["coarse"], trace["mute"]
    up = down = 0
    for row in range(max(start, 1), len(coarse)):
        if mute[row] != 0 or mute[row - 1] != 0 or None in (coarse[row], coarse[row - 1]):
            continue
        up += coarse[row] == coarse[row - 1] + 1
        down += coarse[row] == coarse[row - 1] - 1
    return up, down
