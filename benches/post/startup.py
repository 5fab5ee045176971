"""post/startup: the startup bench's post script, t90_us and the final swings of both runs."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from meas.cli import run_post                          # noqa: E402
from meas.errors import NoFigure                       # noqa: E402
from meas.raw import read_raw_all                      # noqa: E402
from meas.settle import envelope, final_swing, t90     # noqa: E402

RUN1 = 3e-6          # at least this long after enable


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    plots = read_raw_all(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.raw"))
    if len(plots) != 2:
        raise ValueError(f"startup.raw holds {len(plots)} plots, expected 2")
    # plot 1: the run with enable at 20 ns (3 us after it); plot 2: the run from the enabled operating point
    p1, p2 = plots
    t, en = p1.scale, p1["v(en)"]
    up = np.nonzero(en >= 0.5 * vdd)[0]
    if len(up) == 0 or up[0] == 0:
        raise NoFigure("en never rises through vdd / 2 in run 1 (or starts high)")
    k = up[0]
    t_en = t[k - 1] + (0.5 * vdd - en[k - 1]) / (en[k] - en[k - 1]) * (t[k] - t[k - 1])
    if t[-1] - t_en < RUN1 * (1 - 1e-6):
        raise ValueError(f"run 1 lasts {1e6 * (t[-1] - t_en):.3g} us after enable, under 3 us")
    # envelopes of v(tp) - v(tn); each run's final swing is its mean envelope over its last 10%, refused
    # (no figure) when it drifts by more than 2% there or is under 0.4 V peak differential
    te1, env1 = envelope(t, p1["v(xdut.tp)"] - p1["v(xdut.tn)"])
    final1 = final_swing(te1, env1)
    te2, env2 = envelope(p2.scale, p2["v(xdut.tp)"] - p2["v(xdut.tn)"])
    final2 = final_swing(te2, env2)
    # t90 from en's 50% point in run 1 against run 2's final swing
    t = t90(te1, env1, t_en, final2)
    if t is None:
        raise NoFigure(f"run 1 never reaches 90% of the enabled run's final swing {final2:.4g} V")
    return {"t90_us": 1e6 * t, "final_v": final2, "final_run1_v": final1}


if __name__ == "__main__":
    run_post(main)
