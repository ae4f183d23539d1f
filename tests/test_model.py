import copy
import json
import math

import numpy as np
import pytest

from model import (Accumulator, Engine, FitError, Plant, load_fit, parse_fit, step_response,
                   worst_index)
from benches import model as bench
from measure import MeasureError
from model.linear import LinearLoop
from model.noise import shaped
from model.analysis import (AnalysisError, bandwidth_hz, closed_loop, integrated_rms, log_grid,
                            peaking_db, pole_loop, sequence_rms, tone_response)
from model.fit import worst_seed
from model.runs import (MEASURE_CYCLES, MODULATION_HZ, dithered_cell, lock_dropped, loop_figures,
                        recentring_run, snapped)
from tests.hand_fit import LSB, dac_table, hand_fit


def write(tmp_path, data, name="fit.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


@pytest.fixture(scope="module")
def fit():
    return parse_fit(json.dumps(hand_fit()))


# loader

def test_loader_reads_the_hand_fit(tmp_path):
    loaded = load_fit(write(tmp_path, hand_fit()))
    assert loaded.v2i.gm_a_per_v.size == 32
    assert loaded.ring.f_hz.shape == (16, 3)
    assert loaded.dac.nominal.coarse_a.size == 64
    assert loaded.dac.nominal.track_a.size == 65
    assert loaded.dac.worst_seed is None


def test_loader_keeps_extra_fields(tmp_path):
    data = hand_fit()
    data["divider"] = {"f_max_hz": 2e9}
    assert load_fit(write(tmp_path, data)).extra == {"divider": {"f_max_hz": 2e9}}


@pytest.mark.parametrize("section, key", [
    ("", "fref_hz"), ("mixer", "trim_v"), ("v2i", "offset_a"), ("ring", "kf_hz_per_a"),
    ("comparator", "offset_v"), ("noise", "dac_a2_per_hz"), ("noise", "control_a2_per_hz"),
    ("", "intdump")])
def test_loader_fails_on_a_missing_field(tmp_path, section, key):
    data = hand_fit()
    del (data[section] if section else data)[key]
    with pytest.raises(FitError, match=key):
        load_fit(write(tmp_path, data))


@pytest.mark.parametrize("change", [
    lambda data: data["amp"].__setitem__("gain", "5"),
    lambda data: data["dac"]["track_a"].__setitem__(5, "1e-7"),
    lambda data: data["dac"].__setitem__("track_a", data["dac"]["track_a"][:64]),
    lambda data: data["dac"].__setitem__("coarse_a", data["dac"]["coarse_a"] + [1e-3]),
    lambda data: data["dac"].__setitem__("coarse_a", {"0": 0.0}),
    lambda data: data["dac"].__setitem__("zero_a", None),
    lambda data: data["v2i"]["gm_a_per_v"].__setitem__(3, None),
    lambda data: data["ring"].__setitem__("f_hz", data["ring"]["f_hz"][:15]),
    lambda data: data["comparator"].__setitem__("offset_v", [1e-3] * 7),
    lambda data: data["mixer"].__setitem__("delay_s", data["mixer"]["delay_s"][::-1]),
    lambda data: data.__setitem__("corner", "tt"),
    lambda data: data["amp"].__setitem__("poles_hz", [15e6, True]),
    lambda data: data["noise"]["control_a2_per_hz"]["value"].__setitem__(2, -1e-22),
    lambda data: data["noise"]["control_a2_per_hz"].__setitem__("value", [1e-22] * 5),
    lambda data: data["noise"]["control_a2_per_hz"]["freq_hz"].reverse(),
])
def test_loader_fails_on_a_wrong_type_or_shape(tmp_path, change):
    data = hand_fit()
    change(data)
    with pytest.raises(FitError):
        load_fit(write(tmp_path, data))


def test_fit_without_noise_runs_noiseless_only(tmp_path):
    data = hand_fit()
    del data["noise"]
    fit = load_fit(write(tmp_path, data))
    quiet = Plant(fit, 24, noise=False)
    for _ in range(3):
        quiet.cycle(3, 965, 16, False, 0)
    with pytest.raises(FitError, match="no noise section"):
        Plant(fit, 24).cycle(3, 965, 16, False, 0)
    with pytest.raises(FitError, match="no noise section"):
        LinearLoop(fit, 24, 3, 965, 16, 1 / 32, 5e-3).densities([1e6])


def test_loader_fails_on_nan(tmp_path):
    text = json.dumps(hand_fit()).replace('"limit_a": 1.5e-05', '"limit_a": NaN')
    assert "NaN" in text
    path = tmp_path / "nan.json"
    path.write_text(text)
    with pytest.raises(FitError, match="NaN"):
        load_fit(path)


def test_loader_fails_on_infinity_in_a_list(tmp_path):
    data = hand_fit()
    data["ring"]["f_hz"][4][1] = math.inf
    path = tmp_path / "inf.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError):
        load_fit(path)


def test_loader_fails_on_a_truncated_file(tmp_path):
    text = json.dumps(hand_fit())
    path = tmp_path / "short.json"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(FitError, match="not valid JSON"):
        load_fit(path)


def test_loader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FitError):
        load_fit(tmp_path / "none.json")


