#!/usr/bin/env python3
"""gm/ID tables for sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8.

One ngspice DC sweep a device and corner: every length and both |Vds| are
separate instances on one gate source, Vgs 0 to 1.8 V in 10 mV steps, Vsb = 0.
The sweep writes a binary raw file in a scratch folder (never in the tree);
this script reads it, derives the columns and writes one CSV a device and
corner next to itself, e.g. tools/gmid/nfet_01v8_tt_27.csv.

Terminal (extrinsic) quantities: the kit's subcircuit puts a source and a
drain resistance (nrs*rsh, nrd*rsh) outside the BSIM4 core, and the model's
own gm and gds are those of the core. With Rs, Rd taken from the core's
internal bias at the highest current (Rs = |vbs|/|id|, body current ~ 0),

    gm_ext  = gm  / D,   gds_ext = gds / D,
    D = 1 + (gm + gmbs + gds) Rs + gds Rd.

Capacitances (BSIM4 names as this ngspice reports them; cgg, cgs, cgd, cdb
are the intrinsic dQ/dV, overlaps apart):

    cgg_tot = cgg + cgso + cgdo + cgbo
    cgs_tot = -cgs + cgso,  cgd_tot = -cgd + cgdo
    cdb_tot = capbd - cdb   (drain junction, area + sidewall, + intrinsic)
    ft = gm_ext / (2 pi cgg_tot)

Exit status is non-zero if ngspice fails, the raw file is short or any
(length, Vds) curve is short after the low-current points are dropped.

    python3 tools/gmid/sweep.py            # all devices and corners
    python3 tools/gmid/sweep.py --keep DIR # keep the decks and raw files in DIR
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
COMB = os.path.join(PDK, "libs.tech", "combined")

W_UM = 10.0          # one finger; ad/as = 0.29 um x W, pd/ps = 2 (W + 0.29 um)
SD_EXT = 0.29        # source/drain diffusion length of an end finger (um)
VGS_STEP = 0.01
VGS_MAX = 1.8
VDS = (0.3, 0.9)
ID_MIN = 1e-9        # A/um; lower points are dropped
MIN_ROWS = 40        # a curve with fewer rows after the drop is an error

DEVICES = {
    "nfet_01v8": dict(cell="sky130_fd_pr__nfet_01v8", sign=+1,
                      lengths=(0.15, 0.18, 0.25, 0.3, 0.35, 0.5, 1.0)),
    "pfet_01v8": dict(cell="sky130_fd_pr__pfet_01v8", sign=-1,
                      lengths=(0.15, 0.35, 0.5, 1.0)),
}

# corner name -> (fet params, res, cap, corner file, rescap file, temperature)
CORNERS = {
    "tt_27":  ("tt", "nom", "nom", "tt", "res_typical__cap_typical", 27),
    "ss_m40": ("ss", "high", "high", "ss", "res_high__cap_high", -40),
    "ss_105": ("ss", "high", "high", "ss", "res_high__cap_high", 105),
    "ff_m40": ("ff", "low", "low", "ff", "res_low__cap_low", -40),
}

PARAMS = ("gm", "gmbs", "gds", "id", "vgs", "vds", "vbs", "vth", "vdsat",
          "cgg", "cgs", "cgd", "cdb", "capbd", "cgso", "cgdo", "cgbo")

COLUMNS = ("l_um", "vds", "vgs", "id_per_w", "gm_id", "gds_id", "ft_hz",
           "cgg_per_w", "cgs_per_w", "cgd_per_w", "cdb_per_w", "vth", "vdsat")


def model_lines(corner):
    fet, res, cap, cfile, rescap, _ = CORNERS[corner]
    c = os.path.join(COMB, "continuous")
    return [
        ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {c}/parameters_fet_{fet}.spice",
        f".include {c}/parameters_res_{res}.spice",
        f".include {c}/parameters_cap_{cap}.spice",
        f".include {c}/models_global.spice",
        f".include {c}/models_fet.spice",
        f".include {c}/models_resistors.spice",
        f".include {c}/models_capacitors.spice",
        f".include {COMB}/corners/{cfile}.spice",
        f".include {COMB}/rescap/{rescap}.spice",
    ]


def inst_name(l_um, vds):
    return f"x{int(round(l_um * 1000)):04d}v{int(round(vds * 10)):02d}"


def dev_vec(dev, l_um, vds, p):
    return f"@m.{inst_name(l_um, vds)}.m{DEVICES[dev]['cell']}[{p}]"


def deck(dev, corner, raw):
    d = DEVICES[dev]
    s = d["sign"]
    ad = W_UM * SD_EXT
    pd = 2 * (W_UM + SD_EXT)
    lines = [f"* gm/ID sweep {dev} {corner} (written by tools/gmid/sweep.py)",
             ".option scale=1e-6"]
    lines += model_lines(corner)
    lines.append(f".temp {CORNERS[corner][5]}")
    lines.append("vg g 0 dc 0")
    saves = []
    for l_um in d["lengths"]:
        for vds in VDS:
            n = inst_name(l_um, vds)
            lines.append(f"vd{n} d{n} 0 dc {s * vds:g}")
            lines.append(f"{n} d{n} g 0 0 {d['cell']} w={W_UM:g} l={l_um:g} nf=1 "
                         f"ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}")
            saves.append(f"i(vd{n})")
            saves += [dev_vec(dev, l_um, vds, p) for p in PARAMS]
    lines += [".control", "set filetype=binary", "save " + " ".join(saves),
              f"dc vg 0 {s * VGS_MAX:g} {s * VGS_STEP:g}",
              f"write {raw} all", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Binary ngspice raw file, real data, one plot -> dict name -> array."""
    with open(path, "rb") as f:
        blob = f.read()
    k = blob.find(b"Binary:\n")
    if k < 0:
        raise RuntimeError(f"{path}: no binary section")
    head = blob[:k].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    for i, line in enumerate(head):
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise RuntimeError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            names = [h.split()[1] for h in head[i + 1:i + 1 + nvar]]
    if not nvar or not npts or len(names) != nvar:
        raise RuntimeError(f"{path}: bad header")
    body = blob[k + 8:]
    if len(body) != 8 * nvar * npts:
        raise RuntimeError(f"{path}: truncated ({len(body)} of {8 * nvar * npts} bytes)")
    data = np.frombuffer(body, dtype="<f8")
    data = data.reshape(npts, nvar)
    out = {}
    for j, n in enumerate(names):
        n = n.lower()
        if n[:3] in ("v(@", "i(@") and n.endswith(")"):   # ngspice wraps some @ vectors
            n = n[2:-1]
        out[n] = data[:, j]
    return out, npts


