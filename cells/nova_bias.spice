* ==== nova_bias ===================================================================================
* the bias of nova-merge: two references with start-up and enable (a V/R loop and a PTAT loop), the unit
* current Iu that they make together, a replica of one cell that biases the transconductor gates, the
* tank's centre tap vct, the buffer's gate vbp and the drain bleed's gate vbl
* ==================================================================================================

* ---- nova_bias_ref: the reference loop, with start-up and disable
* a threshold-referenced loop: V = Vgs(M1) / Rr, M1's gate-source voltage across the poly resistor Rr, so
* V follows 1/R of the same res_high_po as the drain loads RL and rises toward cold with Vgs (+8% at
* -40 C, -10% at 105 C against 27 C at tt 1.8 V); in nova_bias_open it sets the unit current from room
* temperature up (design review C1, F-c, F-d); the loop (M1 common source into bo, M2 following bi onto a,
* bo and bi being one node b in nova_bias) is a feedback amplifier
* bo (M1's drain) and bi (M2's gate): the loop's two ends, joined in nova_bias so that the stability bench
* (benches/biasloop.spice) can break it there
* pins: en (in) enable, CMOS; enb (in) its complement; bo (out) loop end, M1's drain; bi (in) loop end, M2's
*   gate; a (out) M1's gate, = Vgs(M1); c (out) the pfet mirror's gate, V / 2 a 5 um finger; vdd (supply);
*   vss (ground)
.subckt nova_bias_ref en enb bo bi a c vdd vss
* M1, M2 and the mirror are lvt, so that the stack |Vgs(p diode)| + Vgs(M1) + Vov(M2) fits under 1.62 V at
* ss, -40 C (~1.55 V; ~2.0 V with the standard devices: Design failures: threshold-referenced bias did not
* fit under 1.62 V)
* M1: nfet_01v8_lvt 2 x 2 um / 1 um at 10 uA (2.5 uA/um, moderate inversion): Vgs ~0.61 V at tt, 0.66 V at
* ss -40 C, 0.60 V at ss 105 C, 0.55 V at ff 105 C (op of one device, a scratch run)
XM1     bo a   vss vss sky130_fd_pr__nfet_01v8_lvt    w=2    l=1    nf=1 m=2 mult=2 ad=0.29   as=0.58   pd=2.29 ps=4.58
* M2: the follower that puts bi - Vgs(M2) on a; same size as M1
XM2     c  bi  a   vss sky130_fd_pr__nfet_01v8_lvt    w=2    l=1    nf=1 m=2 mult=2 ad=0.29   as=0.58   pd=2.29 ps=4.58
* Rr: res_high_po 0.35 um, l = 56.5 um: 717 ohm heads + 996 ohm/um = ~57.0 kohm, V = 0.61 V / 57 k = 10.6 uA
XRr     a  vss vss     sky130_fd_pr__res_high_po_0p35        l=56.5
* mirror unit: pfet_01v8_lvt, one 5 um finger, L = 1 um, at 5 uA (1 uA/um): |Vgs| ~0.65 V at tt, ~0.83 V at
* ss -40 C, which leaves M2 ~0.1 V of Vds at 1.62 V there; MPd the diode (2 fingers, V), MPb feeds M1
XMPd    c  c   vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5    l=1    nf=1 m=2 mult=2 ad=0.725  as=1.45   pd=5.29 ps=10.58
XMPb    bo c   vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5    l=1    nf=1 m=2 mult=2 ad=0.725  as=1.45   pd=5.29 ps=10.58
* Cb: the dominant pole on bo, 16 x 16 um MIM (0.5 pF), top plate on bo
XCb     bo vss         sky130_fd_pr__cap_mim_m3_1     w=16   l=16
* Cc: the mirror gate held to vdd (supply rejection), 12 x 12 um MIM (0.3 pF), top plate on c
XCc     c  vdd         sky130_fd_pr__cap_mim_m3_1     w=12   l=12
* start-up: weak MPs (0.42 / 8 um, vdd across it: 0.8 uA at 105 C and 1.62 V to 2.4 uA at -40 C and 1.98 V)
* pulls s high while a is low
XMPs    s  enb vdd vdd sky130_fd_pr__pfet_01v8        w=0.42 l=8    nf=1            ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MNsd (lvt, gate a) pulls s down once a is up: a sits at 0.52 to 0.69 V running, and s at 0.043 V or less
XMNsd   s  a   vss vss sky130_fd_pr__nfet_01v8_lvt    w=2    l=0.5  nf=1            ad=0.58   as=0.58   pd=4.58 ps=4.58
* MNs pulls the mirror gate c down, and so turns the loop on, only while s is high
XMNs    c  s   vss vss sky130_fd_pr__nfet_01v8        w=0.42 l=8    nf=1            ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* disable: c to vdd, s and bo to vss (minimum switches: they carry no current while en is high)
XMPoff  c  en  vdd vdd sky130_fd_pr__pfet_01v8        w=1    l=0.15 nf=1            ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNoffs s  enb vss vss sky130_fd_pr__nfet_01v8        w=1    l=0.15 nf=1            ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNoffb bo enb vss vss sky130_fd_pr__nfet_01v8        w=1    l=0.15 nf=1            ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends nova_bias_ref

