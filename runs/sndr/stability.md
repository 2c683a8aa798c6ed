# Stability of the model's peak SNDR

`PYTHONPATH=. python3 scripts/sndr_stability.py runs/ci/model/tt_1p20_27.json runs/ci/model/ff_1p32_85.json
runs/ci/model/ss_1p08_85.json` at commit 79c95d3: the model with every effect, on the block figures that
CI run 11 recorded, run once with its own 24 tones (bins 5 to 28 of a 16384-cycle record, noise seed 1)
and once with each of five other sets of 24 bins drawn from 5 to 31 (numpy seed 11) and noise seeds 2
to 6.

| Run | Mode | Peak SNDR, model's own tones (dB) | Peak SNDR over five other tone sets and seeds (dB) | Spread (dB) |
|---|---|---|---|---|
| tt_1p20_27 | fast | 72.15 | 72.21, 71.99, 72.33, 72.24, 72.32 | 0.33 |
| tt_1p20_27 | slow | 70.24 | 70.28, 70.44, 70.28, 70.31, 70.26 | 0.20 |
| ff_1p32_85 | fast | 69.78 | 69.66, 69.92, 69.92, 70.15, 69.83 | 0.49 |
| ff_1p32_85 | slow | 68.81 | 69.02, 69.16, 68.86, 68.87, 68.77 | 0.38 |
| ss_1p08_85 | fast | 70.79 | 70.69, 70.37, 70.60, 70.58, 70.61 | 0.42 |
| ss_1p08_85 | slow | 68.74 | 68.83, 68.92, 68.67, 68.82, 68.75 | 0.25 |

The peak moves by 0.5 dB at most over six sets, so the figure is stable to the 0.5 dB that the rows
need. At ff_1p32_85 in fast mode one set reads 70.15 dB against the row's 70 dB and the others 69.66 dB
to 69.92 dB, so that miss lies within the figure's own spread.
