# Attempt 3: three replica quarters in each first-stage unit

After attempt 1 the first-stage NMOS carried about two thirds of the in-band noise in slow mode, and in
fast mode at ff_1p32_85 the first OTA's response cost 1.9 dB against the ideal loop. This attempt puts
three VCM-replica quarters in parallel in each of the eight differential-path units, triples the Miller
capacitor to hold the common-mode margin, doubles the output stage and quadruples the VBP1 master. It
was done in two cuts. The first cut (commit 57620d4) met both SNDR rows on the schematic but missed
int1_pm and fast-mode start-up, and was not drawn. The second cut mends both and draws the OTA again.
It was merged, then taken out after CI run 13 (Outcome). Each figure below says whether it is from the
schematic or the extracted layout.

## Where the fast-mode loss sits

We reran the loop on CI run 11's recorded ff_1p32_85 corner (runs/ci/model/ff_1p32_85.json, first OTA
extracted) with one figure of the first OTA's fit changed at a time, through `model.recorded_corner` and
`model.sweep` with the model's own tones, amplitudes and record. The table gives the peak SNDR in fast
mode with gain and bandwidth, before noise.

| First OTA fit | Peak SNDR |
|---|---|
| Ideal OTAs | 73.13 dB |
| As recorded (448, poles 37 kHz and 5.2 MHz, zero at -45 MHz) | 71.17 dB |
| Second pole twice as high | 71.63 dB |
| Second pole four times as high | 71.55 dB |
| No zero | 71.25 dB |
| One pole at the same gain-bandwidth (16.7 MHz) | 71.96 dB |
| Gain-bandwidth 1.5 times higher | 71.90 dB |
| Gain-bandwidth 0.7 times as high | 70.29 dB |
| Twice the gain at the same gain-bandwidth | 71.69 dB |

The zero costs nothing and the second pole about 0.4 dB. Even a one-pole OTA at the recorded
gain-bandwidth loses 1.2 dB at this corner, where the loop is fastest (loop scale 1.04). The same runs
on the noise put ss_1p08_85 in slow mode at 70.3 dB with half the first integrator's noise power and at
70.8 dB with 0.35 of it, so slow mode needs 3 dB to 4.5 dB less noise.

## Noise by device

Device shares of the in-band noise from the model's own .noise raw files (baseline run below), over
the band that the SNDR measurement counts:

| Devices | ss_1p08_85 slow | ss_1p08_85 fast |
|---|---|---|
| NMOS of main, replica, diode and cross units (8) | 65 % | 47 % |
| PMOS of the same units | 19 % | 23 % |
| Injection inverters, NMOS and PMOS | 12 % | 10 % |
| Rin1 and Rdac1 | 2 % | 19 % |

Each of the eight units reaches the differential output with the same weight, since the replica and
diode set YP to minus the input and the cross unit turns it back into a current. Growing the main
units alone therefore cannot cut the noise by more than a quarter. The sense and common-mode diode
units add nothing that the device sum resolves, because their noise is common mode.

## Candidates of the first cut

Screening runs: the signoff decks of the baseline run (ota1_ac, int1_loop, bias_dc) rerun by ngspice
with the candidate's ota1 subcircuit put into the run's cells file, and the model's own block
functions (`blocks.amplifier` for both OTAs and `noise.noise_spectra`) run on that file, with the
baseline run's passives, DAC timing and comparator offset, through `model.sweep`. These scripts were
not committed. Fast mode first, then slow, worst of tt_1p20_27, ss_1p08_m40, ss_1p08_85 and
ff_1p32_85 for the first four candidates and of tt_1p20_27 and ff_1p32_85 for the rest.