* ---- nova_bias_ptat: the PTAT reference loop, with start-up and disable
* the V/R loop's form with its resistor replaced by a diode K = 8 times wider than M1a and a resistor Rp in
* series: M1a (gate a) and M1b (gate and drain a, source r) carry the same current P, so
* Vgs(M1a) = Vgs(M1b) + P Rp, and P = dVgs / Rp: n kT/q ln 8 / Rp in weak inversion, with a part in
* moderate inversion that follows sqrt(P / mu); P rises toward hot (+18% from 27 to 105 C, -16% at -40 C,
* at tt 1.8 V) and follows ~1/R^1.3 of the same res_high_po as the drain loads over the res corner (-12% at
* ss, +17% at ff, 27 C; design description, Budgets: core current over PVT; design review R1, G-a); the
* loop (M1a common source into bo, M2 following bi onto a, the diode and Rp under a, the pfet mirror back
* to bo; bo and bi being one node b2 in nova_bias) is a feedback amplifier: its DC loop gain is
* (gm(M1a) - gm(M1b) / (1 + gm(M1b) Rp)) times b2's impedance, positive (negative feedback), ~28 dB
* bo (M1a's drain) and bi (M2's gate): the loop's two ends, joined in nova_bias so that the stability bench
* (benches/ptatloop.spice) can break it there
* pins: en (in) enable, CMOS; enb (in) its complement; bo (out) loop end, M1a's drain; bi (in) loop end, M2's
*   gate; a (out) M1a's gate, the P copies' gate; c (out) the pfet mirror's gate, P / 2 a finger; vdd
*   (supply); vss (ground)
.subckt nova_bias_ptat en enb bo bi a c vdd vss
* M1a: nfet_01v8_lvt, 4 fingers of 2 um / 1 um (the V/R loop's M1 finger) at P (~0.73 uA a finger at tt,
* moderate inversion); its copies in nova_bias_open (gate a2 there) carry P / 4 a finger; L = 1 um, at
* which P rises more toward hot than at 2 um (Design failures: the unit current followed the supply)
XM1a    bo a   vss vss sky130_fd_pr__nfet_01v8_lvt    w=2    l=1    nf=1 m=4 mult=4 ad=0.29 as=0.435 pd=2.29 ps=3.435
* M1b: the same finger, 8 x M1a's fingers (K = 8: ln K = 2.08, so a 5% error in the mirror's ratio moves P
* by ~2.5%)
XM1b    a  a   r   vss sky130_fd_pr__nfet_01v8_lvt    w=2    l=1    nf=1 m=32 mult=32 ad=0.29 as=0.3081 pd=2.29 ps=2.433
* Rp: res_high_po 0.35 um, l = 23 um: 717 ohm heads + 996 ohm/um = ~23.6 kohm, P ~2.9 uA at tt 27 C
XRp     r  vss vss     sky130_fd_pr__res_high_po_0p35        l=23
* M2: the follower that puts bi - Vgs(M2) on a; 4 fingers, so that bo stays low (~1.1 V) and the mirror's
* output MPb keeps its Vds at 1.62 V
XM2     c  bi  a   vss sky130_fd_pr__nfet_01v8_lvt    w=2    l=1    nf=1 m=4  mult=4  ad=0.29   as=0.435  pd=2.29 ps=3.435
* mirror: pfet_01v8_lvt, 2 fingers of 5 um / 2 um each side (MPd the diode, MPb feeds M1a): L = 2 um
* halves the ratio's change with the supply against 1 um (MPb's Vds follows vdd, MPd's does not; Design
* failures: the unit current followed the supply)
XMPd    c  c   vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5    l=2    nf=1 m=2  mult=2  ad=0.725  as=1.45   pd=5.29 ps=10.58
XMPb    bo c   vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5    l=2    nf=1 m=2  mult=2  ad=0.725  as=1.45   pd=5.29 ps=10.58
* Cb, Cc as in nova_bias_ref: the dominant pole on bo, and the mirror gate held to vdd
XCb     bo vss         sky130_fd_pr__cap_mim_m3_1     w=16   l=16
XCc     c  vdd         sky130_fd_pr__cap_mim_m3_1     w=12   l=12
* start-up: MPs pulls s high while a is low, MNs pulls c down while s is high, and MNsd (gate a) pulls s
* down once a is up, which releases the loop. a sits lower here than in nova_bias_ref (0.41 to 0.57 V
* running), and P falls toward cold while a pull-up's current rises toward cold and with vdd, so the
* release is sized at -40 C and 1.98 V (Design failures: the PTAT loop's start-up stayed on at ff, res
* high, 1.98 V, -40 C). Figures: probe copies in scratch operating points over tt, ss, ff, sf and fs, res
* and cap low to high, 1.62 and 1.98 V, -40 to 105 C
* MPs: 0.42 um / 16 um, vdd across it: 0.37 uA at 105 C and 1.62 V to 1.20 uA at -40 C and 1.98 V
XMPs    s  enb vdd vdd sky130_fd_pr__pfet_01v8        w=0.42 l=16   nf=1            ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MNsd: lvt, 14 um / 0.5 um: 2.7 to 8.5 uA at the running a with its drain at 0.2 V, at least 2.4 x MPs, so
* that s sits at 0.016 V or less running; no wider, since its gate loads a, whose pole sets the loop's
* phase margin
XMNsd   s  a   vss vss sky130_fd_pr__nfet_01v8_lvt    w=14   l=0.5  nf=1            ad=4.06   as=4.06   pd=28.58 ps=28.58
* MNs: 0.42 um / 2 um: s's capacitance is mostly MNs's gate, so the shorter gate lets s rise on MPs's small
* current, and MNs pulls c down harder while s is high
XMNs    c  s   vss vss sky130_fd_pr__nfet_01v8        w=0.42 l=2    nf=1            ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* disable: c to vdd, s and bo to vss, as in nova_bias_ref
XMPoff  c  en  vdd vdd sky130_fd_pr__pfet_01v8        w=1    l=0.15 nf=1            ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNoffs s  enb vss vss sky130_fd_pr__nfet_01v8        w=1    l=0.15 nf=1            ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNoffb bo enb vss vss sky130_fd_pr__nfet_01v8        w=1    l=0.15 nf=1            ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends nova_bias_ptat

