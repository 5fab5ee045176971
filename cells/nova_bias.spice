* nova_bias: the bias of nova-merge, from one self-biased reference, with start-up and enable.
*
* Reference: a constant-gm self-biased loop (beta multiplier, K = 4): the unit current I ~ 11.5 uA at tt
* is set by Rs and the nfet's mobility, not by vdd. A threshold-referenced loop (I = Vgs / R) was tried first; it
* does not fit under 1.62 V at -40 C, where the kit's 1 um pfet needs |Vgs| ~1.15 V on top of a stacked
* nfet Vgs (Design failures: threshold-referenced bias). Constant gm holds the transconductor's gm over
* the corners; the unit current falls ~29% at ss_cold (op at each corner, a scratch run of this cell
* alone), which the LO swing must absorb.
* Start-up: with en high and the loop at zero current, x is low, MNsd is off and the weak MPs pulls s
* high; MNs then pulls pg down and the mirrors inject current until x rises and MNsd pulls s back to 0.
* Enable: en low turns every branch off (MPoff lifts pg to vdd, MNoffs holds s low, MNoffg and MNoffc pull
* vgt and vct to vss, MPs is off): no current but leakage.
*
* Replica (tail under switch, a 1/36 copy of one cell): MP3 pushes 2.5 I into the drain of MRs, a switch
* replica with its gate at vct, whose source drives the drain of MRt, a tail replica at the tail's L.
* The gate of MRt is tied to the drain of MRs (a wide-swing composite diode), so MRt conducts at the Vds
* that the real tail sees, vct - Vgs(switch): vgt makes each tail carry 36 x 2.5 I ~ 1.0 mA at its true
* Vds, with DIBL and body effect copied, not at the Vds = Vgs of a plain diode.
* vct: 4 I through MCs, a diode switch replica at the switch's current density (W 8 um at 44 uA, the
* same 5.5 uA/um as a 100 um switch at half of 1.1 mA), over Rct: vct = Vgs(switch) + 4 I Rct, where
* 4 I Rct ~ 0.3 V is the tail's Vdsat + 0.1 V, so vct follows the switch Vgs (down when hot, up when
* cold) and the tail node sits ~0.3 V above vss.
* vbp: one diode pfet, W 12 um L 1 um, at 25 uA (the buffer's current sources are 10 fingers of it).
*
* Currents at tt (operating point of this cell alone, a scratch run): reference 2 x 11.5 uA, replica 28.7 uA,
* vct 45 uA, vbp 26 uA: 0.124 mA, 3% over the 0.12 mA budget; 0.088 mA at ss_cold, 0.125 mA at ss_hot.
* The vct branch is the largest because it charges the tank's centre tap (its 5.2 pF and ~5 pF of tank
* capacitance) to ~1 V at start-up: ~0.25 us at 44 uA, ahead of the gate bias (the replica's 27 uA into
* the two DC blocks), so that the replica's switch gate is up before the tails conduct.
* MOSFET junctions from tools/junctions.py (ad/as/pd/ps from W and nf, drain on the inner stripes).
*
* Ports: en  enable (CMOS level);  gp gn  transconductor gates (through 24 kohm each);  vct  tank centre tap;
*        vbp  buffer current-source gate;  vdd vss

.subckt nova_bias en gp gn vct vbp vdd vss

