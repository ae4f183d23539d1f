import numpy as np

from measure import MeasureError

from ..dac_mirror import held_dac_lines
from .blocks import DAC_BITS, GAIN_BITS, bias, bit_pwl, bus, code_sources, instance
from .common import control_input, muted_front
from .run import TRANSIENT_OPTIONS, data, simulate

GAIN_MID = 16
SMALL_SWEEP_V = 0.01
WIDE_SWEEP_V = 1.4
SMALL_STEP_V = 0.005
WIDE_STEP_V = 0.02
FIT_LEVEL = 10 ** (-10 / 20)
RIPPLE_HZ = 100e6


def ring_load(vdd):
    """The ring's control input with the DAC's current at mid-code from mirrors, as the v2i's load."""
    mid = 1 << (DAC_BITS - 1)
    return [
        *held_dac_lines(mid, "ctl"),
        *control_input(vdd),
    ]


def amp_run(corner):
    """AC response from the mixer outputs to the v2i inputs, the v2i at gain 16 on the ring."""
    gains = bus("gain", GAIN_BITS)
    body = [
        f"vdd vdd 0 {corner.vdd}",
        bias(),
        *muted_front(corner.vdd, amp_in=("inp", "inn"), amp_out=("outp", "outn")),
        "* differential test signal in series with the mixer outputs",
        "vsp mixp inp dc 0 ac 0.5",
        "vsn mixn inn dc 0 ac -0.5",
        *code_sources(corner.vdd, "gain", GAIN_MID, GAIN_BITS),
        instance("v2i", "v2i", {"inp": "outp", "inn": "outn",
                                **{f"g{index}": net for index, net in enumerate(gains)},
                                "iout": "ctl"}),
        *ring_load(corner.vdd),
    ]
    control = [
        "ac dec 20 1e4 1e9",
        "let response = (v(outp) - v(outn)) / (v(inp) - v(inn))",
        "let response_re = real(response)",
        "let response_im = imag(response)",
        "wrdata amp_ac.txt response_re response_im",
    ]
    _, seconds = simulate(corner, "fit_amp.sp", "mixlock fit amplifier response", body, control,
                          "gminsteps=0")
    table = data(corner, "amp_ac.txt")
    response = table["response_re"] + 1j * table["response_im"]
    gain, poles, quality = two_pole_fit(table["time"], response)
    ripple = np.interp(np.log(RIPPLE_HZ), np.log(table["time"]), np.abs(response)) / abs(gain)
    return {"gain": gain, "poles_hz": poles, "quality": quality,
            "ripple_100mhz_db": float(20 * np.log10(ripple)), "seconds": seconds}


