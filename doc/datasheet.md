# nova-merge datasheet

2.4 GHz receiver front end on SKY130: a current-reusing, double-balanced LNA-mixer-VCO with a 10 MHz IF.

## 1. Description

nova-merge takes a differential 2.4 GHz ISM signal at its 100 ohm port and delivers the 10 MHz IF at a
differential source-follower output for 2 pF a side. One bias current runs through an inductively
degenerated transconductor (the LNA; 24 fingers of 5 um by 0.15 um a side, Lg 15.5 nH, Ls 0.38 nH) and,
stacked on it, a cross-coupled switching pair that both oscillates on the shared tank and commutates the RF
current (the mixer and the VCO). Two such cells share the tank; their drains carry the IF, which a series-LC
network (the coupling capacitors Ccpl and the tank inductor) lets develop undamped, while the LO that each
cell leaves at its drains cancels where an RC combiner joins one drain of each cell. Each drain's load is a
poly resistor RL (about 2.9 kohm) with a pfet bleed beside it (18 pfet_01v8_lvt fingers of 5 um by 2 um, its
gate on the bias block's vbl) that carries about half of the drain's DC, so that RL can be about twice as
large at the same drop. The bias block's unit current is the lesser of a V/R part and a PTAT part, from two
loops: at tt the running core current stays within 8% of its peak from -40 to 105 C (make tempsweep, section
6). A 2-bit capacitor bank (b1 b0) and three pfet varactor sections a side on stepped gate levels (vtune,
through an on-chip RC) tune the LO across the band; en switches the whole block off. The core
(transconductor, switches, tank tuning) is drawn and extracted; the inductors and the package are lumped
models with Q = 10. The design description gives each block's sizes and their reasons, and how each figure
is measured.

Sources of the figures below, named in each table:
- **extracted**: the whole sign-off, `signoff run signoff/nova.toml`, in `bash .ci/run` on a clean clone
  of commit bc2ed96 (this design and these benches; the commit after it changes only the documents and
  the tables' copies of the run's values): every row on the extracted core
  (Magic's extraction, its fingers merged by layout/merge.py), the other blocks as their netlists. Its values are
  results/signoff_nova_values.csv, and those of `signoff run signoff/core.toml` in the same run
  results/signoff_core_values.csv.
- **model**: the model bench of the same run (model/, benches/model_bench.py), an estimate where it says so.
- **schematic**: the bias block's two loops (nova_bias is not drawn), in the same run.
- **make tempsweep**, **make crossings**, **make linearity**, **make idle**: the recorded targets
  (results/, each file headed by the command that wrote it), on the extracted core with the other blocks as
  schematics, at the corners they name. **make band** and **make plots** recorded the curves of section 6
  on an earlier design, which section 6 names.
- **scratch**: runs not recorded in results/, named where they are used.

## 2. Block diagram

```
          package          lumped (Q = 10)   nova_core (drawn)                        nova_combiner  nova_ifbuf
 port_p --[1 nH]-- rfp --Lg-- inp -|Cdc|- gp -- MA_cs -- ta -- MA1 MA2 -- da1 da2 --RL--R--+
 port_n --[1 nH]-- rfn --Lg-- inn -|Cdc|- gn -- MB_cs -- tb -- MB1 MB2 -- db1 db2 --RL--R--+-- ifp/ifn --|Cac|-- pfet SF -- outp/outn
                              sp, sn --Ls-- vss        tank tp/tn: Ccpl to each drain, 2L (centre tap vct),   each drain: RL to vdd and
                                                       three varactor sections a side (vtune through an      a pfet bleed on vbl
                                                       on-chip RC), 2-bit MIM band bank (b1 b0)
 nova_bias (en): a V/R loop and a PTAT loop -> unit current Iu = min(V/R part, PTAT part) -> stacked replica of
                 one cell -> the transconductor gates through 18 kohm; vct; vbp for the buffer; vbl for the bleeds
```

## 3. Pins

The pins of the top cell nova_merge are these.

| pin | direction | function |
|---|---|---|
| rfp, rfn | input | differential RF, 50 ohm a side at the package's outer end (100 ohm differential) |
| outp, outn | output | differential IF (10 MHz), AC-coupled pfet source followers, for 2 pF a side |
| vtune | input | varactor tuning voltage, 0 to vdd (driven through 10 kohm in every bench); on chip it reaches the varactors' wells through an RC low-pass, Rvt 2.95 kohm (res_high_po 0.35 x 2 um) and Cvt 7.27 pF (4 x (30 um)^2 MIM): pole 7.4 MHz from an ideal source, 1.7 MHz from 10 kohm (a scratch AC run of Rvt and Cvt alone, the kit's tt models as the sign-off loads them, 27 C) |
| b1, b0 | input | band code, static CMOS levels (b1 the MSB); code 0 (b1 b0 = 00) is the highest band |
| en | input | enable, CMOS level; low: the block draws no current but leakage (section 6) |
| vdd, vss | supply | 1.62 to 1.98 V |

## 4. Electrical characteristics

Conditions: the five corners of the specification, tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 105 C), ff_cold (1.98 V, -40 C) and ff_hot (1.62 V, 105 C), passives with their process (slow:
res and cap high, fast: low); RF -60 dBm available from the 100 ohm source, IF 10 MHz, the benches'
fixture (package, pads, 2 pF loads). The table is generated by tools/tables.py (`make tables`) from the
CI run's values (results/signoff_nova_values.csv, results/signoff_core_values.csv) and is not typed: a
column for each of the five corners holds the row's worst figure at that corner (the worst band point,
the worst code, the samples' mean + 3 sigma), beside the row's limit, the netlist that the figure comes
from and its status. A row that names its corners reads 'not run' at the others (startup_slow at ss_cold,
power_tt and function_tt at tt, start_margin at ss_hot). The specification's stretch rows, nf_dsb and
pn_1m, gate nothing; the project rows (bias_pm, ptat_pm, start_margin, sw_headroom, tail_headroom) are the
project's own, from the design budgets.

