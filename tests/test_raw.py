"""meas.raw on files that ngspice wrote (tests/cases/rc.spice) and on damaged copies."""

import numpy as np
import pytest

from meas import RawError, read_raw, read_raw_all

R, C = 1e3, 1e-12          # the fixture's low-pass


def _binary_offset(buf: bytes) -> int:
    return buf.index(b"Binary:\n") + len(b"Binary:\n")


def test_binary_transient(cases):
    raw = read_raw(cases / "rc_tran.raw")
    assert raw.plotname == "Transient Analysis"
    assert raw.names == ["time", "v(in)", "v(out)", "i(v1)"]
    assert raw.npoints == 69 and not raw.is_complex
    t, vin, vout, i = raw["time"], raw["v(in)"], raw["V(OUT)"], raw["i(v1)"]
    assert t[0] == 0 and abs(t[-1] - 12e-9) < 1e-18 and np.all(np.diff(t) > 0)
    assert vin.min() == 0 and abs(vin.max() - 1) < 1e-12
    # source current flows out of its + node: i(v1) = -(vin - vout) / R; a swapped
    # column or sign would leave a residual of the order of 1 mA
    assert np.max(np.abs(i + (vin - vout) / R)) < 1e-12
    assert np.max(np.abs(vin - vout)) > 0.3    # the pair really differs


def test_ascii_equals_binary(cases):
    b = read_raw(cases / "rc_tran.raw")
    a = read_raw(cases / "rc_tran_ascii.raw")
    assert a.names == b.names
    for name in b.names:
        assert np.allclose(a[name], b[name], rtol=1e-13, atol=1e-25)


def test_complex_ac(cases):
    raw = read_raw(cases / "rc_ac.raw")
    assert raw.plotname == "AC Analysis" and raw.is_complex
    f = raw["frequency"]
    assert f.dtype == float and abs(f[0] - 1e7) < 1e-3 and abs(f[-1] - 1e11) < 1
    h = 1 / (1 + 2j * np.pi * f * R * C)
    assert np.max(np.abs(raw["v(out)"] - h)) < 1e-9
    assert np.max(np.abs(raw["i(v1)"] + (1 - h) / R)) < 1e-12
    # the pole really is in range, so a lost imaginary part would show
    assert np.max(np.abs(raw["v(out)"].imag)) > 0.4


def test_several_plots(cases):
    plots = read_raw_all(cases / "rc_multi.raw")
    assert [p.plotname for p in plots] == ["Transient Analysis", "AC Analysis",
                                            "Transient Analysis"]
    first = read_raw(cases / "rc_multi.raw")
    assert first.plotname == "Transient Analysis" and first.npoints == 69
    assert np.allclose(plots[2]["v(out)"], plots[0]["v(out)"], rtol=1e-13, atol=1e-25)
    assert np.allclose(plots[1]["v(out)"], read_raw(cases / "rc_ac.raw")["v(out)"])


def test_missing_vector_names_the_available(cases):
    raw = read_raw(cases / "rc_tran.raw")
    with pytest.raises(KeyError, match=r"v\(out\)"):
        raw["v(outp)"]


def test_empty_file(tmp_path):
    p = tmp_path / "empty.raw"
    p.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(p)
    p.write_bytes(b"\n \n")
    with pytest.raises(RawError, match="empty"):
        read_raw(p)


@pytest.mark.parametrize("cut", [1, 8, 100, 1000])
def test_truncated_binary(cases, tmp_path, cut):
    buf = (cases / "rc_tran.raw").read_bytes()
    p = tmp_path / "cut.raw"
    p.write_bytes(buf[:-cut])
    with pytest.raises(RawError, match="truncated"):
        read_raw(p)


def test_truncated_in_header(cases, tmp_path):
    buf = (cases / "rc_tran.raw").read_bytes()
    p = tmp_path / "cut.raw"
    p.write_bytes(buf[:_binary_offset(buf) - 30])
    with pytest.raises(RawError):
        read_raw(p)


def test_truncated_ascii(cases, tmp_path):
    text = (cases / "rc_tran_ascii.raw").read_text()
    p = tmp_path / "cut.raw"
    p.write_text(text[: len(text) - 200])
    with pytest.raises(RawError, match="truncated"):
        read_raw(p)


def test_truncated_later_plot(cases, tmp_path):
    """A cut in the second plot fails even when only the first plot is asked for."""
    buf = (cases / "rc_multi.raw").read_bytes()
    second = buf.index(b"Title:", 10)
    p = tmp_path / "cut.raw"
    p.write_bytes(buf[: second + 700])
    with pytest.raises(RawError):
        read_raw(p)


def test_trailing_bytes(cases, tmp_path):
    buf = (cases / "rc_tran.raw").read_bytes()
    p = tmp_path / "long.raw"
    p.write_bytes(buf + b"\x00" * 16)
    with pytest.raises(RawError):
        read_raw(p)


@pytest.mark.parametrize("old,new,match", [
    (b"No. Points: 69", b"No. Points: 6g9", "no. points"),
    (b"Flags: real\n", b"", "missing"),
    (b"Plotname:", b"Plotnme:", "unknown header"),
    (b"Flags: real", b"Flags: float", "Flags"),
    (b"\t2\tv(out)", b"\t7\tv(out)", "variable line"),
    (b"Date:", b"D\xfbte:", "garbled"),
])
def test_garbled_header(cases, tmp_path, old, new, match):
    buf = (cases / "rc_tran.raw").read_bytes()
    assert old in buf
    p = tmp_path / "bad.raw"
    p.write_bytes(buf.replace(old, new, 1))
    with pytest.raises(RawError, match=match):
        read_raw(p)


def _patch_time(buf: bytes, k: int, value: float) -> bytes:
    off = _binary_offset(buf) + k * 4 * 8           # 4 vectors of float64 a point
    return buf[:off] + np.float64(value).tobytes() + buf[off + 8:]


def test_nan_time(cases, tmp_path):
    buf = (cases / "rc_tran.raw").read_bytes()
    p = tmp_path / "nan.raw"
    p.write_bytes(_patch_time(buf, 10, np.nan))
    with pytest.raises(RawError, match="non-finite"):
        read_raw(p)


def test_nan_in_data(cases, tmp_path):
    buf = (cases / "rc_tran.raw").read_bytes()
    off = _binary_offset(buf) + (20 * 4 + 2) * 8     # v(out) of point 20
    p = tmp_path / "nan.raw"
    p.write_bytes(buf[:off] + np.float64(np.inf).tobytes() + buf[off + 8:])
    with pytest.raises(RawError, match=r"v\(out\)"):
        read_raw(p)


def test_time_not_monotonic(cases, tmp_path):
    buf = (cases / "rc_tran.raw").read_bytes()
    t = read_raw(cases / "rc_tran.raw")["time"]
    p = tmp_path / "back.raw"
    p.write_bytes(_patch_time(buf, 30, t[28]))      # point 30 steps back before point 29
    with pytest.raises(RawError, match="strictly increasing"):
        read_raw(p)
