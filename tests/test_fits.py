import json
import math
import threading
from pathlib import Path

import numpy as np
import pytest

from benches.fit import blocks, detector, integral, noise, proportional, ring
from benches.fit.blocks import PORTS, instance
from benches.fit.run import Scheduler
from benches.deck import Corner
from benches.fits import at_frequency, key_figures, plain
from measure import MeasureError
from model import load_fit, parse_fit
from model.noise import current_frequency_density

CASES = Path(__file__).resolve().parent / "cases"


# ring frequency

def square(frequency, stop, step=5e-12, vdd=1.8):
    time = np.arange(0, stop, step)
    return time, vdd / 2 * (1 + np.sin(2 * np.pi * frequency * time))


def test_window_frequency_of_a_known_tone():
    time, value = square(1.2e9, 20e-9)
    assert ring.window_frequency(time, value, 0.9, 5e-9, 15e-9) == pytest.approx(1.2e9, rel=1e-4)


def test_window_frequency_needs_edges():
    time, value = square(1.2e9, 20e-9)
    with pytest.raises(MeasureError):
        ring.window_frequency(time, value, 0.9, 5e-9, 6e-9)


def test_nearest_band_and_code():
    codes = [0, 512, 1023]
    f_hz = [[1.3e9, 1.4e9, 1.5e9], [1.1e9, 1.19e9, 1.28e9], [0.9e9, 1.0e9, 1.1e9]]
    band, code = ring.nearest(f_hz, codes)
    assert band == 1
    assert code == round(512 + 0.01e9 / 0.09e9 * 511)


def test_nearest_refuses_a_falling_band():
    with pytest.raises(MeasureError):
        ring.nearest([[1.3e9, 1.2e9, 1.1e9]], [0, 512, 1023])


def test_stepped_pwl_holds_each_value_to_its_segment_end():
    text = ring.stepped_pwl([0, 4e-6, 0], [10e-9, 20e-9, 30e-9]).split()
    points = list(zip(map(float, text[::2]), map(float, text[1::2])))
    assert points[0] == (0.0, 0.0)
    assert (10e-9, 0.0) in points and (20e-9, 4e-6) in points
    assert points[-1] == (30e-9, 0.0)


# poles

def one_pole(frequency, pole, gain=3.0):
    return gain / (1 + 1j * frequency / pole)


def test_first_pole_of_a_single_pole():
    frequency = np.geomspace(1e5, 1e10, 201)
    magnitude = np.abs(one_pole(frequency, 60e6))
    assert ring.first_pole(frequency, magnitude) == pytest.approx(60e6, rel=0.01)


def test_first_pole_needs_the_fall():
    frequency = np.geomspace(1e5, 1e6, 20)
    with pytest.raises(MeasureError):
        ring.first_pole(frequency, np.abs(one_pole(frequency, 60e6)))


def test_two_pole_fit_finds_both_poles_in_either_order():
    frequency = np.geomspace(1e4, 1e9, 101)
    response = 5 / ((1 + 1j * frequency / 25e6) * (1 + 1j * frequency / 15e6))
    gain, poles, quality = proportional.two_pole_fit(frequency, response)
    assert gain == pytest.approx(5, rel=1e-3)
    assert poles == pytest.approx([15e6, 25e6], rel=0.01)
    assert quality == pytest.approx(np.sqrt(15 * 25) / 40, rel=0.01)


def test_two_pole_fit_gives_a_complex_pair_as_a_double_pole():
    frequency = np.geomspace(1e4, 1e9, 101)
    s = 1j * frequency / 20e6
    response = 5 / (1 + 1.6 * s + s * s)
    _, poles, quality = proportional.two_pole_fit(frequency, response)
    assert quality == pytest.approx(1 / 1.6, rel=0.01)
    assert poles[0] == poles[1]
    assert 15e6 < poles[0] < 25e6


def test_two_pole_fit_refuses_garbage():
    frequency = np.geomspace(1e4, 1e9, 101)
    with pytest.raises(MeasureError):
        proportional.two_pole_fit(frequency, np.full(frequency.size, np.nan, dtype=complex))
    with pytest.raises(MeasureError):
        proportional.two_pole_fit(frequency[::-1], one_pole(frequency, 1e6))


# v2i

def test_small_signal_slope_and_offset():
    vin = np.linspace(-0.1, 0.1, 41)
    slope, offset = proportional.small_signal(vin, 0.5e-6 + 20e-6 * vin)
    assert slope == pytest.approx(20e-6)
    assert offset == pytest.approx(0.5e-6)


