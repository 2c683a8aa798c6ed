# CI records

Each entry is one `bash .ci/run` in a clean clone of main with a copy of the shared folder beside it, an
empty HOME and CI=true, on the 8-core development machine, with nothing else running. Figures of runs 1 to
4 are schematic simulations; from run 5 the first OTA is its extracted layout in every bench that holds
it, and every other block a schematic.

## Run 1: failed

- Commit: "Tests of the dc command's summary, log check and decks".
- Wall time: 501 s, of which signoff's spec check took 491 s.
- pytest: 31 passed. Fault straight_feedforward: caught by ota1_gain.
- Verdict: SIGNOFF FAIL. The dc command failed at ss_1p08_85: the -0.5 full-scale transient stopped with
  "Timestep too small" at 45.6 us, with ngspice naming the node ibias. Every other unmet row was on the
  pending list.
- Rerun by hand from that run's decks: a 1 pF capacitance on the bench's IBIAS source cured the -0.5
  case, but the +0.25 case then stopped the same way at 39.4 us.

## Run 2: failed

- Commit: "Finer transient step and IBIAS source capacitance after a time-step failure at ss_1p08_85".
- Wall time: 752 s, of which signoff's spec check took 743 s.
- pytest: 31 passed. Fault straight_feedforward: caught by ota1_gain.
- Verdict: SIGNOFF FAIL. The dc command failed at ff_1p32_85: the +0.25 full-scale transient stalled with
  "Timestep too small" at 42.6 us, again naming the node ibias, which sat at 0.2632 V and moved by under
  2 uV over the last 10 us. Every other unmet row was on the pending list.
- Rerun by hand from that run's decks: reltol = 5e-5, or a 1e12 ohm node shunt, ran through; a probe of
  the bias lines showed nothing moving at the stall.

## Run 3: passed (SIGNOFF OPEN)

- Commit: "Tighter tolerance for the whole-modulator transients after a second time-step stall".
- Wall time: 747 s, of which signoff's spec check took 737 s. .ci/run exited 0.
- pytest: 31 passed. Fault straight_feedforward: caught by ota1_gain.
- Verdict: SIGNOFF OPEN. 18 of 23 spec items passed; the five that failed (sndr_fast, sndr_slow,
  model_err, ota1_cmrr, vcm_window) are on the pending list.
- dc command, bitstream means at -0.5 / +0.25 / +0.6 of full scale and power at +0.25:
  - tt_1p20_27: -0.5, 0.25, 0.602; 0.409 mW
  - ss_1p08_m40: -0.5, 0.25, 0.594; 0.342 mW
  - ss_1p08_85: -0.5, 0.25, 0.602; 0.347 mW
  - ff_1p32_85: -0.5, 0.25, 0.602; 0.476 mW
- Every figure of the run: runs/ci/values.csv and runs/ci/table.md, copied from build/signoff/storvo/spec.

## Run 4: passed (SIGNOFF OPEN)

- Commit: "Cleaner block diagram; spice include files start with their notes", which changed only comments
  and documents after run 3.
- Wall time: 796 s, of which signoff's spec check took 787 s. .ci/run exited 0.
- pytest: 31 passed. Fault straight_feedforward: caught by ota1_gain.
- Verdict: SIGNOFF OPEN, 18 of 23 spec items passed, the same five on the pending list. Every figure in
  its values.csv equals run 3's.

## Run 5: failed

- Commit: "Whole-modulator transients on KLU at a Ts/50 step with the decision breakpoints; the mismatch
  set moves to make mismatch; crossings and pending brought up to date" (45ebf56).
- Wall time: 2373 s, of which signoff's spec check on storvo took 2268 s. pytest: 122 passed. Our rule
  measurement: 0 violated. signoff/ota1.toml: SIGNOFF PASS. Fault straight_feedforward: caught.
- Verdict: SIGNOFF FAIL. The dc command had not finished after signoff's 30 minutes at any corner, nor
  dc_slow at tt_1p20_27, so dc_mean, power_fast, dc_mean_slow, headroom_fast, headroom_slow and
  dc_mean_slow_corners had no value. The twelve fast-mode and eight slow-mode transients ran at once
  with the block benches, about 20 ngspice processes on 8 cores, and their records were written 30 to
  34 minutes after they started.
- signoff also read each out_of_reach entry of the locked ota1_cmrr row whole as a file name
  ("runs/ota1_cmrr/attempts.md, attempt 1: ...") and reported no such file. The row is on the pending
  list, now with a reason that starts with "tool:". (Later the lock was corrected to name one record per
  attempt, runs/ota1_cmrr/attempt1.md to attempt3.md, which replace attempts.md, and the row's reason no
  longer starts with "tool:".)
- Every block row that ran was met, except ota1_cmrr (29.3 dB, pending). The three dc_slow corners that
  finished gave bitstream means of 0.25, 0.25 and 0.242 and headroom of 0.245 V (ff_1p32_85) to
  0.355 V.
