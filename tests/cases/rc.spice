* Raw-file fixture for meas.raw: a 1 kohm / 1 pF low-pass (tau = 1 ns) driven by a pulse
* (transient) and by a 1 V ac source. It is a test fixture for the reader, not a design block,
* so R and C are plain SPICE elements. Run from this folder: ngspice -b rc.spice
* It writes rc_tran.raw (binary, real), rc_tran_ascii.raw (ascii, real), rc_ac.raw
* (binary, complex) and rc_multi.raw (three plots appended: binary tran, binary ac, ascii tran).
v1 in 0 dc 0 pulse(0 1 1n 0.5n 0.5n 5n 20n) ac 1
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
save v(in) v(out) i(v1)
tran 0.1n 12n 0 0.25n
ac dec 4 1e7 1e11
setplot tran1
set filetype=binary
write rc_tran.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_tran_ascii.raw v(in) v(out) i(v1)
setplot ac1
set filetype=binary
write rc_ac.raw v(in) v(out) i(v1)
setplot tran1
write rc_multi.raw v(in) v(out) i(v1)
set appendwrite
setplot ac1
write rc_multi.raw v(in) v(out) i(v1)
setplot tran1
set filetype=ascii
write rc_multi.raw v(in) v(out) i(v1)
quit
.endc
.end