def test_half_gm_current_of_a_tanh():
    limit = 15e-6
    gm = 20e-6
    vin = np.linspace(-1.5, 1.5, 3001)
    iout = 1e-6 + limit * np.tanh(gm * vin / limit)
    # gm halves where sech^2 = 1/2, at tanh = 1/sqrt(2)
    assert proportional.half_gm_current(vin, iout) == pytest.approx(limit / math.sqrt(2), rel=0.01)


def test_half_gm_current_needs_the_fall():
    vin = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(MeasureError):
        proportional.half_gm_current(vin, 20e-6 * vin)


# dac

def test_dac_figures_of_a_known_table():
    # a 1.5 LSB cell at 20 and a coarse part of 32.5 cells a step, on 0.1 nA at code 0
    cells = np.full(64, 75e-9)
    cells[20] = 1.5 * 75e-9
    track = 1e-10 + 40e-6 + np.concatenate([[0.0], np.cumsum(cells)])
    coarse = 1e-10 + 32.5 * 75e-9 * np.arange(64)
    result = integral.dac_figures(coarse, track)
    mean = (64.5 / 64) * 75e-9
    assert result["zero_a"] == pytest.approx(1e-10)
    assert result["lsb_a"] == pytest.approx(mean)
    assert result["coarse_a"][0] == 0 and result["track_a"][0] == 0
    assert result["coarse_a"][1] == pytest.approx(32.5 * 75e-9)
    assert result["track_a"][21] - result["track_a"][20] == pytest.approx(1.5 * 75e-9)
    assert result["largest_step_lsb"] == pytest.approx(1.5 * 75e-9 / mean)
    assert result["track_coarse"] == integral.TRACK_HELD


def test_dac_figures_refuse_a_reversed_or_short_sweep():
    with pytest.raises(MeasureError):
        integral.dac_figures(np.linspace(1e-5, 0, 64), np.linspace(0, 1e-5, 65))
    with pytest.raises(MeasureError):
        integral.dac_figures(np.linspace(0, 1e-5, 64), np.linspace(0, 1e-5, 64))


@pytest.mark.parametrize("order", [[1, 2, 3], [3, 1, 2]])
def test_dac_section_names_the_seed_with_the_largest_step_in_either_order(order):
    steps = {1: 1.02, 2: 1.07, 3: 1.04}
    runs = [{"seed": seed, "zero_a": 0.0, "lsb_a": 1.0, "coarse_a": [], "track_a": [],
             "track_coarse": 31, "coarse_track": 0, "largest_step_lsb": steps[seed],
             "smallest_step_lsb": 0.9} for seed in order]
    section = integral.dac_section(runs[0], runs)
    assert section["worst_seed"] == 2
    assert [row["seed"] for row in section["seeds"]] == order


def test_dac_states_sweep_each_part_once():
    assert integral.dac_states("coarse") == [(coarse, 0) for coarse in range(64)]
    assert integral.dac_states("track") == [(integral.TRACK_HELD, track) for track in range(65)]
    with pytest.raises(MeasureError):
        integral.dac_states("fine")


def sweeps(seed=None, shift=0.0):
    lsb = 0.2e-6
    coarse = {"seed": seed, "seconds": 1.0, "currents": [1e-10 + 32 * lsb * code for code in range(64)]}
    track = {"seed": seed, "seconds": 2.0,
             "currents": [1e-10 + 32 * lsb * integral.TRACK_HELD + shift + lsb * cell for cell in range(65)]}
    return coarse, track


def test_dac_table_joins_the_two_sweeps_of_one_seed():
    result = integral.dac_table(*sweeps(seed=3, shift=0.5 * 0.2e-6))
    assert result["seed"] == 3 and result["seconds"] == 3.0
    assert result["lsb_a"] == pytest.approx(0.2e-6)
    assert result["zero_a"] == pytest.approx(1e-10)
    coarse, track = sweeps(seed=3)
    track["seed"] = 4
    with pytest.raises(MeasureError, match="different seeds"):
        integral.dac_table(coarse, track)


@pytest.mark.parametrize("shift", [1.2, -1.2])
def test_dac_table_refuses_sweeps_that_disagree_at_their_shared_state(shift):
    with pytest.raises(MeasureError, match="sweeps differ"):
        integral.dac_table(*sweeps(shift=shift * 0.2e-6))