def sig4(x):
    return f"{x:.4g}"


def tabulate(dev, corner, vecs):
    d = DEVICES[dev]
    vgs_ext = np.abs(vecs["v(v-sweep)"])
    rows = []
    for l_um in d["lengths"]:
        for vds in VDS:
            n = inst_name(l_um, vds)
            g = {p: vecs[dev_vec(dev, l_um, vds, p).lower()] for p in PARAMS}
            idt = np.abs(vecs[f"i(vd{n})"])                 # terminal drain current
            ida = np.abs(g["id"])
            k = int(np.argmax(ida))
            rs = abs(g["vbs"][k]) / ida[k]
            rd = (vds - abs(g["vds"][k]) - abs(g["vbs"][k])) / ida[k]
            if not (0 < rs < 1e3 and 0 < rd < 1e3):
                raise RuntimeError(f"{dev} {corner} L={l_um} Vds={vds}: Rs={rs} Rd={rd} implausible")
            gm, gmbs, gds = np.abs(g["gm"]), np.abs(g["gmbs"]), np.abs(g["gds"])
            den = 1 + (gm + gmbs + gds) * rs + gds * rd
            gm_x, gds_x = gm / den, gds / den
            cgg = g["cgg"] + g["cgso"] + g["cgdo"] + g["cgbo"]
            cgs = -g["cgs"] + g["cgso"]
            cgd = -g["cgd"] + g["cgdo"]
            cdb = g["capbd"] - g["cdb"]
            keep = idt / W_UM >= ID_MIN
            if keep.sum() < MIN_ROWS:
                raise RuntimeError(f"{dev} {corner} L={l_um} Vds={vds}: only {keep.sum()} rows")
            cols = dict(
                vgs=vgs_ext, id_per_w=idt / W_UM, gm_id=gm_x / idt, gds_id=gds_x / idt,
                ft_hz=gm_x / (2 * math.pi * cgg), cgg_per_w=cgg / W_UM,
                cgs_per_w=cgs / W_UM, cgd_per_w=cgd / W_UM, cdb_per_w=cdb / W_UM,
                vth=np.abs(g["vth"]), vdsat=np.abs(g["vdsat"]))
            for c in cols.values():
                if not np.all(np.isfinite(c[keep])):
                    raise RuntimeError(f"{dev} {corner} L={l_um} Vds={vds}: non-finite value")
            for j in np.flatnonzero(keep):
                rows.append([f"{l_um:g}", f"{vds:g}", f"{vgs_ext[j]:.3f}"] +
                            [sig4(cols[c][j]) for c in COLUMNS[3:]])
    return rows


