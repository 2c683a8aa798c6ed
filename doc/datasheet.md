# Storvo datasheet

Storvo is a second-order continuous-time delta-sigma modulator with a 1-bit quantizer, for the audio and
sensor ADC of a microcontroller. It is built from IHP SG13G2 sg13_lv devices and runs from 1.08 V to
1.32 V over -40 C to 85 C with no trim. Two active-RC integrators around NMOS-inverter two-stage OTAs
form a CIFB loop that NRZ resistor DACs close. A StrongARM comparator samples on the rising clock edge,
and twin flip-flops retime its decision on the falling edge, so the DAC steps half a cycle later. A
resistor in series with the second integrating capacitor compensates that delay, and an rppd T-network
from the second integrator back to the first puts the noise-transfer zeros into the band. An external
decimator turns the bitstream into samples.

These are engineering notes. Every figure names its source (model, schematic or extracted: the first
OTA's extracted layout with every other block as a schematic) and the run that made it. Unless another run
is named, figures come from CI run 22 (runs/ci.md, commit d4209f7, whose circuits, layout and benches
the current commit carries unchanged). Noise figures are estimates from
ngspice's .noise, because ngspice has no periodic noise analysis and its devices are silent in
transient.

## Pinout

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IBIAS | input | 10 uA into the pin |
| MODE | input | 1 fast, 0 slow, static while converting |
| CLK | input | 6.4 MHz (fast) or 1.6 MHz (slow), 50 % duty |
| INP, INN | input | full scale plus and minus 0.6 V differential, centred on VCM |
| VREFP, VREFN | input | VCM + 0.3 V and VCM - 0.3 V, from a reference buffer |
| VCM | output | common-mode reference for the input driver and the reference buffer, 0.35 V to 0.6 V |
| BS | output | bitstream, high for +1, changes after the falling clock edge |

## Modes

Slow mode multiplies every integrating capacitor by four and keeps every resistor, so the loop is the
same in both modes once time is counted in clock periods. Both modes run at an OSR of 64.

| Mode | MODE | Clock | Band | Tones of the SNDR figures | Peak SNDR at tt_1p20_27 (model) | Amplitude at the peak | Worst peak SNDR (model) | Supply power at tt_1p20_27 (extracted) | FoM |
|---|---|---|---|---|---|---|---|---|---|
| fast | 1 | 6.4 MHz | 50 kHz | 2 to 11 kHz | 73.5 dB | -3.0 dBFS | 71.0 dB, ff_1p32_85, at -2.5 dBFS | 0.677 mW | 152.2 dB |
| slow | 0 | 1.6 MHz | 12.5 kHz | 0.5 to 2.7 kHz | 72.6 dB | -2.5 dBFS | 70.8 dB, ss_1p08_85, at -2.0 dBFS | 0.371 mW | 147.8 dB |

FoM is Schreier's, SNDR + 10 log10(bandwidth / power), from the model's peak SNDR at tt_1p20_27 and the
transistors' supply power at tt_1p20_27 (power excludes the references and the input source, and
includes IBIAS).

The SNDR measurement reads tones up to a quarter of the band. In the model, with a tone at a third of
the band (about 16 kHz), the fast-mode peak falls below 70 dB at ss_1p08_85 (68.2 dB to 69.1 dB over
three noise seeds) and at ss_1p08_m40 (68.8 dB at worst), failing. Slow mode holds 70 dB with a tone
at a third of its band at every locked corner (runs/sndr/band_tones.md, the model on the block figures
of CI runs 21 and 22).

## Every row

"Worst" is the worst value over the four locked corners (tt_1p20_27, ss_1p08_m40, ss_1p08_85,
ff_1p32_85), and over both modes or both VCM extremes where the row has them. Rows marked unmet stand in
signoff/pending.