def test_dac_lines_are_a_thermometer_with_complements():
    levels = blocks.line_levels((5, 3))
    assert levels["coarse"] == [1, 0, 1, 0, 0, 0]
    assert levels["coarse_b"] == [0, 1, 0, 1, 1, 1]
    assert levels["track"][:4] == [1, 1, 1, 0] and sum(levels["track"]) == 3
    assert all(a + b == 1 for a, b in zip(levels["track"], levels["track_b"]))
    with pytest.raises(MeasureError):
        blocks.line_levels((64, 0))
    with pytest.raises(MeasureError):
        blocks.line_levels((0, 65))


def test_dac_lines_change_only_where_the_state_does():
    sources = blocks.dac_lines(1.8, [(0.0, (0, 0)), (1e-7, (1, 0)), (2e-7, (1, 1))], 3e-7, 1e-10)
    by_net = {line.split()[1]: line for line in sources}
    assert len(sources) == 140
    assert by_net["dacc1"] == "vdacc1 dacc1 0 0"
    assert "pwl(0.000000e+00 0 1.000000e-07 0 1.001000e-07 1.8 " in by_net["dacc0"]
    assert "pwl(0.000000e+00 1.8 2.000000e-07 1.8 2.001000e-07 0 " in by_net["dactb0"]


def test_dac_instances_split_the_cells_over_two_tracking_parts():
    first, second, third = blocks.dac("ctl")
    assert first.startswith("xdac dacc0 ") and first.endswith(" ctl dac_dump dac_vbf vbt vdd 0 dac")
    assert second.split()[1] == "dact0" and second.split()[33] == "dactb0"
    assert third.split()[1] == "dact32" and third.split()[32] == "dact63"
    assert third.endswith(" ctl dac_dump dac_vbf vdd dactrack")


def test_switched_mirrors_steer_each_held_code_in_its_own_segments():
    plan = ring.segments()
    ends = list(np.cumsum([length for _, _, length, _ in plan]))
    lines = ring.switched_dacs(1.8, plan, ends)
    codes = sorted({code for code, *_ in plan if code})
    for code in codes:
        on = next(line for line in lines if line.startswith(f"vhd{code}_on "))
        off = next(line for line in lines if line.startswith(f"vhd{code}_off "))
        levels = [0.0 if segment == code else 1.8 for segment, *_ in plan]
        assert ring.stepped_pwl(levels, ends) in on
        assert ring.stepped_pwl([1.8 - level for level in levels], ends) in off
    assert not any(line.startswith("vhd0_") for line in lines)


# mixer

def test_mixer_figures_and_detector_gain():
    kpd = 0.2
    delays = [float(delay) for delay in detector.SWEEP_S]
    means = [kpd * 2 * math.pi * 50e6 * delay - 0.01 for delay in delays]
    zero = len(delays) // 2
    results = [{f"d{index}": value for index, value in enumerate(means)},
               {"mute": 0.002, "trim": means[zero] + 0.04}]
    figures = detector.mixer_figures(results)
    assert figures["delay_s"][0] <= -1.5e-9
    assert figures["delay_s"][-1] >= 1.5e-9
    assert figures["delay_s"][zero] == 0.0
    assert figures["trim_v"] == pytest.approx(0.04)
    assert figures["mute_v"] == 0.002
    assert detector.detector_gain(figures["delay_s"], figures["mean_v"]) == pytest.approx(kpd)


def test_detector_gain_sign_follows_the_slope():
    delays = [-1e-9, 0.0, 1e-9]
    assert detector.detector_gain(delays, [0.1, 0.0, -0.1]) < 0


def test_mixer_plan_covers_the_sweep_once():
    labels = [label for plan in detector.mixer_plan() for label, *_ in plan]
    assert sorted(labels) == sorted([f"d{index}" for index in range(len(detector.SWEEP_S))] + ["mute", "trim"])
    assert len(detector.SWEEP_S) >= 9
    assert min(detector.SWEEP_S) <= -1.5e-9 and max(detector.SWEEP_S) >= 1.5e-9


# impulse sensitivity and phase noise

def test_impulse_sensitivity_recovers_a_known_shape():
    period = 1e-9
    charge = 1e-15
    times = [20e-9 + index * 4 * period + (index + 0.5) / 8 * period for index in range(8)]
    shape = lambda phase: 2e3 * math.sin(2 * math.pi * phase)
    still = np.arange(0, 60e-9, period)
    lag = np.zeros_like(still)
    for time in times:
        lag[still > time + period] += shape(((time % period) / period)) * charge
    phase, value = noise.impulse_sensitivity(still + lag, still, times, charge)
    expected = [shape(p) for p in phase]
    assert value == pytest.approx(expected, rel=1e-6, abs=1e-6)
    assert phase == pytest.approx(sorted(phase))


