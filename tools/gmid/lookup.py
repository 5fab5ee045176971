"""Read the gm/ID tables that tools/gmid/sweep.py writes (one a device, finger width and corner).

    from lookup import table, size, widths
    widths("nfet_01v8")                       # finger widths tabulated: [2.0, 4.0, 5.0]
    t = table("pfet_01v8", "tt_27", 10)
    t.at(0.35, 10.0, vds=0.9)                 # per-um values at gm/ID = 10 1/V
    size("nfet_01v8", 0.15, 15.0, 1e-3, 0.3, "tt_27", wf_um=5)   # fingers of 5 um for 1 mA

The finger width must be one the tables hold: the kit's model bins make the per-um current of
a finger depend on its width (nfet L = 0.15 um at tt: 7.5 uA/um at 5 um, 8.9 at 5.5 um, 9.3 at
10 um, Vgs 0.75 V, Vds 0.6 V), so no width is scaled to another.

Each (length, |Vds|) curve is used on the strong-inversion side of its gm/ID peak only, where
gm/ID falls monotonically with |Vgs|: the run from |Vgs| = 1.8 V down to the first point where
gm/ID stops rising (the pfet curves have a second hump deeper in weak inversion, which is not
used). A gm/ID (or a current per um) is first turned into |Vgs| on that curve (linear
interpolation; log-linear for the current), then every column is interpolated in |Vgs|
(log-linear for the current and ft). A length between two table lengths is interpolated
linearly in 1/L between them, and a |Vds| between 0.3 and 0.9 V linearly in Vds; anything
outside the table, or a gm/ID above the peak or below the value at |Vgs| = 1.8 V, raises
ValueError.

size() rounds the finger count to the nearest integer (at least 1) and gives the figures of
that device: the same current in the rounded width, so its gm/ID is the table's at the new
current density (gm_id), beside the one asked for (gm_id_asked).
"""

import csv
import glob
import math
import os
import re

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

# CSV column -> (internal name, factor to SI): per-um values become per um of finger width in A, F, Hz
UNITS = {"id_ua_per_um": ("id_per_w", 1e-6), "ft_ghz": ("ft_hz", 1e9),
         "cgg_ff_per_um": ("cgg_per_w", 1e-15), "cgs_ff_per_um": ("cgs_per_w", 1e-15),
         "cgd_ff_per_um": ("cgd_per_w", 1e-15), "cdb_ff_per_um": ("cdb_per_w", 1e-15)}

OUT = ("id_per_w", "gm_id", "ft_hz", "cgg_per_w", "cgs_per_w", "cgd_per_w", "cdb_per_w",
       "gds_id", "vgs", "vth", "vdsat")
LOG = ("id_per_w", "ft_hz")


class Curve:
    """One (length, |Vds|) curve cut to the strong-inversion side of the gm/ID peak."""

    def __init__(self, cols):
        # walk down from the highest |Vgs| while gm/ID keeps rising: that run is
        # the strong-inversion side, and its first point the (last) gm/ID peak
        # (the pfet model has a second, weak-inversion hump below it)
        g = cols["gm_id"]
        k = g.size - 1
        while k > 0 and g[k - 1] > g[k]:
            k -= 1
        self.c = {n: v[k:] for n, v in cols.items()}
        self.gmax = float(self.c["gm_id"][0])
        self.gmin = float(self.c["gm_id"][-1])
        self.imin = float(self.c["id_per_w"][0])
        self.imax = float(self.c["id_per_w"][-1])

    def vgs_at(self, gm_id):
        if not (self.gmin <= gm_id <= self.gmax):
            raise ValueError(f"gm/ID {gm_id:g} outside {self.gmin:.3g} to {self.gmax:.3g}")
        return float(np.interp(gm_id, self.c["gm_id"][::-1], self.c["vgs"][::-1]))

    def vgs_at_density(self, id_per_w):
        if not (self.imin <= id_per_w <= self.imax):
            raise ValueError(f"current {id_per_w * 1e6:.4g} uA/um outside {self.imin * 1e6:.3g} to "
                             f"{self.imax * 1e6:.3g} (the strong-inversion side)")
        return float(np.interp(math.log(id_per_w), np.log(self.c["id_per_w"]), self.c["vgs"]))

    def at_vgs(self, vgs):
        x = self.c["vgs"]
        r = {}
        for n in OUT:
            y = self.c[n]
            r[n] = float(np.exp(np.interp(vgs, x, np.log(y)))) if n in LOG else float(np.interp(vgs, x, y))
        r["vgs"] = vgs
        return r


