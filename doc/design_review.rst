Design review
=============

One table holds every case that a review of nova-merge raised: DR1 to DR8 (the review of the blocks and
their budgets before the first circuit), the two cases of the second review of those blocks and budgets,
C1 to C7 (the review of the first circuit), F-a to F-e (the review of the corners and of how the core
would be drawn) and M-a to M-e (the review of how the model would be built). The blocks, definitions and
budgets as they now stand are in the design description. The findings themselves are in the project's
design review document; each row here gives the severity given to it in this project, the fix or the
reason for none, and the run or test that covers it with its result.

Runs named below:

- **Sign-off**: ``signoff run signoff/nova.toml`` (every row on the extracted core: Magic's extraction with
  its fingers merged by layout/merge.py; the other blocks as netlists, the wires between blocks as
  estimates in nova_merge) and ``signoff run signoff/core.toml`` (the drawn core: DRC, LVS, extraction,
  core_cover and F3), on the working tree of the commit on this machine; ``bash .ci/run`` on a clean clone
  repeats both. Their figures are in the README's results table.
- **Scratch**: ``signoff sim`` of one bench at one corner on the working tree, named with the bench; the
  power-bench figures (current, swing, vct, tail, gate over drain) come from power runs on the extracted
  core at the four corners (code 2, vtune vdd / 2) after the last change. "Scratch reruns" are the
  sign-off's own conversion decks rerun with one element changed, to compare variants.
- **Crossings**: ``make crossings`` (results/crossings_*.txt), on the extracted core as committed.
- **CPU**: ``make signoff`` alone on this machine (8 cores, nothing else running) in the clean clone of
  commit 246444c: 22 min 45 s wall, 122.6 CPU-minutes (user); each bench's share from its run folders'
  spans (tools/cpu.py: one ngspice thread a run).

