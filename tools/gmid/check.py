#!/usr/bin/env python3
"""Check lookup.size() against a direct ngspice run of the device it sizes, in finger form.

For each point: size() gives the rounded number of fingers of the table's finger width, and the
figures of that device at the requested current. ngspice simulates it as the project writes it,
ONE instance w = wf, nf = 1, m = mult = fingers with the averaged junctions of tools/junctions.py,
biased at |Vds| and at the |Vgs| that makes the requested current (a few Newton steps from the
table's |Vgs|), then runs an AC analysis at 1 MHz with the gate driven (copy A: gm from Re(Id),
Cgg from Im(Ig)) and the drain driven (copy B: gds from Re(Id)). These are terminal figures, so
they check the series-resistance correction and the overlap terms too. Prints the |Vgs| offset
and the relative errors of gm (i.e. of gm/ID at that current) and Cgg; exit status 1 if any
exceeds the tolerance or a run fails. gds is printed, not judged: between the two table |Vds| it
is a linear interpolation that can be far off near the triode edge.

    python3 tools/gmid/check.py
"""

import math
import os
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import junctions  # noqa: E402
import lookup     # noqa: E402
import sweep      # noqa: E402

F_AC = 1e6
TOL = 0.03       # gm (gm/ID at the requested current) and Cgg
TOL_VGS = 0.015  # V
NEWTON = 8       # bias steps at most

# device, corner, finger width, L, gm/ID, Id, |Vds|
POINTS = [
    ("nfet_01v8", "tt_27", 5, 0.15, 15.0, 1.0e-3, 0.3),    # transconductor tail
    ("nfet_01v8", "tt_27", 5, 0.15, 15.0, 27.5e-6, 0.3),   # one finger (0.7 rounded up)
    ("nfet_01v8", "tt_27", 4, 1.0, 13.0, 10e-6, 0.9),      # bias reference diode
    ("nfet_01v8", "ss_m40", 4, 0.5, 20.0, 100e-6, 0.3),
    ("nfet_01v8", "ss_105", 5, 0.2, 12.0, 500e-6, 0.6),    # L and Vds interpolated
    ("nfet_01v8", "ff_m40", 2, 1.0, 8.0, 50e-6, 0.9),
    ("nfet_01v8", "tt_27", 2, 0.15, 10.0, 100e-6, 0.9),
    ("pfet_01v8", "tt_27", 10, 0.35, 10.0, 250e-6, 0.9),   # IF buffer follower
    ("pfet_01v8", "tt_27", 10, 1.0, 7.8, 250e-6, 0.6),     # IF buffer source
    ("pfet_01v8", "ss_m40", 2, 0.15, 10.0, 50e-6, 0.9),
    ("pfet_01v8", "ss_105", 10, 0.5, 12.0, 100e-6, 0.3),
    ("pfet_01v8", "ff_m40", 2, 0.5, 10.0, 20e-6, 0.9),
]


