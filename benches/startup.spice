* ==== startup =====================================================================================
* tank swing within 90% of its final value after enable (rows startup_slow and startup)
* ==================================================================================================

* the tank's thermal noise (trrandom, sized from .noise by tools/noise.py) is on for the whole run and is
* what starts the oscillator: samples every tn_ts = 10 ps of sigma sqrt(S / (2 ts)) = 66.7 uV, S = 8.90e-20
* V^2/Hz the density of one tank half's 5.37 ohm from .noise (tools/noise.py); a held sample's spectrum is
* flat within 1% at 2.44 GHz; 20 ps samples with the 10 ps step stopped with "timestep too small" at ss_hot
.param rf_amp=0 rf_f=2.44e9 tn_sig=6.671e-05 tn_ts=10p tn_kick=0
.include fixture.spice

* code 3 (b1 = b0 = vdd) and vtune = 0: the most tank capacitance, the lowest swing of the tune bench, the
* slowest build-up
vvt vt_src 0 dc 0
vb0 b0_src 0 dc {vdd}
vb1 b1_src 0 dc {vdd}
* en low, then up at 20 ns with a 1 ns edge (through 1 kohm in the fixture)
ven en_src 0 dc 0 pwl(0 0 20n 0 21n {vdd})

.control
set filetype=binary
save v(xdut.tp) v(xdut.tn) v(en)
* run 1: 3 us after enable (the definition's run); a 10 ps step (41 points a LO period) keeps the 3 us run
* to minutes (5 ps took over 25 minutes at tt)
tran 10p 3.04u 0 10p
write startup.raw
set appendwrite
* run 2: the same corner, code and vtune from the enabled operating point, 200 ns: the true final swing,
* which a slowly creeping bias could hide from run 1 (a swing that still drifts under 2% over run 1's tail)
let vd = @vsup[dc]
alter @ven[pwl] = [ 0 $&vd 1 $&vd ]
tran 10p 200n 0 10p
* benches/post/startup.py times t90 from en's 50% point in run 1 against run 2's final swing, and gives no
* figure if run 1 never reaches it, if either tail drifts by more than 2%, or if a final swing is under 0.4 V
write startup.raw
.endc
.end