Severity: *high* stops a row or the sign-off, *medium* eats a margin the specification needs, *low* a
method or document fault.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 30 36

   * - id
     - case
     - severity
     - fix, or the reason for none
     - covered by, and its result
   * - DR1
     - one band code cannot span the band with 7% of vtune range
     - high
     - 2-bit bank at ~3.5% steps, a varactor of 14 x 10 um against 4 x 10 um of fixed accumulation
       capacitance; no MIM in the fixed tank
     - tune bench at every corner (sign-off): tune_cover met at all four corners. Each code's range against
       the tuning budget: see F-e
   * - DR2
     - the input match rests on MIM, which moves +/-14%
     - high
     - no MIM in the match: the input is the transconductor's own gate; Cdc (2.1 pF, ~5 x the gate node)
       is in series, resonated by Lg, and moves the input resonance by ~1.4% for its +/-14%
     - conv at every corner (sign-off, extracted core): s11 -10.5 to -15.4 dB, met
   * - DR3
     - at ss_hot the drains sit below the switch gates
     - high
     - see C3 and F-d
     - power bench (scratch, extracted core, every corner): gate over drain 0.43 V at tt, 0.45 V at
       ss_hot, 0.65 V at ss_cold, 0.51 V at ff_cold (0.83 V before the replica's switch pair). The budget
       Vth - 0.1 V (the switch's own Vth with its body effect, ~0.5 V at tt and ff, ~0.6 to 0.7 V at ss)
       holds at tt and ss_hot and stands at its edge at ff_cold and ss_cold: open (signoff/pending:
       dr3_switch_headroom); crossings ss_cold_rclow 0.79 V, ss_hot_rclow 0.63 V
   * - DR4
     - the replica diode does not copy the tail; the swing falls short at cold
     - high
     - stacked replica (two tail fingers under a switch pair whose gates are the tank nodes, so that the
       replica's tail sees the running Vds) fed from a threshold-referenced reference (C1)
     - power bench (scratch, extracted core): swing 0.68 V at tt, 0.63 V at ss_cold, 0.57 V at ss_hot,
       0.86 V at ff_cold; the least swing of the tune and start-up benches in the sign-off (README): see
       F-c
   * - DR5
     - a window-and-peak FFT misreads tones between bins
     - medium
     - least-squares tone fit (meas.tone), never a bin peak
     - pytest tests/test_tone.py: within 0.05 dB in every case; pass
   * - DR6
     - the RF port's plane contradicted its node names
     - medium
     - port_p / port_n between each 50 ohm source and its package (benches/fixture.spice)
     - pytest tests/test_s11.py (short, open, matched and complex loads, an ngspice port): pass
   * - DR7
     - a bench can accept a dead or stale oscillator
     - high
     - every figure needs a running oscillator over its own window (0.4 V floor, settled envelope)
     - pytest tests/test_settle.py, tests/test_tune.py (dead point, dies before the window): pass
   * - DR8
     - the sign-off time had no budget
     - medium
     - the long runs stay outside CI (crossings, review, corners); the extraction is simulated in the
       schematic's finger form (F-b); C4 needed the conversion window later after three attempts at
       shorter time constants (+20% on conv)
     - the CPU table below: 122 plus 2.4 CPU-minutes for the two configurations with the faults, within
       the budget of 150 (design description, Budgets: sign-off CPU and time)
   * - case 1
     - a creeping swing taken as final (start-up)
     - high
     - the start-up bench takes the final swing from a second run from the enabled operating point
     - pytest test_creeping_swing_3us, test_creeping_swing_10us (tests/test_settle.py),
       test_creep_gives_no_figure (tests/test_startup_post.py): pass
   * - case 2
     - a signed model error passes however far the model reads low
     - high
     - gain_err_db is the absolute value of model minus transistors (model.equations.gain_err_db)
     - pytest test_gain_err_unequal_both_orders (25 against 19 dB and 19 against 25 dB give 6 dB each,
       tests/test_model.py): pass; model_agree at every corner (sign-off, README)
   * - C1
     - the core current follows the poly resistor twice over and falls at cold
     - high
     - threshold-referenced reference, Iu = Vgs(M1) / Rr: follows 1/R of the same poly as RL and rises
       toward cold with Vgs; its loop's phase margin is a row (bias_pm)
     - power bench (scratch, extracted core): core current 2.16 mA at tt, 2.00 mA at ss_cold, 1.75 mA
       at ss_hot, 2.80 mA at ff_cold (3.83 mA there with a replica switch at vct: Design failures, the
       core current runs above the replica's operating point); biasloop at every corner (sign-off):
       bias_pm in the README;
       start-up from zero current: the start-up bench enables the block from en low at every corner
   * - C2
     - the gain margin is too thin for extraction
     - medium
     - not closed: the sign-off runs on the extracted core, where the worst band points give 22.97 dB at
       tt, 22.20 dB at ss_hot, 23.69 dB at ff_cold and 24.32 dB at ss_cold, after four attempts (the
       match set again, smaller DC blocks with larger gate resistors, Lg and RL stepped, and the
       replica's switch pair that narrowed the core current's spread: doc/failures.md); the margin over
       22 dB is 0.2 dB at ss_hot, and four crossings miss or give no figure
     - conv at every corner (sign-off) and crossings: gain met at the four corners; open
       (signoff/pending: c2_gain_margin, crossings)
   * - C3
     - DR3 is still open
     - high
     - vct = Vgs(switch replica) + 8 Iu Rct, where Iu Rct = (Rct / Rr) Vgs(M1): a scaled device voltage
       that falls at hot with Vgs, not a current times a poly resistor
     - power bench (scratch): vct 0.92 V at tt, 0.90 V at ss_hot, 1.00 V at ss_cold; gate over drain as
       DR3
   * - C4
     - the IF is not at 10 MHz
     - high
     - shorter bias time constants: varactor Rb 12.2 kohm (was 50), the varactor bias divider 7k / 18k
       (was 56k / 144k, switched off with en low through MNen), vct's source resistance halved, the gate's
       DC settling ~40 ns (18 kohm with a 2.1 pF DC block); then, as the review allows, the window later:
       the varactor gates' common mode still settles with ~45 ns (the LO dips 8 MHz at 75 ns at ff_cold),
       so conv confirms the LO over 250 to 300 ns and converts over 250 to 550 ns. conv gives no figure
       for an IF outside 10 +/- 0.5 MHz or an LO that moves more than 0.5 MHz inside its window
     - pytest tests/test_conv.py (an IF of 8.4 MHz gives no figure; no tone gives no figure); conv at
       every corner (sign-off, extracted core): every band point gives a figure, IF 9.80 to 10.36 MHz;
       at the crossing ff_cold_rchigh two points still give none (signoff/pending: crossings)
   * - C5
     - a bench's gate was eased
     - low
     - the power bench's floor is 0.4 V again
     - pytest tests/test_power_post.py (a 0.3 V swing gives no figure): pass
   * - C6
     - two review tables
     - low
     - this one table; design failures in doc/failures.md; docs/ removed
     - this document
   * - C7
     - the schematic's multi-finger devices are not simulated as drawn
     - high
     - every multi-finger kit MOSFET written w = finger, nf = 1, m = mult = fingers, junctions averaged;
       gm/ID tables remade at the finger widths used
     - pytest tests/test_fingers.py (a device split into single fingers against its m form): pass; every
       row rerun in the sign-off
   * - F-a
     - F1 as first planned would crash conv instead of failing a row
     - high
     - conv gives no figure for a point with no IF tone (no crash); F1 a patch under tests/faults/ that
       nova.toml's [[fault]] applies to a copy
     - pytest tests/test_conv.py (no tone gives no figure): pass; the sign-off's fault check: F1 fails
       function_tt, caught
   * - F-b
     - extraction may break CI's 120 minutes on 2 cores
     - high
     - both configurations sign off on the project's own extracted netlist (signoff's extracted key):
       Magic's extraction with each device's fingers merged into the schematic's finger form and every
       capacitor kept (layout/merge.py, built by ``make extracted``; pytest tests/test_merge.py)
     - scratch: the power bench at tt ran 9.1 s on the schematic, 66 s on Magic's netlist and 16.6 s on
       the merged one, with the same figures (5.1347 mW, 2206.1 MHz); the whole sign-off 81.5 + 2.3
       CPU-minutes (README)
   * - F-c
     - a +/-15% current budget passes a swing under the floor
     - high
     - the swing is the acceptance: >= 0.45 V at every corner, lowest code and vtune
     - start-up bench (sign-off: final swing at code 3, vtune 0) and tune bench (least swing of every
       point), README: least 0.52 V (tune) and 0.47 V (start-up) at ss_hot on the extracted core, 0.49 V
       at the crossing ff_hot_rchigh: met (0.449 V at ss_hot before the replica's switch pair)
   * - F-d
     - at ss_hot no vct meets both the switch and the tail budgets
     - high
     - the current follows 1/R (I RL held) and falls toward hot; vct from a device voltage
     - power bench at ss_hot (scratch, extracted core): tail 0.28 V (mean), gate over drain 0.45 V,
       swing 0.57 V
   * - F-e
     - the wire loads outside the core vanish with the core's own
     - high
     - the wires between blocks are estimated in nova_merge; the core's own wire loads left its cells
       (LVS refuses ideal elements) and come from the extraction
     - core.toml's tune bench on the extraction (core_cover) at every corner, README; the input match
       set again on the extraction (Lg 10.0 nH, with the transconductor's gate resistance estimated in
       nova_merge)
   * - M-a
     - the gain product has no term for the tail node, and the transconductor's gm alone cannot be
       simulated on the extraction
     - high
     - Y_rf is the drains' RF current per gate volt from an AC run of the whole core with the tank, the
       drains and the gate bias held by the bench's sources, the tail nodes free at the RF (their
       capacitance and gds take their share) and held at DC on their running trajectory; the commutation
       from the driven-tank run, because held states alone read it 1.4 to 2.2 dB high at tt (Design
       failures: the model's held states read the conversion high)
     - pytest test_tail_share_review_figures (17 mS, 1.2 mS and 0.29 pF at 2.45 GHz give 0.907):
       pass; the tail node at tt (scratch, a test current into the tail at each held state): 0.58 pF and
       18 to 21 mS; model_agree at every corner, ss_hot included (sign-off, README)
   * - M-b
     - block simulations at the operating point see the oscillator's metastable balance
     - high
     - the running state (swing, core current, drain and tail voltages) from the bench's own transient;
       AC and .noise only with the tank held; the held states' gate bias (the bias block's output vgt,
       held) set by a secant so that their cycle-mean core current is the running one within 1%
     - the model bench prints i_run_ma and i_held_ma (sign-off, README): within 0.2% at every corner;
       at the running gate voltage the held states drew 0.9% less at tt, before the secant (the
       sign-off's model bench log)
   * - M-c
     - the model bench and F2 push the sign-off past its CPU budget
     - high
     - a lean band-centre search (the one code's five-point curve, conv's confirmation, one conversion);
       every held-state analysis in one ngspice run (about 2 s); F2's model side without the
       conversion; the extraction simulated in finger form (F-b)
     - the CPU table below (sign-off)
   * - M-d
     - F2 aimed at function_tt alone never moves a model figure, and the body-on-vdd slip fails no row
     - high
     - the Rg slip (tests/faults/f2_buffer_rg.patch, ~16 dB at the IF) as two named entries of
       signoff/nova.toml: f2_buffer_rg_tt (fails function_tt) and f2_buffer_rg_model (make model-check:
       the model's block simulations and equations alone at tt, failing on a model gain under 22 dB)
     - the sign-off's fault check: both caught (README); its model entry's command gave a model gain of
       23.44 dB on the clean copy and 7.67 dB on the patched one ("model gain under 22 dB", exit 1)
   * - M-e
     - the phase-noise estimate leaves out the varactor's own bias network
     - medium
     - every node that moves the tank capacitance adds its FM term: vtune (K_v from the search's runs),
       each varactor gate (-K_v / 2), the vvb divider (-K_v), vct (K_ct from a run with 100 uA into vct),
       each density from .noise at 1 MHz with the tank held differentially; the total with the nodes'
       correlation from one .noise of K . v
     - pytest test_fm_term_review_figure (-111.3 dBc/Hz) and test_fm_terms_add_to_the_review_total
       (-104.0 dBc/Hz): pass; pn_1m at every corner (sign-off, README): the FM terms lie at -108 to -113
       dBc/Hz each and the estimate near the -105 dBc/Hz stretch limit

CPU of the sign-off, bench by bench (the CPU run above; a bench's runs are its corners and samples):

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 48

   * - bench or check
     - runs
     - CPU-min
     - what makes it
   * - startup (nova.toml)
     - 4
     - 44.2
     - two runs a corner of 3 us or more, the tank's noise on throughout
   * - conv
     - 4
     - 32.9
     - the tuning curve, up to 5 confirmations and 3 conversions of 550 ns a corner
   * - model
     - 4
     - 16.2
     - the band centre's search and conversion, the vct run, the driven run; the held states take ~2 s
   * - loft
     - 40
     - 11.4
     - 10 mismatch samples a corner
   * - tune
     - 4
     - 2.2
     - codes and vtune ends, 40 ns a point
   * - power, margin, biasloop
     - 6
     - 0.2
     - one short transient, one AC and op, AC runs
   * - fault f1_combiner_rb1
     - 1
     - 6.7
     - conv at tt on the patched copy (function_tt)
   * - fault f2_buffer_rg_tt
     - 1
     - 6.7
     - conv at tt on the patched copy (function_tt)
   * - fault f2_buffer_rg_model
     - 1
     - 1.3
     - make model-check on the patched copy: the model alone at tt, no conversion
   * - core.toml: tune (core_cover), DRC, LVS, extraction, f3_switch_gate
     - 4
     - 2.4
     - the tune bench on the extracted core; the layout checks take seconds