- Fix: slow mode at the corners other than typical moved to `make slow-corners`, since the
  specification asks slow mode at typical only, and the dc benches got a time-out of an hour.

## Run 6: passed (SIGNOFF OPEN), 5 s over the 30-minute aim

- Commit: "Slow mode at the other corners and its headroom move to make slow-corners; dc benches get an
  hour; ota1_cmrr's pending row names the out_of_reach reading" (199dd26).
- Wall time: 1805 s (30 min 5 s), of which signoff's spec check on storvo took 1706 s and its fault
  copy 79 s. .ci/run exited 0. This is 5 s over the issue's 30 minutes on 8 cores; see below.
- pytest: 122 passed. Our rule measurement (layout/rules.py): 0 violated, LU.b 8.7 um against 20 um.
- signoff/ota1.toml: SIGNOFF PASS. DRC clean, LVS matched, 743 fF of wiring, area 14,654 um2, gain of
  the extracted OTA alone 47.4 dB at worst (ff_1p32_85, slow mode) against 46, fault miller_strap caught.
- signoff/storvo.toml: SIGNOFF OPEN, 23 of 27 spec items passed. The four that failed (sndr_fast,
  sndr_slow, model_err, ota1_cmrr) are on the pending list; power_slow_stretch, a stretch row, missed
  (0.238 mW against 0.2) and is listed too. Fault straight_feedforward: caught by ota1_gain.
- Every bench that holds the first OTA simulated its extracted layout ("ota1, extracted by Magic" in
  each bench's cells.spice, and signoff's notes list every other cell as a SPICE netlist). signoff's
  values.csv marks the rows "schematic" because the other cells are.
- dc command, bitstream means at -0.5 / +0.25 / +0.6 of full scale, power at +0.25 and headroom at +0.6:
  - tt_1p20_27: -0.5, 0.25, 0.602; 0.449 mW; 0.349 V
  - ss_1p08_m40: -0.5, 0.25, 0.586; 0.375 mW; 0.328 V
  - ss_1p08_85: -0.5, 0.25, 0.602; 0.380 mW; 0.300 V
  - ff_1p32_85: -0.492, 0.25, 0.594; 0.522 mW; 0.235 V
- dc_slow at tt_1p20_27: 0.242 at +0.25 and 0.602 at +0.6, 0.238 mW, headroom 0.345 V.
- Every figure of the run: runs/ci/values.csv and runs/ci/table.md, copied from build/signoff/storvo/spec.
- The whole-modulator transients are the critical path: they started about four minutes into the run and
  their records were written 22 to 24 minutes later, with 14 transients beside the block benches.
  The next saving would be the -0.5 FS runs, which only the model_err row will read; they stay because
  the specification asks model_err at every corner.


## Run 7: passed (SIGNOFF OPEN)

- Commit: "Record of the transient timing runs; design notes say which of them kept the same time points;
  stale cost comments mended" (44df29a), which changed only documents, comments and run records after
  run 6.
- Wall time: 1603 s (26 min 43 s), of which signoff's spec check on storvo took 1507 s and its fault copy
  76 s. .ci/run exited 0.
- signoff/ota1.toml: SIGNOFF PASS (DRC 5 s, LVS 1 s, extraction 1 s, spec 5 s, fault 2 s).
- signoff/storvo.toml: SIGNOFF OPEN, the same 23 of 27 spec items passed as in run 6, the same four on
  the pending list. Fault straight_feedforward: caught by ota1_gain.
- Its values.csv and table.md equal run 6's byte for byte (compared with diff), so runs/ci/ stands as it
  is.
- Wall time of each whole-modulator bench folder in this run, from its first to its last file: dc at the
  four corners 1245 s to 1283 s, dc_slow 1278 s; beside them the eight startup runs took 159 s to 223 s
  each and the twenty cmp_offset samples 49 s to 55 s each.
- Runs 6 and 7 ran the same benches with the same figures and differ by 202 s in wall time. The issue
  tracker's landing entry after run 7 reads "CI passed in 1519 s"; its log is not on this machine, so it
  is not counted here as a record.

## Run 8: passed (SIGNOFF OPEN), 176 s over the 30-minute aim

- Commit: "CI run 7 recorded" (a8287ab), whose design is that of "Twin retiming flip-flops and DAC
  driver chains after a second harmonic in fast-mode sine runs" (1d1a4fd): two flip-flops and twin DAC
  chains, the lqb hold pull-up that tips the latch at power-up, the dac_skew bench and row, and the
  second decision breakpoint source in every whole-modulator bench.
- Wall time: 1976 s (32 min 56 s), of which signoff's spec check on storvo took 1864 s and its fault copy
  80 s. .ci/run exited 0. Nothing else ran on the machine.
