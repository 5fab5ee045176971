# nova-merge datasheet

2.4 GHz receiver front end on SKY130: a current-reusing, double-balanced LNA-mixer-VCO with a 10 MHz IF.

## 1. Description

nova-merge takes a differential 2.4 GHz ISM signal at its 100 ohm port and delivers the 10 MHz IF at a
differential source-follower output for 2 pF a side. One bias current runs through an inductively
degenerated transconductor (the LNA) and, stacked on it, a cross-coupled switching pair that both
oscillates on the shared tank and commutates the RF current (the mixer and the VCO). Two such cells share
the tank; their drains carry the IF, which a series-LC network (the coupling capacitors Ccpl and the tank
inductor) lets develop undamped, while the LO that each cell leaves at its drains cancels where an RC
combiner joins one drain of each cell. A 2-bit capacitor bank (b1 b0) and pfet varactors (vtune) tune
the LO across the band; en switches the whole block off. The core (transconductor, switches, tank tuning)
is drawn and extracted; the inductors and the package are lumped models with Q = 10.

Sources of the figures below, named in each table:
- **extracted**: the whole sign-off, `signoff run signoff/nova.toml`, in `bash .ci/run` on a clean clone
  of commit 246444c (the circuit and the sign-off's benches as released; the later commits change
  documents, records and the benches of make linearity and make plots, and tidy the model bench's code,
  whose figures a rerun at tt left unchanged): every row on the extracted core (Magic's
  extraction, its fingers merged by layout/merge.py), the other blocks as their netlists.
- **model**: the model bench of the same run (model/, benches/model_bench.py), an estimate where it says so.
- **schematic**: a block that is not drawn (the bias reference's loop).
- **make band**, **make plots**, **make crossings**, **make linearity**: the recorded targets
  (results/), each on the extracted core at the corners it names.

## 2. Block diagram

```
          package          lumped (Q = 10)   nova_core (drawn)                        nova_combiner  nova_ifbuf
 port_p --[1 nH]-- rfp --Lg-- inp -|Cdc|- gp -- MA_cs -- ta -- MA1 MA2 -- da1 da2 --RL--R--+
 port_n --[1 nH]-- rfn --Lg-- inn -|Cdc|- gn -- MB_cs -- tb -- MB1 MB2 -- db1 db2 --RL--R--+-- ifp/ifn --|Cac|-- pfet SF -- outp/outn
                              sp, sn --Ls-- vss        tank tp/tn: Ccpl to each drain, 2L (centre tap vct),
                                                       pfet varactors (vtune), 2-bit MIM band bank (b1 b0)
 nova_bias (en): threshold-referenced reference -> stacked replica of one cell -> the transconductor
                 gates through 18 kohm; vct; vbp for the buffer
```

## 3. Pins

The pins of the top cell nova_merge are these.

| pin | direction | function |
|---|---|---|
| rfp, rfn | input | differential RF, 50 ohm a side at the package's outer end (100 ohm differential) |
| outp, outn | output | differential IF (10 MHz), AC-coupled pfet source followers, for 2 pF a side |
| vtune | input | varactor tuning voltage, 0 to vdd (driven through 10 kohm in every bench); on chip it reaches the varactors' wells through an RC low-pass of 2.8 kohm and 7.2 pF: pole 7.9 MHz from an ideal source, 1.73 MHz from 10 kohm |
| b1, b0 | input | band code, static CMOS levels (b1 the MSB); code 0 (b1 b0 = 00) is the highest band |
| en | input | enable, CMOS level; low: the block draws no current but leakage |
| vdd, vss | supply | 1.62 to 1.98 V |

## 4. Electrical characteristics

Conditions: the four corners of the specification, tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 105 C) and ff_cold (1.98 V, -40 C), passives with their process (slow: res and cap high, fast:
low); RF -60 dBm available from the 100 ohm source, IF 10 MHz, the benches' fixture (package, pads, 2 pF
loads). Min and max are over the four corners, typ is tt. The rows marked with a limit are the
specification's; each is met at every corner.

<!-- tables:ec begin -->
Not generated yet: the figures below are of the run named above. `make tables` (tools/tables.py) writes
this region from results/signoff_nova_values.csv and results/signoff_core_values.csv once a whole
sign-off has run.

