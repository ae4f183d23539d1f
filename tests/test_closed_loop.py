import sys

import numpy as np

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


# closing edge placed during the run

from benches.closed_loop import CLOSING_EDGE, CLOSING_SHIFT, REFERENCE_EDGE  # noqa: E402
from benches.closing import closing_delay, lock_point, write_raw  # noqa: E402
from measure import MeasureError  # noqa: E402


BUFFER = 0.263e-9


def placed_error(divided, delay, period):
    """Error from quadrature of the divided edge nearest quadrature of the placed closing edge,
    both at the reference buffer's output."""
    closing = delay + REFERENCE_EDGE / 2 + BUFFER
    upcoming = divided[-1] + period * np.arange(1, 4)
    nearest = upcoming[np.argmin(np.abs(upcoming - closing - TREF / 4))]
    return nearest - closing - TREF / 4


def seen_edges(offset, period):
    """The divided and buffered reference edges seen up to the pause."""
    pause = 20e-9 + (CLOSING_EDGE - 1.5) * TREF + 0.2e-9
    divided = 20e-9 + offset + period * np.arange(12)
    reference = 20e-9 + BUFFER + TREF * np.arange(CLOSING_EDGE - 1)
    return divided[divided < pause], reference


@pytest.mark.parametrize("offset", [0.0, 3e-9, 9.5e-9, 17e-9])
@pytest.mark.parametrize("wanted", [-0.5e-9, 0.4e-9, -0.7e-9])
def test_closing_delay_puts_the_divided_edge_where_wanted(offset, wanted):
    period = TREF * 1.0004
    divided, reference = seen_edges(offset, period)
    delay = closing_delay(divided, reference, 20e-9, wanted)
    assert placed_error(divided, delay, period) == pytest.approx(wanted, abs=1e-15)
    shift = delay + REFERENCE_EDGE / 2 - (20e-9 + (CLOSING_EDGE - 1) * TREF)
    assert CLOSING_SHIFT[0] * TREF < shift <= CLOSING_SHIFT[1] * TREF


def test_closing_delay_refuses_few_or_wrong_edges():
    divided, reference = seen_edges(3e-9, TREF)
    with pytest.raises(MeasureError, match="needed"):
        closing_delay(divided[:3], reference, 20e-9, -0.5e-9)
    with pytest.raises(MeasureError, match="period"):
        closing_delay(20e-9 + 0.25 * TREF * np.arange(11), reference, 20e-9, -0.5e-9)
    with pytest.raises(MeasureError, match="buffer"):
        closing_delay(divided, reference + np.linspace(0, 3e-9, reference.size), 20e-9, -0.5e-9)


def test_lock_point_read_or_failed(tmp_path):
    path = tmp_path / "lock_point.txt"
    path.write_text("-1.5e-12\n")
    assert lock_point(path) == pytest.approx(-1.5e-12)
    failed = tmp_path / "other.txt"
    failed.with_suffix(".failed").write_text("settling run stopped\n")
    with pytest.raises(MeasureError, match="settling run stopped"):
        lock_point(failed)


def test_raw_value_loads_in_ngspice(tmp_path):
    write_raw(tmp_path / "value.raw", "delay", 2.345e-7)
    (tmp_path / "load.sp").write_text("load\nr1 a 0 1\n.control\nload value.raw\n"
                                      'let shown = delay * 1e9\necho "delay_ns = $&shown"\nquit 0\n.endc\n.end\n')
    from measure import run_deck
    assert run_deck("load.sp", tmp_path)["delay_ns"] == pytest.approx(234.5)
