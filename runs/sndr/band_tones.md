# The model's peak SNDR with tones across the band

`PYTHONPATH=. python3 scripts/sndr_band_tones.py runs/ci/model/tt_1p20_27.json runs/ci/model/ss_1p08_m40.json
runs/ci/model/ss_1p08_85.json runs/ci/model/ff_1p32_85.json`, on the block figures that CI run 21 recorded
(commit bca23b2, the same files byte for byte as CI run 22's), with every effect of the loss budget
and noise included. Each column is the peak over -7 dBFS to -1 dBFS in 0.5 dB steps of a 16384-cycle
record after 32 discarded cycles, summed in power over the tones of the set, noise seed 1 unless named.
It took 58 s of one core.

The rows' measurement reads a tone only up to bin 31, because it wants a harmonic in the lower half of
the band. This script reads every set with harmonics counted across the whole band
(`harmonic_reach=1`), which moves noise into the harmonic figure. On bins 5 to 28 it gives the rows'
recorded figures. It was not compared with the rows' measurement on bins 29 to 31.

| Run | Mode | bins 5 to 28 | bins 29 to 31 | bins 32 to 35 | bins 36 to 47 | bin 41, seed 1 | bin 41, seed 2 | bin 41, seed 3 |
|---|---|---|---|---|---|---|---|---|
| tt_1p20_27 | fast | 73.49 | 72.98 | 72.10 | 71.63 | 72.28 | 72.53 | 71.51 |
| tt_1p20_27 | slow | 72.56 | 72.24 | 71.68 | 70.87 | 70.45 | 72.14 | 70.41 |
| ss_1p08_m40 | fast | 72.25 | 71.12 | 70.75 | 70.02 | 68.82 | 70.32 | 69.14 |
| ss_1p08_m40 | slow | 71.54 | 72.02 | 72.09 | 71.42 | 71.96 | 71.66 | 71.90 |
| ss_1p08_85 | fast | 71.97 | 70.60 | 69.75 | 69.34 | 69.10 | 68.19 | 68.17 |
| ss_1p08_85 | slow | 70.77 | 71.16 | 71.41 | 70.54 | 71.54 | 71.58 | 71.29 |
| ff_1p32_85 | fast | 70.98 | 71.07 | 71.59 | 70.28 | 70.99 | 70.73 | 71.38 |
| ff_1p32_85 | slow | 71.07 | 70.75 | 71.34 | 70.39 | 70.41 | 71.39 | 71.23 |

The sets in frequency:

- fast: 2.0 to 10.9 kHz, 11.3 to 12.1 kHz, 12.5 to 13.7 kHz, 14.1 to 18.4 kHz, 16.0 kHz
- slow: 0.5 to 2.7 kHz, 2.8 to 3.0 kHz, 3.1 to 3.4 kHz, 3.5 to 4.6 kHz, 4.0 kHz

- Fast mode falls below 70 dB at ss_1p08_85 from bin 32 (12.5 kHz, a quarter of the band) up, and
  a single tone at bin 41 (16.0 kHz, about a third of the band) reads 68.2 dB to 69.1 dB over three
  noise seeds. At ss_1p08_m40 the same tone reads 68.8 dB and 69.1 dB at two of three seeds.
- Slow mode holds 70 dB with every set at every corner, 70.4 dB at the least.
- A single tone moves by up to 2 dB from seed to seed here (70.4 dB to 72.1 dB at tt_1p20_27 in
  slow mode). The sets were run at seed 1 only.
- The model's own tones (bins 5 to 28) lie below a quarter of the band, so the rows sndr_fast and
  sndr_slow hold for tones of 2 to 11 kHz in fast mode and 0.5 to 2.7 kHz in slow mode.
