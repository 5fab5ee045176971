* ==== nova_tune ===================================================================================
* the tuning of nova-merge's shared tank: three pfet_01v8 varactor sections a side on stepped gate
* biases, vtune's on-chip RC, a fixed accumulation capacitance and a 2-bit binary switched MIM bank set by
* the static pins b0, b1
* ==================================================================================================

* pins: tp (inout) tank node; tn (inout) the other tank node; vtune (in) tuning voltage, 0 to vdd; b0 (in) band
*   code LSB, static CMOS level; b1 (in) band code MSB, static CMOS level (code 0 = highest band); vdd
*   (supply); vss (ground)
.subckt nova_tune tp tn vtune b0 b1 vdd vss

* ---- vtune's on-chip filter
* the varactors' wells sit on vtf, behind Rvt (res_high_po 0.35 um, l = 2 um: 2.95 kohm) and Cvt
* (4 x (30 um)^2 MIM: 7.27 pF, top plate on vtf) (the kit's tt models, a scratch op and AC of the devices
* alone): the pole is 1 / (2 pi 2.95k 7.27p) = 7.4 MHz from an ideal source, 1.7 MHz with the benches'
* 10 kohm source (12.95 kohm x 7.27 pF = 94 ns). Its time constant is bounded by the wells' DC current
* once the LO runs, which moves vtf by I R (Design failures: vtune's filter held the LO moving); at 1 MHz
* the wells still see the source's 4kT R ~0.75 x
XRvt  vtune vtf vss   sky130_fd_pr__res_high_po_0p35 l=2
XCvt1 vtf   vss       sky130_fd_pr__cap_mim_m3_1     w=30 l=30
XCvt2 vtf   vss       sky130_fd_pr__cap_mim_m3_1     w=30 l=30
XCvt3 vtf   vss       sky130_fd_pr__cap_mim_m3_1     w=30 l=30
XCvt4 vtf   vss       sky130_fd_pr__cap_mim_m3_1     w=30 l=30

* ---- varactors: three sections a side on stepped gate biases
* each a pfet_01v8 with its n-well at vtf and its source and drain at vss, its gate AC-coupled to the tank
* by Cc and biased at its section's level vb1 < vb2 < vb3 through Rb; C falls as vtune rises over the gate
* (accumulation, gate above the well: C high, f low; depletion, well above the gate: C low, f high). With
* the source and drain at vss the channel cannot invert (the pfet would need its gate under -|Vth|), so C
* falls monotonically over the whole of 0..vdd, and a section may sit at any gate level; with them at the
* well a gate held low inverts as vtune rises and C rises again (Design failures: varactor gate on the tank
* inverted). One section's C-V turns over ~0.6 V of (well - gate), ~1 V with the gate's share of the
* swing: the three levels, 0.20, 0.58 and 0.94 vdd, spread the turns over 0..vdd, so K_v is near the span
* over vdd instead of peaking at 2 x it (design review R3, G-c)
* L = 0.5 um, W = 10 um fingers: ~43 fF a finger in accumulation, 7 fF in depletion at 2.44 GHz; sections
* of 5, 4 and 5 fingers (the middle one smaller: it overlaps both neighbours' turns): each code spans the
* band + 30 MHz + a code step over 0..1.62 V (design description, Budgets: tuning)
* Cc: ~3 x the section's largest C (18, 16, 18 um MIM: 0.65, 0.51, 0.65 pF), so that the series branch
* keeps most of the section's tuning ratio; top plate on the tank
* Rb: l = 35.1 um, drawn as three 11.7 um sections in series (~38 kohm with their heads, the kit's tt
* model): a light load on the tank (the three of a side in parallel, ~12.6 kohm, each seen through
* Cc / (Cc + Cv), against the tank's ~1.07 kohm), while each gate settles through Rb (Cc + Cv) in ~30 ns,
* before the LO is confirmed (design review C4)
XMv1p vss   vg1p  vss vtf sky130_fd_pr__pfet_01v8   w=10 l=0.5 nf=1 m=5 mult=5 ad=1.74 as=1.74 pd=12.35 ps=12.35
XMv1n vss   vg1n  vss vtf sky130_fd_pr__pfet_01v8   w=10 l=0.5 nf=1 m=5 mult=5 ad=1.74 as=1.74 pd=12.35 ps=12.35
XMv2p vss   vg2p  vss vtf sky130_fd_pr__pfet_01v8   w=10 l=0.5 nf=1 m=4 mult=4 ad=1.45 as=2.175 pd=10.29 ps=15.43
XMv2n vss   vg2n  vss vtf sky130_fd_pr__pfet_01v8   w=10 l=0.5 nf=1 m=4 mult=4 ad=1.45 as=2.175 pd=10.29 ps=15.43
XMv3p vss   vg3p  vss vtf sky130_fd_pr__pfet_01v8   w=10 l=0.5 nf=1 m=5 mult=5 ad=1.74 as=1.74 pd=12.35 ps=12.35
XMv3n vss   vg3n  vss vtf sky130_fd_pr__pfet_01v8   w=10 l=0.5 nf=1 m=5 mult=5 ad=1.74 as=1.74 pd=12.35 ps=12.35
XCc1p tp    vg1p      sky130_fd_pr__cap_mim_m3_1     w=18 l=18
XCc1n tn    vg1n      sky130_fd_pr__cap_mim_m3_1     w=18 l=18
XCc2p tp    vg2p      sky130_fd_pr__cap_mim_m3_1     w=16 l=16
XCc2n tn    vg2n      sky130_fd_pr__cap_mim_m3_1     w=16 l=16
XCc3p tp    vg3p      sky130_fd_pr__cap_mim_m3_1     w=18 l=18
XCc3n tn    vg3n      sky130_fd_pr__cap_mim_m3_1     w=18 l=18
XRb1p vg1p  vb1   vss sky130_fd_pr__res_high_po_0p35 l=35.1
XRb1n vg1n  vb1   vss sky130_fd_pr__res_high_po_0p35 l=35.1
XRb2p vg2p  vb2   vss sky130_fd_pr__res_high_po_0p35 l=35.1
XRb2n vg2n  vb2   vss sky130_fd_pr__res_high_po_0p35 l=35.1
XRb3p vg3p  vb3   vss sky130_fd_pr__res_high_po_0p35 l=35.1
XRb3n vg3n  vb3   vss sky130_fd_pr__res_high_po_0p35 l=35.1

* ---- the gate levels vb1, vb2, vb3
* one divider, vdd 2.95k / 16.7k / 17.4k / 9.2k to vbt (res_high_po 0.35 um, l = 2, 15.82, 16.55, 8.28 um; the
* enable switch's ~0.2 kohm under it): vb3 = 0.94, vb2 = 0.58, vb1 = 0.20 vdd at ~39 uA (a scratch
* operating point of the divider alone, the kit's tt models, 27 C, 1.8 V), little of the supply power;
* source resistance ~2.8, 11.3 and 7.5 kohm, each level decoupled by Cb (~1 pF, more than its two
* gates' Cc + Cv) so that it settles in ~25 ns from the charge that the swing's rectification moves
* through Rb (design review C4)
XRd3  vdd   vb3   vss sky130_fd_pr__res_high_po_0p35 l=2
XRd2  vb3   vb2   vss sky130_fd_pr__res_high_po_0p35 l=15.82
XRd1  vb2   vb1   vss sky130_fd_pr__res_high_po_0p35 l=16.55
XRd0  vb1   vbt   vss sky130_fd_pr__res_high_po_0p35 l=8.28
* Cb: accumulation pfet_01v8 gates, source, drain and well at vss, 6 x 10 um x 2 um, ~1 pF (vb1 at 0.32 V,
* the lowest level, still ~0.75 of Cox); the three in one row of the core's width
XMb1  vss   vb1   vss vss sky130_fd_pr__pfet_01v8   w=10 l=2   nf=1 m=6 mult=6 ad=1.45 as=1.933 pd=10.29 ps=13.72
XMb2  vss   vb2   vss vss sky130_fd_pr__pfet_01v8   w=10 l=2   nf=1 m=6 mult=6 ad=1.45 as=1.933 pd=10.29 ps=13.72
XMb3  vss   vb3   vss vss sky130_fd_pr__pfet_01v8   w=10 l=2   nf=1 m=6 mult=6 ad=1.45 as=1.933 pd=10.29 ps=13.72
* divider enable: MNen closes the divider only while the tank is biased, so that en low draws no current
* (design description, Signal path: bias block); its gate ven is the tank's common mode, vct (0 with en low,
* ~1 V running), picked off tp and tn by two 100 kohm (res_high_po 0.35 um, l = 100 um; 200 kohm across
* the tank, 0.5% of its Q; the LO cancels at ven)
XRenp tp    ven   vss sky130_fd_pr__res_high_po_0p35 l=100
XRenn tn    ven   vss sky130_fd_pr__res_high_po_0p35 l=100
* 4 x 5 um / 0.5 um: Ron ~0.2 kohm at Vgs ~1 V, 2% of Rd0
XMen  vbt   ven   vss vss sky130_fd_pr__nfet_01v8   w=5  l=0.5 nf=1 m=4 mult=4 ad=0.725 as=1.087 pd=5.29 ps=7.935

* ---- fixed tank capacitance
* accumulation pfet_01v8 gates on the tank, source, drain and well at vss: the gate sits ~1 V above the
* well, in accumulation over the whole LO swing, so it is a near-constant device capacitance (design
* review DR1: no MIM in the fixed tank)
* fingers of 10 um x 0.5 um, ~43 fF each: the knob that centres the codes on the drawn tank (one finger a
* side moves the codes ~38 MHz); one a side puts the band mid-range in code 1 at tt on the extracted core
* with the drains' bleed in the combiner (Design failures, records moved from the cells: nova_tune)
XMfp vss tp vss vss sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMfn vss tn vss vss sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- band bank
* MIM from each tank node to a switch node; bit k switches 2^k units: an nfet between the two switch nodes
* (differential, half its Ron a side) and two small nfet pull-downs; when the bit is off, pfet pull-ups
* hold the switch nodes at vdd so that the off switch's junctions are reverse biased over the swing
* unit: (6 um)^2 MIM, 0.072 pF; a unit switched on adds ~0.065 pF to a node (~2% in f, ~50 MHz): the
* step is at most the span less the band + 30 MHz, so that two neighbouring codes cover every corner's
* band position between them (design description, Budgets: tuning)
* bit 0: one unit a side
XC0p  tp  x0p         sky130_fd_pr__cap_mim_m3_1 w=6    l=6
XC0n  tn  x0n         sky130_fd_pr__cap_mim_m3_1 w=6    l=6
* switch: W = 15 um (3 x 5 um; Ron ~33 ohm, 17 ohm a side: Q of the switched unit ~50 at 2.44 GHz);
* pull-downs 2 um and pull-ups 1 um / 0.5 um: they only hold the switch nodes' DC
XMs0  x0p g0  x0n vss sky130_fd_pr__nfet_01v8    w=5    l=0.15 nf=1 m=3 mult=3 ad=0.9667 as=0.9667 pd=7.053 ps=7.053
XMd0p x0p g0  vss vss sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1            ad=0.58  as=0.58   pd=4.58 ps=4.58
XMd0n x0n g0  vss vss sky130_fd_pr__nfet_01v8    w=2    l=0.15 nf=1            ad=0.58  as=0.58   pd=4.58 ps=4.58
XMu0p x0p g0  vdd vdd sky130_fd_pr__pfet_01v8    w=1    l=0.5  nf=1            ad=0.29  as=0.29   pd=2.58 ps=2.58
XMu0n x0n g0  vdd vdd sky130_fd_pr__pfet_01v8    w=1    l=0.5  nf=1            ad=0.29  as=0.29   pd=2.58 ps=2.58
* bit 1: two units a side (one MIM of twice the area), its switch twice bit 0's (6 x 5 um) for the same Q
XC1p  tp  x1p         sky130_fd_pr__cap_mim_m3_1 w=8.5  l=8.5
XC1n  tn  x1n         sky130_fd_pr__cap_mim_m3_1 w=8.5  l=8.5
XMs1  x1p g1  x1n vss sky130_fd_pr__nfet_01v8    w=5    l=0.15 nf=1 m=6 mult=6 ad=0.725 as=0.9667 pd=5.29 ps=7.053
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
