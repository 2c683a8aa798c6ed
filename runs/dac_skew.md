# DAC step skew

The skew is the time from a falling clock edge to the zero crossing of DP - DN after a rising decision,
less the same time after a falling decision. Every figure here comes from schematic runs of the
comparator and DAC driver through `signoff sim`. The design before the fix was measured by cmp_tran
with the step timing added (two steps each way, 1 mV inputs, 50 ps maximum step), and the fixed design
by its own bench, dac_skew (input toggling by 50 mV every cycle, two steps each way, 50 ps maximum
step), which then took the measure over.

| Design | Corner | VCM 0.35 V (ps) | VCM 0.6 V (ps) |
|---|---|---|---|
| one flip-flop, DAC driver from Q (commit 1299292) | tt_1p20_27 | -50.2 | -53.2 |
| one flip-flop, DAC driver from Q (commit 1299292) | ss_1p08_85 | -80.2 | -81.2 |
| twin flip-flops and chains | tt_1p20_27 | 0.5 | 0.8 |
| twin flip-flops and chains | ss_1p08_m40 | 1.2 | 1.7 |
| twin flip-flops and chains | ss_1p08_85 | 0.7 | 1.5 |
| twin flip-flops and chains | ff_1p32_85 | 0.2 | 0.3 |

Checks of the measure:

- A separate hand deck of the old design (not committed), with the input toggling every cycle at VCM
  0.5 V and a 20 ps maximum step, gave -51.2 ps at tt_1p20_27 and -77.0 ps at ss_1p08_85 from a Python
  edge search over its waveforms, and Q itself rose 48.3 ps and 76.7 ps sooner than it fell.
- cmp_tran of the fixed design (with minimum-size chains) at tt_1p20_27 and VCM 0.35 V gave 1.1 ps with
  its 50 ps maximum step and 1.1 ps again with a 2 ps maximum step (a hand copy of its deck).
- A 64-cycle hand run of the whole modulator (minimum-size chains) at zero input from the supply ramp
  at tt_1p20_27 in fast mode: DP - DN was 0.6 V in size at 0.95 of every cycle, Q and QB differed at
  every cycle, and the bitstream toggled in a 0110 pattern from the first decision.

## Under mismatch

`make mismatch` runs dac_skew over 20 fixed-seed mismatch samples at typical and both VCM extremes
(row dac_skew_mismatch, limit 10 ps).

| Design | Sigma at 0.35 V / 0.6 V (ps) | Range over 40 (ps) | Outside 10 ps |
|---|---|---|---|
| twin flip-flops and chains, all minimum size | 5.2 / 6.0 | -11.8 to 16.3 | 4 |
| flip-flops four times wider | 5.2 / 6.4 | -12.1 to 20.3 | 4 |
| chains four times wider | 4.3 / 5.8 | -8.7 to 14.2 | 1 |
| as built, with the tipped latch (commit a8287ab) | 4.3 / 5.8 | -8.7 to 14.2 | 1 |
| with the wire loads of design review M4 (commit 396383f) | 4.9 / 6.5 | -11.4 to 15.3 | 2 |

The first three lines were hand runs of `signoff sim benches/mismatch.toml dac_skew` on uncommitted
variants before commit 1d1a4fd; the last is the run recorded in runs/mismatch.md. The tip of the latch
moved no sample's skew by more than 0.1 ps. The last line is `signoff sim benches/mismatch.toml dac_skew --corner tt_1p20_27
-j 3` alone, run after CI run 16: the 2 fF loads on every chain net widened the spread by about 0.6 ps
of sigma.

## Ideal loop with the skew

`PYTHONPATH=. python3 scripts/skew_sweep.py SUMMARY...` runs the ideal loop (storvo/ideal.py, its skew
argument) at the element values of each sine run of attempt 2 (their summary.json files in build/sine),
with the same tone, amplitude and record, and prints its SNDR and second harmonic against the skew. A
positive skew delays the rising steps. One record of the ideal loop is shown per line, so the SNDR
scatters by a few dB and the second harmonic reads the noise floor in its bins where it is small.

| Mode | Corner | Skew (ps) | SNDR (dB) | HD2 (dBc) |
|---|---|---|---|---|
| fast | tt_1p20_27 | +0 | 75.7 | -97.8 |
| fast | tt_1p20_27 | +5 | 72.8 | -90.5 |
| fast | tt_1p20_27 | +50 | 72.0 | -79.5 |
| fast | tt_1p20_27 | +100 | 72.1 | -73.8 |
| fast | tt_1p20_27 | -50 | 74.1 | -80.1 |
| fast | tt_1p20_27 | -80 | 70.9 | -75.3 |
| fast | ss_1p08_85 | +0 | 73.3 | -94.7 |
| fast | ss_1p08_85 | +5 | 71.3 | -102.2 |
| fast | ss_1p08_85 | +50 | 70.7 | -79.2 |
| fast | ss_1p08_85 | +100 | 68.7 | -71.4 |
| fast | ss_1p08_85 | -50 | 73.7 | -78.3 |
| fast | ss_1p08_85 | -80 | 71.4 | -74.5 |
| fast | ff_1p32_85 | +0 | 72.0 | -89.5 |
| fast | ff_1p32_85 | +5 | 73.1 | -87.3 |
| fast | ff_1p32_85 | +50 | 74.3 | -85.0 |
| fast | ff_1p32_85 | +100 | 70.3 | -75.9 |
| fast | ff_1p32_85 | -50 | 70.0 | -80.3 |
| fast | ff_1p32_85 | -80 | 75.2 | -82.6 |
| slow | tt_1p20_27 | +0 | 75.9 | -88.9 |
| slow | tt_1p20_27 | +5 | 74.4 | -93.9 |
| slow | tt_1p20_27 | +50 | 73.7 | -96.4 |
| slow | tt_1p20_27 | +100 | 75.0 | -90.0 |
| slow | tt_1p20_27 | -50 | 73.7 | -89.5 |
| slow | tt_1p20_27 | -80 | 76.8 | -88.5 |
| slow | ff_1p32_85 | +0 | 75.7 | -88.5 |
| slow | ff_1p32_85 | +5 | 75.5 | -82.8 |
| slow | ff_1p32_85 | +50 | 73.7 | -90.7 |
| slow | ff_1p32_85 | +100 | 74.3 | -87.1 |
| slow | ff_1p32_85 | -50 | 74.7 | -82.9 |
| slow | ff_1p32_85 | -80 | 72.7 | -83.4 |

In fast mode 50 ps of either sign puts the second harmonic at -78 dBc to -80 dBc at tt_1p20_27 and
ss_1p08_85, and -80 ps gives -74.5 dBc at ss_1p08_85, where the transistors gave -74.7 dBc with a measured
skew of -80 ps. In slow mode the period is four times longer and no skew up to 100 ps lifts the second
harmonic clear of the noise in its bins.