- pytest: 124 passed. Our rule measurement: 0 violated. signoff/ota1.toml: SIGNOFF PASS.
- signoff/storvo.toml: SIGNOFF OPEN, 24 of 28 spec items passed; the four that failed (sndr_fast,
  sndr_slow, model_err, ota1_cmrr) are on the pending list, and power_slow_stretch missed (0.238 mW)
  and is listed. Fault straight_feedforward: caught by ota1_gain.
- dc command, bitstream means at -0.5 / +0.25 / +0.6 of full scale, power at +0.25 and headroom at +0.6:
  - tt_1p20_27: -0.5, 0.25, 0.602; 0.450 mW; 0.352 V
  - ss_1p08_m40: -0.5, 0.25, 0.602; 0.376 mW; 0.331 V
  - ss_1p08_85: -0.5, 0.25, 0.602; 0.381 mW; 0.295 V
  - ff_1p32_85: -0.5, 0.258, 0.594; 0.523 mW; 0.314 V
- dc_slow at tt_1p20_27: 0.242 at +0.25 and 0.602 at +0.6, 0.238 mW, headroom 0.337 V.
- The new row dac_skew: 0.2 ps to 1.8 ps over the corners and VCM extremes.
- Every figure of the run: runs/ci/values.csv and runs/ci/table.md, copied from build/signoff/storvo/spec.
- The whole-modulator transients ran about 24 minutes each against about 21 in run 7, and they are the
  critical path. Which of the changes costs the time was not measured: the second breakpoint source
  added 3 % of time points in a 64-cycle run (runs/transient_cost.md, e11), and the comparator and DAC
  driver went from 63 to 87 transistors, with faster edges.

## Run 9: passed (SIGNOFF OPEN), 149 s over the 30-minute aim

- Commit: "Review row DT4 names the known-answer test of the skew measure" (0aa29a4). Against run 8
  it carries the four breakpoint sources of L4 attempt 5 (about 5 % more CPU in every whole-modulator
  transient), the comparator benches on one shared fixture (cmp_offset now with the 278 kohm Rdac2),
  cmp_supply read at the two VCM extremes, and three things out of CI: slow mode's +0.6 FS run
  (headroom_slow, now in `make slow-corners`), the second OTA's offset (`make mismatch`) and
  cmp_tran's run at the default VCM.
- Wall time: 1949 s (32 min 29 s), of which signoff's spec check on storvo took 1840 s and its fault
  copy 87 s. .ci/run exited 0. Nothing else ran on the machine.
- pytest: 127 passed. Our rule measurement: 0 violated. signoff/ota1.toml: SIGNOFF PASS.
- signoff/storvo.toml: SIGNOFF OPEN, 23 of 27 spec items passed; the four that failed (sndr_fast,
  sndr_slow, model_err, ota1_cmrr) are on the pending list, and power_slow_stretch missed (0.238 mW)
  and is listed. Fault straight_feedforward: caught by ota1_gain.
- Every figure that both runs have equals run 8's, except headroom_fast, which moved by at most
  0.15 mV, and one comparator offset sample, by 0.03 uV. dc command at every corner: the same means,
  power and headroom as run 8 to the digits given there. cmp_supply reads 1.86 uA to 3.79 uA over the
  corners and VCM extremes (3.79 uA at ff_1p32_85, VCM 0.6 V).
- Every figure of the run: runs/ci/values.csv and runs/ci/table.md, copied from build/signoff/storvo/spec.
- Timing: the eight start-up runs took the first five minutes on all eight cores (202 s to 285 s each),
  and the thirteen whole-modulator transients then ran from about 280 s to 1780 s to 1860 s, with
  every core busy until the last few minutes. The load fell by about 900 core-seconds against run 8
  and the breakpoints added about 500, so the run is 27 s shorter.

## CI time

The 30-minute aim was met by runs 6 and 7 and missed by runs 8 and 9. What was tried, in order:

1. Run 5 timed out with the twenty transients of both modes at every corner. Slow mode at the other
   corners and the whole-modulator mismatch set moved to make targets, KLU replaced the sparse solver,
   and the maximum step went from Ts/100 to Ts/50 (design notes, CI time): runs 6 and 7, 1805 s and
   1603 s.
2. After run 8 (1976 s, the twin flip-flops and DAC chains), solver settings (runs/transient_cost.md,
   e12 to e17): reltol 1e-4 stopped in the supply ramp, a longer maximum step saved 4 % at most,
   itl4, trtol and bypass did not help, and fewer transistors in the second OTA saved nothing.
3. Run 9: three things that the specification does not ask at every corner left CI (above), about
   900 core-seconds, while L4 attempt 5 added about 500. 1949 s.

Every core is busy from the first minute to the last few, so the time follows the CPU that the benches
need, about 14,500 core-seconds, of which the thirteen 288-cycle transients and the eight start-up
runs are about 85 %. The specification asks all of them at every corner. What is left is the cost of
each transient, which sits in Newton iterations at the comparator's and flip-flops' edges.

