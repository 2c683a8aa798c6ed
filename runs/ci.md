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
