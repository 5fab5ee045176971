"""post/startup: the startup bench's post script, t90_us, the final swings of both runs and how long run 1
ran after enable (run1_us)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from meas.cli import run_post                          # noqa: E402
from meas.errors import NoFigure                       # noqa: E402
from meas.raw import read_raw_all                      # noqa: E402
from meas.settle import DEF_RUN, early_verdict, envelope, final_swing, t90   # noqa: E402


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    plots = read_raw_all(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.raw"))
    if len(plots) != 2:
        raise ValueError(f"startup.raw holds {len(plots)} plots, expected 2")
    # plot 1: the run with enable at 20 ns (stopped once decided, at most 3.04 us); plot 2: the run from
    # the enabled operating point (200 ns)
    p1, p2 = plots
    t, en = p1.scale, p1["v(en)"]
    up = np.nonzero(en >= 0.5 * vdd)[0]
    if len(up) == 0 or up[0] == 0:
        raise NoFigure("en never rises through vdd / 2 in run 1 (or starts high)")
    k = up[0]
    t_en = t[k - 1] + (0.5 * vdd - en[k - 1]) / (en[k] - en[k - 1]) * (t[k] - t[k - 1])
    # the settled swing: run 2's mean envelope over its last 10%, no figure when it drifts by more than 2%
    # there or is under 0.4 V peak differential (then run 1 cannot give a figure, whatever its length)
    te2, env2 = envelope(p2.scale, p2["v(xdut.tp)"] - p2["v(xdut.tn)"])
    final2 = final_swing(te2, env2)
    te1, env1 = envelope(t, p1["v(xdut.tp)"] - p1["v(xdut.tn)"])
    ran = t[-1] - t_en
    if ran >= DEF_RUN * (1 - 1e-6):
        # the definition's whole run: run 1's own last 10% refused (no figure) when it drifts by more
        # than 2% or is under 0.4 V
        final1 = final_swing(te1, env1)
    else:
        # run 1 stopped early: its record must show what the bench decided on (benches/startup.spice),
        # else the bench stopped it undecided, which fails
        figs, why = early_verdict(te1, env1, final2, t_en + DEF_RUN)
        if why:
            raise ValueError(f"run 1 stopped {1e6 * ran:.3g} us after enable, under 3 us, undecided: "
                             + "; ".join(why))
        final1 = figs["mean"]
    # t90 from en's 50% point in run 1 against run 2's final swing
    t = t90(te1, env1, t_en, final2)
    if t is None:
        if ran < DEF_RUN * (1 - 1e-6):
            raise ValueError("run 1 stopped before 3 us without reaching 90% of the final swing")
        raise NoFigure(f"run 1 never reaches 90% of the enabled run's final swing {final2:.4g} V")
    return {"t90_us": 1e6 * t, "final_v": final2, "final_run1_v": final1, "run1_us": 1e6 * ran}


if __name__ == "__main__":
    run_post(main)
