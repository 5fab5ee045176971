#!/usr/bin/env python3
"""First-cut sizing of nova-merge's main devices from the gm/ID tables (tools/gmid).

For each device: its length, the gm/ID chosen, the drain current it carries at tt and the |Vds| of the
table; the tables give the width, gm, the capacitances, fT and Vgs. The width drawn in the cell is printed
beside it, with the cell. Run: python3 tools/sizing.py [CORNER] (tt_27 by default; ss_m40, ss_105, ff_m40).
Exits 1 if a drawn width differs from the table's by more than 25 % (a sizing that no longer reads them).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "gmid"))

from lookup import size  # noqa: E402

# name, cell, device, L (um), gm/ID, Id (A), |Vds| (V), drawn W (um), why
DEVICES = [
    ("MA_cs, MB_cs", "nova_gm", "nfet_01v8", 0.15, 15, 1.0e-3, 0.3, 200,
     "transconductor and tail: gm/ID 14..16 for fT with ~80 mS port-side Gm"),
    ("MA1..MB2", "nova_quad", "nfet_01v8", 0.15, 15, 0.5e-3, 0.3, 100,
     "switch at balance: low Vgs under vct, -gm for start-up"),
    ("MRt, MRs", "nova_bias", "nfet_01v8", 0.15, 15, 27.5e-6, 0.3, 5.5,
     "stacked replica of one cell at 1/36"),
    ("MN1", "nova_bias", "nfet_01v8", 1.0, 13, 10e-6, 0.9, 4,
     "constant-gm reference, moderate inversion"),
    ("Msf", "nova_ifbuf", "pfet_01v8", 0.35, 10, 0.25e-3, 0.9, 80,
     "source follower: pole gm / 2 pF ~ 190 MHz"),
    ("Mcs", "nova_ifbuf", "pfet_01v8", 1.0, 7.8, 0.25e-3, 0.9, 120,
     "buffer current source, 10 x the vbp diode"),
]


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt_27"
    bad = 0
    print(f"{'device':14s} {'cell':11s} {'L':>5s} {'gm/ID':>5s} {'Id uA':>7s} {'W table':>8s} "
          f"{'W drawn':>8s} {'gm mS':>6s} {'Cgg fF':>7s} {'fT GHz':>6s} {'Vgs':>5s}  why")
    for name, cell, dev, l, gmid, i, vds, wd, why in DEVICES:
        s = size(dev, l, gmid, i, vds, corner)
        off = abs(wd / s["w_um"] - 1)
        bad += off > 0.25
        print(f"{name:14s} {cell:11s} {l:5.2f} {gmid:5.1f} {i * 1e6:7.1f} {s['w_um']:8.1f} {wd:8.1f} "
              f"{s['gm'] * 1e3:6.2f} {s['cgg'] * 1e15:7.1f} {s['ft_hz'] / 1e9:6.2f} {s['vgs']:5.2f}  {why}"
              + ("   <- drawn width off by more than 25 %" if off > 0.25 else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
