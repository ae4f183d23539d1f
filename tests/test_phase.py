import math

import numpy as np
import pytest

from measure import MeasureError, counts_per_period, edges_from_phase, spur_dbc


def test_edges_from_linear_phase():
    time = np.linspace(0, 100e-9, 2001)
    edges = edges_from_phase(time, 1.2e9 * time + 0.25)
    assert edges[0] == pytest.approx(0.75 / 1.2e9, rel=1e-9)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1 / 1.2e9), rel=1e-9)
    assert edges.size == 120


def test_edges_from_phase_carry_its_modulation():
    # an excess phase of 0.02 rad at 50 MHz reads -40 dBc, halved it reads 6 dB lower
    time = np.arange(0, 600e-9, 5e-12)
    for beta, expected in ((0.02, 20 * math.log10(0.01)), (0.01, 20 * math.log10(0.005))):
        cycles = 1.2e9 * time + beta / (2 * np.pi) * np.sin(2 * np.pi * 50e6 * time + 0.3)
        edges = edges_from_phase(time, cycles)
        assert spur_dbc(edges, 50e6, 100e-9, 500e-9) == pytest.approx(expected, abs=0.1)


def test_edges_from_phase_refuses_bad_input():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="does not rise"):
        edges_from_phase(time, -1.2e9 * time)
    with pytest.raises(MeasureError, match="NaN"):
        edges_from_phase(time, np.full(time.size, np.nan))
    with pytest.raises(MeasureError, match="phase samples"):
        edges_from_phase(time, 1.2e9 * time[:-1])
    with pytest.raises(MeasureError, match="too few"):
        edges_from_phase(time[:3], 1e6 * time[:3])


def test_counts_per_period_known_ratio():
    fast = np.arange(0, 200e-9, 1 / 1.2e9) + 1e-12
    slow = np.arange(0, 200e-9, 20e-9)
    counts = counts_per_period(fast, slow)
    assert list(counts) == [24] * 9


def test_counts_per_period_sees_a_missing_and_an_extra_edge():
    fast = list(np.arange(0, 100e-9, 1 / 1.2e9) + 1e-12)
    del fast[30]
    fast = sorted(fast + [75.1e-9])
    counts = counts_per_period(fast, np.arange(0, 100e-9, 20e-9))
    assert list(counts) == [24, 23, 24, 25]


def test_counts_per_period_refuses_bad_input():
    with pytest.raises(MeasureError, match="ascending"):
        counts_per_period([3e-9, 1e-9], [0, 20e-9])
    with pytest.raises(MeasureError, match="at least 2"):
        counts_per_period([1e-9], [0])
