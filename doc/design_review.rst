Design review
=============

One table holds every case that a review of nova-merge raised: DR1 to DR8 (the review of the blocks and
their budgets before the first circuit), the two cases of the second review of those blocks and budgets,
C1 to C7 (the review of the first circuit), F-a to F-e (the review of the corners and of how the core
would be drawn), M-a to M-e (the review of how the model would be built), R1 to R8 (the review of the
signed-off design at four corners), G-a to G-e (the review of the revision: the gain over the range, the
tuning, five corners), X1 and X2 (faults found after its sign-off: at a crossing, in the documents). The
blocks, definitions and budgets as they now stand are in the design description. Each row gives the case
in short, the severity given to it in this project, the fix or the reason for none, and the run or test
that covers it with its result.

Runs named below:

- **Sign-off**: ``bash .ci/run`` on a clean clone of commit bc2ed96: ``signoff run
  signoff/nova.toml`` (every row on the extracted core: Magic's extraction with its fingers merged by
  layout/merge.py; the other blocks as netlists, the wires between blocks as estimates in nova_merge; the
  faults F1 and F2) and ``signoff run signoff/core.toml`` (the drawn core: DRC, LVS, extraction,
  core_cover and F3), both SIGNOFF PASS. Its figures are in the README's results table (generated from
  the run's values, results/signoff_nova_values.csv); the model bench's own figures (K_v, FM terms,
  lo_ft_est_mv) from the same run's logs.
- **Review**: ``make review`` (results/review_CORNER.txt): the power bench at the five corners, extracted
  core, code 1, vtune vdd / 2.
- **Crossings**: ``make crossings`` (results/crossings_*.txt), extracted core.
- **Records**: ``make tempsweep``, ``make linearity``, ``make idle``, ``make band`` (results/), extracted
  core; each file names its run.