def test_loader_fails_on_a_short_mixer_span(tmp_path):
    data = hand_fit()
    data["mixer"]["delay_s"] = [value / 2 for value in data["mixer"]["delay_s"]]
    with pytest.raises(FitError, match="1.5"):
        load_fit(write(tmp_path, data))


# worst of the mismatch runs

def test_worst_offset_in_both_orders():
    assert worst_index([1e-3, -3e-3, 2e-3]) == 1
    assert worst_index([2e-3, -3e-3, 1e-3][::-1]) == 1
    assert worst_index([-1e-3, 0.5e-3, 4e-3]) == 2
    assert worst_index([4e-3, 0.5e-3, -1e-3]) == 0


def test_plant_takes_the_worst_comparator_run(fit):
    assert Plant(fit, 24, noise=False).offset_run == 3
    assert Plant(fit, 24, noise=False, offset_run=5).offset_run == 5


# plant

def quadrature_start(fit, delay):
    plant = Plant(fit, 24, noise=False)
    plant.engine.phase[:] = 24 * (0.75 - delay * fit.fref_hz)
    return plant


def test_lagging_divided_edge_raises_the_frequency(fit):
    lagging = quadrature_start(fit, 1e-9)
    leading = quadrature_start(fit, -1e-9)
    for _ in range(3):
        late = lagging.cycle(3, 965, 16, False, 0)
        early = leading.cycle(3, 965, 16, False, 0)
    assert late.f_vco_hz > early.f_vco_hz + 1e6
    assert late.cmp == 1 and early.cmp == 0
    assert late.error_s > 0 > early.error_s


def test_counter_edges_count_a_quarter_of_the_ring(fit):
    plant = Plant(fit, 24, noise=False)
    edges = []
    for index in range(50):
        out = plant.cycle(3, 965, 16, True, 0)
        edges += list(index * 20e-9 + out.cnt_edges)
    measured = 4 * (len(edges) - 1) / (edges[-1] - edges[0])
    assert measured == pytest.approx(out.f_vco_hz, rel=2e-3)
    assert 1.1e9 < measured < 1.3e9


def test_trim_steps_the_frequency_both_ways(fit):
    frequency = {}
    for trim in (-1, 0, 1):
        plant = Plant(fit, 24, noise=False)
        for _ in range(20):
            out = plant.cycle(3, 965, 16, True, trim)
        frequency[trim] = out.f_vco_hz
    assert frequency[1] > frequency[0] > frequency[-1]
    # the hand fit's trim is sized for 1.18 N counts over 256 cycles
    wanted = 1.18 * 24 * 4 / (256 * 20e-9)
    assert frequency[1] - frequency[-1] == pytest.approx(wanted, rel=0.05)


# accumulator

def test_accumulator_halves_at_each_reversal_to_an_eighth():
    accumulator = Accumulator(1000)
    steps = []
    for up in [1, 1, 0, 1, 0, 1, 0, 1, 0]:
        before = accumulator.lsb[0]
        accumulator.clock(np.array([bool(up)]))
        steps.append(abs(accumulator.lsb[0] - before))
    assert steps == [1, 1, 0.5, 0.25, 0.125, 0.125, 0.125, 0.125, 0.125]


