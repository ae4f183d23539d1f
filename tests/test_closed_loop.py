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

from benches.closed_loop import CLOSING_EDGE, CLOSING_SHIFT  # noqa: E402
from benches.closing import closing_edge, lock_point, write_raw  # noqa: E402
from measure import MeasureError  # noqa: E402


BUFFER = 0.263e-9


def placed_error(divided, edge, period):
    """Error from quadrature of the divided edge nearest quadrature of the placed closing edge,
    both at the reference buffer's output."""
    closing = edge + BUFFER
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
def test_closing_edge_puts_the_divided_edge_where_wanted(offset, wanted):
    period = TREF * 1.0004
    divided, reference = seen_edges(offset, period)
    edge = closing_edge(divided, reference, 20e-9, wanted)
    assert placed_error(divided, edge, period) == pytest.approx(wanted, abs=1e-15)
    shift = edge - (20e-9 + (CLOSING_EDGE - 1) * TREF)
    assert CLOSING_SHIFT[0] * TREF < shift <= CLOSING_SHIFT[1] * TREF


def test_closing_edge_refuses_few_or_wrong_edges():
    divided, reference = seen_edges(3e-9, TREF)
    with pytest.raises(MeasureError, match="needed"):
        closing_edge(divided[:3], reference, 20e-9, -0.5e-9)
    with pytest.raises(MeasureError, match="period"):
        closing_edge(20e-9 + 0.25 * TREF * np.arange(11), reference, 20e-9, -0.5e-9)
    with pytest.raises(MeasureError, match="buffer"):
        closing_edge(divided, reference + np.linspace(0, 3e-9, reference.size), 20e-9, -0.5e-9)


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


# one reference for every run

from pathlib import Path  # noqa: E402
from types import SimpleNamespace  # noqa: E402

from benches import closed_loop, deck  # noqa: E402
from benches.deck import Corner, Reference  # noqa: E402
from measure import crossings, read_wrdata, run_deck  # noqa: E402

VDD = 1.8
CHANGED = Reference(duty=0.4, edge=200e-12)


def test_reference_pwl_known_points():
    source, impedance = Reference().pwl([20e-9, 40e-9], 100e-9, VDD)
    assert impedance == "rrefpin refpin ref 50"
    values = [float(field) for field in source[source.index("(") + 1:-1].split()]
    times = values[0::2]
    assert times == pytest.approx([0, 19.95e-9, 20.05e-9, 29.95e-9, 30.05e-9,
                                   39.95e-9, 40.05e-9, 49.95e-9, 50.05e-9, 100e-9], abs=1e-15)
    assert values[1::2] == [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0]


def test_reference_pulse_known_values():
    assert Reference().pulse(VDD, 1e-9).split() == ["0", "1.8", "1.000000e-09", "1.0000e-10", "1.0000e-10",
                                                     "9.900000e-09", "2.000000e-08"]
    fields = CHANGED.pulse(VDD, "$start").split()
    assert fields[2] == "$start"
    assert [float(field) for field in fields[3:]] == pytest.approx([200e-12, 200e-12, 7.8e-9, 20e-9])


@pytest.mark.parametrize("values", [{"duty": 1.0}, {"duty": 0.0}, {"edge": 0.0}, {"edge": 11e-9, "duty": 0.5},
                                    {"impedance": 0.0}])
def test_reference_refuses_shapes_that_do_not_fit(values):
    with pytest.raises(MeasureError):
        Reference(**values)


def captured_decks(monkeypatch, tmp_path):
    """The body and control of every deck that the closed-loop runs would simulate."""
    decks = {}

    def simulate(corner, name, title, body, control, options="", counted=True):
        decks[Path(name).stem] = (body, control, options)
        return {}

    monkeypatch.setattr(closed_loop, "simulate", simulate)
    monkeypatch.setattr(closed_loop, "read_run", lambda *args, **kwargs: {})
    return decks


