# Review table

The design review of the architecture found DR1 to DR8. Each row names the run or test that answers the
finding and its result as it stands. All circuit figures are from the schematic: the listed blocks as
netlists with wire-load estimates, no layout extracted. "Whole sign-off" is `signoff run
signoff/nova.toml` inside `bash .ci/run` on a clean clone, the run whose time is given under DR8; `make review` is the
power bench (`signoff sim`, which also prints the headroom figures) at ss_hot and ss_cold, its output kept in
results/.

| id | finding | answered by | result |
|---|---|---|---|
| DR1 | one band code cannot span the band with a 7% vtune range | tune bench, every corner (whole sign-off): fmin/fmax per code, cover_mhz | met at tt 50.6 MHz (code 2: 2298.8 to 2558.6 MHz), ss_hot 24.8 (code 2: 2257.1 to 2475.9, code 1: 2351.2 to 2590.5 MHz), ff_cold 45.9; ss_cold no figure: a point swings 0.395 V, under the 0.4 V floor. Open (pending). The fixed tank holds no MIM (accumulation pfets), and the 2-bit bank steps ~3.5%; the one-code range at tt is 2298.8 to 2558.6 MHz, 10.7% |
| DR2 | the input match rests on MIM, which moves +/-14% | conv bench, every corner (whole sign-off, and `signoff sim` conv at ss_hot): S11 at each band point | no MIM in the match (Cex none; the input is the transconductor's own gate, Cdc 23 x it). tt -11.58 / -13.54 / -13.54 dB, ss_hot -12.11 / -14.39 / -15.50, ff_cold -12.52 / -14.81 / -14.39 (low / mid / high band point); ss_cold no figure (no confirmed LO). Met where measured, under the -8 dB limit and the -9 dB budget; the -10 dB budget at tt holds |
| DR3 | at ss_hot the drains sit below the switch gates | `make review` at ss_hot (results/review_ss_hot.txt) | drain 0.967 V (mean of four), least 0.666 V; gate bias 0.729 V; tail 0.468 V; vct 1.141 V; core current 2.01 mA; swing 0.578 V peak differential; a switch gate rises 0.733 V above its drain at the swing peak, against a budget of Vth - 0.1 V (~0.4 V). The replica sets the tail bias at the tail's Vds, but vct rises at ss_hot instead of falling (its offset, 4 I Rct, grows with the poly resistor). Open (pending: dr3_switch_headroom). The gain there is still 23.48 dB |
| DR4 | the replica diode does not copy the tail; the swing falls short at cold | `make review` at ss_cold (results/review_ss_cold.txt); the stacked replica in nova_bias | the replica is stacked (tail under a switch at vct) as the fix asks. ss_cold: core current 1.52 mA (tt 1.94 mA: -22%), drain 1.159 V, gate bias 0.793 V, tail 0.320 V, vct 1.055 V, swing 0.396 V (code 2, vtune vdd/2); 0.364 V at code 3, vtune 0 (start-up bench). Under the 0.4 V floor: open (pending: dr4_swing_ss_cold). At tt: 1.94 mA, drain 1.266 V, gate 0.734 V, tail 0.422 V, vct 1.080 V, swing 0.505 V |
| DR5 | a window-and-peak FFT misreads tones between bins | pytest tests/test_tone.py: test_amplitude_frequency_phase (on a bin, half a bin off, 10.3 MHz; alone and next to a 100 x LO), test_noise_only, test_tone_outside_span, test_lo_only_gives_no_if | within 0.05 dB in every case; a span with no tone raises NoTone: pass |
| DR6 | the RF port's plane contradicted its node names | benches/fixture.spice (port_p/port_n between each 50 ohm source and its package; conv takes V_RF, the currents and the waves there); pytest tests/test_s11.py: test_known_loads (short -1, open +1, 50 ohm, complex loads), test_matched_load (100 ohm differential: Gamma ~0), test_ngspice_port | pass |
| DR7 | a bench can accept a dead or stale oscillator | pytest tests/test_settle.py: test_never_starts (no figure), test_dying_oscillation; tests/test_tune.py: test_dead_point, test_dies_before_window (no frequency); the tune bench, one transient and one plot a point | pass; in the whole sign-off the tune bench failed at ss_cold on a point of 0.395 V rather than give a frequency |
| DR8 | the sign-off time had no budget | the whole sign-off's wall time in `bash .ci/run` on a clean clone (this machine, 8 cores, empty HOME) | `make test` 598 s, of which the sign-off's rows 593 s; the whole CI 10 min 0 s wall, 54 CPU-minutes; verdict SIGNOFF OPEN. Simulated 2.4 GHz transient ~35 us in all (tune 4 x 0.32, conv ~4 x 3.8, loft 40 x 0.15, start-up 4 x 3.24, power 0.1), under the 60 us budget; the start-up bench (~5 min a corner) is the long pole |

## Checks not made yet

- Start-up margin (negative conductance against 2.5 x the tank loss at ss_hot, highest code): not computed
  from a small-signal run; the start-up bench shows start-up at tt, ss_hot and ff_cold from the tank's
  thermal noise alone.
- The bias current is 0.124 mA at tt (operating point of nova_bias alone, a scratch run), 3% over its
  0.12 mA budget.