* ---- Enable inverter (static CMOS, minimum sizes; draws nothing when settled)
XMPi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNi enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- Constant-gm loop (beta multiplier), L = 1 um everywhere for output resistance and matching.
* MN1 (diode, 4 um) and MN2 (K = 4 x wider, over Rs) set gm(MN1) ~ 2 (1 - 1/sqrt K) / Rs = 1 / Rs.
* At ~10 uA the pair sits in moderate inversion (2.5 uA/um, gm/ID ~13 for MN1, tools/sizing.py).
XMN1 x x vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 pg x r vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* Rs: res_high_po 0.35 um, l = 5.6 um: 717 ohm heads + 996 ohm/um = ~6.3 kohm
XRs r vss vss sky130_fd_pr__res_high_po_0p35 l=5.6
* pfet mirror units, 40 um / 1 um at 11 uA (0.28 uA/um, near weak inversion): |Vgs| ~1.0 V at tt, the
* least that the kit's 1 um pfet allows, so that MP1 + MN2 + Rs fit under 1.62 V at -40 C. MP3 is 2.5
* units (the replica: 27 uA, enough to charge the two 6.3 pF DC blocks through the gate resistors in
* ~0.35 us), MP4 four units (the vct branch).
XMP1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMP2 x pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMP3 vgt pg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMP4 vct pg vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* supply rejection and the loop's dominant pole: pg held to vdd, ~0.3 pF MIM, top plate on pg
XCpg pg vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---- Start-up: weak MPs (0.42 / 8 um, < 1 uA) pulls s high while the loop is off; MNsd (gate x) wins
* over it once x is up; MNs pulls pg down, turning the mirrors on, only while s is high.
XMPs s enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNsd s x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNs pg s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Disable: pg to vdd, s, vgt and vct to vss
XMPoff pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNoffs s enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNoffg vgt enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNoffc vct enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Stacked replica of one cell at 1/36 (27 uA for 1.0 mA): the tail is 200 um / 0.15 um, the two
* switches 2 x 100 um. At 1/40, a 2 us start-up run at tt (code 1, vtune 0.9 V) settled at 3.3 mA from the
* supply, 5.9 mW (the tail's Vds sits ~0.15 V above the replica's while the LO swings, and L = 0.15 um
* has DIBL); at 1/36 the power bench reads 2.58 mA, ~1.0 mA a cell.
XMRs vgt vct rt vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMRt rt vgt vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
* vgt decoupling, 25 x 25 um MIM (1.25 pF), top plate on vgt: the composite diode's pole, and the RF
* that leaks back through the gate resistors
XCvgt vgt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Gate resistors: res_high_po 0.35 um, l = 24 um: ~24.6 kohm each (at least 20 kohm: a shunt of ~1% of
* the matched input's gate-node impedance), tau with the 6.3 pF DC block ~0.16 us
XRgp vgt gp vss sky130_fd_pr__res_high_po_0p35 l=24
XRgn vgt gn vss sky130_fd_pr__res_high_po_0p35 l=24

* ---- vct: diode switch replica over Rct
XMCs vct vct cr vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Rct: res_high_po 0.35 um, l = 6.1 um: ~6.8 kohm, 4 I Rct ~0.3 V
XRct cr vss vss sky130_fd_pr__res_high_po_0p35 l=6.1
* vct decoupling >= 5 pF: 2 x (36 um)^2 MIM, 5.2 pF, top plate on vct: the tank's centre tap at 2 f_LO
XCvct1 vct vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XCvct2 vct vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* ---- Buffer bias: MNb (9.2 um / 1 um, 2.3 x MN1) sinks 25 uA from the diode pfet MPb (12 um / 1 um)
XMNb vbp x vss vss sky130_fd_pr__nfet_01v8 w=9.2 l=1 nf=2 ad=1.334 as=2.668 pd=9.78 ps=19.56
XMPb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- Wire loads until drawn
* wire-load estimate: vgt wire 20 fF and XCvgt's top-plate fringe 5 fF (its bottom plate, ~13 fF, is on vss)
Cwvgt vgt vss 25f
* wire-load estimate: vct wire to the tank centre tap 30 fF and the XCvct top-plate fringe 10 fF (their
* bottom plates, ~52 fF, are on vss)
Cwvct vct vss 40f
* wire-load estimate: gate-bias wires to the transconductor
Cwgp gp vss 20f
* wire-load estimate: gate-bias wires to the transconductor
Cwgn gn vss 20f
* wire-load estimate: vbp wire to the buffer
Cwvbp vbp vss 20f
* wire-load estimate: pg wire (XCpg's bottom plate is on vdd, where its ~2 fF add to the supply)
Cwpg pg vss 10f

.ends nova_bias
