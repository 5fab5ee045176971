* ==== nova_gm =====================================================================================
* the differential RF transconductor of nova-merge, which is also the tail of both cells: cell A's tail
* MA_cs is driven from rfp (through Lg and Cdc), cell B's tail MB_cs from rfn
* ==================================================================================================

* the degeneration inductors Ls (lumped, in the top cell) give Re(Zin) = wT Ls + R(Lg)
* pins: inp (in) RF from Lg, cell A's side; inn (in) RF from Lg, cell B's side; gp (in) MA_cs's gate, DC from
*   nova_bias through its gate resistor; gn (in) MB_cs's gate, likewise; sp (inout) MA_cs's source, to its Ls;
*   sn (inout) MB_cs's source, to its Ls; ta (out) cell A's tail current, to its switch pair; tb (out) cell B's
*   tail current, to its switch pair; vss (ground) body
.subckt nova_gm inp inn gp gn sp sn ta tb vss

* ---- DC blocks Cdc
* 4 x (16 um)^2 MIM = 2.1 pF a side, ~7 x the gate node's ~0.3 pF (device, wires): its reactance at
* 2.44 GHz (31 ohm) is part of the series input loop that Lg and the package resonate; small enough that
* nova_bias's ~18 kohm gate resistors (a light shunt on the gate node) settle the gate's DC in ~38 ns
* (Design failures: gain under 22 dB on the extracted core at ss_hot and ff_cold); top plate (first) on
* the gate
XCdcp1 gp inp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcp2 gp inp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcp3 gp inp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcp4 gp inp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcn1 gn inn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcn2 gn inn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcn3 gn inn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCdcn4 gn inn sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- tails
* W = 120 um (24 fingers of 5 um, L = 0.15 um) at ~0.83 mA a side at tt: ~7 uA/um, gm/ID ~15, fT ~14 GHz
* (gm/ID tables of tools/gmid, nfet_01v8, tt 27 C, Vds 0.3 V): the density that gives the most RF current
* per mA through the matched input, where the input's fixed capacitance (pad, DC blocks' plates, wires)
* keeps the port-to-gate gain from following the device's own Cgg (Design failures: the gain per mA)
* the input capacitance is the device's own Cgs (the fet corners barely move it); there is no MIM Cex
* one instance a side, so that A and B draw mismatch independently
* junctions (tools/junctions.py): the average finger of a drawn device of N = m = 24 fingers of wf = 5 um,
*   the drain on the nd = int((N + 1) / 2) = 12 inner stripes, the source on ns = int((N + 2) / 2) = 13:
*   ad = nd wf 0.29 / N, as = ns wf 0.29 / N (um2), pd = 2 nd (wf + 0.29) / N, ps = 2 ns (wf + 0.29) / N (um)
XMAcs ta gp sp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=24 mult=24 ad=0.725 as=0.7854 pd=5.29 ps=5.731
XMBcs tb gn sn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=24 mult=24 ad=0.725 as=0.7854 pd=5.29 ps=5.731

.ends nova_gm
