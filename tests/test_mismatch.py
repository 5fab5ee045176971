"""==== test_mismatch =======================================================================================
Which leaves the mismatch draws, from two expanded listings (model.mismatch): the sigma of each drawn
parameter on the stored listings' excerpt, the blocks they sit in, and the refusals: listings of other
elements, a drawn parameter that the model does not know, a moved model card that no element names,
nothing drawn, a garbled card, a header with no or two mismatch switches.
"""
import pytest

from model.blocks import ModelError
from model.mismatch import drawn, parse_listing, plus_one_sigma_header


@pytest.fixture
def pair(cases):
    return (cases / "listing_nom.txt").read_text(), (cases / "listing_plus1.txt").read_text()


def by_name(leaves):
    return {d.name: d for d in leaves}


def test_parse_reads_nodes_models_and_numbers(pair):
    el, mod = parse_listing(pair[0])
    m = el["m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8"]
    assert m.nodes == ("xdut.sp", "xdut.gp", "xdut.xcore.ta", "vss")
    assert m.model == "xdut.xcore.x0:nshort_model"
    assert m.params["delvto"] == 0.0 and m.params["m"] == 40.0
    r = el["r.xdut.xcomb.xra1.x0.rbody"]
    assert r.nodes == ("xdut.xcomb.xra1.x0.rb", "xdut.ifp")
    assert mod["xdut.xcomb.xra1.x0:rbody_model"]["rsh"] == 325.0
    assert el["c.xdut.xcomb.xcifp.c1"].params["c"] == pytest.approx(8.12045e-13)


def test_drawn_leaves_and_their_sigma(pair):
    got = by_name(drawn(*pair))
    assert set(got) == {"m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8", "m.xdut.xcore.x8.msky130_fd_pr__pfet_01v8",
                        "r.xdut.xcomb.xra1.x0.rhead", "r.xdut.xcomb.xra1.x0.rbody", "c.xdut.xcomb.xcifp.c1",
                        "c.xdut.xcdec1.c1"}
    # a threshold in volts (3.356 mV um x 1.545 / sqrt(0.75 x 40 um^2) = 0.946 mV), the rest relative
    assert got["m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8"].sigma == pytest.approx(0.9463e-3, rel=1e-4)
    assert got["m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8"].param == "delvto"
    assert got["r.xdut.xcomb.xra1.x0.rhead"].sigma == pytest.approx(0.05306, rel=1e-3)
    assert got["r.xdut.xcomb.xra1.x0.rbody"].sigma == pytest.approx(0.003832, rel=1e-3)
    assert got["c.xdut.xcomb.xcifp.c1"].sigma == pytest.approx(2.333e-4, rel=1e-3)
    assert got["r.xdut.xcomb.xra1.x0.rbody"].nominal == 325.0


def test_sigma_is_the_same_whichever_listing_is_taken_as_nominal(pair):
    """A draw of -1 sigma reads the same sigma: the sign of a draw does not enter."""
    a = by_name(drawn(*pair))
    b = by_name(drawn(pair[1], pair[0]))
    for name in a:
        assert b[name].sigma == pytest.approx(a[name].sigma, rel=0.06)
        assert b[name].sigma > 0


def test_blocks(pair):
    got = by_name(drawn(*pair))
    assert got["m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8"].block == "core"
    assert got["r.xdut.xcomb.xra1.x0.rbody"].block == "comb"
    assert got["c.xdut.xcomb.xcifp.c1"].block == "comb"
    assert got["c.xdut.xcdec1.c1"].block == "top"


def test_listings_of_other_elements_are_refused(pair):
    nom, plus = pair
    cut = "\n".join(ln for ln in plus.splitlines() if "xcdec1" not in ln)
    with pytest.raises(ModelError, match="other elements"):
        drawn(nom, cut)


def test_a_drawn_parameter_the_model_does_not_know_is_refused(pair):
    nom, plus = pair
    # the transconductor's width moves as well as its threshold
    bad = plus.replace("w=    5.000000000000000e+00     nf", "w=    5.100000000000000e+00     nf")
    with pytest.raises(ModelError, match="the model knows only delvto"):
        drawn(nom, bad)
    # a plain resistor's value is not a model card: a drawn r parameter other than rsh
    bad = plus.replace("rhead_model w=   1.564800000000000e+00", "rhead_model w=   1.600000000000000e+00")
    with pytest.raises(ModelError):
        drawn(nom, bad)


def test_a_moved_model_card_that_no_element_names_is_refused(pair):
    nom, plus = pair
    bad = plus.replace("vth0=0.497680789006495", "vth0=0.499680789006495")
    with pytest.raises(ModelError, match="no element names it"):
        drawn(nom, bad)


def test_nothing_drawn_is_refused(pair):
    with pytest.raises(ModelError, match="drew nothing"):
        drawn(pair[0], pair[0])


def test_garbled_or_empty_listing_is_refused(pair):
    with pytest.raises(ModelError):
        parse_listing("  12 : m.xdut.x1 a b vss\n")        # a MOS with three nodes
    with pytest.raises(ModelError):
        parse_listing("ngspice stopped\n")
    with pytest.raises(ModelError):
        drawn("", pair[1])


def test_plus_one_sigma_header():
    hdr = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include models.spice\n"
    out = plus_one_sigma_header(hdr)
    assert ".param MC_MM_SWITCH=1" in out and "MC_MM_SWITCH=0" not in out
    assert ".param MC_PR_SWITCH=0" in out
    assert ".func agauss(nom, avar, sig) {nom + avar / sig}" in out
    with pytest.raises(ModelError):
        plus_one_sigma_header(".include models.spice\n")
    with pytest.raises(ModelError):
        plus_one_sigma_header(hdr + hdr)
