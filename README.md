# nova-merge

nova-merge is a 2.4 GHz ISM receiver front end on SKY130: one double-balanced, current-reusing
LNA-mixer-VCO. A single bias current drives both the inductively degenerated transconductor that amplifies
the RF and the cross-coupled pair that oscillates and commutates it. A series-LC network (the coupling
capacitors Ccpl and the shared tank inductor 2L) lets the 10 MHz IF develop at the switch drains while the
LO sees the resonant tank; the two cells share the tank, so their LO parts cancel where an RC combiner joins
them, and a pfet source-follower buffer drives the differential IF into 2 pF. The circuit is hand-written
ngspice netlists on the kit's devices, sized from gm/ID tables; the inductors and the package are lumped
models with Q = 10.

The corners are being closed on the schematic and the core (nova_gm, nova_quad, nova_tune) is drawn: a
gdstk script builds its GDS, which passes DRC and LVS, and its extraction runs the tune bench. Every open
item stands on signoff/pending with its figure and reason.

## Block diagram

```
          package          lumped (Q = 10)   nova_core (drawn: layout/core.py)        nova_combiner  nova_ifbuf
 port_p --[1 nH]-- rfp --Lg-- inp -|Cdc|- gp -- MA_cs -- ta -- MA1 MA2 -- da1 da2 --RL--R--+
 port_n --[1 nH]-- rfn --Lg-- inn -|Cdc|- gn -- MB_cs -- tb -- MB1 MB2 -- db1 db2 --RL--R--+-- ifp/ifn --|Cac|-- pfet SF -- outp/outn
                              sp, sn --Ls-- vss        tank tp/tn: Ccpl to each drain, 2L (centre tap vct),
                                                       pfet varactors (vtune), 2-bit MIM band bank (b1 b0)
 nova_bias (en): threshold-referenced reference, Iu = Vgs / R of the drain loads' poly, with start-up
                 -> stacked replica of one cell (tail under switch) -> gate bias of MA_cs/MB_cs through
                 4 kohm each; vct = Vgs(switch replica) + a scaled Vgs; vbp for the buffer
```

Cell A's transconductor is driven from rfp, cell B's from rfn. ifp joins da1 and db1 (one drain of each cell,
on opposite tank nodes) through R each, ifn joins da2 and db2: the LO parts I s + I (1 - s) cancel there and
the RF parts add as g v (2s - 1).

## Pins

| pin | direction | what |
|---|---|---|
| rfp, rfn | in | differential RF, matched to 50 ohm a side at the package's outer end |
| outp, outn | out | differential IF (10 MHz), AC-coupled source followers, for 2 pF a side |
| vtune | in | varactor tuning voltage, 0 to vdd (through 10 kohm in the benches) |
| b0, b1 | in | band code, static CMOS levels (b1 the MSB; code 0 is the highest band) |
| en | in | enable, CMOS level; low: no current but leakage |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

From the whole sign-off on this machine (8 cores, other runs beside it): `signoff run signoff/nova.toml`
(schematic: the listed blocks as netlists, the wires between blocks as estimates in nova_merge; 15 min 5 s
wall, 73.5 CPU-minutes, verdict SIGNOFF FAIL until the pending list below matched it) and `signoff run
signoff/core.toml` (the drawn core's extraction for core_cover; 6 min 7 s wall, 15.2 CPU-minutes, SIGNOFF
PASS). The CI run of the commit reports its own time at its end. Each figure is the worst over the row's
points; '-' where the bench gave no figure, with the reason on the pending list.