| parameter | conditions | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| conversion voltage gain | worst of the band points RF 2376 / 2452 / 2508 MHz | 22.20 (ss_hot) | 22.97 | 24.32 (ss_cold) | dB | >= 22 | extracted |
| S11 | worst of the band points | -15.91 (ss_cold) | -13.72 | -12.39 (ss_hot) | dB | <= -8 | extracted |
| tuning cover | least overshoot past 2376 and 2508 MHz of the best code | 8.97 (ss_hot) | 57.9 | 57.9 (tt) | MHz | >= 0 | extracted |
| LO feedthrough at the output | untrimmed, mean + 3 sigma of 10 mismatch samples | 0.0035 (ss_hot) | 0.0066 | 0.0135 (ff_cold) | mV peak | <= 2 | extracted |
| start-up time t90 | en to 90% of the final swing | 0.12 (ff_cold) | 0.21 | 0.37 (ss_hot) | us | <= 2 | extracted |
| start-up time t90 | slow corner (ss_cold, 1.62 V, -40 C) | | 0.31 | | us | <= 2 | extracted |
| supply power | oscillator running, RF off | | 5.17 | | mW | <= 6 (tt) | extracted |
| model agreement on the gain | band centre, same corner | 0.03 (ff_cold) | 0.19 | 0.19 (tt) | dB | <= 1.5 | model and extracted |
| DSB noise figure | estimate, from .noise with the tank held | 3.89 (ff_cold) | 5.34 | 7.18 (ss_hot) | dB | <= 9 (stretch) | model |
| phase noise at 1 MHz | estimate, Leeson plus the tank bias network's FM | -105.05 (ff_cold) | -102.94 | -101.83 (ss_hot) | dBc/Hz | <= -105 (stretch) | model |
| bias loop phase margin | the reference's loop at its crossover | 86.5 (ff_cold) | 88.5 | 96.1 (ss_cold) | deg | >= 60 (project) | schematic |
| start-up margin | negative conductance over tank loss, ss_hot, code 0, vtune vdd | | 3.01 | | | >= 2.5 (project) | extracted |
<!-- tables:ec end -->

These figures of the same run are no row of the sign-off, so tools/tables.py does not write them; this
table is not generated:

