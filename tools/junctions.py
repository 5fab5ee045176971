#!/usr/bin/env python3
"""Finger-form instance parameters of a multi-finger kit MOSFET, as the project writes every one.

ngspice takes a kit MOSFET's model bin from the instance's width (by w alone unless ngbehavior holds
'hs'), while an extraction gives each drawn finger its own device: a device of NF fingers of WF um is
written as one finger, w = WF, nf = 1, copied by m = NF (m multiplies the instance) with mult = NF
(which scales the kit's mismatch sigma with the total area; mult alone multiplies nothing).

Each copy carries the average of the drawn device's junctions, with a contacted stripe of 0.29 um
beside each gate and the drain on the inner stripes:
  drain stripes  nd = int((NF + 1) / 2),  source stripes  ns = int((NF + 2) / 2)
  ad = nd WF 0.29 / NF, as = ns WF 0.29 / NF (um2); pd = 2 nd (WF + 0.29) / NF, ps = 2 ns (WF + 0.29) / NF (um)
Usage: python3 tools/junctions.py WF NF  -> prints 'w=.. nf=1 m=NF mult=NF ad=.. as=.. pd=.. ps=..'
"""
import sys

SD = 0.29


def finger(wf, nf):
    """Instance parameters of one finger of a device of nf fingers of wf um (um, um2)."""
    if wf <= 0 or nf < 1 or int(nf) != nf:
        raise ValueError(f"need a finger width > 0 and a whole number of fingers, got {wf}, {nf}")
    nf = int(nf)
    nd, ns = (nf + 1) // 2, (nf + 2) // 2
    return dict(w=wf, nf=1, m=nf, mult=nf, ad=nd * wf * SD / nf, as_=ns * wf * SD / nf,
                pd=2 * nd * (wf + SD) / nf, ps=2 * ns * (wf + SD) / nf)


def text(wf, nf):
    j = finger(wf, nf)
    return "w={:g} nf=1 m={} mult={} ad={:.4g} as={:.4g} pd={:.4g} ps={:.4g}".format(
        j["w"], j["m"], j["mult"], j["ad"], j["as_"], j["pd"], j["ps"])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        wf, nf = float(sys.argv[1]), int(sys.argv[2])
        print(text(wf, nf))
    except ValueError as e:
        sys.exit(f"junctions.py: {e}")
