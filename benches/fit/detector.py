import numpy as np

from measure import MeasureError

from ..deck import TREF, reference_pwl
from .blocks import bias, instance
from .run import require, simulate

EDGE = 100e-12
SEGMENT_PERIODS = 3
START_PERIODS = 2
# a step past 1.5 ns each side, so the span holds at least -1.5 to +1.5 ns after rounding
SWEEP_S = [step * 0.25e-9 for step in range(-7, 8)]


def mixer_plan():
    """(label, delay, mute, trim) of every segment, in three decks."""
    sweep = [(f"d{index}", float(delay), 0, 0) for index, delay in enumerate(SWEEP_S)]
    zero = len(SWEEP_S) // 2
    extra = [("mute", 0.0, 1, 0), ("trim", 0.0, 0, 1)]
    ordered = sweep[:zero] + sweep[zero + 1:]
    return [ordered[0:6], ordered[6:12], [*ordered[12:], sweep[zero], *extra]]


def divided_pwl(name, delays, vdd, invert=False):
    """The divided clock, one period per reference period, each at its own delay from quadrature."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for period, delay in enumerate(delays):
        rise = (period + 0.5) * TREF + TREF / 4 + delay
        fall = rise + TREF / 2
        points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high),
                   (fall - EDGE / 2, high), (fall + EDGE / 2, low)]
    return f"v{name} {name} 0 pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def level_pwl(name, levels, vdd):
    points = [(0.0, levels[0] * vdd)]
    for period, level in enumerate(levels[1:], 1):
        time = period * TREF
        points += [(time, points[-1][1]), (time + EDGE, level * vdd)]
    return f"v{name} {name} 0 pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def mixer_run(corner, index, plan):
    """Mean differential mixer output over the last two whole reference periods of each segment."""
    periods = START_PERIODS + SEGMENT_PERIODS * len(plan)
    stop = (periods + 0.6) * TREF
    per_period = [plan[0]] * START_PERIODS + [segment for segment in plan
                                              for _ in range(SEGMENT_PERIODS)]
    vdd = corner.vdd
    rising = [TREF * (period + 0.5) for period in range(periods + 1)]
    body = [
        f"vdd vdd 0 {vdd}",
        *reference_pwl(rising, stop, vdd),
        bias(),
        instance("refbuf", "refbuf", {"ref": "ref", "refo": "refo", "refo_b": "refo_b", "refc": "refc"}),
        divided_pwl("div", [delay for _, delay, _, _ in per_period], vdd),
        divided_pwl("div_b", [delay for _, delay, _, _ in per_period], vdd, invert=True),
        "* divider output impedance",
        "rdiv div divq 200",
        "rdiv_b div_b divq_b 200",
        level_pwl("mute", [mute for _, _, mute, _ in per_period], vdd),
        level_pwl("trim_p", [trim for _, _, _, trim in per_period], vdd),
        "vtrim_m trim_m 0 0",
        instance("mixer", "mixer", {"refo": "refo", "refo_b": "refo_b", "div": "divq",
                                    "div_b": "divq_b", "mute": "mute", "trim_p": "trim_p",
                                    "trim_m": "trim_m", "mixp": "mixp", "mixn": "mixn"}),
        "* real loads: amplifier and integrator inputs",
        instance("amp", "amp", {"inp": "mixp", "inn": "mixn", "outp": "ampp", "outn": "ampn"}),
        instance("intdump", "intdump", {"inp": "mixp", "inn": "mixn", "clk": "refc",
                                        "clk_b": "0", "outp": "intp", "outn": "intn"}),
        instance("comparator", "comparator", {"inp": "intp", "inn": "intn", "clk": "refc",
                                              "cmp": "cmp"}),
        "ccmp cmp 0 5f",
    ]
    control = [f"tran 20p {stop:.4e} 0 50p"]
    for number, (label, *_) in enumerate(plan):
        end = (START_PERIODS + SEGMENT_PERIODS * (number + 1) + 0.5) * TREF
        start = end - 2 * TREF
        control += [
            f"meas tran {label}_p avg v(mixp) from={start:.5e} to={end:.5e}",
            f"meas tran {label}_n avg v(mixn) from={start:.5e} to={end:.5e}",
            f"let {label}_mean = {label}_p - {label}_n",
            f'echo "{label}_mean_v = $&{label}_mean"',
        ]
    figures, seconds = simulate(corner, f"fit_mixer{index}.sp", f"mixlock fit mixer {index}",
                                body, control, "method=trap gminsteps=0")
    values = require(figures, *[f"{label}_mean_v" for label, *_ in plan])
    return {label: value for (label, *_), value in zip(plan, values)}, seconds


def mixer_figures(results):
    merged = {}
    for values in results:
        merged.update(values)
    mean_v = [merged[f"d{index}"] for index in range(len(SWEEP_S))]
    zero = mean_v[len(SWEEP_S) // 2]
    return {"delay_s": [float(delay) for delay in SWEEP_S], "mean_v": mean_v,
            "mute_v": merged["mute"], "trim_v": merged["trim"] - zero}


def detector_gain(delay_s, mean_v, fref=1 / TREF):
    """Slope of the mixer characteristic at quadrature in V/rad, from the two nearest delays."""
    delay_s = np.asarray(delay_s, dtype=float)
    mean_v = np.asarray(mean_v, dtype=float)
    if delay_s.size < 3 or delay_s.size != mean_v.size or np.any(np.diff(delay_s) <= 0):
        raise MeasureError("detector gain: needs ascending delays with one mean each")
    above = int(np.searchsorted(delay_s, 0.0, side="right"))
    if above == 0 or above == delay_s.size:
        raise MeasureError("detector gain: the delays do not straddle quadrature")
    low, high = above - 1, above
    if delay_s[low] == 0.0:
        low, high = low - 1, low + 1
        if low < 0:
            raise MeasureError("detector gain: no delay before quadrature")
    slope = (mean_v[high] - mean_v[low]) / (delay_s[high] - delay_s[low])
    return float(slope / (2 * np.pi * fref))
