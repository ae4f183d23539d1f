import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from measure import MeasureError

from .deck import OP_OPTIONS, TREF, code_sources, reference_pwl, require, simulate

CROSSOVER_HZ = 2.2e6
COUNT_START = 20e-9
COUNT_PERIODS = 12
RUN_TIMEOUT = 900
WORKERS = 2


@dataclass
class Presets:
    band: int
    dac: int
    gain: int
    nsel: int
    f_vco_hz: float
    dac_slope_hz: float
    kpd_v_per_rad: float
    trim_rad: float
    trim_step_hz: float


def count_frequency(corner, label, band, dac, gain, nsel, trim=0):
    """Ring frequency counted on the VCO/4 clock with the quad held, as the calibration counts it.

    The deck holds the oscillator, both dividers that feed the counter, the
    corrector with the spine load and the proportional path from a muted
    mixer, with the quad held and the reference still. The count starts 20 ns
    after a current kick starts the ring, before the corrector's integrator
    has settled, and reads a few MHz off the locked loop.
    """
    stop = COUNT_START + (COUNT_PERIODS + 2) * 4 / 0.6e9
    vdd = corner.vdd
    band_nets = " ".join(f"band{index}" for index in range(4))
    dac_nets = " ".join(f"dac{index}" for index in range(10))
    gain_nets = " ".join(f"gain{index}" for index in range(5))
    body = [
        f"vdd vdd 0 {vdd}",
        *code_sources(corner, "band", band, 4),
        *code_sources(corner, "dac", dac, 10),
        *code_sources(corner, "gain", gain, 5),
        f"vrefo refo 0 {vdd}",
        "vrefo_b refo_b 0 0",
        f"vmute mute 0 {vdd}",
        f"vtrim_p trim_p 0 {vdd if trim > 0 else 0}",
        f"vtrim_m trim_m 0 {vdd if trim < 0 else 0}",
        "xbias vbn vbp vbt vdd 0 bias",
        "xmixer refo refo_b 0 0 mute trim_p trim_m vbn mixp mixn vdd 0 mixer",
        "xamp mixp mixn ampp ampn vbn vbp vdd 0 amp",
        f"xv2i ampp ampn {gain_nets} ctl vbn vbp vdd 0 v2i",
        f"xdac {dac_nets} ctl vbp vdd 0 dac",
        f"xring ctl {band_nets} p1 p2 p3 vbp vdd 0 ring",
        "xoutbuf p1 p2 p3 clk_dcc clk_div vdd 0 outbuf",
        "xdiv2a clk_div half half_b vdd 0 div2",
        "xdiv2b half cnt_clk quarter_b vdd 0 div2",
        "* real loads: the divide-by-4/5/6 input and the spine",
        f"xdiv456 cnt_clk nsel0 nsel1 div div_b vdd 0 div456",
        *code_sources(corner, "nsel", nsel, 2),
        "xdcc clk_dcc clk_out vbn vbp vdd 0 dcc",
        "cspine clk_out 0 500f",
        "* start-up kick, since the operating point is a balanced ring",
        "ikick p1 0 pulse(0 200u 0 20p 20p 200p 1)",
    ]
    half = vdd / 2
    control = [
        f"tran 20p {stop:.4e} 0 16p",
        f"meas tran t_first when v(cnt_clk)={half} rise=1 td={COUNT_START:.4e}",
        f"meas tran t_last when v(cnt_clk)={half} rise={COUNT_PERIODS + 1} td={COUNT_START:.4e}",
        f"let f_vco = {4 * COUNT_PERIODS} / (t_last - t_first)",
        'echo "f_vco_hz = $&f_vco"',
    ]
    figures = simulate(corner, f"count_{label}.sp", f"mixlock frequency count {label}",
                       body, control, RUN_TIMEOUT, OP_OPTIONS)
    return require(figures, "f_vco_hz")[0]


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
        "xbias vbn vbp vbt vdd 0 bias",
        "xrefbuf ref refo refo_b vdd 0 refbuf",
        div, div_b,
        "rdiv div divq 200",
        "rdiv_b div_b divq_b 200",
        "vmute mute 0 0",
        f"vtrim_p trim_p 0 {vdd if trim > 0 else 0}",
        f"vtrim_m trim_m 0 {vdd if trim < 0 else 0}",
        "xmixer refo refo_b divq divq_b mute trim_p trim_m vbn mixp mixn vdd 0 mixer",
        "* real loads: amplifier and integrator inputs",
        "xamp mixp mixn ampp ampn vbn vbp vdd 0 amp",
        "xintdump mixp mixn refo refo_b vbn intp intn vdd 0 intdump",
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
                       body, control, RUN_TIMEOUT, OP_OPTIONS)
    return require(figures, "mix_average_v")[0]


def in_parallel(function, calls):
    """Independent runs side by side, each a single-threaded ngspice."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *call) for call in calls]
        return [future.result() for future in futures]


def find_presets(corner, ndiv, nsel, log):
    """Band, DAC and gain presets by the calibration's own counts, run on this corner's blocks."""
    target = ndiv / TREF
    gain_mid = 16

    # band: binary search at mid-code, then the neighbour
    counts = {}

    def band_count(band):
        if band not in counts:
            counts[band] = count_frequency(corner, f"band{band}", band, 512, gain_mid, nsel)
            log(f"band {band} at code 512: {counts[band] / 1e9:.4f} GHz")
        return counts[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if band_count(band | bit) >= target:
            band |= bit
    if band < 15:
        band_count(band + 1)
    if band_count(band) < target and band > 0:
        band_count(band - 1)
    band = min(counts, key=lambda code: abs(counts[code] - target))

    # dac: two counts and interpolation
    low, high = in_parallel(count_frequency, [(corner, "dac256", band, 256, gain_mid, nsel),
                                              (corner, "dac768", band, 768, gain_mid, nsel)])
    slope = (high - low) / 512
    if not slope > 0:
        raise MeasureError(f"ring frequency does not rise with the DAC code: {low:.4e} to {high:.4e} Hz")
    code = round(256 + (target - low) / slope)
    if not 0 <= code <= 1023:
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

    # gain: trim step at two codes, linear in the code
    calls = [(corner, f"gain{gain}_{name}", band, code, gain, nsel, trim)
             for gain in (8, 24) for name, trim in (("plus", 1), ("minus", -1))]
    counted = in_parallel(count_frequency, calls)
    steps = {8: counted[0] - counted[1], 24: counted[2] - counted[3]}
    for gain, step in steps.items():
        log(f"gain {gain}: trim step {step / 1e6:.3f} MHz")
    wanted = 2 * trim_rad * ndiv * CROSSOVER_HZ
    per_code = (steps[24] - steps[8]) / 16
    if not per_code > 0:
        raise MeasureError(f"trim step does not grow with the gain code: {steps}")
    gain = min(31, max(0, round(8 + (wanted - steps[8]) / per_code)))
    log(f"kpd {kpd:.4f} V/rad, trim {trim_rad:.4f} rad, wanted step {wanted / 1e6:.3f} MHz, gain {gain}")

    # last count after the gain code is set, because the code moves the v2i's
    # standing current and with it the frequency
    middle = count_frequency(corner, f"dac{code}", band, code, gain, nsel)
    code = min(1023, max(0, round(code + (target - middle) / slope)))
    log(f"band {band}, dac {code}: {middle / 1e9:.5f} GHz before correction, {slope / 1e3:.1f} kHz/LSB")

    return Presets(band, code, gain, nsel, middle, slope, kpd, trim_rad, wanted)
