# nova-merge: design description

nova-merge turns a differential 2.4 GHz ISM signal into a differential 10 MHz IF on SKY130 with one
double-balanced, current-reusing LNA-mixer-VCO: one bias current runs through the transconductor that
amplifies the RF and, stacked on it, the cross-coupled pair that oscillates and commutates that current.
This document describes the circuit as the netlists in cells/ hold it (section 1), says how each figure of
the sign-off is measured (section 2), at which corners (section 3), and to which design budgets the circuit
is sized (section 4); section 5 gives the model's equations. Other files cite it as "design description,
SECTION: SUBSECTION", for example "design description, Budgets: headroom".

The figures in sections 1 and 4 are design values (the sizes in the netlists, and hand calculations from
them) and design budgets, not results. Results are in the README's results table, the datasheet and the
records of results/, each with the run that made it; section 6 lists them. The limits themselves are the
specification's, in signoff/nova.limits.toml, and no budget here eases one: a budget is a design target
with margin inside its limit.

## 1. Signal path

### 1.1 Overview

```
          package          lumped (Q = 10)   nova_core (drawn)                        nova_combiner  nova_ifbuf
 port_p --[1 nH]-- rfp --Lg-- inp -|Cdc|- gp -- MA_cs -- ta -- MA1 MA2 -- da1 da2 --RL--R--+
 port_n --[1 nH]-- rfn --Lg-- inn -|Cdc|- gn -- MB_cs -- tb -- MB1 MB2 -- db1 db2 --RL--R--+-- ifp/ifn --|Cac|-- pfet SF -- outp/outn
                              sp, sn --Ls-- vss        tank tp/tn: Ccpl to each drain, 2L (centre tap vct),
                                                       three varactor sections a side, 2-bit MIM band bank
 nova_bias (en): V/R loop and PTAT loop -> unit current Iu -> stacked replica of one cell -> gate bias vgt
                 (through 18 kohm to gp, gn); vct; vbp (buffer); vbl (drain bleeds)
```

Two cells share one tank. Cell A's tail MA_cs is driven from rfp, cell B's tail MB_cs from rfn; each cell's
switch pair (MA1 MA2, MB1 MB2) oscillates on the shared tank tp/tn and commutates its own tail current.
With s(t) = 1 while v(tn) > v(tp), I a tail's DC current and g v its RF current, the four drains carry:

| drain | switch gate | its Ccpl goes to | DC part | RF part |
|---|---|---|---|---|
| da1 | tn | tp | I s | +g v s |
| da2 | tp | tn | I (1 - s) | +g v (1 - s) |
| db1 | tp | tn | I (1 - s) | -g v (1 - s) |
| db2 | tn | tp | I s | -g v s |

ifp joins da1 and db1 through one combiner R each, ifn joins da2 and db2: each IF node joins one drain of
each cell, on opposite tank nodes. The LO parts add to I s + I (1 - s) = I, a DC, and cancel; the RF parts
add to g v (2s - 1) at ifp and its negative at ifn, the mixed product. The combiner's R between the two
drains of an IF node also keeps tp and tn from being shorted at the LO.

The core (nova_gm, nova_quad, nova_tune, joined in nova_core) is drawn by layout/core.py and every row runs
on its extraction; nova_combiner, nova_bias and nova_ifbuf stay schematics. The inductors and the package
are lumped models with Q = 10 at 2.44 GHz, outside the drawn core.

### 1.2 Transconductor

nova_gm holds the two tails, MA_cs and MB_cs: nfet_01v8, 24 fingers of 5 um by 0.15 um a side, one instance a
side so that the two draw their mismatch apart. The width is set for RF current per mA through the matched
input (gm/ID tables of tools/gmid), in moderate inversion; the input's own capacitance is the device's Cgs,
with no MIM across gate and source, so that the input resonance moves little with the cap corner. Each gate
takes the RF through a DC block Cdc of 4 x (16 um)^2 MIM (2.1 pF), in series with the input loop and resonated
with it by Lg; Cdc is small enough that the gate resistors of the bias block (18 kohm) settle the gate's DC
within a few tens of ns. The sources sp and sn go to the degeneration inductors Ls in the top cell, which set
the real part of the input impedance with Lg's loss and the gate resistance estimate.

### 1.3 Switching quad

nova_quad holds the two cross-coupled pairs, MA1 MA2 on tail ta and MB1 MB2 on tail tb, each switch
nfet_01v8 of 20 fingers of 5 um by 0.15 um, wired as in the table of 1.1, and the four coupling capacitors
Ccpl, (22 um)^2 MIM (0.97 pF), top plate on the tank. The switches run in moderate inversion: a small Vgs
keeps them under vct with headroom, and a swing of about 0.4 V peak differential commutates them fully. Their
gates are part of the tank's fixed device capacitance.

### 1.4 Tank and band bank

The tank is the centre-tapped inductor 2L of the top cell (two uncoupled halves of 3.5 nH and 5.37 ohm: 7 nH
differential, Q = 10, about 1.07 kohm in parallel), its centre tap at vct, and the capacitance of nova_tune,
the switches and the Ccpl branches. nova_tune holds:

