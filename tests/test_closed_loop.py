import sys

import pytest

from benches.closed_loop import (FIRST_EDGE, NSEL, RESET_RELEASE, ratio_from_arguments,
                                 reference_edges, reference_shift)
from benches.cocotb_logic.harness import NSEL as LOGIC_NSEL
from benches.deck import TREF


def test_ratio_codes_match_the_logic_bench():
    assert NSEL == LOGIC_NSEL == {16: 0, 20: 1, 24: 2}


@pytest.mark.parametrize("argv, ndiv", [([], 24), (["--ndiv", "16"], 16), (["--ndiv", "20"], 20)])
def test_ratio_from_the_command_line(monkeypatch, argv, ndiv):
    monkeypatch.setattr(sys, "argv", ["bench", *argv])
    assert ratio_from_arguments("bench") == ndiv


@pytest.mark.parametrize("argv", [["--ndiv", "22"], ["--ndiv", "x"]])
def test_ratio_refuses_other_values(monkeypatch, argv):
    monkeypatch.setattr(sys, "argv", ["bench", *argv])
    with pytest.raises(SystemExit):
        ratio_from_arguments("bench")


@pytest.mark.parametrize("error, wanted", [(0.3e-9, -0.5e-9), (-0.3e-9, -0.5e-9), (2e-9, 0.1e-9),
                                           (-6e-9, 0.2e-9)])
def test_reference_shift_puts_the_error_where_wanted(error, wanted):
    first = reference_shift(error, wanted)
    # moving the reference later by d makes the divided edge d earlier against it
    moved = error - (first - FIRST_EDGE)
    assert (moved - wanted) / TREF == pytest.approx(round((moved - wanted) / TREF), abs=1e-9)
    assert first > RESET_RELEASE + 1e-9


def test_reference_edges_take_the_step_once():
    edges = reference_edges(20e-9, 100e-9, 200e-9)
    steps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    assert steps.count(pytest.approx(TREF + 1e-9)) == 1
    assert all(step == pytest.approx(TREF) or step == pytest.approx(TREF + 1e-9) for step in steps)
