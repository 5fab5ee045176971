# nova-merge

nova-merge is a 2.4 GHz ISM receiver front end on SKY130: one double-balanced, current-reusing
LNA-mixer-VCO. A single bias current drives both the inductively degenerated transconductor that amplifies
the RF and the cross-coupled pair that oscillates and commutates it. A series-LC network (the coupling
capacitors Ccpl and the shared tank inductor 2L) lets the 10 MHz IF develop at the switch drains while the
LO sees the resonant tank; the two cells share the tank, so their LO parts cancel where an RC combiner joins
them, and a pfet source-follower buffer drives the differential IF into 2 pF. The circuit is hand-written
ngspice netlists on the kit's devices, sized from gm/ID tables; the inductors and the package are lumped
models with Q = 10.

The core (nova_gm, nova_quad, nova_tune) is drawn: a gdstk script builds its GDS, which passes DRC and
LVS, and every row of the sign-off runs on its extraction, with the other blocks as schematics; every
row is met at the four corners there, the model's agreement with the transistors included. A Python
model (model/) gives gain, noise figure, phase noise and LO feedthrough from block simulations of the
same run. Some crossings miss the gain; every open item stands on signoff/pending with its figure and
reason. The datasheet is doc/datasheet.md.

## Block diagram

```
          package          lumped (Q = 10)   nova_core (drawn: layout/core.py)        nova_combiner  nova_ifbuf
 port_p --[1 nH]-- rfp --Lg-- inp -|Cdc|- gp -- MA_cs -- ta -- MA1 MA2 -- da1 da2 --RL--R--+
 port_n --[1 nH]-- rfn --Lg-- inn -|Cdc|- gn -- MB_cs -- tb -- MB1 MB2 -- db1 db2 --RL--R--+-- ifp/ifn --|Cac|-- pfet SF -- outp/outn
                              sp, sn --Ls-- vss        tank tp/tn: Ccpl to each drain, 2L (centre tap vct),
                                                       pfet varactors (vtune), 2-bit MIM band bank (b1 b0)
 nova_bias (en): threshold-referenced reference, Iu = Vgs / R of the drain loads' poly, with start-up
                 -> stacked replica of one cell (tail under a switch pair on tp, tn) -> gate bias of MA_cs/MB_cs through
                 18 kohm each; vct = Vgs(switch replica) + a scaled Vgs; vbp for the buffer
```

Cell A's transconductor is driven from rfp, cell B's from rfn. ifp joins da1 and db1 (one drain of each cell,
on opposite tank nodes) through R each, ifn joins da2 and db2: the LO parts I s + I (1 - s) cancel there and
the RF parts add as g v (2s - 1).

## Pins

| pin | direction | what |
|---|---|---|
| rfp, rfn | in | differential RF, matched to 50 ohm a side at the package's outer end |
| outp, outn | out | differential IF (10 MHz), AC-coupled source followers, for 2 pF a side |
| vtune | in | varactor tuning voltage, 0 to vdd (through 10 kohm in the benches); an on-chip RC (2.8 kohm, 7.2 pF: pole 7.9 MHz, 1.73 MHz with a 10 kohm source) feeds the varactors' wells |
| b0, b1 | in | band code, static CMOS levels (b1 the MSB; code 0 is the highest band) |
| en | in | enable, CMOS level; low: no current but leakage |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

From `bash .ci/run` on a clean clone of commit 246444c (this design; the commits after it change
documents, plots and records, the benches of make linearity and make plots, and tidy the model bench's
code, whose figures a rerun at tt left unchanged), on this machine with other runs beside it: `signoff run
signoff/nova.toml` (every row on the extracted core, the other blocks as netlists, the wires between
blocks as estimates in nova_merge, and the faults F1 and F2) gave SIGNOFF PASS, and `signoff run
signoff/core.toml` (the drawn core: DRC, LVS, extraction, core_cover and the fault F3) SIGNOFF PASS; `make
test` took 2014 s wall and 132 CPU-minutes there (the machine loaded to ~13 runs on 8 cores). `make signoff`
alone in the same clone took 22 min 45 s wall and 122.6 CPU-minutes with the same figures; its CPU table,
bench by bench, is in doc/design_review.rst. On a 2-core machine these CPU-minutes come to about
an hour (an estimate, not a run). The extracted core is Magic's extraction with each device's fingers
merged into the schematic's finger form (layout/merge.py). Each figure is the worst over the row's points.

