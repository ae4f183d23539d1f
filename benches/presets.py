import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

from measure import MeasureError

from .deck import (OP_OPTIONS, TREF, block_instance, code_sources, code_width, held_guess,
                   reference_pwl, require, simulate, top_guess, top_instance)

CROSSOVER_HZ = 2.2e6
COUNT_START = 20e-9
COUNT_SETTLED = 120e-9
COUNT_REFERENCE = 5e-9
COUNT_PERIODS = 24
BAND_PERIODS = 6
LAST_PERIODS = 48
WORKERS = 2


@dataclass
class Presets:
    band: int
    dac: int
    gain: int
    nsel: int
    target_hz: float
    dac_slope_hz: float
    kpd_v_per_rad: float
    trim_rad: float
    trim_step_hz: float
    gain_exact: float
    first_dac: int
    counted_hz: float = math.nan
    count_drift_hz: float = math.nan
    guess: list = field(default_factory=list, repr=False)


def count_frequency(corner, guess, label, band, dac, gain, nsel, trim=0, start=COUNT_START,
                    windows=1, slowest_hz=0.6e9, periods=COUNT_PERIODS, held=True):
    """Ring frequency counted on the VCO/4 clock of the muted analog top, as the calibration counts it.

    The top runs open loop at the given codes with the reference running and
    the proportional path fed from the muted mixer. It starts with uic from
    the guess, one operating point of the muted top for every count, because
    the operating point at some codes takes ngspice's slowest method. Each
    window holds a number of periods of the VCO/4 clock, the first starting at
    start, and one frequency is returned for each window. The DAC's current is
    held at its code by kit-device mirrors, or with held=False comes from the
    DAC itself.
    """
    stop = start + (windows * periods + 2) * 4 / slowest_hz
    vdd = corner.vdd
    reference = [COUNT_REFERENCE + index * TREF for index in range(int(stop / TREF) + 2)]
    body = [
        *(top_instance(corner, held_dac=dac) if held else top_instance(corner)),
        *reference_pwl(reference, stop, vdd),
        *code_sources(corner, "band", band),
        *([] if held else code_sources(corner, "dac", dac)),
        *code_sources(corner, "gain", gain),
        *code_sources(corner, "nsel", nsel),
        f"vmute mute 0 {vdd}",
        f"vtrim_p trim_p 0 {vdd if trim > 0 else 0}",
        f"vtrim_m trim_m 0 {vdd if trim < 0 else 0}",
        *(held_guess(guess) if held else guess),
    ]
    half = vdd / 2
    control = [f"tran 20p {stop:.4e} 0 16p uic"]
    for window in range(windows + 1):
        control.append(f"meas tran t_{window} when v(cnt_clk)={half} "
                       f"rise={window * periods + 1} td={start:.4e}")
    for window in range(windows):
        control += [f"let f_vco = {4 * periods} / (t_{window + 1} - t_{window})",
                    f'echo "f_vco_{window}_hz = $&f_vco"']
    figures = simulate(corner, f"count_{label}.sp", f"mixlock frequency count {label}",
                       body, control)
    return require(figures, *[f"f_vco_{window}_hz" for window in range(windows)])


def count_one(*arguments):
    return count_frequency(*arguments)[0]


