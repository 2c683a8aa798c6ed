# Model on the landed design: the SNDR rows miss on noise

`signoff sim signoff/storvo.toml model --corner tt_1p20_27,ss_1p08_85 -j 2` at commit 37051de, the
design of CI run 10 (first OTA from its extracted layout, every other block from its schematic). The
model.json of each corner and the run's values.csv are in baseline/ beside this file.

The model ran 24 tones (bins 5 to 28 of a 16384-cycle record after 32 discarded cycles) at each
amplitude from -7 dBFS to -1 dBFS in 0.5 dB steps, noise seed 1. Each column adds one effect to the
one before it. Noise figures are estimates from .noise, referred to the input, in dBFS of a full-scale
sine: once from the lowest frequency that the SNDR measurement counts (its third bin, 781 Hz fast and
195 Hz slow) and once from 10 Hz.

| Corner | Mode | Ideal (dB) | + gain and bandwidth | + loop delay | + comparator offset | + noise (row) | Peak at (dBFS) | Noise, counted band (dBFS) | Noise from 10 Hz (dBFS) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20_27 | fast | 74.6 | 74.4 | 74.4 | 74.3 | 70.8 | -3.0 | -76.4 | -73.8 |
| tt_1p20_27 | slow | 74.3 | 74.3 | 74.3 | 74.5 | 67.7 | -1.5 | -71.3 | -69.0 |
| ss_1p08_85 | fast | 72.3 | 72.3 | 72.7 | 73.0 | 69.3 | -2.5 | -74.8 | -72.2 |
| ss_1p08_85 | slow | 71.4 | 72.2 | 72.3 | 72.5 | 66.1 | -1.5 | -69.6 | -67.3 |

- Finite gain and bandwidth, the 0.59 ns to 0.90 ns DAC delay and the 5 mV to 7 mV comparator offset
  cost nothing that the measurement resolves. The steps move by up to 0.9 dB either way, which is the
  spread of one sweep when the loop changes slightly.
- Noise costs 3.3 dB to 6.6 dB. By device, the first OTA is 95 % of it in fast mode and 99 % in slow
  mode, nearly all flicker. On the schematic in slow mode at tt_1p20_27, the always-on PMOS quarter
  (1 by 4 um) of each of the eight first-stage inverters gives 7 % to 8 %, the injection inverters'
  PMOS 4.7 % each and the first-stage NMOS about 27 % together. Rin1 and Rdac1 sit at -87.8 dBFS.
- Slow mode is worse because three of the four quarters of every first-stage unit are off there, so
  the flicker of the one left is four times that of the whole unit.
- To clear 70 dB at ss_1p08_85 in slow mode with some margin, the counted noise must fall to about
  -76.5 dBFS, 7 dB under this design's.