def test_accumulator_fine_step_goes_to_a_sixty_fourth():
    accumulator = Accumulator(1000, fine_step=True)
    steps = []
    for up in [1, 1, 0, 1, 0, 1, 0, 1, 0, 1]:
        before = accumulator.lsb[0]
        accumulator.clock(np.array([bool(up)]))
        steps.append(abs(accumulator.lsb[0] - before))
    assert steps == [1, 1, 1 / 2, 1 / 4, 1 / 8, 1 / 16, 1 / 32, 1 / 64, 1 / 64, 1 / 64]
    assert accumulator.step_lsb[0] == 1 / 64


def test_code_leads_the_value_by_two_steps():
    accumulator = Accumulator(1000)
    codes = [accumulator.clock(np.array([True]))[0], accumulator.clock(np.array([False]))[0],
             accumulator.clock()[0]]
    assert codes == [1003, 999, 1001]
    assert accumulator.lsb[0] == 1000.5


def test_code_lead_stops_at_zero():
    accumulator = Accumulator(1)
    codes = [accumulator.clock(np.array([False]))[0] for _ in range(3)]
    assert codes == [0, 0, 0]
    assert accumulator.lsb[0] == 0


def test_sigma_delta_mean_equals_the_value():
    accumulator = Accumulator(500)
    for up in [1, 0, 1]:
        accumulator.clock(np.array([bool(up)]))
    codes = [accumulator.clock()[0] for _ in range(64)]
    assert np.mean(codes) == pytest.approx(accumulator.lsb[0], abs=1e-9)
    assert accumulator.lsb[0] == 500.75


# bandwidth, peaking and jitter measurements

THREE_POLES = (15e6, 25e6, 60e6)


@pytest.mark.parametrize("crossover, poles, expected", [
    (3e6, (), 3.00e6),
    (3e6, THREE_POLES, 4.68e6),
    (2.2e6, THREE_POLES, 3.05e6),
])
def test_bandwidth_known_answers(crossover, poles, expected):
    freq = log_grid(1e5, 3e7, 3000)
    measured = bandwidth_hz(freq, closed_loop(pole_loop(freq, crossover, poles)))
    assert measured == pytest.approx(expected, rel=0.005)


def test_bandwidth_on_the_bench_grid():
    freq = snapped(MODULATION_HZ, MEASURE_CYCLES, 50e6)
    measured = bandwidth_hz(freq, closed_loop(pole_loop(freq, 2.2e6, THREE_POLES)))
    assert measured == pytest.approx(3.05e6, rel=0.02)


def test_bandwidth_is_the_closed_loop_not_the_crossover():
    freq = log_grid(1e5, 3e7, 3000)
    open_loop = pole_loop(freq, 3e6, THREE_POLES)
    crossover = freq[np.argmax(np.abs(open_loop) < 1)]
    assert crossover == pytest.approx(2.92e6, rel=0.02)
    assert bandwidth_hz(freq, closed_loop(open_loop)) > 1.5 * crossover


def test_bandwidth_fails_when_the_transfer_never_falls():
    freq = log_grid(1e5, 1e6, 100)
    with pytest.raises(AnalysisError):
        bandwidth_hz(freq, closed_loop(pole_loop(freq, 3e6)))


def second_order(freq, natural_hz, damping):
    s = 2j * np.pi * freq
    omega = 2 * np.pi * natural_hz
    return omega ** 2 / (s ** 2 + 2 * damping * omega * s + omega ** 2)


def test_peaking_of_a_known_second_order_loop():
    freq = log_grid(1e5, 3e7, 4000)
    damping = 0.3
    expected = -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2))
    assert peaking_db(second_order(freq, 2e6, damping)) == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(4.85, abs=0.01)
    assert peaking_db(second_order(freq, 2e6, 1.0)) == 0.0


def test_jitter_integral_of_a_flat_density():
    freq = log_grid(1e3, 1e8, 500)
    density = np.full(freq.size, 4e-30)
    expected = math.sqrt(4e-30 * (25e6 - 10e3))
    assert integrated_rms(freq, density, 10e3, 25e6) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(10.0e-12, rel=0.01)


def test_jitter_integral_needs_the_whole_band():
    freq = log_grid(1e5, 1e8, 100)
    with pytest.raises(AnalysisError):
        integrated_rms(freq, np.ones(freq.size), 10e3, 25e6)


