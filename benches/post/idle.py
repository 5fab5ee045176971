"""post/idle: the idle bench's post script, the supply current with en low: each run's mean over 100 to
200 ns, with the checks that make it a settled, disabled state (the window's two halves within SETTLE_REL,
or SETTLE_ABS, of each other; the tank not swinging, under SWING_MAX peak differential), and the largest
over the eight control states (idle_ua). Each run's state (code, vtune low or high) is read from its own
record, and all eight must be there.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from meas.cli import run_post          # noqa: E402
from meas.pick import worst            # noqa: E402
from meas.raw import read_raw_all      # noqa: E402

T0, T1 = 100e-9, 200e-9
SETTLE_REL = 0.02          # the two halves' means within 2% of each other ...
SETTLE_ABS = 1e-9          # ... or within 1 nA
SWING_MAX = 0.01           # V: the tank's largest differential excursion over the window


def mean(t, x, a, b):
    """Time average of x over [a, b] (trapezoids on the record's own points, the ends interpolated)."""
    tg = np.concatenate([[a], t[(t > a) & (t < b)], [b]])
    return float(np.trapezoid(np.interp(tg, t, x), tg) / (b - a))


def idle(t, i_sup, v_tank):
    """The idle figures of a record: time t, the bench supply's current i_sup (ngspice's sign: negative
    while it delivers), the tank's differential voltage. ValueError when the record does not cover the
    window, has a non-finite value, is not settled or the tank swings."""
    t, i_sup, v_tank = (np.asarray(x, dtype=float) for x in (t, i_sup, v_tank))
    if len(t) < 3 or t[0] > T0 or t[-1] < T1 * (1 - 1e-9):
        raise ValueError(f"the record does not cover {T0 * 1e9:g} to {T1 * 1e9:g} ns")
    if not (np.all(np.isfinite(i_sup)) and np.all(np.isfinite(v_tank))):
        raise ValueError("the record holds a non-finite value")
    i = -i_sup                                   # the current the bench supply delivers
    tm = 0.5 * (T0 + T1)
    i1, i2, i_all = mean(t, i, T0, tm), mean(t, i, tm, T1), mean(t, i, T0, T1)
    if abs(i1 - i2) > max(SETTLE_REL * abs(i_all), SETTLE_ABS):
        raise ValueError(f"not settled: {i1 * 1e6:.4g} uA then {i2 * 1e6:.4g} uA over the window's halves")
    w = (t >= T0) & (t <= T1)
    swing = float(np.max(np.abs(v_tank[w] - np.mean(v_tank[w]))))
    if swing > SWING_MAX:
        raise ValueError(f"the tank swings {swing * 1e3:.3g} mV with en low")
    return {"idle_ua": 1e6 * i_all, "idle_half1_ua": 1e6 * i1, "idle_half2_ua": 1e6 * i2, "tank_mv": 1e3 * swing}


def state(p, vdd):
    """(code, vtune high) of a run from the control pins' levels at its end: each within 5% of vdd of a
    rail, else ValueError."""
    bits = []
    for name in ("v(b1)", "v(b0)", "v(vtune)"):
        v = float(p[name][-1])
        if min(abs(v), abs(v - vdd)) > 0.05 * vdd:
            raise ValueError(f"{name} ends at {v:.4g} V, at neither rail")
        bits.append(int(v > vdd / 2))
    return 2 * bits[0] + bits[1], bits[2]


def figures(plots, vdd):
    """Every state's idle current and the largest; ValueError unless the eight states are there once each."""
    runs = {}
    for p in plots:
        code, vt = state(p, vdd)
        key = f"c{code}_vt{'h' if vt else 'l'}"
        if key in runs:
            raise ValueError(f"state {key} recorded twice")
        runs[key] = idle(p.scale, p["i(vsup)"], p["v(xdut.tp)"] - p["v(xdut.tn)"])
    if len(runs) != 8:
        raise ValueError(f"{len(runs)} control states recorded, expected 8")
    key, top = worst({k: r["idle_ua"] for k, r in runs.items()}, "max")
    fig = {"idle_ua": top, "idle_uw": top * vdd, "idle_worst_code": int(key[1]), "idle_worst_vtune_high":
           int(key.endswith("h")), "tank_mv": max(r["tank_mv"] for r in runs.values())}
    fig.update({f"idle_{k}_ua": r["idle_ua"] for k, r in sorted(runs.items())})
    return fig


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    return figures(read_raw_all(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "idle.raw")), vdd)


if __name__ == "__main__":
    run_post(main)
