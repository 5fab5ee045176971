* ==== idle ========================================================================================
* the supply current with en low (the datasheet's idle current): make idle runs it at the five corners
* (benches/idle.toml), results/idle_CORNER.txt
* ==================================================================================================

* RF sources at zero (still 50 ohm), the tank's noise burst off: with en low nothing should start
.param rf_amp=0 rf_f=2.44e9 tn_sig=0 tn_ts=1 tn_kick=0
.include fixture.spice

* en held low; the other controls at each of their static states in turn: the four codes (b1 b0) at vtune 0
* and at vtune vdd, eight runs
vvt vt_src 0 dc 0
vb0 b0_src 0 dc 0
vb1 b1_src 0 dc 0
ven en_src 0 dc 0
.csparam vdd={vdd}

.control
set filetype=binary
save i(vsup) v(xdut.tp) v(xdut.tn) v(vtune) v(b0) v(b1) v(en)
* each from the disabled operating point, 200 ns (the package, the decoupling and the bias nodes settle in
* a few ns with en low); benches/post/idle.py takes the mean bench supply current i(vsup) over 100 to
* 200 ns of each run, fails when a run's two halves disagree (not settled) or its tank swings, and prints
* each run's current and the largest (idle_ua)
let k = 0
while k < 8
  alter vb0 dc = vdd * (k % 2)
  alter vb1 dc = vdd * (floor(k / 2) % 2)
  alter vvt dc = vdd * floor(k / 4)
  tran 50p 200n 0 1n
  write idle.raw
  set appendwrite
  let k = k + 1
end
.endc
.end
