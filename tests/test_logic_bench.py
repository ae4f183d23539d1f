import json
import math

import numpy as np
import pytest

from benches.cocotb_logic.analysis import (TraceError, band_frequency, code_for, count_matches, dac_state,
                                           falling_index, middle_codes, nearest_band, reachable, recentrings,
                                           scaled_fit, settle_time, single_band_fit, split_errors)
from benches.cocotb_logic.cases import wanted_trim_counts
from benches.cocotb_logic.cold_start import cold_start_result
from benches.cocotb_logic.activity import check as activity_check
from benches.cocotb_logic.harness import OUTPUTS, Bench
from benches.cocotb_logic.runner import SimulationError, run_jobs
from benches import logic as logic_bench
from benches.logic import reset_test
from model.logic import DacLines, load_split

TREF = 20e-9


def ring_fit():
    rows = [[1.0e9 * 1.05 ** (3 - band), 1.15e9 * 1.05 ** (3 - band), 1.3e9 * 1.05 ** (3 - band)] for band in range(4)]
    return {"ring": {"dac_code": [0, 1024, 2047], "f_hz": rows, "kf_hz_per_a": [2e12] * 4,
                     "supply_hz_per_v": 1e8}}


def decaying(cycles, settle_cycle, size=1e-9, final=-20e-12):
    errors = np.full(cycles, final)
    errors[:settle_cycle] = final + size * (-1) ** np.arange(settle_cycle)
    return np.arange(cycles) * TREF, errors


def test_settle_time_known_answer():
    times, errors = decaying(400, 150)
    assert settle_time(times, errors, 100e-12, 100) == pytest.approx(150 * TREF)


def test_settle_time_tolerance_is_about_the_final_mean():
    times, errors = decaying(400, 150, size=0)
    errors[50] = errors[-1] + 150e-12
    errors[60] = errors[-1] + 80e-12
    assert settle_time(times, errors, 100e-12, 100) == pytest.approx(51 * TREF)
    errors[60] = errors[-1] - 120e-12
    assert settle_time(times, errors, 100e-12, 100) == pytest.approx(61 * TREF)


def test_settle_time_not_settled_is_infinite():
    times, errors = decaying(400, 150)
    errors[-1] += 1e-9
    assert math.isinf(settle_time(times, errors, 100e-12, 100))


@pytest.mark.parametrize("errors", [[], [0.0, math.nan, 0.0], "garbage"])
def test_settle_time_rejects_bad_input(errors):
    with pytest.raises((TraceError, ValueError)):
        settle_time(np.arange(len(errors)) * TREF, errors, 100e-12, 1)


def test_settle_time_rejects_short_trace():
    with pytest.raises(TraceError):
        settle_time([0.0, TREF], [0.0, 0.0], 100e-12, 100)


def test_falling_index():
    assert falling_index([1, 1, 0, 0, 1, 0]) == 2
    assert falling_index([1, 1, 0, 0, 1, 0], 3) == 5
    assert falling_index([0, 0, 1, 1]) is None


def test_count_matches_window_and_width():
    edges = [6] * 300
    assert count_matches(1536, edges, 300, 256)
    assert not count_matches(1536 - 1024, edges, 300, 256)
    assert not count_matches(768, edges, 300, 256)


def test_band_helpers():
    fit = ring_fit()
    assert band_frequency(fit, 3, 512) == pytest.approx(1.075e9, rel=1e-3)
    assert code_for(fit, 3, 1.075e9) == pytest.approx(512, abs=1)
    assert nearest_band(fit, 1.15e9) == 3
    assert nearest_band(fit, 1.15e9 * 1.05 ** 3) == 0
    assert reachable(fit, 1.2e9) and not reachable(fit, 0.99e9) and not reachable(fit, 1.6e9)
    with pytest.raises(ValueError):
        code_for(fit, 3, 1.4e9)


def test_fit_variants_leave_the_original():
    fit = ring_fit()
    original = json.dumps(fit)
    doubled = scaled_fit(fit, 2.0)
    flat = single_band_fit(fit, 1)
    assert json.dumps(fit) == original
    assert doubled["ring"]["f_hz"][2][1] == pytest.approx(2 * fit["ring"]["f_hz"][2][1])
    assert doubled["ring"]["kf_hz_per_a"][0] == pytest.approx(4e12)
    assert all(row == fit["ring"]["f_hz"][1] for row in flat["ring"]["f_hz"])


def test_middle_codes():
    assert middle_codes() == (205, 1842)


def cold_start_trace(cycles=600, close=300, settle=380, lock=400):
    times = list(range(0, cycles * 20000, 20000))
    errors = [((-1) ** index) * 5e-9 if index < settle else 10e-12 for index in range(cycles)]
    return {"name": "cold", "release_ps": 10000,
            "trace": {"time_ps": times, "error_s": errors,
                      "mute": [1 if index < close else 0 for index in range(cycles)],
                      "locked": [1 if index >= lock else 0 for index in range(cycles)],
                      "cal_fail": [0] * cycles, "band": [5] * cycles, "dac": [1000 + index for index in range(cycles)],
                      "gain": [17] * cycles}}


