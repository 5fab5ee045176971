"""The power bench's post script on written records: the swing floor is the definitions' 0.4 V peak
differential (a 0.3 V swing gives no figure), and p_mw is vdd times the mean supply current over whole LO
periods (a 0.5 V swing gives p_mw within 1% of the known answer).

Records are written here as ngspice binary raw files, one transient plot as the bench writes it, on a
time grid like ngspice's."""
import os
import pathlib
import subprocess
import sys

import numpy as np

from rawfile import raw_bytes

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post" / "power.py"
F_LO = 2.44e9
VDD = 1.8
I_DC = 2.6e-3          # A: the mean supply current; p = 1.8 x 2.6 mA = 4.68 mW
I_CORE = 2.0e-3        # A: through the two Ls resistors (0.92 ohm each), 1 mA a side
VTH, VDSAT = 0.70, 0.09   # V: the probe switch's threshold and the probe tail's Vdsat


def _r_ls():
    """Rsp of cells/nova_merge.spice, which the post script reads for the core current."""
    for line in (ROOT / "cells" / "nova_merge.spice").read_text().splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "Rsp":
            return float(w[3])
    raise AssertionError("no Rsp line in nova_merge")


R_LS = _r_ls()


def _record(ngtime, swing, vth=VTH):
    """tp, tn swinging `swing` peak differential; the supply current (into the bench supply's + node,
    so negative) with a ripple at the LO and twice it; the die's vss 1 mV above the bench ground."""
    t = ngtime(100e-9, 5e-12, seed=51)
    w = 2 * np.pi * F_LO * t
    s = 0.5 * swing * np.cos(w)
    i = I_DC + 1.5e-3 * np.cos(2 * w) + 0.4e-3 * np.sin(w + 0.5)
    vss = np.full_like(t, 1e-3)
    cols = {"v(xdut.tp)": 1.0 + s, "v(xdut.tn)": 1.0 - s, "i(vsup)": -i, "v(vss)": vss,
            "v(xdut.lsp)": vss + 0.5 * I_CORE * R_LS, "v(xdut.lsn)": vss + 0.5 * I_CORE * R_LS}
    for d in ("da1", "da2", "db1", "db2"):
        cols[f"v(xdut.{d})"] = vss + 1.25 + 0.2 * np.cos(w)
    cols["v(xdut.gp)"] = vss + 0.6
    cols["v(xdut.vct)"] = vss + 1.0
    cols["v(xdut.xcore.ta)"] = vss + 0.3
    cols["v(xdut.xcore.tb)"] = vss + 0.3
    cols["v(@m.xprs.msky130_fd_pr__nfet_01v8[vth])"] = np.full_like(t, vth)
    cols["v(@m.xprt.msky130_fd_pr__nfet_01v8[vdsat])"] = np.full_like(t, VDSAT)
    return t, cols


def _run(ngtime, tmp_path, swing, vth=VTH):
    t, cols = _record(ngtime, swing, vth)
    (tmp_path / "power.raw").write_bytes(raw_bytes(t, cols))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)


def _figures(out):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}


def test_swing_0p5_gives_power(ngtime, tmp_path):
    r = _run(ngtime, tmp_path, 0.5)
    assert r.returncode == 0, r.stderr
    f = _figures(r.stdout)
    assert abs(f["p_mw"] - VDD * I_DC * 1e3) < 0.01 * VDD * I_DC * 1e3
    assert abs(f["i_ma"] - I_DC * 1e3) < 0.01 * I_DC * 1e3
    assert abs(f["i_core_ma"] - I_CORE * 1e3) < 0.01 * I_CORE * 1e3
    assert abs(f["f_lo_mhz"] - F_LO / 1e6) < 0.1
    assert abs(f["swing_v"] - 0.5) < 0.005
    # gate over drain at the peak: tn - da1 = -0.25 - 0.45 cos(w), 0.2 V at its largest
    assert abs(f["gate_over_drain_v"] - 0.2) < 0.002
    assert abs(f["sw_margin_v"] - (VTH - 0.1 - 0.2)) < 0.002
    assert abs(f["tail_margin_v"] - (0.3 - VDSAT - 0.1)) < 0.002


def test_switch_over_its_threshold_gives_a_negative_margin(ngtime, tmp_path):
    """A threshold of 0.25 V with the gate 0.2 V over the drain leaves -0.05 V: printed, negative."""
    r = _run(ngtime, tmp_path, 0.5, vth=0.25)
    assert r.returncode == 0, r.stderr
    f = _figures(r.stdout)
    assert abs(f["sw_margin_v"] - (0.25 - 0.1 - 0.2)) < 0.002


def test_swing_0p3_gives_no_figure(ngtime, tmp_path):
    """0.3 V peak differential is under the 0.4 V floor: exit 1 and no p_mw printed."""
    r = _run(ngtime, tmp_path, 0.3)
    assert r.returncode == 1
    assert "p_mw" not in r.stdout
    assert r.stdout == ""
    assert "under 0.4 V" in r.stderr


def test_truncated_record_fails(ngtime, tmp_path):
    t, cols = _record(ngtime, 0.5)
    (tmp_path / "power.raw").write_bytes(raw_bytes(t, cols)[:-4000])
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    r = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 1
    assert r.stdout == ""
    assert "truncated" in r.stderr
