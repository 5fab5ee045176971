* ==== nova_quad ===================================================================================
* the two cross-coupled switching pairs of nova-merge and their four coupling capacitors; each pair
* oscillates on the shared tank tp/tn and commutates its own tail current
* ==================================================================================================

* pins: ta (in) cell A's tail, the transconductor's drain; tb (in) cell B's tail; tp (inout) tank node, switch
*   gates and Ccpl; tn (inout) the other tank node; da1 (out) drain of MA1; da2 (out) drain of MA2; db1 (out)
*   drain of MB1; db2 (out) drain of MB2 (each drain to its RL, bleed and combiner R); vss (ground) body
.subckt nova_quad ta tb tp tn da1 da2 db1 db2 vss

* ---- switches
* wiring (design description, Signal path), with s(t) = 1 while v(tn) > v(tp): DA1 and DB1 carry I s and
* I (1-s), so the LO cancels where the combiner joins them, while their RF parts add as g v (2s - 1)
* W = 100 um (20 x 5 um, L = 0.15 um) at ~0.42 mA each at balance (half a tail's ~0.83 mA at tt, nova_gm):
* ~4.2 uA/um, gm/ID ~17, gm ~7 mS a device (gm/ID tables of tools/gmid, nfet_01v8, tt 27 C, Vds 0.3 V); the
* two pairs give a differential negative conductance of ~7 mS against a tank loss of ~2 mS (3.5 x; design
* description, Budgets: start-up margin asks 2.5 x)
* moderate inversion keeps the switch Vgs low (headroom under vct) and lets a 0.4 V swing commutate fully;
* the two gates on a tank node (~0.27 pF) are part of the tank's fixed device capacitance
* junctions (tools/junctions.py): the average finger of a drawn device of N = m = 20 fingers of wf = 5 um,
*   the drain on the nd = int((N + 1) / 2) = 10 inner stripes, the source on ns = int((N + 2) / 2) = 11:
*   ad = nd wf 0.29 / N, as = ns wf 0.29 / N (um2), pd = 2 nd (wf + 0.29) / N, ps = 2 ns (wf + 0.29) / N (um)
XMA1 da1 tn ta vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=20 mult=20 ad=0.725 as=0.7975 pd=5.29 ps=5.819
XMA2 da2 tp ta vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=20 mult=20 ad=0.725 as=0.7975 pd=5.29 ps=5.819
XMB1 db1 tp tb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=20 mult=20 ad=0.725 as=0.7975 pd=5.29 ps=5.819
XMB2 db2 tn tb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=20 mult=20 ad=0.725 as=0.7975 pd=5.29 ps=5.819

* ---- coupling capacitors Ccpl
* with the tank's 2L the series-LC network: a short at the LO (65 ohm at 2.44 GHz against ~1 kohm of drain
* load), open at the IF (16 kohm at 10 MHz), so the IF develops undamped at the drains
* (22 um)^2 MIM = 0.97 pF each; top plate (first) on the tank, bottom plate on the drain, where the plate's
* parasitic loads a node that is already at the tank's LO voltage but not the IF path's gain
XCa1 tp da1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCa2 tn da2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCb1 tn db1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCb2 tp db2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends nova_quad