<!-- tables:ec begin -->
Generated by tools/tables.py (`make tables`) from results/signoff_nova_values.csv (signoff run
signoff/nova.toml in build/signoff/nova, signoff 1.6c, verdict PASS; HEAD bc2ed96 when copied),
results/signoff_core_values.csv (signoff run signoff/core.toml in build/signoff/core, signoff 1.6c, verdict
PASS; HEAD bc2ed96 when copied); limits from signoff/nova.limits.toml, signoff/nova.toml,
signoff/core.limits.toml; open rows from signoff/pending. Do not edit by hand.

Corners: tt (tt, 1.8 V, 27 C); ss_cold (ss, 1.62 V, -40 C, passives high); ss_hot (ss, 1.62 V, 105 C,
passives high); ff_cold (ff, 1.98 V, -40 C, passives low); ff_hot (ff, 1.62 V, 105 C, passives low).

| parameter (row) | limit | netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|---|
| Tuning covers 2.376 to 2.508 GHz for some band code: that code's smaller overshoot past the two ends (`tune_cover`) | >= 0 MHz | extracted core | 47.36 | 37.27 | 38.83 | 53.98 | 42.48 | met |
| Conversion voltage gain, RF port to differential buffer output, 10 MHz IF, -60 dBm, worst of the band points (`gain`) | >= 22 dB | extracted core | 25.98 | 27.14 | 25.28 | 26.91 | 22.48 | met |
| Untrimmed LO feedthrough at the buffer output, peak differential, mean + 3 sigma of 10 fixed-seed mismatch samples (`lo_ft`; mean + 3 sigma of 10 samples) | <= 2 mV | extracted core | 0.00852 | 0.00569 | 0.00439 | 0.016 | 0.00876 | met |
| S11 at the RF tone from incident and reflected waves in transient, worst of the band points (`s11`) | <= -8 dB | extracted core | -17.50 | -16.43 | -16.81 | -15.58 | -16.77 | met |
| Tank swing within 90% of its final value after enable, at the slow corner (`startup_slow`) | <= 2 us | extracted core | not run | 0.384 | not run | not run | not run | met |
| Supply power with the front end running (`power_tt`) | <= 6 mW | extracted core | 4.28 | not run | not run | not run | not run | met |
| Main function at typical: the whole circuit down-converts with at least 22 dB (`function_tt`) | >= 22 dB | extracted core | 25.98 | not run | not run | not run | not run | met |
| Start-up at every corner: tank swing within 90% of its final value within 2 us of enable (`startup`) | <= 2 us | extracted core | 0.245 | 0.384 | 0.404 | 0.152 | 0.229 | met |
| Model against transistors on conversion gain at the band centre, same corner (`model_agree`) | <= 1.5 dB | model and extracted core | 0.27 | 0.172 | 0.0221 | 0.444 | 0.216 | met |
| DSB noise figure, estimated from .noise at the operating point (`nf_dsb`) | <= 9 dB | model (estimate) | 4.92 | 4.12 | 6.72 | 3.37 | 6.91 | stretch met |
| Phase noise at 1 MHz offset, Leeson estimate (`pn_1m`) | <= -105 dBc/Hz | model (estimate) | -107.29 | **-104.47** | -105.14 | -106.88 | -107.26 | stretch missed at ss_cold |
| Phase margin of the bias reference's loop at its crossover (`bias_pm`; project row) | >= 60 deg | schematic (nova_bias) | 86.82 | 94.64 | 90.14 | 84.61 | 88.66 | met |
| Phase margin of the PTAT reference's loop at its crossover (`ptat_pm`; project row) | >= 60 deg | schematic (nova_bias) | 69.66 | 88.39 | 85.18 | 85.47 | 85.46 | met |
| Negative conductance over tank loss at balance, code 0, vtune = vdd (`start_margin`; project row) | >= 2.5 | extracted core | not run | not run | 3.04 | not run | not run | met |
| Switch threshold less 0.1 V, less its gate over drain at the swing peak (`sw_headroom`; project row) | >= 0 V | extracted core | 0.186 | 0.303 | 0.186 | 0.0218 | 0.025 | met |
| Tail node less the tail's Vdsat less 0.1 V, mean over the window (`tail_headroom`; project row) | >= 0 V | extracted core | 0.169 | 0.115 | 0.0945 | 0.264 | 0.116 | met |
| Tuning covers 2.376 to 2.508 GHz for some band code, on the extracted core with the other blocks as schematics (`core_cover`; core.toml) | >= 0 MHz | extracted core | 47.36 | 37.27 | 38.83 | 53.98 | 42.48 | met |