| parameter | conditions | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| conversion voltage gain | band centre, RF 2452 MHz | 22.34 (ss_hot) | 23.22 | 24.68 (ss_cold) | dB | | extracted (model bench's conversion) |
| core current | running, band centre | 1.66 (ss_hot) | 2.04 | 2.62 (ff_cold) | mA | | extracted (model bench) |
| LO swing | tank, peak differential, band centre | 0.64 (ss_hot) | 0.71 | 0.81 (ff_cold) | V | | extracted (model bench) |
| IF | band centre, as found | 10.02 (ff_cold) | 10.28 | 10.28 (tt) | MHz | 10 +/- 0.5 | extracted |

The band points at each corner, in dB (low / mid / high), from the same run: tt 23.25 / 23.22 / 22.97,
ss_cold 24.95 / 24.68 / 24.32, ss_hot 22.21 / 22.34 / 22.20, ff_cold 24.06 / 24.10 / 23.69. The LO's least
swing over every code and vtune is 0.67 V at tt, 0.62 V at ss_cold, 0.52 V at ss_hot and 0.95 V at
ff_cold (tune bench); after start-up at code 3, vtune 0, it is 0.57, 0.54, 0.47 and 0.72 V.

## 5. Model

The model (model/, numpy) writes each figure as equations whose parameters come from block simulations
of the same bench run at the same corner; each parameter set carries its corner's name and the model
refuses it at another. Its blocks, its equations and the reasons for each are in model/README.md; in
short:

- G = |A_in| |Y_rf| c(a) |Z_if| |A_buf|: A_in the port-to-gate gain and c(a) the commutation from a run
  with the tank driven at the running swing; Y_rf the drains' RF current per gate volt with the tank,
  drains and gate bias held (the tail nodes take their share); Z_if and A_buf at the IF from the held
  states over the LO cycle.
- gain_err_db = |G_model - G_transistors|.
- F_DSB = (N_src + N_gate + N_drain + N_if) / N_src, referred to the source's available power at 290 K.
- L(1 MHz) = Leeson (2 F k T / P_sig)(1 + (f0 / 2 Q df)^2) plus K^2 S_v / (2 df^2) for every node that
  moves the tank capacitance (since the stepped sections: vtf, each section's two gates and its level,
  vct), with their correlation.

The terms at each corner, from the model bench of the whole sign-off, are these (typ is tt).

| term | tt | ss_cold | ss_hot | ff_cold | unit |
|---|---|---|---|---|---|
| transistor gain, band centre | 23.22 | 24.68 | 22.34 | 24.10 | dB |
| model gain | 23.41 | 24.77 | 22.44 | 24.07 | dB |
| gain_err_db | 0.19 | 0.09 | 0.10 | 0.03 | dB |
| A_in | 11.00 | 10.57 | 11.54 | 10.59 | dB |
| Y_rf | 16.2 | 17.9 | 11.8 | 22.7 | mS |
| c(a) (held states alone) | 0.511 (0.579) | 0.512 (0.580) | 0.500 (0.564) | 0.507 (0.574) | |
| Z_if | 0.537 | 0.593 | 0.633 | 0.437 | kohm |
| A_buf | -0.54 | -0.50 | -0.53 | -0.57 | dB |
| core current, running / held states | 2.039 / 2.038 | 1.888 / 1.887 | 1.664 / 1.663 | 2.617 / 2.614 | mA |
| tank Q, R_p | 4.9, 537 | 5.1, 559 | 5.3, 582 | 4.5, 485 | , ohm |
| Leeson noise factor F | 8.5 | 9.9 | 7.0 | 10.1 | |
| K_v, K_vct | 423, -16 | 352, -60 | 384, -33 | 392, -36 | MHz/V |
| Leeson / all FM terms at 1 MHz | -110.3 / -103.8 | -110.9 / -105.1 | -109.6 / -102.6 | -111.5 / -106.2 | dBc/Hz |
| FM of vtune / a varactor gate / vvb / vct | -108.3 / -110.5 / -110.0 / -126.3 | -111.0 / -112.5 / -112.3 / -115.5 | -108.1 / -109.4 / -109.0 / -118.9 | -110.1 / -113.2 / -112.4 / -120.6 | dBc/Hz |
| LO feedthrough sigma (model) | 0.00048 | 0.00039 | 0.00021 | 0.00116 | mV |

The model agrees with the transistors within 0.03 to 0.19 dB at the four corners and within 0.13 to 0.20
dB at seven points across the band at tt (make band, section 6). Held states alone read A_in and the
commutation high (1.4 dB in all at tt with the tails on their running trajectory, 2.2 dB with each tail
at its own DC); the driven-tank run carries the tail nodes' 2 LO dynamics
and the drains' RF on Ccpl that they miss (Design failures: the model's held states read the conversion
high). The phase-noise estimate is dominated by the tank bias network's FM (vtune's 10 kohm source, the
varactor gates' Rb, the vvb divider), each near -110 dBc/Hz. The model's LO-feedthrough sigma counts the
tails' and the switches' Vth mismatch (RL, R and Ccpl have no local mismatch in the kit's models); its
3 sigma reads 4 to 5 times below the mismatch samples' mean + 3 sigma, which carry every mismatched
device: the estimate leaves the other devices out.

The model's linearity (make linearity, results/linearity_tt.txt) is not confirmed by the transistors: its
transconductor gives IIP3 -6.2 dBm and gains +0.03 dB at -30 dBm, where the transistors' conversion
gains +0.50 dB; above ~-25 dBm the RF pulls the LO. No compression point or IIP3 is given for the front
end.

### Tuning and phase noise after the stepped varactor sections

The tank's tuning was redesigned after the sign-off above (commits after b6d9ff3, nova_tune: three pfet
varactor sections a side on gate levels 0.20, 0.58 and 0.94 vdd, the source and drain at vss; vtune's
on-chip RC; a smaller bank step). The tables above are of the design before it; these figures are of
scratch runs and of `signoff run signoff/core.toml` on the drawn core, not of a whole sign-off.

