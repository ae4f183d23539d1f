import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import dac_ring
from measure import MeasureError, edges_from_phase
from measure.phase_step import phase_step_ps

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dac_ring"
DECK = ROOT / "benches" / "dac_ring.sp"
KNOWN = tomllib.loads((CASES / "cases.toml").read_text())
VDD = 1.8
EVENT = 40.3e-9
STOP = 80e-9
STEP = 2e-12
RAMP = 50e-12


def phase(time, before, after, jump=0.0, glitch_mhz=0.0, glitch_ps=0.0):
    """Cycles of a ring at `before` GHz that moves to `after` GHz at the event, with a
    jump spread over 50 ps and a glitch of added frequency, both from the event on."""
    since = np.clip(time - EVENT, 0, None)
    cycles = before * 1e9 * np.minimum(time, EVENT) + after * 1e9 * since
    cycles += jump * np.clip(since / RAMP, 0, 1)
    cycles += glitch_mhz * 1e6 * np.minimum(since, glitch_ps * 1e-12)
    return cycles


def write_wave(path, cycles, time):
    wave = VDD / 2 * (1 + np.sin(2 * np.pi * cycles))
    ctl = np.full(time.size, 0.8)
    np.savetxt(path, np.column_stack([time, wave, ctl]), fmt="%.12e",
               header="time v(clk_div) v(ctl)", comments="")


