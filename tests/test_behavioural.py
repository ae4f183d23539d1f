import copy
from pathlib import Path

import numpy as np
import pytest

from benches.behavioural import SUBCKT, frequency_poly, polynomial, settling_top
from benches.deck import netlist_view, subckt_ports, top_ports
from measure import MeasureError
from model import load_fit

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def fit():
    return load_fit(CASES / "fit_tt.json")


def test_frequency_poly_passes_through_the_fitted_points(fit):
    for band in (0, 7, 15):
        poly = frequency_poly(fit, band)
        current = (fit.held_current(fit.ring.dac_code) + fit.v2i.offset_a[16]) * 1e6
        assert np.polyval(poly, current) * 1e9 == pytest.approx(fit.ring.f_hz[band], rel=1e-9)


def test_frequency_poly_slope_is_the_fitted_gain(fit):
    # the quadratic's slope at mid-code against the ring's own 4 uA step, within 10 %
    for band in (0, 8):
        poly = frequency_poly(fit, band)
        current = (fit.held_current(1024) + fit.v2i.offset_a[16]) * 1e6
        slope_hz_per_a = np.polyval(np.polyder(poly), current) * 1e9 / 1e-6
        assert slope_hz_per_a == pytest.approx(fit.ring.kf_hz_per_a[band], rel=0.1)


def test_frequency_poly_refuses_a_falling_band(fit):
    falling = copy.deepcopy(fit)
    falling.ring.f_hz = falling.ring.f_hz[:, ::-1].copy()
    with pytest.raises(MeasureError, match="does not rise"):
        frequency_poly(falling, 3)
    with pytest.raises(MeasureError, match="no band"):
        frequency_poly(fit, 16)


def test_polynomial_text_evaluates_to_the_polynomial():
    text = polynomial([2.0, -3.0, 0.5], "x")
    for x in (-1.5, 0.0, 2.0):
        assert eval(text, {"x": x}) == pytest.approx(2 * x * x - 3 * x + 0.5)


def test_settling_top_replaces_the_oscillator_and_keeps_the_ports(fit, tmp_path):
    lines = settling_top(fit, 3, 24, 1.8, 0.8)
    names = {line.split()[0] for line in lines if line.strip() and not line.startswith("*")}
    assert not names & {"xring", "xoutbuf", "xdiv2a", "xdiv2b", "xdiv456", "xdcc", "cw_cnt_clk"}
    assert {"xmixer", "xamp", "xv2i", "xintdump", "xcomparator", "bdiv", "bdiv_b"} <= names
    netlist = tmp_path / "settling.spice"
    netlist.write_text("\n".join(lines) + "\n")
    assert tuple(subckt_ports(netlist, SUBCKT)) == top_ports()
    divider = next(line for line in lines if line.startswith("bdiv "))
    assert "/ 24)" in divider and "0.9 *" in divider



def test_netlist_view_names_the_extracted_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench ring\n* ring, extracted by Magic\n.subckt ring a b\n.ends\n"
                       "* dac, schematic\n.subckt dac a b\n.ends\n")
    assert netlist_view(netlist) == "ring extracted (capacitance), other blocks schematic"
    netlist.write_text("* The cells of bench ring\n.subckt ring a b\n.ends\n")
    assert netlist_view(netlist) == "schematic"


def test_netlist_view_refuses_a_netlist_without_subcircuits(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* ring, extracted by Magic\n")
    with pytest.raises(MeasureError):
        netlist_view(netlist)
    with pytest.raises(FileNotFoundError):
        netlist_view(tmp_path / "missing.spice")