| code | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| 0 (f at vtune 0 / vdd) | 2356 / 2628 | 2322 / 2574 | 2337 / 2599 | 2378 / 2635 | 2385 / 2635 | MHz |
| 1 | 2305 / 2561 | 2267 / 2504 | 2280 / 2523 | 2335 / 2577 | 2342 / 2578 | MHz |
| 2 | 2253 / 2492 | 2211 / 2434 | 2221 / 2446 | 2289 / 2518 | 2294 / 2516 | MHz |
| 3 | 2216 / 2443 | 2169 / 2381 | 2179 / 2390 | 2258 / 2476 | 2262 / 2474 | MHz |
| tuning cover (core_cover) | 53.2 | 54.0 | 38.6 | 41.3 | 34.4 | MHz |
| least swing (40 ns runs) | 0.78 | 0.72 | 0.62 | 1.09 | 0.76 | V |

From the tune bench of `signoff run signoff/core.toml` (extracted core, SIGNOFF PASS, 40 ns runs from the
operating point). At tt the band sits mid-range in code 1 (2442 MHz at vtune ~0.97 V). K_v over the
quarters of vtune at tt, code 1 (a scratch tuning curve, seven points): 126, 125, 140, 147, 165, 150
MHz/V (was 28 to 371 MHz/V).

| model bench, band centre (scratch runs, extracted core) | tt | ss_hot | ff_hot | unit |
|---|---|---|---|---|
| code, vtune | 0, 0.69 | 0, 0.72 | 0, 0.42 | , V |
| K_v; level sensitivities vb1 / vb2 / vb3 | 147; -41 / -92 / -21 | 172; -25 / -117 / -33 | 148; -50 / -81 / -18 | MHz/V |
| sum of the levels against -K_v (k_level_balance) | -0.05 | -0.01 | +0.001 | |
| K_vct | -18 | -38 | -47 | MHz/V |
| FM of vtf (filtered vtune) | -118.2 | -116.0 | -116.9 | dBc/Hz |
| FM of each gate vg1 / vg2 / vg3 (p and n alike) | -127.6 / -120.5 / -134.0 | -130.3 / -116.6 / -128.7 | -125.4 / -121.0 / -135.1 | dBc/Hz |
| FM of the levels vb1 / vb2 / vb3 | -129.3 / -120.7 / -139.6 | -132.0 / -116.8 / -134.3 | -126.9 / -121.2 / -140.7 | dBc/Hz |
| FM of vct | -125.2 | -117.7 | -116.7 | dBc/Hz |
| Leeson / all FM terms with their correlation | -110.7 / -112.4 | -109.9 / -108.6 | -110.2 / -111.0 | dBc/Hz |
| pn_1m | -108.5 | -106.2 | -107.6 | dBc/Hz |
| gain_err_db | 0.19 | 0.06 | 0.18 | dB |

The start-up bench at its least-swing point (code 3, vtune 0; scratch runs, extracted core): final swing
0.62 V at ss_cold (t90 0.30 us) and 0.54 V at ss_hot (t90 0.36 us), against 0.54 and 0.47 V before.

At ss_cold and ff_cold (scratch runs, the same bench): pn_1m -107.23 and -109.89 dBc/Hz, Leeson -111.3
and -111.9, K_v 158 and 116 MHz/V (code 0, vtune 0.85 and 0.50 V), k_level_balance -0.06 and -0.12; FM of
vtf -118.9 and -121.1, of the largest gate (vg2 at ss_cold, vg1 at ff_cold) -119.1 and -121.1, of vct
-114.0 (K_vct -72 MHz/V) and -120.9 dBc/Hz. Every FM term is under -115 dBc/Hz at four corners; vct's at
ss_cold is over it by 1 dB: its density is the bias block's, its sensitivity the tank's common-mode
capacitance (the fixed accumulation pfets and the switches), both outside the varactor sections. conv on the extracted core (scratch runs): tt 23.25 / 23.14 / 22.84 dB at the
low / mid / high points (codes 2, 1, 0), LO drift -0.06 / -0.10 / -0.11 MHz between the window's halves,
IF 9.90 / 10.13 / 10.14 MHz; ff_cold 23.96 / 23.72 / 23.40 dB, drift -0.06 / -0.04 / -0.03 MHz, IF 9.90 /
10.12 / 10.11 MHz.