* ---- nova_bias_open: the whole of nova_bias, with each reference loop's two ends as ports
* pins: en (in) enable, CMOS; gp (out) MA_cs's gate bias, through 18 kohm; gn (out) MB_cs's gate bias, through
*   18 kohm; vct (out) the tank's centre tap; vbp (out) the buffer's current-source gate; vbl (out) the drain
*   bleed's gate; vdd (supply); vss (ground); bo (out) the V/R loop's end, M1's drain; bi (in) the V/R loop's
*   end, M2's gate; bo2 (out) the PTAT loop's end, M1a's drain; bi2 (in) the PTAT loop's end, M2's gate;
*   tp (in) tank node, a replica switch's gate; tn (in) the other tank node, the other replica switch's gate
.subckt nova_bias_open en gp gn vct vbp vbl vdd vss bo bi bo2 bi2 tp tn

* ---- enable inverter
* static CMOS, minimum sizes; draws nothing when settled
XMPi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMNi enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- references
* V: the V/R loop, V = Vgs(M1) / Rr (~10.6 uA at tt 27 C), falls toward hot; its nodes a (M1's gate) and c
* (its mirror's gate, V / 2 a 5 um finger)
Xref  en enb bo  bi  a  c  vdd vss nova_bias_ref
* P: the PTAT loop, P = dVgs / Rp (~2.9 uA at tt 27 C), rises toward hot; a2: its M1a's gate (P / 4 a 2 um
* finger); c2: its mirror's gate (P / 2 a 5 um / 2 um finger)
Xptat en enb bo2 bi2 a2 c2 vdd vss nova_bias_ptat

* ---- the unit current Iu: the smaller of the V/R part and the PTAT part
*   Iu = V - 2 max(0, V / 2 - kX P / 4) = min(V, kX P / 2)  (V, P: the two loops' currents)
* From room temperature up the V/R part is the smaller (Iu falls ~10% to 105 C, so that ff_hot keeps its
* switch headroom: Design failures: a current that rises toward hot spends ff_hot's headroom); toward cold
* the PTAT part (-16% from 27 to -40 C) takes over from the V/R part (+8%), so that the cold current, and
* with it the drains' drop at ss_cold, falls to what the settled swing needs. Knob: kX (MNpx's width) sets
* the cold current: ss_cold's settled swing at code 3, vtune 0 (>= 0.45 V) against ff_cold's switch
* headroom, both set by it (Design failures: the settled swing at ss_cold against ff_cold's headroom)
* the V/R part's excess over the PTAT part, compared at half scale at x: MPvx sources V / 2 (one finger
* from c), MNpx sinks kX P / 4 (kX = 11 fingers of 2.05 um against M1a's 2 um finger, 11.3, gate a2: ~20%
* over V / 2 at tt 27 C, so that the PTAT part takes over below ~0 C), and the diode MNx takes the excess
* E (x falls to ~0.1 V and MNx is off while the PTAT part is the larger)
XMPvx  x   c   vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5  l=1    nf=1              ad=1.45   as=1.45   pd=10.58 ps=10.58
XMNpx  x   a2  vss vss sky130_fd_pr__nfet_01v8_lvt    w=2.05 l=1  nf=1 m=11 mult=11 ad=0.3243 as=0.3243 pd=2.553 ps=2.553
XMNx   x   x   vss vss sky130_fd_pr__nfet_01v8_lvt    w=2  l=2    nf=1              ad=0.58   as=0.58   pd=4.58  ps=4.58
* the unit at z: MPvz sources V (two fingers from c, as the loop's own diode), MNxo takes 2 E (twice MNx)
* away, and the diode MNz carries the rest, Iu = V - 2 E; the V/R part is copied from c only, since a copy
* on M1's gate a would not sit at M1's Vds (Design failures: a current that rises toward hot spends
* ff_hot's headroom, attempt 4)
XMPvz  z   c   vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5  l=1    nf=1 m=2  mult=2  ad=0.725  as=1.45   pd=5.29  ps=10.58
XMNxo  z   x   vss vss sky130_fd_pr__nfet_01v8_lvt    w=2  l=2    nf=1 m=2  mult=2  ad=0.29   as=0.58   pd=2.29  ps=4.58
XMNz   z   z   vss vss sky130_fd_pr__nfet_01v8_lvt    w=2  l=2    nf=1 m=4  mult=4  ad=0.29   as=0.435  pd=2.29  ps=3.435
* MNzo: a copy of MNz, the unit's sink under the cascode (z ~0.60 V and y ~0.57 V at tt 27 C, a scratch
* operating point of nova_bias: the copy sees its diode's Vds)
XMNzo  y   z   vss vss sky130_fd_pr__nfet_01v8_lvt    w=2  l=2    nf=1 m=4  mult=4  ad=0.29   as=0.435  pd=2.29  ps=3.435
* MNc: the cascode of the unit's sink MNzo, 8 fingers of 2 um / 1 um (lvt), gate at vcas (1.14
* to 1.28 V): their drains y sit at 0.54 to 0.59 V whatever the supply, while cu follows vdd - |Vgs(MPu)|
* (0.80 V at ss -40 C 1.62 V to 1.46 V at ff 105 C 1.98 V), so that Iu follows the supply about half as
* much (Design failures: the unit current followed the supply)
XMNc   cu  vcas y   vss sky130_fd_pr__nfet_01v8_lvt    w=2  l=1    nf=1 m=8  mult=8  ad=0.29   as=0.3625 pd=2.29  ps=2.862
* vcas: P / 2 (one finger from c2) through two stacked diodes MNk1, MNk2 (lvt, 2 um / 2 um)
XMPk   vcas c2  vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5  l=2    nf=1              ad=1.45   as=1.45   pd=10.58 ps=10.58
XMNk1  vcas vcas k  vss sky130_fd_pr__nfet_01v8_lvt    w=2  l=2    nf=1              ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNk2  k    k   vss vss sky130_fd_pr__nfet_01v8_lvt    w=2  l=2    nf=1              ad=0.58   as=0.58   pd=4.58  ps=4.58
* MPu: the unit's diode, pfet_01v8_lvt, 2 fingers of 5 um / 1 um carrying Iu (Iu / 2 a finger, as the V/R
* loop's mirror): every output below mirrors from cu, so a second replica (the quadrature pair of cells)
* is a second copy of these outputs and leaves both loops as they are
XMPu   cu  cu  vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5  l=1    nf=1 m=2  mult=2  ad=0.725  as=1.45   pd=5.29  ps=10.58
* Ccu: cu held to vdd (supply rejection), 12 x 12 um MIM (0.3 pF), top plate on cu
XCcu   cu  vdd         sky130_fd_pr__cap_mim_m3_1     w=12 l=12
* disable: cu to vdd; x, z, y and vcas to vss (with en low no device else holds y and vcas)
XMPoffu cu  en  vdd vdd sky130_fd_pr__pfet_01v8       w=1  l=0.15 nf=1              ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNoffx x   enb vss vss sky130_fd_pr__nfet_01v8       w=1  l=0.15 nf=1              ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNoffz z   enb vss vss sky130_fd_pr__nfet_01v8       w=1  l=0.15 nf=1              ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNoffy y   enb vss vss sky130_fd_pr__nfet_01v8       w=1  l=0.15 nf=1              ad=0.29   as=0.29   pd=2.58  ps=2.58
XMNoffk vcas enb vss vss sky130_fd_pr__nfet_01v8      w=1  l=0.15 nf=1              ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---- replica of one cell
* a tail under a switch pair, 5 um fingers as in the cells
* MPrep: 5 Iu (10 fingers from cu, 60 uA at tt 27 C in a scratch operating point of nova_bias: 2.5 Iu a
* tail finger); its fingers set the core current, between ss_hot's least swing and ff_hot's switch
* headroom (Design failures: the gain per mA)
XMPrep vgt cu  vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5  l=1    nf=1 m=10 mult=10 ad=0.725 as=0.87 pd=5.29 ps=6.348
* MRsp, MRsn: a switch finger each, its gate on a tank node (tp, tn) like the cell's pair; with the LO
* running the pair's common source follows the swing's peaks as the cells' tails do, so that the running
* core stays near the replica's operating point (Design failures: the core current runs above the
* replica's operating point); the pair adds one switch finger's gate to each tank node, 2.5% of the
* switches' 40
XMRsp  vgt tp  rt  vss sky130_fd_pr__nfet_01v8        w=5  l=0.15 nf=1            ad=1.45   as=1.45   pd=10.58 ps=10.58
XMRsn  vgt tn  rt  vss sky130_fd_pr__nfet_01v8        w=5  l=0.15 nf=1            ad=1.45   as=1.45   pd=10.58 ps=10.58
* MRt: two tail fingers (5 um, 0.15 um) driven by the pair's common source, its gate tied to the pair's
* drains (a wide-swing composite diode), so it conducts at the tail's true Vds: vct - Vgs(switch) at the
* operating point, and with the LO running a tail of 24 fingers (nova_gm) follows its 2.5 Iu a finger
XMRt   rt  vgt vss vss sky130_fd_pr__nfet_01v8        w=5  l=0.15 nf=1 m=2 mult=2 ad=0.725  as=1.45   pd=5.29  ps=10.58
* vgt decoupling, 25 x 25 um MIM (1.25 pF), top plate on vgt: the composite diode's pole, and the RF that
* leaks back through the gate resistors
XCvgt  vgt vss         sky130_fd_pr__cap_mim_m3_1     w=25 l=25
* gate resistors: res_high_po 0.35 um, l = 17.3 um, ~18 kohm each: a light shunt on the matched input's
* gate node; tau with the 2.1 pF DC block ~38 ns: the gate's DC shift, which the tail's swing pumps in
* through Cgd once the LO runs, settles before conv confirms the LO at 250 ns (design review C4; Design
* failures: gain under 22 dB on the extracted core at ss_hot and ff_cold)
XRgp   vgt gp  vss     sky130_fd_pr__res_high_po_0p35      l=17.3
XRgn   vgt gn  vss     sky130_fd_pr__res_high_po_0p35      l=17.3

* ---- centre tap vct = Vgs(MCs) + 7 Iu Rct
* the ~85 uA keeps vct's source resistance (Rct + 1 / gm(MCs), ~2.5 kohm) short against Cvct and the tank,
* so that vct settles soon after the oscillator starts (design review C4)
* MPct: 7 Iu (14 fingers from cu, 83 uA at tt 27 C in a scratch operating point of nova_bias)
XMPct   vct cu  vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5  l=1    nf=1 m=14 mult=14 ad=0.725 as=0.8286 pd=5.29 ps=6.046
* MCs: a diode switch replica, 4 switch fingers at ~4 uA/um (a switch runs at ~4 uA/um at balance), so
* vct follows the switch Vgs
XMCs    vct vct cr  vss sky130_fd_pr__nfet_01v8        w=5  l=0.15 nf=1 m=4  mult=4  ad=0.725 as=1.087  pd=5.29 ps=7.935
* Rct: res_high_po 0.35 um, l = 1.0 um: ~1.96 kohm (the kit's tt model); Ic Rct = 7 Iu Rct ~0.16 V, the
* tail's Vdsat and margin above the switch Vgs, as a scaled device voltage, not a current times a poly
* resistor: 7 (Rct / Rr) Vgs(M1) where the V/R part sets Iu (room temperature up), 7 (kX / 2) (Rct / Rp)
* dVgs where the PTAT part does (cold)
XRct    cr  vss vss     sky130_fd_pr__res_high_po_0p35      l=1.0
* vct decoupling >= 5 pF: 2 x (36 um)^2 MIM, 5.2 pF, top plate on vct: the tank's centre tap at 2 f_LO
XCvct1  vct vss         sky130_fd_pr__cap_mim_m3_1     w=36 l=36
XCvct2  vct vss         sky130_fd_pr__cap_mim_m3_1     w=36 l=36
* disable: vgt and vct to vss
XMNoffg vgt enb vss vss sky130_fd_pr__nfet_01v8        w=1  l=0.15 nf=1              ad=0.29  as=0.29   pd=2.58 ps=2.58
XMNoffc vct enb vss vss sky130_fd_pr__nfet_01v8        w=1  l=0.15 nf=1              ad=0.29  as=0.29   pd=2.58 ps=2.58

* ---- buffer bias vbp
* MNb (lvt, 5 x 2 um / 1 um = 2.5 x M1, gate on a) sinks 2.5 x V, the buffer's 25 uA (23 uA at tt 27 C in a
* scratch operating point of nova_bias), from the diode pfet MPbuf
XMNb   vbp a   vss vss sky130_fd_pr__nfet_01v8_lvt w=2  l=1 nf=1 m=5 mult=5 ad=0.348 as=0.348 pd=2.748 ps=2.748
* MPbuf: one diode pfet_01v8, 12 um / 1 um (the buffer's contract)
XMPbuf vbp vbp vdd vdd sky130_fd_pr__pfet_01v8     w=12 l=1 nf=1            ad=3.48  as=3.48  pd=24.58 ps=24.58

* ---- drain bleed gate vbl
* vbl: the gate-drain node of MPbl, one diode-connected pfet_01v8_lvt finger of 5 um / 2 um (source and
* n-well at vdd) carrying Iu: a bleed pfet of the same finger with its gate on vbl carries Iu (at its own
* Vds), and follows the core current, which comes from the same unit; MPl copies Iu / 2 from cu into the
* diode MNl, and MNbl (2 fingers) sinks Iu from MPbl (12.7 uA at tt 27 C, ~11% over Iu, in a scratch
* operating point of nova_bias: MPl's Vds is larger than MPu's); lvt, so that MNbl stays out of triode
* (Design failures: the bleed in triode moved the LO at ff_cold); the fingers of MPbl and MNbl are the
* knob for a diode of more fingers
XMPl   nl  cu  vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5  l=1    nf=1              ad=1.45   as=1.45   pd=10.58 ps=10.58
XMNl   nl  nl  vss vss sky130_fd_pr__nfet_01v8_lvt    w=2  l=1    nf=1              ad=0.58   as=0.58   pd=4.58  ps=4.58
XMNbl  vbl nl  vss vss sky130_fd_pr__nfet_01v8_lvt    w=2  l=1    nf=1 m=2  mult=2  ad=0.29   as=0.58   pd=2.29  ps=4.58
XMPbl  vbl vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt    w=5  l=2    nf=1              ad=1.45   as=1.45   pd=10.58 ps=10.58
* Cbl: vbl held to vdd, 12 x 12 um MIM (0.3 pF), top plate on vbl
XCbl   vbl vdd         sky130_fd_pr__cap_mim_m3_1     w=12 l=12
* disable: vbl to vdd (the bleed off), nl to vss
XMPoffl vbl en  vdd vdd sky130_fd_pr__pfet_01v8       w=1  l=0.15 nf=1              ad=0.29  as=0.29   pd=2.58 ps=2.58
XMNoffl nl  enb vss vss sky130_fd_pr__nfet_01v8       w=1  l=0.15 nf=1              ad=0.29  as=0.29   pd=2.58 ps=2.58

* ---- wire loads until drawn (estimates, as nova_merge says of its own)
* vgt: its wire 20 fF and XCvgt's top-plate fringe 5 fF (its bottom plate is on vss)
Cwvgt vgt vss 25f
* vct: its wire to the tank's centre tap 30 fF and XCvct's top-plate fringe 10 fF
Cwvct vct vss 40f
* the gate-bias wires to the transconductor
Cwgp  gp  vss 20f
Cwgn  gn  vss 20f
* the vbp wire to the buffer
Cwvbp vbp vss 20f
* the references' nodes a, c, a2 and c2, and the unit's cu
Cwa   a   vss 10f
Cwc   c   vss 10f
Cwa2  a2  vss 10f
Cwc2  c2  vss 10f
Cwcu  cu  vss 10f
* the vbl wire to the combiner's bleed
Cwvbl vbl vss 20f

.ends nova_bias_open

* ---- nova_bias: the whole block, its reference loops closed at b and b2 (benches/biasloop.spice and
* benches/ptatloop.spice open them there)
* pins: en (in) enable, CMOS (low: no current but leakage); gp (out) MA_cs's gate bias, through 18 kohm; gn
*   (out) MB_cs's gate bias, through 18 kohm; vct (out) the tank's centre tap; vbp (out) the buffer's
*   current-source gate; vdd (supply); vss (ground); tp (in) tank node, a replica switch's gate; tn (in) the
*   other tank node; vbl (out) the drain bleed's gate
.subckt nova_bias en gp gn vct vbp vdd vss tp tn vbl
Xopen en gp gn vct vbp vbl vdd vss b b b2 b2 tp tn nova_bias_open
.ends nova_bias
