# Design failures

Each failure met while building nova-merge, with its cause and its fix. Runs named here are scratch runs of
the schematic at tt unless a corner is named; the benches that now stand in for them are named with the fix.

## Supply package stopped the transient at its first step
- Seen: ngspice stopped at t = 0 with "timestep too small" at the package node pvdd.
- Cause: the fixture's 1 nH package wire with the die's decoupling is an undamped LC, rung by the first step.
- Fix: 100 ohm across each package wire (its loss at high frequency), in `benches/fixture.spice`.

## Thin-oxide nfet as supply decoupling
- Seen: with the 1 nH package the transient stopped at its first step with the nfet gate decoupling on vdd.
- Cause: the nonlinear gate capacitance and the package inductance at the first step (the run did not
  converge); the MIM is linear and leak-free.
- Fix: 9 x (30 um)^2 MIM (16 pF) in `cells/nova_merge.spice`.

## Varactor gate on the tank inverted
- Seen: with the pfet varactor's gate straight on the tank (DC = vct, ~1 V) and its well at vtune, the
  frequency fell again above vtune ~1.3 V.
- Cause: the device reached inversion, and its capacitance rose again.
- Fix: the gate AC-coupled through a 1.8 pF MIM and biased at 0.72 vdd through 50 kohm, so that 0..vdd on the
  well spans accumulation to depletion only (`cells/nova_tune.spice`).

## Threshold-referenced bias did not fit under 1.62 V
- Seen: the first bias (I = Vgs / R) settled with its pfet copy in triode (y at 1.76 V of 1.8 V) and only
  4.4 uA in one branch against 13 uA in the other at tt; at ss_cold the loop sat at 7 uA with the reference
  nfet off.
- Cause: the kit's 1 um pfet needs |Vgs| ~1.05 V at tt and ~1.15 V at -40 C for 11 uA; with a stacked nfet
  Vgs (0.6 to 0.75 V) under it there is no headroom left at 1.62 V.
- Fix: a constant-gm loop (beta multiplier, K = 4) whose pfet diode branch holds only the pfet, one nfet Vds
  and the small drop of Rs; pfet units 40 um / 1 um near weak inversion (`cells/nova_bias.spice`).

## Tail gate ran away while the centre tap charged
- Seen: in a 1 us start-up run at tt, vgt rose to 1.3 V, the supply current to 5.6 mA and the drains fell to
  0.41 V before settling.
- Cause: the replica's switch gate is vct, which charged slowly (22 uA into ~10 pF: its 5.2 pF and the tank);
  with vct low the replica's switch was off, so the composite diode let vgt rise to whatever the 27 uA of the
  replica branch could reach, and the tails followed.
- Fix: the vct branch carries 4 units (44 uA), so vct leads the gate bias, which charges the two 6.3 pF DC
  blocks through the gate resistors (`cells/nova_bias.spice`). Shown by the start-up bench.

## Replica ratio: 5.9 mW at tt
- Seen: with the replica at 1/40 of a cell a 2 us start-up run at tt settled at 3.3 mA, 5.9 mW.
- Cause: while the LO swings, the tail's Vds sits ~0.15 V above the replica's and the 0.15 um tail has DIBL.
- Fix: the replica at 1/36 (5.5 um); the power bench reads 2.58 mA, 4.65 mW at tt (`signoff sim` power, tt).

## Input match tuned low: 21.4 dB
- Seen: a conversion run at tt (code 1, vtune 0.9 V, LO 2.449 GHz) gave 21.4 dB and S11 -8.8 dB; the port
  impedance was 42 + j35 ohm a side.
- Cause: Lg = 12 nH was sized for ~0.3 pF of gate capacitance; the transconductor presents ~0.43 pF with
  Cgd, overlaps and wires, so the input resonated below the band.
- Fix: Lg = 9.7 nH (R 14.9 ohm at Q = 10): 25.2 dB and S11 -13.5 dB in the same run; the conv bench at tt
  gives the band points' figures (README).

## The LO settles over ~100 ns after the oscillator starts
- Seen: the conv bench confirmed the LO at 2385.9 MHz from 20 to 40 ns, but over 100 to 450 ns of the
  conversion run it read 2380.6 MHz and the IF came out at 4.7 MHz.
- Cause: when the oscillation starts, the charge on the tank's nonlinear capacitances moves the varactor's
  gate node (50 kohm with ~2.3 pF, ~120 ns) and the centre tap (~8 kohm with ~10 pF, ~80 ns), and the LO
  drifts by ~6 MHz while they recover.
- Fix (bench): the LO is confirmed over 150 to 200 ns of a 200 ns run and the conversion window is 200 to
  500 ns (`benches/conv.py`). The circuit keeps the time constants; a faster varactor bias would cost tank Q.

## Tuning curve from three points missed by 40 MHz
- Seen: a quadratic through vtune = 0, vdd/2 and vdd put the first guess 42 MHz off; the search needed five
  runs for one band point.
- Cause: the varactor's C-V is far from quadratic over 0..vdd.
- Fix: five points a code and a monotone cubic through them, shifted by what each confirmation run measures.

## Start-up bench took over 25 minutes at tt
- Seen: the 3 us start-up run with 10 ps noise samples and a 5 ps step did not finish in 25 minutes; with
  20 ps samples and a 10 ps step it stopped at ss_hot with "timestep too small" at 0.1 ns.
- Cause: every trrandom sample is a breakpoint, 600 k steps of the whole front end at 5 ps; the 20 ps
  samples against the 10 ps step left the step control stuck at ss_hot (a scratch run: 10 ps samples with
  the same step ran at all four corners).
- Fix: 10 ps samples (sigma 66.7 uV, the density from .noise) and a 10 ps step, 41 points a LO period:
  about 5 minutes a corner.

## The conv bench found no LO at ss_hot
- Seen: no band point at ss_hot had a confirmed LO; the tuning curve of every code dipped between
  3 vdd / 4 and vdd (2706.6 then 2701.8 MHz for code 0).
- Cause: the varactor saturates near vdd at ss_hot, and the search refused any curve that was not rising
  over the whole of 0..vdd.
- Fix: each code's range runs from vtune = 0 to its highest point (`benches/conv.py`); ss_hot then gives
  23.48 dB and -12.11 dB (`signoff sim` conv, ss_hot).

## Too little swing at ss_cold
- Seen: at ss_cold the LO swings 0.36 to 0.40 V peak differential at the low end of vtune, under the 0.4 V
  floor, so tune, conv, loft and start-up give no figure there (the whole sign-off).
- Cause: the constant-gm reference's current falls 29% at ss_cold (core 1.52 mA against 1.94 mA at tt), and
  the tank is loaded by the varactor in accumulation at vtune = 0.
- Fix: not made yet; open on the pending list (corners are the next step of the work).

## Benches that failed while they were written
- conv found no nova_combiner: as a command bench it listed only nova_core in `cell`, and the sign-off's
  netlist then held only that block; it lists all four listed blocks now.
- The start-up post script refused its first run at tt: "run 1 lasts 3 us after enable, under 3 us". The
  run stopped at 3.02 us with enable at 20.5 ns; it runs to 3.04 us now.
- The power bench gave no figures at ss_cold for the review: its post script asked for the 0.4 V swing
  floor of the tune and start-up definitions (the swing there is 0.396 V). It asks for 0.2 V now, a
  running oscillator; the power row is judged at tt only, where the swing is 0.50 V.

## Multi-finger devices simulated in another model bin (design review C7)
- Seen: the core written as w=200 nf=40 read 1.94 mA and 0.50 V swing at tt; split into its 5 um fingers,
  2.01 mA and 0.64 V, and 0.48 V instead of 0.40 V at ss_cold (power bench, schematic).
- Cause: ngspice picks a kit MOSFET's bin from the instance width (under the sign-off's `ngbehavior=hsa`,
  from w / nf), so the 200 um device and its drawn 5 um fingers take different bins. The kit's width bin
  edges sit at 0.42, 0.55, 1, 3, 5 and 7 um, so a 5 um finger lies on an edge; Vth is not monotonic in
  width across bins, and at the corners the Vth shift also scales with the instance width, so even the nf
  form still differs from the fingers by 3 to 5%. The gm/ID tables, swept at one 10 um finger, read a
  third bin (a 5.5 um replica finger ran ~19% denser than the 5 um fingers it copies).
- Fix: every multi-finger kit MOSFET is written at its finger width, w = finger, nf = 1, m = mult =
  fingers, with the fingers' junctions averaged (tools/junctions.py); the gm/ID tables are remade at the
  finger widths used (tools/gmid, `make gmid`); tests/test_fingers.py runs a device split into single
  fingers against its m form; the replica fingers are 5 um like the core's.

