* ==== biasloop ====================================================================================
* loop gain and phase margin of the bias reference's loop (nova_bias_ref: M1 common source into b, M2
* following b onto a, the pfet mirror back to b), row bias_pm of signoff/nova.toml
* ==================================================================================================

* nova_bias_open is the whole of nova_bias with each loop's two ends as ports: here the V/R loop's bo (M1's
* drain, Cb) and bi (M2's gate), which nova_bias joins; the PTAT loop is closed at b2 (its own bench is
* benches/ptatloop.spice); the replica's switch pair has its gates on the tank nodes tp and tn, here both at
* vct: the operating point, before the LO swings
vsup vdd 0  {vdd}
ven  en  0  {vdd}
xb   en gp gn vct vbp vbl vdd 0 bo bi b2 b2 vct vct nova_bias_open
* the gate outputs gp and gn see the DC blocks (2.1 pF each, whose far side the matched input holds near
* ground); vct and vbp carry their own decoupling inside the block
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
write biasop.raw v(xb.a)
ac dec 40 1k 10g
* benches/post/biasloop.py xb.a reads the crossover and the margin, and gives no figure when the
* operating point is not the running one (a below 0.3 V) or |T| never crosses 1
write biasloop.raw v(bo) v(bi)
.endc
.end