- **Varactor sections.** Three sections a side of pfet_01v8 fingers (10 um by 0.5 um; 5, 4 and 5 fingers),
  each with its n-well on the filtered tuning node vtf, its source and drain at vss, and its gate AC-coupled
  to the tank through a MIM Cc (18, 16 and 18 um square) and biased at its section's level through Rb
  (res_high_po, about 41 kohm). With source and drain at vss the channel cannot invert, so each section's C
  falls monotonically as vtune rises over its gate; the three gate levels vb1, vb2, vb3 (0.20, 0.58 and
  0.94 vdd from one divider of res_high_po) spread the three turns over 0..vdd, so that the tuning slope is
  near the span over vdd instead of peaking in one part of vtune (Design failures: one varactor pair on one
  gate level). Each level is decoupled by accumulation pfets (about 1 pF). The divider is closed by the
  nfet MNen only while the tank is biased: its gate ven is the tank's common mode picked off tp and tn by
  two 100 kohm, so en low leaves it without current.
- **vtune's on-chip filter.** vtune reaches vtf through Rvt (res_high_po 0.35 x 2 um, 2.95 kohm under the
  kit's tt models) with Cvt (4 x (30 um)^2 MIM, 7.27 pF) to vss: a pole at 1 / (2 pi 2.95 kohm 7.27 pF) =
  7.4 MHz from an ideal source, 1.7 MHz with the benches' 10 kohm source (an operating-point deck of the
  two devices at tt, 27 C). Its time constant is bounded by the wells' DC current once the LO runs (Design
  failures: vtune's filter held the LO moving).
- **Fixed capacitance.** One accumulation pfet_01v8 finger (10 um by 0.5 um) on each tank node, its source,
  drain and well at vss: a device capacitance, not a MIM, so that the cap corner moves the LO little. It is
  the knob that centres the codes on the drawn tank.
- **Band bank.** Two bits, binary: bit 0 switches a (6 um)^2 MIM a side, bit 1 a (8.5 um)^2 MIM a side (two
  units), each between a tank node and a switch node. An nfet between the two switch nodes of a bit (3 and 6
  fingers of 5 um) closes it differentially; small nfet pull-downs hold the switch nodes at vss when on,
  and pfet pull-ups hold them at vdd when off, so that the off switch's junctions stay reverse biased over
  the swing. Two minimum inverters a bit buffer the pins b0 and b1 (static CMOS levels, b1 the MSB; code 0
  is the highest band).

### 1.5 Series-LC IF path

Each Ccpl joins a switch drain to a tank node. At the LO it is a near short (about 65 ohm at 2.44 GHz
against kilohms of drain load), so each drain's LO current flows into the resonant tank; at the IF it is
an open (about 16 kohm at 10 MHz), so the IF current stays on the drain and develops across the drain
load undamped by the tank. Ccpl and 2L form the series-LC network that separates the two.

### 1.6 Drain loads and RC combiner

nova_combiner holds:

- **RL**, one from each drain to vdd: res_high_po 2.85 um wide, 24.5 um long (about 2.9 kohm, a hand figure
  from the kit's sheet and head resistance).
- **The bleed**, a pfet current source on each drain: 18 fingers of pfet_01v8_lvt, 5 um by 2 um, gate on vbl
  from the bias block, n-well on vdd. Each finger copies the bias block's unit current Iu, as the core's
  current does, so the bleed carries about half of each drain's DC and tracks the core current over the
  corners. RL can then be about twice as large at the same drop, which raises the IF load. The long channel
  gives output resistance well above RL and a small drain (each drain's capacitance moves the LO through
  Ccpl); the lvt device stays saturated at the drop's |Vds| (Design failures: the bleed in triode moved the
  LO at ff_cold).
- **R**, one from each drain to its IF node (res_high_po 1.41 um wide, 20.5 um long, 5 kohm; wide for
  matching).
- **C**, (16 um)^2 MIM (0.51 pF) from each IF node to vss: with the R in parallel and RL, an IF low-pass
  whose corner lies well above 10 MHz and which adds LO rejection at 2.44 GHz for what the cells leave.

### 1.7 IF buffer

nova_ifbuf is one AC-coupled pfet source follower a side into 2 pF: Cac (28 um)^2 MIM (1.58 pF) from the IF
node to the follower's gate, the gate to vss through Rg (res_high_po, about 300 kohm: a coupling corner
under 1 MHz), the follower pfet_01v8 of 8 fingers of 10 um by 0.35 um with its body on its source, and a
pfet current source of 10 fingers of 12 um by 1 um on vbp (10 copies of the bias block's 25 uA diode:
0.25 mA a side). The IF is AC-coupled because the drains sit near vdd - 0.6 V and the follower adds its
|Vgs|: a DC-coupled follower would leave no headroom at 1.62 V.

### 1.8 Bias block

nova_bias (nova_bias_open with its two loops closed) makes, from en:

- **Two references.** The V/R loop (nova_bias_ref) makes V = Vgs(M1) / Rr with M1 and its mirror on lvt
  devices and Rr of the same res_high_po as RL, so V follows 1/R of the drain loads and falls toward hot with
  Vgs. The PTAT loop (nova_bias_ptat) makes P = dVgs / Rp from M1a against a diode eight times as wide with
  Rp in series: P rises toward hot. Each loop has its own start-up (while the loop's gate node is low, a
  weak pull-up holds a start-up node high, which pulls the mirror gate down; once the gate node rises, a
  sense device releases it) and its own disable; each loop is a feedback amplifier, and its phase margin
  is a row (2.15).
