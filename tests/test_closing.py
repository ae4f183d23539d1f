from pathlib import Path

import numpy as np

import pytest

from benches.closed_loop import balanced_from, fine_step_cycle
from model import load_fit
from model.closing import closing_decisions, settled_value

FIT = Path(__file__).parent / "cases" / "fit_fast.json"
# the fast fit's code nearest 1.2 GHz, and the gain of the fast cold start at N = 24
BAND, DAC, GAIN = 8, 1143, 14


@pytest.fixture(scope="module")
def fit():
    return load_fit(FIT)


@pytest.fixture(scope="module")
def settled(fit):
    return settled_value(fit, 24, BAND, DAC, GAIN)


def test_the_loop_settles_between_codes(settled):
    assert 1120 < settled < 1140
    assert settled % 1 != 0


@pytest.mark.parametrize("offset", [-3, 3])
def test_closing_off_the_settled_code_balances_by_the_settling_time(fit, settled, offset):
    decisions = closing_decisions(fit, 24, BAND, [round(settled) + offset] * 2, GAIN, [-1e-9, 1e-9])
    for row in decisions:
        assert balanced_from(row, 40) <= 70
        assert 25 <= 100 * row[40:60].mean() <= 75
        assert fine_step_cycle(row) > 15


def test_a_start_error_early_brings_down_decisions_first(fit, settled):
    early, late = closing_decisions(fit, 24, BAND, [round(settled)] * 2, GAIN, [-1e-9, 1e-9])
    assert np.all(early[1:5] == 0)
    assert np.all(late[1:5] == 1)


@pytest.mark.parametrize("offset, sign", [(-3, 1), (3, 0)])
def test_the_last_step_from_closing_walks_through_the_window(fit, settled, offset, sign):
    # three LSB at 1/64 LSB a decision take about 200 cycles of one sign
    row = closing_decisions(fit, 24, BAND, [round(settled) + offset], GAIN, [-1e-9], fine=True)[0]
    assert np.all(row[40:60] == sign)
    assert 160 < balanced_from(row, 40) < 320