def mixer_average(corner, label, phase_rad, trim=0):
    """Mean differential mixer output over whole reference periods at a divided-clock phase."""
    delay = TREF / 4 + phase_rad / (2 * math.pi) * TREF
    periods = 8
    stop = (periods + 2) * TREF
    rising = [TREF * (index + 0.5) for index in range(periods + 2)]
    vdd = corner.vdd
    edge = 100e-12
    div = (f"vdiv div 0 pulse(0 {vdd} {TREF / 2 + delay - edge / 2:.5e} {edge} {edge}"
           f" {TREF / 2 - edge:.5e} {TREF:.5e})")
    div_b = (f"vdiv_b div_b 0 pulse({vdd} 0 {TREF / 2 + delay - edge / 2:.5e} {edge} {edge}"
             f" {TREF / 2 - edge:.5e} {TREF:.5e})")
    body = [
        f"vdd vdd 0 {vdd}",
        *reference_pwl(rising, stop, vdd),
        block_instance("bias", "bias"),
        block_instance("refbuf", "refbuf"),
        div, div_b,
        "rdiv div divq 200",
        "rdiv_b div_b divq_b 200",
        "vmute mute 0 0",
        f"vtrim_p trim_p 0 {vdd if trim > 0 else 0}",
        f"vtrim_m trim_m 0 {vdd if trim < 0 else 0}",
        block_instance("mixer", "mixer", {"div": "divq", "div_b": "divq_b"}),
        "* real loads: amplifier and integrator inputs",
        block_instance("amp", "amp", {"inp": "mixp", "inn": "mixn", "outp": "ampp", "outn": "ampn"}),
        block_instance("intdump", "intdump", {"inp": "mixp", "inn": "mixn", "clk": "refc",
                                              "clk_b": "0", "outp": "intp", "outn": "intn"}),
    ]
    start = (2 + 0.5) * TREF
    end = start + (periods - 1) * TREF
    control = [
        f"tran 20p {stop:.4e} 0 50p",
        f"meas tran mix_p avg v(mixp) from={start:.5e} to={end:.5e}",
        f"meas tran mix_n avg v(mixn) from={start:.5e} to={end:.5e}",
        "let mix_average = mix_p - mix_n",
        'echo "mix_average_v = $&mix_average"',
    ]
    figures = simulate(corner, f"mixer_{label}.sp", f"mixlock mixer characteristic {label}",
                       body, control, OP_OPTIONS)
    return require(figures, "mix_average_v")[0]


