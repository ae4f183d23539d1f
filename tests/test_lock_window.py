import numpy as np

import pytest

from benches.closed_loop import (LOCK_CYCLES, STEP, STEP_CYCLES, balanced_from, closed_decisions,
                                 fine_step_cycle, lock_window, opening)
from benches.deck import TREF
from measure import MeasureError

VDD = 1.8
RAMP = 50e-12


def walk_then_cycle(walk, sign=0, cycles=200):
    """A run of one sign for walk decisions, then the settled limit cycle of four of the other sign
    and four of the first."""
    settled = np.tile([1 - sign] * 4 + [sign] * 4, cycles // 8 + 1)[:cycles - walk]
    return np.concatenate([np.full(walk, sign), settled])


# integral path judged by its decisions

@pytest.mark.parametrize("sign", [0, 1])
def test_window_opens_once_a_walk_is_over(sign):
    # the first window holding 8 of 20 is the one with 12 settled cycles in it, at cycle 62
    decisions = walk_then_cycle(70, sign)
    assert balanced_from(decisions, 40) == 62
    assert balanced_from(decisions, 65) == 65
    assert balanced_from(decisions, 40, cycles=10) == 64


def test_window_of_the_fixed_time_reads_the_walk():
    # 5 up of 20 at cycle 40, as the whole loop read at fast, balanced from cycle 46
    decisions = np.concatenate([np.zeros(40), np.tile([1, 0, 0, 0], 4), walk_then_cycle(0, cycles=144)])
    assert decisions[40:60].mean() == 0.25 + 3 / 20
    assert balanced_from(decisions, 40) == 46


def test_settled_from_the_start_opens_at_the_earliest():
    assert balanced_from(walk_then_cycle(0), 40) == 40


def test_a_walk_after_balance_is_not_settled():
    decisions = np.concatenate([walk_then_cycle(0, cycles=50), np.zeros(30), walk_then_cycle(0, cycles=20)])
    with pytest.raises(MeasureError, match="no 20-cycle window"):
        balanced_from(decisions, 40)


def test_a_path_that_never_settles_fails():
    with pytest.raises(MeasureError, match="last read 0%"):
        balanced_from(np.zeros(200), 40)


@pytest.mark.parametrize("decisions", [np.array([0, 1, 2] * 40), np.array([0, np.nan] * 60),
                                       np.zeros((2, 100)), np.array([])])
def test_garbled_decisions_fail(decisions):
    with pytest.raises(MeasureError):
        balanced_from(decisions, 0)


def test_too_few_decisions_fail():
    with pytest.raises(MeasureError, match="79 decisions, at least 80"):
        balanced_from(walk_then_cycle(0, cycles=79), 40)


@pytest.mark.parametrize("earliest", [-1, 2.5])
def test_earliest_cycle_must_be_whole(earliest):
    with pytest.raises(MeasureError):
        balanced_from(walk_then_cycle(0), earliest)


def test_sixth_change_of_sign_sets_the_fine_step():
    # the first decision is left out; changes of sign at cycles 4, 6, 7, 10, 11 and 13
    decisions = [1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0, 1, 1, 0]
    assert fine_step_cycle(decisions) == 13
    assert fine_step_cycle(decisions, reversals=5) == 11
    assert fine_step_cycle(decisions, reversals=1) == 4
    assert fine_step_cycle(decisions[:13]) is None
    assert fine_step_cycle([0] + decisions[1:]) == 13


def test_fine_step_refuses_garbled_decisions():
    with pytest.raises(MeasureError):
        fine_step_cycle([0, 1, 0.5, 1])


# the lock window on a waveform with known edges

def square(rising, high, time):
    """A 0 to VDD square wave with linear ramps centred on each rising edge and high later."""
    points = [(0.0, 0.0)]
    for edge in rising:
        points += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, VDD), (edge + high - RAMP / 2, VDD),
                   (edge + high + RAMP / 2, 0.0)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def loop_wave(decisions, errors, closing_cycle=3, step_cycle=None, cycles=150):
    """Reference, divided clock, track flag, comparator and code of a run with the given phase
    errors e_k = t_div - t_ref - T/4 and decisions, both counted from the closing edge."""
    time = np.arange(0.0, (cycles + 2) * TREF, 5e-12)
    ref = 10e-9 + TREF * np.arange(cycles)
    if step_cycle is not None:
        ref[step_cycle:] += STEP
    closing = ref[closing_cycle]
    error = np.zeros(cycles)
    error[closing_cycle:closing_cycle + len(errors)] = errors
    div = ref + TREF / 4 + error

    # the comparator's sign is held from just after each rising edge over its falling edge
    level = np.zeros(cycles)
    level[closing_cycle:closing_cycle + len(decisions)] = decisions
    before = np.concatenate([[0.0], level[:-1]])
    cmp = np.interp(time, np.repeat(ref, 2) + np.tile([0.5e-9, 0.6e-9], cycles),
                    np.column_stack([before, level]).ravel() * VDD)
    wave = {
        "time": time,
        "v(refo)": square(ref, TREF / 2, time),
        "v(xtop.div)": square(div, TREF / 2, time),
        "v(tracking)": np.where(time > closing + 1e-9, VDD, 0.0),
        "v(cmp)": cmp,
        "code": np.full(time.size, 1000.0),
    }
    return wave, closing, ref


