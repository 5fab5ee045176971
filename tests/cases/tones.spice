* Tone and S11 fixture for meas.tone and meas.s11, simulated by ngspice.
* Plain SPICE elements: a test fixture for the measurement code, not a design block.
* Run from this folder: ngspice -b tones.spice  (writes tones.raw, two plots)
*
* Plot 1 (400 ns): a 10.3 MHz, 10 mV sine into a 1 kohm / 1 pF low-pass with the
* 2.452 GHz source off (a record that resolves a strong LO as well would exceed the 50 kB a
* committed case may take; that case is synthetic).
* At 10.3 MHz H = 1 / (1 + j 2 pi 10.3e6 1e-9): |H| = 0.997915; the source is sin(), i.e.
* cos(w t - pi/2), so the tone's phase is arg(H) - pi/2.
* Plot 2 (6 ns): a 2.452 GHz sine source with 100 ohm source resistance drives a port
* loaded by 50 ohm || 1 pF: Gamma = (Z - 100) / (Z + 100), Z = 50 / (1 + j 2 pi f 50 ohm 1 pF).
vif in 0 dc 0 sin(0 10m 10.3meg 0 0 0)
r1 in out 1k
c1 out 0 1p
vs s 0 dc 0 sin(0 1 2.452g 0 0 0)
rs s port 100
rl port 0 50
cl port 0 1p
.control
set num_threads=1
set filetype=binary
alter @vs[sin] = [ 0 0 2.452g 0 0 0 ]
save v(out)
tran 0.5n 400n 0 0.5n
write tones.raw v(out)
reset
alter @vif[sin] = [ 0 0 10.3meg 0 0 0 ]
alter @vs[sin] = [ 0 1 2.452g 0 0 0 ]
save v(port) i(vs)
tran 5p 6n 0 5p
set appendwrite
write tones.raw v(port) i(vs)
quit
.endc
.end