def run(dev, corner, work):
    deckf = os.path.join(work, f"{dev}_{corner}.sp")
    raw = os.path.join(work, f"{dev}_{corner}.raw")
    with open(deckf, "w") as f:
        f.write(deck(dev, corner, raw))
    r = subprocess.run(["ngspice", "-b", deckf], cwd=work, capture_output=True, text=True)
    with open(deckf[:-3] + ".log", "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(raw):
        raise RuntimeError(f"ngspice failed on {deckf} (rc {r.returncode}); see its .log")
    vecs, npts = read_raw(raw)
    want = int(round(VGS_MAX / VGS_STEP)) + 1
    if npts != want:
        raise RuntimeError(f"{raw}: {npts} points, expected {want}")
    rows = tabulate(dev, corner, vecs)
    out = os.path.join(HERE, f"{dev}_{corner}.csv")
    fet, _, _, _, _, temp = CORNERS[corner]
    with open(out, "w") as f:
        f.write("# generated by tools/gmid/sweep.py; remake with `python3 tools/gmid/sweep.py` "
                "(or `make gmid`); do not edit\n")
        f.write(f"# sky130_fd_pr__{dev}, {fet} models, {temp} C, W = {W_UM:g} um nf = 1, Vsb = 0; "
                "per-W values are per um of width; pfet voltages are magnitudes\n")
        f.write(",".join(COLUMNS) + "\n")
        for r_ in rows:
            f.write(",".join(r_) + "\n")
    return out, len(rows)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--keep", help="folder for decks, logs and raw files (kept)")
    ap.add_argument("--device", choices=sorted(DEVICES), action="append")
    ap.add_argument("--corner", choices=sorted(CORNERS), action="append")
    a = ap.parse_args()
    work = a.keep or tempfile.mkdtemp(prefix="gmid_")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    ok = True
    for dev in a.device or DEVICES:
        for corner in a.corner or CORNERS:
            try:
                out, n = run(dev, corner, work)
                print(f"{os.path.relpath(out)}: {n} rows")
            except Exception as e:       # report every failure, then fail
                print(f"error: {dev} {corner}: {e}", file=sys.stderr)
                ok = False
    if not a.keep and ok:
        shutil.rmtree(work)
    elif not ok:
        print(f"decks and logs kept in {work}", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