## Run 10: passed (SIGNOFF OPEN), 105 s over the 30-minute aim

- Commit: "Breakpoint comments say where the falling-edge points are" (3b7b887), which after run 9
  changed only documents, run records, signoff/pending text, an outside-CI script and comments.
- Wall time: 1905 s (31 min 45 s), of which signoff's spec check on storvo took 1791 s and its fault
  copy 87 s. .ci/run exited 0. Nothing else ran on the machine.
- pytest: 127 passed. Our rule measurement: 0 violated. signoff/ota1.toml: SIGNOFF PASS.
  signoff/storvo.toml: SIGNOFF OPEN, 23 of 27 spec items passed, the same four failures on the pending
  list as run 9. Fault straight_feedforward: caught by ota1_gain.
- Its values.csv equals run 9's line for line (compared with diff after sorting), so runs/ci/ stands.
- The same benches took 44 s less than in run 9, which is the spread between runs of one commit.

## Run 11: failed (SIGNOFF FAIL), the error model's first CI

- Commit 0067346 ("Pending list: model, its fault and model_err built; ..."), with the error model and
  its bench, model_err in the dc command, the bank-polarity fault, SNDR attempt 1 (the first OTA's
  PMOS loads at 2/16 um, layout redrawn), the 48-cycle start-up bench, and signoff/storvo.toml listing
  the whole-modulator benches and the model first. Clean clone, empty HOME, CI=true. The transistor
  sine rerun of runs/sine.md (one ngspice process) and, for the last 15 minutes, eight start-up runs
  and four start-up trial decks shared the machine.
- Wall time: 4961 s (82 min 41 s). CPU printed by .ci/run's `times`: 537 min 43 s user and 2 min 1 s
  system for everything that the run waited for, about 32,400 core-seconds.
- pytest: 253 passed. Our rule measurement: 0 violated. signoff/ota1.toml: SIGNOFF PASS (area
  20,484 um2, DRC clean, LVS matched, miller_strap caught).
- signoff/storvo.toml: SIGNOFF FAIL, for two reasons.
  - The start-up bench stopped with a time step too small 0.51 us into the supply ramp at ss_1p08_85 in
    slow mode, so spec was an ERROR. The seven other start-up runs and every other run ended. The
    start-up deck now holds the step small through the ramp (design notes, error model). At the next
    commit the eight start-up runs read 2 to 18 cycles (`signoff sim signoff/storvo.toml startup
    --corner tt_1p20_27,ss_1p08_m40,ss_1p08_85,ff_1p32_85`, worst 18 at ff_1p32_85 in fast mode).
  - Fault bank_polarity: signoff judges a fault only on a row that passes without it, and sndr_fast
    misses at ff_1p32_85, so the fault stands in signoff/pending. Its copy read 59.1 dB to 61.8 dB.
- Otherwise 23 of 27 spec items passed. sndr_fast (69.8 dB at ff_1p32_85), sndr_slow (68.7 dB at
  ss_1p08_85) and ota1_cmrr are listed, and power_slow_stretch (0.236 mW) missed its stretch.
  model_err read 0 to 0.0078.
- Every figure of the run was in runs/ci/ (values.csv, table.md, model/) until run 12's replaced it
  (git history keeps it).
- Time. signoff started the model and the start-up runs first, so three of the four dc commands began
  about 15 minutes into the run. Each 288-cycle transient then took 35 to 40 minutes of CPU beside
  about 14 other processes. The model bench, the model inside each dc command and the fault copy
  together are about 3,600 core-seconds. What makes each transient dearer than in run 10 was not
  measured.

## Run 12: passed (SIGNOFF OPEN), the charge tolerance

- Commit 7cd8865 ("Whole-modulator benches at chgtol 1e-12, ..."), the design of CI run 11 with the
  whole-modulator benches at chgtol 1e-12 C and the mended ramp grid, one BLAS thread a model process
  and 90-minute dc time-outs. Clean clone, empty HOME, CI=true. The machine was shared throughout: a
  helper's SNDR attempt 3 runs (up to three ngspice processes, one 288-cycle dc command among them),
  a 2048-cycle transistor sine run, and for the last 20 minutes eight start-up runs and the model at
  four corners, so about 20 processes shared the 8 cores in the middle of the run.
- Wall time: 3580 s. CPU printed by .ci/run's `times`: 301 min 53 s user and 1 min 22 s system, about
  18,200 core-seconds, against about 30,300 in the landing CI of commit ba013fa.
- pytest: 256 passed. signoff/ota1.toml: SIGNOFF PASS. signoff/storvo.toml: SIGNOFF OPEN, 24 of 27
  spec items passed; sndr_fast, sndr_slow and ota1_cmrr failed and were listed, and the
  bank-polarity fault was listed while sndr_fast missed.
