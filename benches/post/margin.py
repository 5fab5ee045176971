"""post/margin: the margin bench's post script, the small-signal start-up margin g_neg / g_loss of the
tank at three points (code 0 at vtune vdd and 0, code 3 at vtune 0).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from meas.cli import run_post               # noqa: E402
from meas.margin import tank_margin         # noqa: E402
from meas.raw import read_raw_all           # noqa: E402

POINTS = ("", "_vt0", "_code3")             # figure suffixes, in the deck's order
OFF_SHARE = 0.01                            # en low draws under 1% of the enabled supply current


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    # one operating-point plot a state (i(vsup), v(xdut.tp), v(xdut.tn)) and one AC plot a state
    # (v(xdut.tp), v(xdut.tn) for 1 A AC into tp and out of tn), six states in the deck's order:
    # (code 0, vtune vdd), (code 0, vtune 0), (code 3, vtune 0), each en high then en low
    ops = read_raw_all(os.path.join(folder, "margin_op.raw"))
    acs = read_raw_all(os.path.join(folder, "margin.raw"))
    n = 2 * len(POINTS)
    if len(ops) != n or len(acs) != n:
        raise ValueError(f"margin_op.raw holds {len(ops)} plots and margin.raw {len(acs)}, expected {n} each")
    fig = {}
    for k, suffix in enumerate(POINTS):
        op_on, op_off = ops[2 * k], ops[2 * k + 1]
        i_on = -float(op_on["i(vsup)"][0])
        i_off = -float(op_off["i(vsup)"][0])
        if not i_on > 0:
            raise ValueError(f"point{suffix or ' 1'}: the enabled operating point draws {i_on:.4g} A")
        # an en-low state that still draws 1% of the enabled supply current fails the bench
        if abs(i_off) > OFF_SHARE * i_on:
            raise ValueError(f"point{suffix or ' 1'}: en low still draws {1e3 * i_off:.4g} mA against "
                             f"{1e3 * i_on:.4g} mA enabled: not the state with no bias current")
        # f_res where Im(Y_on) rises through zero nearest 2.44 GHz, g_loss = Re(Y_off) and g_neg =
        # Re(Y_off) - Re(Y_on) there, margin = g_neg / g_loss; an en-low Re(Y) that is not positive (a
        # passive tank's is) fails the bench
        on, off = acs[2 * k], acs[2 * k + 1]
        m = tank_margin(on.scale, on["v(xdut.tp)"] - on["v(xdut.tn)"],
                        off.scale, off["v(xdut.tp)"] - off["v(xdut.tn)"])
        fig[f"g_neg{suffix}_ms"] = 1e3 * m.g_neg
        fig[f"g_loss{suffix}_ms"] = 1e3 * m.g_loss
        fig[f"margin{suffix}"] = m.margin
        fig[f"f_res{suffix}_mhz"] = m.f_res / 1e6
        if m.f_off is not None:
            fig[f"f_off{suffix}_mhz"] = m.f_off / 1e6
        fig[f"i_bal{suffix}_ma"] = 1e3 * i_on
    return fig


if __name__ == "__main__":
    run_post(main)