## Threshold-referenced bias latched at ss_cold
- Seen: power bench at ss_cold, no oscillation: the reference sat with a = 0.371 V, c = 0.378 V and the
  start-up node s at the rail; the replica then drove the tails to ~2.6 mA each.
- Cause: the start-up pull-down MNs (1 / 0.5 um) sank far more than the loop's unit current from the
  mirror gate c; M2, whose drain is c, went into triode, so a could not rise to the Vth of the start-up
  sense device MNsd and the start-up never let go.
- Fix: MNs is 0.42 / 8 um (a few uA, less than the unit current): c stays at the diode's own level, a
  rises to Vgs(M1) and MNsd releases the start-up at every corner (operating point and start-up bench).

## The core current runs above the replica's operating point
- Seen: operating point 1.72 mA core at tt, 1.40 mA ss_hot, 2.20 mA ff_cold; running (power bench) 2.02,
  1.52 and 3.33 mA: +17%, +9% and +51%. At ff_cold the swing reaches 1.0 V and a switch gate rises 0.73 V
  above its drain at the peak.
- Cause: the switches' common source follows the LO's peaks, so the tail's mean Vds rises with the swing
  (0.23 V at the operating point, 0.37 V running at tt) and the 0.15 um tail's current rises with it; the
  larger the swing the larger the rise, a positive feedback that is strongest at ff_cold.
- Fix: first the replica fed 2 Iu (was 2.5 Iu), which put tt at ~2.0 to 2.2 mA but left ff_cold at
  3.8 mA on the extracted core; then the replica's switch became a pair with its gates on the tank nodes,
  whose common source follows the swing's peaks like the cells' tails (Gain under 22 dB on the extracted
  core, below): ff_cold's running core 2.79 mA.

## The LO moved inside the conversion window (design review C4)
- Seen: conv at tt, LO moving 0.8 MHz between the window's halves at the low and middle band points, IF
  8.4 and 11.9 MHz (56k / 144k varactor bias divider); the same run with a 7k / 18k divider moved 0.1 MHz.
- Cause: the varactor gates' common mode, shifted by the swing's rectification, settles through the two
  Rb into the divider: with its 40 kohm source resistance, (40k + 12.3k) x 4.2 pF ~220 ns.