Each figure is the worst over the row's points at that corner (every band point, every sample's statistic);
bold: outside the limit; 'not run': the configuration runs the row at fewer corners, with its reason.
<!-- tables:ec end -->

tune_cover and core_cover are read 20 to 40 ns after start, before the LO settles; the settled LO lies
about 12 to 25 MHz lower (section 6), so a code's upper end, and a cover set by it, is overstated by up
to that much.

Figures that are no row of the sign-off, and so are not in the table: conv prints each band point's gain,
S11, LO, IF and drift, and the model bench the band-centre core current and LO swing, at each corner in
the CI run's log (not committed). At tt, make tempsweep's 27 C point (results/tempsweep_tt.txt, the same
bench on the extracted core; section 6) gives them for this design: the transistors' band-centre gain
26.65 dB, S11 -26.6 dB, the running core current 1.53 mA and the LO swing 0.685 V peak differential.

## 5. Model

The model (model/, numpy) writes each figure as equations whose parameters come from block simulations
of the same bench run at the same corner; each parameter set carries its corner's name and the model
refuses it at another. Its blocks, its equations and the reasons for each are in the model's README and
the design description (Model); in short:

- G = |A_in| |Y_rf| c(a) |Z_if| |A_buf|: A_in the port-to-gate gain and c(a) the commutation from a run
  with the tank driven at the running swing; Y_rf the drains' RF current per gate volt with the tank,
  drains and gate bias held (the tail nodes take their share); Z_if and A_buf at the IF from the held
  states over the LO cycle.