def write_run(folder, events, setup=f"{VDD} {EVENT}"):
    """A deck's output folder with one ring output per event, each given as phase() keywords."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    for name, keywords in events.items():
        write_wave(folder / f"dac_ring_{name}.txt", phase(time, **keywords), time)
    (folder / "dac_ring_setup.txt").write_text(setup + "\n")
    return folder


def clean_run(folder, **changes):
    events = {
        "track": dict(before=1.2, after=1.2002),
        "lead": dict(before=1.2, after=1.2002),
        "lag": dict(before=1.2, after=1.2002),
        "even": dict(before=1.2, after=1.2002),
    }
    events.update(changes)
    return write_run(folder, events)


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_known_phase_steps(name):
    case = dict(KNOWN[name])
    expect = case.pop("expect")
    time = np.arange(0, STOP, 0.5e-12)
    edges = edges_from_phase(time, phase(time, **case))
    assert phase_step_ps(edges, EVENT, dac_ring.SETTLE, dac_ring.WINDOW) == pytest.approx(expect, abs=0.02)


def test_alternating_edges_do_not_move_the_step():
    # a divide-by-2 load makes even and odd periods differ; the fit must not read that as phase
    time = np.arange(0, STOP, 0.5e-12)
    edges = edges_from_phase(time, phase(time, before=1.2, after=1.2002, jump=0.01))
    edges[::2] += 0.45e-12
    assert phase_step_ps(edges, EVENT, dac_ring.SETTLE, dac_ring.WINDOW) == pytest.approx(8.3319, abs=0.02)


def test_full_scale_glitch_reads_at_least_ten_ps():
    time = np.arange(0, STOP, 0.5e-12)
    for sign in (1, -1):
        edges = edges_from_phase(time, phase(time, before=1.2, after=1.2, glitch_mhz=sign * 184, glitch_ps=100))
        assert sign * phase_step_ps(edges, EVENT, dac_ring.SETTLE, dac_ring.WINDOW) >= 10


def test_deck_output_gives_every_figure(tmp_path):
    folder = clean_run(tmp_path, lead=dict(before=1.2, after=1.2002, jump=0.004),
                       lag=dict(before=1.2, after=1.2002, jump=-0.002))
    values = dac_ring.figures(folder)
    assert values["phase_track_ps"] == pytest.approx(0, abs=0.05)
    assert values["phase_lead_ps"] == pytest.approx(0.004 / 1.2002e9 * 1e12, abs=0.05)
    assert values["phase_lag_ps"] == pytest.approx(-0.002 / 1.2002e9 * 1e12, abs=0.05)
    assert values["phase_even_ps"] == pytest.approx(0, abs=0.05)
    assert values["f_ghz"] == pytest.approx(1.2, rel=1e-4)
    assert values["recentre_step_lsb"] == pytest.approx(1, abs=0.05)


@pytest.mark.parametrize("lead, lag, worst", [(0.006, -0.003, 0.006), (-0.003, 0.006, 0.006),
                                              (0.003, -0.006, 0.006)])
def test_recentring_figure_is_the_worst_magnitude(tmp_path, lead, lag, worst):
    folder = clean_run(tmp_path, lead=dict(before=1.2, after=1.2002, jump=lead),
                       lag=dict(before=1.2, after=1.2002, jump=lag))
    values = dac_ring.figures(folder)
    assert values["phase_recentre_abs_ps"] == pytest.approx(worst / 1.2002e9 * 1e12, abs=0.05)


def test_coarse_error_shows_in_the_recentring_step(tmp_path):
    # a re-centring 4 lsb high moves the ring five times as far as one tracking step
    folder = clean_run(tmp_path, even=dict(before=1.2, after=1.201))
    assert dac_ring.figures(folder)["recentre_step_lsb"] == pytest.approx(5, rel=0.02)


def test_tracking_step_down_fails(tmp_path):
    folder = clean_run(tmp_path, track=dict(before=1.2, after=1.1998))
    with pytest.raises(MeasureError, match="not up"):
        dac_ring.figures(folder)


def test_missing_run_fails(tmp_path):
    folder = clean_run(tmp_path)
    (folder / "dac_ring_lag.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        dac_ring.figures(folder)


@pytest.mark.parametrize("case", ["setup_one_field.txt", "setup_garbled.txt"])
def test_garbled_setup_fails(tmp_path, case):
    folder = clean_run(tmp_path)
    shutil.copy(CASES / case, folder / "dac_ring_setup.txt")
    with pytest.raises(MeasureError):
        dac_ring.figures(folder)


def test_missing_setup_fails(tmp_path):
    folder = clean_run(tmp_path)
    (folder / "dac_ring_setup.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        dac_ring.figures(folder)


@pytest.mark.parametrize("case, message", [("wave_garbled.txt", "garbled"), ("wave_no_clock.txt", "v\\(clk_div\\)")])
def test_garbled_wave_fails(tmp_path, case, message):
    folder = clean_run(tmp_path)
    shutil.copy(CASES / case, folder / "dac_ring_even.txt")
    with pytest.raises(MeasureError, match=message):
        dac_ring.figures(folder)


def test_missing_edge_fails():
    time = np.arange(0, STOP, 0.5e-12)
    edges = edges_from_phase(time, phase(time, before=1.2, after=1.2002))
    edges = np.delete(edges, np.searchsorted(edges, EVENT + 20e-9))
    with pytest.raises(MeasureError, match="missing or doubled"):
        phase_step_ps(edges, EVENT, dac_ring.SETTLE, dac_ring.WINDOW)


def test_short_run_fails():
    time = np.arange(0, EVENT + 20e-9, 0.5e-12)
    edges = edges_from_phase(time, phase(time, before=1.2, after=1.2002))
    with pytest.raises(MeasureError, match="before the settled window ends"):
        phase_step_ps(edges, EVENT, dac_ring.SETTLE, dac_ring.WINDOW)


def test_main_prints_figures_and_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    folder = clean_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert dac_ring.main() == 0
    printed = capsys.readouterr().out
    assert "phase_recentre_abs_ps = " in printed and "phase_track_abs_ps = " in printed
    (folder / "dac_ring_track.txt").unlink()
    assert dac_ring.main() == 1


def deck_parameters():
    """Every `name=value` of the deck's .param lines, values in SPICE units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
    found = {}
    for line in DECK.read_text().splitlines():
        if not line.startswith(".param"):
            continue
        for name, number, suffix in re.findall(r"(\w+)=([0-9.]+)([fpnu]?)(?=\s|$)", line):
            found[name] = float(number) * scale[suffix]
    return found


def test_deck_skews_are_the_flow_bounds():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "mixlock.toml").read_text())["spec"]}
    parameters = deck_parameters()
    for parameter, row in (("skew_lines", "dac_line_skew"), ("skew_coarse", "dac_coarse_skew")):
        assert rows[row]["unit"] == "ps"
        assert parameters[parameter] == pytest.approx(rows[row]["max"] * 1e-12, rel=1e-9), parameter
        assert parameter in rows["dac_recentre_phase"]["about"]
    assert parameters["skew_coarse"] < parameters["skew_lines"]