| Candidate | Change | ota1_cm_pm, worst | int1_pm, worst | sndr_fast at ff_1p32_85 | sndr_slow at ss_1p08_85 |
|---|---|---|---|---|---|
| Baseline | | 52.4 deg (ff slow) | 60.5 deg (ff fast) | 69.72 dB | 68.81 dB |
| A1 | 20 output inverters a side | 52.4 deg | 67.1 deg | 70.04 dB | 68.77 dB |
| A2 | Cc 15 by 15 um (0.34 pF) | 29.0 deg | 46.9 deg | not run | not run |
| A3 | output current doubled by the VBPO1 master | not run | not run | not run | not run |
| B1 | units doubled (NMOS 1/6, PMOS 4/16), sense and diode kept | 6.0 deg | 40.3 deg | 70.76 dB | 70.21 dB |
| B2 | as B1 with NMOS 1.4/8.4 um | -54 deg | 28.5 deg | not run | not run |
| C1 | B1 with Cc 25 by 25 um | 61.2 deg | 67.2 deg | not run | not run |
| C2 | C1 with 20 output inverters | 60.5 deg | 75.0 deg | 70.78 dB | 70.26 dB |
| C3 | C2 with Cc 22 by 22 um | 44.5 deg | 67.0 deg | not run | not run |
| C5 | C2 with Cc 24 by 24 um | 56.4 deg | 73.8 deg | not run | not run |
| D1 | units tripled (NMOS 1.5/6, PMOS 6/16), Cc 31 by 31 um, 20 output inverters | 64.1 deg | 78.2 deg | 70.90 dB | 70.69 dB |
| D2 | D1 with Cc 27 by 27 um | 49.5 deg | 73.9 deg | 70.55 dB | 70.67 dB |

A3 was queued and not run once A1 had shown what the output stage gives. A larger unit loads YP, the
replica node, with gate capacitance. Above the YP pole the cross units no longer cancel the common
mode that returns from the outputs through C1 to the inputs, and that path closes a positive
common-mode loop through the main units. Its gain grows with the ratio of the YP capacitance to Cc,
so the Miller capacitor has to grow with the units (B1 against C1, C3 against C2). A longer NMOS at
the same W/L (B2) loads YP harder for the same noise. D2 buys gain-bandwidth with a smaller Cc but
gains nothing in the model and leaves 4.5 degrees of common-mode margin, so D1 was taken forward.

## Change in the first cut

D1, in xschem/typeout.py, with xschem/ota1.sch typed out from it. The bias cell, the VCM replica, the
second OTA and the loop are unchanged.

| Device of ota1 | Before | After |
|---|---|---|
| Quarter of xmainp, xmainn, xrepp, xrepn, xdiodep, xdioden, xcrossp, xcrossn (NMOS / PMOS) | 0.5/6 um, 2/16 um | 1.5/6 um, 6/16 um |
| xsense, xcmdiode | 0.5/6 um, 2/16 um | unchanged |
| xinjp, xinjn | 0.25/6 um, 1/16 um | unchanged |
| Output inverters (NMOS 1/2 um, PMOS 4/2 um) | xoutp0-9, xoutn0-9 | xoutp0-19, xoutn0-19 |
| CCP, CCN | 18 by 18 um | 31 by 31 um |
| RCP, RCN, RAP, RAN, CAP, CAN | | unchanged |

The new units run at the replica's current density, so VCM does not move (bias_dc below). The first OTA
draws about 80 uA more in its first stage and 100 uA more in its output stage in fast mode, an estimate
from the mirror ratios that puts power_fast near 0.66 mW at typical against 0.75 mW. The dc bench was
not run, so that row has no figure from this design.

## Rows of the first cut

`signoff sim signoff/storvo.toml model ota1_ac int1_loop bias_dc startup --corner
tt_1p20_27,ss_1p08_m40,ss_1p08_85,ff_1p32_85 --schematic -j 3` on this branch, against the same
command on main at commit ba013fa without startup (baseline). Fast mode first, then slow. Attempt 1
recorded start-up in 14 and 4 cycles at tt_1p20_27 and 12 and 7 at ss_1p08_m40 on the extracted layout.

