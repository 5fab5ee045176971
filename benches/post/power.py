"""post/power: the power bench's post script, p_mw and i_ma over whole LO periods, and the headroom
figures over the same window: drains, gate, tails, vct, the switches' gate over drain at the swing peak
against their threshold (sw_margin_v), the tails against their Vdsat (tail_margin_v).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from meas.cli import run_post          # noqa: E402
from meas.raw import read_raw          # noqa: E402
from meas.tune import osc_freq         # noqa: E402

T0, T1 = 50e-9, 100e-9
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
VTH = "v(@m.xprs.msky130_fd_pr__nfet_01v8[vth])"         # the bench's probe switch finger
VDSAT = "v(@m.xprt.msky130_fd_pr__nfet_01v8[vdsat])"     # the bench's probe tail finger


def r_ls():
    """The series resistance (ohm) of each Ls, Rsp in cells/nova_merge.spice (the core current is the DC
    through it); an absent or unreadable line fails."""
    with open(os.path.join(ROOT, "cells", "nova_merge.spice")) as fh:
        for line in fh:
            w = line.split()
            if len(w) == 4 and w[0] == "Rsp" and w[2] == "vss":
                return float(w[3])
    raise ValueError("no line 'Rsp lsp vss R' in cells/nova_merge.spice")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])         # the corner's supply
    p = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "power.raw"))
    t = p.scale
    if t[-1] < T1 * (1 - 1e-9):
        raise ValueError(f"power.raw ends at {t[-1]:.4g} s, before {T1:g} s")
    # the LO from v(tp) - v(tn) over 50 to 100 ns, which must swing at least 0.4 V peak differential (the
    # floor of the design description, Definitions: running oscillator; meas.tune.osc_freq's default), else
    # the bench gives no figure
    f_lo = osc_freq(t, p["v(xdut.tp)"] - p["v(xdut.tn)"], T0, T1)
    # the window: the largest whole number of LO periods ending at 100 ns
    n = int(np.floor((T1 - T0) * f_lo))
    ta = T1 - n / f_lo
    tg = np.linspace(ta, T1, 20 * n * 40 + 1)
    i = -np.interp(tg, t, p["i(vsup)"])            # the current the bench supply delivers
    i_mean = float(np.trapezoid(i, tg) / (tg[-1] - tg[0]))
    fig = {"i_ma": 1e3 * i_mean, "p_mw": 1e3 * vdd * i_mean, "f_lo_mhz": f_lo / 1e6, "periods": n}

    def mean(name):
        return float(np.trapezoid(np.interp(tg, t, p[name]), tg) / (tg[-1] - tg[0]))

    # the headroom figures: means over the same window, voltages from the die's vss
    vss = mean("v(vss)")
    fig["i_core_ma"] = 1e3 * (mean("v(xdut.lsp)") + mean("v(xdut.lsn)") - 2 * vss) / r_ls()
    fig["drain_v"] = np.mean([mean(f"v(xdut.{d})") for d in ("da1", "da2", "db1", "db2")]) - vss
    fig["gate_v"] = mean("v(xdut.gp)") - vss
    fig["tail_v"] = 0.5 * (mean("v(xdut.xcore.ta)") + mean("v(xdut.xcore.tb)")) - vss
    fig["vct_v"] = mean("v(xdut.vct)") - vss
    sel = (t >= ta) & (t <= T1)
    fig["drain_min_v"] = min(float(np.min(p[f"v(xdut.{d})"][sel] - p["v(vss)"][sel]))
                             for d in ("da1", "da2", "db1", "db2"))
    # switch gate above its drain: MA1 tn/da1, MA2 tp/da2, MB1 tp/db1, MB2 tn/db2
    pairs = (("tn", "da1"), ("tp", "da2"), ("tp", "db1"), ("tn", "db2"))
    fig["gate_over_drain_v"] = max(float(np.max(p[f"v(xdut.{g})"][sel] - p[f"v(xdut.{d})"][sel]))
                                   for g, d in pairs)
    fig["tail_min_v"] = min(float(np.min(p[f"v(xdut.xcore.{x})"][sel] - p["v(vss)"][sel])) for x in ("ta", "tb"))
    # the headroom bounds (design description, Budgets: headroom; Definitions: headroom rows): a switch's gate
    # over its drain at the swing peak within Vth - 0.1 V, Vth the probe switch finger's at its running body
    # and drain bias; the tail at its probe finger's Vdsat + 0.1 V or more; each margin >= 0 is met
    fig["vth_sw_v"] = mean(VTH)
    fig["vdsat_tail_v"] = mean(VDSAT)
    fig["sw_margin_v"] = fig["vth_sw_v"] - 0.1 - fig["gate_over_drain_v"]
    fig["tail_margin_v"] = fig["tail_v"] - fig["vdsat_tail_v"] - 0.1
    v = (p["v(xdut.tp)"] - p["v(xdut.tn)"])[sel]
    fig["swing_v"] = 0.5 * float(np.max(v) - np.min(v))
    return fig


if __name__ == "__main__":
    run_post(main)
