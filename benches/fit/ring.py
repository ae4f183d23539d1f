import numpy as np

from measure import MeasureError, crossings
from model.logic import load_split

from ..dac_mirror import held_dac_lines
from .blocks import BAND_BITS, DAC_BITS, bus, code_sources, instance
from .common import held_v2i, muted_front, ring_loads, v2i_at_code
from .run import TRANSIENT_OPTIONS, data, simulate

GAIN_MID = 16
KF_STEP_A = 4e-6
SUPPLY_STEP_V = 0.05
EDGE = 50e-12
TARGET_HZ = 1.2e9
RUN_TAIL = 0.5e-9
HELD_DUMP_V = 0.6


def dac_codes():
    full = (1 << DAC_BITS) - 1
    return [0, 1 << (DAC_BITS - 1), full]


# (DAC code, extra control current, length, counting window) of each segment.
# The ring settles to 1e-4 within 3 ns of its start and of each code step (band 3
# at tt; Design failures, "Sign-off over an hour: where the CPU time goes"); a
# step down in code settles slowest. The gain step
# keeps its longer segment and window, because its 8 MHz difference is read
# between two windows, and code zero's window holds three periods at 0.33 GHz,
# below the lowest band's 0.41 GHz at slow.
def segments():
    zero, mid, full = dac_codes()
    return [(mid, 0.0, 12e-9, 7e-9), (mid, KF_STEP_A, 16e-9, 10e-9),
            (full, 0.0, 12e-9, 7e-9), (zero, 0.0, 15e-9, 9e-9)]


def stepped_pwl(values, ends):
    """A piecewise-constant PWL that moves to the next value at the end of each segment."""
    points = [(0.0, values[0])]
    for value, end in zip(values[1:], ends[:-1]):
        points += [(end, points[-1][1]), (end + EDGE, value)]
    points.append((ends[-1], values[-1]))
    return " ".join(f"{time:.5e} {value:.6g}" for time, value in points)


def held_dac(code, prefix=""):
    """The DAC's current at a held code into ctl, as kit-device mirrors of its sources."""
    return held_dac_lines(code, f"{prefix}ctl", f"{prefix}vbt", f"{prefix}vdd", "0", f"{prefix}hd")


def switched_dacs(vdd, plan, ends, prefix=""):
    """One held-code mirror per nonzero code of a plan, steered into ctl in its own segments.

    Each mirror conducts all the time, into ctl or into a held dump node, as the
    DAC's sources do: a mirror left open would change its gate charge on the
    vbt line, whose filter settles in microseconds. The switches are the
    coarse part's, one device per coarse unit and one for the tracking cells.
    """
    dump = f"{prefix}hd_dump"
    lines = ["* dump node of the idle mirrors, below ctl so they stay saturated",
             f"v{dump} {dump} 0 {HELD_DUMP_V}"]
    for code in sorted({code for code, *_ in plan if code}):
        coarse, _ = (int(value) for value in load_split(code))
        node, on, off = f"{prefix}hd{code}_out", f"{prefix}hd{code}_on", f"{prefix}hd{code}_off"
        levels = [0.0 if segment_code == code else vdd for segment_code, *_ in plan]
        switch = (f"{prefix}vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 m={2 * coarse + 1}"
                  " ad=0.29 as=0.29 pd=2.58 ps=2.58")
        lines += [
            *held_dac_lines(code, node, f"{prefix}vbt", f"{prefix}vdd", "0", f"{prefix}hd{code}_"),
            f"x{prefix}hd{code}_sw {prefix}ctl {on} {node} {switch}",
            f"x{prefix}hd{code}_dw {dump} {off} {node} {switch}",
            f"v{prefix}hd{code}_on {on} 0 pwl({stepped_pwl(levels, ends)})",
            f"v{prefix}hd{code}_off {off} 0 pwl({stepped_pwl([vdd - level for level in levels], ends)})",
        ]
    return lines


