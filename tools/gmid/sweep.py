#!/usr/bin/env python3
"""gm/ID tables for sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at the finger widths drawn.

The project writes every multi-finger kit MOSFET in finger form (w = finger, nf = 1, m = mult =
fingers), so each table is swept on ONE finger of a drawn finger width: the kit's model bin is
chosen by that width, and the per-um figures of a 5 um finger are not those of a 10 um one.

One ngspice DC sweep a device and corner: every finger width, length and both |Vds| are
separate instances on one gate source, Vgs 0 to 1.8 V in 10 mV steps, Vsb = 0. The finger
carries the junctions of an inner finger of a long row (drain and source stripes shared
with its neighbours): ad = as = 0.29 wf / 2 um2, pd = ps = wf + 0.29 um. The sweep writes a
binary raw file in a scratch folder (never in the tree); this script reads it, derives the
columns and writes one CSV a device, finger width and corner next to itself, e.g.
tools/gmid/nfet_01v8_w5_tt_27.csv, keeping the rows on the grid VGS_ROWS.

Terminal (extrinsic) quantities: the kit's subcircuit puts a source and a drain resistance
(nrs*rsh, nrd*rsh) outside the BSIM4 core, and the model's own gm and gds are those of the
core. With Rs, Rd taken from the core's internal bias at the highest current
(Rs = |vbs|/|id|, body current ~ 0),

    gm_ext  = gm  / D,   gds_ext = gds / D,
    D = 1 + (gm + gmbs + gds) Rs + gds Rd.

Capacitances (BSIM4 names as this ngspice reports them; cgg, cgs, cgd, cdb are the
intrinsic dQ/dV, overlaps apart):

    cgg_tot = cgg + cgso + cgdo + cgbo
    cgs_tot = -cgs + cgso,  cgd_tot = -cgd + cgdo
    cdb_tot = capbd - cdb   (drain junction, area + sidewall, + intrinsic)
    ft = gm_ext / (2 pi cgg_tot)

Exit status is non-zero if ngspice fails, the raw file is short or any (width, length, Vds)
curve is short after the low-current points are dropped; the CSVs of a failed run are left
as they were. A full run (no --device, --corner) removes the CSVs of this device set that it
no longer writes (a width taken out of FINGERS).

    python3 tools/gmid/sweep.py            # all devices, widths and corners
    python3 tools/gmid/sweep.py --keep DIR # keep the decks, logs and raw files in DIR
"""

import argparse
import glob
import math
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

# Finger widths (um) the cells draw, and the lengths swept: add a width or a length here and rerun.
#   nfet 5: gm tails, quad switches, tune switches; 4: the bias's short devices; 2: tune pull-downs
#   pfet 10: bias mirrors, IF follower and sources, varactors; 2: tune inverters
FINGERS = {
    "nfet_01v8": dict(widths=(5, 4, 2), lengths=(0.15, 0.18, 0.25, 0.5, 1.0, 2.0)),
    "pfet_01v8": dict(widths=(10, 2), lengths=(0.15, 0.35, 0.5, 1.0)),
}

HERE = os.path.dirname(os.path.abspath(__file__))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
COMB = os.path.join(PDK, "libs.tech", "combined")

SD_EXT = 0.29        # source/drain stripe beside each gate (um)
VGS_STEP = 0.01      # the ngspice sweep
VGS_MAX = 1.8
# rows kept in the CSV (|Vgs| from, to, step; V): coarse in weak and deep strong inversion
VGS_ROWS = ((0.0, 0.3, 0.05), (0.3, 1.3, 0.02), (1.3, 1.8, 0.05))
VDS = (0.3, 0.9)
ID_MIN = 1e-9        # A/um; lower points are dropped
MIN_ROWS = 25        # a curve with fewer rows after the drop is an error