| Row (limit) | Corner | Baseline | Attempt 3 |
|---|---|---|---|
| sndr_fast (at least 70 dB) | ff_1p32_85 | 69.72 dB | 70.90 dB |
| | ss_1p08_85 | 70.88 dB | 71.66 dB |
| | ss_1p08_m40 | not run | 72.54 dB |
| | tt_1p20_27 | not run | 73.37 dB |
| sndr_slow (at least 70 dB) | ff_1p32_85 | 68.85 dB | 70.78 dB |
| | ss_1p08_85 | 68.81 dB | 70.69 dB |
| | ss_1p08_m40 | not run | 71.72 dB |
| | tt_1p20_27 | not run | 72.84 dB |
| ota1_gain (at least 46 dB) | tt_1p20_27 | 56.14, 54.85 dB | 59.96, 58.26 dB |
| | ss_1p08_m40 | 65.15, 57.29 dB | 68.80, 60.88 dB |
| | ss_1p08_85 | 55.00, 52.02 dB | 59.57, 55.80 dB |
| | ff_1p32_85 | 53.03, 51.15 dB | 56.38, 54.93 dB |
| ota1_cm_pm (at least 45 deg) | tt_1p20_27 | 65.91, 59.41 deg | 80.25, 66.05 deg |
| | ss_1p08_m40 | 74.71, 66.17 deg | 90.45, 64.99 deg |
| | ss_1p08_85 | 65.67, 62.97 deg | 80.08, 61.28 deg |
| | ff_1p32_85 | 58.74, 52.44 deg | 76.24, 64.10 deg |
| int1_pm (at least 50 deg) | tt_1p20_27 | 65.47, 71.42 deg | 85.44, 81.91 deg |
| | ss_1p08_m40 | 71.11, 73.35 deg | **40.42**, 86.95 deg |
| | ss_1p08_85 | 65.86, 73.24 deg | 91.15, 82.03 deg |
| | ff_1p32_85 | 60.46, 70.12 deg | 85.65, 78.19 deg |
| vcm_window (0.35 V to 0.6 V) | tt_1p20_27 | 0.511, 0.510 V | 0.511, 0.510 V |
| | ss_1p08_m40 | 0.543, 0.541 V | 0.543, 0.541 V |
| | ss_1p08_85 | 0.559, 0.557 V | 0.559, 0.557 V |
| | ff_1p32_85 | 0.482, 0.482 V | 0.482, 0.482 V |
| startup (at most 32 cycles) | tt_1p20_27 | not run | 29, 9 |
| | ss_1p08_m40 | not run | **35**, 10 |
| | ss_1p08_85 | not run | **37**, 9 |
| | ff_1p32_85 | not run | **33**, 7 |

Model details at the two worst corners (estimates from .noise, in the band that the measurement
counts):

| Corner | Mode | Ideal | With gain and bandwidth | Noise before | Noise after | Row |
|---|---|---|---|---|---|---|
| ff_1p32_85 | fast | 73.13 dB | 71.19 dB, now 71.53 dB | -78.71 dBFS | -82.47 dBFS | 70.90 dB |
| ff_1p32_85 | slow | 73.84 dB | 72.38 dB, now 72.35 dB | -74.44 dBFS | -79.36 dBFS | 70.78 dB |
| ss_1p08_85 | fast | 72.33 dB | 72.71 dB, now 72.48 dB | -78.12 dBFS | -81.94 dBFS | 71.66 dB |
| ss_1p08_85 | slow | 71.37 dB | 72.26 dB, now 71.88 dB | -73.93 dBFS | -79.14 dBFS | 70.69 dB |

Nearly all of the gain is from noise, 3.8 dB to 5.2 dB less of it. The response gained 0.34 dB at
ff_1p32_85 in fast mode, because the output stage lifted the second pole from 6.1 MHz to 19.6 MHz
while the gain-bandwidth stayed near its old value. Every SNDR figure sits 0.69 dB to 0.90 dB above its
limit at the worst corner, little more than the 0.5 dB that the peak moves between tone sets
(runs/sndr/stability.md).

## Outcome of the first cut

Not kept as it stands. Both SNDR rows are met at every locked corner on the schematic, and so are
ota1_gain, ota1_cm_pm and vcm_window, but two rows now miss. int1_pm in fast mode at ss_1p08_m40 reads
40.4 degrees against 50, at a second crossing at 67 MHz. The tripled Cc with the old 8.3 kohm Miller
resistor puts the compensation zero near 13 MHz by hand estimate, where it used to sit near 39 MHz, and
at the cold corner the loop gain rises back through 0 dB above it. Start-up in fast mode takes 33 to 37
cycles at every corner but typical against 32. The larger Cc is the likely cause, which was not
checked. The next step is a shorter RCP and RCN that return the zero to about its old frequency (about
2.8 kohm, still above 1/gm2 of the doubled output stage), a look at what sets the fast-mode settling
(Cc between 25 um and 31 um, or more injection current), then the same command again and the dc bench
for power_fast. The commit on branch sndr3 holds this first cut so that the figures above can be
reproduced.