- gain_err_db = |G_model - G_transistors|.
- F_DSB = (N_src + N_gate + N_drain + N_if) / N_src, referred to the source's available power at 290 K.
- L(1 MHz) = Leeson (2 F k T / P_sig)(1 + (f0 / 2 Q df)^2) plus K^2 S_v / (2 df^2) for every node that
  moves the tank capacitance (vtf, each varactor section's two gates and its level, vct), with their
  correlation.
- LO feedthrough: LO_0 + sum_i s_i d_i over every leaf that the mismatch samples draw (each MOS's
  threshold, each res_high_po's body and heads, each MIM's value), each with the kit's own sigma.

Where its figures are:

- The rows model_agree (the model against the transistors' band-centre conversion), nf_dsb and pn_1m, at
  each corner: the table of section 4, from the CI run.
- The terms behind them (A_in, Y_rf, c(a), Z_if, A_buf, the running core current and swing, the tank's Q
  and R_p, Leeson's noise factor, K_v, K_vct, each gate level's sensitivity, each FM term): printed by the
  model bench at each corner in the CI run's log (not committed).
- The model's gain beside the transistors' at six temperatures at tt: results/tempsweep_tt.txt (section 6).
- The model's LO-feedthrough estimate: the model bench prints it as lo_ft_est_mv (mean + 3 sigma) beside
  the loft row's samples. From the CI run of commit bc2ed96 (the model bench's log): 0.0096 (tt), 0.0066 (ss_cold),
  0.0050 (ss_hot), 0.0191 (ff_cold) and 0.0099 mV (ff_hot), 1.13 to 1.19 times the loft row's figures in
  section 4, within the factor of 2 that the design review asks. On the design of commit
  0bcb45e it read 1.07 to 1.17 times the samples' mean + 3 sigma (Design failures: the model's LO
  feedthrough left devices out).

The terms at tt on this design, from make tempsweep's 27 C point (the model bench on the extracted core;
its log is not committed; the rows' own figures at tt are in section 4):

| term | tt | unit |
|---|---|---|
| transistors' gain, band centre (code 1, vtune 0.944 V, LO 2443.3 MHz, IF 10.02 MHz) | 26.65 | dB |
| model gain | 26.91 | dB |
| A_in; Y_rf | 12.13; 11.69 | dB; mS |
| c(a) (held states alone) | 0.491 (0.571) | |
| Z_if; A_buf | 0.995; -0.36 | kohm; dB |
| core current, running / held states | 1.529 / 1.528 | mA |
| LO swing, peak differential | 0.685 | V |
| tank Q, R_p | 6.5, 708 | , ohm |
| Leeson noise factor F | 10.8 | |

Held states alone read A_in and the commutation high (Design failures: the model's held states read the
conversion high); the driven-tank run carries the tail nodes' 2 LO dynamics and the drains' RF on Ccpl
that they miss. The model gives no compression point or IIP3: its transconductor's large-signal figures
are not the transistors' (Design failures: the model's linearity is not the transistors'); section 6
gives the transistors' own levels.

### Tuning and phase noise

The tank tunes with three pfet varactor sections a side (5, 4 and 5 fingers of 10 um by 0.5 um, source
and drain at vss, their wells on vtf, the filtered vtune), each gate AC-coupled to the tank and biased
through Rb at its own level, 0.20, 0.58 and 0.94 vdd from one divider, so that the three C-V turns spread
over 0..vdd; a 2-bit MIM bank steps the band, and one fixed accumulation finger a side places the band
mid-range in code 1 at tt. vtune's on-chip RC is that of section 3 (Rvt 2.95 kohm, Cvt 7.27 pF: 7.4 MHz
from an ideal source, 1.7 MHz with the benches' 10 kohm).

- Band placement at tt (make tempsweep's 27 C point: the model bench's five-point curves, 40 ns runs,
  extracted core): code 1 runs from 2327.6 MHz at vtune 0 to 2597.0 MHz at vdd (40 ns readings, about 12
  to 25 MHz above the settled LO), code 2 from 2273.2 to 2524.4 MHz; the band centre's LO, 2443.3 MHz, was
  confirmed in code 1 at vtune 0.944 V. The tuning cover at each corner is the row tune_cover (and
  core_cover) in section 4.
