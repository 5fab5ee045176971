* nova_quad: the two cross-coupled switching pairs of nova-merge and their four coupling capacitors.
* Each pair oscillates on the shared tank tp/tn and commutates its own tail current. Wiring (architecture,
* signal path), with s(t) = 1 while v(tn) > v(tp):
*   MA1: drain da1, gate tn, Ccpl da1-tp    MA2: drain da2, gate tp, Ccpl da2-tn   (cell A, tail ta)
*   MB1: drain db1, gate tp, Ccpl db1-tn    MB2: drain db2, gate tn, Ccpl db2-tp   (cell B, tail tb)
* so that DA1 and DB1 carry I s and I (1-s) (the LO cancels where the combiner joins them) while their RF
* parts add as g v (2s - 1).
* Ccpl with the tank's 2L is the series-LC network: a short at the LO (65 ohm at 2.44 GHz against ~1 kohm
* of drain load), open at the IF (16 kohm at 10 MHz), so the IF develops undamped at the drains.
*
* Sizes from the gm/ID tables of tools/gmid (nfet_01v8, L = 0.15 um, tt 27 C):
*   each switch carries 0.55 mA at balance; W = 100 um (5.5 uA/um, gm/ID ~15): gm ~8 mS a device, so the
*   two pairs give a differential negative conductance of ~8 mS against a tank loss of ~2 mS (4 x, the
*   start-up budget asks 2.5 x). Moderate inversion keeps the switch Vgs low (headroom under vct) and
*   lets a 0.4 V swing commutate fully; the two gates on a tank node (~0.27 pF) are part of the tank's
*   fixed device capacitance.
* Junctions: formula of tools/junctions.py (ad = int((nf+1)/2) wf 0.29, ...); drain on the inner stripes.
*
* Ports: ta tb  tails;  tp tn  tank nodes (switch gates);  da1 da2 db1 db2  switch drains;  vss

.subckt nova_quad ta tb tp tn da1 da2 db1 db2 vss

XMA1 da1 tn ta vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=20 mult=20 ad=0.725 as=0.7975 pd=5.29 ps=5.819
XMA2 da2 tp ta vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=20 mult=20 ad=0.725 as=0.7975 pd=5.29 ps=5.819
XMB1 db1 tp tb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=20 mult=20 ad=0.725 as=0.7975 pd=5.29 ps=5.819
XMB2 db2 tn tb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=20 mult=20 ad=0.725 as=0.7975 pd=5.29 ps=5.819

* Ccpl: (22 um)^2 MIM = 0.97 pF each, top plate (first) on the tank, bottom plate on the drain, where the
* plate's parasitic loads a node that is already at the tank's LO voltage but not the IF path's gain.
XCa1 tp da1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCa2 tn da2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCb1 tn db1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCb2 tp db2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22


.ends nova_quad