| Row | Limit | Typical (tt_1p20_27) | Worst, where | Source |
|---|---|---|---|---|
| Peak SNDR, fast mode, tones of 2 to 11 kHz (sndr_fast) | at least 70 dB | 73.5 dB | 71.0 dB, ff_1p32_85 | model |
| Peak SNDR, slow mode, tones of 0.5 to 2.7 kHz (sndr_slow) | at least 70 dB | 72.6 dB | 70.8 dB, ss_1p08_85 | model |
| First OTA DC gain in the modulator (ota1_gain) | at least 46 dB | 59.6 dB fast, 58.0 dB slow | 54.6 dB, ff_1p32_85 slow | extracted |
| First OTA DC gain, OTA alone (ota1.toml) | at least 46 dB | 60.6 dB fast, 58.3 dB slow | 51.3 dB, ff_1p32_85 slow | extracted |
| Second OTA DC gain (ota2_gain) | at least 46 dB | 56.7 dB fast, 54.5 dB slow | 48.0 dB, ff_1p32_85 slow | schematic |
| First integrator loop margin (int1_pm) | at least 50 deg | 66.6 deg fast, 71.3 deg slow | 61.6 deg, ff_1p32_85 fast | extracted |
| Second integrator loop margin (int2_pm) | at least 50 deg | 75.7 deg fast, 68.9 deg slow | 64.9 deg, ff_1p32_85 slow | schematic |
| First OTA common-mode loop margin (ota1_cm_pm) | at least 45 deg | 70.5 deg fast, 61.5 deg slow | 57.8 deg, ss_1p08_85 slow | extracted |
| Second OTA common-mode loop margin (ota2_cm_pm) | at least 45 deg | 67.6 deg fast, 48.9 deg slow | 36.7 deg, under 45 deg at ff_1p32_85 in slow mode, failing; the loop is stable | schematic |
| First OTA CMRR at 10 kHz, worst of 20 samples (ota1_cmrr) | at least 50 dB | 41.3 dB fast, 30.5 dB slow | 30.5 dB, slow, sample 12 (unmet, out of reach) | extracted |
| Start-up, cycles from the end of the supply ramp until both output common modes are within 10 mV (startup) | at most 32 cycles | 17 fast, 5 slow | 17, tt_1p20_27 fast | extracted |
| Bitstream mean at +0.25 FS, fast (dc_mean) | 0.22 to 0.28 | 0.25 | 0.25 at every corner | extracted |
| Model against transistors (model_err) | at most 0.02 | 0 | 0.0156, ff_1p32_85 | model and extracted |
| Supply power, fast, 1.2 V (power_fast) | at most 0.75 mW | 0.677 mW | typical only | extracted |
| Bitstream mean at +0.25 FS, slow (dc_mean_slow) | 0.22 to 0.28 | 0.25 | typical only | extracted |
| Stretch: slow-mode power (power_slow_stretch) | at most 0.2 mW | 0.371 mW (unmet) | typical only | extracted |
| Stretch: fast-mode SNDR, tones of 2 to 11 kHz (sndr_fast_stretch) | at least 76 dB | 73.5 dB (unmet) | 71.0 dB, ff_1p32_85 | model |

Rows of our own, from the same run:

| Row | Limit | Typical (tt_1p20_27) | Worst, where | Source |
|---|---|---|---|---|
| VCM window (vcm_window) | 0.35 V to 0.6 V | 0.511 V fast, 0.510 V slow | 0.482 V at ff_1p32_85 slow, 0.559 V at ss_1p08_85 fast | schematic |
| Second loop crossover over the clock (int2_speed) | at least 3 | 5.63 fast, 4.09 slow | 3.06, ss_1p08_85 slow | schematic |
| OTA output headroom at +0.6 FS, fast (headroom_fast) | at least 0.15 V | 0.369 V | 0.269 V, ff_1p32_85 | extracted |
| Comparator offset, 20 samples (cmp_offset) | -15 mV to 15 mV | -2.1 mV to 4.4 mV | typical only | schematic |
| Slow bank time constant over Ts (capbank_tau) | at most 0.02 | 0.0029 | 0.0092, ss_1p08_m40, VCM 0.6 V | schematic |
| Slow over fast bank capacitance (capbank_ratio) | 3.96 to 4.04 | 4.000 | 3.9997, ss_1p08_m40, VCM 0.6 V | schematic |
| Comparator decision on 1 mV (cmp_resolve) | at most 20 ns | 6.0 ns | 12.3 ns, ss_1p08_m40, VCM 0.35 V | schematic |
| Latch holds through reset (cmp_latch_hold) | 1 | 1 | 1 everywhere | schematic |
| Retimed output follows each decision (cmp_retime) | 1 | 1 | 1 everywhere | schematic |
| Flip-flop hold margin (cmp_ff_hold) | at least 10 ns | 80.4 ns | 80.1 ns, ff_1p32_85 | schematic |
| DAC driver on-resistance over 100 kohm (dac_ron) | at most 0.01 | 0.0029 | 0.0054, ss_1p08_m40, VCM 0.35 V | schematic |
| DAC step skew, rising less falling (dac_skew) | -10 ps to 10 ps | 0.2 ps, 0.4 ps | 0.6 ps, ss_1p08_85, VCM 0.6 V | schematic |
| Comparator and DAC driver current (cmp_supply) | at most 30 uA | 2.6 uA, 3.3 uA | 4.1 uA, ff_1p32_85, VCM 0.6 V | schematic |