The tank's tuning changed after this run (nova_tune: three varactor sections a side on stepped gate
levels, vtune's on-chip RC, a smaller bank step; Design failures: one varactor pair on one gate level):
`signoff run signoff/core.toml` on it gave SIGNOFF PASS (DRC, LVS, F3 caught) with core_cover 53.2 (tt),
54.0 (ss_cold), 38.6 (ss_hot), 41.3 (ff_cold) and 34.4 MHz (ff_hot); its other rows' figures below are of
the design before it until the whole sign-off is rerun. The datasheet's section 5 gives the new tuning
curves and the model bench's FM terms from scratch runs.

<!-- tables:results begin -->
Not generated yet: the figures below are of the run named above. `make tables` (tools/tables.py) writes
this region from results/signoff_nova_values.csv and results/signoff_core_values.csv once a whole
sign-off has run.

| row | limit | netlist | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|
| tune_cover (MHz) | >= 0 | extracted core | 57.9 | 41.0 | 8.97 | 46.9 | met |
| core_cover (MHz, core.toml) | >= 0 | extracted core | 57.9 | 41.0 | 8.97 | 46.9 | met |
| gain (dB, worst band point) | >= 22 | extracted core | 22.97 | 24.32 | 22.20 | 23.69 | met |
| function_tt (dB) | >= 22 | extracted core | 22.97 | | | | met |
| s11 (dB, worst band point) | <= -8 | extracted core | -13.72 | -15.91 | -12.39 | -13.93 | met |
| lo_ft (mV, mean + 3 sigma of 10 samples) | <= 2 | extracted core | 0.0066 | 0.0057 | 0.0035 | 0.0135 | met |
| startup_slow (us) | <= 2 | extracted core | | 0.31 | | | met |
| startup (us) | <= 2 | extracted core | 0.21 | 0.31 | 0.37 | 0.12 | met |
| power_tt (mW) | <= 6 | extracted core | 5.17 | | | | met |
| model_agree (dB) | <= 1.5 | model and extracted core | 0.19 | 0.09 | 0.10 | 0.03 | met |
| nf_dsb (dB, stretch) | <= 9 | model (estimate) | 5.34 | 4.05 | 7.18 | 3.89 | met |
| pn_1m (dBc/Hz, stretch) | <= -105 | model (estimate) | -102.94 | -104.09 | -101.83 | -105.05 | missed at three |
| bias_pm (deg, project row) | >= 60 | schematic (nova_bias) | 88.5 | 96.1 | 91.7 | 86.5 | met |
| start_margin (project row) | >= 2.5 | extracted core | | | 3.01 | | met |
<!-- tables:results end -->

Band points of the gain row (dB, low / mid / high, extracted core, the same run): tt 23.25 / 23.22 /
22.97, ss_cold 24.95 / 24.68 / 24.32, ss_hot 22.21 / 22.34 / 22.20, ff_cold 24.06 / 24.10 / 23.69; the IF
lies at 9.80 to 10.36 MHz. The model bench's band-centre conversion (the same run): 23.22, 24.68, 22.34
and 24.10 dB, the model 23.41, 24.77, 22.44 and 24.07 dB.

The drawn core: zero DRC errors in Magic and the kit's KLayout deck, LVS match, 62,976 um2 (core.toml).
Faults: F1 (a combiner slip, Rb1 on db2) fails function_tt; F2 (the buffer's AC-coupling resistor a
hundred times too small) fails function_tt and, in its second entry, make model-check (the model alone
at tt: "model gain under 22 dB"); F3 (a switch gate drawn on the wrong tank node) fails core.toml's lvs;
all four caught. The LO's least swing over every code and vtune (tune bench): 0.67 V at tt, 0.62 V at
ss_cold, 0.52 V at ss_hot, 0.95 V at ff_cold; after start-up at code 3, vtune 0 (start-up bench): 0.57,
0.54, 0.47 and 0.72 V (extracted core).

Crossings (`make crossings`, results/crossings_*.txt, extracted core, run once on the design as
committed): tune_cover is met at all six (least 5.4 MHz at ff_hot_rchigh, whose least swing is 0.49 V) and
the supply power reads 3.58 to 5.72 mW. The gain is met at ss_cold_hv (25.13 dB) and ss_cold_rclow
(23.35 dB) and missed at ss_hot_rclow (21.77 dB), ff_hot_lv (19.54 dB) and ff_hot_rchigh (19.78 dB); at
ff_cold_rchigh the low point converts with 25.15 dB and the other two give no figure, the LO moving 0.74
and 0.84 MHz inside the window. These stand on signoff/pending, with three recorded attempts
(doc/failures.md).

## Use

Two commands do all the work on a machine with the tools below:

    make tt      # the whole circuit at typical: every bench once (signoff sim), figures printed
    make test    # what CI runs: the pytest cases, the layout and its extraction, the whole sign-off,
                 # then the pending list

