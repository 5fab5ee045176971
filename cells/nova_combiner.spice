* ==== nova_combiner ===============================================================================
* the drain loads and the RC low-pass IF combiner of nova-merge
* ==================================================================================================

* da1 da2 db1 db2: the switch drains; ifp ifn: the IF nodes
.subckt nova_combiner da1 da2 db1 db2 ifp ifn vbl vdd vss

* ---- drain loads RL
* RL from each switch drain to vdd sets the IF gain (v_if = (2/pi) gm_port v_rf RL a drain)
* RL = 1.15 kohm: res_high_po (325 ohm/sq body, heads 345.8 ohm um / (w + 0.156)), w = 2.85 um, l = 8.85 um
* (115 ohm heads + 1038 ohm body); 0.54 mA average, 0.62 V drop at tt; 5% over 1.1 kohm for 0.3 dB of gain
* at ss_hot, paid in switch headroom (0.51 V gate over drain at ff_cold, power bench on the extracted core)
XRLa1 vdd da1 vss sky130_fd_pr__res_high_po_2p85 l=23.8
XRLa2 vdd da2 vss sky130_fd_pr__res_high_po_2p85 l=23.8
XRLb1 vdd db1 vss sky130_fd_pr__res_high_po_2p85 l=23.8
XRLb2 vdd db2 vss sky130_fd_pr__res_high_po_2p85 l=23.8

* ---- bleed (scratch)
XMla1 da1 vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 m=24 mult=24 ad=0.29 as=0.3142 pd=2.29 ps=2.481
XMla2 da2 vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 m=24 mult=24 ad=0.29 as=0.3142 pd=2.29 ps=2.481
XMlb1 db1 vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 m=24 mult=24 ad=0.29 as=0.3142 pd=2.29 ps=2.481
XMlb2 db2 vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 m=24 mult=24 ad=0.29 as=0.3142 pd=2.29 ps=2.481

* ---- combiner R
* R joins one drain of each cell to an IF node, on opposite tank nodes (da1 on tp with db1 on tn to ifp; da2
* on tn with db2 on tp to ifn): the LO parts I s + I (1-s) cancel there while the IF parts add; R also keeps
* tp and tn from being shorted at the LO: the tank sees 2R between them through each IF node
* R = 5 kohm: res_high_po, w = 1.41 um, l = 20.5 um (wide for matching: R mismatch sets the LO that reaches
* the IF node before the low-pass)
XRa1 da1 ifp vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRb1 db1 ifp vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRa2 da2 ifn vss sky130_fd_pr__res_high_po_1p41 l=20.5
XRb2 db2 ifn vss sky130_fd_pr__res_high_po_1p41 l=20.5

* ---- low-pass C
* with the two R in parallel and RL: corner 1 / (2 pi (R + RL)/2 C) ~55 MHz (>= 50 MHz budget, IF loss
* < 0.2 dB at 10 MHz), ~31 dB of extra LO rejection at 2.44 GHz for what the cells leave
* C = (20 um)^2 MIM, 0.8 pF a node, bottom plate to vss (its parasitic then shorts to ground)
XCifp ifp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCifn ifn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- wire loads until drawn
* wire-load estimate: IF node wire
Cwip ifp vss 20f
* wire-load estimate: IF node wire
Cwin ifn vss 20f

.ends nova_combiner