def test_sequence_rms_of_a_tone_inside_and_outside_the_band():
    rate = 50e6
    index = np.arange(4096)
    tone = 3e-12 * math.sqrt(2) * np.sin(2 * np.pi * (100 * rate / 4096) * index / rate)
    assert sequence_rms(tone, rate, 10e3, 25e6) == pytest.approx(3e-12, rel=1e-6)
    assert sequence_rms(tone, rate, 2e6, 25e6) == pytest.approx(0, abs=1e-18)


def test_tone_response_recovers_gain_and_sign():
    rate = 50e6
    freq = 40 * rate / 4096
    index = np.arange(4096)
    output = -0.5 * 5e-12 * np.sin(2 * np.pi * freq * index / rate)
    assert tone_response(output, 5e-12, freq, rate) == pytest.approx(-0.5, abs=1e-9)
    with pytest.raises(AnalysisError):
        tone_response(output, 5e-12, freq * 1.003, rate)


# model runs

def test_step_response_starts_at_the_step_and_settles(fit):
    errors = step_response(fit, 24, 3, 965, 16, cycles=30, settle_cycles=600)
    assert errors.size == 30
    assert errors[0] == pytest.approx(-1e-9, rel=0.05)
    assert np.all(np.abs(errors[15:]) < 50e-12)
    assert np.all(np.diff(errors[:8]) > 0)


def test_step_response_follows_the_sign_of_the_step(fit):
    errors = step_response(fit, 24, 3, 965, 16, step_s=-0.5e-9, cycles=5, settle_cycles=600)
    assert errors[0] == pytest.approx(0.5e-9, rel=0.05)


def test_modulated_transfer_agrees_with_the_linear_loop(fit):
    freqs = (1.0e6, 5.0e6)
    result = loop_figures(fit, 24, 3, 965, 16, freqs=freqs, settle_cycles=600,
                          measure_cycles=1024)
    linear = LinearLoop(fit, 24, 3, 965, 16, result.step_lsb, result.sigma_v)
    expected = np.abs(linear.transfer(result.freq))
    assert np.abs(result.trimmed) == pytest.approx(expected, rel=0.08)
    assert result.step_lsb == 1 / 64
    assert result.limit_cycle_s < 3e-12


def test_detector_outside_the_table_follows_the_triangle(fit):
    engine = Engine(fit, 24, noise=False)
    edge = fit.mixer.delay_s[-1]
    inside = engine.detector(np.array([edge - 1e-15]))[0]
    outside = engine.detector(np.array([edge + 1e-15]))[0]
    assert outside == pytest.approx(inside, rel=1e-3)
    assert engine.detector(np.array([5e-9]))[0] > engine.detector(np.array([8e-9]))[0] > 0
    assert engine.detector(np.array([-5e-9]))[0] < 0


def test_shaped_noise_has_the_asked_variance():
    rng = np.random.default_rng(3)
    samples = shaped(rng, (4, 8192), 50e6, lambda f: np.full(f.shape, 2e-24))
    assert np.var(samples) == pytest.approx(2e-24 * 25e6, rel=0.05)


def test_linear_loop_crossover_is_the_loop_gain_formula(fit):
    linear = LinearLoop(fit, 24, 3, 965, 16, 1 / 8, 1e-3)
    kpd = linear.kd * 20e-9 / (2 * math.pi)
    expected = kpd * 5.0 * fit.v2i.gm_a_per_v[16] * 2 * math.pi * fit.ring.kf_hz_per_a[3] / 24
    assert linear.crossover_hz() * 2 * math.pi == pytest.approx(expected, rel=1e-9)
    assert kpd == pytest.approx(0.2, rel=0.02)
    assert linear.crossover_hz() == pytest.approx(2.2e6 * 1.21 / 1.2, rel=0.02)


# the bench

def test_bench_fails_on_a_garbled_fit(tmp_path):
    data = hand_fit()
    data["ring"]["pole_hz"] = "60 MHz"
    path = write(tmp_path, data)
    with pytest.raises(FitError, match="pole_hz"):
        bench.main(["--fit", str(path), "--out", str(tmp_path / "run"),
                    "--codes", "16:10,1000,16", "20:6,1000,16", "24:3,965,16"])


