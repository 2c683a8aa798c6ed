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

Attempt 2 runs with the KLU settings, at about half the cost.
