* ==== nova_bias ===================================================================================
* the bias of nova-merge: one self-biased V/R reference with start-up and enable, a replica of one cell
* that biases the transconductor gates, the tank's centre tap vct and the buffer's gate vbp
* ==================================================================================================

* ---- nova_bias_ref: the reference loop, with start-up and disable
* a threshold-referenced loop: Iu = Vgs(M1) / Rr, M1's gate-source voltage across the poly resistor Rr, so
* the unit current follows 1/R of the same res_high_po as the drain loads RL (the drains' drop I RL holds
* over the corners) and rises toward cold with Vgs (architecture, Budgets: core current over PVT; design
* review C1, F-c, F-d); the loop (M1 common source into b, M2 following b onto a) is a feedback amplifier
* bo (M1's drain) and bi (M2's gate): the loop's two ends, joined in nova_bias so that the stability bench
* (benches/biasloop.spice) can break it there; c: the pfet mirror's gate; a = Vgs(M1)
.subckt nova_bias_ref en enb bo bi a c vdd vss
* M1, M2 and the mirror are lvt: with the standard devices the stack |Vgs(p diode)| + Vgs(M1) + Vov(M2)
* needs ~2.0 V at ss, 1.62 V, -40 C (Design failures: threshold-referenced bias); with lvt ~1.55 V there
* M1: nfet_01v8_lvt 2 x 2 um / 1 um at 10 uA (2.5 uA/um, moderate inversion): Vgs ~0.61 V at tt, 0.66 V at
* ss -40 C, 0.60 V at ss 105 C, 0.55 V at ff 105 C (op of one device, a scratch run)
XM1     bo a   vss vss sky130_fd_pr__nfet_01v8_lvt    w=2    l=1    nf=1 m=2 mult=2 ad=0.29   as=0.58   pd=2.29 ps=4.58
* M2: the follower that puts b - Vgs(M2) on a; same size as M1
XM2     c  bi  a   vss sky130_fd_pr__nfet_01v8_lvt    w=2    l=1    nf=1 m=2 mult=2 ad=0.29   as=0.58   pd=2.29 ps=4.58
* Rr: res_high_po 0.35 um, l = 56.5 um: 717 ohm heads + 996 ohm/um = ~57.0 kohm, Iu = 0.61 V / 57 k = 10.6 uA
XRr     a  vss vss     sky130_fd_pr__res_high_po_0p35        l=56.5
* mirror unit: pfet_01v8_lvt, one 5 um finger, L = 1 um, at 5 uA (1 uA/um): |Vgs| ~0.65 V at tt, ~0.83 V at
* ss -40 C, which leaves M2 ~0.1 V of Vds at 1.62 V there; MPd the diode (2 fingers, Iu), MPb feeds M1
XMPd    c  c   vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5    l=1    nf=1 m=2 mult=2 ad=0.725  as=1.088  pd=5.29 ps=7.935
XMPb    bo c   vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5    l=1    nf=1 m=2 mult=2 ad=0.725  as=1.088  pd=5.29 ps=7.935
* Cb: the dominant pole on b, 16 x 16 um MIM (0.5 pF), top plate on b
XCb     bo vss         sky130_fd_pr__cap_mim_m3_1     w=16   l=16
* Cc: the mirror gate held to vdd (supply rejection), 12 x 12 um MIM (0.3 pF), top plate on c
XCc     c  vdd         sky130_fd_pr__cap_mim_m3_1     w=12   l=12
* start-up: weak MPs (0.42 / 8 um, < 1 uA) pulls s high while a is low
XMPs    s  enb vdd vdd sky130_fd_pr__pfet_01v8        w=0.42 l=8    nf=1            ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MNsd (lvt, gate a) pulls s down once a is up
XMNsd   s  a   vss vss sky130_fd_pr__nfet_01v8_lvt    w=2    l=0.5  nf=1            ad=0.58   as=0.58   pd=4.58 ps=4.58
* MNs pulls the mirror gate c down, and so turns the loop on, only while s is high
XMNs    c  s   vss vss sky130_fd_pr__nfet_01v8        w=0.42 l=8    nf=1            ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* disable: c to vdd, s and b to vss
XMPoff  c  en  vdd vdd sky130_fd_pr__pfet_01v8        w=1    l=0.15 nf=1            ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNoffs s  enb vss vss sky130_fd_pr__nfet_01v8        w=1    l=0.15 nf=1            ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNoffb bo enb vss vss sky130_fd_pr__nfet_01v8        w=1    l=0.15 nf=1            ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends nova_bias_ref