Not run: the dc and dc_slow benches (power_fast, dc_mean, model_err), ota1_cmrr, the second OTA's rows,
the crossings and the sine runs. The layout (layout/ota1.tcl) was not redrawn, so `signoff run
signoff/ota1.toml` was not run on this design.

## Second cut

### Device count

The first cut already drew each of the eight differential-path units as one ninvs at three times the
replica width, so only its output stage was off the block's usual shape. Its twenty inverters a side
(NMOS 1/2 um, PMOS 4/2 um) are now ten a side at twice the width (NMOS 2/2 um, PMOS 8/2 um), so the
OTA has the same instances as on main (xmainp/n, xrepp/n, xdiodep/n, xcrossp/n, xsense, xcmdiode,
xinjp/n, xoutp0-9, xoutn0-9) and layout/ota1.tcl draws it with no change of topology. The wider
inverters run at the same current density from the unchanged VBPO1 master, and VCM, which the bias
cell's replica sets, did not move (bias_dc below).

### Miller zero

RCP and RCN went from 0.5/16 um to 0.5/5.4 um (about 2.8 kohm at 260 ohm/sq), which puts the zero of
the 1.4 pF Cc back near 40 MHz, still above 1/gm2 of the output stage in slow mode. With this resistor and
the new output stage, int1_pm went from 40.4 deg to 73.9 deg at ss_1p08_m40 in fast mode on the
schematic, and the worst corner is now ff_1p32_85 in fast mode at 62.9 deg. The first OTA's fitted
second pole fell from 19.6 MHz to 11.2 MHz at ff_1p32_85 in fast mode, and sndr_fast there moved from
70.90 dB to 70.95 dB.

### Start-up

Neither the output stage nor the Miller resistor moved start-up (35, 37 and 33 cycles in fast mode at
ss_1p08_m40, ss_1p08_85 and ff_1p32_85, schematic). We reran the start-up deck of one signoff run by
hand at ss_1p08_85 in fast mode with the inner nodes of the first OTA and the bias lines saved, and
with one change at a time in the run's cells file (`ngspice -b run.sp` in a copy of the run folder,
cycles counted with `storvo.measure.settle_cycles` as the bench's post does).

| Change at ss_1p08_85, fast mode, schematic | Start-up |
|---|---|
| None | 37 cycles |
| CCP and CCN 22 by 22 um | 36 cycles |
| Injection units doubled (0.5/6 um, 2/16 um) | 36 cycles |
| VBP1 master twice the current (16/16 um PMOS, 16/4 um NMOS, eight fingers) | 23 cycles |
| VBP1 master three times (twelve fingers) | 15 cycles |
| VBP1 master four times (sixteen fingers) | 10 cycles |

The slow node is VBP1, not the output common mode. It rose to 0.7 V with the supply and was still
falling 45 cycles later (0.21 V against 0.20 V at the end), and VCM and both output common modes
followed it. The tripled PMOS loads put about 40 pF of gate on VBP1 and VBP1S (estimate from gate area),
and the master's 5 uA pulls that down slowly. Slow mode settles in 10 cycles or less because VBP1S sits
at VDD there.

The master runs at the unit density, so the fix leaves VCM and every unit current as they were. With
twelve fingers the full command below gave 8, 15, 15 and 18 cycles in fast mode at tt_1p20_27,
ss_1p08_m40, ss_1p08_85 and ff_1p32_85, but the slow-mode runs at ss_1p08_m40 and ss_1p08_85 stopped with a time step too small 0.75 us and
0.48 us into the supply ramp, so those rows had no value. This is the ramp stall of the kit notes. We
ran the slow-mode deck through the ramp only (cycles set to 2 in a copy, the same step and breakpoints)
for several finger counts:

| VBP1 master fingers | Ramp in slow mode, schematic |
|---|---|
| 6 | runs at ss_1p08_m40 and ss_1p08_85 |
| 8 | stops at ss_1p08_85 (0.51 us) |
| 10 | runs at both ss corners, ff_1p32_85 and in fast mode, stops at tt_1p20_27 (0.44 us) |
| 12 | stops at ss_1p08_m40 (0.75 us) and ss_1p08_85 (0.48 us) |
| 16 | runs in both modes at all four locked corners |

Sixteen fingers (20 uA, 32/16 um PMOS, 32/4 um NMOS) ran through the ramp everywhere it was tried and
settles in fast mode well within the row, so the bias cell has it. It costs 15 uA against main.

### Drawing

layout/ota1.tcl drew the new sizes with XP shorted to XN and with PMOS beyond a well tie's reach (LU.a).
The short was the 1 um injection unit's drain jog, which the script placed below that unit's own bottom
quarter, inside the 6 um cross unit's quarter beneath it. Every jog now sits below the first quarter of
the well, and a well tie under each VDD bar along the bottom of the well keeps every PMOS within reach.
benches/ota1_drawn_ac.sp still biased the OTA with the 1 by 4 um PMOS master and VCM replica of the
first drawing, and with the tripled units the OTA's outputs railed there on the schematic as well
(3.3 dB at tt_1p20_27, -51.5 dB at ss_1p08_m40). Its master and replica now use the bias cell's 2 by 16
um fingers at the unit density. `signoff run signoff/ota1.toml` then ends SIGNOFF PASS: DRC, LVS and
extraction pass, and ota1_gain on the extracted layout reads 51.31 dB at worst (ff_1p32_85, slow mode)
against 46 dB. The row is 31629 um2.

### Change against main

In xschem/typeout.py, with xschem/ota1.sch and xschem/bias.sch typed out from it, and in
layout/ota1.tcl and benches/ota1_drawn_ac.sp as above. The second OTA and the loop are unchanged.

| Device | Main | This attempt |
|---|---|---|
| xmainp/n, xrepp/n, xdiodep/n, xcrossp/n (quarter NMOS / PMOS) | 0.5/6 um, 2/16 um | 1.5/6 um, 6/16 um |
| xsense, xcmdiode, xinjp, xinjn | | unchanged |
| xoutp0-9, xoutn0-9 (NMOS / PMOS) | 1/2 um, 4/2 um | 2/2 um, 8/2 um |
| CCP, CCN | 18 by 18 um (0.5 pF) | 31 by 31 um (1.4 pF) |
| RCP, RCN | 0.5/16 um (8.3 kohm) | 0.5/5.4 um (2.8 kohm) |
| MP_VBP1 (bias) | 8/16 um, four fingers | 32/16 um, sixteen fingers |
| MNA_VBP1 (bias) | 8/4 um, four fingers, 5 uA | 32/4 um, sixteen fingers, 20 uA |
| xmvbp, xvp, xvps (drawn-OTA bench) | 4/4 um four fingers, 1/4 um, 3/4 um | 8/16 um four fingers, 2/16 um, 6/16 um |

### Rows

`signoff sim signoff/storvo.toml model ota1_ac int1_loop bias_dc startup --corner
tt_1p20_27,ss_1p08_m40,ss_1p08_85,ff_1p32_85 --schematic -j 3` for both cuts, every figure from the
schematic. Fast mode first, then slow.

