* ==== power =======================================================================================
* supply power with the front end running (row power_tt), and the design review's headroom figures
* (DR3, DR4); `make review` runs it at ss_hot and ss_cold
* ==================================================================================================

* RF sources at zero (still 50 ohm), the oscillator started by the tank's noise burst
.param rf_amp=0 rf_f=2.44e9 tn_sig=0 tn_ts=1 tn_kick=1
.include fixture.spice

* code 1 (b1 = 0, b0 = vdd: the code that holds the band mid-range at tt) and vtune = vdd / 2, enabled
vvt vt_src 0 dc 0
vb0 b0_src 0 dc {vdd}
vb1 b1_src 0 dc {vdd}
ven en_src 0 dc {vdd}

* ---- headroom probes (bench elements, outside the IP): a switch finger and a tail finger of the cells'
* size whose terminals copy the running circuit's nodes through unity VCVS, so that the kit's model gives the
* switch's threshold at its body and drain bias (MA1: source ta, drain da1) and the tail's Vdsat where it
* runs (MAcs: drain ta, gate gp, source sp); they draw their current from the VCVS and load no node of the IP
eprd prd 0 xdut.da1 0 1
eprg prg 0 xdut.vct 0 1
eprs prs 0 xdut.xcore.ta 0 1
eprb prb 0 vss 0 1
xprs prd prg prs prb sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.7975 pd=5.29 ps=5.819
eptg ptg 0 xdut.gp 0 1
epts pts 0 xdut.sp 0 1
xprt prs ptg pts prb sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.7612 pd=5.29 ps=5.554

.control
set filetype=binary
* xdut.lsp, xdut.lsn: the two Ls resistors, the transconductors' only DC path (the core current)
save v(xdut.tp) v(xdut.tn) i(vsup) v(vss) v(xdut.lsp) v(xdut.lsn) v(xdut.da1) v(xdut.da2) v(xdut.db1)
+ v(xdut.db2) v(xdut.gp) v(xdut.vct) v(xdut.xcore.ta) v(xdut.xcore.tb)
+ @m.xprs.msky130_fd_pr__nfet_01v8[vth] @m.xprt.msky130_fd_pr__nfet_01v8[vdsat]
* from the enabled operating point; benches/post/power.py takes vdd times the mean bench supply current
* i(vsup) over the whole LO periods inside 50 to 100 ns (never an operating point: the oscillator changes
* the mean current); over the same window it prints the core current (the DC current through the two Ls
* resistors), the mean drain, gate, tail and vct voltages, the least drain voltage, the largest
* gate-above-drain voltage of any switch (triode when it exceeds the switch Vth) and the swing
tran 5p 100n 0 5p
write power.raw
.endc
.end
