"""==== linearity ==========================================================================================
Compression point and IIP3 of the front end from the model at the band centre, and two transistor
conversions at higher RF power that check the model's compression (make linearity, outside CI).
"""
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import conv                                   # noqa: E402
import model_bench as mb                      # noqa: E402
from meas.raw import read_raw_all             # noqa: E402
from model import equations as eq             # noqa: E402
from model.blocks import ModelError           # noqa: E402

R_GATE = 18e3          # ohm: nova_bias's gate resistors, through which the test currents offset the gates
I_STEP = 0.25e-6       # A: a differential gate offset of +/- 4.5 mV a step (x 18 kohm)
N_STEP = 64            # steps each way: +/- 290 mV at the gates
V_FIT = 0.06           # V: the cubic for IIP3 is fitted over +/- 60 mV of gate offset
ORDER = 9              # the polynomial of the whole sweep, for the describing function
CHECK_DBM = (-40.0, -30.0)  # the transistor points: above ~-25 dBm the RF pulls the LO (make linearity's record)


def dbm(emf_peak):
    """Available power of the 100 ohm differential source of EMF emf_peak (V peak), in dBm."""
    return 10 * np.log10(emf_peak ** 2 / (8 * eq.R_SOURCE) / 1e-3)


def emf_of(p_dbm):
    return np.sqrt(8 * eq.R_SOURCE * 1e-3 * 10 ** (p_dbm / 10))


def gate_sweep(code, vt, st, vg):
    """The drains' differential DC current against a differential DC gate offset, one switch of each pair
    on (the peak held state), drains and tank held, the tails free: I_diff(v_gd)."""
    el = mb.HOLDS.format(**{**st, "ls": mb.L_SHORT, "vg": vg}) + "igp 0 xdut.gp dc 0\nign xdut.gn 0 dc 0\n"
    el = re.sub(r"^[vl]ht[ab] .*\n", "", el, flags=re.M)     # the tails free: at DC they carry the change
    lines = [ln for ln in mb.state_lines(st, 0.0, vg) if not ln.startswith(("alter vhta", "alter vhtb"))]
    for k in range(-N_STEP, N_STEP + 1):
        i = k * I_STEP
        lines += [f"alter igp dc = {i:.6g}", f"alter ign dc = {i:.6g}", "op",
                  "write lin_sweep.raw v(xdut.gp) v(xdut.gn) i(vhda1) i(vhda2) i(vhdb1) i(vhdb2)",
                  "set appendwrite"]
    mb.deck("lin_sweep", code, vt, elements=el, control="\n".join(lines))
    plots = read_raw_all(os.path.join(conv.DIR, "lin_sweep.raw"))
    if len(plots) != 2 * N_STEP + 1:
        raise ModelError(f"lin_sweep.raw holds {len(plots)} plots, expected {2 * N_STEP + 1}")
    v = np.array([p["v(xdut.gp)"][0] - p["v(xdut.gn)"][0] for p in plots])
    i = np.array([p["i(vhda1)"][0] + p["i(vhdb1)"][0] - p["i(vhda2)"][0] - p["i(vhdb2)"][0] for p in plots])
    return v - v[N_STEP], i - i[N_STEP]


def fit(v, i):
    """a1, a3 of I = a1 v + a2 v^2 + a3 v^3 over |v| <= V_FIT."""
    m = np.abs(v) <= V_FIT
    c = np.polyfit(v[m], i[m], 3)
    return c[2], c[0]


def describing(v, i, amp):
    """The fundamental's transconductance at peak gate amplitude amp, from a polynomial of the whole sweep:
    (1 / (pi amp)) int I(amp cos theta) cos theta d theta."""
    poly = np.polyfit(v, i, ORDER)
    th = (np.arange(256) + 0.5) * 2 * np.pi / 256
    return float(2 * np.mean(np.polyval(poly, amp * np.cos(th)) * np.cos(th)) / amp)


def conversion(code, vt, f_lo, p_dbm, tag):
    """A transistor conversion at the band centre at RF power p_dbm: its gain (dB), or None."""
    p = mb.running(code, vt, f_lo, True, rf_amp=emf_of(p_dbm) / 2, tag=f"lin_{tag}")
    r = conv.evaluate(tag, p, f_lo + mb.F_IF)
    return None if r is None else r["gain_db"]


def main():
    conv.setup()
    code, vt, f_conf, _ = mb.search(mb.F_LO)
    p = mb.running(code, vt, f_conf, convert=False)
    st = mb.running_state(p, *conv.T_LO)
    theta, _ = eq.cycle_states(st["swing"], mb.N_STATES)
    vg, _, _ = mb.gate_bias(code, vt, st, theta)
    drv = mb.driven(code, vt, st, vg, f_conf + mb.F_IF)
    v, i = gate_sweep(code, vt, st, vg)
    a1, a3 = fit(v, i)
    vg_emf = abs(drv["vg_emf"])                         # gate volts per source EMF volt, at the RF
    v_iip3 = np.sqrt(4 / 3 * abs(a1 / a3))              # peak differential at the gates
    figs = {"code": code, "vtune": vt, "a1_ms": 1e3 * a1, "a3_ma_per_v3": 1e3 * a3,
            "model_iip3_dbm": dbm(v_iip3 / vg_emf)}
    # compression: the describing function of the whole sweep against its small-signal value
    g_small = describing(v, i, 1e-3)
    amps = np.linspace(2e-3, 0.9 * np.max(np.abs(v)), 200)
    drop = np.array([20 * np.log10(abs(describing(v, i, a) / g_small)) for a in amps])
    below = np.nonzero(drop <= -1.0)[0]
    if len(below):
        figs["model_p1db_dbm"] = dbm(amps[below[0]] / vg_emf)
    else:
        print(f"note: linearity: no 1 dB compression within {amps[-1] * 1e3:.0f} mV at the gates "
              f"({dbm(amps[-1] / vg_emf):.1f} dBm); the largest change {np.max(np.abs(drop)):.2f} dB",
              file=sys.stderr)
    g0 = conversion(code, vt, f_conf, -60.0, "ref")
    if g0 is None:
        raise ModelError("the -60 dBm transistor conversion gives no figure")
    figs["transistor_gain_m60_db"] = g0
    for k, pin in enumerate(CHECK_DBM):
        a = emf_of(pin) * vg_emf
        figs[f"check{k}_dbm"] = pin
        figs[f"check{k}_model_change_db"] = 20 * np.log10(abs(describing(v, i, a) / g_small))
        g = conversion(code, vt, f_conf, pin, f"p{k}")
        figs[f"check{k}_transistor_change_db"] = float("nan") if g is None else g - g0
    for k_, val in figs.items():
        print(f"{k_} = {float(val):.9g}")


if __name__ == "__main__":
    main()