`bash .ci/run` installs what the project uses (`requirements.txt`, and make from Debian if missing)
and runs `make test`: pytest, `make extracted` (build/gds/nova_core.gds from layout/core.py, never
committed; Magic's extraction through `signoff extract layout/extract.toml`, merged by layout/merge.py into
build/merged/nova_core.spice), `signoff run` on each configuration in signoff/ (nova.toml: the whole
circuit on the extracted core, with the fault F1; core.toml: the drawn core's DRC, LVS, extraction,
core_cover and the fault F3), then the pending list. Other targets: `make review` (the headroom
figures at ss_hot and ss_cold), `make corners` (tune and conv at every corner), `make crossings` (power,
tune and conv at the crossings of benches/crossings.toml, outside CI, results/crossings_*.txt), `make
band` (the model bench at seven RF points at tt, results/band_tt.txt), `make linearity` (a sweep of the
RF level on the transistors at tt: the level at which the gain moves 1 dB and the level at which the RF
pulls the LO, results/linearity_tt.txt), `make idle` (the supply current with en low at every corner,
results/idle_*.txt), `make plots` (the
datasheet's curves doc/plot_*.png from their own runs, after make band), `make model-check` (the model
alone at tt, fault F2's model side), `make devices` (the layout's device cells alone), `make layout-png`
(doc/layout.png, KLayout's Python in $PYTHON_EXE), `make gmid`, `make kick`.

Tools the project needs and does not install: `signoff` (the sign-off command; it runs Magic, netgen and
KLayout for the layout checks), ngspice 45, python3, and the SKY130 kit under PDK_ROOT. The sign-off is
`signoff run` on signoff/nova.toml and signoff/core.toml; only a run's last line SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

## Layout

![nova_core](doc/layout.png)

nova_core, 250.0 x 361.8 um (layout/core.py; the PNG from layout/plot.py): the tank axis runs down the
middle, tp's devices on the left and tn's mirrored on the right; the transconductors interdigitated
ABBAABBA with end dummies, the four switches in one common-centroid row, the four Ccpl as a 2 x 2
common-centroid MIM array, the varactor sections mirrored in one row (3p 2p 1p 1n 2n 3n), Cdc as a 2 x 2
array a side and vtune's filter capacitor as a 2 x 2 array outside the left channel; every net on its
own met4 line.

## Layout of the repository

- `cells/`: one block a file (nova_gm, nova_quad, nova_tune in nova_core; nova_combiner, nova_bias,
  nova_ifbuf; the top nova_merge with the lumped inductors, the wires between blocks and decoupling;
  nova_kick, generated by `tools/noise.py`, the tank's thermal-noise burst).
- `layout/`: core.py (the drawn core and its device functions), merge.py (Magic's extraction in the
  schematic's finger form), extract.toml (the configuration `signoff extract` reads for it), devices.toml,
  plot.py.
- `benches/`: the fixture and the benches tune, conv (a command), loft, startup, power, margin (start-up
  margin), biasloop (the bias loop's phase margin), model (model_bench.py, a command, with its LO
  feedthrough in model_loft.py) and idle, with their post scripts in `benches/post/`; crossings.toml
  (the crossings' corners); model.toml, band.toml, linearity.toml, plots.toml and idle.toml (the
  configurations of make model-check, band, linearity, plots and idle) and model_loft.toml (the model's
  LO feedthrough alone), each including signoff/nova.toml; linearity.py and plots/tuning.py (their
  benches).
- `model/`: the model (equations.py, blocks.py: the parameter sets, figures.py, mismatch.py: what the
  mismatch samples draw), described in its README.
- `meas/`: measurement code (raw files, tones, S11, settling, conversion points, margin, worst-of pick);
  `tests/`: its pytest cases and the model's; `tests/faults/`: planted faults F1, F2 and F3
  (patches, each a deliberate test bug that signoff's fault check applies to a copy).
- `tools/gmid/`: gm/ID tables of nfet_01v8 and pfet_01v8 at the finger widths used, with their generator;
  `tools/sizing.py` reads them; `tools/junctions.py` writes a finger-form device's parameters.
- `signoff/`: the configurations (nova.toml, core.toml), the locked limits' copies and the pending list.
- `doc/`: design.md (the design description: signal path, definitions of the rows, corners, budgets, the
  model's equations), datasheet.md, design_review.rst (the one review table), failures.md (design failures),
  layout.png and the datasheet's curves plot_*.png (tools/plots.py, make plots); `tools/band.py` collects
  make band's runs.
- `results/`: recorded outputs of the long targets, failures too.
