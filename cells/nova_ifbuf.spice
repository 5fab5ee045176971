* ==== nova_ifbuf ==================================================================================
* the differential IF buffer of nova-merge: one AC-coupled pfet source follower a side, into 2 pF a side
* ==================================================================================================

* ifp ifn: ~3.9 kohm Thevenin ((R + RL) / 2 of the combiner), ~0.5 to 1 pF a node, DC ~vdd - 0.6 V; outp
* outn: DC ~|Vgs| of the follower (~1.1 V at tt); vbp: the gate-drain node of ONE diode-connected
* sky130_fd_pr__pfet_01v8 in nova_bias, W = 12 um, L = 1 um, nf = 1 (source and n-well at vdd), carrying
* 25 uA (the bias contract)
* pins: ifp (in) IF from the combiner; ifn (in) the other IF node; outp (out) buffered IF, for 2 pF; outn (out)
*   the other output; vbp (in) the current sources' gate bias from nova_bias; vdd (supply); vss (ground)
.subckt nova_ifbuf ifp ifn outp outn vbp vdd vss

* ---- AC coupling Cac
* Cac 28 x 28 um MIM: 1.58 pF (the kit's tt model, a scratch AC of the device alone), so that the divider
* Cac / (Cac + ~35 fF gate node) is ~0.98 (Design failures, records moved from the cells: nova_ifbuf);
* corner 1 / (2 pi Rg (Cac + Cgate)) ~0.33 MHz at tt, <= 1 MHz at every corner (R -18%, C -12% at ff -40 C)
* bottom plate (second terminal) on the ifp side: its ~20 fF lands on the IF node, which already holds
* ~0.6 pF and a ~3.9 kohm source (taken up in the combiner's C), instead of on the high-impedance gate
* node, where it would cost gain in the divider and let substrate noise in
XCacp gp ifp     sky130_fd_pr__cap_mim_m3_1     w=28 l=28
XCacn gn ifn     sky130_fd_pr__cap_mim_m3_1     w=28 l=28
* Rg: gate DC at 0 V; res_high_po 0.35 um, l = 300 um: 717 ohm heads + 996 ohm/um body = ~300 kohm (a
* serpentine), ~10 fF of poly-to-substrate split between its ends; its noise at 10 MHz is ~sqrt(4kTR) fc/f:
* 4.4 nV/rtHz at the output a side in .noise at tt (the 2.5 kohm source: 5.9); at a fixed corner it falls
* as sqrt(R), so a smaller Rg with a larger Cac trades noise for IF load
XRgp  gp vss vss sky130_fd_pr__res_high_po_0p35      l=300
XRgn  gn vss vss sky130_fd_pr__res_high_po_0p35      l=300

* ---- source followers
* body (n-well) tied to the source: no body effect, gain set by gm / (gm + gds + gds_cs)
* L = 0.35 um: the 0.15 um pfet has gds/gm ~0.13 (gain <= 0.89 alone); at 0.35 um gds/gm is ~0.016, at the
* cost of |Vgs| 1.11 V (tt) to 1.24 V (ss -40 C)
* sizes here and below from the gm/ID tables of tools/gmid (lookup.size, tt_27, |Vds| = 0.9 V unless stated)
* gm/ID = 10 at 0.25 mA: gm = 2.5 mS, follower pole gm / (2 pi 2.1 pF) ~190 MHz (-3 dB 140 to 180 MHz over
* the corners with the source-side load: a little under ~200 MHz, design description, Budgets: LO
* feedthrough, which adds LO attenuation and costs 0.2% of gain at 10 MHz); W = 80 um (3.1 uA/um),
* 8 fingers of 10 um; Cgs ~137 fF is bootstrapped, Cgd ~5.5 fF stays on the gate
* junctions as the current sources' below (N = m = 8): the drain (to vss) on the nd = 4 inner stripes, as
* its junction to the n-well (on the output) loads the output
XMsfp vss gp outp outp sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 m=8 mult=8 ad=1.45 as=1.812 pd=10.29 ps=12.86
XMsfn vss gn outn outn sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 m=8 mult=8 ad=1.45 as=1.812 pd=10.29 ps=12.86

* ---- current sources
* each 10 fingers of exactly the bias reference's device (one 12 um / 1 um finger, MPbuf in nova_bias),
* written w = 12, nf = 1, m = 10: 10 x 25 uA = 0.25 mA a side at tt (0.5 mA, 0.9 mW for the buffer at
* 1.8 V); the two sides are separate instances so that they draw their mismatch independently
* the reference runs at gm/ID ~7.8 (2.1 uA/um, |Vgs| ~1.25 V, Vdsat ~0.22 V at tt): low gm/ID for matching
* and a small noise current into the outputs, L = 1 um for output resistance, while the Vdsat still fits
* under vdd - |Vgs(follower)| at 1.62 V and -40 C (about 0.38 V there)
* |Vds| = vdd - |Vgs(follower)|: ~0.7 V at tt, ~0.38 V at 1.62 V -40 C (Vdsat ~0.2 V)
* junctions (tools/junctions.py): the average finger of a drawn device of N = m fingers of wf um, the
*   drain on the nd = int((N + 1) / 2) inner stripes, the source on ns = int((N + 2) / 2): ad = nd wf 0.29 / N,
*   as = ns wf 0.29 / N (um2), pd = 2 nd (wf + 0.29) / N, ps = 2 ns (wf + 0.29) / N (um); where one terminal
*   must carry the smaller diffusion (the inner stripes), it is named the drain: here the output, on the
*   nd = 5 inner stripes of N = 10
XMcsp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 m=10 mult=10 ad=1.74 as=2.088 pd=12.29 ps=14.75
XMcsn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 m=10 mult=10 ad=1.74 as=2.088 pd=12.29 ps=14.75

* ---- wire loads until drawn (estimates, as nova_merge says of its own)
* the ifp, ifn wires
Cwip ifp  vss 20f
Cwin ifn  vss 20f
* Cac's bottom plates on ifp, ifn (the kit's MIM model has none): 1% of 1.58 pF + 5 fF fringe
Cwbp ifp  vss 21f
Cwbn ifn  vss 21f
* the follower gates' wires
Cwgp gp   vss 20f
Cwgn gn   vss 20f
* each output: its wire 20 fF + the follower's n-well to substrate ~20 fF
Cwop outp vss 40f
Cwon outn vss 40f
* the vbp wire
Cwb  vbp  vss 20f

.ends nova_ifbuf