def test_cold_start_result_known_answer():
    result = cold_start_result(cold_start_trace())
    # the first settled error ends cycle 380, whose period starts at 380 * 20 ns
    assert result.cold_start_us == pytest.approx((380 * 20000 + 20000 - 10000) * 1e-6)
    assert (result.band, result.dac, result.gain) == (5, 1300, 17)
    assert result.locked and not result.cal_fail


def test_cold_start_result_unlocked_is_infinite():
    trace = cold_start_trace(lock=10**6)
    result = cold_start_result(trace)
    assert math.isinf(result.cold_start_us) and not result.locked


def test_cold_start_result_rejects_a_run_without_cycles():
    trace = cold_start_trace()
    trace["release_ps"] = 10**12
    with pytest.raises(ValueError):
        cold_start_result(trace)


def test_counter_clock_edges():
    # rising edges at the plant's times, falling edges halfway to the next
    events = Bench._cnt_events(1000000, 20000, [1e-9, 4.4e-9], [])
    assert events == [(1001000, "cnt_clk", 1), (1002700, "cnt_clk", 0),
                      (1004400, "cnt_clk", 1), (1006100, "cnt_clk", 0)]
    # a falling edge carried from the last period is kept only before the first new rising edge
    carried = Bench._cnt_events(0, 20000, [2e-9], [(500, "cnt_clk", 0), (2500, "cnt_clk", 0)])
    assert carried[0] == (500, "cnt_clk", 0) and (2500, "cnt_clk", 0) not in carried


def test_wanted_trim_counts():
    assert wanted_trim_counts(24) == pytest.approx(1.18 * 24, rel=0.01)
    assert wanted_trim_counts(16) == pytest.approx(wanted_trim_counts(24) * 16 / 24)


def test_reset_test_reads_its_figure(tmp_path):
    assert reset_test(tmp_path) == 0


def test_reset_test_without_testbench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "ROOT", tmp_path)
    with pytest.raises(logic_bench.BenchError):
        reset_test(tmp_path)


def test_simulation_with_a_missing_fit_fails(tmp_path):
    job = {"name": "broken", "kind": "calibrate", "fit": str(tmp_path / "absent.json"), "ndiv": 24,
           "seed": 1, "max_cycles": 10}
    with pytest.raises(SimulationError):
        run_jobs(tmp_path, [job])


def test_bench_refuses_a_garbled_fit(tmp_path):
    fits = tmp_path / "fits"
    fits.mkdir()
    for corner in ("slow", "tt", "fast"):
        (fits / f"fit_{corner}.json").write_text("{\"fref_hz\": ")
    assert logic_bench.main(["--fits", str(fits), "--out", str(tmp_path / "run")]) == 1


def fake_run_jobs(folder, jobs):
    """Stands in for the Icarus run: each job's result names it, and the last one carries the
    process's running count of unknown cycles (two per job here)."""
    return [{"name": job["name"], "unknown_cycles": 2 * (index + 1)} for index, job in enumerate(jobs)]


def failing_run_jobs(folder, jobs):
    raise SimulationError("no results")


def test_run_parts_keeps_the_job_order_and_sums_unknown_cycles(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "run_jobs", fake_run_jobs)
    jobs = [{"name": f"job{index}"} for index in range(7)]
    results, unknown = logic_bench.run_parts(tmp_path, jobs, parts=3)
    assert [result["name"] for result in results] == [job["name"] for job in jobs]
    # shares of 3, 2 and 2 jobs: running counts end at 6, 4 and 4
    assert unknown == 14
    results, unknown = logic_bench.run_parts(tmp_path, jobs[:2], parts=4)
    assert [result["name"] for result in results] == ["job0", "job1"] and unknown == 4


def test_run_parts_passes_a_failed_process_on(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "run_jobs", failing_run_jobs)
    with pytest.raises(SimulationError):
        logic_bench.run_parts(tmp_path, [{"name": "job0"}, {"name": "job1"}], parts=2)


# netlist activity against the RTL

def activity_result(locked, **changes):
    rows = len(locked)
    trace = {name: [0] * rows for name in OUTPUTS}
    trace["locked"] = list(locked)
    for name, (row, value) in changes.items():
        trace[name][row] = value
    return {"trace": trace}


def test_activity_check_passes_a_matching_netlist():
    locked = [0] * 20 + [1] * 30
    activity_check("lock", activity_result(locked), activity_result(locked), 30)


