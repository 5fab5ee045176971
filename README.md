# nova-merge

nova-merge is a 2.4 GHz ISM receiver front end on SKY130: one double-balanced, current-reusing
LNA-mixer-VCO. A single bias current drives both the inductively degenerated transconductor that amplifies
the RF and the cross-coupled pair that oscillates and commutates it. A series-LC network (the coupling
capacitors Ccpl and the shared tank inductor 2L) lets the 10 MHz IF develop at the switch drains while the
LO sees the resonant tank; the two cells share the tank, so their LO parts cancel where an RC combiner joins
them, and a pfet source-follower buffer drives the differential IF into 2 pF. The circuit is hand-written
ngspice netlists on the kit's devices, sized from gm/ID tables; the inductors and the package are lumped
models with Q = 10.

This is a first cut on transistors, simulated as schematics with estimated wire loads. Typical works; the
corners are not closed yet (signoff/pending lists every open item), and the core is not drawn.

## Block diagram

```
          package          lumped (Q = 10)   nova_core (to be drawn)                  nova_combiner  nova_ifbuf
 port_p --[1 nH]-- rfp --Lg-- inp -|Cdc|- gp -- MA_cs -- ta -- MA1 MA2 -- da1 da2 --RL--R--+
 port_n --[1 nH]-- rfn --Lg-- inn -|Cdc|- gn -- MB_cs -- tb -- MB1 MB2 -- db1 db2 --RL--R--+-- ifp/ifn --|Cac|-- pfet SF -- outp/outn
                              sp, sn --Ls-- vss        tank tp/tn: Ccpl to each drain, 2L (centre tap vct),
                                                       pfet varactors (vtune), 2-bit MIM band bank (b1 b0)
 nova_bias (en): constant-gm reference with start-up -> stacked replica of one cell (tail under switch)
                 -> gate bias of MA_cs/MB_cs through 24 kohm each, vct, vbp for the buffer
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

Schematic (listed blocks as netlists with wire-load estimates, no layout extracted), from the whole sign-off
`signoff run signoff/nova.toml` on this machine (the run named under DR8 in the review table). The worst over each
row's points; '-' where the bench gave no figure, with the reason on the pending list.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| tune_cover (MHz) | >= 0 | 50.6 | - | 24.8 | 45.9 | open: ss_cold swings under 0.4 V |
| gain (dB, worst band point) | >= 22 | 24.74 | - | 23.48 | 25.75 | open: ss_cold |
| function_tt (dB) | >= 22 | 24.74 | | | | met |
| s11 (dB, worst band point) | <= -8 | -11.58 | - | -12.11 | -12.52 | open: ss_cold |
| lo_ft (mV, mean + 3 sigma of 10 samples) | <= 2 | 0.006 | - (5 of 10) | 0.005 | 0.011 | open: ss_cold |
| startup_slow (us) | <= 2 | | - | | | open: ss_cold swings under 0.4 V |
| startup (us) | <= 2 | 0.945 | - | 1.187 | 0.725 | open: ss_cold |
| power_tt (mW) | <= 6 | 4.65 | | | | met |
| model_agree (dB) | <= 1.5 | - | - | - | - | open: the model is not built |
| nf_dsb, pn_1m (stretch) | <= 9 dB, <= -105 dBc/Hz | - | - | - | - | not built (model) |

The sign-off's verdict on this run is SIGNOFF OPEN: function_tt and power_tt are met, and every other row
stands on signoff/pending with its figures and the reason it is open. '-' marks a corner where the bench
gave no figure: at ss_cold the LO swings 0.36 to 0.40 V peak differential at the low end of vtune, under the
definitions' 0.4 V floor, so no tuning point, LO or final swing is taken there. lo_ft here is the mean plus
three times the sample standard deviation of the ten printed samples.

## Use

Two commands do all the work on a machine with the tools below:

    make tt      # the whole circuit at typical: every bench once (signoff sim), figures printed
    make test    # what CI runs: the pytest cases, the whole sign-off, then the pending list

`bash .ci/run` installs what the project uses (`requirements.txt`, and make from Debian if missing)
and runs `make test`. Other targets: `make review` (the headroom figures of the design review at
ss_hot and ss_cold), `make corners` (tune and conv at every corner), `make gmid`, `make kick`.

Tools the project needs and does not install: `signoff` (the sign-off command), ngspice 45, python3 with
numpy, and the SKY130 kit under PDK_ROOT. The sign-off is `signoff run signoff/nova.toml`; only its last
line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

## Layout of the repository

- `cells/`: one block a file (nova_gm, nova_quad, nova_tune in nova_core; nova_combiner, nova_bias,
  nova_ifbuf; the top nova_merge with the lumped inductors and decoupling; nova_kick, generated by
  `tools/noise.py`, the tank's thermal-noise burst).
- `benches/`: the fixture and the benches tune, conv (a command), loft, startup and power, with their post
  scripts in `benches/post/`.
- `meas/`: measurement code (raw files, tones, S11, settling, worst-of pick); `tests/`: its pytest cases.
- `tools/gmid/`: gm/ID tables of nfet_01v8 and pfet_01v8 with their generator; `tools/sizing.py` reads them.
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `docs/review.md`: the design review's findings and what answers each; `docs/failures.md`: design
  failures; `doc/design_review.rst`: cases from a second review that held; `model/`: the model (not built).
