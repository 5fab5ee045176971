#!/usr/bin/env python3
"""First-cut sizing of nova-merge's main devices from the gm/ID tables (tools/gmid), in finger form.

For each device: its length, the gm/ID chosen, the drain current it carries at tt and the |Vds| of the
table, and the finger width whose table is read; the table gives the number of fingers (exact, and
rounded), gm, Cgg, fT and Vgs of the rounded device. Beside it, the device drawn in the cell (finger
width x fingers, written w = finger, nf = 1, m = mult = fingers) and the gm/ID it has at that current.
Run: python3 tools/sizing.py [CORNER] (tt_27 by default; ss_m40, ss_105, ff_m40).
Exits 1 if a drawn width (finger width x fingers) differs from the table's by more than 25 % (a sizing
that no longer reads them). A drawn finger width that has no table of its own is marked: the table of
the width given is read, and the kit's bins make the per-um current differ between finger widths.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "gmid"))

from lookup import size, table, widths  # noqa: E402

# name, cell, device, L (um), gm/ID, Id (A), |Vds| (V), table finger width (um), drawn: (finger width um, fingers), why
DEVICES = [
    ("MA_cs, MB_cs", "nova_gm", "nfet_01v8", 0.15, 16.0, 0.765e-3, 0.3, 5, (5, 24),
     "transconductor and tail: half the 1.53 mA core at tt (~6.4 uA/um), the gain per mA over the input's fixed C"),
    ("MA1..MB2", "nova_quad", "nfet_01v8", 0.15, 17.0, 0.383e-3, 0.3, 5, (5, 20),
     "switch at balance: low Vgs under vct (switch headroom), -gm for start-up"),
    ("MRt", "nova_bias", "nfet_01v8", 0.15, 16.0, 63.8e-6, 0.3, 5, (5, 2),
     "stacked replica of one cell: two tail fingers against the transconductor's 24"),
    ("Msf", "nova_ifbuf", "pfet_01v8", 0.35, 10, 0.25e-3, 0.9, 10, (10, 8),
     "source follower: pole gm / 2 pF ~ 190 MHz"),
    ("Mcs", "nova_ifbuf", "pfet_01v8", 1.0, 7.8, 0.25e-3, 0.9, 10, (12, 10),
     "buffer current source, 10 x the vbp diode"),
]

TOL = 0.25


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt_27"
    bad = 0
    print(f"{'device':14s} {'cell':11s} {'L':>5s} {'gm/ID':>5s} {'Id uA':>7s} | {'table':>18s} | "
          f"{'drawn':>13s} {'gm/ID':>5s} | {'gm mS':>6s} {'Cgg fF':>7s} {'fT GHz':>6s} {'Vgs':>5s}  why")
    for name, cell, dev, l, gmid, i, vds, wf, (wfd, nfd), why in DEVICES:
        s = size(dev, l, gmid, i, vds, corner, wf_um=wf)
        wd = wfd * nfd
        off = abs(wd / s["w_exact_um"] - 1)
        bad += off > TOL
        try:    # the drawn device's gm/ID at this current, on the table of its finger width
            g = f"{table(dev, corner, wf).at_density(l, i / wd, vds)['gm_id']:5.1f}"
        except ValueError:
            g = "  -  "
        tab = f"{wf:g} x {s['fingers_exact']:.1f}->{s['fingers']} = {s['w_um']:g}"
        drw = f"{wfd:g} x {nfd} = {wd:g}"
        notes = []
        if off > TOL:
            notes.append(f"drawn width off by more than 25 % ({100 * (wd / s['w_exact_um'] - 1):+.0f} %)")
        if wfd not in widths(dev, corner):
            notes.append(f"no table at {wfd:g} um fingers, read at {wf:g} um")
        print(f"{name:14s} {cell:11s} {l:5.2f} {gmid:5.1f} {i * 1e6:7.1f} | {tab:>18s} | {drw:>13s} {g} | "
              f"{s['gm'] * 1e3:6.2f} {s['cgg'] * 1e15:7.1f} {s['ft_hz'] / 1e9:6.2f} {s['vgs']:5.2f}  {why}"
              + "".join(f"   <- {n}" for n in notes))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