- Against run 11 (values.csv compared with diff after sorting) only the whole-modulator figures moved:
  dc_mean at ss_1p08_85 and ff_1p32_85 from 0.242 to 0.25, model_err between 0 and 0.0078 at two
  corners each way, power_fast by 0.003 %, and headroom_fast by 0.6 mV to 3 mV except at ff_1p32_85,
  where it read 0.262 V against 0.315 V (design notes, CI time). Start-up read 2 to 18 cycles, as
  the rerun after run 11 did. The model's figures were equal.
- The 288-cycle transients took 11 to 14 minutes of CPU each under that load. Every figure of the run
  is in runs/ci/values.csv and runs/ci/table.md, and each corner's model.json in runs/ci/model/,
  copied from build/signoff/storvo/spec. The model's figures equal run 11's exactly.

## Run 13: failed (SIGNOFF FAIL), SNDR attempt 3

- Commit 4abbdb6, CI run 12's benches with SNDR attempt 3 merged (runs/sndr/attempt3.md). Clean clone,
  empty HOME, CI=true. One 2048-cycle sine run shared the machine.
- Wall time: 2712 s. CPU printed by .ci/run's `times`: 307 min 2 s user and 1 min 25 s system, about
  18,500 core-seconds.
- pytest: 256 passed. signoff/ota1.toml: SIGNOFF PASS. signoff/storvo.toml: SIGNOFF FAIL, 21 of 27
  spec items passed. sndr_fast (70.9 dB at worst, ff_1p32_85) and sndr_slow (70.8 dB, ss_1p08_85)
  passed, and the bank-polarity fault was caught. Two of the three dc transients at ff_1p32_85
  stopped with a time step too small, so that corner gave no dc_mean, model_err or headroom_fast, and
  the second OTA's AC bench lost its operating point at ss_1p08_m40 in fast mode, so ota2_gain and
  ota2_cm_pm had no figure there. ota1_cmrr read 30.5 dB at worst and was listed.
- Attempt 3 was taken out again (design notes, error model). A run 14 of the same design with the
  second OTA bench mended was to be stopped at once, because the dc stalls had no cure. The first kill
  missed its processes, so it ran for 34 minutes beside run 15 and was then stopped during its dc
  transients. It gave no verdict.

## Run 15: passed (SIGNOFF OPEN), attempt 3 taken out

- Commit 0f75e0c, whose circuits, layout and benches equal commit 7cd8865's (CI run 12). Clean clone,
  empty HOME, CI=true. For its first 34 minutes run 14 shared the machine (run 13 above).
- Wall time: 3612 s. CPU printed by .ci/run's `times`: 305 min 37 s user and 1 min 24 s system, about
  18,400 core-seconds.
- pytest: 256 passed. signoff/ota1.toml: SIGNOFF PASS. signoff/storvo.toml: SIGNOFF OPEN, 24 of 27
  spec items passed; sndr_fast, sndr_slow and ota1_cmrr failed and are listed, and the bank-polarity
  fault is listed while sndr_fast misses. .ci/run exited 0.
- Its values.csv equals run 12's line for line (compared with diff after sorting), so runs/ci/ stands.

## Run 16: passed (SIGNOFF OPEN), attempt 3 again with the wire loads

- Commit 396383f: SNDR attempt 3's sizes, layout and benches back (runs/sndr/attempt3.md), a 2 fF wire
  load on every comparator and DAC-driver net that had none (design review M4), and the pending list
  without the SNDR rows and the bank-polarity fault. Clean clone with the specification's folder copied
  beside it, empty HOME, CI=true. The machine was shared throughout: two 4096-cycle sine runs (one
  core each), for the first half hour the hand-made stall and timing decks of runs/transient_cost.md
  and the design notes (up to four more ngspice processes), and the model at two corners for five
  minutes.
- Wall time: 3681 s. CPU printed by .ci/run's `times`: 310 min 23 s user and 1 min 26 s system, about
  18,700 core-seconds.
- pytest: 256 passed. signoff/ota1.toml: SIGNOFF PASS (area 31,629 um2). signoff/storvo.toml: SIGNOFF
  OPEN, 26 of 27 spec items passed; ota1_cmrr (30.5 dB at worst) failed and is listed as out of reach.
  Both faults were caught, the bank-polarity fault among them. The lock check ran against the copied
  folder and passed. .ci/run exited 0.
- sndr_fast read 70.7 dB at worst (ff_1p32_85) and sndr_slow 70.8 dB (ss_1p08_85). All twelve 288-cycle
  fast-mode dc transients and the slow-mode one ran to the end, and so did the eight start-ups (3 to
  18 cycles).
- The spec stage took 3350 s of wall time. Every figure of the run is in runs/ci/values.csv and
  runs/ci/table.md, and each corner's model.json in runs/ci/model/, copied from
  build/signoff/storvo/spec.

