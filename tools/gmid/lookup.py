"""Read the gm/ID tables that tools/gmid/sweep.py writes.

    from lookup import table, size
    t = table("pfet_01v8", "tt_27")
    t.at(0.15, 10.0, vds=0.9)   # per-width values at gm/ID = 10 1/V
    size("pfet_01v8", 0.15, 10.0, 250e-6)   # width and capacitances for 0.25 mA

Each (length, |Vds|) curve is used on the strong-inversion side of its gm/ID
peak only, where gm/ID falls monotonically with |Vgs|: the run from |Vgs| =
1.8 V down to the first point where gm/ID stops rising (the pfet curves have
a second hump deeper in weak inversion, which is not used). A gm/ID is first turned
into |Vgs| on that curve (linear interpolation), then every column is
interpolated in |Vgs| (log-linear for the current and ft). A length between
two table lengths is interpolated linearly in 1/L between them, and a |Vds|
between 0.3 and 0.9 V linearly in Vds; anything outside the table, or a gm/ID
above the peak or below the value at |Vgs| = 1.8 V, raises ValueError.
"""

import csv
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

OUT = ("id_per_w", "ft_hz", "cgg_per_w", "cgs_per_w", "cgd_per_w", "cdb_per_w",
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

    def vgs_at(self, gm_id):
        if not (self.gmin <= gm_id <= self.gmax):
            raise ValueError(f"gm/ID {gm_id:g} outside {self.gmin:.3g} to {self.gmax:.3g}")
        return float(np.interp(gm_id, self.c["gm_id"][::-1], self.c["vgs"][::-1]))

    def at(self, gm_id):
        vgs = self.vgs_at(gm_id)
        x = self.c["vgs"]
        r = {}
        for n in OUT:
            y = self.c[n]
            if n in LOG:
                r[n] = float(np.exp(np.interp(vgs, x, np.log(y))))
            else:
                r[n] = float(np.interp(vgs, x, y))
        r["vgs"] = vgs
        return r


class Table:
    def __init__(self, path):
        self.path = path
        with open(path) as f:
            lines = [ln for ln in f if not ln.startswith("#")]
        rows = list(csv.DictReader(lines))
        if not rows:
            raise ValueError(f"{path}: empty table")
        keys = sorted({(float(r["l_um"]), float(r["vds"])) for r in rows})
        self.curves = {}
        for key in keys:
            sel = [r for r in rows if (float(r["l_um"]), float(r["vds"])) == key]
            cols = {n: np.array([float(r[n]) for r in sel]) for n in sel[0] if n not in ("l_um", "vds")}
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

    def _l_weights(self, l_um):
        b = self._bracket(l_um, self.lengths, "L")
        if len(b) == 1:
            return b
        a, c = b
        t = (1 / l_um - 1 / a) / (1 / c - 1 / a)
        return [(a, 1 - t), (c, t)]

    def _v_weights(self, vds):
        b = self._bracket(vds, self.vds_list, "Vds")
        if len(b) == 1:
            return b
        a, c = b
        t = (vds - a) / (c - a)
        return [(a, 1 - t), (c, t)]

    def at(self, l_um, gm_id, vds=0.9):
        """Per-width values at one gm/ID: dict of OUT (A/um, Hz, F/um, 1/V, V)."""
        parts = []
        for lk, wl in self._l_weights(l_um):
            for vk, wv in self._v_weights(vds):
                parts.append((wl * wv, self.curves[(lk, vk)].at(gm_id)))
        r = {}
        for n in OUT:
            if n in LOG:
                r[n] = math.exp(sum(w * math.log(p[n]) for w, p in parts))
            else:
                r[n] = sum(w * p[n] for w, p in parts)
        r["gm_id"] = gm_id
        return r

    def range(self, l_um, vds=0.9):
        """(lowest, highest) gm/ID usable at a table length and |Vds|."""
        c = self.curves[(l_um, vds)]
        return c.gmin, c.gmax


_cache = {}


def table(device, corner="tt_27"):
    """device 'nfet_01v8' or 'pfet_01v8'; corner 'tt_27', 'ss_m40', 'ss_105', 'ff_m40'."""
    path = os.path.join(HERE, f"{device}_{corner}.csv")
    if path not in _cache:
        if not os.path.exists(path):
            raise ValueError(f"no table {path}: run python3 tools/gmid/sweep.py")
        _cache[path] = Table(path)
    return _cache[path]


def size(device, l_um, gm_id, id_a, vds=0.9, corner="tt_27"):
    """Width (um) and small-signal figures of a device carrying id_a at gm_id."""
    p = table(device, corner).at(l_um, gm_id, vds)
    w = id_a / p["id_per_w"]
    return dict(w_um=w, l_um=l_um, id=id_a, gm_id=gm_id, gm=gm_id * id_a,
                gds=p["gds_id"] * id_a, cgg=p["cgg_per_w"] * w, cgs=p["cgs_per_w"] * w,
                cgd=p["cgd_per_w"] * w, cdb=p["cdb_per_w"] * w, ft_hz=p["ft_hz"],
                vgs=p["vgs"], vth=p["vth"], vdsat=p["vdsat"], id_per_w=p["id_per_w"])


if __name__ == "__main__":
    import sys
    if len(sys.argv) < 5:
        print("usage: lookup.py DEVICE L_UM GM_ID ID_A [VDS] [CORNER]", file=sys.stderr)
        sys.exit(2)
    d, l, g, i = sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4])
    v = float(sys.argv[5]) if len(sys.argv) > 5 else 0.9
    c = sys.argv[6] if len(sys.argv) > 6 else "tt_27"
    for k, x in size(d, l, g, i, v, c).items():
        print(f"{k:9s} {x:.4g}")
