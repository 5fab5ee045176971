"""meas.raw: the reader of ngspice raw files (`write` in .control, or `ngspice -b -r`), both encodings
that ngspice writes, 'Binary:' and 'Values:'.
"""

from __future__ import annotations

import re

import numpy as np

from .errors import RawError

# Header keys ngspice writes (rawfile.c raw_write and outitf.c), lower case.
_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
         "dimensions", "command", "option", "variables", "binary", "values")
_REQUIRED = ("plotname", "flags", "no. variables", "no. points", "variables")
_INT = re.compile(r"^\s*(\d+)\s*$")


class Raw:
    """One plot of a raw file.

    `names` are the vector names in file order, lower-cased as ngspice writes them
    ('time', 'v(outp)', 'i(vsp)'); `raw['v(outp)']` returns the vector as a read-only
    numpy array (float64, or complex128 for a complex plot; a complex plot's scale is
    returned real when its imaginary part is zero, as ngspice writes it).
    """

    def __init__(self, plotname: str, title: str, flags: tuple[str, ...],
                 names: list[str], data: dict[str, np.ndarray]):
        self.plotname = plotname
        self.title = title
        self.flags = flags
        self.names = names
        self._data = data

    @property
    def npoints(self) -> int:
        """Number of points in the plot."""
        return len(self._data[self.names[0]])

    @property
    def scale(self) -> np.ndarray:
        """The plot's scale (its first vector: time, frequency, a swept source)."""
        return self._data[self.names[0]]

    @property
    def is_complex(self) -> bool:
        """True for a complex plot (ac, noise spectra written as complex)."""
        return "complex" in self.flags

    def __contains__(self, name: str) -> bool:
        return name.lower() in self._data

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self._data:
            raise KeyError(f"no vector {name!r} in plot {self.plotname!r}; "
                           f"available: {', '.join(self.names)}")
        return self._data[key]

    def __repr__(self) -> str:
        return f"Raw({self.plotname!r}, {self.npoints} points, {self.names})"


def read_raw_all(path) -> list[Raw]:
    """Read every plot of an ngspice raw file, in file order.

    Refuses, with RawError, anything it cannot read as written: an empty file, a header line it does
    not know, a missing or malformed header field, a point count the data does not hold (truncated),
    bytes after the last plot that are not a new plot, a non-finite value in any vector, and a
    transient whose time is not strictly increasing."""
    with open(path, "rb") as fh:
        buf = fh.read()
    if not buf.strip():
        raise RawError(f"{path}: empty raw file")
    plots = []
    pos = 0
    # several plots, one after the other, as ngspice appends them after `set appendwrite`; binary and
    # ascii plots may be mixed
    while pos < len(buf):
        if not buf[pos:].strip():      # trailing white space after the last plot
            break
        plot, pos = _read_plot(buf, pos, path, len(plots))
        plots.append(plot)
    return plots


def read_raw(path) -> Raw:
    """Read the first plot of an ngspice raw file (all plots are still checked)."""
    return read_raw_all(path)[0]