## Run 17: passed (SIGNOFF OPEN), the same circuits with the records

- Commit cb53f60: run 16's circuits and benches with the wire-load test (tests/test_wire_loads.py) and
  the records of run 16. Clean clone with the specification's folder copied beside it, empty HOME,
  CI=true. The machine was shared throughout with three sine runs (one core each), and for its first
  minutes with `make dc` (three ngspice processes) and the timing run o1.
- Wall time: 4181 s. CPU printed by .ci/run's `times`, and by /usr/bin/time around it: 20,208 s user
  and 93 s system, about 20,300 core-seconds.
- pytest: 261 passed. signoff/ota1.toml: SIGNOFF PASS. signoff/storvo.toml: SIGNOFF OPEN, 26 of 27
  spec items passed; ota1_cmrr failed and is listed as out of reach. Both faults were caught, and the
  lock check passed against the copied folder. .ci/run exited 0.
- Its values.csv equals run 16's line for line (compared with diff after sorting), so runs/ci/
  stands. Every whole-modulator transient ran to its end again.

## Run 18: passed (SIGNOFF OPEN), alone on the machine

- Commit c4bafb6: run 17's circuits and benches, with the records, design notes and pending list of the
  sine attempt 4 and ramp-grid trials. Clean clone with the specification's folder copied beside it,
  empty HOME, CI=true. Nothing else ran on the machine.
- Wall time: 2830 s. CPU printed by .ci/run's `times`: 341 min 30 s user and 1 min 30 s system, about
  20,600 core-seconds.
- pytest: 261 passed. signoff/ota1.toml: SIGNOFF PASS. signoff/storvo.toml: SIGNOFF OPEN, 26 of 27
  spec items passed; ota1_cmrr failed and is listed as out of reach. Both faults were caught, and the
  lock check passed against the copied folder. .ci/run exited 0.
- Its values.csv equals run 16's line for line (compared with diff after sorting), so runs/ci/ stands.
- Alone on the machine the run took 1,350 s less wall time than run 17 and about 300 core-seconds more,
  so the CPU that the benches need does not fall when the machine is idle. At about 20,600
  core-seconds a 2-core machine needs close to three hours.

## Run 19: passed (SIGNOFF OPEN), the cost changes

- Commit 4494c0d: run 18's circuits and layout, with the seeded operating points of the first OTA's AC
  benches, the comparator offset search, and the looser first try of the dc and start-up runs (items 9
  to 12 below). Clean clone with the specification's folder copied beside it, empty HOME, CI=true.
  Four hand-run ngspice trials and two sine runs of mine shared the machine at nice 19 and got almost
  no CPU while it ran.
- Wall time: 1851 s, 51 s over the 30 minutes. CPU printed by .ci/run's `times`: 217 min 31 s user
  and 1 min 1 s system, about 13,110 core-seconds, against about 20,600 in run 18.
- pytest: 278 passed. signoff/ota1.toml: SIGNOFF PASS. signoff/storvo.toml: SIGNOFF OPEN, 26 of 27
  spec items passed; ota1_cmrr failed and is listed as out of reach. Both faults were caught (154 s),
  and the lock check passed. .ci/run exited 0.
- No dc, dc_slow or start-up run stalled (every retried figure 0). The one stall of the run was the
  model's offset search for sample 2 at ss_1p08_85, which its retry at reltol 2e-5 ran to the end, as
  in the offset search's trial.