def test_bench_needs_codes_for_every_ratio():
    with pytest.raises(MeasureError, match="20"):
        bench.given_codes(["16:10,1000,16", "24:3,965,16"])


def test_fit_of_the_typical_corner_locks_and_settles():
    typical = load_fit("tests/cases/fit_tt.json")
    errors = step_response(typical, 24, 4, 1157, 20, cycles=30, settle_cycles=600)
    assert errors[0] == pytest.approx(-1e-9, rel=0.05)
    assert np.max(np.abs(errors[-10:])) < 60e-12


def test_loader_fails_on_a_coarse_step_far_from_its_weight(tmp_path):
    data = hand_fit()
    data["dac"]["coarse_a"][2] = data["dac"]["coarse_a"][1] + 60 * data["dac"]["lsb_a"]
    with pytest.raises(FitError, match=r"coarse_a\[2\]"):
        load_fit(write(tmp_path, data))


@pytest.mark.parametrize("key, index", [("track_a", 30), ("coarse_a", 40)])
def test_loader_fails_on_a_table_that_does_not_rise(tmp_path, key, index):
    data = hand_fit()
    table = data["dac"][key]
    table[index], table[index + 1] = table[index + 1], table[index]
    with pytest.raises(FitError, match=f"dac.{key}: not strictly ascending"):
        load_fit(write(tmp_path, data))


def test_loader_fails_on_a_table_that_does_not_start_at_zero(tmp_path):
    data = hand_fit()
    data["dac"]["track_a"][0] = 1e-9
    with pytest.raises(FitError, match=r"track_a\[0\]"):
        load_fit(write(tmp_path, data))


def test_loader_fails_on_an_lsb_that_is_not_the_mean_cell(tmp_path):
    data = hand_fit()
    data["dac"]["lsb_a"] *= 1.01
    with pytest.raises(FitError, match="mean tracking cell"):
        load_fit(write(tmp_path, data))


def seeded(steps_by_seed):
    """The hand fit with one seed table for each seed, cell 20 of each the given step."""
    data = hand_fit()
    rows = []
    for seed, step in steps_by_seed:
        errors = [0.0] * 64
        errors[20] = step - 1
        rows.append({"seed": seed, **dac_table(LSB, errors, [0.0] * 63)})
    data["dac"]["seeds"] = rows
    data["dac"]["worst_seed"] = max(steps_by_seed, key=lambda pair: pair[1])[0]
    return data


@pytest.mark.parametrize("steps", [[(1, 1.1), (2, 1.6), (3, 1.3)], [(3, 1.3), (2, 1.6), (1, 1.1)]])
def test_worst_seed_is_the_largest_tracking_step_in_either_order(tmp_path, steps):
    fit = load_fit(write(tmp_path, seeded(steps)))
    assert fit.dac.worst_seed == 2
    assert worst_seed({seed: fit.dac.table(seed) for seed, _ in steps}) == 2
    # in units of the seed's own mean cell
    assert fit.dac.table(2).largest_step_lsb() == pytest.approx(1.6 / (1 + 0.6 / 64))


def test_loader_fails_on_a_wrong_worst_seed_or_a_short_seed_table(tmp_path):
    data = seeded([(1, 1.1), (2, 1.6)])
    data["dac"]["worst_seed"] = 1
    with pytest.raises(FitError, match="worst_seed"):
        load_fit(write(tmp_path, data))
    data = seeded([(1, 1.1), (2, 1.6)])
    data["dac"]["seeds"][1]["track_a"].pop()
    with pytest.raises(FitError, match=r"seeds\[1\].track_a"):
        load_fit(write(tmp_path, data))
    with pytest.raises(FitError, match="seed 4"):
        load_fit(write(tmp_path, seeded([(1, 1.1)]))).dac.table(4)


def test_dac_current_of_a_known_table(tmp_path):
    data = hand_fit()
    data["dac"] = {"zero_a": 1e-9, "lsb_a": 2e-7,
                   "coarse_a": [c * 32 * 2e-7 + (1e-8 if c == 5 else 0.0) for c in range(64)],
                   "track_a": [t * 2e-7 for t in range(65)]}
    fit = load_fit(write(tmp_path, data))
    assert fit.dac_current(5, 17) == pytest.approx(1e-9 + 5 * 32 * 2e-7 + 1e-8 + 17 * 2e-7)
    assert fit.dac_current(np.array([0, 63]), np.array([64, 0])) == pytest.approx(
        [1e-9 + 64 * 2e-7, 1e-9 + 63 * 32 * 2e-7])
    # a held code goes through the load split: 1024 is coarse 31 and 32 cells
    assert fit.held_current(1024) == pytest.approx(1e-9 + 1024 * 2e-7)