DEVICES = {
    "nfet_01v8": dict(cell="sky130_fd_pr__nfet_01v8", sign=+1, **FINGERS["nfet_01v8"]),
    "pfet_01v8": dict(cell="sky130_fd_pr__pfet_01v8", sign=-1, **FINGERS["pfet_01v8"]),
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

# per-um columns are per um of finger width
COLUMNS = ("l_um", "vds", "vgs", "id_ua_per_um", "gm_id", "gds_id", "ft_ghz",
           "cgg_ff_per_um", "cgs_ff_per_um", "cgd_ff_per_um", "cdb_ff_per_um", "vth", "vdsat")


def csv_name(dev, wf, corner):
    return f"{dev}_w{wf:g}_{corner}.csv"


def row_junctions(wf):
    """ad, as, pd, ps of one finger of a long row (um2, um)."""
    a = wf * SD_EXT / 2
    p = wf + SD_EXT
    return a, a, p, p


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


def inst_name(wf, l_um, vds):
    return f"xw{int(round(wf * 100)):04d}l{int(round(l_um * 1000)):05d}v{int(round(vds * 10)):02d}"


def dev_vec(dev, wf, l_um, vds, p):
    return f"@m.{inst_name(wf, l_um, vds)}.m{DEVICES[dev]['cell']}[{p}]"


def deck(dev, corner, raw):
    d = DEVICES[dev]
    s = d["sign"]
    lines = [f"* gm/ID sweep {dev} {corner} (written by tools/gmid/sweep.py)",
             ".option scale=1e-6"]
    lines += model_lines(corner)
    lines.append(f".temp {CORNERS[corner][5]}")
    lines.append("vg g 0 dc 0")
    saves = []
    for wf in d["widths"]:
        ad, as_, pd, ps = row_junctions(wf)
        for l_um in d["lengths"]:
            for vds in VDS:
                n = inst_name(wf, l_um, vds)
                lines.append(f"vd{n} d{n} 0 dc {s * vds:g}")
                lines.append(f"{n} d{n} g 0 0 {d['cell']} w={wf:g} l={l_um:g} nf=1 "
                             f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")
                saves.append(f"i(vd{n})")
                saves += [dev_vec(dev, wf, l_um, vds, p) for p in PARAMS]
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


def row_grid_mv():
    """|Vgs| values (integer mV) of the rows kept."""
    keep = set()
    for lo, hi, st in VGS_ROWS:
        keep.update(range(int(round(lo * 1000)), int(round(hi * 1000)) + 1, int(round(st * 1000))))
    return keep


def tabulate(dev, corner, wf, vecs):
    """Rows of one finger width: list of lists of strings, COLUMNS order."""
    d = DEVICES[dev]
    vgs_ext = np.abs(vecs["v(v-sweep)"])
    on_grid = np.array([int(round(v * 1000)) in row_grid_mv() for v in vgs_ext])
    rows = []
    for l_um in d["lengths"]:
        for vds in VDS:
            n = inst_name(wf, l_um, vds)
            what = f"{dev} {corner} wf={wf:g} L={l_um:g} Vds={vds:g}"
            g = {p: vecs[dev_vec(dev, wf, l_um, vds, p).lower()] for p in PARAMS}
            idt = np.abs(vecs[f"i(vd{n})"])                 # terminal drain current
            ida = np.abs(g["id"])
            k = int(np.argmax(ida))
            rs = abs(g["vbs"][k]) / ida[k]
            rd = (vds - abs(g["vds"][k]) - abs(g["vbs"][k])) / ida[k]
            if not (0 < rs < 1e3 and 0 < rd < 1e3):
                raise RuntimeError(f"{what}: Rs={rs} Rd={rd} implausible")
            gm, gmbs, gds = np.abs(g["gm"]), np.abs(g["gmbs"]), np.abs(g["gds"])
            den = 1 + (gm + gmbs + gds) * rs + gds * rd
            gm_x, gds_x = gm / den, gds / den
            cgg = g["cgg"] + g["cgso"] + g["cgdo"] + g["cgbo"]
            cgs = -g["cgs"] + g["cgso"]
            cgd = -g["cgd"] + g["cgdo"]
            cdb = g["capbd"] - g["cdb"]
            keep = (idt / wf >= ID_MIN) & on_grid
            if keep.sum() < MIN_ROWS:
                raise RuntimeError(f"{what}: only {keep.sum()} rows")
            cols = dict(
                vgs=vgs_ext, id_ua_per_um=1e6 * idt / wf, gm_id=gm_x / idt, gds_id=gds_x / idt,
                ft_ghz=1e-9 * gm_x / (2 * math.pi * cgg), cgg_ff_per_um=1e15 * cgg / wf,
                cgs_ff_per_um=1e15 * cgs / wf, cgd_ff_per_um=1e15 * cgd / wf,
                cdb_ff_per_um=1e15 * cdb / wf, vth=np.abs(g["vth"]), vdsat=np.abs(g["vdsat"]))
            for c in cols.values():
                if not np.all(np.isfinite(c[keep])):
                    raise RuntimeError(f"{what}: non-finite value")
            for j in np.flatnonzero(keep):
                rows.append([f"{l_um:g}", f"{vds:g}", f"{vgs_ext[j]:.2f}"] +
                            [sig4(cols[c][j]) for c in COLUMNS[3:]])
    return rows


def run(dev, corner, work):
    """One ngspice run; returns [(csv path, rows)] of every finger width, written."""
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
    tables = [(wf, tabulate(dev, corner, wf, vecs)) for wf in DEVICES[dev]["widths"]]
    fet, _, _, _, _, temp = CORNERS[corner]
    out = []
    for wf, rows in tables:                 # all widths read before any file is written
        path = os.path.join(HERE, csv_name(dev, wf, corner))
        ad, _, pd, _ = row_junctions(wf)
        with open(path + ".tmp", "w") as f:
            f.write("# generated by tools/gmid/sweep.py: `python3 tools/gmid/sweep.py` (or `make gmid`) "
                    "remakes it; do not edit\n")
            f.write(f"# sky130_fd_pr__{dev}, {fet} models, {temp} C; one finger w = {wf:g} um nf = 1, "
                    f"junctions of a finger in a long row (ad = as = {ad:.4g} um2, pd = ps = {pd:.4g} um); "
                    "Vsb = 0\n")
            f.write("# per_um: per um of finger width; uA, fF, GHz, 1/V, V; pfet voltages and currents "
                    "are magnitudes\n")
            f.write(",".join(COLUMNS) + "\n")
            for r_ in rows:
                f.write(",".join(r_) + "\n")
        os.replace(path + ".tmp", path)
        out.append((path, len(rows)))
    return out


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
    written = set()
    for dev in a.device or DEVICES:
        for corner in a.corner or CORNERS:
            try:
                for out, n in run(dev, corner, work):
                    written.add(os.path.abspath(out))
                    print(f"{os.path.relpath(out)}: {n} rows")
            except Exception as e:       # report every failure, then fail
                print(f"error: {dev} {corner}: {e}", file=sys.stderr)
                ok = False
    if ok and not a.device and not a.corner:     # a full run: drop tables no longer made
        for dev in DEVICES:
            for path in glob.glob(os.path.join(HERE, f"{dev}_*.csv")):
                if os.path.abspath(path) not in written:
                    os.remove(path)
                    print(f"removed {os.path.relpath(path)} (no longer swept)")
    if not a.keep and ok:
        shutil.rmtree(work)
    elif not ok:
        print(f"decks and logs kept in {work}", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
