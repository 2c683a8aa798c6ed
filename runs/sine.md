# Transistor sine runs

`make sine` runs the whole modulator on transistors with a -4 dBFS sine for a 4096-cycle record after
32 discarded cycles, five runs at once, beside the ideal loop at each run's element values
(scripts/sine_runs.py writes its report to build/sine/report.md; each attempt's tables are copied here
from it). A run is judged on each integrator's peak differential swing within 15 % of the ideal loop's and its largest harmonic below -80 dBc, with its SNDR recorded
beside the ideal loop's. The first OTA is its extracted layout (storvo.toml's layout key); every other
block is a schematic. Transients carry no device noise, so SNDR here is SQNR with distortion.

## Attempt 1: stopped by hand, no transistor figure

- Commit f182c84 (the second "Merge branch 'rows' into integ"), the final design of the corners and
  layout work, with the transient settings of that commit: SPARSE solver, Ts/100 step, reltol 5e-5 and
  the decision breakpoints.
- Started at 13:27 on the 8-core development machine. The runs at tt_1p20_27 (both modes) were stopped
  by hand at 15:48 after 2 h 11 min of CPU each, and the other three at 16:03 after 2 h 26 min, before
  any had written its record. None had stopped on a time step by then.
- Why they were stopped: a 64-cycle timing run showed that the extracted first OTA's coupling
  capacitances doubled the cost of the whole-modulator transient (261 s against 122 s with the OTA's
  schematic; runs/transient_cost.md). At that rate one 4096-cycle run needs about 4.8 hours of one core,
  which would have left no cores for CI within the session. The transients now use KLU with a Ts/50
  step, which gave the same bitstream and power over 64 cycles in both modes in half the time.
- The ideal-loop figures were written before the transistor runs started and stand:

| Mode | Corner | SNDR (dB) | Ideal SNDR (dB) | Largest harmonic (dBc) | Ideal (dBc) | Int1 peak / ideal (V) | Int2 peak / ideal (V) | Verdict | ngspice time |
|---|---|---|---|---|---|---|---|---|---|
| fast | tt_1p20_27 | none | 75.7 | none | -97.8 | none / 0.306 | none / 0.341 | failed: ngspice exit -15: no message | 140.8 min |
| fast | ss_1p08_85 | none | 73.3 | none | -93.5 | none / 0.266 | none / 0.294 | failed: ngspice exit -15: no message | 155.2 min |
| fast | ff_1p32_85 | none | 72.0 | none | -89.5 | none / 0.410 | none / 0.459 | failed: ngspice exit -15: no message | 155.2 min |
| slow | tt_1p20_27 | none | 75.9 | none | -88.9 | none / 0.304 | none / 0.346 | failed: ngspice exit -15: no message | 140.8 min |
| slow | ff_1p32_85 | none | 75.7 | none | -88.5 | none / 0.395 | none / 0.443 | failed: ngspice exit -15: no message | 155.2 min |

The transistor columns read "none" and the verdict "exit -15" because each ngspice process was ended by
SIGTERM. The ideal loop's SNDR is 72.0 dB to 75.9 dB over these corners and modes, with its largest
harmonic at -88.5 dBc to -97.8 dBc.

Element values at each corner, from the values deck that each run makes (the P side of each element):

