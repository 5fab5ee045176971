"""The bias loops' post script (benches/post/biasloop.py): crossover and phase margin of known loops, and its
main on written records: the named gate node is the one read, and a missing node, argument or file fails."""
import importlib.util
import pathlib

import numpy as np
import pytest

from rawfile import ac_raw_bytes, raw_bytes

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


def _records(tmp_path, monkeypatch, node, a_v, t):
    """biasop.raw with the gate node `node` at a_v, biasloop.raw with v(bo), v(bi) of a loop gain t: the
    bench injects 1 V in series, v(bi) - v(bo) = 1, and T = -v(bo) / v(bi)."""
    (tmp_path / "biasop.raw").write_bytes(raw_bytes(np.array([0.0]), {f"v({node})": np.array([a_v])}))
    vbi = 1 / (1 + t)
    (tmp_path / "biasloop.raw").write_bytes(ac_raw_bytes(F, {"v(bo)": -t * vbi, "v(bi)": vbi}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_main_reads_the_named_node(tmp_path, monkeypatch):
    # the PTAT loop's record: its gate node xb.a2 at 0.49 V, the two-pole loop above
    t = two_pole(100.0, 1e4, 1e6)
    _records(tmp_path, monkeypatch, "xb.a2", 0.49, t)
    fig = post.main(["xb.a2"])
    t_dc, f_c, pm = post.loop_margin(F, t)
    assert fig["a_v"] == pytest.approx(0.49)
    assert fig["pm_deg"] == pytest.approx(pm, abs=1e-6) and 40 < fig["pm_deg"] < 60
    assert fig["f_c_mhz"] == pytest.approx(f_c / 1e6, rel=1e-9)
    # a loop with its margin over 60 degrees (poles at 10 kHz and 100 MHz) reads over it, in the same order
    _records(tmp_path, monkeypatch, "xb.a2", 0.49, two_pole(100.0, 1e4, 1e8))
    assert post.main(["xb.a2"])["pm_deg"] > 80


def test_main_fails_on_another_node(tmp_path, monkeypatch):
    _records(tmp_path, monkeypatch, "xb.a2", 0.49, two_pole(100.0, 1e4, 1e6))
    with pytest.raises(KeyError, match="xb.a"):
        post.main(["xb.a"])


def test_main_needs_one_node():
    with pytest.raises(ValueError, match="usage"):
        post.main([])


def test_main_fails_when_the_reference_is_off(tmp_path, monkeypatch):
    _records(tmp_path, monkeypatch, "xb.a", 0.05, two_pole(100.0, 1e4, 1e6))
    with pytest.raises(ValueError, match="off"):
        post.main(["xb.a"])


def test_main_fails_on_a_missing_or_truncated_record(tmp_path, monkeypatch):
    _records(tmp_path, monkeypatch, "xb.a", 0.6, two_pole(100.0, 1e4, 1e6))
    good = (tmp_path / "biasloop.raw").read_bytes()
    (tmp_path / "biasloop.raw").write_bytes(good[:-40])
    with pytest.raises(Exception, match="truncated"):
        post.main(["xb.a"])
    (tmp_path / "biasloop.raw").unlink()
    with pytest.raises(FileNotFoundError):
        post.main(["xb.a"])
