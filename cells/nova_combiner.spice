* ==== nova_combiner ===============================================================================
* the drain loads and the RC low-pass IF combiner of nova-merge
* ==================================================================================================

* pins: da1 (in) switch drain of MA1; da2 (in) of MA2; db1 (in) of MB1; db2 (in) of MB2; ifp (out) IF node, to
*   the buffer; ifn (out) the other IF node; vbl (in) the bleed's gate bias from nova_bias (a diode finger of
*   the bleed's size carrying the unit current Iu); vdd (supply); vss (ground)
.subckt nova_combiner da1 da2 db1 db2 ifp ifn vbl vdd vss

* ---- drain loads RL
* RL from each switch drain to vdd sets the IF gain (the drains' IF current times RL)
* RL = 2.9 kohm: res_high_po (325 ohm/sq body, heads 345.8 ohm um / (w + 0.156)), w = 2.85 um, l = 24.5 um
* (2.93 kohm in a scratch op of the kit's tt model); with the bleed below carrying about half of each
* drain's DC, the drop is ~0.6 V at tt with 2.4 x the IF load of RL alone; the drop is set by the switch
* headroom at ff_hot (power bench: gate over drain within the switch threshold less 0.1 V)
XRLa1 vdd da1 vss sky130_fd_pr__res_high_po_2p85 l=24.5
XRLa2 vdd da2 vss sky130_fd_pr__res_high_po_2p85 l=24.5
XRLb1 vdd db1 vss sky130_fd_pr__res_high_po_2p85 l=24.5
XRLb2 vdd db2 vss sky130_fd_pr__res_high_po_2p85 l=24.5

* ---- bleed
* a pfet current source on each drain carrying ~0.5 of its DC, so that RL can be ~2 x larger at the same
* drop (design description, Budgets: drain load); 18 fingers of the vbl diode's finger (pfet_01v8_lvt,
* 5 um / 2 um), each ~Iu, so that the bleed follows the core current, which comes from the same unit; a
* long channel for output resistance well above RL's and a small drain (each drain's capacitance moves
* the LO through Ccpl); lvt, so that the bleed stays saturated at |Vds| = the drop (~0.6 V at tt) and its
* diode's sink in nova_bias out of triode (Design failures: the bleed in triode moved the LO at ff_cold);
* its noise, referred to the input through the conversion, is ~1 ohm against the 50 ohm source; n-wells
* on vdd
XMla1 da1 vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 m=18 mult=18 ad=0.725 as=0.8056 pd=5.29 ps=5.878
XMla2 da2 vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 m=18 mult=18 ad=0.725 as=0.8056 pd=5.29 ps=5.878
XMlb1 db1 vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 m=18 mult=18 ad=0.725 as=0.8056 pd=5.29 ps=5.878
XMlb2 db2 vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 m=18 mult=18 ad=0.725 as=0.8056 pd=5.29 ps=5.878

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
* with the two R in parallel and RL: corner 1 / (2 pi (R + RL) / 2 C) ~65 MHz with the node's ~0.6 pF in all
* (>= 50 MHz, design description, Budgets: conversion gain; IF loss ~0.1 dB at 10 MHz), ~31 dB of extra LO
* rejection at 2.44 GHz for what the cells leave; C = (16 um)^2 MIM, 0.51 pF a node, bottom plate to vss
* (its parasitic then shorts to ground)
XCifp ifp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCifn ifn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- wire loads until drawn (estimates, as nova_merge says of its own)
* the IF nodes' wires, 20 fF each
Cwip ifp vss 20f
Cwin ifn vss 20f

.ends nova_combiner