def test_kick_parts_cover_every_phase_once():
    period = 1e-9
    whole = noise.kick_times(period)
    parts = [noise.kick_times(period, part, 2) for part in range(2)]
    phase = lambda times: sorted(round(((time - noise.SETTLE) % period) / period, 9) for time in times)
    assert phase(parts[0] + parts[1]) == phase(whole)
    assert len(parts[0]) == len(parts[1]) == noise.KICKS // 2
    # each part keeps the kicks KICK_CYCLES apart from its own start
    assert np.diff(parts[1]) == pytest.approx(noise.KICK_CYCLES * period + 2 * period / noise.KICKS)
    assert parts[1][0] == pytest.approx(noise.SETTLE + 1.5 / noise.KICKS * period)


def test_sensitivity_parts_merge_in_phase_order():
    first = {"phase": np.array([0.1, 0.5]), "isf_s_per_c": np.array([1.0, 5.0]), "instants": [0.0],
             "voltages": [[0.9]], "delays": [0.0], "f_hz": 1.2e9, "seconds": 3.0}
    second = {**first, "phase": np.array([0.3, 0.7]), "isf_s_per_c": np.array([3.0, 7.0]), "f_hz": 9e9,
              "seconds": 4.0}
    for parts in ([first, second], [second, first]):
        merged = noise.merged_sensitivity(parts)
        assert list(merged["phase"]) == [0.1, 0.3, 0.5, 0.7]
        assert list(merged["isf_s_per_c"]) == [1.0, 3.0, 5.0, 7.0]
        assert merged["seconds"] == 7.0
    assert noise.merged_sensitivity([first, second])["f_hz"] == 1.2e9


def test_sensitivity_parts_refuse_a_repeated_phase():
    with pytest.raises(MeasureError):
        noise.merged_sensitivity([{"phase": np.array([0.1]), "isf_s_per_c": np.array([1.0]), "seconds": 1.0}] * 2)


def test_impulse_sensitivity_refuses_a_big_jump():
    still = np.arange(0, 20e-9, 1e-9)
    kicked = still + np.where(still > 5e-9, 0.4e-9, 0)
    with pytest.raises(MeasureError):
        noise.impulse_sensitivity(kicked, still, [4.5e-9], 1e-15)


def test_ring_phase_noise_of_white_noise():
    # a constant sensitivity h and white current noise S give L = f0^2 h^2 S / (2 f^2)
    frequency = np.geomspace(1e3, 1e9, 61)
    h, density, f0 = 1e3, 1e-23, 1.2e9
    isf = {"instants": [index / 8 for index in range(8)], "delays": [0.0, 1 / 3, 2 / 3],
           "phase": np.array([0.0, 0.5]), "isf_s_per_c": np.array([h, h])}
    spectra = {(instant, stage): (frequency, np.full(frequency.size, (h ** 2) * density))
               for instant in range(8) for stage in range(3)}
    offsets, dbc = noise.ring_phase_noise(isf, spectra, f0)
    expected = 10 * np.log10(3 * f0 ** 2 * h ** 2 * density / (2 * frequency ** 2))
    assert dbc == pytest.approx(expected, abs=1e-6)


def test_ring_phase_noise_cancels_flicker_of_an_odd_sensitivity():
    # flicker seen with opposite signs on the two halves of the cycle does not upconvert
    frequency = np.geomspace(1e3, 1e9, 61)
    isf = {"instants": [index / 8 for index in range(8)], "delays": [0.0, 0.0, 0.0],
           "phase": np.array([0.0, 0.25, 0.5, 0.75]), "isf_s_per_c": np.array([0.0, 1e3, 0.0, -1e3])}
    flicker = 1e-17 / frequency
    spectra = {(instant, stage): (frequency, flicker) for instant in range(8) for stage in range(3)}
    _, odd = noise.ring_phase_noise(isf, spectra, 1.2e9)
    isf["isf_s_per_c"] = np.array([0.0, 1e3, 0.0, 1e3])
    _, even = noise.ring_phase_noise(isf, spectra, 1.2e9)
    assert even[0] - odd[0] > 20


# control node noise

BOLTZMANN = 1.380649e-23