def reference_waveform(tmp_path, name, body, control, options, closing):
    """The reference node of a captured deck, run alone in ngspice with its own options.

    For a run that places its closing edge, the helper's answer is written
    beforehand and the lines that need the analog top are left out.
    """
    sources = [line for line in body if line.split()[0] in ("vrefpin", "rrefpin", "vrefpost")]
    if closing is not None:
        write_raw(tmp_path / f"{name}_closing.raw", "closing", closing)
        control = control[:control.index("resume") + 1]
    control = [line for line in control if not line.startswith(("shell", "wrdata", "eprvcd", "set wr_"))]
    control = [line if not line.startswith("tran") else line.replace(" uic", "") for line in control]
    (tmp_path / f"{name}_alone.sp").write_text("\n".join([
        "reference alone", *sources, "rload ref 0 1e6", f".options method=trap {options}",
        ".control", "set num_threads=1", *control,
        "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_alone.dat v(ref)", ".endc", ".end", ""]))
    run_deck(f"{name}_alone.sp", tmp_path)
    return read_wrdata(tmp_path / f"{name}_alone.dat", single_scale=True)


def edge_times(wave, level):
    return (crossings(wave["time"], wave["v(ref)"], level * VDD * 1e6 / (1e6 + 50), "rise"),
            crossings(wave["time"], wave["v(ref)"], level * VDD * 1e6 / (1e6 + 50), "fall"))


@pytest.mark.parametrize("reference", [Reference(), CHANGED])
def test_both_runs_take_the_one_reference(monkeypatch, tmp_path, reference):
    monkeypatch.setattr(deck, "REFERENCE", reference)
    decks = captured_decks(monkeypatch, tmp_path)
    corner = Corner("tt", VDD, 27.0, tmp_path / "header", tmp_path / "netlist", tmp_path)
    presets = SimpleNamespace(band=3, dac=1000, gain=16, nsel=2, guess=[])
    stop = 380e-9
    first = FIRST_EDGE + 3e-9
    closed_loop.loop_run(corner, presets, [], "settling", first, 1.0, stop, [], None, [])
    closing = FIRST_EDGE + (CLOSING_EDGE - 1) * TREF + 0.3 * TREF
    closed_loop.closing_run(corner, presets, "transistors", stop, [], tmp_path / "lock", -0.5e-9)

    expected = {"settling": first + TREF * np.arange(17),
                "transistors": np.concatenate([FIRST_EDGE + TREF * np.arange(CLOSING_EDGE - 1),
                                               closing + TREF * np.arange(7)])}
    for name, wanted in expected.items():
        wave = reference_waveform(tmp_path, name, *decks[name], closing if name == "transistors" else None)
        rising, falling = edge_times(wave, 0.5)
        assert rising == pytest.approx(wanted, abs=0.5e-12)
        assert falling == pytest.approx(wanted + reference.duty * TREF, abs=0.5e-12)

        # 10 to 90 % of a linear ramp is 0.8 of its full length
        low, _ = edge_times(wave, 0.1)
        high, _ = edge_times(wave, 0.9)
        assert high - low == pytest.approx(np.full(wanted.size, 0.8 * reference.edge), abs=0.5e-12)


# spur window of the transistor run

from benches.loop import SPUR_CYCLES  # noqa: E402
from measure import spur_dbc  # noqa: E402


def settling_edges(beta_50, beta_100, error, decay, start, carrier=1.2e9):
    """Clock edges with tones at 50 and 100 MHz under an error that decays from start."""
    index = np.arange(1, 1300)
    times = index / carrier
    for _ in range(8):
        tones = beta_50 * np.sin(2 * np.pi * 50e6 * times + 0.7) + beta_100 * np.sin(2 * np.pi * 100e6 * times + 1.9)
        shift = tones / (2 * np.pi * carrier) + error * np.exp(-(times - start) / decay)
        times = index / carrier - shift
    return times


def test_spur_window_resolves_both_tones():
    # what is left of the 0.5 ns closing error at the window's start, about 175 ps falling with 95 ns
    start, stop = 100e-9, 100e-9 + SPUR_CYCLES * TREF
    edges = settling_edges(2e-2, 2e-3, 175e-12, 95e-9, start)
    assert spur_dbc(edges, 50e6, start, stop) == pytest.approx(-40, abs=0.2)
    assert spur_dbc(edges, 100e6, start, stop) == pytest.approx(-60, abs=0.3)

    alone = settling_edges(0, 2e-2, 175e-12, 95e-9, start)
    assert spur_dbc(alone, 100e6, start, stop) == pytest.approx(-40, abs=0.2)
    assert spur_dbc(alone, 50e6, start, stop) < -70

