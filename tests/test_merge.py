"""layout/merge.py: Magic's one-device-a-finger netlist into the schematic's finger form, on a written
netlist with a known answer: a device's fingers in both orientations with a shared diffusion's junction
lumped on one finger, a dummy, a device of another width on the same nets (not merged), a MIM and
capacitors kept as written."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

MAGIC = """\
* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20 as=0 ps=0 w=5 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 1.5e-15
C1 a b 2e-16
.ends cell
"""


def _merge():
    spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.merge


def _inst(lines, name):
    words = next(l for l in lines if l.split()[0] == name).split()
    return words[1:5], dict(w.split("=") for w in words[6:])


def test_fingers_merge_with_junctions_averaged():
    out, fingers, devices = _merge()(MAGIC.splitlines(True))
    assert (fingers, devices) == (5, 3)
    nets, p = _inst(out, "X0")
    assert nets == ["a", "g", "b", "vss"]
    assert (p["m"], p["mult"], p["nf"], p["w"], p["l"]) == ("3", "3", "1", "5", "0.15")
    # net a: 1.45 + 0 + 0.725 um2 over 3 fingers; net b: 0.725 + 0 + 1.45
    assert float(p["ad"]) == pytest.approx(2.175 / 3)
    assert float(p["as"]) == pytest.approx(2.175 / 3)
    assert float(p["pd"]) == pytest.approx(15.87 / 3)
    nets, p = _inst(out, "X3")                 # the dummy: its one net's junction over both sides
    assert nets == ["vss"] * 4 and p["m"] == "1"
    assert float(p["ad"]) == pytest.approx(1.45) and float(p["as"]) == pytest.approx(1.45)
    nets, p = _inst(out, "X4")                 # another width: not merged with X0
    assert p["m"] == "1" and p["w"] == "1"


def test_other_lines_kept():
    out, _, _ = _merge()(MAGIC.splitlines(True))
    for line in ("X5 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "C0 a vss 1.5e-15", "C1 a b 2e-16",
                 ".subckt cell a b g vss", ".ends cell"):
        assert line in out
    assert not any(l.split()[0] in ("X1", "X2") for l in out if l.strip())


def test_no_mosfet_fails():
    with pytest.raises(ValueError):
        _merge()([".subckt c a b\n", "C0 a b 1e-15\n", ".ends c\n"])


def test_finger_with_m_fails():
    with pytest.raises(ValueError):
        _merge()([".subckt c a b g\n", "X0 a g b b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2\n", ".ends c\n"])


def test_scaled_numbers_read():
    """Magic writes a perimeter over 1000 um with a scale suffix: 1.83938k is 1839.38."""
    mod_merge = _merge()
    lines = [".subckt c a g vss\n",
             "X0 a g vss vss sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=259.2 ps=1.83938k w=10 l=2\n",
             "X1 vss g a vss sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=10 l=2\n", ".ends c\n"]
    out, fingers, devices = mod_merge(lines)
    _, p = _inst(out, "X0")
    assert (fingers, devices) == (2, 1)
    assert float(p["ps"]) == pytest.approx(1839.38 / 2)      # vss: 1839.38 + 0 over 2 fingers
    assert float(p["pd"]) == pytest.approx(10.29 / 2)


@pytest.mark.parametrize("bad", ["ps=1.8x", "ps=", "ps=k"])
def test_garbled_number_fails(bad):
    with pytest.raises(ValueError):
        _merge()([".subckt c a g\n", f"X0 a g a a sky130_fd_pr__nfet_01v8 w=5 l=0.15 {bad}\n", ".ends c\n"])