* ---- nova_bias_open: the whole of nova_bias, with the reference loop's two ends bo and bi as ports
* en: enable (CMOS level); gp gn: the transconductor gates (through 18 kohm each); vct: the tank's centre
* tap; vbp: the buffer's current-source gate; tp tn: the tank nodes (the replica switch pair's gates)
.subckt nova_bias_open en gp gn vct vbp vdd vss bo bi tp tn vbl

* ---- enable inverter
* static CMOS, minimum sizes; draws nothing when settled
XMPi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMNi enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- reference
* its loop's two ends bo and bi are ports of nova_bias_open, joined in nova_bias
Xref en enb bo bi a c vdd vss nova_bias_ref

* ---- replica of one cell
* a tail under a switch pair, 5 um fingers as in the cells
* MPrep: 4.5 Iu (9 fingers: 2.25 Iu a tail finger, which puts ss_hot's running core at 1.75 mA and tt's at
* 2.16 mA; 10 fingers took ff_cold's switch gates 0.62 V over their drains)
XMPrep vgt c   vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5  l=1    nf=1 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
* MRsp, MRsn: a switch finger each, its gate on a tank node (tp, tn) like the cell's pair; with the LO
* running the pair's common source follows the swing's peaks as the cells' tails do; a replica switch at
* vct let the running core draw up to 51% more than its operating point at ff_cold (Design failures: the
* core current runs above the replica's operating point); the pair adds one switch finger's gate to each
* tank node, 2.5% of the switches' 40
XMRsp  vgt tp  rt  vss sky130_fd_pr__nfet_01v8        w=5  l=0.15 nf=1            ad=1.45   as=1.45   pd=10.58 ps=10.58
XMRsn  vgt tn  rt  vss sky130_fd_pr__nfet_01v8        w=5  l=0.15 nf=1            ad=1.45   as=1.45   pd=10.58 ps=10.58
* MRt: two tail fingers (5 um, 0.15 um) driven by the pair's common source, its gate tied to the pair's
* drains (a wide-swing composite diode), so it conducts at the tail's true Vds: vct - Vgs(switch) at the
* operating point, and with the LO running the current stays at 40 x 2.25 Iu ~0.95 mA a tail
XMRt   rt  vgt vss vss sky130_fd_pr__nfet_01v8        w=5  l=0.15 nf=1 m=2 mult=2 ad=0.725  as=1.45   pd=5.29  ps=10.58
* vgt decoupling, 25 x 25 um MIM (1.25 pF), top plate on vgt: the composite diode's pole, and the RF that
* leaks back through the gate resistors
XCvgt  vgt vss         sky130_fd_pr__cap_mim_m3_1     w=25 l=25
* gate resistors: res_high_po 0.35 um, l = 17.3 um, ~18 kohm each: a light shunt on the matched input's
* gate node (4 kohm gave 0.6 dB less gain than 12.2 kohm at ss_hot, scratch runs on the extracted core)
* tau with the 2.1 pF DC block ~38 ns: the gate's DC shift, which the tail's swing pumps in through Cgd once
* the LO runs, settles before conv confirms the LO at 250 ns (design review C4; 12.2 kohm with the 6.3 pF
* block, tau ~77 ns, left the LO moving 1 MHz inside the conversion window at ff_cold)
XRgp   vgt gp  vss     sky130_fd_pr__res_high_po_0p35      l=17.3
XRgn   vgt gn  vss     sky130_fd_pr__res_high_po_0p35      l=17.3

* ---- centre tap vct = Vgs(MCs) + 8 Iu Rct
* the 85 uA keeps vct's source resistance (Rct + 1 / gm(MCs), ~2.5 kohm) short against Cvct and the tank:
* vct had settled ~125 ns after the oscillator started in a 300 ns trace at ff_cold (design review C4)
* MPct: 8 Iu (16 fingers)
XMPct   vct c   vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5  l=1    nf=1 m=16 mult=16 ad=0.725 as=0.8156 pd=5.29 ps=5.951
* MCs: a diode switch replica, 4 switch fingers at 4 uA/um (the switch runs at ~5 uA/um at balance), so
* vct follows the switch Vgs
XMCs    vct vct cr  vss sky130_fd_pr__nfet_01v8        w=5  l=0.15 nf=1 m=4  mult=4  ad=0.725 as=1.087  pd=5.29 ps=7.935
* Rct: res_high_po 0.35 um, l = 1.2 um: ~1.9 kohm; Ic Rct = 8 Iu Rct = 8 (Rct / Rr) Vgs(M1) ~0.16 V is a
* scaled device voltage, not a current times a poly resistor: it falls at hot with Vgs(M1) (review C3)
XRct    cr  vss vss     sky130_fd_pr__res_high_po_0p35      l=0.8
* vct decoupling >= 5 pF: 2 x (36 um)^2 MIM, 5.2 pF, top plate on vct: the tank's centre tap at 2 f_LO
XCvct1  vct vss         sky130_fd_pr__cap_mim_m3_1     w=36 l=36
XCvct2  vct vss         sky130_fd_pr__cap_mim_m3_1     w=36 l=36
* disable: vgt and vct to vss
XMNoffg vgt enb vss vss sky130_fd_pr__nfet_01v8        w=1  l=0.15 nf=1              ad=0.29  as=0.29   pd=2.58 ps=2.58
XMNoffc vct enb vss vss sky130_fd_pr__nfet_01v8        w=1  l=0.15 nf=1              ad=0.29  as=0.29   pd=2.58 ps=2.58

* ---- buffer bias vbp
* MNb (lvt, 5 x 2 um / 1 um = 2.5 x M1, gate on a) sinks 25 uA from the diode pfet MPbuf
XMNb   vbp a   vss vss sky130_fd_pr__nfet_01v8_lvt w=2  l=1 nf=1 m=5 mult=5 ad=0.348 as=0.348 pd=2.748 ps=2.748
* MPbuf: one diode pfet_01v8, 12 um / 1 um (the buffer's contract)
XMPbuf vbp vbp vdd vdd sky130_fd_pr__pfet_01v8     w=12 l=1 nf=1            ad=3.48  as=3.48  pd=24.58 ps=24.58

* ---- bleed gate (scratch)
XMNbl vbl a   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMPbl vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCbl  vbl vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---- wire loads until drawn
* wire-load estimate: vgt wire 20 fF and XCvgt's top-plate fringe 5 fF (its bottom plate is on vss)
Cwvgt vgt vss 25f
* wire-load estimate: vct wire to the tank centre tap 30 fF and the XCvct top-plate fringe 10 fF
Cwvct vct vss 40f
* wire-load estimate: gate-bias wires to the transconductor
Cwgp  gp  vss 20f
* wire-load estimate: gate-bias wires to the transconductor
Cwgn  gn  vss 20f
* wire-load estimate: vbp wire to the buffer
Cwvbp vbp vss 20f
* wire-load estimate: reference nodes a and c
Cwa   a   vss 10f
* wire-load estimate: reference nodes a and c
Cwc   c   vss 10f

.ends nova_bias_open

* ---- nova_bias: the whole block, its reference loop closed at b (benches/biasloop.spice opens it there)
.subckt nova_bias en gp gn vct vbp vdd vss tp tn vbl
Xopen en gp gn vct vbp vdd vss b b tp tn vbl nova_bias_open
.ends nova_bias
