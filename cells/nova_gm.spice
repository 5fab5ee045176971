* nova_gm: the differential RF transconductor of nova-merge, which is also the tail of both cells.
* Cell A's tail MA_cs is driven from rfp (through Lg and Cdc), cell B's tail MB_cs from rfn.
* Inductive degeneration: Ls (lumped, in the top cell) from sp / sn to vss gives Re(Zin) = wT Ls + R(Lg);
* Lg + package resonate with the gate capacitance at 2.44 GHz.
*
* Sizes from the gm/ID tables of tools/gmid (nfet_01v8, L = 0.15 um, tt 27 C, Vds 0.3 V):
*   gm/ID = 15 at 1.1 mA: 5.5 uA/um -> W = 200 um, gm ~16.5 mS, Cgg ~0.27 pF, fT ~9.7 GHz.
*   Port-side transconductance when matched: (fT / f) / 50 ohm = ~80 mS a side (the gain budget).
*   The input capacitance is the device's own Cgs (the fet corners barely move it); there is no MIM Cex.
* Junctions: ad = int((nf+1)/2) wf 0.29, as = int((nf+2)/2) wf 0.29, pd = 2 int((nf+1)/2) (wf + 0.29),
* ps = 2 int((nf+2)/2) (wf + 0.29), wf = W / nf (tools/junctions.py); the drain takes the inner stripes.
*
* Ports: inp inn  RF from Lg (die side of the input inductors)
*        gp gn    transconductor gates (DC bias from nova_bias through its gate resistors)
*        sp sn    sources, to the degeneration inductors Ls
*        ta tb    tail nodes: transconductor drains = switch-pair sources of cell A and cell B
*        vss

.subckt nova_gm inp inn gp gn sp sn ta tb vss

* Cdc: DC block, 4 x (16 um)^2 MIM = 2.1 pF a side, ~5 x the gate node's ~0.4 pF (device, wires); its
* reactance at 2.44 GHz (31 ohm) is part of the series input loop, which Lg resonates. Small enough that the
* gate resistors can be ~18 kohm (a light shunt on the gate node) with the gate's DC settling in ~38 ns;
* 6.3 pF needed 4 kohm there (the LO still moved 1 MHz in the window at ff_cold with 12.2 kohm); with 2.1 pF
* and 18 kohm the high band point at ff_cold gained 1.25 dB, with Lg 9.1 -> 9.3 nH (scratch reruns on the
* extracted core). Top plate (first) on the gate.
XCdcp1 gp inp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcp2 gp inp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcp3 gp inp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcp4 gp inp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcn1 gn inn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcn2 gn inn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcn3 gn inn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcn4 gn inn sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Tails: 40 fingers of 5 um, one instance a side so that A and B draw mismatch independently.
XMAcs ta gp sp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=40 mult=40 ad=0.725 as=0.7612 pd=5.29 ps=5.554
XMBcs tb gn sn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=40 mult=40 ad=0.725 as=0.7612 pd=5.29 ps=5.554


.ends nova_gm