- K_v at the band centre (the model bench, extracted core): on this design 160.6 MHz/V at tt, and 142 to
  170 MHz/V over -40 to 105 C at tt (make tempsweep's points); 147 to 172 MHz/V at tt, ss_hot and ff_hot
  in scratch runs while the sections were drawn (the design of commit 3fdad7d, before the drain bleed's
  lvt fingers and the one-finger fixed capacitance). One varactor pair on one gate level gave 350 to 420
  MHz/V (Design failures: one varactor pair on one gate level). The CI run's model bench prints K_v at
  each corner in its log.
- FM terms at tt on this design (the same point): Leeson -110.2 dBc/Hz; all FM terms with their
  correlation -110.5 dBc/Hz. The largest single terms are vtf's (-117.3), the middle section's gates' (vg2p
  and vg2n, -117.3 each) and its level's (vb2, -117.6 dBc/Hz); the other sections' gates and levels lie
  under -133 and vct's at -137.7 dBc/Hz. The levels' sensitivities are -17.8, -115.0 and -19.3 MHz/V
  (their sum against -K_v, k_level_balance, +0.05). The terms add with their correlation: one divider
  feeds all three sections' levels. At ss_cold, by the model bench of the CI run of bc2ed96, each term lies
  under -115 dBc/Hz (the largest vg2p/vg2n, -117.3 each, and vb2, -117.4), but the correlated terms add to
  -106.0 dBc/Hz beside Leeson's -109.7: pn_1m misses its stretch limit there (section 9). At ss_hot the
  third section's gates give -114.6 dBc/Hz each, over the design review's -115 a term.

## 6. Typical performance curves

The records of make tempsweep, linearity, idle and band in this section were made before commit 7e02ddf,
with the benches at a 5 ps step, reading the LO ~1.2 MHz under the circuit's at 2.44 GHz (at tt's middle
point the conversion moved 0.006 dB from 5 to 10 ps: design description, Definitions: band points); the
tuning, start-up and spectrum curves (make plots) ran on commit 487cc69, with the benches as the sign-off
runs them, their frequencies the circuit's.

### Conversion gain against temperature