| Row (limit) | Corner | First cut | Second cut |
|---|---|---|---|
| sndr_fast (at least 70 dB) | tt_1p20_27 | 73.37 dB | 73.49 dB |
| | ss_1p08_m40 | 72.54 dB | 72.50 dB |
| | ss_1p08_85 | 71.66 dB | 71.80 dB |
| | ff_1p32_85 | 70.90 dB | 70.95 dB |
| sndr_slow (at least 70 dB) | tt_1p20_27 | 72.84 dB | 72.62 dB |
| | ss_1p08_m40 | 71.72 dB | 71.63 dB |
| | ss_1p08_85 | 70.69 dB | 70.83 dB |
| | ff_1p32_85 | 70.78 dB | 70.91 dB |
| ota1_gain (at least 46 dB) | tt_1p20_27 | 59.96, 58.26 dB | 59.63, 58.00 dB |
| | ss_1p08_m40 | 68.80, 60.88 dB | 68.49, 60.63 dB |
| | ss_1p08_85 | 59.57, 55.80 dB | 59.59, 55.70 dB |
| | ff_1p32_85 | 56.38, 54.93 dB | 56.09, 54.58 dB |
| ota1_cm_pm (at least 45 deg) | tt_1p20_27 | 80.25, 66.05 deg | 71.76, 63.41 deg |
| | ss_1p08_m40 | 90.45, 64.99 deg | 79.86, 61.61 deg |
| | ss_1p08_85 | 80.08, 61.28 deg | 72.80, 59.12 deg |
| | ff_1p32_85 | 76.24, 64.10 deg | 69.31, 61.94 deg |
| int1_pm (at least 50 deg) | tt_1p20_27 | 85.44, 81.91 deg | 68.05, 71.58 deg |
| | ss_1p08_m40 | **40.42**, 86.95 deg | 73.88, 74.77 deg |
| | ss_1p08_85 | 91.15, 82.03 deg | 67.42, 72.62 deg |
| | ff_1p32_85 | 85.65, 78.19 deg | 62.93, 70.47 deg |
| vcm_window (0.35 V to 0.6 V) | tt_1p20_27 | 0.511, 0.510 V | 0.511, 0.510 V |
| | ss_1p08_m40 | 0.543, 0.541 V | 0.543, 0.541 V |
| | ss_1p08_85 | 0.559, 0.557 V | 0.559, 0.557 V |
| | ff_1p32_85 | 0.482, 0.482 V | 0.482, 0.482 V |
| startup (at most 32 cycles) | tt_1p20_27 | 29, 9 | 16, 4 |
| | ss_1p08_m40 | **35**, 10 | 13, 6 |
| | ss_1p08_85 | **37**, 9 | 10, 7 |
| | ff_1p32_85 | **33**, 7 | **no value**, 3 |

In the second cut the fast-mode start-up run at ff_1p32_85 stopped with a time step too small at
2.19 us, about seven cycles after the first clock edge, which is the comparator-decision stall of the
kit notes rather than the ramp stall above. With twelve master fingers the same run settled in 18
cycles (schematic), so we expect this corner to be well within the row, but the row has no figure for
it. At tt_1p20_27 the first OTA's common mode overshoots VCM by 14 mV and comes back with a time
constant of several cycles, which is why typical takes longer than the slow corners. The first OTA's
output common mode in the first integrator stays between 0.466 V and 0.551 V (int1_loop), so both
outputs keep at least 0.46 V from either rail at rest.

The model on the extracted first OTA, `signoff sim signoff/storvo.toml model --corner
ff_1p32_85,ss_1p08_85 -j 1` after `make layout` (every other block from its schematic):

| Row (limit) | Corner | Extracted first OTA |
|---|---|---|
| sndr_fast (at least 70 dB) | ff_1p32_85 | 70.91 dB |
| | ss_1p08_85 | 71.76 dB |
| sndr_slow (at least 70 dB) | ff_1p32_85 | 70.87 dB |
| | ss_1p08_85 | 70.83 dB |

The dc bench on the schematic, `signoff sim signoff/storvo.toml dc --corner tt_1p20_27 --schematic`,
run once on the final sizes:

| Row (limit) | tt_1p20_27, schematic |
|---|---|
| power_fast (at most 0.75 mW) | 0.676 mW |
| headroom_fast (at least 0.15 V) | 0.367 V |
| dc_mean (0.22 to 0.28) | 0.250 |
| model_err (at most 0.02) | 0 |

## Outcome

Taken out again. On the schematic the second cut meets sndr_fast, sndr_slow, ota1_gain, ota1_cm_pm,
int1_pm and vcm_window at the four locked corners, and start-up in seven of its eight runs (16 cycles at
most); the eighth, fast mode at ff_1p32_85, stopped in the simulator on the tolerances of that time.
Power in fast mode is 0.676 mW at typical. The drawn OTA signs off (31,629 um2).

