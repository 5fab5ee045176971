#!/usr/bin/env python3
"""Junction areas and perimeters of a multi-finger MOSFET, as the project writes them on every device.

For nf fingers of width wf = W/nf and a diffusion length of 0.29 um beside each gate (a contacted stripe):
  drain stripes  nd = int((nf + 1) / 2)   (the inner stripes when nf is even)
  source stripes ns = int((nf + 2) / 2)
  ad = nd wf 0.29, as = ns wf 0.29 (um2); pd = 2 nd (wf + 0.29), ps = 2 ns (wf + 0.29) (um)
Usage: python3 tools/junctions.py W NF  -> prints 'ad=.. as=.. pd=.. ps=..'
"""
import sys

SD = 0.29


def junctions(w, nf):
    wf = w / nf
    nd, ns = (nf + 1) // 2, (nf + 2) // 2
    return dict(ad=nd * wf * SD, as_=ns * wf * SD, pd=2 * nd * (wf + SD), ps=2 * ns * (wf + SD))


def text(w, nf):
    j = junctions(w, nf)
    return "ad={:.4g} as={:.4g} pd={:.4g} ps={:.4g}".format(j["ad"], j["as_"], j["pd"], j["ps"])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    print(text(float(sys.argv[1]), int(sys.argv[2])))