def test_activity_check_fails_on_the_first_differing_cycle():
    locked = [0] * 20 + [1] * 30
    with pytest.raises(SimulationError, match="dac_track differs from the RTL from cycle 7"):
        activity_check("lock", activity_result(locked, dac_track=(7, 1)), activity_result(locked), 30)
    with pytest.raises(SimulationError, match="49 netlist cycles against 50"):
        activity_check("lock", activity_result(locked[:-1]), activity_result(locked), 29)


def test_activity_check_fails_without_lock_held():
    with pytest.raises(SimulationError, match="never locked"):
        activity_check("calibration", activity_result([0] * 50), activity_result([0] * 50), 0)
    dropped = [0] * 20 + [1] * 10 + [0] + [1] * 19
    with pytest.raises(SimulationError, match="did not hold"):
        activity_check("lock", activity_result(dropped), activity_result(dropped), 30)
    short = [0] * 40 + [1] * 10
    with pytest.raises(SimulationError, match="did not hold"):
        activity_check("lock", activity_result(short), activity_result(short), 30)


# the DAC's lines

def lines_of(coarse, cells):
    track = (1 << cells) - 1
    return coarse, ~coarse & 63, track, ~track & (1 << 64) - 1


def test_dac_state_reads_valid_lines():
    assert dac_state(*lines_of(31, 32)) == (31, 32, True)
    assert dac_state(*lines_of(0, 0)) == (0, 0, True)
    assert dac_state(*lines_of(63, 64)) == (63, 64, True)


def test_dac_state_refuses_a_lost_line():
    coarse, coarse_b, track, track_b = lines_of(12, 20)
    # a tracking cell missing inside the thermometer, counted as the DAC sums it
    assert dac_state(coarse, coarse_b, track & ~(1 << 5), track_b) == (12, 19, False)
    # a complement lost, and one that follows its line
    assert dac_state(coarse, coarse_b, track, track_b & ~(1 << 40))[2] is False
    assert dac_state(coarse, coarse_b, track, track_b | 1 << 5)[2] is False
    assert dac_state(coarse, coarse_b ^ 4, track, track_b)[2] is False
    # cells from the top instead of from cell 0
    assert dac_state(coarse, coarse_b, track << 44, ~(track << 44) & (1 << 64) - 1)[2] is False
    assert dac_state(None, coarse_b, track, track_b)[1:] == (None, False)


def drift_trace(codes, open_rows=1):
    """Rows of a loop open for open_rows cycles, then closed, whose lines follow codes as the model splits them."""
    coarse, track, mute = [], [], []
    lines = DacLines(codes[0])
    for row, code in enumerate(codes):
        # the edge that closes the loop loads the code too
        if row <= open_rows:
            state = lines.load(code)
        else:
            state = lines.follow(code)
        coarse.append(int(state[0][0]))
        track.append(int(state[1][0]))
        mute.append(int(row < open_rows))
    return {"coarse": coarse, "track": track, "mute": mute}


def test_split_errors_pass_the_model_and_find_a_wrong_split():
    codes = [1000, 1000, 1005, 1017, 1018, 1020, 1015, 1006, 1007, 975, 970, 1050, 1051, 1000]
    trace = drift_trace(codes)
    assert split_errors(trace) == []
    # 1017 at coarse 30 leaves [8, 56], so a row that keeps coarse 30 is wrong
    row = codes.index(1017)
    assert (trace["coarse"][row], trace["track"][row]) == (31, 25)
    wrong = dict(trace, coarse=list(trace["coarse"]), track=list(trace["track"]))
    wrong["coarse"][row], wrong["track"][row] = 30, 57
    assert split_errors(wrong) == [row]
    # 1016 at coarse 30 stays inside, so a re-centring there is wrong
    assert split_errors({"coarse": [30, 31], "track": [40, 24], "mute": [0, 0]}) == [1]
    assert split_errors({"coarse": [30, 30], "track": [40, 56], "mute": [0, 0]}) == []


def test_split_errors_split_a_load_afresh():
    # 1008 at coarse 30 differs: (30, 48) following, (31, 16) on a load
    trace = {"coarse": [30, 30], "track": [40, 48], "mute": [0, 0]}
    assert split_errors(trace) == []
    assert split_errors(dict(trace, mute=[0, 1])) == [1]
    assert split_errors(dict(trace, mute=[1, 0])) == [1]
    assert split_errors({"coarse": [30, 31], "track": [40, 16], "mute": [1, 1]}) == []


def test_recentrings_count_each_direction_and_skip_loads():
    # 1017 and 1049 re-centre up, 1030, 999 and 967 down
    trace = drift_trace([1000, 1000, 1017, 1016, 1049, 1048, 1030, 999, 1000, 967])
    assert trace["coarse"] == [30, 30, 31, 31, 32, 32, 31, 30, 30, 29]
    assert recentrings(trace) == (2, 3)
    trace["mute"] = [1] * len(trace["mute"])
    assert recentrings(trace) == (0, 0)
