* scratch: nova_bias alone, operating point, the unit's currents
vsup vdd 0 {vdd}
ven en 0 {vdd}
vt tn 0 1.0
vt2 tp 0 1.0
xb en gp gn vct vbp vdd 0 tp tn vbl nova_bias
.control
op
let iu = -@m.xb.xopen.xmpu.msky130_fd_pr__pfet_01v8_lvt[id]
let iv = -@m.xb.xopen.xmpvz.msky130_fd_pr__pfet_01v8_lvt[id]
let ix = @m.xb.xopen.xmnx.msky130_fd_pr__nfet_01v8_lvt[id]
let ipx = @m.xb.xopen.xmnpx.msky130_fd_pr__nfet_01v8_lvt[id]
let ivx = -@m.xb.xopen.xmpvx.msky130_fd_pr__pfet_01v8_lvt[id]
print iu iv ix ipx ivx v(xb.xopen.y) v(xb.xopen.x)
echo "iu_ua = $&iu"
.endc
.end