- **Scratch**: ``signoff sim`` of one bench at one corner in a scratch clone, named with the bench.
- **CPU**: the CI run above: ``time make test`` as .ci/run prints it, and each bench's share from its run
  folders' spans (tools/cpu.py: one ngspice thread a run).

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
     - tune bench at every corner (sign-off): tune_cover met at all five corners. Each code's range against
       the tuning budget: see R3
   * - DR2
     - the input match rests on MIM, which moves +/-14%
     - high
     - no MIM in the match: the input is the transconductor's own gate; Cdc (2.1 pF, ~5 x the gate node)
       is in series, resonated by Lg, and moves the input resonance by ~1.4% for its +/-14%
     - conv at every corner (sign-off, extracted core): s11 -15.5 to -17.4 dB at the worst band points, met
   * - DR3
     - at ss_hot the drains sit below the switch gates
     - high
     - see C3 and F-d
     - the switch headroom row sw_headroom at every corner (sign-off, power bench: the switch's own
       threshold less 0.1 V, less its gate over its drain at the swing peak): 0.186 / 0.303 / 0.186 / 0.022 / 0.025 V at tt, ss_cold,
       ss_hot, ff_cold, ff_hot, met; crossings: least 0.017 V at ss_hot_rclow
   * - DR4
     - the replica diode does not copy the tail; the swing falls short at cold
     - high
     - stacked replica (two tail fingers under a switch pair whose gates are the tank nodes, so that the
       replica's tail sees the running Vds) fed from a threshold-referenced reference (C1)
     - make review (five corners): swing 0.80 / 0.62 / 0.64 / 1.04 / 0.79 V at code 1, vtune vdd / 2; the start-up bench's
       settled swing at code 3, vtune 0 (sign-off): see G-e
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
     - the CPU table below and R4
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
     - make review: core current 1.63 / 1.25 / 1.30 / 2.13 / 1.72 mA (tt, ss_cold, ss_hot, ff_cold, ff_hot); biasloop
       and ptatloop at every corner (sign-off): bias_pm and ptat_pm in the README; start-up from zero
       current: the start-up bench enables the block from en low at every corner (startup row)
   * - C2
     - the gain margin is too thin for extraction
     - medium
     - raised by the gain-per-mA changes (R1, G-a): the worst band points give 25.96 / 27.12 / 25.27 / 26.90 / 22.46 dB at tt,
       ss_cold, ss_hot, ff_cold, ff_hot on the extracted core; the review's 23 dB (R2) is missed at
       ff_hot
     - conv at every corner (sign-off): gain met at the five corners; open at ff_hot (signoff/pending:
       c2_gain_margin, with the attempts in Design failures)
   * - C3
     - DR3 is still open
     - high
     - vct = Vgs(switch replica) + 8 Iu Rct, where Iu Rct = (Rct / Rr) Vgs(M1): a scaled device voltage
       that falls at hot with Vgs, not a current times a poly resistor
     - make review: vct 0.90 / 0.93 / 0.87 / 0.90 / 0.81 V (tt, ss_cold, ss_hot, ff_cold, ff_hot); gate over drain as DR3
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
       every corner (sign-off, extracted core): every band point gives a figure, IF 9.87 to 10.12 MHz;
       make crossings: every band point of the seven crossings gives a figure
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
       the merged one, with the same figures (5.1347 mW, 2206.1 MHz); the whole sign-off: the CPU table
       below
   * - F-c
     - a +/-15% current budget passes a swing under the floor
     - high
     - the swing is the acceptance: >= 0.45 V at every corner, lowest code and vtune
     - start-up bench (sign-off: the settled swing at code 3, vtune 0): see G-e
   * - F-d
     - at ss_hot no vct meets both the switch and the tail budgets
     - high
     - the current follows 1/R (I RL held) and falls toward hot; vct from a device voltage
     - the current now set by min(V/R part, PTAT part) (R1); make review at ss_hot: tail margin
       0.095 V, switch margin 0.186 V, swing 0.64 V; rows tail_headroom and
       sw_headroom at every corner (sign-off)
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
       (-104.0 dBc/Hz): pass; pn_1m at every corner (sign-off): see R3
   * - R1
     - the gain holds only at cold and room temperature: under 22 dB over most of the hot half of the
       range, typical silicon included (21.2 dB at tt, 1.62 V, 105 C; 19.5 dB at ff, 1.62 V, 105 C)
     - high
     - a fifth corner ff_hot (ff, 1.62 V, 105 C, res and cap low) in both limits files and in every
       sign-off row; the gain per mA raised (G-a) and the unit current Iu = min(V/R part, PTAT part), so
       that the core current holds toward hot instead of falling with the V/R part (Design failures: a
       current that rises toward hot spends ff_hot's headroom); the crossings include tt at 105 C and
       1.62 V (tt_hot_lv) and at -40 C and 1.98 V (tt_cold_hv)
     - sign-off gain row at five corners: met, least 22.48 dB at ff_hot (README's results table);
       make crossings (results/crossings_conv_*.txt): >= 22 dB at all seven, least 22.75 dB at
       ff_hot_rchigh, 24.21 dB at tt_hot_lv; make tempsweep (results/tempsweep_tt.txt): 27.65 dB at
       -40 C to 25.21 dB at 105 C at tt, 1.8 V
   * - R2
     - no margin at the slow-hot corner (22.20 dB at ss_hot)
     - medium
     - target 23 dB at the worst band point of each of the five corners on the extracted core
     - sign-off gain row: met at tt, ss_cold, ss_hot, ff_cold (ss_hot 25.28 dB); missed at ff_hot
       (22.48 dB): open (signoff/pending: c2_gain_margin, five recorded attempts in Design
       failures)
   * - R3
     - the band bank is spent on one code and K_v (350 to 420 MHz/V) sets the phase noise
     - high
     - three varactor sections a side on stepped gate levels (a flatter C-V), a smaller bank step so that
       one code covers the band with >= 15 MHz beyond each edge and the band centre lies mid-range in
       code 1 at tt, the gate levels' divider filtered, an on-chip RC on vtune (2.95 kohm, ~7.3 pF at
       tt: pole ~7.4 MHz from an ideal source, ~1.7 MHz with the benches' 10 kohm)
     - tune_cover at five corners (sign-off): 47.4 / 37.3 / 38.8 / 54.0 / 42.5 MHz, each >= 15 MHz;
       conv's mid point in code 1 at tt (the sign-off's conv log); K_v at the band centre 126 to 174
       MHz/V (model bench); pn_1m: -107.29 / -104.47 / -105.14 / -106.87 / -107.26 (tt, ss_cold, ss_hot,
       ff_cold, ff_hot) dBc/Hz, -107.29 at tt; missed at ss_cold (-104.47 dBc/Hz; each FM term under -115
       dBc/Hz but the third section's gates at ss_hot, -114.6): open (signoff/pending: pn_1m_stretch)
   * - R4
     - the start-up bench is a third of the sign-off's CPU, and a fifth corner pushes the run past 150
       CPU-minutes
     - high
     - the start-up bench's first run stops once t90 and the creep check are decided (meas.settle's
       early verdict); conv's confirmations carry the measured LO offset from point to point; the
       start-up bench's noise (a breakpoint each sample) on only through the build-up, its settled run
       started by the noise burst; the conv, model, tune and loft benches at a 10 ps step, their LOs
       read as the circuit's frequencies (design description, Definitions: band points)
     - on the design before the change, t90 before and after the early stop: 0.2076 and 0.2073 us at tt,
       0.3087 and 0.3089 us at ss_cold (within 0.05 us); the noise cut (scratch, before the PTAT
       start-up was resized): t90 0.3075 to 0.3080 us at tt, 0.4590 to 0.4570 at ss_cold, 0.4925 to
       0.4926 at ss_hot, the settled swing
       0.8% higher; the 10 ps step (scratch): tt's middle conversion within 0.006 dB of 5 ps, three tt
       loft samples within 0.13%; pytest tests/test_tune.py (an ideal LC tank in ngspice read back to 1
       kHz): pass; the CPU table below and ``time make test`` of the CI run: 1189 s wall and 105.1
       CPU-minutes (alone on 8 cores), 63.2 us of transient: both within budget
   * - R5
     - the model's LO-feedthrough estimate left devices out (4 to 5 x low)
     - medium
     - every device that the mismatch samples draw (the kit's res_high_po and MIM included) and the LO
       that remains with no mismatch (model.mismatch, benches/model_loft.py)
     - the model bench's lo_ft_est_mv beside the loft row's mean + 3 sigma at five corners (sign-off):
       0.0096 / 0.0066 / 0.0050 / 0.0191 / 0.0099 mV against the samples' 0.0085 / 0.0057 / 0.0044 /
       0.0160 / 0.0088 mV (tt, ss_cold, ss_hot, ff_cold, ff_hot): 1.13 to 1.19 times, within a factor of
       2
   * - R6
     - no large-signal figure from the transistors
     - medium
     - make linearity: a sweep of the RF level at the band centre at tt
     - results/linearity_tt.txt (extracted core): the gain moves -0.06 dB at most up to -43.75 dBm; the
       RF pulls the LO off the IF window from -42.5 dBm (the LO moves -0.51 MHz), before any 1 dB change;
       about 15 dB lower than on the design before the gain changes (-27.5 dBm): recorded in the
       datasheet, no limit of the specification
   * - R7
     - two project budgets at their edge: switch gate over drain at ff_cold, the drains' 0.62 V drop
       at tt
     - medium
     - the fixed 0.5 V drop at tt replaced by the headroom rows at every corner (G-b)
     - make review at five corners (results/review_*.txt) and the sign-off's rows sw_headroom and
       tail_headroom: switch margin 0.186 / 0.303 / 0.186 / 0.022 / 0.025 V and tail margin 0.169 / 0.115 / 0.095 / 0.264 / 0.116 V (tt, ss_cold, ss_hot,
       ff_cold, ff_hot): met; the drains' drop at tt 0.57 V (make review), no longer a budget of its own
   * - R8
     - the sign-off's table names every row "met on the schematic" though nova_core runs extracted
     - low
     - none in the design (signoff's wording); the README's table names the netlist of each row
     - the README's results table (tools/tables.py)
   * - G-a
     - at the hot 1.62 V corners the gain cannot be bought with core current inside the headroom
     - high
     - gain per mA: the transconductor at 24 fingers of 5 um (~6.4 uA/um) with Lg 15.5 nH and Ls 0.38
       nH, a pfet bleed on vbl under RL ~2.9 kohm, the replica's mirror at 11 fingers; the current held
       toward hot by the min() reference (R1)
     - the power bench's figures at five corners (make review) beside conv's gain (sign-off); crossing
       ss_hot_rclow 25.05 dB with switch margin 0.017 V (results/crossings_*_ss_hot_rclow.txt)
   * - G-b
     - the 23 dB target at tt against the 0.5 V drop and 5.1 mW budgets
     - medium
     - the drop bounded by the headroom rows at every corner; power budget 5.5 mW under the 6 mW limit
     - sign-off at tt: gain 25.98 dB, power_tt 4.28 mW, sw_headroom 0.186 V, tail_headroom 0.169 V
   * - G-c
     - K_v at 200 MHz/V is too high for the phase-noise aim, and a smaller varactor cannot cover the band
     - high
     - as R3
     - tune_cover at five corners; the model bench's FM terms and pn_1m at five corners; conv's LO drift
       inside its window (sign-off, README)
   * - G-d
     - the fifth corner breaks the time budgets
     - high
     - as R4
     - the CPU table below: 1189 s wall and 105.1 CPU-minutes (alone on 8 cores), 63.2 us of transient:
       both within budget
   * - G-e
     - the swing that bounds the cold current was read by the tune bench before it settles
     - high
     - the swing budget judged on the start-up bench's settled swing at code 3, vtune 0
     - the start-up bench's final swing (sign-off): 0.593 / 0.461 / 0.463 / 0.764 / 0.592 V (tt,
       ss_cold, ss_hot, ff_cold, ff_hot): >= 0.45 V at ss_cold and ss_hot after MNpx at 2.05 um (0.445 V
       at ss_cold before, with the noise on through the settled run: Design failures: the settled swing
       at ss_cold against ff_cold's headroom)
   * - X1
     - PTAT loop's start-up stays on at ff_cold_rchigh: ptat_pm 6.8 deg
     - high
     - MPs 0.42/16 um, MNsd 14/0.5 um (2.4 x MPs), MNs 0.42/2 um
     - make crossings: ptat_pm 83.7 deg least, bias_pm 85.1; sign-off: ptat_pm 69.7 least (tt)
   * - X2
     - tune_cover, core_cover and the band placement, 40 ns readings, were given as the settled tuning
     - low
     - the README, datasheet and design description say they lie ~12 to 25 MHz above the settled LO
     - words only; no run

CPU of the sign-off, bench by bench (the CPU run above: the CI run of commit bc2ed96 alone on this
machine; tools/cpu.py on its run folders, a bench's runs being its corners and samples; the whole of
``make test`` read 105.1 CPU-minutes, user and system, against the budget of 150):

.. list-table::
   :header-rows: 1
   :widths: 30 8 10 10 42

   * - bench or check
     - runs
     - CPU-min
     - tran us
     - what makes it
   * - conv
     - 5
     - 29.3
     - 20.65
     - a tuning curve of 20 points of 40 ns, 5 to 7 confirmations of 300 ns and 3 conversions of 550 ns
       a corner, at a 10 ps step
   * - model
     - 5
     - 29.1
     - 15.30
     - the band centre's search, confirmations and conversion, the vct and three level sensitivity runs
       of 300 ns, the held states, the driven run, the LO-feedthrough estimate's block simulations, at a
       10 ps step
   * - startup
     - 5
     - 13.1
     - 6.20
     - run 2 (200 ns, started by the noise burst) and run 1 stopped once decided (0.78 to 1.28 us), the
       tank's noise on only through the build-up, 10 ps steps
   * - loft
     - 50
     - 10.8
     - 7.50
     - 10 mismatch samples a corner, 150 ns each at a 10 ps step
   * - tune
     - 5
     - 2.4
     - 1.60
     - codes and vtune points, 40 ns a point at a 10 ps step
   * - power, margin, biasloop, ptatloop
     - 16
     - 1.8
     - 0.50
     - one short transient (5 ps step), AC and op runs
   * - fault f1_combiner_rb1
     - 1
     - 5.8
     - 3.95
     - conv at tt on the patched copy (function_tt)
   * - fault f2_buffer_rg_tt
     - 1
     - 5.8
     - 3.95
     - conv at tt on the patched copy (function_tt)
   * - fault f2_buffer_rg_model
     - 2
     - 3.4
     - 1.90
     - make model-check on the patched copy and on signoff's clean copy: the model alone at tt
   * - core.toml: tune (core_cover), DRC, LVS, extraction, f3_switch_gate
     - 5
     - 2.6
     - 1.60
     - the tune bench on the extracted core; the layout checks take seconds (F3 reruns LVS alone)