- **The unit current.** Iu = V - 2 max(0, V / 2 - kX P / 4) = min(V, kX P / 2), made by comparing V / 2
  with kX P / 4 at a node x (kX = 11 fingers of M1a's finger) and taking twice the excess away at a diode z.
  From room temperature up the V/R part is the smaller, so Iu holds toward hot as V does; toward cold the
  PTAT part takes over, so the core current, and with it the drains' drop at ss_cold, falls as far as the
  settled swing allows (Design failures: a current that rises toward hot spends ff_hot's headroom). Iu is
  cascoded (MNc) into its own pfet diode cu, held to vdd by a MIM, and every output below mirrors from cu.
- **The replica and the gate bias.** A stacked replica of one cell: two tail fingers MRt under one switch
  finger a side (MRsp, MRsn) whose gates are the tank nodes tp and tn, so that the replica's common source
  follows the swing's peaks as the cells' tails do, fed 5 Iu by ten mirror fingers from cu. Its tail's gate
  joins the pair's drains (a composite diode), so the tail conducts at its true Vds; that gate node vgt
  (decoupled by 1.25 pF) drives gp and gn through 18 kohm each (res_high_po). A cell's tail is 24 of the
  replica's 5 um fingers, 12 times the replica's two.
- **The centre tap.** vct = Vgs(MCs) + 7 Iu Rct: 7 Iu (14 fingers from cu) through a diode of four switch
  fingers MCs and the poly resistor Rct. The first term follows the switch Vgs; the second, with Iu from a
  device voltage over the same poly, is a scaled device voltage that stands for the tail's Vdsat, not a
  current times an independent resistor. vct is decoupled by 5.2 pF of MIM: the tank's centre tap at
  2 f_LO.
- **vbp**, the buffer's gate: an lvt nfet of 2.5 times M1's size on the V/R loop's gate node sinks 25 uA
  from one diode pfet_01v8 of 12 um by 1 um.
- **vbl**, the bleeds' gate: one diode pfet_01v8_lvt finger of 5 um by 2 um carrying Iu.
- **Enable.** en low: both loops off, cu and vbl at vdd, vgt, vct and the cascode's nodes at vss; nothing
  but leakage flows (with the varactor divider opened by MNen in nova_tune).
- **A second core.** Every output is a mirror from the unit's diode cu, so the quadrature pair of cells
  that image rejection will add takes a second copy of the replica, vct, vbl and vbp outputs from cu and
  leaves both loops and their phase margins as they are (the outputs' own current, ~0.3 mA, doubles).

### 1.9 Top cell, package and wires

nova_merge joins the four listed blocks and holds what is not drawn: the input inductors Lg (15.5 nH, 23.8
ohm a side), the transconductor's gate resistance as an estimate in series with inp and inn (8 ohm a side:
the kit's MOS models carry none and the extraction is C only), the degeneration inductors Ls (0.38 nH, 0.58
ohm a side), the tank inductor of 1.4 with its thermal-noise sources (2.3), 16 pF of MIM supply
decoupling, and wire-load estimates for the wires between blocks (20 to 40 fF a node), which stay when the
core's own wires come from its extraction. The fixture (benches/fixture.spice) adds the package and the
sources: vdd and ground each through 1 nH and 0.1 ohm damped by 100 ohm, 1 pF from the die's substrate to
the bench ground, the RF from two 50 ohm sources through 1 nH to the pads (0.15 pF each), vtune through
10 kohm, b0, b1 and en through 1 kohm with 1 ns edges, and 2 pF on each output.

### 1.10 Blocks and ports

| block | file | ports |
|---|---|---|
| transconductor | cells/nova_gm.spice | inp inn gp gn sp sn ta tb vss |
| switching quad | cells/nova_quad.spice | ta tb tp tn da1 da2 db1 db2 vss |
| tuning | cells/nova_tune.spice | tp tn vtune b0 b1 vdd vss |
| core (drawn) | cells/nova_core.spice | inp inn gp gn sp sn tp tn da1 da2 db1 db2 vtune b0 b1 vdd vss |
| drain loads and combiner | cells/nova_combiner.spice | da1 da2 db1 db2 ifp ifn vbl vdd vss |
| bias | cells/nova_bias.spice | en gp gn vct vbp vdd vss tp tn vbl |
| IF buffer | cells/nova_ifbuf.spice | ifp ifn outp outn vbp vdd vss |
| top | cells/nova_merge.spice | rfp rfn outp outn vtune b0 b1 en vdd vss |

nova_core, nova_combiner, nova_bias and nova_ifbuf are the listed leaf cells of signoff/nova.toml;
nova_kick.spice (the tank's noise burst) is generated by tools/noise.py. Every multi-finger kit MOSFET is
written at its drawn finger width (w = finger, nf = 1, m = mult = fingers), so that the schematic takes
the model bin of the drawn fingers (design review C7). Pins en, b0 and b1 are static CMOS levels.

## 2. Definitions

Each row of the sign-off is a figure printed by one bench (benches/, with its post script in
benches/post/ or its command), measured as below. Every bench drives the top cell through the one fixture
of 1.9; benches share no results and write no cache.

### 2.1 RF port and input level

The RF port is port_p / port_n, between each 50 ohm source and its package model; rfp and rfn are the pads
behind the package. The two sources run in antiphase, so the differential port is 100 ohm and each side is
matched to 50 ohm. The match is designed at this plane, and the RF voltage, the port currents and the
waves are taken there. The input level -60 dBm is the available power of the 100 ohm differential source:
an EMF of 0.447 mV peak a side.

### 2.2 Tones

A tone's amplitude and frequency come from meas.tone: the record resampled on a uniform grid, the peak
found in the search span, its frequency refined, and its amplitude taken by a least-squares sine fit at
that frequency, so that a tone between FFT bins reads within 0.05 dB (design review DR5). A peak that is
not a tone, or no peak in the span, is an error (NoTone), never a zero.

### 2.3 Running oscillator and transient noise

A figure taken on the running LO needs at least 0.4 V peak differential of v(tp) - v(tn) in its own window,
or the bench gives no figure (meas.tune.osc_freq), so that neither a stopped oscillator nor a stale value
can pass as a frequency (design review DR7). ngspice's devices are silent in transient, so the tank
inductor's halves carry the thermal noise of their series resistance as seeded sources, their density
checked against .noise of the same model (tools/noise.py). The start-up bench's enable run keeps it on
(samples every 10 ps) through the build-up, until the swing is 100 times its floor before enable (2.9);
every other run, the start-up bench's settled-swing run too, applies it as a 2 ns burst at the start
(cells/nova_kick.spice), which starts the oscillator from its balanced operating point without breaking
the time step later. Each sample is a breakpoint, and ngspice takes a tenth of the spacing at first order
after each: a noisy run costs ~4.5 times the points of a 10 ps run, and its first-order steps damp the
settled swing by ~0.8% (Design failures: the noise's steps damped the settled swing).

### 2.4 Conversion gain

|V_IF| / |V_RF| in dB, both peak differential phasors from the same window of one transient (250 to 550
ns): V_RF the phasor of v(port_p) - v(port_n) at the RF tone, fitted with the LO fitted beside it and
dropped; V_IF the tone found in 4 to 16 MHz of v(outp) - v(outn) (meas.conv.conv_point). Rows gain (every
corner) and function_tt (tt) take the worst of the band points.

### 2.5 Band points

The conv bench (benches/conv.py) takes three points: RF 2376 MHz with the LO at 2386 MHz, RF 2452 MHz with
the LO at 2442 MHz, RF 2508 MHz with the LO at 2498 MHz. For each corner:

1. One tuning-curve run: every code at vtune 0, vdd / 4, vdd / 2, 3 vdd / 4 and vdd, each a 40 ns transient
   from the enabled operating point, the frequency over 20 to 40 ns.
2. For each point, the code whose range (vtune 0 up to the curve's highest point) holds the LO target most
   centrally; no such code gives no figure.
3. Confirmation: the settled LO over 250 to 300 ns of a run from the enabled operating point at a guessed
   vtune, until it lies within 2 MHz of the target, five runs at most. The first guess is the code's
   monotone cubic curve shifted by the settled-LO offset that the points confirmed before measured; later
   guesses use the offset through this point's own run, then the secant of its last two runs. An LO not
   confirmed gives no figure.
4. Conversion: a 550 ns run at that code and vtune, its RF tone 10 MHz from the LO just measured, -60 dBm.

Every transient of the conv and model benches runs at a 10 ps step (41 points an LO cycle), pinned there
over every window. The trapezoidal rule holds a resonance of the circuit at f with a phase of 2 atan(pi f h)
a step, so a record reads the oscillation at atan(pi f h) / (pi h), 4.8 MHz low at 2.44 GHz. The benches
take the LO targets and report LOs as the circuit's frequencies (benches/conv.py, circuit_f), and set the
RF source in the record's frame, where it mixes with the LO. A check run (scratch, outside CI: the
conversion deck of tt's middle point from the CI run of commit 794c204, extracted core, at the same vtune)
read the LO at 2442.03, 2440.13 and 2438.37 MHz at 5, 8 and 10 ps (5 to 10 ps: 3.67 MHz, against 3.59 MHz
by the law), and with the RF moved with the LO, the gain at 26.662, 26.659 and 26.656 dB and S11 at
-26.98, -26.97 and -26.97 dB. The 10 ps step halves these benches' CPU (4.14).

A point gives no figure when the LO moves more than 0.5 MHz between the halves of the conversion window
(it has not settled), when the IF tone lies outside 10 +/- 0.5 MHz, when it is not |RF - LO| of the same
window within 0.2 MHz, or when no IF tone is found (design review C4). gain_db is the least of the three
points' gains and s11_db the largest of their S11; a point with no figure leaves both unprinted, so the
rows fail (meas.pick.worst).

### 2.6 S11

The differential reflection at the RF tone, from the incident and reflected waves of the port voltage
v(port_p) - v(port_n) and current (i(vip) - i(vin)) / 2 in the conversion window, Z0 = 100 ohm
differential, printed in dB (negative). Row s11 takes the worst of the band points.

### 2.7 Tuning cover

The tune bench (benches/tune.spice) runs each of the four codes at vtune 0 and at vdd, a 40 ns transient
from the enabled operating point each, and takes f_min (vtune 0) and f_max (vtune vdd) over 20 to 40 ns.
The figure cover_mhz is the largest, over codes, of min(2376 - f_min, f_max - 2508) in MHz; at least 0
means that one code covers the band. Every one of the eight points must swing 0.4 V (2.3), or the bench
fails. Row tune_cover; row core_cover of signoff/core.toml is the same bench and post script, with the
extracted core the one listed cell and the other blocks included as schematics. The 20 to 40 ns window
reads the LO before it settles, so the figure is not the settled cover (see the datasheet's section 6).

### 2.8 LO feedthrough

The loft bench (benches/loft.spice): code 2, vtune vdd / 2, RF sources at zero amplitude (still 50 ohm),
150 ns from the enabled operating point. The LO frequency comes from v(tp) - v(tn) over 50 to 150 ns; the
figure lo_mv is the peak amplitude of v(outp) - v(outn) at exactly that frequency over the same window (a
fit with 2 f_LO fitted beside it and dropped), untrimmed. Each run draws one mismatch sample; row lo_ft is
mean + 3 sigma of 10 fixed-seed samples at each corner. The kit's mismatch draws each MOS's threshold, each
res_high_po's body and heads, and each cap_mim_m3_1's value: the resistors and MIMs carry local mismatch
in the kit's models too (Design failures: the model's LO feedthrough left devices out).

### 2.9 Start-up time

The start-up bench (benches/startup.spice): code 3, vtune 0 (the most tank capacitance and the least swing
of the tune bench). en rises with a 1 ns edge through 1 kohm at 20 ns; t90 is the time from en's 50%
point until the envelope of v(tp) - v(tn) (peak differential in 4 ns windows) reaches 90% of the final
swing and stays there. The enable run has the tank's noise on from t = 0; at its pauses (every 20 ns from 40 ns up
to 0.4 us, every 0.1 us after) it is turned off once the last 4 ns window reaches 100 times the largest window before enable (4 to 20
ns), and the bench checks at the end from the sources' own voltages that the noise was at its set density
(within 5% rms) up to then and zero after, or gives no figure (with no noise at all the oscillator still
starts, from the enable edge, so a figure would otherwise come out). The final swing is the mean envelope
over the last 10% of a 200 ns run from the enabled operating point started by the 2 ns noise burst, which
the bench runs first; it gives no figure when under 0.4 V or drifting more than 2% over that tail. The enable run lasts up to 3 us after enable and is stopped
early only once the rest of it can no longer change the figure: its last 300 ns within 2% of the final
swing, drifting no more than 2%, that trend carried to 3 us still within 2%, and the last window at or over
90%. The post script checks the stop again from the record and fails a run stopped undecided. Rows
startup_slow (ss_cold) and startup (every corner), limit 2 us.

### 2.10 Power

The power bench (benches/power.spice): code 1, vtune vdd / 2, RF sources at zero, the oscillator running,
100 ns from the enabled operating point. The figure p_mw is vdd times the mean bench supply current over
the largest whole number of LO periods that ends at 100 ns inside 50 to 100 ns; never an operating point,
whose metastable balance draws another current than the running circuit. Row power_tt (tt). The same run
gives the core current (the DC through the two Ls resistors) and the headroom figures of 2.14.

### 2.11 Noise figure

The DSB noise figure of the model (5.2), from .noise with the tank held, the switches' noise averaged over
the held states along the LO cycle, referred to the available power of the 100 ohm source at 290 K; a
noiseless conversion reads 0 dB DSB. ngspice has no periodic noise analysis, so it is an estimate and says
so. Row nf_dsb (stretch: printed, gates nothing).

### 2.12 Phase noise

The model's phase noise at 1 MHz offset (5.3): Leeson's expression from the tank's loaded Q, the running
swing and a noise factor taken in the running state, plus the FM of every node that moves the tank
capacitance (vtf, each varactor section's two gates and its level, vct), each with its sensitivity from
short runs of the same bench and its density from .noise at 1 MHz, summed with their correlation. An
estimate. Row pn_1m (stretch).

### 2.13 Model agreement

The model bench (benches/model_bench.py) makes one lean transistor conversion at the band centre (RF 2452
MHz, LO 2442 MHz: the code that holds the LO most centrally, its five-point curve, conv's confirmation, one
550 ns conversion) and the model's gain from block simulations of the same run at the same corner, at the
IF that the conversion measured. gain_err_db = |G_model - G_transistors| in dB, so a model 6 dB low and one
6 dB high both read 6 (design review case 2). Row model_agree.

### 2.14 Headroom rows

From the power bench's window, with two probe fingers (a switch finger and a tail finger of the cells'
size, driven by unity VCVS copies of the running nodes, loading nothing of the IP) that give the kit's
threshold and Vdsat at the running bias:

- sw_margin_v = Vth(switch) - 0.1 V - the largest gate-above-drain voltage of any switch over the window
  (MA1 tn over da1, MA2 tp over da2, MB1 tp over db1, MB2 tn over db2), the switch's Vth at its running
  body and drain bias;
- tail_margin_v = the tails' mean voltage - Vdsat(tail) - 0.1 V.

Rows sw_headroom and tail_headroom (project rows, every corner, at least 0) bound the drains' drop at every
corner in place of a fixed drop at tt.

### 2.15 Loop phase margins

The biasloop and ptatloop benches open one reference loop where nova_bias joins its two ends (nova_bias_open:
bo, a drain, and bi, a gate), close it for DC with a 0 V source and inject 1 V AC in series there; the loop
gain is T = -v(bo) / v(bi). The crossover is the first frequency where |T| falls through 1, and the phase
margin is 180 degrees plus T's phase there (benches/post/biasloop.py). The replica's tank gates sit at vct:
the operating point before the LO swings. No figure when the reference is off at the operating point (its
gate node under 0.3 V), when T is not negative feedback at DC, or when |T| never crosses 1. Rows bias_pm
and ptat_pm (project rows, every corner, at least 60 degrees).

### 2.16 Start-up margin

The margin bench (benches/margin.spice) drives 1 A AC into tp and out of tn and reads the tank's
differential admittance Y in two states at the same code and vtune: en high (the balanced operating point
from which start-up grows) and en low (no bias current: the tank's loss alone). f_res is where Im(Y) of the
enabled state rises through zero nearest 2.44 GHz; g_loss = Re(Y_off) and g_neg = Re(Y_off) - Re(Y_on)
there, and the margin is g_neg / g_loss. Points: code 0 at vtune vdd (the row's), code 0 at vtune 0 and
code 3 at vtune 0 (printed). Row start_margin (project row, ss_hot, at least 2.5).

### 2.17 Idle current

The idle bench (benches/idle.spice, make idle, no row): en held low, the four codes at vtune 0 and vdd in
turn; the mean bench supply current over 100 to 200 ns of each, refused when the two halves of the window
disagree or the tank swings; the largest of the eight.

### 2.18 Linearity levels

make linearity (benches/linearity.py, no row): at tt and the band centre, the RF level is swept with conv's
conversion and its tests of 2.5. Two levels are recorded: the input level at which the transistors'
conversion gain moves 1 dB, either sign, from its -60 dBm value, and the level at which the RF pulls the LO
so that the conversion gives no figure. The model's own large-signal figures are not given (Design
failures: the model's linearity is not the transistors').

## 3. Corners

### 3.1 The five corners

Locked in signoff/nova.limits.toml and signoff/core.limits.toml; passives follow the process (slow with
res and cap high, fast with them low):

| corner | process | vdd (V) | temp (C) | res, cap | what it stresses |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | the power row; the band mid-range in a middle code |
| ss_cold | ss | 1.62 | -40 | high | switch and tail headroom, the settled swing, the start-up row |
| ss_hot | ss | 1.62 | 105 | high | the least swing and the start-up margin; the drains at their lowest (RL high) |
| ff_cold | ff | 1.98 | -40 | low | the highest frequency, current and switch overdrive |
| ff_hot | ff | 1.62 | 105 | low | the least gain: the least gm for the current and the least drain load |

Every row binds at every corner unless it names its corners (startup_slow at ss_cold, power_tt and
function_tt at tt, start_margin at ss_hot). What the corners do to the circuit: at a fixed current the
transconductor's gm falls toward hot (mobility, and gm/ID in moderate inversion), so the gain's worst corner
is fast and hot, where RL is also low; the poly resistor's corner moves RL and the V/R reference together,
so with a current near 1/R the drains' drop I RL holds; at ss_hot RL is high while the switch gates must
come down with the drains, which is why vct follows a replica; MIM and fringe capacitance move by up to
about 14% with the cap corner, which is why the fixed tank and the input match carry none.

### 3.2 Mismatch

The loft bench runs 10 fixed-seed mismatch samples at each of the five corners (2.8); the other benches
run without mismatch.

### 3.3 Crossings

Beside the five corners, `make crossings` runs the conv, tune and power benches and the bias block's loop
benches (biasloop, ptatloop: rows bias_pm and ptat_pm, 2.15) once, outside CI, at the corners of
benches/crossings.toml that the specification's supply and temperature ranges allow:

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| tt_hot_lv | tt | 1.62 | 105 | typical |
| tt_cold_hv | tt | 1.98 | -40 | typical |
| ss_cold_hv | ss | 1.98 | -40 | high |
| ss_cold_rclow | ss | 1.62 | -40 | low |
| ss_hot_rclow | ss | 1.62 | 105 | low |
| ff_cold_rchigh | ff | 1.98 | -40 | high |
| ff_hot_rchigh | ff | 1.62 | 105 | high |

They set the passives against the transistors' corner (slow transistors with low passives, fast with high)
and reach typical process at both ends of the ranges. A crossing where a block stops working or misses a
row is mended and kept, or stands on signoff/pending. The five corners and the crossings sample the ranges;
they are not all of them.

### 3.4 Temperature sweep

`make tempsweep` runs the model bench's band-centre conversion at tt and 1.8 V at -40, 0, 27, 60, 85 and
105 C (signoff sim --at temp=...), and tools/tempsweep.py collects the transistors' gain and S11, the
model's gain, the running core current and the swing into results/tempsweep_tt.txt: the gain against
temperature between the corners (the datasheet gives the curve).

## 4. Budgets

Design targets, typical unless a corner is named; each protects the rows named with it.

### 4.1 Conversion gain

At least 23 dB at each of the five corners on the extracted core (1 dB over the 22 dB limit, for what the
extraction leaves out: wire resistance, the inductors' own spread), and at least 22 dB at every supply and
temperature inside the specification's ranges at each process corner (rows gain, function_tt). The gain is
the product of the chain of 5.1, and each link has its own budget:

- port-to-tail transconductance: 4.2;
- commutation: at least 0.8 of 2/pi;
- drain load at the IF: 4.4;
- the IF low-pass corner at least 50 MHz (IF loss at most 0.3 dB), R 4 to 6 kohm and C about 0.5 to 1 pF a
  node;
- buffer gain at least 0.85 at 10 MHz into 2 pF, the AC-coupling corner at most 1 MHz.

### 4.2 Transconductance

At least 80 mS a side from the port side to the tail (A_in times Y_rf of the model). Through a matched input
the transconductance at a given current rises with the device's fT, so the gain per mA is chosen with the
transconductor's width, that is its current density, as far as the tail's headroom lets it go; the input's
fixed capacitance (pad, the DC blocks'
plates, wires) keeps the port-to-gate gain from following the device's own Cgg, which sets how far a
narrower device pays (Design failures: the gain per mA). The input capacitance is mostly MOS gate
capacitance: the DC blocks (2.1 pF) several times the gate node's capacitance, and no MIM across gate and
source.

### 4.3 Core current over PVT

The core current is not one figure but a set of bounds over the corners:

- At a fixed current the transconductor's gm falls toward hot (about 30% less at ff_hot than at tt for the
  same current, in the model bench's runs on an earlier sizing: Design failures, gain 2.5 dB short at the
  fast and hot crossings), and current alone buys little gain at hot while it spends the switch headroom
  there. So the gain at hot comes from the gain per mA (fT, commutation, a larger load at the same drop:
  4.2, 4.4), and the current rises toward hot only as far as ff_hot's headroom (4.5) allows.
- Toward cold it falls no further than the settled swing at ss_cold allows (4.6).
- At most about 2.8 mA at ff_cold.
- Power binds at tt only: at most 5.5 mW for the whole block at tt (the limit is 6 mW), with the buffer at
  2 x 0.25 mA and the bias block at most 0.3 mA.

The design meets these with Iu = min(V, kX P / 2) (1.8): the V/R part from room temperature up, the PTAT part
toward cold; kX sets the temperature where the PTAT part takes over, and the replica's mirror sets the
level.

### 4.4 Drain load

RL through a poly resistor alone would be about 1.0 to 1.2 kohm at the drop that the headroom allows; the
design puts a bias-tracked pfet bleed beside it (1.6), which carries about half of each drain's DC, so that
RL, and with it the IF load, can be about twice as large at the same drop. The drop I RL is bounded by the
switch and tail headroom at every corner (4.5), not by a fixed drop at tt. Above a few kohm the IF load
saturates: the switches' mean conductance at the crossings (both on) loads the drains.

### 4.5 Headroom

- **Switch**: at the swing peak, where a switch's gate (a tank node, on vct) is highest and its drain
  lowest, the gate may stand over the drain by at most the switch's threshold less 0.1 V, so that the
  switch stays out of triode. Checked at every corner (row sw_headroom, 2.14); the drains' drop and the
  swing both grow with the core current, so it binds where the current is largest against the threshold.
- **Tail**: the tail node at least the tail's Vdsat + 0.1 V, at every corner (row tail_headroom, 2.14).
  vct tracks the switch Vgs plus the tail's Vdsat (1.8).
- At ss_hot the two leave a narrow window: vct - Vgs(switch) >= Vdsat(tail) + 0.1 V while the switch bound
  holds, so the drop and the swing at hot come down with the current.

### 4.6 LO swing

At least 0.45 V peak differential settled, at every corner and crossing, every code and vtune (0.4 V is the
definitions' floor, 2.3). Two benches judge it: the start-up bench's settled swing at code 3, vtune 0, the
point of least swing, and the model bench's running swing. The tune bench's 40 ns points do not, as they
read high while the gate bias and the tank's bias nodes are still settling.

### 4.7 Tuning

- Span: with a two-bit bank, one code covers the band with at least 15 MHz beyond each edge at every
  corner, over vtune 0 to vdd at 1.62 V: each code spans the band + 30 MHz + a code step, and the bank's
  step is at most the span less the band + 30 MHz, so that two neighbouring codes cover every corner's band
  position between them (row tune_cover, with margin).
- Placement: the band mid-range in a middle code at tt (code 1 by the fixed capacitance of 1.4).
- Slope: K_v at the band centre near the span over vdd (about 170 to 200 MHz/V), by the three varactor
  sections on stepped gate levels (1.4), so that the FM terms come down.
- FM: each FM term of 2.12 at most -115 dBc/Hz, and the phase-noise estimate at most -105 dBc/Hz at every
  corner (at most -107 dBc/Hz at tt); the tank's bias nodes (the varactor gates, their levels, vtf, vct)
  are filtered for it (vtune's on-chip RC of 1.4, whose pole the datasheet states), yet settled before conv
  confirms the LO at 250 ns (2.5).
- Tank: 2L 5 to 7 nH differential at Q = 10; the fixed capacitance from devices, not MIM.

### 4.8 LO feedthrough

At most 0.5 mV under mismatch at the buffer output (the limit is 2 mV): the combiner's low-pass gives at
least 25 dB at the LO, the follower's pole lies near 200 MHz. The model's estimate counts every device and
passive that the mismatch samples draw (5.4) and lies within a factor of 2 of their mean + 3 sigma.

### 4.9 Linearity

The two levels of 2.18 at tt, recorded by make linearity and given in the datasheet. No IIP3 or compression
point from the model alone.

### 4.10 Start-up margin

The pairs' small-signal negative conductance at least 2.5 times the tank's loss (inductor, RL and R through
Ccpl, band switch Ron, varactors and their bias) at ss_hot, highest code (row start_margin, 2.16).

### 4.11 Start-up time

t90 at most 1 us at ss_cold (the limit is 2 us), with the bias, vct and gate bias settled within 0.5 us
(2.9).

### 4.12 S11 and the input match

At most -10 dB at tt and at most -9 dB at every corner's band points (the limit is -8 dB). The cap corner
moves any MIM by +/-14%, so the match rests on the gate capacitance; the DC blocks in series move the input
resonance by a small part of their own spread.

### 4.13 Wire loads and gate resistance

Schematics are simulated with estimated wire loads: at least 20 fF on each tank node, drain, tail and gate
node, and each MIM's bottom plate (the kit's MIM model has none). The drawn core's own wires come from its
extraction; the wires between blocks stay as estimates in nova_merge (1.9). The gates are contacted at both
ends, and the transconductor's remaining gate resistance is estimated in series with inp and inn.

### 4.14 Sign-off CPU and time

- CPU: the whole of .ci/run at most 150 CPU-minutes with five corners (at most 80 min on 2 cores; CI stops
  at 120). The cuts for the fifth corner: the start-up bench's enable run stopped once t90 and the creep
  test are decided, and the tank's noise on only through its build-up, its settled run started by the
  noise burst (2.3, 2.9); conv's confirmations carrying the measured offset so that fewer runs are needed
  (2.5); the conv, model, tune and loft benches at a 10 ps step, their LOs read as the circuit's
  frequencies (2.5). tools/cpu.py counts a run's CPU-minutes and simulated transient bench by bench. The
  CI run of commit bc2ed96 read 105.1 CPU-minutes (1189 s wall alone on 8 cores; the review table's CPU
  table gives each bench's share; 123.7 for commit 7e02ddf, on much the same transient: mostly the
  machine's speed); before these last two cuts, the CI run of commit ab3cfdf read 231.8.
- Time: at most 80 us of simulated 2.4 GHz transient in a whole run, and at most 30 min on 8 cores.

## 5. Model

model/ evaluates the figures from equations whose parameters come from short block simulations made by
the model bench in the same run, at that run's corner; each parameter set carries its corner's name and is
refused at another. The blocks and the equations in full are in the model's README; in short:

### 5.1 Conversion gain

G = |A_in| |Y_rf| c(a) |Z_if| |A_buf|. A_in is the port-to-gate voltage gain (package, pad, Lg, gate
resistance, Cdc) and c(a) the commutation, both from a run with the tank driven at the running swing and
the drains free; Y_rf the drains' RF current per gate volt with the tank, the drains and the gate bias held
and the tails on their running trajectory (the tail node's capacitance and gds take their share); Z_if and
A_buf the combiner and the buffer at the IF over the held states. The running state (swing, core current,
drain and tail voltages) comes from the bench's own transient; the held states' gate bias is set by a
secant so that their cycle-mean core current is the running one within 1% (design review M-a, M-b).

### 5.2 Noise figure

F_DSB = (N_src + N_gate + N_drain + N_if) / N_src: N_src the 100 ohm differential source at 290 K over both
sidebands, N_gate the devices ahead of the gates referred to the source, N_drain the core's transistors
mixed by every harmonic of the commutation, N_if the combiner and the buffer at the IF, each from .noise
at the held states (2.11). A noiseless conversion reads 0 dB.

### 5.3 Phase noise

L(1 MHz) = (2 F k T / P_sig)(1 + (f0 / (2 Q df))^2) plus K^2 S_v / (2 df^2) for each node that moves the
tank capacitance, with their correlation (2.12). A section's C depends on its gate less its well, so the
levels' sensitivities sum to -K_v, which the bench prints as a check (k_level_balance).

### 5.4 LO feedthrough

LO = LO_0 + sum_i s_i d_i over every leaf that the mismatch samples draw, each d_i independent with the
kit's own sigma: each MOS's threshold, each res_high_po's body and heads, each MIM's value. The leaves and
their sigma come from the netlist simulated (two listings of the loft deck, mismatch off and every draw at
+1 sigma), so a new device is counted with no change; a MOS's term from held states over the LO cycle, a
resistor's or capacitor's from the LO network driven at the running LO with the element at 1.001 times its
value (benches/model_loft.py, model/mismatch.py). The figure set beside the loft row is mean + 3 sigma.

## 6. Where the figures are

- The README's results table and the datasheet: the whole sign-off's figures at each corner, each with the
  run (commit, configuration, netlist) that made it.
- results/: the records of the long targets (make review, crossings, band, linearity, idle, plots),
  failures too, each file headed by the command that wrote it and the netlist it ran on; each target's
  record is of the design at the commit that wrote it.
- signoff/pending: every open row or item with its best figure and reason.
- Design failures (doc/failures.md): what failed while the design was built, its cause and its fix.
- Design review (doc/design_review.rst): the review cases, their fixes and the runs that cover them.
