"""meas.tune.osc_freq: the frequency of a running tuning point, none for a dead one."""

import numpy as np
import pytest

from meas import NoFigure, osc_freq

F = 2.4317e9


def test_live_point(ngtime):
    t = ngtime(60e-9, 5e-12, seed=41)
    v = 0.55 * np.cos(2 * np.pi * F * t + 1.0) + 0.08 * np.cos(2 * np.pi * 3 * F * t)
    f = osc_freq(t, v, 20e-9, 60e-9)
    assert abs(f - F) < 10e3


def test_dead_point(ngtime):
    t = ngtime(60e-9, 5e-12, seed=42)
    v = 20e-6 * np.cos(2 * np.pi * F * t) + 2e-6 * np.random.default_rng(42).standard_normal(len(t))
    with pytest.raises(NoFigure, match="swing"):
        osc_freq(t, v, 20e-9, 60e-9)


def test_dies_before_window(ngtime):
    """Running early, dead in the measured window: no frequency from the early part."""
    t = ngtime(60e-9, 5e-12, seed=43)
    v = np.where(t < 15e-9, 0.6, 1e-4) * np.cos(2 * np.pi * F * t)
    assert abs(osc_freq(t, v, 0.0, 15e-9) - F) < 50e3
    with pytest.raises(NoFigure):
        osc_freq(t, v, 20e-9, 60e-9)


def test_window_outside_record(ngtime):
    t = ngtime(60e-9, 5e-12, seed=44)
    v = 0.6 * np.cos(2 * np.pi * F * t)
    with pytest.raises(ValueError):
        osc_freq(t, v, 40e-9, 100e-9)
