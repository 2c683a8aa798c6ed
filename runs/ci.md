# CI records

Each entry is one `bash .ci/run` in a clean clone of main with a copy of the shared folder beside it, an
empty HOME and CI=true, on the 8-core development machine. Figures are schematic simulations.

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
