# First OTA flicker, attempt 1

The error model's noise run (.noise of both integrators with their loads, referred to the modulator's
differential input) showed the first OTA's flicker dominating the band. At tt_1p20_27 the in-band noise
was -76.7 dBFS in fast mode and -71.4 dBFS in slow mode, against -87.8 dBFS for Rin1 and Rdac1 alone,
and the model put the peak SNDR under 70 dB in slow mode. About 69 % of the slow-mode figure came from the
first stage's PMOS loads (1 by 4 um quarters) and 31 % from its NMOS. Slow mode is worse because only one
quarter of each unit is on.

## Change

We lengthened every PMOS on VBP1 by four and doubled its width, so the gate area grows eight times at half
the W/L:

| Device | Before | After |
|---|---|---|
| ota1 unit quarter PMOS (first stage, sense and common-mode diode) | 1/4 um | 2/16 um |
| ota1 injection inverter PMOS (xinjp, xinjn) | 0.5/4 um | 1/16 um |
| VCM replica PMOS (xvcm, same unit) | 1/4 um | 2/16 um |
| VBP1 master (MP_VBP1, ng=4) | 4/4 um | 8/16 um |

The NMOS, the output stage, the second OTA (SHORT unit) and the VBP2 leg are unchanged. The sizes are in
xschem/typeout.py, and xschem/ota1.sch and xschem/bias.sch are typed out from it.

The long quarters are twice as wide as a unit's NMOS column. Drawn one unit to a column, the row grew to
361.8 um, the extra wiring on YP, YN and CMI took the common-mode margin at ff_1p32_85 in slow mode to
44.5 deg, and that row failed. layout/ota1.tcl now puts two neighbouring units in one PMOS column, one
level above the other, with a second well tie between the levels (doc/design_notes.md).

## Noise

Input-referred noise of both integrators, extracted first OTA, from `noise_spectra` in storvo/noise.py of
the error model (not yet on this branch), 20 points a decade, with trapezoids over the points inside the
band. Its header and netlist came from a command bench that lists the modulator's cells and runs nothing,
through `signoff sim ... --corner tt_1p20_27,ss_1p08_85`. The band starts at the third bin of a
16384-cycle record (781 Hz fast, 195 Hz slow). Full scale is 0.18 V^2. The first integrator's part is
within 0.1 dB of the total everywhere. This is an estimate from .noise.

| Corner | Mode | Band | Before | After | Change |
|---|---|---|---|---|---|
| tt_1p20_27 | fast | 781 Hz to 50 kHz | -76.66 dBFS | -79.95 dBFS | -3.3 dB |
| tt_1p20_27 | fast | 10 Hz to 50 kHz | -73.94 dBFS | -77.72 dBFS | -3.8 dB |
| tt_1p20_27 | slow | 195 Hz to 12.5 kHz | -71.41 dBFS | -75.58 dBFS | -4.2 dB |
| tt_1p20_27 | slow | 10 Hz to 12.5 kHz | -69.08 dBFS | -73.36 dBFS | -4.3 dB |
| ss_1p08_85 | fast | 781 Hz to 50 kHz | -74.98 dBFS | -78.41 dBFS | -3.4 dB |
| ss_1p08_85 | fast | 10 Hz to 50 kHz | -72.27 dBFS | -76.24 dBFS | -4.0 dB |
| ss_1p08_85 | slow | 195 Hz to 12.5 kHz | -69.74 dBFS | -74.11 dBFS | -4.4 dB |
| ss_1p08_85 | slow | 10 Hz to 12.5 kHz | -67.42 dBFS | -71.92 dBFS | -4.5 dB |

The slow-mode cut misses the 5 dB we aimed at. By device group (schematic, tt_1p20_27, slow), each PMOS
group fell by about 10 dB and the NMOS did not move:

| Group | Before | After |
|---|---|---|
| PMOS of main, replica, diode and cross units | 59.2 % | 16.4 % |
| PMOS of the injection units | 9.4 % | 2.4 % |
| NMOS of the first stage and injection units | 30.6 % | 78.9 % |
| Resistors of the first integrator, second OTA | 0.9 % | 2.3 % |

The first-stage NMOS and the resistors alone give -76.4 dBFS there, 5.0 dB under the starting figure, so
no PMOS size reaches a 5 dB cut. A sweep of the load size on the schematic (loads, injection PMOS at half
width and MP_VBP1 changed together) shows how close each gets:

| PMOS quarter | Fast, tt_1p20_27 | Slow, tt_1p20_27 |
|---|---|---|
| 1/4 um (before) | -76.66 dBFS | -71.41 dBFS |
| 2/8 um | -79.07 dBFS | -74.49 dBFS |
| 1/16 um | -79.82 dBFS | -75.28 dBFS |
| 2/16 um (kept) | -79.95 dBFS | -75.58 dBFS |
| 4/16 um | -79.93 dBFS | -75.72 dBFS |
| 2/32 um | -80.37 dBFS | -76.06 dBFS |
| 4/32 um | -80.31 dBFS | -76.10 dBFS |

We kept 2/16 um. The 32 um lengths buy 0.5 dB more for a column twice as wide again, and 1/16 um and
2/8 um are worse. The next step must lower the first-stage NMOS flicker, which moves VCM and the second
OTA's Vgs match against the VCM replica, so it was not tried here.

## Operating points

Schematic, always-on PMOS quarter of each unit, at the operating point of the loop benches
(benches/loop.inc, DAC held). Vdsat is the PSP model's vdss.

