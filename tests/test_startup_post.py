"""The start-up bench's post script on written records: it times t90 against the final swing of the run
started from the enabled operating point, not against the enable run's own tail (second review, case 1),
and accepts an enable run stopped before 3 us only when its record shows the settled state (the bench's
early stop, benches/startup.spice); a run stopped undecided fails.

Records are written here as ngspice binary raw files, two plots a file as the bench writes them."""
import os
import pathlib
import subprocess
import sys

import numpy as np

from rawfile import raw_bytes

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post" / "startup.py"
F_LO = 2.44e9
VDD = 1.8
T_EN = 20e-9


def _osc(t, amp):
    """tp and tn around 1 V, swinging amp(t) peak differential in antiphase."""
    s = 0.5 * amp * np.sin(2 * np.pi * F_LO * t)
    return {"v(xdut.tp)": 1.0 + s, "v(xdut.tn)": 1.0 - s}


def _run(tmp_path, amp1, amp2, t1=3.03e-6, t2=200e-9):
    ta = np.arange(0.0, t1, 1 / (F_LO * 24))
    c1 = _osc(ta, amp1(ta))
    c1["v(en)"] = VDD * np.clip((ta - T_EN + 0.5e-9) / 1e-9, 0, 1)
    tb = np.arange(0.0, t2, 1 / (F_LO * 24))
    c2 = _osc(tb, amp2(tb))
    c2["v(en)"] = np.full_like(tb, VDD)
    (tmp_path / "startup.raw").write_bytes(raw_bytes(ta, c1) + raw_bytes(tb, c2))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)


def _figures(out):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}


def test_normal_start(tmp_path):
    """A swing that rises with tau = 100 ns after enable to its final 1.0 V: t90 = 100 ns ln 10."""
    def amp(t):
        return 1.0 * (1 - np.exp(-np.clip(t - T_EN, 0, None) / 100e-9))
    r = _run(tmp_path, amp, lambda t: np.ones_like(t))
    assert r.returncode == 0, r.stderr
    f = _figures(r.stdout)
    assert abs(f["t90_us"] - 0.230) < 0.01
    assert abs(f["final_v"] - 1.0) < 0.01


def test_creep_gives_no_figure(tmp_path):
    """The case: 1 - 0.4 exp(-t / 5 us) of a final 1.0 V. The enable run's own tail reads 0.774 and
    passes the 2 % drift test, but it never reaches 90 % of the enabled run's 1.0 V: no figure."""
    def amp(t):
        return 1.0 - 0.4 * np.exp(-np.clip(t - T_EN, 0, None) / 5e-6)
    r = _run(tmp_path, amp, lambda t: np.ones_like(t))
    assert r.returncode == 1
    assert r.stdout == ""
    assert "never reaches 90%" in r.stderr


def test_never_started(tmp_path):
    """An oscillator that never starts: no figure (final swing under 0.4 V)."""
    r = _run(tmp_path, lambda t: np.full_like(t, 1e-4), lambda t: np.full_like(t, 1e-4))
    assert r.returncode == 1
    assert "under 0.4 V" in r.stderr


def _rise(tau, final=1.0):
    return lambda t: final * (1 - np.exp(-np.clip(t - T_EN, 0, None) / tau))


def test_early_stop_gives_the_full_runs_figure(tmp_path):
    """The same start (tau = 100 ns, t90 = 0.230 us) stopped at 1.0 us and run to 3.03 us: the same t90,
    final swing and run 1 tail; run1_us says how long run 1 ran after enable."""
    full = _figures(_run(tmp_path, _rise(100e-9), lambda t: np.ones_like(t)).stdout)
    r = _run(tmp_path, _rise(100e-9), lambda t: np.ones_like(t), t1=1.0e-6)
    assert r.returncode == 0, r.stderr
    f = _figures(r.stdout)
    assert abs(f["t90_us"] - 0.230) < 0.01 and abs(f["t90_us"] - full["t90_us"]) < 1e-6
    assert abs(f["final_v"] - full["final_v"]) < 1e-9
    assert abs(f["final_run1_v"] - 1.0) < 0.01
    assert abs(f["run1_us"] - 0.98) < 0.001 and abs(full["run1_us"] - 3.01) < 0.001


def test_early_stop_still_rising_fails(tmp_path):
    """Stopped at 0.5 us while the swing still rises (tau = 200 ns, 91% of final): undecided, the bench
    fails (not a figure, not a pass)."""
    r = _run(tmp_path, _rise(200e-9), lambda t: np.ones_like(t), t1=0.5e-6)
    assert r.returncode == 1
    assert r.stdout == ""
    assert "undecided" in r.stderr and "not within 2 %" in r.stderr


def test_early_stop_below_final_fails(tmp_path):
    """Flat at 95% of the enabled run's swing, stopped at 1 us: a 3 us run might still creep up or
    not; undecided, fails."""
    r = _run(tmp_path, lambda t: np.where(t > T_EN + 50e-9, 0.95, 0.0), lambda t: np.ones_like(t),
             t1=1.0e-6)
    assert r.returncode == 1
    assert "undecided" in r.stderr and "mean 0.95 V" in r.stderr


def test_early_stop_trend_carried_to_3us_fails(tmp_path):
    """At final within 2% and drifting 1.2% over the tail (under the 2% test), but the line carried to 3 us
    leaves the 2% band: undecided, fails."""
    def amp(t):
        return np.where(t > T_EN + 50e-9, 1.0 + 0.04 * (t - 1.0e-6) / 1e-6, 0.0)
    r = _run(tmp_path, amp, lambda t: np.ones_like(t), t1=1.0e-6)
    assert r.returncode == 1
    assert "undecided" in r.stderr and "line reaches" in r.stderr
    assert "drifts" not in r.stderr


def test_dead_enabled_run_with_short_run_1(tmp_path):
    """Run 2 never starts (under 0.4 V): no figure, however short run 1 is (the bench stops it at its
    first pause)."""
    r = _run(tmp_path, lambda t: np.full_like(t, 1e-4), lambda t: np.full_like(t, 1e-4), t1=0.4e-6)
    assert r.returncode == 1
    assert "under 0.4 V" in r.stderr


def test_missing_plot_fails(tmp_path):
    """A startup.raw with run 1 alone (run 2 missing) fails."""
    ta = np.arange(0.0, 1e-6, 1 / (F_LO * 24))
    c1 = _osc(ta, _rise(100e-9)(ta))
    c1["v(en)"] = VDD * np.clip((ta - T_EN + 0.5e-9) / 1e-9, 0, 1)
    (tmp_path / "startup.raw").write_bytes(raw_bytes(ta, c1))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    r = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 1
    assert "holds 1 plots, expected 2" in r.stderr
