* nova_tune: the tuning of nova-merge's shared tank: a pfet_01v8 varactor pair, a fixed accumulation
* capacitance, and a 2-bit binary switched MIM bank set by the static pins b0, b1.
*
* Varactor: a pfet_01v8 with source, drain and n-well at vtune (well = vtune) and its gate AC-coupled to the
* tank. Its gate is biased at vvb ~0.72 vdd through Rb, so that over vtune = 0 .. vdd the device runs from
* accumulation (vtune = 0, gate 1.3 V above the well: C high, f lowest) into depletion (vtune = vdd, well
* ~0.5 V above the gate, C low, f highest) and never reaches inversion. With the gate straight on the tank
* (DC = vct, ~1 V) the device inverts above vtune ~1.3 V and C rises again: f(vdd) would fall back
* (Design failures: varactor gate on the tank).
* Fixed capacitance: pfet_01v8 gates on the tank with source, drain and well at vss: the gate sits ~1 V
* above the well, in accumulation over the whole LO swing, so it is a near-constant device capacitance
* (design review DR1: no MIM in the fixed tank).
* Bank: MIM from each tank node to a switch node; bit k switches 2^k units: an nfet between the two switch
* nodes (differential, half its Ron a side) and two small nfet pull-downs; when the bit is off, pfet
* pull-ups hold the switch nodes at vdd so that the off switch's junctions are reverse biased over the
* swing. Two code inverters a bit buffer the pin (CMOS levels) to the switch gates.
* Junctions: formula of tools/junctions.py.
*
* Ports: tp tn tank;  vtune;  b0 b1 band code (b1 MSB; code 0 = highest band);  vdd vss

.subckt nova_tune tp tn vtune b0 b1 vdd vss

* ---- Varactors. pfet_01v8 L = 0.5 um (channel resistance small against the MIM in series at 2.44 GHz),
* W = 120 um (12 x 10 um): ~0.49 pF in accumulation, ~0.14 pF at the edge of inversion.
XMvp vtune vgp vtune vtune sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XMvn vtune vgn vtune vtune sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* Cc: (30 um)^2 MIM, 1.8 pF, 3.7 x the varactor's largest C (the MIM's +/-14% corner moves the series
* branch by <= 3%). Top plate on the tank, bottom plate on the varactor gate.
XCcp tp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcn tn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Rb: 50 kohm (res_high_po 0.35 um, l = 53 um): 50 x the tank's ~1 kohm, so it costs ~2% of the Q.
XRbp vgp vvb vss sky130_fd_pr__res_high_po_0p35 l=53
XRbn vgn vvb vss sky130_fd_pr__res_high_po_0p35 l=53
* vvb = vdd 144k / (56k + 144k) = 0.72 vdd: 9 uA. res_high_po 0.35 um.
XRvt vdd vvb vss sky130_fd_pr__res_high_po_0p35 l=59
XRvb vvb vss vss sky130_fd_pr__res_high_po_0p35 l=154
* vvb decoupling: nfet gate capacitance, 20 um x 2 um, ~0.35 pF (inverted at 1.3 V).
XMvvb vss vvb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ---- Fixed tank capacitance: accumulation pfet_01v8, W = 60 um (6 x 10 um), L = 0.5 um: ~0.25 pF a node,
* sized to put code 0 at ~2.42 GHz (vtune = 0) at tt.
XMfp vss tp vss vss sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMfn vss tn vss vss sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* ---- Band bank. Unit: (7.2 um)^2 MIM, 0.104 pF; a unit switched on adds ~0.09 pF to a node (~3.5% in f).
* bit 0: one unit a side
XC0p tp x0p sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XC0n tn x0n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
* switch: W = 20 um (Ron ~25 ohm, 12 ohm a side: Q of the switched unit ~50 at 2.44 GHz)
XMs0 x0p g0 x0n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMd0p x0p g0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd0n x0n g0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu0p x0p g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu0n x0n g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1: two units a side (one MIM of twice the area)
XC1p tp x1p sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XC1n tn x1n sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XMs1 x1p g1 x1n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMd1p x1p g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1n x1n g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu1p x1p g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu1n x1n g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Code inverters: pin -> inverter -> inverter -> switch gates (minimum devices; static levels)
XMi0an c0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi0ap c0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi0bn g0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi0bp g0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1an c1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1ap c1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1bn g1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1bp g1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Wire loads until drawn
* wire-load estimate: varactor gate wire 10 fF + Cc bottom plate (1% of 1.8 pF + 5 fF)
Cwvgp vgp vss 33f
* wire-load estimate: varactor gate wire 10 fF + Cc bottom plate (1% of 1.8 pF + 5 fF)
Cwvgn vgn vss 33f
* wire-load estimate: switch node wire 20 fF + bank MIM bottom plate (1% + 5 fF)
Cwx0p x0p vss 26f
* wire-load estimate: switch node wire 20 fF + bank MIM bottom plate (1% + 5 fF)
Cwx0n x0n vss 26f
* wire-load estimate: switch node wire 20 fF + bank MIM bottom plate (1% + 5 fF)
Cwx1p x1p vss 28f
* wire-load estimate: switch node wire 20 fF + bank MIM bottom plate (1% + 5 fF)
Cwx1n x1n vss 28f
* wire-load estimate: vtune wire
Cwvt vtune vss 20f

.ends nova_tune