## 6. Typical performance curves

The curves come from `make band` (gain and S11 at seven RF points, LO 10 MHz below, tt) and `make plots`
(tuning, start-up and spectrum from their own runs), all on the extracted core.

Conversion gain across the band, transistors and model (tt; 22.97 to 23.30 dB, model 23.10 to 23.47 dB):

![conversion gain across the band](plot_gain.png)

S11 across the band (tt; -21.4 to -13.5 dB):

![S11 across the band](plot_s11.png)

Tuning curves of every code at tt, ss_hot and ff_cold (code 0 spans 2294.6 to 2566.1 MHz at tt, 2264.5 to
2530.1 MHz at ss_hot, 2329.1 to 2591.5 MHz at ff_cold):

![tuning curves](plot_tuning.png)

Start-up envelope at ss_cold and tt, code 3, vtune 0 (t90 0.31 and 0.21 us after enable):

![start-up](plot_startup.png)

Output spectrum at the band centre, tt (IF 10.28 MHz at -44.6 dBV; the cancelled LO at -142 dBV):

![output spectrum](plot_spectrum.png)

## 7. Layout

The drawn core, nova_core, measures 213.6 x 294.8 um (62,976 um2). The tank axis runs down the middle
(tp's devices on the left, tn's mirrored on the right); the transconductors interdigitated ABBAABBA with end
dummies, the four switches in one common-centroid row, the four Ccpl a 2 x 2 common-centroid MIM array,
Cdc a 2 x 2 array a side. The inductors, the combiner, the bias and the buffer are not drawn.

![nova_core layout](layout.png)

## 8. Verification

The verification that the release rests on is listed below, with the run that made it.

| check | what was run | result |
|---|---|---|
| sign-off, whole circuit | `signoff run signoff/nova.toml` (in `bash .ci/run`, clean clone of 246444c) | SIGNOFF PASS: every row met at every corner, model_agree included; the stretch row pn_1m missed at three corners |
| sign-off, drawn core | `signoff run signoff/core.toml` (same CI run) | SIGNOFF PASS: DRC 0 errors (Magic, KLayout), LVS match, core_cover met |
| mismatch | lo_ft: 10 fixed-seed samples at each corner (same run) | met: 0.0135 mV at most |
| faults | F1 (combiner slip), F2 twice (buffer Rg / 100: function_tt, and the model alone at tt), F3 (a switch gate drawn on the wrong tank node) | each caught (same run) |
| model | pytest tests/test_model.py (28 cases: every term on a hand-worked case, the refusals) | pass |
| measurement code and model | pytest tests/ (168 cases in all) | pass |
| crossings | make crossings, six further PVT points (results/crossings_*.txt) | tune cover met at all six; gain missed at three, one point with no figure (section 9) |
| across the band | make band (results/band_tt.txt) | gain 22.97 to 23.30 dB, model within 0.20 dB |
| linearity | make linearity (results/linearity_tt.txt) | the model not confirmed (section 5) |

## 9. Open items

These stand on signoff/pending with their figures; none is a row of the specification at its four
corners.

- Crossings: the gain misses 22 dB at ff_hot_lv (19.54 dB), ff_hot_rchigh (19.78 dB) and ss_hot_rclow
  (21.77 dB); at ff_cold_rchigh two band points give no figure (the LO moves 0.74 and 0.84 MHz in the
  window). Three recorded attempts reached 20.33 dB at ff_hot_lv; the model puts the loss in the
  transconductor's gm at hot, and a reference whose current rises toward hot is the remedy.
- Switch headroom (DR3): the switch gates rise 0.51 V above their drains at ff_cold and 0.65 V at ss_cold,
  at the budget's edge.
- Drain-load drop at tt: 0.62 V against a fixed 0.5 V that the budget once set; the budget now bounds the
  drop by the switch and tail headroom at every corner instead (design description, Budgets: drain load).
- Gain margin: 0.2 dB over 22 dB at ss_hot against the design review's 2 dB.
- Phase noise (stretch): the estimate misses -105 dBc/Hz at tt, ss_cold and ss_hot (-101.8 to -104.1
  dBc/Hz), its FM terms from the tank bias network at -108 to -113 dBc/Hz each.
