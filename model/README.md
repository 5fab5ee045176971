# model

The Python model of nova-merge (numpy): conversion gain, DSB noise figure, phase noise and LO feedthrough
from equations whose parameters come from block simulations that the model bench makes in the same run,
at that run's corner. `equations.py` holds the equations, `blocks.py` the parameter set (it carries its
corner's name and refuses another; a missing or garbled block result raises ModelError), `figures.py`
evaluates a set, and `mismatch.py` reads which leaves the mismatch draws (for the LO feedthrough, whose
set is LoftParams). The bench is `benches/model_bench.py` (bench `model` of signoff/nova.toml); its decks
are the fixture and nova_merge as every bench has them, plus the bench's own holding sources.

## Block simulations (each run by the bench, at its corner)

| block | what it holds | gives |
|---|---|---|
| search | the code that holds the LO target: its curve (5 points, 40 ns each), conv's confirmation runs | code, vtune, df/dvtune |
| conversion | the transistors at the band centre, -60 dBm, 550 ns (conv's definitions) | transistor gain; the running state |
| running state | the same run over 250 to 550 ns | f_LO, swing a, vcm, core current (the two Ls), drain DC and LO share, tail trajectory |
| vct run | 100 uA into vct, 300 ns | df/dvct |
| level runs | 3 uA into each gate level vb<k>, every level probed, 300 ns each | df/dvb<k> of each section |
| held states | tank at vcm +/- v_d/2, drains at DC + LO share, tails on their running trajectory (DC through 1 H), gate bias held at the bias block's output vgt; 12 states over half an LO cycle and the peak state | Y_rf (peak), Z_if and A_buf at the IF, .noise at the RF, the IF and the LO |
| gate bias | op of the held states, secant on vgt | held core current within 1% of the running one (M-b) |
| driven tank | tank driven at vcm +/- a/2 cos wt, gate bias held, drains, tails and IF network free, RF at the port | A_in, IF volts per gate volt |
| tank | transconductor and drain bleed off (vgt at 0, vbl at vdd), AC current into the tank | f0, Q, R_p |
| FM | tank held differentially (0 V across), .noise at 1 MHz | each node's density (vtf, vg<k>p, vg<k>n, vb<k>, vct), and K . v of the nodes that set C |
| LO feedthrough (benches/model_loft.py, in DIR/loft) | the loft bench's deck (code 2, vtune vdd / 2) nominal, 150 ns; two expanded listings of it (mismatch off; every draw at +1 sigma); held states over the cycle (8) with a current across each MOS channel at 100 kHz; the LO network at the balanced state, drains free, driven to the running LO, each resistor and capacitor leaf at 1.001 times its value | LO_0, each drawn leaf's sigma and its term s |

## Equations

- Conversion gain: G = |A_in| |Y_rf| c(a) |Z_if| |A_buf|. A_in = V_gate / V_port at the RF; Y_rf the
  drains' differential RF current per gate volt with one switch of each pair on (the tail node's
  capacitance and gds take their share: tail_share gives 0.91 for 17 mS, 1.2 mS and 0.29 pF at 2.45 GHz);
  c(a) = |V_IF / V_gate| / (|Y_rf| |Z_if|) from the driven-tank run; Z_if = 1 / <1 / Z_if(theta)> over the
  held states; A_buf their cycle mean. The held states' own commutation (c_held = |a_1 / 2| / |Y_rf|,
  a_1 = (1/pi) int g(theta) cos theta) and A_in are printed beside: quasi-static, they read 1.4 dB high at
  tt with the tails on their trajectory, 2.2 dB with each tail at its own DC (Design failures: the
  model's held states read the conversion high).
- gain_err_db = |G_model - G_transistors| in dB (a model low by 6 dB and one high by 6 dB both give 6).
- DSB noise figure: F = (N_src + N_gate + N_drain + N_if) / N_src with N_src = 2 |G_c|^2 4 k T0 100 ohm
  (both sidebands, the source at 290 K), N_gate = 2 |G_c|^2 S_gate (the devices ahead of the gates,
  referred to the source EMF at the peak state), N_drain = <S_drain(theta)> (the core's transistors, white
  and mixed by every harmonic of the commutation), N_if = S_if / |Z_if A_buf|^2 (combiner and buffer at the
  IF). A noiseless conversion reads 0 dB. An estimate: ngspice has no periodic noise analysis.
- Phase noise at 1 MHz: Leeson L = 2 F k T / P_sig (1 + (f0 / (2 Q df))^2), P_sig = a^2 / (2 R_p), F the
  held states' tank noise current over the tank loss's 4 k T / R_p; plus the FM of every node that moves
  the tank capacitance, K^2 S_v / (2 df^2): the varactors' wells on the filtered vtune node vtf (K_v),
  each section's gate level vb<k> (its own s_k), each of that section's two gates (s_k / 2), and vct
  (K_ct). A section's C depends on (gate - well), so sum_k s_k = -K_v; the three levels share one
  divider, so each run's LO move is solved for the levels' own s_k (level_partials), and the bench
  prints the sum against -K_v (k_level_balance). The total FM is K . v over the nodes that set C
  themselves (vtf, the six gates, vct: a level acts through its gates), with their correlation, from one
  .noise. An estimate.
- LO feedthrough (design review R5), at the loft bench's operating point: LO = LO_0 + sum_i s_i d_i over
  every leaf that the mismatch samples draw, d_i independent with sigma_i. The leaves and their sigma come
  from the netlist simulated (model/mismatch.py): the kit's own expressions with every AGAUSS draw at +1,
  against the same deck with the mismatch off; a new device is picked up with no change, and a drawn
  parameter of a kind the model does not know stops the bench. In the kit's ngspice models these are each
  MOS's delvto, each res_high_po's head and body (rsh, two draws) and each cap_mim_m3_1's value.
  A MOS's term: its channel current moves by gm(theta) d at each held state (drains held), the drains'
  current per ampere so added, times gm, first harmonic, through the output's volts per LO ampere into
  each drain. A resistor's or capacitor's term: the output's change, with the element at 1.001 times its
  value, in the LO network at the balanced state with the drains free, driven by the tank at its running
  phasors and by the drain currents that put the running LO on the drains. LO_0 is the nominal run's LO
  at the output. The figure beside the loft row is mean + 3 sigma of |LO| (Gauss-Hermite over the 2 x 2
  covariance of the phasor's parts). What the estimate leaves out: a MOS whose drain and source are one
  node (varactors, dummies) carries no channel current and gets no term; the bias block's devices reach
  the cells only through vgt and vct, which both cells share.
