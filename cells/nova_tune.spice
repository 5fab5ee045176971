* ==== nova_tune ===================================================================================
* the tuning of nova-merge's shared tank: a pfet_01v8 varactor pair, a fixed accumulation capacitance
* and a 2-bit binary switched MIM bank set by the static pins b0, b1
* ==================================================================================================

* tp tn: the tank; b0 b1: the band code, CMOS levels (b1 the MSB; code 0 = highest band)
.subckt nova_tune tp tn vtune b0 b1 vdd vss

* ---- varactors
* a pfet_01v8 with source, drain and n-well at vtune (well = vtune), its gate AC-coupled to the tank and
* biased at vvb ~0.72 vdd through Rb, so that over vtune = 0 .. vdd it runs from accumulation (vtune = 0,
* gate 1.3 V above the well: C high, f lowest) into depletion (vtune = vdd, well ~0.5 V above the gate,
* C low, f highest) and never reaches inversion; with the gate straight on the tank (DC = vct, ~1 V) the
* device inverts above vtune ~1.3 V and C rises again: f(vdd) would fall back (Design failures: varactor
* gate on the tank)
* L = 0.5 um: channel resistance small against the MIM in series at 2.44 GHz; W = 140 um (14 x 10 um):
* ~0.57 pF in accumulation, ~0.16 pF at the edge of inversion (each code spans the tuning budget, band +
* code step + 2 x 20 MHz, at every corner); junctions: the formula of tools/junctions.py
XMvp vtune vgp vtune vtune sky130_fd_pr__pfet_01v8        w=10 l=0.5  nf=1 m=14 mult=14 ad=1.45 as=1.657 pd=10.29 ps=11.76
XMvn vtune vgn vtune vtune sky130_fd_pr__pfet_01v8        w=10 l=0.5  nf=1 m=14 mult=14 ad=1.45 as=1.657 pd=10.29 ps=11.76
* Cc: (30 um)^2 MIM, 1.8 pF, 3.7 x the varactor's largest C (the MIM's +/-14% corner moves the series
* branch by <= 3%); top plate on the tank, bottom plate on the varactor gate
XCcp tp    vgp             sky130_fd_pr__cap_mim_m3_1     w=30 l=30
XCcn tn    vgn             sky130_fd_pr__cap_mim_m3_1     w=30 l=30
* Rb: ~12.2 kohm (res_high_po 0.35 um, l = 11.5 um): a load of ~38 kohm across the tank through Cc (~3% of
* its Q); Rb (Cc + Cvar) ~28 ns, so each gate settles from the swing's rectified shift before the LO is
* confirmed (design review C4)
XRbp vgp   vvb vss         sky130_fd_pr__res_high_po_0p35      l=11.5
XRbn vgn   vvb vss         sky130_fd_pr__res_high_po_0p35      l=11.5

* ---- varactor gate bias vvb
* vvb = vdd 18k / (7k + 18k) = 0.72 vdd: 72 uA, res_high_po 0.35 um (l = 6.3 and 17.35 um); its source
* resistance (~5 kohm) is of the order of the two Rb in parallel, so the varactor gates' common mode, which
* the swing's rectification moves, settles in ~(5k + 6.1k) x 4.6 pF ~50 ns (traced at ff_cold: ~45 ns, the
* reason conv confirms the LO at 250 ns; design review C4; with a 56k / 144k divider it took ~220 ns and
* the LO still moved 0.8 MHz inside the conversion window)
XRvt  vdd vvb vss     sky130_fd_pr__res_high_po_0p35      l=6.3
XRvb  vvb vbt vss     sky130_fd_pr__res_high_po_0p35      l=17.35
* divider enable: MNen closes the divider only while the tank is biased, so that en low draws no current
* (architecture, bias: en low = no current); its gate ven is the tank's common mode, vct (0 with en low,
* ~1 V running), picked off tp and tn by two 100 kohm (res_high_po 0.35 um, l = 100 um; 200 kohm across
* the tank, 0.5% of its Q; the LO cancels at ven)
XRenp tp  ven vss     sky130_fd_pr__res_high_po_0p35      l=100
XRenn tn  ven vss     sky130_fd_pr__res_high_po_0p35      l=100
* 2 x 5 um / 0.5 um: Ron ~0.4 kohm at Vgs ~1 V, 2% of Rvb
XMen  vbt ven vss vss sky130_fd_pr__nfet_01v8        w=5  l=0.5   nf=1 m=2 mult=2 ad=0.725 as=1.45 pd=5.29  ps=10.58
* vvb decoupling: nfet gate capacitance, 20 um x 2 um, ~0.35 pF (inverted at 1.3 V)
XMvvb vss vvb vss vss sky130_fd_pr__nfet_01v8        w=10 l=2     nf=1 m=2 mult=2 ad=1.45  as=2.9  pd=10.29 ps=20.58