| Mode | Corner | Rin1 (kohm) | C1 (pF) | R2 (kohm) | Rdac2 (kohm) | Rz (kohm) | Cz (pF) | C2 (pF) | Rres (Mohm) | NTF zero (kHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| fast | tt_1p20_27 | 100.0 | 7.36 | 100.1 | 278.4 | 32.31 | 0.603 | 3.683 | 16.15 | 24.04 |
| fast | ss_1p08_85 | 111.2 | 8.10 | 111.3 | 309.6 | 35.92 | 0.663 | 4.052 | 17.98 | 19.64 |
| fast | ff_1p32_85 | 91.0 | 6.63 | 91.1 | 253.3 | 29.41 | 0.543 | 3.316 | 14.70 | 29.34 |
| slow | tt_1p20_27 | 100.0 | 29.44 | 100.1 | 278.4 | 32.31 | 0.603 | 14.733 | 16.15 | 6.01 |
| slow | ff_1p32_85 | 91.0 | 26.51 | 91.1 | 253.3 | 29.41 | 0.543 | 13.266 | 14.70 | 7.33 |


## Attempt 2: two runs meet, two miss on a second harmonic, one stalled

- Commit f0cd00c, the design of attempt 1 with the transient settings of CI run 7: KLU, a Ts/50 step,
  reltol 5e-5 and the decision breakpoints at 0.5, 1.5, 3 and 6 ns after each rising edge.
- Started at 18:52 on the 8-core development machine. For the first 100 minutes nothing else ran; from
  then on the timing runs e8b and e11 (runs/transient_cost.md), `make mismatch`, attempt 2b below and a
  few comparator benches shared the machine, never more than eight processes at once.

| Mode | Corner | SNDR (dB) | Ideal SNDR (dB) | Largest harmonic (dBc) | Ideal (dBc) | Int1 peak / ideal (V) | Int2 peak / ideal (V) | Verdict | ngspice time |
|---|---|---|---|---|---|---|---|---|---|
| fast | tt_1p20_27 | none | 75.7 | none | -97.8 | none / 0.306 | none / 0.341 | stalled at 455.0 us (cycle 2905) | 99.9 min |
| fast | ss_1p08_85 | 70.0 | 73.3 | -74.7 (HD2) | -93.5 | 0.285 / 0.266 | 0.296 / 0.294 | misses harmonic | 136.9 min |
| fast | ff_1p32_85 | 70.1 | 72.0 | -77.6 (HD2) | -89.5 | 0.447 / 0.410 | 0.515 / 0.459 | misses harmonic | 142.6 min |
| slow | tt_1p20_27 | 75.6 | 75.9 | -86.7 (HD2) | -88.9 | 0.324 / 0.304 | 0.369 / 0.346 | meets all | 151.6 min |
| slow | ff_1p32_85 | 74.9 | 75.7 | -84.3 (HD2) | -88.5 | 0.409 / 0.395 | 0.468 / 0.443 | meets all | 152.8 min |

The element values were those of attempt 1. The spectrum of the fast-mode run at ss_1p08_85 from this
attempt was committed as doc/sine_spectrum.png until attempt 3 replaced it.

What the runs show:

- Swings. Every finished run keeps both integrators within 15 % of the ideal loop (ratios 1.01 to
  1.12), so the second loop follows its direct path at every corner run (L1), and slow mode keeps its
  swing at ff_1p32_85 (L2). The largest ratio is the second integrator at ff_1p32_85 in fast mode.
- Slow mode. Both runs meet both judgements. The third harmonic of the first cut (-73 dBc at typical)
  is gone, and the SNDR is within 0.8 dB of the ideal loop's.
- Fast mode. Both finished runs miss the harmonic judgement on the second harmonic. A fully
  differential loop without mismatch makes no second harmonic unless something single-ended sets the
  DAC's timing. The comparator bench (cmp_tran with the DAC step timing added) measured the DAC's
  differential step 50 ps to 54 ps (tt_1p20_27) and 80 ps to 81 ps (ss_1p08_85) earlier after a rising
  decision than after a falling one, on the design of this attempt (commit 1299292, VCM 0.35 V and
  0.6 V). The retiming flip-flop's Q rose sooner than it fell, and the DAC driver took Q alone. The ideal
  loop with that skew on its DAC steps (runs/dac_skew.md) gives a second harmonic of -75 dBc at -80 ps
  at ss_1p08_85, against -74.7 dBc on transistors. In slow mode the same skew is a quarter as large
  against the period, which fits the -84 dBc to -87 dBc there. The fix is in the design notes ("DAC
  timing").
- Stall. The fast-mode run at typical stopped with a time step too small, ngspice naming ibias, 1.6 ns
  after the rising edge of cycle 2905, between the breakpoints at 1.5 ns and 3 ns. A second breakpoint
  source, with points every 0.5 ns from 1 ns to 2.5 ns (the comparator offset bench's), went into the
  whole-modulator benches at a cost of 3 % more time points (runs/transient_cost.md, e11).

The ideal loop's own largest harmonic (-88.5 dBc to -97.8 dBc) is shaped quantization noise in the
harmonic's bins, not distortion. Over bins 7, 8, 12 and 13, which hold no harmonic, the noise in a
three-bin span averages -84.8 dBc (fast, ff_1p32_85) to -98.4 dBc (fast, tt_1p20_27), and -90.7 dBc and
-91.1 dBc in slow mode, so a transistor run's harmonic reading has a floor 5 dB to 18 dB below the
-80 dBc judgement. These figures come from the ideal spectra that this attempt saved.

## Attempt 2b: the typical fast-mode run again, stopped by hand

- Commit 1299292 (attempt 2's design with the second breakpoint source), `make sine
  SINE_RUNS=fast:tt_1p20_27`, started at 20:39.
- Stopped by hand at 21:23 after 45 minutes of CPU, with no record written, because the DAC timing fix
  changes every run. Attempt 3 runs all five on the fixed design.

## Attempt 3: three runs meet, two miss narrowly, none stalled

- Commit a8287ab, the design of CI run 8: twin flip-flops and DAC chains, the tipped latch and the two
  decision breakpoint sources of L4 attempt 4 (points 0.5 ns, every 0.5 ns from 1 ns to 2.5 ns, 3 ns and
  6 ns after each rising edge). KLU, a Ts/50 step and reltol 5e-5.
- `make sine`, all five runs, first started at 22:45. Those processes ended with the working session
  before any run finished and left no record. The same target started again at 23:56 in the same
  worktree and ran to the end at 03:03. Beside it ran the timing runs of runs/transient_cost.md,
  `make slow-corners`, three `make crossings` and the L4 hand decks, with at most nine ngspice
  processes on the 8 cores, and that only for about 30 minutes.

| Mode | Corner | SNDR (dB) | Ideal SNDR (dB) | Largest harmonic (dBc) | Ideal (dBc) | Int1 peak / ideal (V) | Int2 peak / ideal (V) | Verdict | ngspice time |
|---|---|---|---|---|---|---|---|---|---|
| fast | tt_1p20_27 | 72.6 | 75.7 | -98.5 (HD2) | -97.8 | 0.317 / 0.306 | 0.356 / 0.341 | meets all | 172.5 min |
| fast | ss_1p08_85 | 70.9 | 73.3 | -89.1 (HD3) | -93.5 | 0.290 / 0.266 | 0.300 / 0.294 | meets all | 167.0 min |
| fast | ff_1p32_85 | 68.7 | 72.0 | -79.9 (HD2) | -89.5 | 0.442 / 0.410 | 0.495 / 0.459 | misses harmonic | 169.8 min |
| slow | tt_1p20_27 | 72.6 | 75.9 | -94.0 (HD2) | -88.9 | 0.330 / 0.304 | 0.379 / 0.346 | meets all | 178.1 min |
| slow | ff_1p32_85 | 75.5 | 75.7 | -80.7 (HD2) | -88.5 | 0.445 / 0.395 | 0.510 / 0.443 | misses int2 swing | 186.7 min |

The element values were those of attempts 1 and 2. doc/sine_spectrum.png is the spectrum of the
fast-mode run at tt_1p20_27 from this attempt.

What the runs show:

- Stall. All five runs ran their 4128 cycles, the fast-mode run at typical among them, which stopped in
  cycle 2905 in attempt 2. Attempt 5 of L4 (design notes) changed the breakpoints again after this
  attempt had started, because two crossing start-ups stopped.
- DAC timing. The fast-mode second harmonic at ss_1p08_85 fell from -74.7 dBc to below the third
  harmonic, now the largest at -89.1 dBc. At typical the largest harmonic is -98.5 dBc, at the ideal
  loop's own level.
- Fast mode at ff_1p32_85 misses the harmonic judgement by 0.05 dB (-79.95 dBc, HD2), against
  -77.6 dBc in attempt 2. In attempt 2's ideal spectrum at this corner, shaped noise alone averaged
  -84.8 dBc in a three-bin span, and the ideal loop's own HD2 readings at this corner scatter from
  -80.3 dBc to -89.5 dBc over the skews of runs/dac_skew.md, so much of this reading may be noise. The
  DAC skew bench reads 0.2 ps to 1.8 ps at this corner. What else adds to it is not known. The SNDR is
  3.3 dB under the ideal loop's.
- Slow mode at ff_1p32_85 misses the swing judgement by a hair: the second integrator peaked at 1.152
  times the ideal loop's, against 1.15. Attempt 2 read 1.056 there on the design before the DAC timing
  fix. A peak is the largest value of 4128 cycles and moves from record to record; the harmonic
  (-80.7 dBc) meets, and the SNDR (75.5 dB) is 0.2 dB under the ideal loop's.
- SNDR. The typical runs in both modes read about 3 dB under the ideal loop's, where attempt 2's slow
  run at typical read 0.3 dB under. The SNDR of one record is recorded, not judged.

## Attempt 4: the current design, one run meets all, two stalled

- Commit 8165cc7: SNDR attempt 3's sizes with the wire loads of design review M4, the circuits of CI
  run 16. `make sine SINE_RUNS="fast:tt_1p20_27 fast:ss_1p08_m40 slow:ss_1p08_m40"` (4096 cycles after
  32, tone bin 5, -4 dBFS), started at 22:22 beside CI runs 16 and 17 and the hand-made decks of the
  design notes.

| Mode | Corner | Result |
|---|---|---|
| fast | tt_1p20_27 | stopped with a time step too small at 194.518 us, cycle 1238, 2 ns to 3 ns after a rising edge (ngspice prints the time to 0.5 ns) |
| fast | ss_1p08_m40 | ran its 4128 cycles to the end in 185.5 min of ngspice time and meets all: SNDR 70.7 dB (ideal loop 74.6 dB), largest harmonic -94.5 dBc (HD3; ideal -94.3 dBc), int1 peak 0.275 V against 0.262 V (1.049), int2 peak 0.326 V against 0.293 V (1.114) |
| slow | ss_1p08_m40 | stopped with a time step too small at 31.3158 us, cycle 48, 3.35 ns after a rising edge |

- The slow-mode stall is the one of design review M7: the SR latch flipped on a step that had doubled
  past the end of the decision grid (design notes). The fast-mode stall at typical fell inside the
  grid's 0.25 ns points, so a longer grid would not have held it.
- Sine attempt 3 ran all five of its runs to the end on the design before the wire loads, whose
  decision on 1 mV took 5.2 ns at typical against 6.0 ns now (cmp_resolve). Whether the wire
  loads make the stall likelier was not measured.
- Two 2048-cycle fast-mode runs at tt_1p20_27 (tone bins 5 and 7) were started for the datasheet's
  plot of a transistor run beside the model, and stopped by hand, because no tone of a 2048-cycle
  record can be measured (next section but two).

## Attempt 5: a retry after a stall, slow mode at the cold corner stalled twice

- Sine bench of commit dfbe3b0 (the circuits of CI run 19): each run first at reltol 1e-4, trtol 10
  and a Ts/25 step, and after a stall once more from the start at the testbench's own settings
  (reltol 5e-5, Ts/50). `make sine SINE_RUNS="fast:ss_1p08_m40 slow:ss_1p08_m40"` (4096 cycles after
  32, tone bin 5, -4 dBFS), started at 04:57 at nice 19 beside CI runs 19 and 20.
- Before it, the sine bench's first retry used a Ts/48 step: that form's slow-mode run at ss_1p08_m40
  stopped at cycle 48 (the committed settings, as in attempt 4) and at cycle 26 (Ts/48).

| Mode | Corner | Result |
|---|---|---|
| slow | ss_1p08_m40 | the first try stopped with a time step too small at 530.691 us, cycle 847; the retry at the testbench's own settings at 31.3158 us, cycle 48, as in attempt 4 |
| fast | ss_1p08_m40 | the first try stopped with a time step too small at 448.269 us, cycle 2862; the retry at the testbench's own settings, those with which attempt 4's run of this case ended, was stopped by hand before its end when the session's time ran out |

- Before attempt 5, the slow-mode deck at ss_1p08_m40 was run by hand for 400 cycles at seven
  settings, on the header and cells that signoff wrote for it (decks in /tmp, not committed). The
  committed settings stopped at cycle 48 and a Ts/48 step at cycle 26 again, while the looser
  settings, a grid every 0.25 ns or 0.5 ns from 3 ns to 12 ns after each rising edge, a Ts/100 step
  and trtol 1 all ran the 400 cycles, at 120, 302, 232, 197 and 193 time points a cycle. The looser
  settings then stopped in cycle 847 of the whole run, and the other four were not run further. On
  this record the three settings run until they stopped did so at cycles 26, 48 and 847, so a retry
  from the start cannot be counted on to carry 4128 cycles (design notes, M7).

## Scatter of the judgements from record to record

`PYTHONPATH=. python3 scripts/record_scatter.py` on the five summary.json files of attempt 3: the ideal
loop alone (no transistors), 32 records at each run's element values, the amplitude of record k scaled
by 1 + k/1000 so that each record follows another trajectory with the same tone. Peak ratios are
against the record at the nominal amplitude, which is the one that judged the transistor run.

| Mode | Corner | Largest harmonic (dBc), min / median / max | Records above -80 dBc | Int1 peak ratio, min / max | Int2 peak ratio, min / max |
|---|---|---|---|---|---|
| fast | ff_1p32_85 | -91.7 / -84.8 / -80.4 | 0 of 32 | 0.920 / 1.032 | 0.929 / 1.040 |
| fast | ss_1p08_85 | -105.1 / -94.7 / -86.1 | 0 of 32 | 0.964 / 1.020 | 0.980 / 1.016 |
| fast | tt_1p20_27 | -104.3 / -93.1 / -87.1 | 0 of 32 | 0.968 / 1.041 | 0.964 / 1.027 |
| slow | ff_1p32_85 | -91.2 / -86.2 / -78.9 | 1 of 32 | 0.911 / 1.071 | 0.948 / 1.068 |
| slow | tt_1p20_27 | -103.4 / -92.4 / -86.7 | 0 of 32 | 0.975 / 1.047 | 0.983 / 1.034 |

At ff_1p32_85 the ideal loop's own largest harmonic, which is shaped noise in the harmonic's bins,
reaches -80.4 dBc in fast mode and -78.9 dBc in slow mode, so there the -80 dBc judgement sits inside
the record-to-record scatter of a loop with no distortion at all. The peaks of one record move by up to
9 % below and 7 % above the nominal record's, a good part of the 15 % tolerance. The two narrow misses
of attempt 3 (-79.95 dBc in fast mode, a peak ratio of 1.152 in slow mode, both at ff_1p32_85) lie
within these spreads. This says the single-record judgement cannot separate them from chance; it does
not show that the transistors add nothing.

## The model on the same records

The model-sine bench (`make model-sine`, run as five concurrent `signoff sim` calls) at commit 274c031, whose
circuits are those of attempt 3: the error model without noise (transients
carry none either), with each run's corner, mode, tone bin 5, -4 dBFS and 4096 cycles after 32
discarded, its block figures from its own runs at that corner. The first record has the transistor
run's amplitude, and 31 more scale it by 1.001 to 1.031, so each follows another trajectory with the
same tone. Each run's model.json is in runs/sine_model/.

| Mode | Corner | Int1 peak, transistors / model (V) | Ratio | Int2 peak, transistors / model (V) | Ratio | SNDR, transistors (dB) | SNDR, model, same record (dB) | Model over 32 records, min / median / max (dB) |
|---|---|---|---|---|---|---|---|---|
| fast | tt_1p20_27 | 0.317 / 0.316 | 1.005 | 0.356 / 0.313 | 1.137 | 72.6 | 75.0 | 71.7 / 74.7 / 78.4 |
| fast | ss_1p08_85 | 0.290 / 0.265 | 1.095 | 0.300 / 0.267 | 1.122 | 70.9 | 73.3 | 69.6 / 72.3 / 75.8 |
| fast | ff_1p32_85 | 0.442 / 0.432 | 1.024 | 0.495 / 0.457 | 1.084 | 68.7 | 70.2 | 66.4 / 70.7 / 74.2 |
| slow | tt_1p20_27 | 0.330 / 0.319 | 1.036 | 0.379 / 0.326 | 1.164 | 72.6 | 75.6 | 70.8 / 73.9 / 78.1 |
| slow | ff_1p32_85 | 0.445 / 0.429 | 1.038 | 0.510 / 0.439 | 1.162 | 75.5 | 69.3 | 68.6 / 72.3 / 75.5 |

- First integrator. The model's peak is within 10 % of the transistors' in every run (0.5 % to 9.5 %).
- Second integrator. The transistors' peak is 8 % to 16 % above the model's, so four of the five runs
  miss the 10 % that the model should meet. The gap is systematic. With ideal OTAs the model's peak at
  fast tt_1p20_27 is 0.341 V. The fitted first OTA alone lowers it to 0.327 V, the second alone to
  0.324 V and both to 0.311 V (median over the 32 records), because the finite bandwidth rounds the
  direct path's step. The transistors read 4 % above even the ideal loop, which no effect in the
  model produces. The section "Where the second integrator's excess lies" below finds the cause.
- SNDR. Each transistor run's SNDR lies inside the model's spread over 32 records at its corner
  (fast at tt_1p20_27: 72.6 dB against 71.7 dB to 78.4 dB). The model on the identical record reads
  75.0 dB, but one record's trajectory diverges within a few hundred cycles of any change in the
  loop, so records can only be compared as a spread. The 3.1 dB by which the typical fast run sits
  under the ideal loop is within that record-to-record scatter, and no effect in the model costs it:
  over the 32 records the medians are 74.9 dB ideal, 74.3 dB with the fitted OTAs, 74.3 dB with the
  loop delay and 74.7 dB with the comparator offset.

### The model beside sine attempt 4

`signoff sim benches/sine.toml model_sine --corner ss_1p08_m40 --at mode=1 --at record=4096` on the
circuits of sine attempt 4, the same settings as the table above; its model.json is
runs/sine_model/attempt4_fast_ss_1p08_m40.json. Only the fast-mode run at ss_1p08_m40 ended, so it is
the only one compared.

| Mode | Corner | Int1 peak, transistors / model (V) | Ratio | Int2 peak, transistors / model (V) | Ratio | SNDR, transistors (dB) | SNDR, model, same record (dB) | Model over 32 records, min / median / max (dB) |
|---|---|---|---|---|---|---|---|---|
| fast | ss_1p08_m40 | 0.275 / 0.264 | 1.043 | 0.326 / 0.280 | 1.167 | 70.7 | 73.0 | 68.9 / 71.6 / 75.3 |

- The first integrator agrees within 10 %. The second integrator's transistor peak is 17 % above the
  model's and 11 % above even the ideal loop's (0.293 V), the same systematic gap as in attempt 3,
  still without a cause in the model.
- The transistor SNDR lies inside the model's spread over 32 records.

### Where the second integrator's excess lies

The dc command's +0.6 FS runs of CI run 19 (commit 4494c0d, fast mode, 288 cycles, transistors with
the first OTA extracted) save both integrators' outputs, and their peaks show the same excess as the
sine runs. `PYTHONPATH=. python3 scripts/swing_timing.py FOLDER --model runs/ci/model/CORNER.json`
read each corner's run folder (build output of that CI run, not committed) beside the model without
noise at the same corner, input and cycles 33 to 288.

| Corner | Int2 peak, transistors / model (V) | Ratio | Ratio, 10 ns after each falling edge left out | Int1 ratio, the same | Int2 at the falling edge, differential / common mode |
|---|---|---|---|---|---|
| tt_1p20_27 | 0.326 / 0.302 | 1.080 | 0.947 | 0.931, 0.918 | x1.141, +60.9 mV |
| ss_1p08_m40 | 0.326 / 0.271 | 1.204 | 1.033 | 1.074, 1.048 | x1.133, +49.8 mV |
| ss_1p08_85 | 0.285 / 0.271 | 1.050 | 0.934 | 0.912, 0.910 | x1.124, +59.6 mV |
| ff_1p32_85 | 0.455 / 0.380 | 1.198 | 1.036 | 1.088, 1.085 | x1.130, +69.5 mV |

- Every int2 peak falls 1 ns to 3 ns after a falling clock edge. In the 1.5 ns after each falling
  edge the second OTA's outputs rise by 50 mV to 70 mV in common mode and their difference grows by
  12 % to 14 % of itself (medians over the cycles, 0.5 ns before against 1.5 ns after the edge), and
  the second OTA's loop removes it within about 10 ns. The same jump comes in cycles where the decision
  does not change and the DAC does not step (cycles 100 to 103 at tt_1p20_27), so it is the comparator
  going into reset, which unloads the second OTA's outputs, and not the DAC.
- With the 10 ns after each falling edge left out, the transistors' int2 peak is within 7 % of the
  model's at every corner, and int1 within 9 %. The model has no comparator kickback, so its peak
  misses these few nanoseconds.
- The kick is over long before the next rising edge, where the comparator decides, so it moves the
  swing and the headroom (which headroom_fast reads on the transistors, kick included) and not the
  decisions.

The model now takes the kick from a block run at each corner and mode (storvo/blocks.py, kick_deck):
the second integrator closed and held at 0.25 V differential by a 1 Mohm leak across each C2, loaded
by the clocked comparator and its DAC driver, which does not feed back. The kick is the largest
differential output in the 10 ns after each falling edge over the output just before it, less 1, the
median of three edges. The model then reads the second integrator's peak at each reset as its output
there times one plus the kick. The decisions do not change. With the kick measured on CI run 19's
headers and cells (fast mode: 0.121 at tt_1p20_27, 0.116 at ss_1p08_m40, 0.109 at ss_1p08_85, 0.127
at ff_1p32_85), run by hand on the same +0.6 FS records as above:

| Corner | Int2 peak, transistors / model with the kick (V) | Ratio | Int1 ratio |
|---|---|---|---|
| tt_1p20_27 | 0.326 / 0.339 | 0.964 | 0.931 |
| ss_1p08_m40 | 0.326 / 0.302 | 1.079 | 1.074 |
| ss_1p08_85 | 0.285 / 0.301 | 0.947 | 0.912 |
| ff_1p32_85 | 0.455 / 0.428 | 1.064 | 1.088 |

On sine attempt 4's fast-mode record at ss_1p08_m40, `signoff sim benches/sine.toml model_sine
--corner ss_1p08_m40 --at mode=1 --at record=4096` on the circuits of CI run 19 with the kick
(commit 4f90671; its model.json is runs/sine_model/attempt4_fast_ss_1p08_m40_kick.json)
reads 0.308 V for the second integrator's peak against the transistors' 0.326 V (1.06) and 0.269 V for
the first against 0.275 V (1.02), at the loss budget's offset step, without noise. Sine attempt 3's runs
were on the design before SNDR attempt 1 and were not compared again.

## A 2048-cycle run for the datasheet plot, no figure

For the datasheet's plot of a transistor run beside the model, one shorter run was made at
tt_1p20_27 in fast mode on the benches of commit 7cd8865 (chgtol 1e-12, a Ts/25 step in that trial),
the design of CI run 11, with `signoff sim benches/sine.toml sine --corner tt_1p20_27 --at mode=1
--at record=2048 --at tone=3`. It ran its 2080 cycles to the end in about 75 minutes of CPU, with no
stall, but the bench gave no figure. This record first said that bin 3 was the mistake and that bins 5
to 13 would have served. That was wrong: the measurement (storvo/spectrum.py) takes a tone in bins 5
to 13 of a 2048-cycle record's 16 band bins, but it also needs a harmonic clear in the lower half of
the band, bins 2 to 8, and no tone of 5 or more has one there. A 2048-cycle record therefore gives no
SNDR at any tone; 4096 cycles (tones 5 to 7) or 3072 cycles (tone 5) do. Sine attempt 4 below started
two 2048-cycle runs at bins 5 and 7 on that wrong reading; the model-sine bench on the same settings
stopped at once with "no harmonic of bin 5 lands clear in the lower half of the band", and both
transistor runs were stopped by hand after about 50 minutes of CPU. The plot waits for a 4096-cycle
run at bin 5 that ends (signoff/pending).