class Table:
    def __init__(self, path, wf):
        self.path = path
        self.wf = wf
        with open(path) as f:
            lines = [ln for ln in f if not ln.startswith("#")]
        rows = list(csv.DictReader(lines))
        if not rows:
            raise ValueError(f"{path}: empty table")
        keys = sorted({(float(r["l_um"]), float(r["vds"])) for r in rows})
        self.curves = {}
        for key in keys:
            sel = [r for r in rows if (float(r["l_um"]), float(r["vds"])) == key]
            cols = {}
            for n in sel[0]:
                if n in ("l_um", "vds"):
                    continue
                name, k = UNITS.get(n, (n, 1.0))
                cols[name] = k * np.array([float(r[n]) for r in sel])
            o = np.argsort(cols["vgs"])
            self.curves[key] = Curve({n: v[o] for n, v in cols.items()})
        self.lengths = sorted({k[0] for k in keys})
        self.vds_list = sorted({k[1] for k in keys})

    def _bracket(self, x, grid, what):
        if x < grid[0] - 1e-9 or x > grid[-1] + 1e-9:
            raise ValueError(f"{what} {x:g} outside the table ({grid[0]:g} to {grid[-1]:g})")
        for g in grid:
            if abs(x - g) < 1e-9:
                return [(g, 1.0)]
        hi = next(i for i, g in enumerate(grid) if g > x)
        return grid[hi - 1], grid[hi]

    def _weights(self, l_um, vds):
        b = self._bracket(l_um, self.lengths, "L")
        if len(b) == 2:
            a, c = b
            t = (1 / l_um - 1 / a) / (1 / c - 1 / a)
            b = [(a, 1 - t), (c, t)]
        v = self._bracket(vds, self.vds_list, "Vds")
        if len(v) == 2:
            a, c = v
            t = (vds - a) / (c - a)
            v = [(a, 1 - t), (c, t)]
        return [((lk, vk), wl * wv) for lk, wl in b for vk, wv in v]

    @staticmethod
    def _mix(parts):
        r = {}
        for n in OUT:
            if n in LOG:
                r[n] = math.exp(sum(w * math.log(p[n]) for w, p in parts))
            else:
                r[n] = sum(w * p[n] for w, p in parts)
        return r

    def at(self, l_um, gm_id, vds=0.9):
        """Per-um values at one gm/ID: dict of OUT (A/um, Hz, F/um, 1/V, V)."""
        parts = []
        for key, w in self._weights(l_um, vds):
            c = self.curves[key]
            parts.append((w, c.at_vgs(c.vgs_at(gm_id))))
        r = self._mix(parts)
        r["gm_id"] = gm_id
        return r

    def at_density(self, l_um, id_per_w, vds=0.9):
        """Per-um values at one current per um of width (A/um): dict of OUT."""
        parts = []
        for key, w in self._weights(l_um, vds):
            c = self.curves[key]
            parts.append((w, c.at_vgs(c.vgs_at_density(id_per_w))))
        r = self._mix(parts)
        r["id_per_w"] = id_per_w
        return r

    def range(self, l_um, vds=0.9):
        """(lowest, highest) gm/ID usable at a table length and |Vds|."""
        c = self.curves[(l_um, vds)]
        return c.gmin, c.gmax


_cache = {}


def _path(device, corner, wf):
    return os.path.join(HERE, f"{device}_w{wf:g}_{corner}.csv")


def widths(device, corner="tt_27"):
    """Finger widths (um) tabulated for a device and corner."""
    out = []
    for p in glob.glob(os.path.join(HERE, f"{device}_w*_{corner}.csv")):
        m = re.fullmatch(rf"{re.escape(device)}_w([0-9.]+)_{re.escape(corner)}\.csv", os.path.basename(p))
        if m:
            out.append(float(m.group(1)))
    return sorted(out)


def table(device, corner, wf):
    """device 'nfet_01v8' or 'pfet_01v8'; corner 'tt_27', 'ss_m40', 'ss_105', 'ff_m40'; wf the
    finger width (um), one of widths(device, corner)."""
    path = _path(device, corner, wf)
    if path not in _cache:
        if not os.path.exists(path):
            have = ", ".join(f"{w:g}" for w in widths(device, corner)) or "none"
            raise ValueError(f"no table for {device} {corner} at {wf:g} um fingers (tabulated: {have}); "
                             "add the width to FINGERS in tools/gmid/sweep.py and run it")
        _cache[path] = Table(path, wf)
    return _cache[path]


def size(device, l_um, gm_id, id_a, vds=0.9, corner="tt_27", *, wf_um, fingers=None):
    """Fingers of wf_um and the small-signal figures of a device carrying id_a at gm_id.

    fingers_exact is the table's count, fingers the rounded one (or the count given) and w_um the
    width it gives; the figures (gm, gds, capacitances, ft, Vgs, Vth, Vdsat) are those of the
    device of `fingers` fingers at id_a. cdb is for fingers inside a long row (drain on every other
    stripe); a device of few or an odd number of fingers has up to twice the drain junction."""
    t = table(device, corner, wf_um)
    p = t.at(l_um, gm_id, vds)
    n_exact = id_a / (p["id_per_w"] * wf_um)
    n = max(1, int(round(n_exact))) if fingers is None else int(fingers)
    w = n * wf_um
    q = t.at_density(l_um, id_a / w, vds)
    return dict(wf_um=wf_um, fingers_exact=n_exact, fingers=n, w_um=w, w_exact_um=n_exact * wf_um,
                l_um=l_um, id=id_a, gm_id_asked=gm_id, gm_id=q["gm_id"], gm=q["gm_id"] * id_a,
                gds=q["gds_id"] * id_a, cgg=q["cgg_per_w"] * w, cgs=q["cgs_per_w"] * w,
                cgd=q["cgd_per_w"] * w, cdb=q["cdb_per_w"] * w, ft_hz=q["ft_hz"],
                vgs=q["vgs"], vth=q["vth"], vdsat=q["vdsat"], id_per_w=q["id_per_w"])


if __name__ == "__main__":
    import sys
    if len(sys.argv) < 6:
        print("usage: lookup.py DEVICE L_UM GM_ID ID_A WF_UM [VDS] [CORNER]", file=sys.stderr)
        sys.exit(2)
    d, l, g, i, wf = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4]), float(sys.argv[5])
    v = float(sys.argv[6]) if len(sys.argv) > 6 else 0.9
    c = sys.argv[7] if len(sys.argv) > 7 else "tt_27"
    for k, x in size(d, l, g, i, v, c, wf_um=wf).items():
        print(f"{k:12s} {x:.4g}")
