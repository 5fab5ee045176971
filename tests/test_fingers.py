"""The finger form that the project writes on every multi-finger kit MOSFET.

One nfet_01v8 of 8 fingers of 5 um, L = 0.15 um, at Vgs 0.75 V, Vds 0.6 V, tt 27 C, written
  (a) as 8 single-finger instances, each with the averaged junctions of tools/junctions.py,
  (b) as one instance w=5 nf=1 m=8 mult=8 with the same junctions,
  (c) in the old form, one instance w=40 nf=8 with the drawn device's total junctions.
(a) and (b) agree within 0.1 %. With ngspice's default behaviour (no 'hs' in ngbehavior) the kit's
model bin of (c) is chosen by its total width, 40 um, not by its 5 um fingers: its current differs
from (a) by more than 5 %. With ngbehavior=hsa (as tools/gmid/sweep.py's decks set it) the bin
follows w/nf, and (c) agrees with (a) at tt.
Models: the kit's continuous files and tt corner file, included as tools/gmid/sweep.py does.
"""
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "gmid"))
sys.path.insert(0, str(ROOT / "tools"))

import junctions  # noqa: E402
import sweep      # noqa: E402

WF, NF, L, VGS, VDS = 5, 8, 0.15, 0.75, 0.6
CELL = "sky130_fd_pr__nfet_01v8"


def _deck():
    f = junctions.finger(WF, NF)
    jf = f"ad={f['ad']:.6g} as={f['as_']:.6g} pd={f['pd']:.6g} ps={f['ps']:.6g}"
    jt = f"ad={f['ad'] * NF:.6g} as={f['as_'] * NF:.6g} pd={f['pd'] * NF:.6g} ps={f['ps'] * NF:.6g}"
    lines = ["* finger forms of one 8 x 5 um nfet_01v8", ".option scale=1e-6"]
    lines += sweep.model_lines("tt_27")
    lines += [".temp 27", f"vg g 0 dc {VGS}",
              f"vda da 0 dc {VDS}", f"vdb db 0 dc {VDS}", f"vdc dc 0 dc {VDS}"]
    lines += [f"xa{k} da g 0 0 {CELL} w={WF} l={L} nf=1 {jf}" for k in range(NF)]
    lines += [f"xb db g 0 0 {CELL} w={WF} l={L} nf=1 m={NF} mult={NF} {jf}",
              f"xc dc g 0 0 {CELL} w={WF * NF} l={L} nf={NF} {jt}",
              ".control", "op", "let ia = -i(vda)", "let ib = -i(vdb)", "let ic = -i(vdc)",
              "print ia ib ic > id.txt", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _currents(tmp_path, init):
    """Drain currents (A) of the three forms, from one ngspice run."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not on PATH"
    (tmp_path / ".spiceinit").write_text(init)
    (tmp_path / "f.sp").write_text(_deck())
    r = subprocess.run([ngspice, "-b", "f.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, (r.stdout + r.stderr)[-3000:]
    out = tmp_path / "id.txt"
    assert out.exists(), "ngspice wrote no id.txt:\n" + (r.stdout + r.stderr)[-3000:]
    vals = [float(ln.split("=")[1]) for ln in out.read_text().splitlines() if "=" in ln]
    assert len(vals) == 3, out.read_text()
    assert all(v > 1e-6 for v in vals), vals
    return vals


def test_finger_form_default_behaviour(tmp_path):
    ia, ib, ic = _currents(tmp_path, "set num_threads=1\nset ng_nomodcheck\n")
    msg = f"(a) 8 x 1 finger {ia * 1e6:.2f} uA, (b) m=8 {ib * 1e6:.2f} uA, (c) w=40 nf=8 {ic * 1e6:.2f} uA"
    print(msg)
    assert abs(ib / ia - 1) < 1e-3, msg
    assert abs(ic / ia - 1) > 0.05, msg


def test_finger_form_hsa_behaviour(tmp_path):
    ia, ib, ic = _currents(tmp_path, "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    msg = f"(a) 8 x 1 finger {ia * 1e6:.2f} uA, (b) m=8 {ib * 1e6:.2f} uA, (c) w=40 nf=8 {ic * 1e6:.2f} uA"
    print(msg)
    assert abs(ib / ia - 1) < 1e-3, msg
    assert abs(ic / ia - 1) < 1e-3, msg