## Loss budget at each mode's worst corner

The model adds one effect at a time to the loop as netlisted at the corner, and gives the peak SNDR after
each. Each step's spread is that of one sweep when the loop changes slightly (about 0.5 dB), so a step
that moves by less costs nothing that the measurement resolves.

| Mode, corner | Ideal loop | + OTA gain and bandwidth | + loop delay | + comparator offset | + noise (the row) | Peak at | Noise, counted band (estimate) |
|---|---|---|---|---|---|---|---|
| fast, ff_1p32_85 | 73.1 dB | 71.4 dB | 71.4 dB | 71.7 dB | 71.0 dB | -2.5 dBFS | -82.5 dBFS |
| slow, ss_1p08_85 | 71.4 dB | 72.2 dB | 72.1 dB | 72.4 dB | 70.8 dB | -2.0 dBFS | -79.1 dBFS |

At ff_1p32_85 the loop is at its fastest (loop scale 1.04 against 0.85 at typical), and the OTAs'
finite bandwidth costs 1.8 dB there. The DAC steps 0.43 ns after the falling edge at ff_1p32_85 and
0.97 ns at ss_1p08_85, and the worst comparator offset of the three samples is 4.1 mV and 5.6 mV.

The noise is referred to the differential input and counted from the measurement's third bin (781 Hz in
fast mode, 195 Hz in slow mode) to the band edge. From 10 Hz it is -80.8 dBFS (fast, ff_1p32_85) and -77.1 dBFS (slow, ss_1p08_85). Before SNDR attempt 3
about 80 % of it was flicker of the first OTA's first-stage NMOS; attempt 3's wider first-stage units
lowered the in-band noise by 3.8 dB to 5.2 dB (model estimates on the schematic, runs/sndr/attempt3.md,
first cut), and the device shares were not measured again. The second integrator adds 0.05 dB (fast, ff_1p32_85) and 0.13 dB (slow, ss_1p08_85) to
the noise from 10 Hz. The comparator's own noise is shaped like the
quantization noise, and 5 mV rms on every decision moves the model's peak by less than 0.5 dB
(tests/test_model.py), several times the noise that a StrongARM of this size makes.

## How the model is made

The model (storvo/model.py, bench `model`, `make model`) simulates the loop as netlisted in continuous
time, with exact discretization between DAC steps. Every parameter comes from its own ngspice run at the
same corner: the element values of Rin1, Rdac1, the C1 bank, R2, Rdac2, Rz, Cz, the C2 bank and the
resonator T-network; each OTA's loaded AC response, fitted with poles and zeros, and its input
capacitance; the DAC step after the falling clock edge, from a transient of the comparator and DAC
driver; the comparator's offset, the worst of three fixed-seed mismatch samples; the lift of the second
integrator's output in the 10 ns after the comparator resets, from the second integrator held at a DC
output with the clocked comparator as its load, which the model applies to its swing readings only;
and the input-referred noise spectrum of both integrators from .noise, flicker included. The noise is drawn with that spectrum's
shape, so the model's SNDR counts it exactly as the measurement does. The SNDR is the Hann-windowed
measurement of the sine runs, on 24 tones (bins 5 to 28 of a 16384-cycle record after 32 discarded
cycles), summed in power at each amplitude from -7 dBFS to -1 dBFS in 0.5 dB steps, noise seed 1. Over
five other tone sets and seeds the peak moved by 0.5 dB at most (runs/sndr/stability.md). Those runs were made on the design before SNDR attempt 3 (one set read 70.15 dB at ff_1p32_85 in fast mode there), so the 1.0 dB and 0.8 dB margins of the current worst corners are about that spread.