* ---- fixed tank capacitance
* accumulation pfet_01v8 gates on the tank, source, drain and well at vss: the gate sits ~1 V above the
* well, in accumulation over the whole LO swing, so it is a near-constant device capacitance (design
* review DR1: no MIM in the fixed tank)
* W = 40 um (4 x 10 um), L = 0.5 um: ~0.17 pF a node, sized with the drawn tank's own capacitance: 5 fingers
* a side put the extracted core's codes 30 MHz low at ss_hot (core_cover); 4 centre them
XMfp vss tp vss vss sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 m=2 mult=2 ad=1.45 as=2.9 pd=10.29 ps=20.58
XMfn vss tn vss vss sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 m=2 mult=2 ad=1.45 as=2.9 pd=10.29 ps=20.58

* ---- band bank
* MIM from each tank node to a switch node; bit k switches 2^k units: an nfet between the two switch nodes
* (differential, half its Ron a side) and two small nfet pull-downs; when the bit is off, pfet pull-ups
* hold the switch nodes at vdd so that the off switch's junctions are reverse biased over the swing
* unit: (7.2 um)^2 MIM, 0.104 pF; a unit switched on adds ~0.09 pF to a node (~3.5% in f)
* bit 0: one unit a side
XC0p  tp  x0p         sky130_fd_pr__cap_mim_m3_1 w=7.2  l=7.2
XC0n  tn  x0n         sky130_fd_pr__cap_mim_m3_1 w=7.2  l=7.2
* switch: W = 20 um (Ron ~25 ohm, 12 ohm a side: Q of the switched unit ~50 at 2.44 GHz)
XMs0  x0p g0  x0n vss sky130_fd_pr__nfet_01v8    w=5    l=0.15 nf=1 m=4 mult=4 ad=0.725 as=1.087  pd=5.29 ps=7.935
XMd0p x0p g0  vss vss sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1            ad=0.58  as=0.58   pd=4.58 ps=4.58
XMd0n x0n g0  vss vss sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1            ad=0.58  as=0.58   pd=4.58 ps=4.58
XMu0p x0p g0  vdd vdd sky130_fd_pr__pfet_01v8    w=1    l=0.5  nf=1            ad=0.29  as=0.29   pd=2.58 ps=2.58
XMu0n x0n g0  vdd vdd sky130_fd_pr__pfet_01v8    w=1    l=0.5  nf=1            ad=0.29  as=0.29   pd=2.58 ps=2.58
* bit 1: two units a side (one MIM of twice the area)
XC1p  tp  x1p         sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XC1n  tn  x1n         sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
XMs1  x1p g1  x1n vss sky130_fd_pr__nfet_01v8    w=5    l=0.15 nf=1 m=8 mult=8 ad=0.725 as=0.9062 pd=5.29 ps=6.612
XMd1p x1p g1  vss vss sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1            ad=0.58  as=0.58   pd=4.58 ps=4.58
XMd1n x1n g1  vss vss sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1            ad=0.58  as=0.58   pd=4.58 ps=4.58
XMu1p x1p g1  vdd vdd sky130_fd_pr__pfet_01v8    w=1    l=0.5  nf=1            ad=0.29  as=0.29   pd=2.58 ps=2.58
XMu1n x1n g1  vdd vdd sky130_fd_pr__pfet_01v8    w=1    l=0.5  nf=1            ad=0.29  as=0.29   pd=2.58 ps=2.58

* ---- code inverters
* two a bit buffer the pin (CMOS levels) to the switch gates: pin -> inverter -> inverter -> switch gates
* (minimum devices; static levels)
XMi0an c0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi0ap c0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi0bn g0 c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi0bp g0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1an c1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1ap c1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1bn g1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1bp g1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends nova_tune
