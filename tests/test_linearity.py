"""==== test_linearity ========================================================================================
The linearity bench's sweep on made-up conversions (benches/linearity.py): the 1 dB level of an expanding
and of a compressing gain within a bracket of STEP_DB, the pull bracket around the level where the
conversion stops giving a figure, the conversion count under MAX_CONV, and the refusals: a reference with
no figure, a pulled level under one that converts (noted).
"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import linearity as lin            # noqa: E402

G0 = 23.2


def fake(p_1db, sign, p_pull):
    """A conversion whose gain moves by sign x 1 dB at p_1db (dB-linear in dBm over 10 dB below it: 0.1 dB
    a dB) and gives no figure from p_pull up; it counts its calls."""
    calls = []

    def conv(p):
        calls.append(p)
        if p >= p_pull:
            return None
        return G0 + sign * max(0.0, 1.0 + 0.1 * (p - p_1db)) if p > p_1db - 10 else G0
    return conv, calls


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_one_db_level_either_sign(sign):
    conv, calls = fake(-26.0, sign, -18.0)
    points, g0 = lin.sweep(conv, log=lambda m: None)
    figs = lin.figures(points, g0)
    assert len(calls) <= lin.MAX_CONV
    assert figs["p_1db_dbm"] == pytest.approx(-26.0, abs=0.01)     # dB-linear: the interpolation is exact
    # ten conversions: the reference, four coarse levels (-20 dBm converts), five bisections
    assert figs["moved_min_dbm"] - figs["holds_max_dbm"] <= 2 * lin.STEP_DB + 1e-9
    assert figs["unpulled_max_dbm"] < -18.0 <= figs["pulled_min_dbm"]
    assert figs["pulled_min_dbm"] - figs["unpulled_max_dbm"] <= 2 * lin.STEP_DB + 1e-9


def test_both_brackets_reach_step_db_when_pulled_at_a_coarse_level():
    """Pulled at -25 dBm (the record before this bench): -20 dBm is pulled, six bisections are left."""
    conv, calls = fake(-27.0, 1.0, -25.0)
    points, g0 = lin.sweep(conv, log=lambda m: None)
    figs = lin.figures(points, g0)
    assert len(calls) <= lin.MAX_CONV
    assert figs["moved_min_dbm"] - figs["holds_max_dbm"] <= lin.STEP_DB + 1e-9
    assert figs["pulled_min_dbm"] - figs["unpulled_max_dbm"] <= lin.STEP_DB + 1e-9
    assert figs["p_1db_dbm"] == pytest.approx(-27.0, abs=0.01)
    assert figs["gain_ref_db"] == G0


def test_pulled_before_the_gain_moves():
    conv, calls = fake(-5.0, 1.0, -23.0)
    points, g0 = lin.sweep(conv, log=lambda m: None)
    figs = lin.figures(points, g0)
    assert "p_1db_dbm" not in figs and "moved_min_dbm" not in figs
    assert figs["unpulled_max_dbm"] < -23.0 <= figs["pulled_min_dbm"]
    assert figs["state_m20"] == 2 and "change_m20_db" not in figs
    assert len(calls) <= lin.MAX_CONV


def test_states():
    assert lin.state(None, G0) == lin.PULLED
    assert lin.state(G0 + 0.99, G0) == lin.HOLDS
    assert lin.state(G0 - 1.0, G0) == lin.MOVED
    assert lin.state(G0 + 1.2, G0) == lin.MOVED


def test_reference_without_a_figure_fails():
    with pytest.raises(RuntimeError):
        lin.sweep(lambda p: None, log=lambda m: None)


def test_a_pulled_level_under_one_that_converts_is_noted():
    points = {-60.0: (lin.HOLDS, G0), -40.0: (lin.PULLED, None), -30.0: (lin.HOLDS, G0 + 0.1)}
    assert lin.check(points) == ["-30 dBm holds over -40 dBm pulled"]
    (p_lo, p_hi), _ = lin.brackets(points)
    assert (p_lo, p_hi) == (-60.0, -40.0)


def test_levels_and_power():
    # -60 dBm from the 100 ohm differential source is 0.894 mV peak EMF (0.447 mV a side)
    assert lin.emf_of(-60.0) == pytest.approx(0.894e-3, rel=1e-3)
    assert lin.dbm(lin.emf_of(-27.5)) == pytest.approx(-27.5)
    assert lin.tag(-27.5) == "m27p5" and lin.tag(-60.0) == "m60" and lin.tag(3.0) == "p3"
