* ==== nova_merge ==================================================================================
* the top cell of nova-merge, the 2.4 GHz receiver front end (one double-balanced LNA-mixer-VCO): the
* listed blocks with the lumped inductors (Q = 10 at 2.44 GHz) and the on-chip supply decoupling
* ==================================================================================================

* the generated kick bursts (not a listed block; included here, like nova_core's sub-blocks); the listed
* blocks (nova_core, nova_combiner, nova_bias, nova_ifbuf) are not included here: a deck includes them
* (sign-off supplies its own copies of listed cells)
.include nova_kick.spice

* tank noise (transient only; ngspice's resistors are silent in transient), chosen by the parameters:
*   tn_sig, tn_ts  trrandom Gaussian samples of sigma tn_sig every tn_ts (the start-up bench: on for the
*                  whole run); tn_sig = 0 and tn_ts = 1 turn it off (no extra time steps); the half's own
*                  density (S = 4kTR = 8.90e-20 V^2/Hz from .noise) is tn_sig = 6.671e-05 at tn_ts = 10p
*                  (sqrt(S / (2 tn_ts)), printed by tools/noise.py)
*   tn_kick        scale of a 2 ns burst of the same density at the start (other benches); 1 is the
*                  inductor's own thermal density, 0 turns it off
* pins: rfp (in) RF input pad, cell A's side; rfn (in) RF input pad, cell B's side; outp (out) buffered IF,
*   for 2 pF; outn (out) the other output; vtune (in) tuning voltage, 0 to vdd; b0 (in) band code LSB, static
*   CMOS; b1 (in) band code MSB, static CMOS; en (in) enable, CMOS (low: no current but leakage); vdd
*   (supply); vss (ground)
.subckt nova_merge rfp rfn outp outn vtune b0 b1 en vdd vss tn_sig=0 tn_ts=1 tn_kick=0

Xcore inp inn gp   gn   sp  sn  tp  tn  da1 da2 db1 db2 vtune b0 b1 vdd vss nova_core
Xcomb da1 da2 db1  db2  ifp ifn vbl vdd vss                                     nova_combiner
Xbias en  gp  gn   vct  vbp vdd vss tp  tn vbl                                 nova_bias
Xbuf  ifp ifn outp outn vbp vdd vss                                         nova_ifbuf

* ---- wire-load estimates
* every cell's wires that are not drawn are estimated as ideal capacitors to vss, at least 20 fF a node and
* each MIM's bottom plate, under "wire loads until drawn" in nova_combiner, nova_bias and nova_ifbuf (design
* description, Budgets: wire loads and gate resistance); here the wires between the blocks, which stay
* when the drawn core's own wires come from its extraction
* core to the input inductors Lg (and the pads' approach)
Cwinp inp   vss 20f
Cwinn inn   vss 20f
* core to the degeneration inductors Ls
Cwsp  sp    vss 20f
Cwsn  sn    vss 20f
* core to the tank inductor's ports
Cwtp  tp    vss 40f
Cwtn  tn    vss 40f
* core's switch drains to the combiner's RL and R
Cwda1 da1   vss 20f
Cwda2 da2   vss 20f
Cwdb1 db1   vss 20f
Cwdb2 db2   vss 20f
* vtune from its pin
Cwvt  vtune vss 20f

* ---- lumped input inductors Lg
* every lumped inductor here (outside the drawn core): series L and R = 2 pi 2.44 GHz L / 10
* 15.5 nH a side (R 23.8 ohm): with the 1 nH package, the pad, Ls and the 2.1 pF DC block it tunes the
* 24-finger transconductor's gate node on the extracted core (~0.3 pF: device, its wires, the DC blocks'
* bottom plates) to the band centre: 1 / (w^2 17 nH) = 0.25 pF in series with the DC block;
* Re(Zin) = wT Ls + R(Lg) + the gate resistance + R(Ls) = ~17 + 23.8 + 8 + 0.6 ohm a side; S11 -25 to
* -45 dB at the band centre at the five corners (model bench, extracted core)
Lgp rfp lgp 15.5n
Rgp lgp rgp 23.8
Lgn rfn lgn 15.5n
Rgn lgn rgn 23.8

* ---- transconductor gate resistance
* an estimate: the kit's models and a C-only extraction carry none; a 5 um finger of 0.15 um poly
* (48.2 ohm/sq) contacted at both ends: 48.2 x 33.3 / 12 = 134 ohm; its share of the gate bars' licons
* (145 ohm each, ~2.6 a finger over both bars): ~56 ohm; (134 + 56) / 24 fingers a side
Rggp rgp inp 8.0
Rggn rgn inn 8.0

* ---- degeneration inductors Ls
* 0.38 nH a side (R 0.58 ohm): wT Ls ~17 ohm with the effective wT = gm / Cgate ~ 2 pi 7 GHz (gm ~13 mS
* over the gate node's ~0.3 pF), the rest of Re(Zin) from Lg's loss and the gate resistance
Lsp sp  lsp 0.38n
Rsp lsp vss 0.58
Lsn sn  lsn 0.38n
Rsn lsn vss 0.58

* ---- tank inductor 2L, centre tap vct
* 7 nH differential: two 3.5 nH halves (R 5.37 ohm each), not coupled, so the differential inductance is
* 7 nH and Rp = Q w 2L = 1.07 kohm (the top of 5 to 7 nH, design description, Budgets: tuning; for swing
* at ss_cold)
* each half's series R carries its thermal noise in transient as a seeded source in series: trrandom
* (Vntp, Vntn) and the seeded PWL subcircuits nova_kick_p / nova_kick_n of nova_kick.spice, which
* tools/noise.py generates with the sigma sized from .noise
Ltp  tp  ltp 3.5n
Rtp  ltp ntp 5.37
Vntp ntp ktp dc 0 trrandom(2 {tn_ts} 0 {tn_sig} 0)
Xktp ktp vct nova_kick_p scale={tn_kick}
Ltn  tn  ltn 3.5n
Rtn  ltn ntn 5.37
Vntn ntn ktn dc 0 trrandom(2 {tn_ts} 0 {tn_sig} 0)
Xktn ktn vct nova_kick_n scale={tn_kick}

* ---- on-chip supply decoupling
* 9 x (30 um)^2 MIM, 16 pF, top plate on vdd (bottom plate on vss, where its parasitic adds to the
* decoupling): linear and leak-free, so that the 1 nH package's first step does not stop the transient
* (Design failures: thin-oxide nfet as supply decoupling)
XCdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends nova_merge