def deck(dev, corner, l_um, wf, nf, vgs, vds, nm):
    d = sweep.DEVICES[dev]
    s = d["sign"]
    inst = junctions.text(wf, nf) + f" l={l_um:g}"
    lines = [f"* check {nm}", ".option scale=1e-6"] + sweep.model_lines(corner)
    lines += [f".temp {sweep.CORNERS[corner][5]}",
              f"vga ga 0 dc {s * vgs:.6g} ac 1", f"vda da 0 dc {s * vds:.6g}",
              f"xa da ga 0 0 {d['cell']} {inst}",
              f"vgb gb 0 dc {s * vgs:.6g}", f"vdb db 0 dc {s * vds:.6g} ac 1",
              f"xb db gb 0 0 {d['cell']} {inst}",
              ".control", f"ac lin 1 {F_AC:g} {F_AC:g}",
              "print abs(real(i(vda))) abs(real(i(vdb))) abs(imag(i(vga))) > ac.txt",
              "op", "print abs(i(vda)) > op.txt",
              "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def num(path, want):
    """Values of `print a b > file` for one point: lines 'name = value'."""
    if not os.path.exists(path):
        raise RuntimeError(f"{path}: not written")
    with open(path) as f:
        v = [float(ln.split("=")[1]) for ln in f if "=" in ln]
    if len(v) != want:
        raise RuntimeError(f"{path}: {len(v)} values, expected {want}")
    return v


def check_point(work, i, point):
    dev, corner, wf, l_um, gmid, ida, vds = point
    z = lookup.size(dev, l_um, gmid, ida, vds, corner, wf_um=wf)
    d = os.path.join(work, f"p{i}")
    os.makedirs(d)
    shutil.copy(os.path.join(work, ".spiceinit"), d)
    vgs = z["vgs"]
    for _ in range(NEWTON):                  # Newton on |Vgs| for the current (table's gm/ID)
        with open(os.path.join(d, "c.sp"), "w") as f:
            f.write(deck(dev, corner, l_um, wf, z["fingers"], vgs, vds, i))
        for old in ("op.txt", "ac.txt"):
            if os.path.exists(os.path.join(d, old)):
                os.remove(os.path.join(d, old))
        r = subprocess.run(["ngspice", "-b", "c.sp"], cwd=d, capture_output=True, text=True)
        if r.returncode != 0:
            raise RuntimeError(f"ngspice failed at point {i}: {(r.stdout + r.stderr)[-1500:]}")
        (idm,) = num(os.path.join(d, "op.txt"), 1)
        err = math.log(ida / idm)
        if abs(err) < 1e-4:
            break
        vgs += err / z["gm_id"]
    else:
        raise RuntimeError(f"point {i}: bias did not converge in {NEWTON} steps")
    gm, gds, ig = num(os.path.join(d, "ac.txt"), 3)
    cgg = ig / (2 * math.pi * F_AC)
    e = dict(gm=gm / z["gm"] - 1, cgg=cgg / z["cgg"] - 1, gds=gds / z["gds"] - 1)
    return z, vgs - z["vgs"], e


def main():
    work = tempfile.mkdtemp(prefix="gmidchk_")
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    worst = 0.0
    ok = True
    print(f"{'device':9s} {'corner':6s} {'wf':>3s} {'L':>5s} {'gm/ID':>5s} {'Id':>8s} {'Vds':>4s} "
          f"{'fingers':>11s} {'gm/ID n':>7s} {'Vgs':>6s} | {'dVgs mV':>7s} {'gm err':>7s} {'Cgg err':>7s} "
          f"{'gds err':>7s} {'fT GHz':>7s}")
    for i, p in enumerate(POINTS):
        dev, corner, wf, l_um, gmid, ida, vds = p
        try:
            z, dv, e = check_point(work, i, p)
        except Exception as ex:              # a point that can't be checked fails the check
            print(f"{dev:9s} {corner:6s} {wf:3g} {l_um:5.2f} {gmid:5.1f} {ida:8.2e} {vds:4.2f}   "
                  f"ERROR: {ex}")
            ok = False
            continue
        bad = max(abs(e["gm"]), abs(e["cgg"])) > TOL or abs(dv) > TOL_VGS
        ok &= not bad
        worst = max(worst, abs(e["gm"]), abs(e["cgg"]))
        nf = f"{z['fingers_exact']:.2f}->{z['fingers']}"
        print(f"{dev:9s} {corner:6s} {wf:3g} {l_um:5.2f} {gmid:5.1f} {ida:8.2e} {vds:4.2f} {nf:>11s} "
              f"{z['gm_id']:7.2f} {z['vgs']:6.3f} | {1000 * dv:7.1f} {100 * e['gm']:6.2f}% "
              f"{100 * e['cgg']:6.2f}% {100 * e['gds']:6.1f}% {z['ft_hz'] / 1e9:7.2f}"
              f"{'  FAIL' if bad else ''}")
    if ok:
        shutil.rmtree(work)
    else:
        print(f"decks and logs kept in {work}", file=sys.stderr)
    print(f"worst |error| in gm, Cgg: {100 * worst:.2f}% (tolerance {100 * TOL:g}%, "
          f"Vgs {1000 * TOL_VGS:g} mV); {'pass' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