Merged on main (commit 4abbdb6, with the whole-modulator benches at chgtol 1e-12 and the mended ramp
grid), it gave these figures:

- `signoff sim signoff/storvo.toml startup model --corner tt_1p20_27,ss_1p08_m40,ss_1p08_85,ff_1p32_85`,
  first OTA extracted: sndr_fast 73.4, 72.2, 71.8 and 70.9 dB, sndr_slow 72.9, 71.7, 70.8 and 70.9 dB
  at those corners, and start-up at 3 to 19 cycles in all eight runs.
- CI run 13 (runs/ci.md): SIGNOFF FAIL. Both SNDR rows passed and the bank-polarity fault was caught,
  but two of the three 288-cycle dc transients at ff_1p32_85 stopped with a time step too small, in
  mid-run (at 19.75 us, node ibias, at -0.5 FS, and at 39.9 us, node mode, at +0.6 FS), so dc_mean,
  model_err and headroom_fast had no figure there. The second OTA's AC bench also lost its operating
  point at ss_1p08_m40 in fast mode: gmin and source stepping failed, and the transient fallback left
  the copy's common-mode loop dead. A nodeset near VCM on its outputs mended the bench, but no
  cause or cure of the stalls could be shown in the time left, so the circuits, layout and benches
  went back to commit 7cd8865.

ngspice named a bias node and the mode node (ibias, mode) at the stalls, and their cause was not
found. Neither stall came up at that corner in CI run 12 on the design before this attempt, with the
same tolerances. The next cut keeps the sizes that carry the SNDR gain, looks for the stall's cause
first (the four-times VBP1 master is the first suspect, since it also took the second OTA's bench off
its operating point), and runs the four corners' dc transients before CI.

Not run on this design: the crossings, mismatch and the sine runs. CI run 13 ran every other bench.

## Back in the design with the wire loads

Both of CI run 13's dc stalls fell at a falling clock edge, in the flip-flop transfer, not in a
decision (design notes, whole-modulator transients). Attempt 3's sizes came back (commit 8165cc7, a
revert of the commit that took them out) together with the wire loads of design review M4: 2 fF on
each of the 35 comparator and DAC-driver nets that had none. Nothing else changed.

Before CI, each one bench over two corners, schematic of every block but the extracted first OTA:

| Run | Figures |
|---|---|
| `signoff sim signoff/storvo.toml dc --corner ff_1p32_85,ss_1p08_m40 -j 2` | all six transients to the end; dc_mean 0.25 at both; model_err 0.0156 at ff_1p32_85 and 0 at ss_1p08_m40; headroom 0.264 V and 0.325 V |
| `signoff sim signoff/storvo.toml startup` at all four corners | 15, 17, 11 and 18 cycles fast and 3, 7, 7 and 5 slow at ff_1p32_85, ss_1p08_m40, ss_1p08_85 and tt_1p20_27 |
| `signoff sim signoff/storvo.toml model --corner ff_1p32_85,ss_1p08_85 -j 2` | sndr_fast 70.72 and 71.90 dB, sndr_slow 70.83 and 70.83 dB |

Five more 288-cycle fast-mode transients at ff_1p32_85 (-0.3, -0.1, +0.1, +0.4 and +0.5 FS), each run
on CI run 13's cells and on the cells with the wire loads, all ran to the end (design notes).

CI run 16 (runs/ci.md) then passed with SIGNOFF OPEN: every row but ota1_cmrr met, both faults
caught, every whole-modulator transient run to its end. sndr_fast read 73.5, 72.2, 71.9 and 70.7 dB
and sndr_slow 72.7, 71.7, 70.8 and 70.8 dB at tt_1p20_27, ss_1p08_m40, ss_1p08_85 and ff_1p32_85;
power_fast 0.677 mW at typical. Against the second cut's extracted figures the wire loads moved
sndr_fast at ff_1p32_85 from 70.9 dB to 70.7 dB, and the comparator's slowest decision on 1 mV from
10.3 ns in CI run 12 to 12.3 ns (ss_1p08_m40, against 20 ns). The attempt stays in the design.