def test_control_noise_of_resistors_on_ctl_and_vpg(tmp_path):
    # stand-in ring: 1 Mohm on ctl and 2 Mohm on vpg, every other part noiseless
    (tmp_path / "header.spice").write_text("* no models\n")
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", CASES / "control_noise_cells.spice",
                    tmp_path)
    result = noise.control_noise_run(corner, 3, 60e-6)
    thermal = 4 * BOLTZMANN * (27.0 + 273.15)
    assert result["ctl_a2_per_hz"] == pytest.approx(np.full(result["freq_hz"].size, thermal / 1e6), rel=0.02)
    assert result["vpg_a2_per_hz"] == pytest.approx(np.full(result["freq_hz"].size, thermal / 2e6), rel=0.02)

    # the model's frequency noise of the fitted density
    kf, vpg_per_ctl = 2.1e12, -0.7
    data = json.loads((CASES / "fit_tt.json").read_text())
    data["noise"]["control_a2_per_hz"] = {"freq_hz": result["freq_hz"].tolist(),
                                          "value": noise.control_density(result, vpg_per_ctl).tolist()}
    fit = parse_fit(json.dumps(data))
    offsets = np.array([1e4, 1e6, 2.5e7])
    expected = kf ** 2 * thermal * (1 / 1e6 + vpg_per_ctl ** 2 / 2e6)
    assert current_frequency_density(fit.noise.control_a2_per_hz, offsets, kf) == pytest.approx(
        np.full(offsets.size, expected), rel=0.2)