- Figures that moved against run 18: sndr_fast 70.98 dB at worst (ff_1p32_85, was 70.72 dB) and
  sndr_slow 70.77 dB (ss_1p08_85, was 70.83 dB), from the offsets that the search reads (worst of three
  4.1 mV and 5.6 mV, the ramp's 4 mV and 6 mV); headroom_fast 0.269 V at worst (was 0.264 V); model_err
  0.0078 at typical and 0 at ss_1p08_85 (was 0 and 0.0078), 0.0156 at worst as before; power_fast
  0.676517 mW (was 0.676567 mW); power_slow_stretch 0.371047 mW (was 0.371056 mW); start-up at
  ff_1p32_85 in fast mode 16 cycles (was 15); the comparator offsets of the bench within 0.4 mV of the
  ramp's. The first OTA's gains moved by 0.00001 dB at most and ota1_cmrr by 0.0005 dB, and every other
  figure equals run 18's. runs/ci/ now holds this run's values.csv, table.md and model runs.

## Run 20: passed (SIGNOFF OPEN), on two cores

- Commit 4494c0d, run 19's, in a clean clone with the specification's folder copied beside it, empty
  HOME, CI=true, and the whole of `.ci/run` bound to two of the 8 cores with `taskset -c 0,1`, so that
  signoff ran two jobs at a time (it takes its job count from the cores it may use, as a trial with
  the comparator offset bench showed). My own hand-run trials and sine runs were moved to the other
  six cores and did not share these two.
- Wall time: 6830 s (114 min). CPU printed by .ci/run's `times`: 216 min 59 s user and 1 min 6 s
  system, about 13,090 core-seconds, as in run 19. signoff's spec check took 6138 s and its fault
  copies 615 s.
- pytest: 278 passed. signoff/ota1.toml: SIGNOFF PASS. signoff/storvo.toml: SIGNOFF OPEN, 26 of 27
  spec items passed; ota1_cmrr failed and is listed as out of reach. Both faults were caught, and the
  lock check passed. .ci/run exited 0. No dc, dc_slow or start-up run stalled.
- Its values.csv equals run 19's line for line (compared with diff after sorting).
- Every time-out held: the dc commands ran two at a time and took 30 to 37 minutes each, against their
  90, and dc_slow 14 minutes. The run is within the two hours that a 2-core machine gives a landing, and 14 minutes over
  the 100 minutes that design review M5 sets.

## Run 21: passed (SIGNOFF OPEN), the final commit of the cost and swing work

- Commit bca23b2: run 19's circuits and layout with the Ts/10 first try of the whole-modulator runs,
  the 40-cycle start-up bench and the model's reset kick. Clean clone with the specification's folder
  copied beside it, empty HOME, CI=true, alone on the machine.
- Wall time: 2135 s, 335 s over the 30 minutes. CPU printed by .ci/run's `times`: 254 min 44 s user
  and 1 min 13 s system, about 15,360 core-seconds, 2,270 more than run 19. signoff's spec check took
  1850 s (run 19: 1599 s) and its fault copies 194 s (154 s). The dc commands took 24 to 25 minutes
  each against run 19's 21 to 22, although their transients took about 9 % fewer time points (30,060
  to 30,600 against 32,840 to 33,460). Run alone afterwards, run 21's +0.25 FS deck at typical took
  551 s of CPU against run 19's 608 s (runs/transient_cost.md), so the Ts/10 step is not the cause,
  and the cause was not found.
- pytest: 288 passed. signoff/ota1.toml: SIGNOFF PASS. signoff/storvo.toml: SIGNOFF OPEN, 26 of 27
  spec items passed; ota1_cmrr failed and is listed as out of reach. Both faults were caught, and the
  lock check passed. .ci/run exited 0.
- The slow-mode start-up run at ss_1p08_85 stopped with a time step too small at 10.07 us at the looser
  settings and ran to its end on the retry at the testbench's own (retried = 1). No dc or dc_slow run
  stalled.
- Figures that moved against run 19: start-up 17 cycles at tt_1p20_27 and 14 at ss_1p08_m40 in fast
  mode (18 and 17), model_err 0 at typical (0.0078), power_fast 0.676528 mW (0.676517 mW), and
  headroom_fast by 0.6 mV at most (0.2686 V at worst). Every SNDR figure and every block figure
  equals run 19's. runs/ci/ now holds this run's values.csv, table.md and model runs, whose model
  runs add the reset kick (0.109 to 0.127 in fast mode).

## Run 22: passed (SIGNOFF OPEN), the second OTA's common-mode bench matched to ota2

- Commit d4209f7: run 21's circuits and layout, with benches/ota2_ac.sp's copy of the averaging
  network given ota2's own 7 um by 7 um capacitors, and the SNDR measurement's harmonic_reach option.
  Clean clone with the specification's folder copied beside it, empty HOME, CI=true, alone on the
  machine (8 cores, AMD EPYC).
- Wall time: 769 s. CPU printed by .ci/run's `times`: 90 min 38 s user and 34 s system, about 5,470
  core-seconds. signoff's spec check took 648 s (run 21: 1850 s) and its fault copies 83 s (194 s).
  The dc deck at +0.25 FS and typical took 30,521 time points, as in run 21, so this machine ran the
  same transients for about a third of run 21's CPU.
- pytest: 291 passed. signoff/ota1.toml: SIGNOFF PASS. signoff/storvo.toml: SIGNOFF OPEN, 25 of 27
  spec items passed; ota1_cmrr failed and is listed as out of reach, and ota2_cm_pm failed (36.7 deg
  at ff_1p32_85 in slow mode) and is listed. Both faults were caught, and the lock check passed.
  .ci/run exited 0.
- The slow-mode start-up run at ss_1p08_85 stalled at the looser settings and ran to its end on the
  retry (retried = 1), as in run 21. No dc or dc_slow run stalled.
- Every figure but ota2_cm_pm equals run 21's (values.csv compared with diff after sorting), and the
  model's four model.json files equal run 21's byte for byte. ota2_cm_pm reads 67.6 deg fast and
  48.9 deg slow at tt_1p20_27, and 36.7 deg at worst, at ff_1p32_85 in slow mode. runs/ci/ now holds
  this run's values.csv and table.md; its model runs are run 21's files.

