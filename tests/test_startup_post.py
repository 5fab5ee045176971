"""The start-up bench's post script on written records: it times t90 against the final swing of the run
started from the enabled operating point, not against the enable run's own tail (second review, case 1).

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


def test_short_run_fails(tmp_path):
    """An enable run shorter than 3 us after enable is refused."""
    r = _run(tmp_path, lambda t: np.ones_like(t), lambda t: np.ones_like(t), t1=2.5e-6)
    assert r.returncode == 1
    assert "under 3 us" in r.stderr
