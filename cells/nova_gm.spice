* ==== nova_gm =====================================================================================
* the differential RF transconductor of nova-merge, which is also the tail of both cells: cell A's tail
* MA_cs is driven from rfp (through Lg and Cdc), cell B's tail MB_cs from rfn
* ==================================================================================================

* inp inn: RF from Lg (die side of the input inductors); gp gn: the gates (DC from nova_bias through its
* gate resistors); sp sn: sources, to the degeneration inductors Ls (lumped, in the top cell), which give
* Re(Zin) = wT Ls + R(Lg); ta tb: tails, the switch-pair sources of cell A and cell B
.subckt nova_gm inp inn gp gn sp sn ta tb vss

* ---- DC blocks Cdc
* 4 x (16 um)^2 MIM = 2.1 pF a side, ~7 x the gate node's ~0.3 pF (device, wires); its reactance at
* 2.44 GHz (31 ohm) is part of the series input loop, which Lg resonates (Lg + package resonate with the
* gate capacitance at 2.44 GHz)
* small enough that the gate resistors can be ~18 kohm (a light shunt on the gate node) with the gate's DC
* settling in ~38 ns; 6.3 pF needed 4 kohm there (the LO still moved 1 MHz in the window at ff_cold with
* 12.2 kohm); with 2.1 pF and 18 kohm the high band point at ff_cold gained 1.25 dB, with Lg 9.1 -> 9.3 nH
* (scratch reruns on the extracted core)
* top plate (first) on the gate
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
* junctions: tools/junctions.py (finger form, the drain on the inner stripes)
XMAcs ta gp sp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=24 mult=24 ad=0.725 as=0.7854 pd=5.29 ps=5.731
XMBcs tb gn sn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=24 mult=24 ad=0.725 as=0.7854 pd=5.29 ps=5.731

.ends nova_gm