def oscillator(corner, band, dac_lines, supply_line, extra_lines=(), prefix="", loads=True, front=False):
    """Ring with the DAC's current from dac_lines, the v2i at its gain-16 offset and its real loads,
    started by a kick.

    The v2i's output stands as its mirrors from the bias (common.held_v2i),
    or with front set as the v2i itself behind the muted mixer and amplifier.
    """
    if front:
        v2i = [*muted_front(corner.vdd, prefix), *v2i_at_code(corner.vdd, GAIN_MID, f"{prefix}ctl", prefix)]
    else:
        v2i = held_v2i(f"{prefix}ctl", prefix)
    band_nets = bus(f"{prefix}band", BAND_BITS)
    ring_nets = {"ctl": f"{prefix}ctl", **{f"band{index}": net for index, net in enumerate(band_nets)},
                 "p1": f"{prefix}p1", "p2": f"{prefix}p2", "p3": f"{prefix}p3"}
    return [
        supply_line,
        *dac_lines,
        *code_sources(corner.vdd, f"{prefix}band", band, BAND_BITS),
        instance("bias", f"{prefix}bias", prefix=prefix),
        *v2i,
        instance("ring", f"{prefix}ring", ring_nets, prefix),
        *(ring_loads(prefix) if loads else []),
        *extra_lines,
        "* start-up kick, since the operating point is a balanced ring",
        f"i{prefix}kick {prefix}p1 0 pulse(0 200u 0 20p 20p 200p 1)",
    ]


def band_run(corner, band):
    plan = segments()
    ends = list(np.cumsum([length for _, _, length, _ in plan]))
    dac_lines = switched_dacs(corner.vdd, plan, ends)
    body = oscillator(corner, band, dac_lines, f"vdd vdd 0 {corner.vdd}", [
        "* fine current step for the oscillator gain",
        f"ikf 0 ctl pwl({stepped_pwl([extra for _, extra, _, _ in plan], ends)})",
    ])
    # the run goes on past the sources' last breakpoint, where a step of 2e-23 s once stopped it
    control = [f"tran 20p {ends[-1] + RUN_TAIL:.4e} 0 16p", f"wrdata ring_band{band}.txt v(p1)"]
    _, seconds = simulate(corner, f"fit_ring_band{band}.sp", f"mixlock fit ring band {band}",
                          body, control, TRANSIENT_OPTIONS)
    wave = data(corner, f"ring_band{band}.txt")
    frequencies = [window_frequency(wave["time"], wave["v(p1)"], corner.vdd / 2, end - window, end)
                   for (*_, window), end in zip(plan, ends)]
    mid, stepped, full, zero = frequencies
    return {"band": band, "f_hz": [zero, mid, full],
            "kf_hz_per_a": (stepped - mid) / KF_STEP_A, "seconds": seconds}


def window_frequency(time, value, threshold, start, stop):
    """Mean frequency from the first to the last rising edge inside a window."""
    edges = crossings(time, value, threshold, "rise", hysteresis=0.1 * threshold)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def nearest_band(middle, target=TARGET_HZ):
    """Band nearest the target at mid-code, once the bands run so far settle it, else None.

    middle maps band to its mid-code frequency, which falls as the band rises.
    """
    last = max(middle) if middle else -1
    if 0 in middle and middle[0] <= target:
        return 0
    if last == (1 << BAND_BITS) - 1 and middle[last] >= target:
        return last
    for band in sorted(middle):
        if band + 1 in middle and middle[band] >= target >= middle[band + 1]:
            return band if middle[band] - target <= target - middle[band + 1] else band + 1
    return None


def nearest(f_hz, codes, target=TARGET_HZ):
    """Band whose mid-code frequency is nearest the target, and the code that reaches it."""
    middle = [band[1] for band in f_hz]
    band = int(np.argmin([abs(value - target) for value in middle]))
    return band, code_for(f_hz[band], codes, target)


def code_for(row, codes, target=TARGET_HZ):
    """DAC code at which a band reaches the target, clipped to the code range."""
    curve = np.asarray(row, dtype=float)
    if np.any(np.diff(curve) <= 0):
        raise MeasureError(f"frequency does not rise with the DAC code: {curve}")
    return int(round(np.interp(target, curve, codes)))