- The model's discrete-time equivalent NTF, run through pydsm's simulateDSM, gives a peak within
  1 dB (tests/test_pydsm.py; in a check with all 24 tones at typical element values the two peaks read 74.41 dB and 74.52 dB). pydsm 0.15.2 served, built from source against Debian's libopenblas-dev of the model's own ideal SQNR (tests/test_pydsm.py).
- model_err: at three DC inputs the model's bitstream means are within 0.0156 at every corner of the
  transistors' over the same 256 cycles (0.0156 at ff_1p32_85 and 0 at typical, where one
  decision of 256 moves a mean by 0.0078).
- Against the transistor sine runs of sine attempt 3 (runs/sine.md, on the design before SNDR attempt 1), the first integrator's peak swing agrees within 10 %
  in all five runs. The second integrator's transistor peak reads 8 % to 16 % above the model's in four
  of five runs. The model has no mechanism that lifts the transistors above even the ideal loop, which they are by 4 % to 15 %. In CI run 19's +0.6 FS dc runs the excess lies in the 10 ns after each falling edge, where the comparator's reset lifts the second OTA's outputs by 50 mV to 70 mV in common mode and their difference by 12 % to 14 %. The model now reads its peaks with that lift, measured in a block run (0.11 to 0.13 in fast mode), and then lies within 8 % of those runs at every corner and within 6 % of sine attempt 4's fast-mode run (runs/sine.md, run by hand on CI run 19's records). Each transistor SNDR lies inside the model's spread over 32 records at its
  corner.

## Layout

The first integrator's OTA is drawn in Magic (layout/ota1.tcl), its matched inverters in common
centroid, and simulated from its extraction in every bench that holds it.

| Figure | Value |
|---|---|
| Bounding box | 243.6 um by 129.84 um |
| Area | 31,629 um2 |
| Extracted wiring capacitance | 1,319 fF (sum of the extracted netlist's 819 capacitors) |
| DRC, LVS | clean, matched (signoff/ota1.toml, CI run 22) |

![First OTA layout](ota1_layout.png)

## Plots

Made by scripts/datasheet_plots.py from the recorded model runs of CI run 19 (runs/ci/model/ holds CI run 21's,
the same files as CI run 22's, whose SNDR figures are the same). The
model's spectrum is one 16384-cycle record at tone bin 11 and the peak amplitude. The SNDR curve takes
8 of the model's 24 tones at each amplitude and starts at -30 dBFS, because below that the
measurement's leak check reads the noise beside a small tone as leakage.

![Model spectrum at the peak](model_spectrum.png)

![SNDR against amplitude](sndr_amplitude.png)

![Transistor sine run beside the model](sine_model.png)

The transistor sine run beside the model: sine attempt 4's fast-mode run at ss_1p08_m40 (runs/sine.md),
the whole modulator on transistors with the first OTA extracted, -4 dBFS at tone bin 5 of a 4096-cycle
record, beside the model without noise at the same corner, amplitude, tone and record length, with its
block figures from CI run 16's model run at that corner (`scripts/datasheet_plots.py --sine ...
--sine-model runs/ci/model/ss_1p08_m40.json`). Transients carry no device noise, so both are SQNR with
distortion: 70.7 dB on transistors, 73.0 dB in the model on the same record, and 68.9 dB to 75.3 dB in
the model over 32 records. The fast-mode run at tt_1p20_27 made for this plot stopped with a time step
too small at cycle 1238 (signoff/pending, stall_cold). doc/sine_spectrum.png is sine attempt 3's
transistor spectrum beside the ideal loop, on the design before SNDR attempt 1, from
scripts/sine_runs.py.
