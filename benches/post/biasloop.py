"""post/biasloop: the post script of the bias loops' benches (biasloop: the V/R loop, ptatloop: the PTAT
loop), the loop gain, crossover and phase margin (t_dc_db, f_c_mhz, pm_deg).

Usage: python3 benches/post/biasloop.py NODE, NODE the reference's gate node in the operating point's raw
file (xb.a for the V/R loop, xb.a2 for the PTAT loop), printed as a_v.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from meas.cli import run_post               # noqa: E402
from meas.raw import read_raw               # noqa: E402

A_MIN = 0.3     # V: below it the reference has not started (a = Vgs(M1), ~0.55 to 0.66 V running; a2 =
                # Vgs(M1a), ~0.44 to 0.55 V)


def loop_margin(f, t):
    """(t_dc_db, f_c, pm_deg) of a loop gain t(f), f ascending."""
    # T must be positive at the lowest frequency: a loop that is positive feedback at DC is an error
    if not np.real(t[0]) > 0:
        raise ValueError(f"T at {f[0]:.3g} Hz is {t[0]:.4g}: not negative feedback at DC")
    mag = np.abs(t)
    ph = np.unwrap(np.angle(t))             # unwrapped from the lowest frequency
    below = np.nonzero(mag < 1)[0]
    if mag[0] <= 1 or below.size == 0:
        raise ValueError(f"|T| does not fall through 1 between {f[0]:.3g} and {f[-1]:.3g} Hz "
                         f"(|T| from {mag[0]:.4g} to {mag[-1]:.4g})")
    # f_c: the first frequency where |T| falls through 1, interpolated in log f; pm = 180 + the phase there
    k = below[0]
    x0, x1 = np.log10(f[k - 1]), np.log10(f[k])
    y0, y1 = np.log10(mag[k - 1]), np.log10(mag[k])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    p = ph[k - 1] + (ph[k] - ph[k - 1]) * (x - x0) / (x1 - x0)
    return 20 * np.log10(mag[0]), 10 ** x, 180 + np.degrees(p)      # t_dc_db: |T| at the lowest frequency


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise ValueError(f"usage: biasloop.py NODE (the reference's gate node, e.g. xb.a), got {argv}")
    node = argv[0]
    d = os.environ["SIGNOFF_DIR"]
    op = read_raw(os.path.join(d, "biasop.raw"))               # the operating point: the gate node
    a = float(np.real(op[f"v({node})"][0]))
    if a < A_MIN:                                               # the reference is off: no figure
        raise ValueError(f"the reference is off at the operating point: {node} = {a:.4g} V")
    # AC: v(bo) and v(bi), with 1 V injected in series between them; T(f) = -v(bo) / v(bi)
    ac = read_raw(os.path.join(d, "biasloop.raw"))
    f = np.real(ac.scale)
    t = -ac["v(bo)"] / ac["v(bi)"]
    t_dc, f_c, pm = loop_margin(f, t)
    return {"a_v": a, "t_dc_db": t_dc, "f_c_mhz": f_c / 1e6, "pm_deg": pm}


if __name__ == "__main__":
    run_post(main)
