#!/usr/bin/env python3
"""Check lookup.size() against a direct ngspice run of the device it sizes.

For each point: size() gives W and |Vgs|; ngspice biases a one-finger device
of that W at |Vds| and at the |Vgs| that makes the requested current (a few
Newton steps from the table's |Vgs|), then runs an AC analysis at 1 MHz with
the gate driven (copy A: gm from Re(Id), Cgg from Im(Ig)) and the drain
driven (copy B: gds from Re(Id)). These are terminal figures, so they check
the series-resistance correction and the overlap terms too. Prints the
|Vgs| offset and the relative errors of gm (i.e. of gm/ID at that current)
and Cgg; exit status 1 if any exceeds the tolerance. gds is printed, not
judged: between the two table |Vds| it is a linear interpolation that can be
far off near the triode edge.

    python3 tools/gmid/check.py
"""

import math
import os
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lookup  # noqa: E402
import sweep   # noqa: E402

F_AC = 1e6
TOL = 0.03       # gm (gm/ID at the requested current) and Cgg
TOL_VGS = 0.015  # V

# device, corner, L, gm/ID, Id, |Vds|
POINTS = [
    ("nfet_01v8", "tt_27", 0.15, 15.0, 1.1e-3, 0.9),   # transconductor-like
    ("nfet_01v8", "tt_27", 0.15, 15.0, 1.1e-4, 0.9),   # same density, W/10
    ("nfet_01v8", "ss_m40", 0.5, 20.0, 100e-6, 0.3),
    ("nfet_01v8", "ss_105", 0.2, 12.0, 500e-6, 0.6),   # L and Vds interpolated
    ("nfet_01v8", "ff_m40", 1.0, 8.0, 50e-6, 0.9),
    ("pfet_01v8", "tt_27", 0.15, 10.0, 250e-6, 0.9),   # IF buffer follower
    ("pfet_01v8", "tt_27", 1.0, 8.0, 25e-6, 0.6),      # mirror reference
    ("pfet_01v8", "ss_m40", 0.15, 10.0, 250e-6, 0.9),
    ("pfet_01v8", "ss_105", 0.5, 12.0, 100e-6, 0.3),
]


def deck(dev, corner, l_um, w, vgs, vds, nm):
    d = sweep.DEVICES[dev]
    s = d["sign"]
    ad, pd = w * sweep.SD_EXT, 2 * (w + sweep.SD_EXT)
    inst = f"w={w:.6g} l={l_um:g} nf=1 ad={ad:.6g} as={ad:.6g} pd={pd:.6g} ps={pd:.6g}"
    lines = [f"* check {nm}", ".option scale=1e-6"] + sweep.model_lines(corner)
    lines += [f".temp {sweep.CORNERS[corner][5]}",
              f"vga ga 0 dc {s * vgs:.6g} ac 1", f"vda da 0 dc {s * vds:.6g}",
              f"xa da ga 0 0 {d['cell']} {inst}",
              f"vgb gb 0 dc {s * vgs:.6g}", f"vdb db 0 dc {s * vds:.6g} ac 1",
              f"xb db gb 0 0 {d['cell']} {inst}",
              ".control", f"ac lin 1 {F_AC:g} {F_AC:g}",
              "print abs(real(i(vda))) abs(real(i(vdb))) abs(imag(i(vga))) > ac.txt",
              "op", f"print abs(i(vda)) abs(@m.xa.m{d['cell']}[gm]) > op.txt",
              "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def num(path):
    """Values of `print a b > file` for one point: lines 'name = value'."""
    with open(path) as f:
        v = [float(ln.split("=")[1]) for ln in f if "=" in ln]
    if not v:
        raise RuntimeError(f"{path}: no data")
    return v


def main():
    work = tempfile.mkdtemp(prefix="gmidchk_")
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    worst = 0.0
    ok = True
    print(f"{'device':9s} {'corner':6s} {'L':>5s} {'gm/ID':>5s} {'Id':>8s} {'Vds':>4s} {'W':>7s} "
          f"{'Vgs':>6s} | {'dVgs mV':>7s} {'gm err':>7s} {'Cgg err':>7s} {'gds err':>7s} {'ft GHz':>7s}")
    for i, (dev, corner, l_um, gmid, ida, vds) in enumerate(POINTS):
        z = lookup.size(dev, l_um, gmid, ida, vds, corner)
        d = os.path.join(work, f"p{i}")
        os.makedirs(d)
        shutil.copy(os.path.join(work, ".spiceinit"), d)
        vgs = z["vgs"]
        for _ in range(6):                       # Newton on |Vgs| for the current
            with open(os.path.join(d, "c.sp"), "w") as f:
                f.write(deck(dev, corner, l_um, z["w_um"], vgs, vds, i))
            r = subprocess.run(["ngspice", "-b", "c.sp"], cwd=d, capture_output=True, text=True)
            if r.returncode != 0:
                print(r.stdout[-2000:], r.stderr[-2000:], file=sys.stderr)
                raise SystemExit(f"ngspice failed at point {i}")
            idm, gmi = num(os.path.join(d, "op.txt"))
            step = math.log(ida / idm) / (gmi / idm)
            if abs(math.log(ida / idm)) < 1e-4:
                break
            vgs += step
        else:
            raise SystemExit(f"point {i}: bias did not converge")
        gm, gds, ig = num(os.path.join(d, "ac.txt"))
        cgg = ig / (2 * math.pi * F_AC)
        e = dict(gm=gm / z["gm"] - 1, cgg=cgg / z["cgg"] - 1, gds=gds / z["gds"] - 1)
        dv = vgs - z["vgs"]
        bad = max(abs(e["gm"]), abs(e["cgg"])) > TOL or abs(dv) > TOL_VGS
        ok &= not bad
        worst = max(worst, abs(e["gm"]), abs(e["cgg"]))
        print(f"{dev:9s} {corner:6s} {l_um:5.2f} {gmid:5.1f} {ida:8.2e} {vds:4.2f} {z['w_um']:7.2f} "
              f"{z['vgs']:6.3f} | {1000*dv:7.1f} {100*e['gm']:6.2f}% {100*e['cgg']:6.2f}% "
              f"{100*e['gds']:6.1f}% {z['ft_hz']/1e9:7.2f}{'  FAIL' if bad else ''}")
    shutil.rmtree(work)
    print(f"worst |error| in gm, Cgg: {100*worst:.2f}%")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