def supply_run(corner, band, code):
    """Frequency at one band and code before and after a supply step."""
    settle, window = 25e-9, 8e-9
    ends = [settle, 2 * settle]
    dac_lines = held_dac(code)
    supply = f"vdd vdd 0 pwl({stepped_pwl([corner.vdd, corner.vdd + SUPPLY_STEP_V], ends)})"
    # the v2i's own supply rejection is part of this figure
    body = oscillator(corner, band, dac_lines, supply, front=True)
    control = [f"tran 20p {ends[-1]:.4e} 0 16p", "wrdata ring_supply.txt v(p1)"]
    _, seconds = simulate(corner, "fit_ring_supply.sp", "mixlock fit ring supply step",
                          body, control, TRANSIENT_OPTIONS)
    wave = data(corner, "ring_supply.txt")
    before, after = [window_frequency(wave["time"], wave["v(p1)"], corner.vdd / 2, end - window, end)
                     for end in ends]
    return {"supply_hz_per_v": (after - before) / SUPPLY_STEP_V, "seconds": seconds}


def node_gain_run(corner, band, code):
    """Ring gain (Hz/A) for a current step into ctl and, alone, into vpg, at one band and code.

    vpg is reached by its flattened name. Its gain over the ctl gain refers
    the pmos-side mirror's noise to ctl.
    """
    plan = [(0.0, 0.0, 25e-9), (KF_STEP_A, 0.0, 16e-9), (0.0, KF_STEP_A, 16e-9)]
    window = 10e-9
    ends = list(np.cumsum([length for *_, length in plan]))
    dac_lines = held_dac(code)
    body = oscillator(corner, band, dac_lines, f"vdd vdd 0 {corner.vdd}", [
        "* current steps into the two control nodes in turn",
        f"ictl_step 0 ctl pwl({stepped_pwl([step for step, _, _ in plan], ends)})",
        f"ivpg_step 0 xring.vpg pwl({stepped_pwl([step for _, step, _ in plan], ends)})",
    ])
    control = [f"tran 20p {ends[-1]:.4e} 0 16p", "wrdata ring_node_gain.txt v(p1)"]
    _, seconds = simulate(corner, "fit_ring_node_gain.sp", "mixlock fit ring gain from ctl and vpg",
                          body, control, TRANSIENT_OPTIONS)
    wave = data(corner, "ring_node_gain.txt")
    still, ctl, vpg = [window_frequency(wave["time"], wave["v(p1)"], corner.vdd / 2, end - window, end)
                       for end in ends]
    return {"ctl_hz_per_a": (ctl - still) / KF_STEP_A, "vpg_hz_per_a": (vpg - still) / KF_STEP_A,
            "seconds": seconds}


def pole_run(corner, band, code):
    """Pole of the control node from its impedance, with p1 held at mid-rail to break the ring."""
    dac_lines = held_dac(code)
    # the v2i's output capacitance sets part of this pole
    body = oscillator(corner, band, dac_lines, f"vdd vdd 0 {corner.vdd}", [
        "iprobe 0 ctl dc 0 ac 1",
        f"vhold p1 0 {corner.vdd / 2}",
    ], front=True)
    body = [line for line in body if not line.startswith("ikick")]
    # the pmos side is driven through the mirror node vpg, which adds its own pole
    control = ["ac dec 40 1e5 1e10", "let zctl = mag(v(ctl))", "let zvpg = mag(v(xring.vpg))",
               "wrdata ring_pole.txt zctl zvpg"]
    _, seconds = simulate(corner, "fit_ring_pole.sp", "mixlock fit ring control pole",
                          body, control, "gminsteps=0")
    table = data(corner, "ring_pole.txt")
    ctl = first_pole(table["time"], table["zctl"])
    vpg = first_pole(table["time"], table["zvpg"])
    return {"pole_hz": min(ctl, vpg), "pole_ctl_hz": ctl, "pole_vpg_hz": vpg, "seconds": seconds}


def first_pole(frequency, magnitude):
    """Frequency at which a low-pass magnitude first falls 3 dB below its low-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or frequency.size != magnitude.size or np.any(np.diff(frequency) <= 0):
        raise MeasureError("pole: needs an ascending frequency sweep of at least 3 points")
    level = magnitude / magnitude[0]
    below = np.flatnonzero(level < 1 / np.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise MeasureError("pole: the magnitude never falls 3 dB inside the sweep")
    index = below[0]
    span = np.log(frequency[index - 1:index + 1])
    fraction = (1 / np.sqrt(2) - level[index - 1]) / (level[index] - level[index - 1])
    return float(np.exp(span[0] + fraction * (span[1] - span[0])))