The transistors' band-centre conversion and the model's gain at tt and 1.8 V against temperature (make
tempsweep: the model bench's lean conversion at each temperature, `signoff sim --at temp=...`; extracted
core, the other blocks as schematics; results/tempsweep_tt.txt, with signoff's output in
results/tempsweep_tt.log; run on commit ab3cfdf's circuit). The table is the record's; make plots draws it:

![conversion gain against temperature](plot_temp.png)

| temperature (C) | -40 | 0 | 27 | 60 | 85 | 105 |
|---|---|---|---|---|---|---|
| transistors' gain, band centre (dB) | 27.65 | 27.22 | 26.65 | 25.98 | 25.54 | 25.21 |
| model gain (dB) | 27.95 | 27.48 | 26.91 | 26.21 | 25.68 | 25.27 |
| S11, band centre (dB) | -22.5 | -24.2 | -26.6 | -30.7 | -34.8 | -36.6 |
| core current, running (mA) | 1.480 | 1.561 | 1.529 | 1.489 | 1.458 | 1.435 |
| LO swing, peak differential (V) | 0.668 | 0.702 | 0.685 | 0.664 | 0.648 | 0.635 |

The gain falls 2.4 dB from -40 to 105 C and stays 3.2 dB over the 22 dB limit at 105 C. The core current rises from -40 to 0 C and falls from there, as
Iu = min(V/R part, PTAT part) makes it: the PTAT part toward cold, the V/R part from room temperature up
(design description, Signal path: bias block). Over the sweep the model reads 0.06 to 0.29 dB from the
transistors and nf_dsb 3.78 to 6.46 dB, and pn_1m misses -105 dBc/Hz at -40 C, -103.81 dBc/Hz
(results/tempsweep_tt.log; -40 C at 1.8 V is a point of the specification's ranges, not one of the
sign-off's corners). The band centre lies in code 1 at every temperature (vtune 0.938 to 0.979 V), with
K_v 142 to 166 MHz/V and the FM terms at -104.9 dBc/Hz at -40 C against -110.4 to -110.8 dBc/Hz from 0 to
105 C (the model bench's logs of the same runs, not committed).

### Linearity

make linearity (results/linearity_tt.txt: the transistors at tt, the band centre, code 1, vtune 0.944 V, LO
2443.3 MHz; six conversions of 550 ns; extracted core, the other blocks as schematics): against 26.65 dB
at -60 dBm the gain moves -0.0004 dB at -50 dBm, -0.042 dB at -45 dBm and -0.064 dB at -43.75 dBm. From
-42.5 dBm the conversion gives no figure: the RF pulls the LO, and the IF leaves the 10 +/- 0.5 MHz
window (10.50 MHz at -42.5 dBm, 10.88 MHz at -40 dBm, the LO moving 0.23 and 0.25 MHz between the
window's halves). Below that the RF already pulls the LO down as its level rises: LO 2443.29, 2443.20,
2443.00 and 2442.91 MHz, IF 10.02, 10.09, 10.29 and 10.38 MHz at -60, -50, -45 and -43.75 dBm. So the RF
pulls the LO between -43.75 and -42.5 dBm, with the gain within 0.07 dB of its -60 dBm value: there is no
1 dB level below the pulling level, and no compression point or IIP3 is given. (The design of commit
0bcb45e held the LO up to -28.75 dBm: Design failures, the model's linearity is not the transistors'.)
The cause, from diagnosis runs of the bench's decks in a scratch clone: the drains' pfet bleeds near
triode at the top of the LO swing, where their drain capacitance climbs steeply, and the IF at the drains
moves it; a 10 MHz trap on the drains or ideal bleeds take the LO's shift at -45 dBm from -0.29 to under
0.06 MHz (Design failures: the RF moves the LO through the bleeds' drain capacitance). The specification
sets no limit on it. The run is of the design before commit ab3cfdf, whose bias change moves the current
only below ~0 C (the power bench at tt read the same figures before and after it).

### Supply current with en low

make idle (results/idle_CORNER.txt: en held low, each of the four codes at vtune 0 and at vdd, the mean
bench supply current over 100 to 200 ns of each run, the largest of the eight; extracted core, the other
blocks as schematics): 2.3 nA at tt (4.2 nW), 0.38 nA at ss_cold, 26 nA at ss_hot, 0.74 nA at ff_cold
and 0.75 uA at ff_hot (1.22 uW); the tank does not swing in any run. With en low both bias loops are
off and the varactor divider is open (design description, Signal path: bias block).

### Curves across the band, tuning, start-up and spectrum

The curves below come from `make band` (the model bench at seven RF points, LO 10 MHz below, tt; the
design before commit ab3cfdf, whose bias change moves the current only below ~0 C) and `make plots`
(tuning, start-up and spectrum from their own runs on commit 487cc69; this design has the same operating
points, but its PTAT loop's start-up was resized since, which moves the start-up curve), on the extracted
core with the other blocks as schematics; the figures read off them are results/plots_curves.txt.

Conversion gain across the band, transistors and model (tt; 25.97 to 27.16 dB, model 26.21 to 27.43 dB;
results/band_tt.txt):

![conversion gain across the band](plot_gain.png)

S11 across the band (tt; -30.0 to -17.2 dB; results/band_tt.txt):

![S11 across the band](plot_s11.png)

Tuning curves of every code at tt, ss_hot and ff_cold (40 ns runs from the enabled operating point; code 1
spans 2328.6 to 2598.4 MHz at tt and holds the band centre mid-range; the 40 ns reading lies ~12 to 25 MHz
above the settled LO, which conv confirms; results/plots_curves.txt):

![tuning curves](plot_tuning.png)

Start-up envelope at ss_cold and tt, code 3, vtune 0 (t90 0.457 and 0.308 us after enable; settled swing
0.461 and 0.593 V; results/plots_curves.txt; the startup row in section 4 gives t90 on this design):

![start-up](plot_startup.png)

Output spectrum at the band centre, tt (IF 10.022 MHz at -40.0 dBV; the cancelled LO at the output
-128.0 dBV, 0.40 uV peak; results/plots_curves.txt):

![output spectrum](plot_spectrum.png)

## 7. Layout

The drawn core, nova_core, measures 250.0 x 361.8 um (90,460 um2; `signoff run signoff/core.toml` in the CI
run of bc2ed96, SIGNOFF PASS: DRC, LVS, extraction, core_cover and the fault F3). The tank axis runs down
the middle (tp's devices on the left, tn's mirrored on the right); the transconductors (24 fingers a side)
interdigitated ABBAABBA with end dummies, the four switches in one common-centroid row, the four Ccpl a 2 x
2 common-centroid MIM array, the varactor sections mirrored in one row (3p 2p 1p 1n 2n 3n), the gate
levels' decoupling in one row, Cdc a 2 x 2 array a side, and vtune's Cvt a 2 x 2 array outside the left
channel; every net on its own met4 line. The inductors, the combiner with the bleeds, the bias and the
buffer are not drawn. The plot is make layout-png of layout/core.py as committed.

![nova_core layout](layout.png)

## 8. Verification

The verification that the release rests on is listed below, with the run that made it.

| check | what was run | result |
|---|---|---|
| sign-off, whole circuit | `signoff run signoff/nova.toml` (in `bash .ci/run`, clean clone of bc2ed96), every row at the five corners on the extracted core | verdict and figures: section 4's table, generated from this run; in the whole sign-off that signoff/pending cites, every row is met at the five corners but the stretch row pn_1m at ss_cold (section 9) |
| sign-off, drawn core | `signoff run signoff/core.toml` (same CI run) | SIGNOFF PASS: DRC, LVS, extraction, core_cover at the five corners, F3 caught |
| mismatch | lo_ft: 10 fixed-seed samples at each of the five corners (same run) | section 4's table |
| faults | F1 (combiner slip: function_tt), F2 twice (buffer Rg / 100: function_tt, and the model alone at tt), F3 (a switch gate drawn on the wrong tank node: lvs) | a run whose verdict is SIGNOFF PASS has caught each fault of its configuration |
| model | pytest tests/test_model.py (46 cases: every term on a hand-worked case, the refusals) | pass (in the CI run) |
| measurement code, model and tools | pytest tests/ (269 cases in all) | pass (in the CI run) |
| crossings | make crossings, seven crossings (results/crossings_*.txt: biasloop and ptatloop at all seven and conv, tune and power at ff_cold_rchigh on this design; conv, tune and power at the other cold ones on commit b2af02c, the same bias operating point there, and at the hot ones on commit 5adf886, before the cold-only bias change) | all 35 runs exit 0; bias_pm 85.1 and ptat_pm 83.7 deg least; gain at least 22 dB at each (least 22.75 dB, ff_hot_rchigh), tuning cover 37.5 MHz least, power 3.10 to 4.93 mW |
| temperature | make tempsweep, tt at six temperatures (results/tempsweep_tt.txt) | band-centre gain 27.65 dB at -40 C to 25.21 dB at 105 C, the model within 0.29 dB; pn_1m over -105 dBc/Hz at -40 C (section 6) |
| linearity | make linearity (results/linearity_tt.txt) | the RF pulls the LO between -43.75 and -42.5 dBm, the gain within 0.07 dB of its -60 dBm value up to there: no 1 dB level (section 6) |
| supply current with en low | make idle, five corners (results/idle_*.txt) | at most 0.75 uA (ff_hot), 2.3 nA at tt (section 6) |
| across the band | make band (results/band_tt.txt), make plots (results/plots_curves.txt) | gain 25.97 to 27.16 dB, S11 -30.0 to -17.2 dB at tt (section 6) |

## 9. Open items

These are the rows of signoff/pending, with their reasons in short; the figures are in section 4's table
and on signoff/pending.

- c2_gain_margin: the design review's target of 23 dB at the worst band point of each corner on the
  extracted core, so that the extraction and the inductors' spread keep margin over the specification's
  22 dB. Met at tt, ss_cold, ss_hot and ff_cold; missed at ff_hot, where the gain row's 22 dB is met.
  Reason: at ff_hot the gain follows the core current while the switch headroom falls with it (the
  sw_headroom row is nearly spent there), and the drain's IF load saturates above RL ~2.7 kohm; five
  recorded attempts (Design failures: the gain per mA: transconductor density, the drain bleed, and the
  limit at ff_hot; a current that rises toward hot spends ff_hot's headroom).
- pn_1m_stretch: the specification's stretch row pn_1m (a model estimate; it gates nothing) is met at tt,
  ss_hot, ff_cold and ff_hot and missed at ss_cold. Reason: each FM term lies under -115 dBc/Hz there, but
  the terms of the gate levels' divider and the gates' Rb are correlated and add to -106.0 dBc/Hz beside
  Leeson's -109.7 (section 5). Attempts: three stepped sections, vtune's on-chip RC, the levels' divider
  filtered (Design failures: one varactor pair on one gate level; vtune's filter held the LO moving).

Of the stretch rows, pn_1m is missed at ss_cold and nf_dsb is met at every corner. No other row of the
sign-off is open. Between the corners, make tempsweep also reads pn_1m over -105 dBc/Hz at tt and -40 C
(section 6); signoff/pending does not list it, as the sign-off's rows bind at the five corners.