- Fix: a 7k / 18k divider (~5 kohm), Rb 24.6 kohm (was 50 kohm), and vct's source resistance halved (8 Iu
  through Rct / 2). The divider's 72 uA would flow with en low, so MNen closes it only while the tank is
  biased (its gate is the tank's common mode, picked off tp and tn by 100 kohm each); the margin bench's
  check that en low draws no current holds.

## Input match moved when the core's wire estimates left it
- Seen: conv at tt, S11 -5.9 dB and gain 22.0 dB at the low band point (was -12.7 dB and 25.8 dB).
- Cause: the wire-load estimates left the drawn core (LVS refuses ideal elements), among them the Cdc
  bottom plates' 63 fF on inp and inn; the input resonance rose ~9%.
- Fix: Lg 12.4 nH (was 9.7 nH) with the inter-block wire estimate (20 fF) kept in nova_merge, from an AC
  sweep of the port impedance at the balanced operating point (scratch run) against the old setting. The
  extraction returns the plates' capacitance; the match is set again on it.

## A 0 V probe source in the bias loop stopped the transient
- Seen: with a 0 V source (for the loop-gain bench's injection) between M1's drain and M2's gate inside
  nova_bias, the start-up bench stopped at 30 ps at tt and ff_cold with "Timestep too small ... trouble with
  node pvss" (a 3 ns scratch copy of the bench); without it, it ran.
- Cause: not found. The same stop at the third noise step later had its cause in the die floating on its
  package (below); whether that was this one too was not tried (the source was not put back).
- Fix: no source in the product. nova_bias_open is the whole block with the loop's two ends as ports, and
  nova_bias joins them; benches/biasloop.spice instantiates nova_bias_open and injects in series there.

## The die floating on its package
- Seen: the start-up bench on the extracted core stopped at 30 ps with "Timestep too small ... trouble with
  node pvss" at tt; with the noise samples every 20 ps it stopped at 60 ps: always at the third noise step,
  with the noise at zero and with en high too. No ngspice option tried (gear, reltol, trtol, abstol, chgtol,
  xmu, vntol, gmin, rshunt) let it pass.
- Cause: the die's common mode, vdd and vss moving together on the two 1 nH package wires (damped by 100
  ohm), had no capacitance to the bench ground: a node with a sub-picosecond time constant.
- Fix: the die's substrate over the package's grounded paddle, 1 pF from vss to the bench ground, in
  `benches/fixture.spice` (0.2 pF passed as well); the bench then runs (scratch copy of the start-up deck,
  extracted core, tt).

## The LO still settling at the confirmation (design review C4, fourth attempt)
- Seen: after the three attempts at the tank bias time constants (the LO moved inside the conversion
  window, above), conv still gave no figure at tt (mid), ss_cold (lo, hi) and ff_cold (all three points):
  IF 11.8, 7.5 and 7.2 MHz at ff_cold, while the LO moved only 0.17 to 0.24 MHz between the window's halves.
- Cause: the LO traced in 25 ns windows of the ff_cold conversion record dips from 2448.7 MHz at 25 ns to
  2435.0 MHz at 75 ns and recovers with a ~45 ns time constant: 2441.1 MHz at 175 ns, 2443.0 MHz from
  300 ns on. The varactor gates' common mode (1.396 V at the start, 1.442 V at 75 ns, 1.432 V settled)
  settles through Rb and the vvb divider, (5 k + 6.1 k) x 4.6 pF. The confirmation over 150 to 200 ns read
  the LO 2.5 MHz below the window's, so the RF was set 2.5 MHz off. Shorter again costs tank Q (Rb) or
  supply power (the divider; power_tt has 0.2 mW of the review's 5.4 mW budget left).
- Fix (bench, the review's other remedy, "the window later"): the LO is confirmed over 250 to 300 ns and
  the conversion window is 250 to 550 ns (`benches/conv.py`). conv then gave every point at all four
  corners on the schematic, IF 9.82 to 10.15 MHz (scratch runs `signoff sim` conv at each corner). The
  runs grow by ~20% (300 ns confirmations, 550 ns conversion).

## The input match on the extracted core
- Seen: conv on the extracted core at tt with Lg 12.4 nH: S11 -7.7, -6.2, -5.4 dB and gain 20.0, 18.6,
  17.7 dB at the three band points (scratch run).
- Cause: the extraction adds ~0.1 pF to each gate side: the DC blocks' bottom plates on inp and inn (53 fF),
  gp's wires to the 40 fingers (30 fF to vss, 9 fF to sp, 6 fF to ta), and 11 fF between gp and gn. A short
  transient at each band point with Lg stepped read the port impedance 122 + j123 ohm at the band centre
  with 12.4 nH, 85 + j12 ohm with 9.0 nH.
- Fix: Lg 9.1 nH (R 14.0 ohm at Q = 10) and the transconductor's gate resistance estimate (4.8 ohm a side)
  in `cells/nova_merge.spice`: S11 -18.3, -19.9, -17.3 dB and gain 23.4, 22.9, 22.4 dB on the extracted
  core at tt (scratch run `signoff sim` conv); Lg is 10.4 nH now, with the smaller DC blocks and the
  replica's switch pair (Gain under 22 dB on the extracted core, below). An AC sweep of the port impedance
  at the operating point misled here: on the extraction the tank's own resonance sits in the band at that
  code and reaches the input through Cgd; the short transients with the LO running were used instead.

## Drawing the core: four slips found by the checks
- A right-hand vdd line was drawn but joined to nothing (LVS: vdd in two pieces): a vdd strap now joins the
  two supply lines across the core.
- vvb was shorted to vss where the resistor heads' wiring crossed the ground line on the same metal (LVS):
  the resistor heads and the ground are on separate wiring levels now, and the script checks the spacing
  between its own tracks before it writes the GDS.
- A via1 at the very end of a met2 track failed Magic's enclosure rule (DRC): the source and drain tracks
  run 0.1 um past the diffusion.
- The power bench found no v(xdut.xcore.ta) on the extraction (the probes of inner nets reach only nets
  labelled in the top cell): ta and tb are labelled on their met3 straps.

## The drawn core's codes sat 30 MHz low at ss_hot
- Seen: core_cover on the first extraction missed at ss_hot: with five fixed-capacitance fingers a side the
  extracted codes sat ~30 MHz below the schematic's where they cover the band.
- Cause: the drawn tank's wiring (the Ccpl, varactor and bank plates' leads): Magic's capacitors on tp in
  today's extraction add up to 0.28 pF.
- Fix: four fixed-capacitance fingers a side (Mf 5 -> 4) in `cells/nova_tune.spice`; core_cover met at
  every corner on the extraction (signoff run signoff/core.toml).

## Gain under 22 dB on the extracted core at ss_hot and ff_cold
- Seen: the whole sign-off on the extracted core (commit 3e26e8c, and its CI run) gave 21.59 dB at ss_hot
  (low band point; 21.98 and 22.14 dB at the others) and 21.82 dB at ff_cold (high point; 23.30 and
  22.93 dB at the others); tt 23.18 dB and ss_cold 24.37 dB held.
- Cause: the two corners pulled the input match apart. Stepping Lg on the extracted core (scratch reruns of
  the sign-off's conversion decks) raised ss_hot's low point with Lg and lowered ff_cold's high point:
  Lg 9.6 / 9.9 / 10.2 / 10.5 nH gave 21.18 / 21.61 / 22.00 / 22.33 dB at ss_hot low and 22.17 / 22.06 /
  ~21.85 / 21.62 dB at ff_cold high, so no Lg met both. Under it lay the core current's spread, 1.66 mA
  at ss_hot against 3.83 mA at ff_cold (power bench on the extracted core, code 2, vtune vdd / 2): little
  gm at ss_hot, and at ff_cold a 1.06 V swing that took the switches 0.83 V above their drains, where
  more drain load lowered the gain (RL +5% gave +0.3 dB at ss_hot and -0.35 dB at ff_cold).
- Attempts, each on the extracted core: 1. the match set again (Lg 12.4 -> 9.1 nH with the gate
  resistance estimate): tt 22.4, ss_hot 21.5, ff_cold 20.9 dB; 2. the DC blocks 6.3 -> 2.1 pF with the
  gate resistors 4 -> 18 kohm (the same ~40 ns settling; 12 kohm with 6.3 pF left the LO moving 1 MHz in
  the window at ff_cold, and 30 kohm with 2.1 pF moved it 0.49 MHz): +0.7 dB at ff_cold's high point;
  3. Lg stepped 9.3 to 10.8 nH and RL +5% (above): Lg 10.0 nH kept, RL left (commit 3e26e8c).
- Fix (fourth attempt): the replica's switch became a pair with its gates on the tank nodes, so that its
  tail finger sees the running swing's Vds as the cells' tails do (`cells/nova_bias.spice`), fed 2.25 Iu
  a tail finger (9 mirror fingers into 2 tail fingers); the running core then reads 2.16 mA at tt,
  1.75 mA at ss_hot, 2.00 mA at ss_cold and 2.79 mA at ff_cold (was 3.83), with the switch gates 0.51 V
  over their drains at ff_cold (was 0.83). With the spread narrowed, RL +5% (1.15 kohm) and Lg 10.4 nH
  serve every corner: scratch conv runs gave 22.96 dB at tt, 22.20 dB at ss_hot, 23.69 dB at ff_cold and
  24.32 dB at ss_cold (worst band points); the sign-off's figures are in the README. 10 mirror fingers
  (2.5 Iu) put ss_hot at 1.95 mA but the ff_cold switch gates 0.62 V over their drains.

## The model's held states read the conversion 2.2 dB high
- Seen: the first model bench at tt (scratch, extracted core) gave a model gain of 25.45 dB against the
  transistors' 23.21 dB at the band centre: A_in 12.0 dB from the held states against 11.03 dB in the
  conversion run, and a commutation of 0.597 (IF current per gate volt 9.6 mS against ~8.5 mS).
- Cause: held states are quasi-static. A held state lets each tail node settle to its own DC, but the
  running tail carries the whole LO cycle on ~0.58 pF (56 ohm at 2 LO) and moves only ~57 mV at 2 LO, so
  the switches' conductance at the tail swings 4 to 25 mS over the cycle, not 18 to 21 mS; and a held
  drain shorts the RF that the running drain carries on Ccpl (0.19 V per gate volt at tt), which loads
  the gate network through the tail.
- Attempts (scratch, tt, extracted core): 1. a conversion matrix on the tail node (its C(theta) and
  G(theta) from a test current into each tail at every held state): 9.29 against 9.35 mS quasi-static, no
  change; 2. the tails held on their running trajectory (DC through 1 H): A_in 11.32 dB, commutation
  0.579, the image sideband at the tail as in a driven run; 3. a driven run, the tank and the drains
  driven at the running LO: model 24.31 dB, 1.09 dB high; 4. the same with the drains free (their LO
  through Ccpl, their RF on it): model 23.40 dB, 0.18 dB high.
- Fix: A_in and the commutation come from the driven-tank run (4), Y_rf, Z_if, A_buf and the noise from
  the held states with the tails on their trajectory (2); the held states' own A_in and commutation are
  printed beside (a_in_held_db, c_held). The model then agrees within 0.03 to 0.18 dB at the four
  corners (scratch runs of the model bench; the sign-off's figures are in the README).

## A 1 H hold on the transconductor gates drifted in the transient
- Seen: two driven runs at tt that differed only in the LO's starting phase gave 8.19 and 10.28 mS of IF
  current per gate volt.
- Cause: over 200 ns a 1 H inductor holds its current, not its node: the bias block's vgt moved with the
  driven tank (its replica's gates are the tank nodes), and the changed current through the 18 kohm gate
  resistors charged the gate nodes.
- Fix: the bias block's output vgt is held by the bench's source instead; the gates keep their 18 kohm
  and take vgt's DC.

## The model bench while it was written
- .noise wrote no device parts until it was given a points-per-summary; `setplot noise1` after every
  .noise read the first analysis' spectra each time (the j-th .noise leaves them in noise(2j - 1)); .noise
  stopped on an input source with no AC value; appended raw files kept a previous run's plots (the bench
  removes the files it appends to before each run).
- A behavioural source for K . v gave no noise transfer (-280 dBc/Hz): a chain of VCVS stands in.
- A 200 ns window held exactly two periods of the nominal 10 MHz IF, which the phasor fit refuses: the
  driven window is 230 ns.
- The model-only mode took its vtune from a three-point curve and ran at 2506 MHz instead of 2442 MHz: the
  curve has five points now.
- The linearity bench's first gate sweep kept the tails held at DC through 1 H, so the transconductor's
  current change went into the holds and the drains read no transconductance (a1 ~0); its second dropped
  the tank holds with them (a filter on "alter vht" also matched vhtp and vhtn) and swept the balanced
  state. The sweep frees the tails alone now.

## Gain 2.5 dB short at the fast and hot crossings
- Seen: make crossings on the extracted core gave 19.54 dB at ff_hot_lv, 19.78 dB at ff_hot_rchigh and
  21.77 dB at ss_hot_rclow (results/crossings_conv_*.txt).
- Cause (the model bench at ff_hot_lv, scratch, extracted core, against ff_cold in the sign-off): A_in
  +1.0 dB, c -0.4 dB, Z_if +0.5 dB, but Y_rf 12.6 mS against 22.7 mS (-5.1 dB): at hot the
  transconductor gives ~30% less gm for the same current (12.6 mS at 2.08 mA there, 16.2 mS at 2.04 mA
  at tt). The reference's current, Vgs(M1) / R, falls with Vgs toward hot instead of rising.
- Attempts (scratch copies of the project, conv at ff_hot_lv and at ss_hot, power at tt and ff_cold, all
  on the extracted core): 1. the replica's mirror 9 -> 10 fingers (+11% core current): ff_hot_lv 19.98 dB,
  ss_hot 22.68 dB, 5.60 mW at tt, switch gates 0.67 V over their drains at ff_cold (was 0.51);
  2. RL +8% (l 8.85 -> 9.9 um): 20.04 dB, 22.79 dB, 5.16 mW, 0.61 V; 3. both: 20.33 dB, ss_hot's high
  point no figure (22.87 and 23.01 dB at the others), 5.60 mW, 0.76 V.
- Not fixed: 2.5 dB at ff_hot_lv needs ~33% more gm, ~75% more current at hot; scaled at every corner
  that passes 6 mW at tt (5.17 mW now), and each attempt above already spends the switch headroom that
  DR3 budgets at ff_cold. A reference whose current rises toward hot (a PTAT part) is the way; it is a new
  bias block, left open on signoff/pending (crossings) with the best figures above.

## The model's linearity is not the transistors'
- Seen: make linearity (results/linearity_tt.txt, extracted core, tt): the model's transconductor (a DC
  sweep of a differential gate offset at the peak held state) gives IIP3 -6.2 dBm and no 1 dB compression
  within its sweep; its gain changes by +0.003 dB at -40 dBm and +0.03 dB at -30 dBm, where the
  transistors' conversion gains +0.09 and +0.50 dB against -60 dBm. Above ~-25 dBm the RF pulls the LO
  by 40 to 170 MHz (runs at -17 and -11 dBm: the conversions give no figure).
- Cause, not run down: the transistors' expansion at -30 dBm is ~15 x the transconductor's own; the gate
  network's rectification of the RF (its DC through 18 kohm and Cdc) and the switches are left out of the
  model's linearity.
- Fix (design review R6): make linearity measures the transistors alone, a sweep of the RF level at the
  band centre with conv's conversion and its drift test (benches/linearity.py); the model's compression
  point and IIP3 are dropped. Its run at tt on the extracted core of commit 0bcb45e
  (results/linearity_tt.txt, 7 conversions): against 23.22 dB at -60 dBm the gain moves +0.09 dB at
  -40 dBm, +0.50 dB at -30 dBm and +0.62 dB at -28.75 dBm; from -27.5 dBm the conversion gives no figure
  (the LO moves 0.509 MHz between the window's halves against the 0.5 MHz limit; 0.504 MHz and the IF at
  9.32 MHz at -25 dBm; at -20 dBm the LO sits 9 MHz low and no IF tone is found). So the RF pulls the LO
  between -28.75 and -27.5 dBm, before the gain has moved 1 dB: there is no 1 dB level below the pulling
  level. The LO already moves 0.18 MHz between the halves at -60 dBm (its settling); the RF adds ~0.3 MHz
  by -28 dBm.

## Where the gain goes at hot (before the gain-per-mA changes)
- Seen: conv at the fifth corner ff_hot (ff, 1.62 V, 105 C, res and cap low) on the extracted core of
  commit d09ad19 gave 19.54 / 19.80 / 19.76 dB at the low, middle and high band points (`signoff sim
  signoff/nova.toml conv --corner ff_hot`, scratch run); ss_hot gave 22.34 dB at the band centre.
- The model bench's terms at the band centre (G = A_in Y_rf c Z_if A_buf; `signoff sim ... model` at tt,
  ss_hot and ff_hot, scratch runs of the same commit, extracted core):

  | term | tt | ss_hot | ff_hot | ff_hot against tt |
  |---|---|---|---|---|
  | core current running (mA) | 2.04 | 1.66 | 2.08 | +2% |
  | A_in (dB) | 11.00 | 11.54 | 11.60 | +0.60 dB |
  | Y_rf (mS) | 16.18 | 11.79 | 12.64 | -2.14 dB |
  | Y_rf per mA (mS/mA) | 7.93 | 7.08 | 6.08 | |
  | commutation c | 0.511 | 0.500 | 0.484 | -0.47 dB |
  | Z_if (kohm) | 0.537 | 0.633 | 0.461 | -1.33 dB |
  | A_buf (dB) | -0.54 | -0.53 | -0.62 | -0.08 dB |
  | swing (V peak differential) | 0.708 | 0.641 | 0.666 | |
  | model / transistors (dB) | 23.41 / 23.22 | 22.44 / 22.34 | 19.99 / 19.80 | -3.42 dB |

- Cause: at ff_hot the transconductor gives 23% less RF current per gate volt for the same core current
  (gm/ID falls with temperature in moderate inversion, where the 40 fingers of 5 um run at ~5.5 uA/um),
  the drain load is 14% low (res low, its temperature rise does not make it up), and the commutation is
  0.76 of 2/pi against 0.80 at tt. ss_hot keeps its gain only through RL's res high (+1.42 dB of Z_if
  against tt), which makes up most of its own Y_rf loss (-2.75 dB).
- Fix: below (the gain per mA: the transconductor's density, a pfet bleed under a larger RL, and a
  reference current that rises toward hot).

## One varactor pair on one gate level: K_v 350 to 420 MHz/V at the band centre
- Seen: the tune curve of code 0 at tt (extracted core, commit b6d9ff3) rose 16, 58, 159 and 39 MHz over
  the four quarters of vtune: K_v 371 MHz/V at vtune 0.9 to 1.2 V, 30 at the ends; codes 1 to 3 sat below
  the band, so only code 0 was used (design review R3). The model bench's FM terms at tt: vtune -108.3,
  each Rb -110.5, vvb -110.0 dBc/Hz; pn_1m -102.9.
- Cause: the pfet's C turns over within ~0.6 V of (well - gate); with one gate level the whole span sits in
  that part of vtune. Stepping the gate levels was not possible with the source and drain at the well: a
  gate held low inverts the channel as vtune rises and C rises again (an AC sweep of one 10 x 0.5 um
  finger with its gate at 0.3 V: 31.7 fF at vtune 0, 10.8 fF at 0.7 V, 38.7 fF at 1.8 V).
- Attempts (scratch runs of a 40 ns tuning curve, seven vtune points a code): 1. the kit's accumulation
  varactor cap_var_lvt (n+ contacts beside each finger): its model reads Q 4 to 6 at 2.44 GHz in the
  middle of its turn at l = 0.5 um (15 to 19 at l = 0.18 um), against the tank's Q of 10: dropped;
  2. the pfet with its source and drain at vss and its well at vtune: the channel cannot invert (its gate
  never goes under -|Vth|), C falls from 42.9 to 7.2 fF over (gate - well) = 1.3 to -1.5 V without turning
  back (same sweep), so three sections on gate levels 0.25 / 0.6 / 0.95 vdd could spread the turns; on the
  schematic 3 fingers a section spanned 326 MHz with K_v 130 to 207 MHz/V at tt (code 0);
  3. on the extracted core (the first design's extraction with the new varactor part as a netlist),
  5 / 4 / 5 fingers a section on 0.20 / 0.58 / 0.97 vdd: K_v 140 to 181 MHz/V at tt, 150 to 200 at ss_hot;
  4. the core drawn (layout/core.py) and extracted: the codes sat 60 MHz lower and spanned ~40 MHz less
  than in 3 (each gate node carries ~60 fF of its own wiring beside its varactor, which adds to the
  varactor's least C), tune_cover -2.7 MHz at ss_hot.
- Fix: the sections of attempt 3 as drawn, with the fixed capacitance at 3 fingers a side (was 4) and the
  bank's unit 6 um (was 7.2) so that the code step (~50 MHz) is under the span less the band + 30 MHz:
  scratch runs of the curve on the extracted core put code 1 at 2305 to 2561 MHz at tt (K_v 126 to 165
  MHz/V), cover 53.0 (tt), 38.8 (ss_hot), 34.5 (ff_hot), 54.1 (ss_cold) and 41.5 MHz (ff_cold) (the
  sign-off's tune bench: README). The varactor's body (well) resistance is in no figure: the kit's BSIM
  pfet has none (as for the first design, whose tuning also ran through the body's charge).

## Level sensitivities read twice too high
- Seen: the model bench's first level sensitivities (5 uA into each gate level, the LO against the
  running record) read -121, -135 and -107 MHz/V at tt, whose sum is 2.2 x -K_v (165 MHz/V) although a
  section's C depends on (gate - well) alone, so the sum must be -K_v (scratch run, extracted core with
  the new varactor part as a netlist).
- Cause: the three levels share one divider: a current into one level moves its neighbours too (5 uA
  into vb2: +21, +58, +9 mV on vb1, vb2, vb3), and each run's LO move counted them all.
- Fix: every run probes every level, and the three runs' moves are solved for each level's own df/dvb
  (model.equations.level_partials); the bench prints the sum against -K_v (k_level_balance): -0.16 with
  5 uA, -0.06 with 3 uA at tt on the drawn core (`signoff sim` model, scratch).

## Magic wrote a perimeter with a scale suffix
- Seen: layout/merge.py stopped on "ps=1.83938k" in the extraction of the gate levels' decoupling row.
- Cause: Magic writes numbers over 1000 with SPICE's k suffix; the merge read plain numbers only.
- Fix: the merge reads SPICE's scale suffixes (tests/test_merge.py).

## vtune's filter held the LO moving (conv at tt, band centre)
- Seen: with Rvt 80 kohm and Cvt 7.2 pF (pole 246 kHz with the 10 kohm source; FM of vtf -121.3 dBc/Hz at
  tt), conv at tt on the extracted core gave no figure at the band centre: the LO moved -0.611 MHz between
  the window's halves and the IF came out at 10.56 MHz (`signoff sim` conv, scratch); the low and high
  points drifted -0.37 and -0.29 MHz, and ff_cold's -0.18 to -0.31 MHz. A 550 ns trace at tt, code 1,
  vtune 1.0 V: vtf 1.0011 V at the operating point, 0.9995 at 100 ns, 0.9920 at 500 ns, still falling,
  and the LO 2432.6 -> 2431.4 MHz with it; vb1..vb3 and the gates settled within 100 ns.
- Cause: once the LO runs, the wells draw a DC current (not run down; the gates' tunnelling current,
  which the op already shows as 14 nA out of vtf into the pin, changes with the swing), and vtf moves to
  a new level I R through a 650 ns time constant, so the LO slides through the whole window.
- Fix: Rvt 2.8 kohm (l = 2 um): 12.8 kohm x 7.2 pF = 92 ns with the benches' source, and a tenth of the
  level shift; the pole is 1.73 MHz with 10 kohm (7.9 MHz from an ideal source), so at 1 MHz the RC
  leaves the source's noise ~0.75 x instead of 0.23 x. The lower FM comes from the flatter C-V instead.
## A plain sum of a V/R and a PTAT part cannot rise toward hot and hold toward cold
- Seen: the operating points of nova_bias's two references at tt, 1.8 V (schematic, scratch runs): the
  V/R part V = Vgs(M1) / Rr +8% at -40 C and -10% at 105 C against 27 C, the PTAT part P = dVgs / Rp -16%
  and +18%. A sum a V + b P that rises +15% at 105 C needs ~89% of P at 27 C and then lies 13% down at
  -40 C, against the first cut's aim of +15 to +25% hot and no more than ~10% down cold.
- Cause: both parts are near linear in temperature, so any sum of them is too; the aim asks for a curve
  that is flat toward cold and steep toward hot.
- Fix: the unit is the PTAT part above a V/R floor, Iu = kP P / 4 + 2 max(0, V / 2 - kX P / 4), the
  excess of the floor taken by a diode at a compare node (`cells/nova_bias.spice`): tt 1.8 V -3% at
  -40 C, +24% at 105 C; +22% at 105 C 1.62 V (scratch operating points, schematic).

## The PTAT loop's start-up kept pulling at -40 C
- Seen: with the V/R loop's start-up copied as it is (sense MNsd 2 um / 0.5 um), the start-up node s of
  the PTAT loop sat at 0.86 V at tt -40 C (0.61 V at ss, 0.95 V at ff) after start, so MNs kept sinking
  current from the mirror gate, and a probe copy of the PTAT mirror read 7.0 uA where the released loop
  gives 6.1 uA (scratch operating points of an earlier sizing).
- Cause: the PTAT loop's gate node a sits ~60 to 80 mV lower than the V/R loop's (0.44 to 0.54 V over
  the corners), too little for the 2 um sense against MPs at cold.
- Fix: MNsd 8 um / 0.5 um: s at 0.01 to 0.04 V at the corners and temperatures run, except at 1.98 V
  and -40 C (0.14 V at ff, 0.29 V at tt), where MNs, a standard nfet, passes 0.02 and 1.6 pA.

## The PTAT loop's start-up stayed on at ff, res high, 1.98 V, -40 C
- Seen: ptatloop at the crossing ff_cold_rchigh (ff, res and cap high, 1.98 V, -40 C; make crossings,
  results/crossings_ptatloop_ff_cold_rchigh.txt, schematic of nova_bias): ptat_pm 6.8 deg against 60, DC
  loop gain 40.0 dB against 26 to 28 at the five corners, the start-up node s at 0.67 V and MNs sinking
  95 nA from c2 (4% of MPb's 2.3 uA). Scratch runs of the same bench over tt, ss, ff, sf and fs, res and
  cap typical, high and low, 1.62 and 1.98 V, -40, 27 and 105 C: s stayed up at -40 C and 1.98 V only,
  50.5 deg at tt res high and -0.2 deg at fs res high there. make crossings had run conv, tune and power
  only, and ptatloop ran at the five corners alone, where s released.
- Cause: the release is a contest between MPs and MNsd at the running a. MPs, 0.42 um / 8 um with vdd
  across it, sources 2.0 to 2.4 uA at -40 C and 1.98 V (a probe copy with its drain at 0.2 V), while
  MNsd, 8 um / 0.5 um at a = 0.50 V (ff, res high) to 0.56 V (fs, res high), sinks 1.6 to 1.8 uA there
  with its drain at 0.2 V: MPs's current rises toward cold and with vdd, MNsd's falls toward cold with
  P. s then stays high, and the path a -> MNsd -> s -> MNs -> c adds ~12 dB of loop gain with a slow
  pole at s. The earlier fix (The PTAT loop's start-up kept pulling at -40 C, above) was checked at
  1.98 V and -40 C with typical passives only.
- Attempts (scratch runs over the same 90 points: ptatloop, and nova_bias alone enabled from en low, its
  t90 the time a takes to 90% of its final value; before the change: 0.29 us at most):
  1. MNsd 24 um / 0.5 um, MPs as it was: s released at every point, but the phase margin fell to 64.7
     deg least (68.5 before, ss, res low, 27 C, 1.62 V): MNsd's gate loads a, the loop's second pole.
  2. MPs weakened, MNsd as it was (three 0.42 um / 8 um in series, or one 0.42 um / 20 um): released,
     margin kept, but the block's t90 rose to 0.46 and 0.39 us: s, mostly MNs's 0.42 um / 8 um gate,
     charged on a smaller current.
  3. MNsd's gate on the loop's drain node b2 (~1 V running) in place of a: released, margin 70.6 deg
     least, but t90 0.54 us: s let go at b2 ~0.4 V, far below b2's running value, and P crept up after.
  4. MPs 0.42 um / 20 um, MNsd 12 um / 0.5 um, MNs 0.42 um / 2 um: released, 67.7 deg least, t90 0.20
     us; but the start-up bench stopped with "Timestep too small" 40 and 60 ps into its enable run at
     tt_cold_hv and ff_cold_rchigh, before en rose (a trimmed copy of that run: it ran with the tank's
     noise off, and with MPs at 8, 12 or 16 um long; two or three 0.42 um / 8 um in series stopped at
     tt_cold_hv), the symptom of A short start-up transient stopped at 30 ps at ss_hot (above), cause
     not found.
- Fix: MPs 0.42 um / 16 um (0.37 to 1.20 uA), MNsd 14 um / 0.5 um (2.7 to 8.5 uA at the running a, drain
  at 0.2 V: at least 2.4 x MPs, least at fs, res high, 1.98 V, -40 C), MNs 0.42 um / 2 um
  (`cells/nova_bias.spice`). Over the 90 points: s at 0.016 V or less, phase margin 67.2 deg least, every
  point started to its operating point, t90 0.18 us at most. ptatloop (make crossings and scratch runs
  at the five corners): 69.7 deg least at tt (70.6 before), 87.1 deg and a DC loop gain of 27.3 dB at
  ff_cold_rchigh. The start-up bench on the extracted core at the five corners and the seven crossings
  (scratch runs): t90 0.15 to 0.40 us (0.19 to 0.49 us at the five corners before).

## The unit current followed the supply
- Seen: Iu rose 6.5% from 1.62 to 1.8 V at tt 27 C (the PTAT mirror at L = 1 um, the unit's sinks on
  cu), and 5% with the mirror and the sinks at L = 2 um, against 0.8% for the V/R loop's own current
  (scratch operating points, schematic).
- Cause: MPb's Vds follows vdd and MPd's does not, which moves the loop's ratio and with it dVgs; and
  the unit's nfet sinks sat on cu, which follows vdd - |Vgs(MPu)|, while the device they copy sits at
  ~1.1 V.
- Fix: the PTAT mirror at L = 2 um, and one cascode MNc (gate at two stacked diodes, ~1.2 V) above the
  sinks, whose drains then sit at 0.54 to 0.59 V at every corner: 2.5% from 1.62 to 1.8 V.
- Also seen: with M1a, M1b and their copies at L = 2 um, P rose only +14% from 27 to 105 C (+18% at
  L = 1 um); the cause was not run down. They stay at 1 um.

## The floor's compare read the floor high
- Seen: with the floor compared at half scale (V / 2 against kP / 2 fingers of P / 4), the floor still
  fed ~1 uA into the unit at tt 27 C, so the crossing sat near room temperature and not below it
  (scratch operating point).
- Cause: the compare's devices do not sit at the Vds of the devices they copy: MPvx at |Vds| ~1.3 V
  against the V/R diode's ~0.65 V, MNpx at x ~0.5 V against M1a's ~1.1 V, so the floor reads ~10 to 15%
  high against the PTAT part.
- Fix: the compare's PTAT side is its own knob kX (10 fingers, not kP / 2 = 9): the floor feeds 0.006 uA
  at tt 27 C and takes over below ~0 C.

## A short start-up transient stopped at 30 ps at ss_hot
- Seen: a scratch transient of the whole circuit (extracted core; en low for 20 ns, then up; the tank's
  noise on at 10 ps samples, as in the start-up bench) stopped at ss_hot with "Timestep too small; time =
  3e-11 ... trouble with node ven#branch" after a change of junction parameters alone (MNc's source, and
  the V/R mirror's sources, which sit on their well); the run before the change had passed.
- Cause: not found. With en low nothing but off devices held the cascode's nodes y and vcas; whether
  that made the transient's first steps fragile was not shown.
- Fix: y and vcas pulled to vss while en is low (MNoffy, MNoffk in `cells/nova_bias.spice`); the same
  transient then ran at ss_hot, and at the other four corners.

## The first cut's rise toward hot spends the switch headroom at the hot corners
- Seen: power bench on the extracted core (scratch runs, code 2, vtune vdd / 2), the first cut (kP = 18,
  kX = 10) against the V/R reference before it: running core 2.10 / 2.16 mA at tt, 1.69 / 2.00 at
  ss_cold, 2.16 / 1.75 at ss_hot, 2.56 / 2.80 at ff_cold, 2.89 / 2.20 at ff_hot, 2.47 / 1.91 at tt 105 C
  1.62 V, 2.18 / 2.41 at tt -40 C 1.98 V. A switch gate rises 0.77 V over its drain at ss_hot (was 0.45),
  0.86 V at ff_hot (0.45) and 0.82 V at tt 105 C 1.62 V (0.43), against the budget of ~Vth - 0.1 V; the
  least drain 0.49, 0.44 and 0.46 V. It falls to 0.41 V at ss_cold (0.65) and 0.36 V at ff_cold (0.51).
  The start-up bench's final swing at ss_cold (code 3, vtune 0) is 0.459 V (0.54 V before), over the
  0.45 V budget by 9 mV.
- Cause: Iu rises +21 to +22% from 27 to 105 C at each process corner (its aim), and the drains' drop
  I RL rises with it, while the V/R current fell ~10% there; toward cold Iu holds (-3 to -5%) where the
  V/R current rose ~8%.
- Attempt: MPct back on the V/R loop's c (16 fingers), so that vct falls at hot: vct 57 mV lower at
  ss_hot and 88 mV lower at ff_hot, the gate over the drain 0.74 and 0.82 V: the drop, not vct, sets it.
- Not fixed here: the blend is the integrator's knob against the gain and the headroom (design description,
  Budgets: core current over PVT; design review G-a): kP = 16, kX = 9 (+19% at 105 C, 1.8 V) or kP = 14,
  kX = 8 (+8%) at tt, each with MPrep and MPct set again for tt's currents; kX = 9 with kP = 18 gives the
  floor more reach toward cold (Iu +8% at ss_cold) and the rise at ss only +14%.

## The gain per mA: transconductor density, the drain bleed, and the limit at ff_hot
- Seen (before): 19.54 dB at ff_hot, 22.34 dB at ss_hot (Where the gain goes at hot, above).
- Runs: the model bench's band-centre conversion and its terms, and the power bench's headroom figures, on
  the extracted core (scratch `signoff sim ... model` and `... power` runs in a scratch copy of the
  project; the tank's fixed capacitance cut from 4 to 2 fingers a side in the later ones, so that the
  codes still held the band centre once the bleed's drain capacitance had pulled the LO down ~50 MHz).
- Attempts, in order (transistors' gain at the band centre):
  1. A pfet bleed of ~30% under RL 1.64 kohm (40-finger transconductor): tt 25.23 dB (+2.0 dB), but the
     swing rose and the commutation fell (0.49 against 0.51): the switch gates 0.55 V over their drains
     at tt and 0.69 V at ff_cold.
  2. The transconductor at 24 fingers of 5 um (~7 uA/um), Lg 15.5 nH, Ls 0.38 nH, gate resistance 8 ohm,
     the replica's mirror 11 fingers, RL 1.85 kohm with the bleed: tt 25.44 dB at 1.56 mA (was 23.22 dB
     at 2.04 mA), ff_hot 21.96 dB, ss_hot 24.44 dB, S11 -30 to -34 dB. A_in rose 1.4 dB while the device's
     Cgg fell 40%: the input's fixed capacitance (the pad's 0.15 pF, the DC blocks' plates, the wires)
     keeps the port-to-gate gain from following the device; fewer fingers lower gm/ID and gain nothing.
     ss_hot's swing at code 3, vtune 0 fell to 0.39 V: too little current there.
  3. The bleed at ~45% (21 fingers of 5 um / 2 um), RL 2.69 kohm, the replica's mirror 12 fingers: tt
     27.95 dB, ff_hot 23.88 dB at 1.76 mA; switch margin 0.053 V at ff_hot, 0.000 V at ss_cold.
  4. RL 2.9 kohm, bleed 24 fingers of 2 um / 3 um: ff_hot 23.53 dB at 1.72 mA (margin -0.004 V); with the
     replica's mirror at 11 fingers (-7.5% current) the margin rose to +0.15 V but the gain fell to
     23.25 dB: at ff_hot the gain follows the current while the headroom falls with it. 16-finger switches
     in place of 20: 23.58 dB against 23.51 dB, no gain.
  5. Iu = min(V/R, PTAT) (Design failures: a current that rises toward hot, below), RL 2.8 kohm, the
     buffer's Cac 1.58 pF: tt 26.84, ss_cold 28.84, ss_hot 26.59, ff_hot 23.58 dB (switch margin at
     ff_hot 0.003 V, least swing at code 3, vtune 0: 0.465 V at ss_hot and ss_cold).
- Cause of the limit: at ff_hot the switch margin is V_D - a - (vct - Vth) - 0.1 V, and both the drains'
  drop and the swing a grow with the core current, which the V/R reference sets ~1.29 x ss_hot's (res low
  against res high), while ss_hot's least swing sets the current at all corners. The drain's IF load
  saturates too: with RL above ~2.7 kohm the mean conductance of the switches at the crossings (both on)
  loads the drains, and Z_if stays ~0.9 kohm at ff_hot.
- Kept: attempt 5 (the cells' comments give the sizes).

## A current that rises toward hot spends ff_hot's headroom
- Seen: the reference's first cut (Iu rising +22% from 27 to 105 C, The first cut's rise toward hot,
  above), and a flatter blend (kP = 14, kX = 8: +8% hot, +6% cold) with the gain changes above: ff_hot's
  running core 2.21 mA against ss_hot's 1.63 mA, the switch gates 0.79 V over their drains at ff_hot
  (margin -0.21 V) (power bench, extracted core, scratch runs). The PTAT part follows the res corner as
  ~1/R^1.25, against 1/R for the V/R part, so it raises ff_hot's current against ss_hot's still more.
- Cause: the current that ss_hot's least swing needs (~1.4 mA) comes with ~1.3 x that at ff_hot (res low),
  and any rise toward hot adds to it there, where the headroom is the least of the five corners; what the
  V/R reference gets wrong is the cold end instead: ss_cold's current stood ~12% over ss_hot's and its
  drains' drop took the switch margin to 0.00 V.
- Attempts: 1. the first cut (above); 2. kP = 14, kX = 8 (above); 3. Iu = min(V/R, PTAT) by two sinks in
  series: the sink in triode degenerates the other in moderate inversion, Iu 40% low (ff_cold 1.23 mA,
  no oscillation at tt); 4. min() by subtracting twice the excess of V over the PTAT part, with V copied on
  M1's gate: that copy read 20% low (M1 runs at ~1.2 V of Vds, the copy at 0.6 V).
- Fix: Iu = V - 2 max(0, V / 2 - kX P / 4), every copy of V from the V/R loop's pfet mirror, the excess
  taken away at a diode z (`cells/nova_bias.spice`): Iu 10.8 / 11.4 / 10.5 uA at -40 / 27 / 105 C at tt,
  9.2 / 10.1 / 9.5 uA at ss (operating points of nova_bias, schematic, scratch runs); the core current
  then falls toward cold and holds toward hot as the V/R part does.
## The model's LO feedthrough left devices out (design review R5)
- Seen: the model bench's lo_ft_sigma_mv counted the tails' and the switches' threshold only; its 3 sigma
  read 1.45 uV at tt against the loft row's 6.63 uV (mean + 3 sigma of 10 samples), 4 to 5 times low at
  every corner (scratch runs, extracted core).
- Cause, three parts: (1) the model took the kit's res_high_po and MIM to draw no local mismatch; they do.
  The kit's ngspice models (libs.tech/combined/continuous/models_resistors.spice and
  models_capacitors.spice) give the 300 ohm/sq poly's body and head their own AGAUSS draws and the
  cap_mim_m3_1 one: in an op of two equal instances with the mismatch on (seeds 1 and 2) the bodies of
  two 1.41 x 20.5 um resistors differed by 0.2% and their heads by 6% and 13%, two 20 x 20 um MIMs by
  0.005% and 0.012%, all equal with MC_MM_SWITCH at 0. The loft samples at tt with the mismatch of one class of device at a time
  (scratch copies of the three model files, the other two classes' switch at 0, the same 10 seeds): the
  resistors alone 4.90 uV, the MOS alone 4.40 uV, the MIMs alone 0.04 uV. (2) A switch's threshold
  offset was taken as a shift of the crossing, a delay; it changes the duty about 50%, whose first
  harmonic does not move to first order, and the held states give the switches 0.05 uV a sigma against
  the transconductors' 1.27 uV. (3) The nfet_01v8 sigma left out the kit's size factor (1.545 at
  5 / 0.15 um): 0.95 mV for a 40-finger transconductor, not 0.61 mV.
- Fix: the model counts every leaf that the samples draw, from the netlist simulated, with the kit's own
  sigma (benches/model_loft.py, model/mismatch.py; model README). The model's LO part alone at each
  corner (`signoff sim benches/model_loft.toml model_loft --corner C`, extracted core) against the
  loft row (`signoff sim signoff/nova.toml loft --corner C`, 10 samples, extracted core), both on the
  design of commit 0bcb45e:

  | corner | model mean + 3 sigma (uV) | loft samples mean + 3 sigma (uV) | model / samples | combiner R, core MOS (uV a sigma) |
  |---|---|---|---|---|
  | tt | 7.35 | 6.63 | 1.11 | 2.62, 1.81 |
  | ss_cold | 6.08 | 5.65 | 1.07 | 2.12, 1.58 |
  | ss_hot | 3.84 | 3.46 | 1.11 | 1.43, 0.78 |
  | ff_cold | 14.88 | 13.49 | 1.10 | 4.98, 4.17 |
  | ff_hot | 7.22 | 6.14 | 1.17 | 2.66, 1.56 |

  The LO with no mismatch is 0.02 to 0.27 uV. Ten samples put a sigma of about a quarter on the samples'
  own sigma, so the agreement is within that.

## The LO-feedthrough block simulations while they were written
- `listing e` on standard output cut its long lines, among them the MOS cards before their delvto: the
  listing goes to a file (`listing e > FILE`), which keeps the element cards whole (the kit's MOS model
  cards are still cut at 4104 characters, and are compared only as far as both go).
- A deck whose control block held only the listing made ngspice exit 1 ("no simulations run"): an op
  runs first.
- `@r[r]` reads a resistor's value before its temperature coefficients, so the currents through the
  resistors are not taken from it: each leaf is altered by 0.1% in the driven LO network instead, which
  keeps the temperature factor (a 105 C check: 5223.8 ohm with the body doubled gave 10226.7 ohm).
- The held states' current injections cost one op each (25 ms): 12 states took 24 s at tt; 8 states and
  one injection per channel node pair take 10 s, and moved the estimate by 0.05%.

## The bleed in triode moved the LO at ff_cold
- Seen: the model bench's band-centre conversion at ff_cold gave no figure: the LO slid 0.7 to 0.8 MHz
  between the window's halves and the IF read 11.2 MHz (scratch runs on the extracted core); a 450 ns trace
  at code 1, vtune 1.76 V showed the LO falling from 2443.6 to 2440.4 MHz between 200 and 450 ns while vct,
  the varactors' levels and gates, the filtered vtune, the bank's nodes, vgt and the tails stayed within
  1 mV, and the bleed's gate vbl fell from 0.216 to 0.207 V.
- Cause: the bleed's fingers were standard pfet_01v8 of 2 um / 3 um at ~12 uA: |Vgs| 1.6 to 1.9 V, so the
  diode's sink in nova_bias sat in triode at 0.06 to 0.22 V, and the bleed itself in triode (Vdsat 0.58 V
  against 0.52 V of drop at tt, power bench probes); its gate, held only by that sink, took up the LO's
  rectified charge through the fingers' Cgd, and the drains' DC, and with it their junctions' share of
  the tank's capacitance, followed it.
- Fix: the bleed and its diode on pfet_01v8_lvt fingers of 5 um / 2 um (`cells/nova_combiner.spice`,
  `cells/nova_bias.spice`): vbl 0.63 to 1.04 V over the corners, the bleed saturated with 0.09 to 0.26 V
  to spare, 18 fingers a drain for about half its DC (power bench probes, scratch runs).

## The settled swing at ss_cold against ff_cold's headroom (design review G-e)
- Seen: the whole sign-off in `bash .ci/run` on a clean clone of commit e0c8f96 (extracted core): the
  start-up bench's settled swing at code 3, vtune 0 read 0.445 V at ss_cold, under the review's 0.45 V
  (0.459 V at ss_hot); ff_cold's switch margin 0.052 V (make review).
- Cause: below ~0 C the PTAT part sets the unit current (Iu = min(V/R part, kX P / 2)), so kX sets the
  cold current at both cold corners: ss_cold's swing wants more of it and ff_cold's switch headroom less
  (the drains' drop and the swing both grow with it).
- Attempts (scratch clone, extracted core, the start-up bench at ss_cold and the power bench at ff_cold):
  1. MNpx 2.06 um fingers (kX +3%): swing 0.460 V, ff_cold's margin 0.016 V, core 2.13 mA there.
  2. MNpx 2.05 um fingers (kX +2.5%): swing 0.457 V, ff_cold's margin 0.022 V.
- Fix: attempt 2, which splits what is left between the two bounds; the corners from 27 C up, where the
  V/R part sets the current, do not move.

## The RF moves the LO through the bleeds' drain capacitance (design review R6)
- Seen: make linearity on this design (results/linearity_tt.txt, extracted core, tt, band centre at code 1)
  reads the LO 0.09 / 0.29 / 0.38 / 0.51 / 0.88 MHz low at -50 / -45 / -43.75 / -42.5 / -40 dBm, nearly in
  proportion to the RF power, so the IF leaves 10 +/- 0.5 MHz from -42.5 dBm ("pulled"); the gain moves
  0.06 dB at most before that. The design before the gain changes (40 transconductor fingers, RL with no
  bleed, 23.2 dB) held the LO to -28.75 dBm: ~15 dB less robust now.
- Runs (a scratch clone, the bench's -60 and -45 dBm decks rerun with more nodes saved, ten 550 ns
  transients): no bias or tank node moves at DC enough to explain it (vb1..3 under 1 uV, vtf 7 nV, vct
  2.3 uV, vbl 9 uV; times the model bench's K's, under 0.002 MHz), and it is no injection pulling (the two
  IF-rate sidebands of the tank are equal, -31.6 and -32.3 dBc at -45 dBm: FM at the IF, 0.52 MHz peak).
  A 10 MHz trap on each drain (the IF gone from the drains, the bleeds kept) took the shift at -45 dBm
  from -0.29 to +0.06 MHz; the bleeds as ideal current sources (the IF at the drains kept) to -0.04 MHz.
- Cause: each drain's pfet bleed (18 lvt fingers of 5 / 2 um, gate on vbl) nears triode at the top of the
  drain's LO swing (~0.23 V across it at 1.57 V), where its drain capacitance climbs steeply (31 fF at
  0.5 V, 175 fF at 0.2 V, 520 fF at 0.1 V across it: an AC run of one bleed alone at 2.44 GHz); the IF
  swing at the drains (29 mV at -45 dBm, larger with the higher gain) moves that capacitance, which
  reaches the tank through Ccpl, at the IF rate and, through its curvature, on average.
- Fix: none in this design; the specification sets no limit on it, and the level is recorded in the
  datasheet. Candidates for the next design: a bleed that stays saturated over the whole drain swing
  (a lower Vdsat, or a smaller share of the drain's DC), or the LO kept off the bleed's drain (a series
  element), or less IF swing at the drains with the gain taken in the buffer; each costs drain
  capacitance, gain or ff_hot's switch headroom.

## The noise's steps damped the settled swing, and cost the start-up bench 4.5 x its points
- Seen: the start-up bench, with the tank's trrandom noise on through both runs, took ~7.3 CPU-minutes a
  corner, ~94,600 points for its 200 ns settled-swing run (2.1 ps a step at a 10 ps maximum); the whole
  sign-off read 215 to 232 CPU-minutes against the budget of 150 (design description, Budgets: sign-off
  CPU and time).
- Cause: each noise sample is a breakpoint, and ngspice's transient loop takes a tenth of the breakpoint
  spacing, at first order, for the step after each (no option changes it; minbreak would change the
  noise's sample time, so its density). The first-order steps also damp the tank: at tt the settled run
  read 0.5878 V with the noise on, 0.5925 V without it at a 10 ps step and 0.5915 V at 2 ps (scratch runs,
  extracted core).
- Fix: the settled-swing run starts from the 2 ns noise burst with the trrandom sources off; the enable
  run turns them off (alter) once the swing is 100 x its noise floor before enable, and checks from the
  sources' own voltages that the noise was at its density until then and zero after. Scratch runs at tt
  and ss_cold: 2.8 x and 2.1 x less CPU; t90 0.3075 to 0.3080 us and 0.4590 to 0.4570 us; the final swing
  0.8% higher (no longer damped). With no noise at all the oscillator still starts, from the enable edge
  (0.17 V against 0.21 V at 0.4 us at tt), which is why the bench checks the noise rather than trusting it.
- Not adopted: 20 ps noise samples (3.0 to 3.4 x at tt and ss_cold, 0.8% less density at 2.44 GHz): the
  same step stopped with "timestep too small" at ss_hot before (Start-up bench took over 25 minutes at tt).

## Records moved from the cells: nova_bias
The comments of `cells/nova_bias.spice` kept what earlier sizes did; they stand here now, each with the
run the comment named, and the cell gives the reason for each size only.
- The V/R part copied on M1's gate a read 20% low (a scratch operating point). Cause: M1 runs at ~1.2 V
  of Vds, the copy at 0.6 V. Fix: every copy of V from the mirror gate c (attempt 4 of A current that
  rises toward hot spends ff_hot's headroom, above).
- Iu rising toward hot put ff_hot's switch gates 0.8 V over their drains. Cause and fix: A current that
  rises toward hot spends ff_hot's headroom (above); Iu = min(V, kX P / 2) falls ~10% to 105 C.
- M1a, M1b and their copies at L = 2 um: P rose only +14% from 27 to 105 C (scratch run at tt; +18% at
  1 um). Cause not run down. Fix: L = 1 um (The unit current followed the supply, above).
- The PTAT loop's mirror at L = 1 um: P rose 5% from 1.62 to 1.8 V (a scratch run at tt). Cause: MPb's Vds
  follows vdd and MPd's does not. Fix: L = 2 um, which halves the ratio's change.
- The unit's sinks without the cascode MNc: Iu moved 5% from 1.62 to 1.8 V (a scratch run at tt), 2.5%
  with it. Cause: the sinks sat on cu, which follows vdd - |Vgs(MPu)|. Fix: MNc, gate at vcas.
- The PTAT loop's start-up sense MNsd at 2 um / 0.5 um left s at 0.86 V at tt -40 C, and MNs then added
  its current to the loop's (a scratch run). Cause: a sits lower here than in the V/R loop. Fix: 8 um /
  0.5 um (The PTAT loop's start-up kept pulling at -40 C, above).
- The replica's mirror from the V/R loop's c: with 9 fingers (4.5 x V, V alone) the running core read
  2.16 mA at tt, 1.75 mA at ss_hot and 2.79 mA at ff_cold, and 10 fingers took ff_cold's switch gates
  0.62 V over their drains (the runs of Gain under 22 dB on the extracted core, above). Fix: the mirror on
  the unit's diode cu. The comment then gave 8 fingers from cu (4 Iu, 49 uA at tt, 2 Iu a tail finger)
  while the netlist went to 12, 11 and 10 fingers; it has 10 (5 Iu, 60 uA at tt 27 C in a scratch
  operating point of nova_bias alone, tp and tn at vct). No run is recorded for the last step, 11 to 10
  fingers, beyond the power bench's move to code 1 in the same commit.
- A replica switch with its gate at vct let the running core draw up to 51% more than its operating point
  at ff_cold. Fix: a switch pair on tp and tn (The core current runs above the replica's operating point,
  above).
- Gate resistors: 4 kohm gave 0.6 dB less gain than 12.2 kohm at ss_hot (scratch runs on the extracted
  core); 12.2 kohm with the 6.3 pF DC block, tau ~77 ns, left the LO moving 1 MHz inside the conversion
  window at ff_cold. Cause: the gate's DC, which the tail's swing pumps in through Cgd, settled too late;
  a smaller resistor shunts the matched gate node. Fix: 18 kohm with the 2.1 pF block, tau ~38 ns (Gain
  under 22 dB on the extracted core, above).
- The centre tap: vct had settled ~125 ns after the oscillator started in a 300 ns trace at ff_cold
  (design review C4), with ~85 uA in vct's branch; MPct had 16 fingers from the V/R loop's c before it
  took 7 Iu, 14 fingers, from cu (83 uA at tt 27 C in the scratch operating point above).
- Rct: the comment gave l = 1.2 um (~1.9 kohm) and, with Iu from the PTAT part of the first cut,
  Ic Rct = 7 (kP / 4) (Rct / Rp) dVgs rising toward hot with the core current, where review C3 had asked
  it to fall with Vgs(M1) when the core current fell at hot. The netlist has l = 1.0 um (1.96 kohm at tt,
  the kit's model); with Iu = min(V, kX P / 2) it is 7 (Rct / Rr) Vgs(M1) from room temperature up and
  7 (kX / 2) (Rct / Rp) dVgs toward cold.
- The bleed's diode MPbl was given as a pfet_01v8 finger of 5 um / 1 um and MNbl's current as 12.3 uA
  (5% over Iu) at tt; the netlist has a pfet_01v8_lvt finger of 5 um / 2 um (The bleed in triode moved
  the LO at ff_cold, above), and MNbl carries 12.7 uA, ~11% over Iu, in the scratch operating point above.

## Records moved from the cells: nova_gm
- DC blocks: 6.3 pF a side needed 4 kohm gate resistors to settle the gate's DC in time (the LO still
  moved 1 MHz in the window at ff_cold with 12.2 kohm); with 2.1 pF and 18 kohm the high band point at
  ff_cold gained 1.25 dB, with Lg 9.1 -> 9.3 nH (scratch reruns on the extracted core). Cause: the low
  resistor shunted the matched gate node. Fix: Cdc 4 x (16 um)^2 MIM, 2.1 pF a side (attempt 2 of Gain
  under 22 dB on the extracted core, above).

## Records moved from the cells: nova_combiner
- The comments still gave the bleed of before The bleed in triode moved the LO at ff_cold (above): 24
  fingers of 2 um / 3 um, ~50 kohm of output resistance a drain against RL's 2.8 kohm, |Vds| ~0.6 V against
  a Vdsat of ~0.35 V (no run named), and RL at l = 23 um, 2.8 kohm. The netlist has 18 fingers of
  pfet_01v8_lvt 5 um / 2 um a drain and RL at l = 24.5 um, 2.93 kohm at tt (a scratch operating point of
  the resistor alone, the kit's tt models). Fix: the comments give the netlist's sizes.

## Records moved from the cells: nova_ifbuf
- Cac 0.81 pF gave a divider Cac / (Cac + ~35 fF gate node) of 0.96: 0.2 dB of the conversion gain (model
  bench at ff_hot). Fix: Cac 28 x 28 um, 1.58 pF, divider ~0.98.
- The header gave the IF source as 2.5 kohm Thevenin; the combiner's (R + RL) / 2 is ~3.9 kohm now. Rg's
  comment still gives its .noise figure at tt beside the 2.5 kohm source's (5.9 nV/rtHz, a run with the
  combiner of that time): that line stays word for word, because fault F2's patch takes it as context.

## Records moved from the cells: nova_tune
- vtune's filter with Rvt 80 kohm (pole 246 kHz with the 10 kohm source, FM of vtf -121.3 dBc/Hz at tt):
  vtf slid 9 mV over 50 to 500 ns and the LO 2 MHz with it, so conv's band centre at tt gave no figure.
  Fix: Rvt l = 2 um (vtune's filter held the LO moving, above).
- The first design (one varactor pair on one gate level, above): the varactor's source and drain at its
  well, so a gate held low inverted as vtune rose; its Cc 1.8 pF, ~3 x its varactor, which the sections'
  Cc keep as a ratio; one Rb of 13.4 kohm a side, whose load on the tank the three sections' Rb in
  parallel were matched to (~41 kohm each as the cell gave it; ~38 kohm for the three drawn 11.7 um
  sections in series, a scratch operating point of the kit's tt model); its gate-level divider drew 72 uA.
- The divider was given as 2.8k / 18.2k / 19.0k / 9.8k at 36 uA (vb3 0.944 vdd); the sign-off's tt models
  give 2.95k / 16.7k / 17.4k / 9.2k, ~39 uA at 1.8 V and the same levels within 0.01 vdd (a scratch
  operating point of the divider alone, 27 C). Likewise Rvt: 2.95 kohm, not 2.8 kohm, and Cvt 7.27 pF, so
  vtune's pole is 7.4 MHz from an ideal source and 1.7 MHz with the 10 kohm source (the same scratch runs,
  and an AC run of the MIM alone).
- Fixed capacitance: one finger a side put the band mid-range in code 1 at tt on the extracted core with
  the drains' bleed in the combiner (tune bench: cover 57 / 41 / 31 / 40 / 24 MHz at tt / ss_cold /
  ss_hot / ff_cold / ff_hot); two a side left tt's band in code 0.

## Records moved from the cells: nova_merge
- Supply decoupling: a thin-oxide nfet of the same capacitance stopped the transient at its first step with
  the 1 nH package (Thin-oxide nfet as supply decoupling, above); the cell keeps the reason for the MIM.