| row | limit | netlist | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|
| tune_cover (MHz) | >= 0 | schematic | 83.4 | 46.9 | 54.4 | 23.8 | met |
| core_cover (MHz) | >= 0 | extracted core | 67.2 | 59.7 | 13.7 | 42.7 | met |
| gain (dB, worst band point) | >= 22 | schematic | - | - | 22.19 | - | open: points with no figure (IF outside 10 +/- 0.5 MHz) |
| function_tt (dB) | >= 22 | schematic | - | | | | open: as gain (23.72 and 23.24 dB at the low and high points) |
| s11 (dB, worst band point) | <= -8 | schematic | - | - | -13.88 | - | open: as gain |
| lo_ft (mV, mean + 3 sigma of 10 samples) | <= 2 | schematic | 0.0051 | 0.0041 | 0.0025 | 0.0112 | met |
| startup_slow (us) | <= 2 | schematic | | 0.90 | | | met |
| startup (us) | <= 2 | schematic | 0.70 | 0.90 | 1.02 | 0.46 | met |
| power_tt (mW) | <= 6 | schematic | 5.22 | | | | met |
| bias_pm (deg, project row) | >= 60 | schematic | 88.5 | 96.0 | 91.6 | 86.4 | met |
| start_margin (project row) | >= 2.5 | schematic | | | 3.10 | | met |
| model_agree (dB) | <= 1.5 | - | - | - | - | - | open: the model is not built |
| nf_dsb, pn_1m (stretch) | <= 9 dB, <= -105 dBc/Hz | - | - | - | - | - | not built (model) |

The drawn core: zero DRC errors in Magic and the kit's KLayout deck, LVS match (54 devices, 17 ports),
77,128 um2. The start-up bench's final swing at code 3, vtune 0 (the lowest code and vtune): 0.66 V at tt,
0.60 V at ss_cold, 0.50 V at ss_hot, 1.07 V at ff_cold (schematic).

## Use

Two commands do all the work on a machine with the tools below:

    make tt      # the whole circuit at typical: every bench once (signoff sim), figures printed
    make test    # what CI runs: the pytest cases, the whole sign-off, then the pending list

`bash .ci/run` installs what the project uses (`requirements.txt`, and make from Debian if missing)
and runs `make test`: pytest, `make layout` (build/gds/nova_core.gds, never committed), `signoff run` on
each configuration in signoff/ (nova.toml: the whole circuit on the schematic; core.toml: the drawn core's
DRC, LVS, extraction and core_cover), then the pending list. Other targets: `make review` (the headroom
figures at ss_hot and ss_cold), `make corners` (tune and conv at every corner), `make crossings` (power,
tune and conv at the crossings of benches/crossings.toml, outside CI, results/crossings_*.txt), `make
devices` (the layout's device cells alone), `make layout-png` (doc/layout.png, KLayout's Python in
$PYTHON_EXE), `make gmid`, `make kick`.

Tools the project needs and does not install: `signoff` (the sign-off command; it runs Magic, netgen and
KLayout for the layout checks), ngspice 45, python3, and the SKY130 kit under PDK_ROOT. The sign-off is
`signoff run` on signoff/nova.toml and signoff/core.toml; only a run's last line SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

## Layout

![nova_core](doc/layout.png)

nova_core, 261.6 x 294.8 um (layout/core.py; the PNG from layout/plot.py): the tank axis runs down the
middle, tp's devices on the left and tn's mirrored on the right; the transconductors interdigitated
ABBAABBA with end dummies, the four switches in one common-centroid row, the four Ccpl as a 2 x 2
common-centroid MIM array, Cdc as a 2 x 2 array a side; every net on its own met4 line.

## Layout of the repository

- `cells/`: one block a file (nova_gm, nova_quad, nova_tune in nova_core; nova_combiner, nova_bias,
  nova_ifbuf; the top nova_merge with the lumped inductors, the wires between blocks and decoupling;
  nova_kick, generated by `tools/noise.py`, the tank's thermal-noise burst).
- `layout/`: core.py (the drawn core and its device functions), devices.toml, plot.py.
- `benches/`: the fixture and the benches tune, conv (a command), loft, startup, power, margin (start-up
  margin) and biasloop (the bias loop's phase margin), with their post scripts in `benches/post/`;
  crossings.toml (the crossings' corners).
- `meas/`: measurement code (raw files, tones, S11, settling, conversion points, margin, worst-of pick);
  `tests/`: its pytest cases.
- `tools/gmid/`: gm/ID tables of nfet_01v8 and pfet_01v8 at the finger widths used, with their generator;
  `tools/sizing.py` reads them; `tools/junctions.py` writes a finger-form device's parameters.
- `signoff/`: the configurations (nova.toml, core.toml), the locked limits' copies and the pending list.
- `doc/`: design_review.rst (the one review table), failures.md (design failures), layout.png.
- `results/`: recorded outputs of the long targets, failures too.