def test_control_noise_refuses_a_ring_without_vpg(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    cells = tmp_path / "cells.spice"
    kept = [line for line in (CASES / "control_noise_cells.spice").read_text().splitlines()
            if "vpg" not in line]
    cells.write_text("\n".join(kept) + "\n")
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", cells, tmp_path)
    with pytest.raises(MeasureError, match="vpg"):
        noise.control_noise_run(corner, 3, 60e-6)


# ports and file

def test_instance_wires_by_port_name():
    line = instance("div2", "d", {"clk": "a", "q": "b", "qb": "c"})
    assert line == "xd a b c vdd 0 div2"
    assert instance("bias", "b", prefix="x_") == "xb x_vbn x_vbp x_vbt x_vdd 0 bias"


def test_instance_refuses_unknown_or_unwired_ports():
    with pytest.raises(MeasureError):
        instance("div2", "d", {"clk": "a", "q": "b", "qb": "c", "nokit": "d"})
    with pytest.raises(MeasureError):
        instance("div2", "d", {"clk": "a"})
    assert PORTS["dac"][-6] == "iout"
    assert len(PORTS["dactrack"]) == 68


def test_plain_refuses_non_finite_figures():
    assert plain({"a": np.float64(1.5), "b": [np.int64(2)]}) == {"a": 1.5, "b": [2.0]}
    with pytest.raises(MeasureError):
        plain({"a": [1.0, float("nan")]})
    json.dumps(plain({"a": np.arange(3)}))


def fit_for_figures(offsets):
    delays = [float(delay) for delay in detector.SWEEP_S]
    return {
        "fref_hz": 50e6,
        "mixer": {"delay_s": delays, "mean_v": [0.2 * 2 * math.pi * 50e6 * d for d in delays],
                  "mute_v": 0.0, "trim_v": 0.02},
        "amp": {"gain": 5.0, "poles_hz": [15e6, 25e6]},
        "v2i": {"gm_a_per_v": [1e-6 * code for code in range(32)], "offset_a": [0.0] * 32, "limit_a": 1e-5},
        "ring": {"near_target": {"band": 2, "dac_code": 500}, "kf_hz_per_a": [float(b) for b in range(16)],
                 "supply_hz_per_v": 1e8, "pole_hz": 1e9, "f_hz": [[1e9, 1.1e9, 1.2e9]] * 16},
        "dac": {"lsb_a": 7.5e-8, "largest_step_lsb": 1.01},
        "comparator": {"offset_v": offsets},
        "intdump": {"gain": 1.2},
        "wall_s": 1.0,
    }


@pytest.mark.parametrize("offsets", [[0.001, -0.004, 0.003], [0.003, 0.001, -0.004]])
def test_key_figures_worst_offset_in_either_order(offsets):
    figures = key_figures(fit_for_figures(offsets))
    assert figures["comparator_worst_offset_v"] == -0.004
    assert figures["kpd_v_per_rad"] == pytest.approx(0.2)
    assert figures["trim_rad"] == pytest.approx(0.1)
    assert figures["gm16_a_per_v"] == 16e-6
    assert figures["kf_hz_per_a"] == 2.0


# early band choice

def test_nearest_band_waits_for_a_bracket():
    assert ring.nearest_band({2: 1.3e9}) is None
    assert ring.nearest_band({2: 1.3e9, 4: 1.1e9}) is None
    assert ring.nearest_band({2: 1.3e9, 3: 1.22e9}) is None
    assert ring.nearest_band({3: 1.22e9, 4: 1.13e9}) == 3
    assert ring.nearest_band({3: 1.27e9, 4: 1.19e9}) == 4


def test_nearest_band_at_the_ends():
    assert ring.nearest_band({0: 1.1e9, 1: 1.0e9}) == 0
    assert ring.nearest_band({14: 1.4e9, 15: 1.3e9}) == 15
    assert ring.nearest_band({}) is None


def test_code_for_interpolates_and_clips():
    codes = [0, 512, 1023]
    assert ring.code_for([1.1e9, 1.2e9, 1.3e9], codes) == 512
    assert ring.code_for([1.25e9, 1.3e9, 1.35e9], codes) == 0
    with pytest.raises(MeasureError):
        ring.code_for([1.3e9, 1.2e9, 1.1e9], codes)


def test_at_frequency_on_a_log_axis():
    frequency = [1e3, 1e4, 1e5, 1e6, 1e7]
    assert at_frequency(frequency, [5, 4, 3, 2, 1], 1e6) == 2
    assert at_frequency(frequency, [5, 4, 3, 2, 1], math.sqrt(1e5 * 1e6)) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        at_frequency(frequency, [5, 4, 3, 2, 1], 1e8)


# scheduler

def test_scheduler_runs_the_lowest_priority_number_first():
    started = []
    gate = threading.Event()
    with Scheduler(workers=1) as pool:
        pool.submit(0, gate.wait)
        futures = [pool.submit(priority, lambda name=name: started.append(name))
                   for priority, name in ((3, "late"), (1, "early"), (2, "middle"))]
        gate.set()
        for future in futures:
            future.result()
    assert started == ["early", "middle", "late"]


def test_scheduler_passes_a_failure_on():
    def broken():
        raise MeasureError("deck failed")
    with Scheduler(workers=2) as pool:
        future = pool.submit(0, broken)
        with pytest.raises(MeasureError):
            future.result()


# committed fit files

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_fit_file_loads(corner):
    fit = load_fit(CASES / f"fit_{corner}.json")
    assert fit.corner.name == corner
    assert fit.generated_by.startswith("benches/fits.py")
    assert fit.dac.nominal.track_a.size == 65 and fit.dac.nominal.coarse_a.size == 64
    assert sorted(fit.dac.seeds) == integral.DAC_SEEDS
    assert detector.detector_gain(fit.mixer.delay_s, fit.mixer.mean_v) > 0


def test_small_signal_refuses_a_jump():
    vin = np.linspace(-0.01, 0.01, 5)
    iout = 20e-6 * vin
    iout[2] += 5e-6
    with pytest.raises(MeasureError):
        proportional.small_signal(vin, iout)


def test_v2i_schedule_reads_every_step_of_every_code():
    codes_at, points, reads, ramps, stop = proportional.v2i_schedule([15, 16, 17])
    assert [code for _, code in codes_at] == [15, 16, 17]
    assert all(len(times) == 5 for times in reads.values())
    assert list(ramps) == [16]
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert max(times) <= stop
    levels = [np.interp(time, times, [value for _, value in points]) for time in reads[17]]
    assert levels == pytest.approx([-0.01, -0.005, 0.0, 0.005, 0.01])


def test_v2i_parts_merge_in_any_split():
    def part(codes, limit=None):
        result = {"gm_a_per_v": {code: 1e-5 * (code + 1) for code in codes},
                  "offset_a": {code: 1e-8 * code for code in codes}, "seconds": 1.0}
        if limit is not None:
            result["limit_a"] = limit
        return result

    for size in (16, 8):
        parts = [part(range(first, first + size), 1.5e-5 if first <= 16 < first + size else None)
                 for first in range(0, 32, size)]
        merged = proportional.v2i_figures(parts)
        assert merged["gm_a_per_v"] == pytest.approx([1e-5 * (code + 1) for code in range(32)])
        assert merged["limit_a"] == 1.5e-5
    with pytest.raises(MeasureError, match="codes"):
        proportional.v2i_figures([part(range(0, 16), 1.5e-5)])
