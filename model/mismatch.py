"""==== model.mismatch =====================================================================================
Which devices the mismatch samples draw, and by how much: from two expanded listings of the same deck
(ngspice `listing e`), one with the kit's mismatch off and one with it on and every draw of the kit's
AGAUSS at +1 (the header's MC_MM_SWITCH at 1 and agauss(nom, var, sig) = nom + var / sig). A parameter
that differs between the two is drawn, and the difference is its sigma, as the kit's own expressions give
it at that corner. What is drawn is taken from the netlist simulated, so a new device is picked up with
no change here; a drawn parameter whose effect the model does not know raises ModelError.

  MOS        delvto, sigma in V
  resistor   rsh of its model, sigma relative (each of the kit's head and body leaves is its own draw)
  capacitor  c, sigma relative
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass

from .blocks import ModelError

_CARD = re.compile(r"^\s*\d+\s*:\s*(\S.*?)\s*$")
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
REL_TOL = 1e-9           # a parameter differs when the two listings' values differ by more than this share

# the parameter that a leaf's draw moves, by element kind, and whether its sigma is relative
DRAWN = {"m": ("delvto", False), "r": ("rsh", True), "c": ("c", True)}
NODES = {"m": 4, "r": 2, "c": 2}


@dataclass(frozen=True)
class Card:
    name: str              # element name as ngspice expands it (m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8)
    nodes: tuple           # expanded node names
    model: str             # model name, or "" for an element with none
    params: dict           # name -> float, the numeric parameters


@dataclass(frozen=True)
class Drawn:
    name: str              # the leaf element
    kind: str              # "m", "r" or "c"
    nodes: tuple           # its nodes (MOS: d g s b)
    param: str             # the parameter the draw moves (delvto, rsh, c)
    nominal: float         # its value with the mismatch off
    sigma: float           # one sigma: V for delvto, a share of the value for rsh and c

    @property
    def block(self) -> str:
        """The listed block that holds the leaf (core, comb, bias, buf: the instance under xdut with the kit
        device's own levels below it), or top for nova_merge's own."""
        parts = self.name.split(".")
        after = parts[2:] if len(parts) > 2 and parts[1] == "xdut" else []
        return after[0][1:] if len(after) >= 3 else "top"


def _params(words, what) -> tuple[dict, list]:
    """name=value pairs (numbers only) and the words before the first one."""
    params, head = {}, []
    for w in words:
        if "=" in w:
            k, _, v = w.partition("=")
            if not k:
                raise ModelError(f"{what}: garbled parameter {w!r}")
            if _NUMBER.match(v):
                params[k.lower()] = float(v)
        elif params:
            continue                     # a flag after the parameters
        else:
            head.append(w)
    return params, head


def parse_listing(text: str) -> tuple[dict, dict]:
    """Elements and models of an expanded listing: ({name: Card}, {model name: params})."""
    elements, models = {}, {}
    for line in text.splitlines():
        m = _CARD.match(line)
        if not m:
            continue
        card = re.sub(r"=\s+", "=", m.group(1))
        words = card.split()
        if words[0].lower() == ".model":
            if len(words) < 3:
                raise ModelError(f"listing: garbled model card {card[:80]!r}")
            models[words[1].lower()] = _params(words[3:], words[1])[0]
            continue
        if words[0].startswith("."):
            continue                         # other control cards (.option, .temp, ...)
        name = words[0].lower()
        kind = name[0]
        params, head = _params(words[1:], name)
        if kind in NODES:
            n = NODES[kind]
            if len(head) < n:
                raise ModelError(f"listing: {name} has {len(head)} nodes, expected {n}")
            model = head[n] if len(head) > n else ""
            elements[name] = Card(name, tuple(x.lower() for x in head[:n]), model.lower(), params)
        else:
            elements[name] = Card(name, tuple(x.lower() for x in head), "", params)
    if not elements:
        raise ModelError("listing: no element cards")
    return elements, models


def _differs(a: float, b: float) -> bool:
    return abs(a - b) > REL_TOL * max(abs(a), abs(b), 1e-30)


def drawn(nominal: str, plus: str) -> list[Drawn]:
    """The leaves that the mismatch draws, from the listing with the mismatch off (nominal) and the one with
    every draw at +1 sigma (plus). ModelError when the two list other elements, or when a drawn parameter
    is one whose effect the model does not know."""
    el0, mod0 = parse_listing(nominal)
    el1, mod1 = parse_listing(plus)
    if set(el0) != set(el1):
        diff = sorted(set(el0) ^ set(el1))[:5]
        raise ModelError(f"the two listings hold other elements: {diff}")
    out = []
    for name, c0 in el0.items():
        c1 = el1[name]
        moved = {k for k in c0.params if k in c1.params and _differs(c0.params[k], c1.params[k])}
        m0, m1 = mod0.get(c0.model, {}), mod1.get(c1.model, {})
        moved_model = {k for k in m0 if k in m1 and _differs(m0[k], m1[k])}
        if not moved and not moved_model:
            continue
        kind = name[0]
        if kind not in DRAWN:
            raise ModelError(f"{name}: a drawn element of a kind the model does not know ({sorted(moved | moved_model)})")
        param, relative = DRAWN[kind]
        where = moved_model if kind == "r" else moved
        other = (moved | moved_model) - {param}
        if other or where != {param}:
            raise ModelError(f"{name}: drawn parameters {sorted(moved | moved_model)}, the model knows only {param}")
        v0 = (m0 if kind == "r" else c0.params)[param]
        v1 = (m1 if kind == "r" else c1.params)[param]
        sigma = (v1 - v0) / v0 if relative else v1 - v0
        if not math.isfinite(sigma) or (relative and v0 == 0):
            raise ModelError(f"{name}: sigma of {param} not a number ({v0!r}, {v1!r})")
        out.append(Drawn(name, kind, c0.nodes, param, v0, abs(sigma)))
    # a model card that moved but that no element's own card names (a binned MOS model, say) is a draw that
    # the model does not count: refuse it
    named = {c.model for c in el0.values()}
    for mname, p0 in mod0.items():
        p1 = mod1.get(mname, {})
        if mname not in named and any(k in p1 and _differs(v, p1[k]) for k, v in p0.items()):
            raise ModelError(f"model {mname} moves with the mismatch, but no element names it")
    if not out:
        raise ModelError("no element moves with the mismatch: the +1 sigma listing drew nothing")
    return out


def plus_one_sigma_header(header_text: str) -> str:
    """The run's header with the kit's mismatch on and every AGAUSS draw at +1 sigma."""
    lines = header_text.splitlines()
    k = [i for i, ln in enumerate(lines) if re.fullmatch(r"\s*\.param\s+MC_MM_SWITCH\s*=\s*0\s*", ln, re.I)]
    if len(k) != 1:
        raise ModelError(f"the header sets MC_MM_SWITCH=0 on {len(k)} lines, expected one")
    lines[k[0]] = ".param MC_MM_SWITCH=1"
    return "\n".join(lines + ["* every mismatch draw at +1 sigma", ".func agauss(nom, avar, sig) {nom + avar / sig}"]) + "\n"