| Corner | Mode | Vsg before | Vsg after | Smallest Vsd - Vdsat before | After | Main unit after |
|---|---|---|---|---|---|---|
| tt_1p20_27 | slow | 0.682 V | 0.834 V | 0.378 V (sense) | 0.284 V (sense) | 0.350 V |
| ss_1p08_m40 | fast | 0.711 V | 0.837 V | 0.266 V (sense) | 0.188 V (sense) | 0.220 V |
| ss_1p08_m40 | slow | 0.711 V | 0.837 V | 0.264 V (sense) | 0.186 V (sense) | 0.248 V |
| ff_1p32_85 | fast | 0.634 V | 0.809 V | 0.503 V (sense) | 0.395 V (replica) | 0.424 V |
| ff_1p32_85 | slow | 0.634 V | 0.810 V | 0.498 V (sense) | 0.394 V (replica) | 0.465 V |

Every load stays saturated with at least 0.186 V to spare. The higher Vsg lowers VBP1 (0.369 V to 0.243 V
at ss_1p08_m40), and the NMOS leg MNA_VBP1 (still in saturation, Vdsat 0.124 V) then passes 5 % less
current. Each quarter carries 1.273 uA instead of 1.338 uA at tt_1p20_27 (1.175 uA instead of 1.241 uA at
ss_1p08_m40), and VCM falls by 7 mV to 11 mV.

## Rows

Extracted first OTA, every other block as schematic, `signoff sim signoff/storvo.toml BENCH --corner ...
-j 2`. Fast mode first, then slow.

| Row (limit) | Corner | Before | After |
|---|---|---|---|
| ota1_gain (at least 46 dB) | tt_1p20_27 | 55.48, 54.20 dB | 56.14, 54.85 dB |
| | ss_1p08_m40 | 63.57, 56.50 dB | 65.15, 57.29 dB |
| | ss_1p08_85 | 56.70, 52.28 dB | 55.00, 52.02 dB |
| | ff_1p32_85 | 52.31, 50.33 dB | 53.03, 51.15 dB |
| ota1_cm_pm (at least 45 deg) | tt_1p20_27 | 63.12, 56.08 deg | 61.38, 54.60 deg |
| | ss_1p08_m40 | 72.11, 63.06 deg | 70.75, 62.06 deg |
| | ss_1p08_85 | 68.33, 62.17 deg | 61.96, 59.42 deg |
| | ff_1p32_85 | 55.99, 49.35 deg | 53.85, 47.37 deg |
| int1_pm (at least 50 deg) | tt_1p20_27 | 63.26, 70.54 deg | 62.73, 70.35 deg |
| | ss_1p08_m40 | 68.59, 72.32 deg | 67.77, 72.02 deg |
| | ss_1p08_85 | 65.09, 72.12 deg | 63.80, 72.06 deg |
| | ff_1p32_85 | 58.56, 69.48 deg | 58.25, 69.35 deg |
| vcm_window (0.35 V to 0.6 V) | tt_1p20_27 | 0.518, 0.518 V | 0.511, 0.510 V |
| | ss_1p08_m40 | 0.550, 0.548 V | 0.543, 0.541 V |
| | ss_1p08_85 | 0.570, 0.568 V | 0.559, 0.557 V |
| | ff_1p32_85 | 0.490, 0.490 V | 0.482, 0.482 V |
| ota2_gain (at least 46 dB) | tt_1p20_27 | 56.96, 54.78 dB | 56.73, 54.55 dB |
| ota2_cm_pm (at least 45 deg) | tt_1p20_27 | 66.10, 54.24 deg | 67.47, 56.35 deg |
| int2_pm (at least 50 deg) | tt_1p20_27 | 74.94, 68.37 deg | 75.61, 68.72 deg |
| int2_speed (at least 3) | tt_1p20_27 | 5.77, 4.16 | 5.62, 4.10 |
| startup (at most 32 cycles) | tt_1p20_27 | 17, 4 | 14, 4 |
| | ss_1p08_m40 | 27, 7 | 12, 7 |
| ota1_cmrr (at least 50 dB, out of reach) | tt_1p20_27 | 33.25, 29.31 dB | 32.23, 26.75 dB |

The second OTA and its bias leg are unchanged. Its rows moved because its benches take VCM as their
reference. The ota1_cmrr draws differ between the two columns, because extraction renumbers the devices.
Its input offset spread from -4.8 mV to 3.6 mV fast and -10.3 mV to 8.2 mV slow (sigma 1.99 mV and
4.58 mV, against 1.84 mV and 3.86 mV before).

The drawn OTA alone (`signoff run signoff/ota1.toml -j 2`) ends in SIGNOFF PASS, with DRC clean, LVS
matched and the Miller-strap fault caught. Its gain row reads 59.87 dB fast and 57.71 dB slow at
tt_1p20_27 and 51.43 dB at worst (ff_1p32_85, slow), against 57.38 dB, 55.16 dB and 47.43 dB before.

| Layout figure | Before | After |
|---|---|---|
| Bounding box | 221.8 um by 66.07 um | 243.6 um by 84.09 um |
| Area | 14,654 um2 | 20,484 um2 |
| Extracted wiring capacitance | 743 fF | 984 fF |
| Farthest N+ from a substrate tie (`make rules`) | 8.7 um | 8.7 um |

`make rules` reports no violation, `python3 -m pytest -q tests` passed (177 tests), and the
straight-feedforward fault's schematic still matches its drawn layout in LVS.

## Not run

- The dc, dc_slow and model benches (bitstream means, supply power and SNDR), the sine runs, the crossings,
  the mismatch set and the slow-mode corners.
- The second OTA's rows and ota1_cmrr at any corner but tt_1p20_27, and startup at ss_1p08_85 and
  ff_1p32_85.
- The whole `signoff run signoff/storvo.toml`.
