* ==== ptatloop ====================================================================================
* loop gain and phase margin of the PTAT reference's loop (nova_bias_ptat: M1a common source into b2, M2
* following b2 onto a2, the K = 8 diode and Rp under a2, the pfet mirror back to b2), row ptat_pm of
* signoff/nova.toml
* ==================================================================================================

* nova_bias_open is the whole of nova_bias with each loop's two ends as ports: here the PTAT loop's bo
* (M1a's drain, Cb) and bi (M2's gate), which nova_bias joins as b2; the V/R loop is closed at b (its own
* bench is benches/biasloop.spice); the replica's switch pair has its gates on the tank nodes tp and tn,
* here both at vct: the operating point, before the LO swings
vsup vdd 0  {vdd}
ven  en  0  {vdd}
xb   en gp gn vct vbp vbl vdd 0 b b bo bi vct vct nova_bias_open
* the gate outputs gp and gn see the DC blocks (2.1 pF each, whose far side the matched input holds near
* ground); vct, vbp and vbl carry their own decoupling inside the block
cgp  gp  0  2.1p
cgn  gn  0  2.1p
* vinj closes the loop for DC (0 V) and injects 1 V AC in series; bi, a gate, loads the break far less than
* bo's own impedance, so T = -v(bo) / v(bi) is the loop gain (voltage injection)
vinj bi  bo dc 0 ac 1

* xcell, a whole nova_bias on a supply of its own, is there because the sign-off brings a listed cell's
* file into a deck only when the deck instantiates that cell; nothing is measured on it
vsup2 vdd2 0 {vdd}
xcell vdd2 gp2 gn2 vct2 vbp2 vdd2 0 vct2 vct2 vbl2 nova_bias

.control
set filetype=binary
op
write biasop.raw v(xb.a2)
ac dec 40 1k 10g
* benches/post/biasloop.py xb.a2 reads the crossover and the margin, and gives no figure when the operating
* point is not the running one (a2 below 0.3 V) or |T| never crosses 1
write biasloop.raw v(bo) v(bi)
.endc
.end