def two_pole_fit(frequency, response):
    """DC gain, two real poles (Hz) and the quality factor of a measured low-pass response.

    1/H = (1 + s/p1)(1 + s/p2) / G = (1 + a s + b s^2) / G is linear in a and b,
    which are fitted by least squares up to where the magnitude has fallen 10 dB,
    below the input notch's reach.
    The quality factor sqrt(b)/a is under 0.5 for two real poles.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 10 or frequency.size != response.size or np.any(np.diff(frequency) <= 0):
        raise MeasureError("two-pole fit: needs an ascending sweep of at least 10 points")
    if not np.all(np.isfinite(response)):
        raise MeasureError("two-pole fit: response is not finite")
    gain = float(np.real(response[0]))
    if gain == 0 or abs(np.imag(response[0])) > 0.02 * abs(gain):
        raise MeasureError("two-pole fit: the sweep does not start inside the pass band")
    normal = response / gain
    fallen = np.flatnonzero(np.abs(normal) < FIT_LEVEL)
    last = fallen[0] if fallen.size else frequency.size
    if last < 5:
        raise MeasureError("two-pole fit: too few points above -10 dB")
    omega = 2 * np.pi * frequency[:last]
    excess = 1 / normal[:last] - 1
    rows = np.concatenate([np.column_stack([np.zeros_like(omega), -omega ** 2]),
                           np.column_stack([omega, np.zeros_like(omega)])])
    (a, b), *_ = np.linalg.lstsq(rows, np.concatenate([excess.real, excess.imag]), rcond=None)
    if not (a > 0 and b > 0):
        raise MeasureError(f"two-pole fit: the response is not a low-pass (a={a:.3e}, b={b:.3e})")
    quality = float(np.sqrt(b) / a)
    if a * a >= 4 * b:
        roots = np.roots([b, a, 1.0])
        return gain, sorted(float(-root.real / (2 * np.pi)) for root in roots), quality

    # a slightly complex pair is given as the nearest double real pole, fitted alone
    best = None
    for tau in np.geomspace(np.sqrt(b) / 3, np.sqrt(b) * 3, 2001):
        error = np.sum(np.abs(np.log(normal[:last] * (1 + 1j * omega * tau) ** 2)) ** 2)
        if best is None or error < best[0]:
            best = (error, tau)
    pole = float(1 / (2 * np.pi * best[1]))
    return gain, [pole, pole], quality


CODE_SETTLE = 3e-6
STEP_HOLD = 40e-9
RAMP = 2e-6
EDGE = 100e-12


def v2i_schedule(codes):
    """Gain code, input steps and their read times, and the ramp of the wide sweep, in one transient.

    A transient carries its state from step to step. A DC sweep here starts every
    step from source stepping, which at the fast corner lands some steps on another
    operating point.
    """
    steps = [SMALL_STEP_V * index for index in range(-round(SMALL_SWEEP_V / SMALL_STEP_V),
                                                       round(SMALL_SWEEP_V / SMALL_STEP_V) + 1)]
    time = 0.0
    code_points, input_points, reads, ramps = [], [(0.0, steps[0])], {}, {}
    for code in codes:
        code_points.append((time, code))
        input_points += [(time, input_points[-1][1]), (time + EDGE, steps[0])]
        time += CODE_SETTLE
        reads[code] = []
        for step in steps:
            input_points += [(time, input_points[-1][1]), (time + EDGE, step)]
            time += STEP_HOLD
            reads[code].append(time - EDGE)
        if code == GAIN_MID:
            input_points += [(time, input_points[-1][1]), (time + CODE_SETTLE, -WIDE_SWEEP_V)]
            time += 2 * CODE_SETTLE
            input_points.append((time, -WIDE_SWEEP_V))
            ramps[code] = (time, time + RAMP)
            time += RAMP
            input_points.append((time, WIDE_SWEEP_V))
            input_points += [(time + CODE_SETTLE, steps[0])]
            time += 2 * CODE_SETTLE
    input_points.append((time, input_points[-1][1]))
    return code_points, increasing(input_points), reads, ramps, time


def increasing(points):
    """PWL points with strictly rising times, a repeated time dropped or moved a picosecond on."""
    kept = [points[0]]
    for time, value in points[1:]:
        if time <= kept[-1][0]:
            if value == kept[-1][1]:
                continue
            time = kept[-1][0] + 1e-12
        kept.append((time, value))
    return kept


def v2i_run(corner, codes):
    """Output current against differential input at some gain codes, wide at gain 16."""
    code_points, input_points, reads, ramps, stop = v2i_schedule(codes)

    steps = " ".join(f"{time:.6e} {value:.5g}" for time, value in input_points)
    body = [
        f"vdd vdd 0 {corner.vdd}",
        bias(),
        *muted_front(corner.vdd),
        "* differential input in series with the amplifier outputs, centred by the control block",
        "vcentre vd vstep dc 0",
        f"vstep vstep 0 pwl({steps})",
        "esp inp ampp vd 0 0.5",
        "esn inn ampn vd 0 -0.5",
        *[f"vg{index} g{index} 0 pwl({bit_pwl(corner.vdd, code_points, index, GAIN_BITS, stop, EDGE)})"
          for index in range(GAIN_BITS)],
        instance("v2i", "v2i", {"inp": "inp", "inn": "inn",
                                **{f"g{index}": f"g{index}" for index in range(GAIN_BITS)},
                                "iout": "iout"}),
        "viout iout ctl 0",
        *ring_load(corner.vdd),
    ]
    # centred where the v2i inputs are equal, across the amplifier's offset
    control = ["op", "let centre = v(ampn) - v(ampp)", "alter vcentre dc = $&centre",
               f"tran 1n {stop:.5e} 0 2n", "let vin = v(inp) - v(inn)", "let iout = i(viout)",
               f"wrdata v2i_{codes[0]}_{codes[-1]}.txt vin iout"]
    label = f"{codes[0]}_{codes[-1]}"
    _, seconds = simulate(corner, f"fit_v2i_{label}.sp", f"mixlock fit v2i transfer codes {label}",
                          body, control, TRANSIENT_OPTIONS)
    table = data(corner, f"v2i_{label}.txt")
    result = {"gm_a_per_v": {}, "offset_a": {}, "seconds": seconds}
    for code in codes:
        vin = np.interp(reads[code], table["time"], table["vin"])
        iout = np.interp(reads[code], table["time"], table["iout"])
        result["gm_a_per_v"][code], result["offset_a"][code] = small_signal(vin, iout)
        if code in ramps:
            inside = (table["time"] >= ramps[code][0]) & (table["time"] <= ramps[code][1])
            result["limit_a"] = half_gm_current(table["vin"][inside], table["iout"][inside])
    return result


def v2i_figures(parts):
    merged = {"gm_a_per_v": {}, "offset_a": {}}
    for part in parts:
        for key in ("gm_a_per_v", "offset_a"):
            merged[key].update(part[key])
        if "limit_a" in part:
            merged["limit_a"] = part["limit_a"]
    codes = range(1 << GAIN_BITS)
    missing = [code for code in codes if code not in merged["gm_a_per_v"]]
    if missing or "limit_a" not in merged:
        raise MeasureError(f"v2i: codes {missing} or the limit missing from the runs")
    return {"gm_a_per_v": [merged["gm_a_per_v"][code] for code in codes],
            "offset_a": [merged["offset_a"][code] for code in codes], "limit_a": merged["limit_a"]}


def small_signal(vin, iout, points=5):
    """Slope and value at zero input of a line through the points nearest zero input.

    Points off the line by more than a tenth of the swing mean an operating point
    jumped, and fail.
    """
    vin = np.asarray(vin, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if vin.size < points or vin.size != iout.size or vin.min() > 0 or vin.max() < 0:
        raise MeasureError("v2i: the sweep does not cross zero input with enough points")
    near = np.argsort(np.abs(vin))[:points]
    slope, value = np.polyfit(vin[near], iout[near], 1)
    residual = iout[near] - (slope * vin[near] + value)
    swing = abs(slope) * np.ptp(vin[near])
    if not swing > 0 or np.max(np.abs(residual)) > 0.1 * swing:
        raise MeasureError("v2i: the output is not a line near zero input")
    return float(slope), float(value)


def half_gm_current(vin, iout):
    """Mean magnitude of the output current, from its zero-input value, where Gm has halved on each side."""
    vin = np.asarray(vin, dtype=float)
    iout = np.asarray(iout, dtype=float)
    order = np.argsort(vin)
    vin, iout = vin[order], iout[order]
    slope, standing = small_signal(vin, iout)
    gm = np.gradient(iout, vin) / slope
    centre = int(np.argmin(np.abs(vin)))
    currents = []
    for side in (range(centre, vin.size), range(centre, -1, -1)):
        for index in side:
            if gm[index] < 0.5:
                currents.append(abs(iout[index] - standing))
                break
        else:
            raise MeasureError("v2i: Gm never halves inside the sweep")
    return float(np.mean(currents))
