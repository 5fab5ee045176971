* ==== fixture =====================================================================================
* the one bench fixture of nova-merge: the sources with their real impedances and edges, the package
* models, the DUT (nova_merge) and its next-stage loads; every bench includes it after its .param line
* ==================================================================================================

* the listed blocks (nova_core, nova_combiner, nova_bias, nova_ifbuf) are not included here: the sign-off
* supplies them (signoff sim / signoff run), schematic or extracted; the top cell that joins them is
.include ../cells/nova_merge.spice

* ---- supply through the package
* 1 nH and 0.1 ohm each for vdd and ground, damped by 100 ohm across each wire (its loss at high frequency;
* an undamped wire with the die's decoupling stopped the transient at its first step), 0.2 pF pad to
* substrate; vdd_b is the bench supply (probe i(vsup))
vsup   vdd_b 0    {vdd}
lpvdd  vdd_b pvdd 1n
rdpvdd vdd_b pvdd 100
rpvdd  pvdd  vdd  0.1
lpvss  0     pvss 1n
rdpvss 0     pvss 100
rpvss  pvss  vss  0.1
cpvdd  vdd   vss  0.2p
* the die's substrate over the package's grounded paddle, 1 pF: without it the die's common mode (vdd and
* vss moving together on the two package wires) had no capacitance to the bench ground, and the start-up
* run stopped at its third noise step (Design failures: the die floating on its package)
cdie   vss   0    1p

* ---- RF: two 50 ohm sources in antiphase, the ammeters at the port plane, then the package
* rf_amp: EMF peak a side (V), the two sides in antiphase, 50 ohm each: -60 dBm available from the 100 ohm
* differential source is 0.447 mV a side; rf_f: the RF frequency (Hz)
vrfp  srcp   0      dc 0 sin(0 {rf_amp} {rf_f})
vrfn  srcn   0      dc 0 sin(0 {-rf_amp} {rf_f})
rsrcp srcp   port_p 50
rsrcn srcn   port_n 50
* port_p, port_n: the RF port, between each 50 ohm source and its package model; the match is designed
* here, and V_RF, the port currents i(vip) / i(vin) into the package and the waves are taken here
vip   port_p pkp    dc 0
vin   port_n pkn    dc 0
lpkp  pkp    ppkp   1n
rpkp  ppkp   rfp    0.1
lpkn  pkn    ppkn   1n
rpkn  ppkn   rfn    0.1
* pad and ESD capacitance at the die, 0.15 pF a pin
cpadp rfp    vss    0.15p
cpadn rfn    vss    0.15p

* ---- controls
* the bench drives vt_src, b0_src, b1_src and en_src (its own sources, DC or PWL with 1 ns edges); the
* fixture adds their source impedances: vtune through 10 kohm, b0, b1 and en through 1 kohm
rvt vt_src vtune 10k
rb0 b0_src b0    1k
rb1 b1_src b1    1k
ren en_src en    1k

* ---- the DUT and its next stage
* tn_sig tn_ts tn_kick: the tank's noise (see nova_merge); xdut.tp, xdut.tn: the tank nodes a bench probes
xdut   rfp rfn outp outn vtune b0 b1 en vdd vss nova_merge tn_sig={tn_sig} tn_ts={tn_ts} tn_kick={tn_kick}
* outp, outn: the IF outputs at the die, 2 pF each
cloadp outp vss 2p
cloadn outn vss 2p