def _read_plot(buf: bytes, pos: int, path, index: int) -> tuple[Raw, int]:
    """Parse one plot starting at byte `pos`; return it and the position after it."""
    where = f"{path}: plot {index}"
    head: dict[str, str] = {}
    names: list[str] = []
    encoding = None
    while encoding is None:
        end = buf.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{where}: header ends without 'Binary:' or 'Values:' (truncated)")
        line = _text(buf[pos:end], where)
        pos = end + 1
        if not line.strip():
            raise RawError(f"{where}: blank line inside the header")
        key, sep, value = line.partition(":")
        key = key.strip().lower()
        if not sep or key not in _KEYS:
            raise RawError(f"{where}: unknown header line {line[:60]!r}")
        if key in ("binary", "values"):
            encoding = key
            if value.strip():
                raise RawError(f"{where}: text after {key!r}: {line[:60]!r}")
            break
        if key in ("command", "option"):
            continue
        if key in head:
            raise RawError(f"{where}: header field {key!r} given twice")
        head[key] = value.strip()
        if key == "variables":
            nvars = _count(head, "no. variables", where)
            for i in range(nvars):
                if i == 0 and value.strip():   # first variable on the 'Variables:' line
                    names.append(_variable(value, i, where))
                    continue
                end = buf.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{where}: variable list truncated")
                names.append(_variable(_text(buf[pos:end], where), i, where))
                pos = end + 1
    missing = [k for k in _REQUIRED if k not in head]
    if missing:
        raise RawError(f"{where}: missing header field(s): {', '.join(missing)}")
    if "plotname" in head and not head["plotname"]:
        raise RawError(f"{where}: empty Plotname")
    nvars = _count(head, "no. variables", where)
    npts = _count(head, "no. points", where)
    if nvars < 1 or npts < 1:
        raise RawError(f"{where}: {nvars} variables, {npts} points: nothing to read")
    if len(set(names)) != len(names):
        raise RawError(f"{where}: repeated vector names {names}")
    flags = tuple(head["flags"].lower().split())
    kinds = [f for f in flags if f in ("real", "complex")]
    if len(kinds) != 1 or any(f not in ("real", "complex", "padded") for f in flags):
        raise RawError(f"{where}: unsupported Flags {head['flags']!r} "
                       "(expected 'real' or 'complex', padded)")
    cplx = kinds[0] == "complex"

    # 'Binary:': little-endian float64, complex plots as (re, im) pairs for every vector including the
    # scale; 'Values:': ascii, complex values as 're,im'
    if encoding == "binary":
        width = 16 if cplx else 8
        nbytes = npts * nvars * width
        if len(buf) - pos < nbytes:
            raise RawError(f"{where}: header says {npts} points x {nvars} vectors "
                           f"({nbytes} bytes), file holds {len(buf) - pos} (truncated)")
        arr = np.frombuffer(buf, dtype="<f8", count=nbytes // 8, offset=pos)
        pos += nbytes
        arr = arr.reshape(npts, nvars, 2) if cplx else arr.reshape(npts, nvars)
    else:
        arr, pos = _ascii_values(buf, pos, npts, nvars, cplx, where)
    if cplx:
        arr = arr[..., 0] + 1j * arr[..., 1]
    if not np.all(np.isfinite(arr)):
        bad = [names[j] for j in range(nvars) if not np.all(np.isfinite(arr[:, j]))]
        raise RawError(f"{where}: non-finite values in {', '.join(bad)}")

    data = {}
    for j, name in enumerate(names):
        col = np.array(arr[:, j])
        if j == 0 and cplx and not np.any(col.imag):
            col = col.real.copy()
        col.setflags(write=False)
        data[name] = col
    if names[0] == "time":
        dt = np.diff(data["time"])
        if np.any(dt <= 0):
            k = int(np.argmax(dt <= 0))
            raise RawError(f"{where}: time not strictly increasing at point {k + 1} "
                           f"({data['time'][k]:.6g} -> {data['time'][k + 1]:.6g})")
    return Raw(head["plotname"], head.get("title", ""), flags, names, data), pos


def _text(line: bytes, where: str) -> str:
    """Decode one header line; a line that is not printable text is a garbled header."""
    try:
        text = line.decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{where}: non-text bytes in the header (garbled)") from None
    text = text.rstrip("\r")
    if any(not c.isprintable() and c != "\t" for c in text):
        raise RawError(f"{where}: control characters in the header (garbled)")
    return text


def _count(head: dict[str, str], key: str, where: str) -> int:
    """An integer header field."""
    m = _INT.match(head.get(key, ""))
    if not m:
        raise RawError(f"{where}: bad or missing {key!r} field: {head.get(key)!r}")
    return int(m.group(1))


def _variable(line: str, i: int, where: str) -> str:
    """Parse one variable line 'index name type [options]' and return the lower-case name."""
    tok = line.split()
    if len(tok) < 3 or not tok[0].isdigit() or int(tok[0]) != i:
        raise RawError(f"{where}: bad variable line {i}: {line[:60]!r}")
    return tok[1].lower()


def _ascii_values(buf: bytes, pos: int, npts: int, nvars: int, cplx: bool,
                  where: str) -> tuple[np.ndarray, int]:
    """Parse the 'Values:' section: per point its index, then one value per vector."""
    out = np.empty((npts, nvars, 2) if cplx else (npts, nvars))
    need = npts * (nvars + 1)
    tokens: list[str] = []
    while len(tokens) < need:
        end = buf.find(b"\n", pos)
        if end < 0:
            end = len(buf)
        if end <= pos and end == len(buf):
            break
        line = buf[pos:end].decode("ascii", errors="replace")
        if line.split() and line.split()[0].endswith(":"):
            break                      # next plot's header: this one is short
        tokens.extend(line.split())
        pos = end + 1
    if len(tokens) < need:
        raise RawError(f"{where}: header says {npts} points, ascii data holds "
                       f"{len(tokens) // (nvars + 1)} (truncated)")
    if len(tokens) > need:
        raise RawError(f"{where}: more ascii values than {npts} points x {nvars} vectors")
    for p in range(npts):
        row = tokens[p * (nvars + 1):(p + 1) * (nvars + 1)]
        if row[0] != str(p):
            raise RawError(f"{where}: point index {row[0]!r} where {p} was expected")
        for j, tok in enumerate(row[1:]):
            try:
                if cplx:
                    re_, im_ = tok.split(",")
                    out[p, j] = (float(re_), float(im_))
                else:
                    out[p, j] = float(tok)
            except ValueError:
                raise RawError(f"{where}: point {p}: bad value {tok!r}") from None
    return out, min(pos, len(buf))