def test_integral_step_reads_the_cell_the_lock_dithers_across(tmp_path):
    data = hand_fit()
    errors = [0.0] * 64
    errors[30] = 2.0
    data["dac"] = dac_table(LSB, errors, [0.0] * 63)
    fit = load_fit(write(tmp_path, data))
    wide = LinearLoop(fit, 24, 3, (29, 30.4), 16, 1 / 64, 5e-3).f_lsb
    plain = LinearLoop(fit, 24, 3, (29, 31.4), 16, 1 / 64, 5e-3).f_lsb
    assert wide / plain == pytest.approx(3.0, rel=0.02)
    assert dithered_cell(fit.dac.nominal) == 30


def test_engine_looks_a_seed_table_up_in_place_of_the_nominal(tmp_path):
    fit = load_fit(write(tmp_path, seeded([(1, 3.0)])))
    nominal = Engine(fit, 24, noise=False)
    seed = Engine(fit, 24, noise=False, dac_seed=1)
    step = [np.diff(engine.frequency(3, ([29, 29], [20, 21])))[0] for engine in (nominal, seed)]
    assert step[1] / step[0] == pytest.approx(3.0 / (1 + 2.0 / 64), rel=0.02)


def test_recentring_excursion_is_the_coarse_error_times_the_phase_per_lsb(tmp_path):
    data = hand_fit()
    errors = [0.0] * 63
    errors[29] = 4.0
    data["dac"] = dac_table(LSB, [0.0] * 64, errors)
    fit = load_fit(write(tmp_path, data))
    assert fit.dac.nominal.worst_recentring() == 29
    result = recentring_run(fit, 24, 3, 16, 29, ramp_cycles=2500)
    linear = LinearLoop(fit, 24, 3, (29, 40), 16, 1 / 64, 5e-3)
    per_lsb = linear.f_lsb / (linear.f0 * 2 * math.pi * linear.crossover_hz())
    assert result.excursion_s == pytest.approx(4.0 * per_lsb, rel=0.25)
    # a step up in current runs the ring fast, so the divided edge comes early
    edges = np.concatenate([result.record[1].edge_error[0], result.record[2].edge_error[0]])
    assert np.min(edges[result.recentred_at:] - result.settled_s) == pytest.approx(-result.excursion_s)
    assert not result.lock_lost


def test_count_rule_drops_lock_after_two_missed_windows_only():
    steady = np.full(64 * 6, 24.0)
    assert not lock_dropped(steady, np.full(steady.size, 1000), 24)
    once = steady.copy()
    once[64:128] += 0.2
    assert not lock_dropped(once, np.full(steady.size, 1000), 24)
    twice = steady.copy()
    twice[64:192] += 0.2
    assert lock_dropped(twice, np.full(steady.size, 1000), 24)
    assert lock_dropped(steady, np.r_[np.full(steady.size - 1, 1000), 2047], 24)


def test_loader_fails_on_a_band_that_falls_with_the_dac_code(tmp_path):
    data = hand_fit()
    data["ring"]["f_hz"][9][1] = data["ring"]["f_hz"][9][2] * 1.01
    with pytest.raises(FitError, match=r"f_hz\[9\]"):
        load_fit(write(tmp_path, data))


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_fits_load(corner):
    load_fit(f"tests/cases/fit_{corner}.json")


def test_recentring_seed_is_the_worst_either_way():
    from model.fit import worst_recentring_seed

    class Table:
        def __init__(self, errors):
            self.errors = np.asarray(errors, dtype=float)

        def recentring_error_lsb(self):
            return self.errors

    first = {1: Table([0.5, -3.0]), 2: Table([2.0, 1.0])}
    second = {1: Table([0.5, 1.0]), 2: Table([-2.0, 4.0])}
    assert worst_recentring_seed(first) == 1
    assert worst_recentring_seed(second) == 2
    with pytest.raises(FitError):
        worst_recentring_seed({})
