Design review
=============

One table holds every case that a review of nova-merge raised: DR1 to DR8 (the review of the
architecture), the two cases of the second review of the plan, C1 to C7 (the review of the first circuit)
and F-a to F-e (the review of the corners and layout plan). The findings themselves are in the project's
design review document; each row here gives the severity given to it in this project, the fix or the
reason for none, and the run or test that covers it with its result.

Runs named below:

- **Sign-off**: ``signoff run signoff/nova.toml`` (schematic: the listed blocks as netlists, the wires
  between blocks as estimates in nova_merge, no layout extracted) and ``signoff run signoff/core.toml``
  (the drawn core: DRC, LVS, extraction, core_cover on the extraction), both inside ``bash .ci/run`` on a
  clean clone on this machine. Their figures are in the README's results table.
- **Scratch**: ``signoff sim`` of one bench at one corner on the working tree, named with the bench. The
  power-bench figures (current, swing, vct, tail, gate over drain) come from scratch runs made before the
  last changes of the gate resistors, varactor Rb and fixed tank capacitance; the sign-off's own power run
  at tt afterwards read the same core current (2.22 mA) and 0.44 V gate over drain.
- **Crossings**: ``make crossings`` (results/crossings_*.txt), run once on the design as it stood before the
  last change of the fixed tank capacitance (5 fingers a side, now 4); not rerun since.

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
     - no MIM in the match: the input is the transconductor's own gate, Cdc 23 x it
     - conv at every corner (sign-off): s11 in the README's table
   * - DR3
     - at ss_hot the drains sit below the switch gates
     - high
     - see C3 and F-d
     - power bench (scratch, every corner): gate over drain 0.43 V at tt (0.44 V in the sign-off), 0.38 V at ss_hot, 0.61 V at
       ss_cold, 0.89 V at ff_cold. The budget Vth - 0.1 V (the switch's own Vth with its body effect,
       ~0.5 V at tt and ff, ~0.6 to 0.7 V at ss) holds at tt, ss_hot and ss_cold and is missed at
       ff_cold: open (signoff/pending: dr3_switch_headroom)
   * - DR4
     - the replica diode does not copy the tail; the swing falls short at cold
     - high
     - stacked replica (a tail finger under a switch finger at vct) fed from a threshold-referenced
       reference (C1)
     - power bench (scratch): swing 0.72 V at tt, 0.65 V at ss_cold, 0.57 V at ss_hot, 1.12 V at
       ff_cold; the start-up bench's final swing at code 3, vtune 0 in the sign-off (README)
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
     - the long runs stay outside CI (crossings, review, corners); C4 closed with shorter time constants,
       not longer runs
     - the wall time and CPU-minutes of the sign-off in ``bash .ci/run``, in the README
   * - case 1
     - a creeping swing taken as final (start-up)
     - high
     - the start-up bench takes the final swing from a second run from the enabled operating point
     - pytest test_creeping_swing_3us, test_creeping_swing_10us (tests/test_settle.py),
       test_creep_gives_no_figure (tests/test_startup_post.py): pass
   * - case 2
     - a signed model error passes however far the model reads low
     - high
     - gain_err_db will be the absolute value of model minus transistors
     - not built: the model is the next issue's; model_agree stands on signoff/pending
   * - C1
     - the core current follows the poly resistor twice over and falls at cold
     - high
     - threshold-referenced reference, Iu = Vgs(M1) / Rr: follows 1/R of the same poly as RL and rises
       toward cold with Vgs; its loop's phase margin is a row (bias_pm)
     - power bench (scratch): core current 2.22 mA at tt, 1.97 mA at ss_cold, 1.66 mA at ss_hot,
       3.78 mA at ff_cold (the last above the replica's intent: Design failures, the core current runs
       above the replica's operating point); biasloop at every corner (sign-off): bias_pm in the README;
       start-up from zero current: the start-up bench enables the block from en low at every corner
   * - C2
     - the gain margin is too thin for extraction
     - medium
     - not closed: the gain is 23 to 25 dB on the schematic at the corners; 24 dB at every corner and
       crossing is not reached (ss_hot ~23.2 dB; the fast, hot, 1.62 V crossing 20.6 dB at its low band
       point)
     - conv at every corner (sign-off) and crossings: open (signoff/pending: c2_gain_margin)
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
       (was 56k / 144k, switched off with en low through MNen), vct's source resistance halved, the
       transconductor's gate resistors 4.0 kohm (was 24.6); conv gives no figure for an IF outside
       10 +/- 0.5 MHz or an LO that moves more than 0.5 MHz inside its window
     - pytest tests/test_conv.py (an IF of 8.4 MHz gives no figure; no tone gives no figure); conv at
       every corner (sign-off): the points with no figure are listed on signoff/pending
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
     - conv gives no figure for a point with no IF tone (no crash); F1 itself not built yet
     - pytest tests/test_conv.py (no tone gives no figure): pass; F1 open (signoff/pending)
   * - F-b
     - extraction may break CI's 120 minutes on 2 cores
     - high
     - the whole sign-off stays on the schematic for nova.toml; only core.toml runs on the extraction
     - scratch: the power bench at tt ran 9.0 s on the schematic and 47.7 s on Magic's extraction (one
       device a finger, 288 devices), the tune bench 30.9 s against 163 s: ~5.3 x. The merged-finger
       netlist (signoff's extracted key) is not built: open (signoff/pending: nova_core_layout)
   * - F-c
     - a +/-15% current budget passes a swing under the floor
     - high
     - the swing is the acceptance: >= 0.45 V at every corner, lowest code and vtune
     - start-up bench (sign-off: final swing at code 3, vtune 0) and tune bench (least swing of every
       point), README
   * - F-d
     - at ss_hot no vct meets both the switch and the tail budgets
     - high
     - the current follows 1/R (I RL held) and falls toward hot; vct from a device voltage
     - power bench at ss_hot (scratch): tail 0.28 V (mean), gate over drain 0.38 V, swing 0.57 V
   * - F-e
     - the wire loads outside the core vanish with the core's own
     - high
     - the wires between blocks are estimated in nova_merge; the core's own wire loads left its cells
       (LVS refuses ideal elements) and come from the extraction
     - core.toml's tune bench on the extraction (core_cover) at every corner, README