## Run 23: passed (SIGNOFF OPEN), after the final review

- Commit e8cd7fa: run 22's circuits, layout and benches, with the harmonic reach's default held once
  in storvo/spectrum.py. Clean clone, as run 22, alone on the same machine.
- Wall time: 812 s. CPU printed by .ci/run's `times`: 95 min 54 s user and 35 s system, about 5,790
  core-seconds.
- pytest: 291 passed. signoff/ota1.toml: SIGNOFF PASS. signoff/storvo.toml: SIGNOFF OPEN with
  ota1_cmrr and ota2_cm_pm failed and listed, as in run 22. .ci/run exited 0. Its values.csv equals
  run 22's (compared with diff after sorting).

## CI time after the model

4. The start-up bench runs 48 cycles instead of 80 (the row reads at most 32, and settle_cycles keeps
   an 8-cycle tail). On the landed design it read the same cycles within 3 (runs above), about 700
   core-seconds less.
5. The model's DAC delay deck runs at a 200 ps step instead of the skew bench's 50 ps (12 s against
   26 s), and it takes three comparator offset samples, not five.

Run 11 is far over both aims: 4961 s against 30 minutes on 8 cores, and about 32,400 core-seconds
against the 12,000 that two cores allow in 100 minutes. It stays in signoff/pending (ci_time).

6. The landing CI after run 11 (commit ba013fa, on the landing machine, whose log the issue tracker
   keeps) took 4084 s and 505 minutes of user CPU, about 30,300 core-seconds. Timing runs then showed
   that the charge tolerance set the step at every edge (runs/transient_cost.md). The whole-modulator
   benches now run at chgtol 1e-12 C, which took a 64-cycle run from 84,000 to 35,000 Newton
   iterations, with the dc figures as before (design notes, CI time).
7. The model processes run numpy's BLAS on one thread, about a third less CPU for the loop.
8. The dc and dc_slow time-outs are 90 minutes, so that they hold on a 2-core machine where two dc
   commands share the cores.
9. CPU by bench, from `signoff sim signoff/storvo.toml BENCH --corner CORNER` in checkouts of commit
   cbd8bb6 (before) and of the commits that changed each bench (after), user plus system seconds from
   /usr/bin/time (user seconds alone where marked). The runs shared the 8 cores with five to fifteen
   other ngspice processes, so each figure is good to about 30 %.

   | Bench, corner | Runs | Before | After | What changed |
   |---|---|---|---|---|
   | dc, tt_1p20_27 | 3 transients, the model's block runs | | 2,012 s | looser first try (item 10) |
   | dc, ss_1p08_m40 | the same | | 2,028 s | the same, no level stalled |
   | model, tt_1p20_27 | block runs, loop | 249 s | 113 s | offset search (item 11) |
   | model, ff_1p32_85 | the same | | 101 s | the same |
   | startup, tt_1p20_27 | 2 transients | 394 s | 245 s | looser first try, as a command |
   | cmp_offset, tt_1p20_27 | 20 samples | 1,725 s | 189 s user | offset search |
   | ota1_cmrr, tt_1p20_27 | 40 samples | 557 s | 103 s user | seeded operating point (item 12) |
   | ota1_ac, tt_1p20_27 | 2 | 223 s | 26 s user | seeded operating point |
   | ota2_ac, tt_1p20_27 | 2 | 9 s | | |
   | pytest | 261 tests, then 278 | 46 s | 36 s | |

   The dc bench was not timed before the change. Ten hand-run 288-cycle transients of CI run 17's
   decks took 713 s to 857 s of CPU each at nice 19 (runs/transient_cost.md, ramp grid trial), so
   its three transients came to about 2,100 s to 2,600 s before the model's block runs.
10. The dc command runs each level first at reltol 1e-4, trtol 10 and a Ts/25 step, 18 % fewer Newton
    iterations in a 64-cycle timing run, and a level that stops with a time step too small runs
    again from the start at benches/modulator.inc's settings (design notes, CI time). The start-up
    bench became a command that does the same. After CI run 19 the first try's step went to Ts/10
    (22 % fewer iterations in the timing run, about 9 % fewer points than Ts/25 in the dc runs at
    ff_1p32_85 and in dc_slow), and the start-up bench to 40 cycles, the row's 32 and the 8-cycle
    tail, about 16 % fewer points (17 and 5 cycles at tt_1p20_27, 16 and 3 at ff_1p32_85).
11. The comparator offset is found by a successive-approximation search in 8.4 cycles instead of a
    ramp of 81.5 (the bench) or 49.5 cycles (the model's decks), with every reading within 0.4 mV of
    the ramp's (runs/transient_cost.md).
12. The first OTA's AC and CMRR benches seed their outputs near VCM, which skips the dynamic gmin
    stepping that took most of their CPU, with the same figures.
