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
