* ==== margin ======================================================================================
* small-signal start-up margin of the oscillator (design description, Budgets: start-up margin;
* Definitions: start-up margin): negative conductance >= 2.5 x tank loss at ss_hot, highest code, the row
* start_margin of signoff/nova.toml; benches/post/margin.py prints the figures of all three points
* ==================================================================================================

.param rf_amp=0 rf_f=2.44e9 tn_sig=0 tn_ts=1 tn_kick=0
.include fixture.spice

vvt vt_src 0 dc {vdd}
vb0 b0_src 0 dc 0
vb1 b1_src 0 dc 0
ven en_src 0 dc {vdd}

* the test current: 1 A AC into xdut.tp, out of xdut.tn (a current source flows from its first node,
* through itself, to its second; 0 at DC, so it moves no operating point); the tank's differential
* admittance is Y = 1 / (v(tp) - v(tn))
* probes: only xdut.tp, xdut.tn (nodes of nova_merge, above the core), vsup and the sources of this deck, so
* the bench runs on an extracted core as it does on the schematic
itest xdut.tn xdut.tp dc 0 ac 1

.control
set filetype=binary
let vd = @vsup[dc]
* six states in this order: (point 1, en high), (point 1, en low), (point 2, en high), (point 2, en low),
* (point 3, en high), (point 3, en low); each an .op (supply current, written to margin_op.raw) and an .ac
* (written to margin.raw), one plot each
* points (code 0 = b1 b0 = 0 is the highest band; its band switches are off):
*   1. code 0, vtune = vdd: the highest frequency the tank reaches; the varactor is in depletion (least
*      capacitance), so the pair's parasitic poles (tail node, Cgd) take most of its gm there, and the
*      budget names the highest code: g_neg_ms, g_loss_ms, margin, f_res_mhz
*   2. code 0, vtune = 0 (varactor accumulated): the other end of that code: *_vt0
*   3. code 3, vtune = 0: all band switches on, so their Ron loads the tank; the lowest frequency, where the
*      inductor's parallel loss R / (w L)^2 is largest: *_code3
* en high: .op settles at the oscillator's balance (tp = tn), the state from which start-up grows; the .ac
* of that state gives Re(Y_on) = g_loss - g_neg; the tank's small-signal resonance f_res is where Im(Y_on)
* rises through zero (the upward crossing nearest 2.44 GHz in 1.5 to 4 GHz)
* en low: no bias current (reference, replica, vct and tails off; the switches' gates sit at vct = 0), so
* gm = 0 and Re(Y_off) at the same f_res is the tank's loss alone: g_loss; g_neg = Re(Y_off) - Re(Y_on),
* margin = g_neg / g_loss, both at f_res
* what en does not change, and g_loss holds: the tank inductor's series R, RL and R seen through Ccpl, the
* varactor's Rb and bias divider, the band bank (switch Ron when on, pull-ups and junctions when off), the
* MIM and wiring
* what en does change, and the method's approximations:
*   - g_neg is the net of everything that en turns on: the pairs' gm, and against it their own gds, the
*     tail nodes' capacitance seen through the switches, the transconductors' output conductance; that net
*     is the conductance that start-up has to work with
*   - reactive parts move with en: the switches' Cgs/Cgd (off with en low), the fixed accumulation pfets
*     (accumulated at vct ~1 V, depleted at 0 V), the drain and tail junctions; they shift the en-low
*     resonance (printed as f_off_mhz) but not the conductance read at f_res, except through the slow
*     frequency dependence of the losses (an inductor's series R reads R / (w L)^2 in parallel)
*   - the kit's MOS models are quasi-static with no gate resistance (rgatemod = 0, no NQS): the varactor's
*     and the band switches' channel and gate losses beyond the model are not in g_loss
*   - f_res is the small-signal resonance at balance, above the running LO (the switches' average
*     capacitance over a large swing is larger than at balance)
let k = 0
while k < 6
  let pt = floor(k / 2)
  let env = (1 - (k - 2 * pt)) * vd
  let vtv = vd
  let code = 0
  if pt > 0
    let vtv = 0
  end
  if pt = 2
    let code = 3
  end
  let b1v = floor(code / 2) * vd
  let b0v = (code - 2 * floor(code / 2)) * vd
  alter ven dc = env
  alter vvt dc = vtv
  alter vb0 dc = b0v
  alter vb1 dc = b1v
  op
  write margin_op.raw i(vsup) v(xdut.tp) v(xdut.tn)
  ac lin 2501 1.5g 4g
  write margin.raw v(xdut.tp) v(xdut.tn)
  set appendwrite
  echo "state $&k: code $&code vtune $&vtv en $&env"
  let k = k + 1
end
.endc
.end
