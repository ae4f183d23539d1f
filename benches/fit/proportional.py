import numpy as np

from measure import MeasureError

from .blocks import DAC_BITS, GAIN_BITS, bias, bus, code_bits, code_sources, instance
from .common import control_input, muted_front
from .run import data, simulate

GAIN_MID = 16
SMALL_SWEEP_V = 0.01
WIDE_SWEEP_V = 1.4
SMALL_STEP_V = 0.005
WIDE_STEP_V = 0.02


def ring_load(vdd):
    """The ring's control input with the DAC at mid-code, as the v2i's load."""
    mid = 1 << (DAC_BITS - 1)
    dac_nets = bus("dac", DAC_BITS)
    return [
        *code_sources(vdd, "dac", mid, DAC_BITS),
        instance("dac", "dac", {**{f"d{index}": net for index, net in enumerate(dac_nets)},
                                "iout": "ctl"}),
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
    gain, poles = two_pole_fit(table["time"], response)
    return {"gain": gain, "poles_hz": poles, "seconds": seconds}


def two_pole_fit(frequency, response):
    """DC gain and two real poles (Hz) of a measured low-pass response.

    1/H = (1 + s/p1)(1 + s/p2) / G = (1 + a s + b s^2) / G is linear in a and b,
    which are fitted by least squares up to where the magnitude has fallen 20 dB.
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
    fallen = np.flatnonzero(np.abs(normal) < 0.1)
    last = fallen[0] if fallen.size else frequency.size
    if last < 5:
        raise MeasureError("two-pole fit: too few points above -20 dB")
    omega = 2 * np.pi * frequency[:last]
    excess = 1 / normal[:last] - 1
    rows = np.concatenate([np.column_stack([np.zeros_like(omega), -omega ** 2]),
                           np.column_stack([omega, np.zeros_like(omega)])])
    (a, b), *_ = np.linalg.lstsq(rows, np.concatenate([excess.real, excess.imag]), rcond=None)
    if not (a > 0 and b > 0):
        raise MeasureError(f"two-pole fit: the response is not a low-pass (a={a:.3e}, b={b:.3e})")
    if a * a >= 4 * b:
        roots = np.roots([b, a, 1.0])
        return gain, sorted(float(-root.real / (2 * np.pi)) for root in roots)

    # a slightly complex pair is given as the nearest double real pole, fitted alone
    best = None
    for tau in np.geomspace(np.sqrt(b) / 3, np.sqrt(b) * 3, 2001):
        error = np.sum(np.abs(np.log(normal[:last] * (1 + 1j * omega * tau) ** 2)) ** 2)
        if best is None or error < best[0]:
            best = (error, tau)
    pole = float(1 / (2 * np.pi * best[1]))
    return gain, [pole, pole]


def v2i_run(corner, codes):
    """Output current against differential input at some gain codes, wide at gain 16.

    Every sweep step of a deck with the bias falls back to source stepping, so
    the codes are split over two decks.
    """
    body = [
        f"vdd vdd 0 {corner.vdd}",
        bias(),
        *muted_front(corner.vdd),
        "* differential input in series with the amplifier outputs",
        "vd vd 0 0",
        "esp inp ampp vd 0 0.5",
        "esn inn ampn vd 0 -0.5",
        *[f"vg{index} g{index} 0 0" for index in range(GAIN_BITS)],
        instance("v2i", "v2i", {"inp": "inp", "inn": "inn",
                                **{f"g{index}": f"g{index}" for index in range(GAIN_BITS)},
                                "iout": "iout"}),
        "viout iout ctl 0",
        *ring_load(corner.vdd),
    ]
    control = []
    for code in codes:
        control += [f"alter vg{index} dc = {bit * corner.vdd}"
                    for index, bit in enumerate(code_bits(code, GAIN_BITS))]
        span, step = (WIDE_SWEEP_V, WIDE_STEP_V) if code == GAIN_MID else (SMALL_SWEEP_V, SMALL_STEP_V)
        control += [f"dc vd {-span} {span + step / 2:.4f} {step}",
                    "let vin = v(inp) - v(inn)",
                    "let iout = i(viout)",
                    f"wrdata v2i_code{code}.txt vin iout"]
    label = f"{codes[0]}_{codes[-1]}"
    _, seconds = simulate(corner, f"fit_v2i_{label}.sp", f"mixlock fit v2i transfer codes {label}",
                          body, control, "gminsteps=0")
    result = {"gm_a_per_v": {}, "offset_a": {}, "seconds": seconds}
    for code in codes:
        table = data(corner, f"v2i_code{code}.txt")
        result["gm_a_per_v"][code], result["offset_a"][code] = small_signal(table["vin"], table["iout"])
        if code == GAIN_MID:
            result["limit_a"] = half_gm_current(table["vin"], table["iout"])
    return result


def v2i_figures(parts):
    merged = {"gm_a_per_v": {}, "offset_a": {}}
    for part in parts:
        for key in merged:
            merged[key].update(part[key])
        if "limit_a" in part:
            merged["limit_a"] = part["limit_a"]
    codes = range(1 << GAIN_BITS)
    missing = [code for code in codes if code not in merged["gm_a_per_v"]]
    if missing or "limit_a" not in merged:
        raise MeasureError(f"v2i: codes {missing} or the limit missing from the runs")
    return {"gm_a_per_v": [merged["gm_a_per_v"][code] for code in codes],
            "offset_a": [merged["offset_a"][code] for code in codes], "limit_a": merged["limit_a"]}


def small_signal(vin, iout, span=0.01):
    """Slope and value at zero input of a line fitted within ±span of zero."""
    vin = np.asarray(vin, dtype=float)
    iout = np.asarray(iout, dtype=float)
    near = np.abs(vin) <= span
    if np.count_nonzero(near) < 3 or vin.min() > 0 or vin.max() < 0:
        raise MeasureError("v2i: the sweep has too few points around zero input")
    slope, value = np.polyfit(vin[near], iout[near], 1)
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
