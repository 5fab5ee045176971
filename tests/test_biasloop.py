"""The bias loop's post script (benches/post/biasloop.py): crossover and phase margin of known loops."""
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("biasloop_post", ROOT / "benches" / "post" / "biasloop.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

F = np.logspace(3, 10, 281)          # the bench's sweep: 40 points a decade, 1 kHz to 10 GHz


def two_pole(a0, f1, f2):
    s = 1j * F
    return a0 / ((1 + s / f1) * (1 + s / f2))


def test_two_pole_loop():
    # 40 dB, poles at 10 kHz and 1 MHz: crossover where |T| = 1, margin 180 - atan(fc/f1) - atan(fc/f2)
    t = two_pole(100.0, 1e4, 1e6)
    t_dc, f_c, pm = post.loop_margin(F, t)
    mag = lambda f: 100 / abs((1 + 1j * f / 1e4) * (1 + 1j * f / 1e6))   # noqa: E731
    lo, hi = 1e5, 1e7
    for _ in range(60):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    fc = np.sqrt(lo * hi)
    pm_true = 180 - np.degrees(np.arctan(fc / 1e4) + np.arctan(fc / 1e6))
    assert t_dc == pytest.approx(20 * np.log10(100 / abs(1 + 1j * 0.1)), abs=0.01)
    assert f_c == pytest.approx(fc, rel=0.01)
    assert pm == pytest.approx(pm_true, abs=0.5)
    assert 40 < pm < 60               # a loop under the 60 degree row reads under it


def test_positive_feedback_at_dc_fails():
    with pytest.raises(ValueError, match="not negative feedback"):
        post.loop_margin(F, -two_pole(100.0, 1e4, 1e7))


def test_no_crossover_fails():
    with pytest.raises(ValueError, match="does not fall through 1"):
        post.loop_margin(F, two_pole(0.5, 1e4, 1e7))