def test_decisions_are_read_from_the_closing_edge():
    decisions = walk_then_cycle(10, 1, cycles=100)
    wave, closing, ref = loop_wave(decisions, np.zeros(100))
    read = closed_decisions(wave, VDD, closing, ref[3 + 80])
    assert read.size == 80
    assert np.array_equal(read, decisions[:80].astype(bool))


def test_decisions_need_the_comparator():
    wave, closing, ref = loop_wave(np.zeros(100), np.zeros(100))
    del wave["v(cmp)"]
    with pytest.raises(MeasureError, match="not saved"):
        closed_decisions(wave, VDD, closing, ref[-1])


@pytest.mark.parametrize("sign", [0, 1])
def test_window_opens_where_the_decisions_balance(sign):
    decisions = walk_then_cycle(70, sign, cycles=140)
    wave, closing, ref = loop_wave(decisions, np.zeros(140), step_cycle=3 + 130)
    opened = opening(wave, VDD, ref[3 + 130] - STEP - 0.5 * TREF, 40, 80)
    assert opened.closing == pytest.approx(ref[3], abs=1e-12)
    assert opened.cycle == 62
    assert opened.start == pytest.approx(ref[3 + 62], abs=1e-12)
    assert opened.unbalanced is None


def test_window_still_walking_at_the_latest_opens_there_and_says_so():
    wave, closing, ref = loop_wave(np.zeros(140), np.zeros(140), step_cycle=3 + 130)
    opened = opening(wave, VDD, ref[3 + 130] - STEP - 0.5 * TREF, 40, 80)
    assert opened.cycle == 80
    assert opened.start == pytest.approx(ref[3 + 80], abs=1e-12)
    assert isinstance(opened.unbalanced, MeasureError)


@pytest.mark.parametrize("before_step", [False, True])
def test_window_and_step_take_their_own_means(before_step):
    # -10 ps over the window from cycle 50, +30 ps over the 20 whole cycles before the cycle that
    # the step ends (cycle 109), the divided edge 500 ps early of the delayed reference after it
    errors = np.full(140, -10e-12)
    errors[89:110] = 30e-12
    errors[110:] = -500e-12
    errors[50:70] += np.tile([4e-12, -4e-12], 10)
    decisions = walk_then_cycle(30, 0, cycles=140)
    wave, closing, ref = loop_wave(decisions, errors, step_cycle=3 + 110)
    step_at = ref[3 + 110] - STEP - 0.5 * TREF
    window = lock_window(wave, VDD, closing + 50 * TREF, step_at, before_step)

    assert window.start == pytest.approx(ref[3 + 50], abs=1e-12)
    assert window.offset_ps == pytest.approx(-10, abs=0.05)
    assert window.lock_ps == pytest.approx(4, abs=0.05)
    assert np.array_equal(window.decisions, decisions[50:50 + LOCK_CYCLES].astype(bool))
    baseline = 30e-12 if before_step else -10e-12
    assert window.step_offset_ps == pytest.approx(baseline * 1e12, abs=0.05)
    assert window.step_relative.size == STEP_CYCLES
    assert window.step_relative == pytest.approx(np.full(STEP_CYCLES, -500e-12 - baseline), abs=0.1e-12)


def test_window_that_runs_into_the_step_fails():
    wave, closing, ref = loop_wave(np.zeros(140), np.zeros(140), step_cycle=3 + 110)
    with pytest.raises(MeasureError, match="after the step"):
        lock_window(wave, VDD, closing + 95 * TREF, ref[3 + 110] - STEP - 0.5 * TREF, True)


# the whole-loop run's timeline

def test_whole_loop_run_holds_the_latest_window_before_the_step():
    from benches.closed_loop import BALANCE_SPAN, CLOSING_EDGE, reference_edges
    from benches.whole_loop import EARLIEST_WINDOW, LATEST_WINDOW, run_times

    first = 21.3e-9
    closing = first + (CLOSING_EDGE - 1) * TREF
    step_at, power, stop = run_times(first)
    assert (EARLIEST_WINDOW, LATEST_WINDOW) == (40, 160)
    assert step_at - closing == pytest.approx(200.5 * TREF)
    assert closing + (LATEST_WINDOW + LOCK_CYCLES + BALANCE_SPAN) * TREF < step_at
    assert power == pytest.approx((closing + 180 * TREF, closing + 200 * TREF))
    assert stop - first == pytest.approx(4.85e-6, abs=1e-9)

    # every edge after the step, and none before it, is late by the step
    edges = np.array(reference_edges(first, step_at, stop))
    late = np.abs(edges - first - TREF * np.round((edges - first) / TREF)) > 1e-12
    assert np.array_equal(late, edges > step_at)
    assert np.sum(edges > step_at) == STEP_CYCLES