def in_parallel(function, calls):
    """Independent runs side by side, each a single-threaded ngspice."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *call) for call in calls]
        return [future.result() for future in futures]


def find_presets(corner, ndiv, nsel, log):
    """Band, DAC and gain presets by the calibration's own counts, run on this corner's blocks."""
    target = ndiv / TREF
    gain_low, gain_high = 8, 24
    middle_code = 1 << (code_width("dac") - 1)
    full_code = (1 << code_width("dac")) - 1
    last_band = (1 << code_width("band")) - 1
    far = (last_band + 1) // 2
    guess = top_guess(corner, "count_start",
                      {"band": far, "dac": middle_code, "gain": 16, "nsel": nsel})

    # band: the ring's period is nearly linear in the band code, so two
    # counts far apart predict the band, and counts of a pair of neighbours
    # then bracket the target
    counts = {}

    def band_counts(bands):
        wanted = sorted(set(bands) - set(counts))
        found = in_parallel(count_one, [(corner, guess, f"band{band}", band, middle_code, 16, nsel,
                                         0, COUNT_START, 1, 0.6e9, BAND_PERIODS)
                                        for band in wanted])
        for band, frequency in zip(wanted, found):
            counts[band] = frequency
            log(f"band {band} at code {middle_code}: {frequency / 1e9:.4f} GHz")

    band_counts([0, far])
    per_band = (1 / counts[far] - 1 / counts[0]) / far
    if not per_band > 0:
        raise MeasureError(f"ring does not slow down with the band code: {counts}")
    band = min(last_band - 1, max(0, math.floor((1 / target - 1 / counts[0]) / per_band)))
    for _ in range(last_band):
        band_counts([band, band + 1])
        if counts[band] < target and band > 0:
            band -= 1
        elif counts[band + 1] >= target and band + 1 < last_band:
            band += 1
        else:
            break
    band = min((band, band + 1), key=lambda code: abs(counts[code] - target))

    # dac: counts a quarter of the span either side of mid-code
    codes = (middle_code // 2, 3 * middle_code // 2)
    low, high = in_parallel(count_one, [(corner, guess, f"dac{code}", band, code, 16, nsel, 0,
                                         COUNT_START, 1, 0.8 * target) for code in codes])
    slope = (high - low) / (codes[1] - codes[0])
    if not slope > 0:
        raise MeasureError(f"ring frequency does not rise with the DAC code: {low:.4e} to {high:.4e} Hz")
    code = round(codes[0] + (target - low) / slope)
    if not 0 <= code <= full_code:
        raise MeasureError(f"band {band} cannot reach {target / 1e9:.3f} GHz: DAC code {code}")

    # detector gain and trim step on the mixer at this corner
    lag, lead, trimmed = in_parallel(mixer_average, [(corner, "lag", 0.3), (corner, "lead", -0.3),
                                                     (corner, "trim", 0.0, 1)])
    kpd = (lag - lead) / 0.6
    if not kpd > 0:
        raise MeasureError(f"mixer output does not rise with lag: {lead:.4f} V to {lag:.4f} V")
    trim_rad = (trimmed - (lag + lead) / 2) / kpd
    if not trim_rad > 0:
        raise MeasureError(f"trim_p moves the mixer the wrong way: {trim_rad:.4f} rad")

    # gain: trim step at two codes; the v2i's gain is exponential in its code,
    # so the logarithm of the step is interpolated
    calls = [(corner, guess, f"gain{gain}_{name}", band, code, gain, nsel, trim, COUNT_SETTLED, 1,
              0.8 * target)
             for gain in (gain_low, gain_high) for name, trim in (("plus", 1), ("minus", -1))]
    counted = in_parallel(count_one, calls)
    steps = {gain_low: counted[0] - counted[1], gain_high: counted[2] - counted[3]}
    for gain, step in steps.items():
        log(f"gain {gain}: trim step {step / 1e6:.3f} MHz")
    if not 0 < steps[gain_low] < steps[gain_high]:
        raise MeasureError(f"trim step does not grow with the gain code: {steps}")
    wanted = 2 * trim_rad * ndiv * CROSSOVER_HZ
    per_code = math.log(steps[gain_high] / steps[gain_low]) / (gain_high - gain_low)
    exact = gain_low + math.log(wanted / steps[gain_low]) / per_code
    gain = min((1 << code_width("gain")) - 1, max(0, round(exact)))
    log(f"kpd {kpd:.4f} V/rad, trim {trim_rad:.4f} rad, wanted step {wanted / 1e6:.3f} MHz, "
        f"gain {exact:.2f} set to {gain}")

    return Presets(band, code, gain, nsel, target, slope, kpd, trim_rad, wanted, exact, code,
                   guess=guess)


def last_count(corner, presets, log):
    """The DAC preset corrected by a last count at the chosen gain code.

    The gain code moves the v2i's standing current and with it the frequency,
    so this count follows the gain trim. It waits until the proportional path
    has settled from the reference's start, which moves the ring by a few MHz
    over the first 100 ns, and it spans 8 reference periods at the target,
    because 40 ns windows of the ring scatter by about 2 MHz. It counts on the
    DAC itself: the held mirror has no output switches, so its sources see
    about 0.36 V more drain voltage and give about 0.6 % more current (1.35
    MHz at code 1536 and band 5 at tt), which would go straight into the preset.
    """
    target = presets.target_hz
    first, second = count_frequency(corner, presets.guess, "last", presets.band, presets.dac,
                                    presets.gain, presets.nsel, start=COUNT_SETTLED, windows=2,
                                    slowest_hz=0.9 * target, periods=LAST_PERIODS // 2, held=False)
    counted = (first + second) / 2
    full_code = (1 << code_width("dac")) - 1
    code = min(full_code, max(0, round(presets.dac + (target - counted) / presets.dac_slope_hz)))
    log(f"band {presets.band}, dac {presets.dac}: {first / 1e9:.5f} and {second / 1e9:.5f} GHz, "
        f"{presets.dac_slope_hz / 1e3:.1f} kHz/LSB, dac set to {code}")
    return replace(presets, dac=code, counted_hz=counted, count_drift_hz=second - first)
