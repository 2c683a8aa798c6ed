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
is named, figures come from CI run 11 (runs/ci.md, commit {{ci_commit}}). Noise figures are estimates from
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

{{modes_table}}

FoM is Schreier's, SNDR + 10 log10(bandwidth / power), from the model's peak SNDR at tt_1p20_27 and the
transistors' supply power at tt_1p20_27 (power excludes the references and the input source, and
includes IBIAS).

## Every row

"Worst" is the worst value over the four locked corners (tt_1p20_27, ss_1p08_m40, ss_1p08_85,
ff_1p32_85), and over both modes or both VCM extremes where the row has them. Rows marked unmet stand in
signoff/pending.

{{rows_table}}

## Loss budget at each mode's worst corner

The model adds one effect at a time to the loop as netlisted at the corner, and gives the peak SNDR after
each. Each step's spread is that of one sweep when the loop changes slightly (about 0.5 dB), so a step
that moves by less costs nothing that the measurement resolves.

{{budget_table}}

The noise is referred to the differential input and counted from the measurement's third bin (781 Hz in
fast mode, 195 Hz in slow mode) to the band edge. From 10 Hz it is {{noise_from_10}}. About 80 % of it is
flicker of the first OTA's first-stage NMOS, after the PMOS loads were lengthened (runs/sndr/attempt1.md).
The second integrator's share is under 0.1 dB. The comparator's own noise is shaped like the
quantization noise, and 5 mV rms on every decision moves the model's peak by less than 0.5 dB
(tests/test_model.py), several times the noise that a StrongARM of this size makes.

## How the model is made

The model (storvo/model.py, bench `model`, `make model`) simulates the loop as netlisted in continuous
time, with exact discretization between DAC steps. Every parameter comes from its own ngspice run at the
same corner: the element values of Rin1, Rdac1, the C1 bank, R2, Rdac2, Rz, Cz, the C2 bank and the
resonator T-network; each OTA's loaded AC response, fitted with poles and zeros, and its input
capacitance; the DAC step after the falling clock edge, from a transient of the comparator and DAC
driver; the comparator's offset, the worst of three fixed-seed mismatch samples; and the input-referred
noise spectrum of both integrators from .noise, flicker included. The noise is drawn with that spectrum's
shape, so the model's SNDR counts it exactly as the measurement does. The SNDR is the Hann-windowed
measurement of the sine runs, on 24 tones (bins 5 to 28 of a 16384-cycle record after 32 discarded
cycles), summed in power at each amplitude from -7 dBFS to -1 dBFS in 0.5 dB steps, noise seed 1. Over
five other tone sets and seeds the peak moved by {{stability}} (runs/sndr/stability.md).

- The model's discrete-time equivalent NTF, run through pydsm's simulateDSM, gives a peak within
  {{pydsm}} of the model's own ideal SQNR (tests/test_pydsm.py).
- model_err: at three DC inputs the model's bitstream means are within {{model_err}} of the
  transistors' over the same 256 cycles.
- Against the transistor sine runs (runs/sine.md), the first integrator's peak swing agrees within 10 %
  in all five runs. The second integrator's transistor peak reads 8 % to 16 % above the model's in four
  of five runs. {{kickback}} Each transistor SNDR lies inside the model's spread over 32 records at its
  corner.

## Layout

The first integrator's OTA is drawn in Magic (layout/ota1.tcl), its matched inverters in common
centroid, and simulated from its extraction in every bench that holds it.

| Figure | Value |
|---|---|
| Bounding box | 243.6 um by 84.09 um |
| Area | 20,484 um2 |
| Extracted wiring capacitance | 984 fF |
| DRC, LVS | clean, matched (signoff/ota1.toml, CI run 11) |

![First OTA layout](ota1_layout.png)

## Plots

Made by scripts/datasheet_plots.py from the recorded model runs of CI run 11 (runs/ci/model/) and the
transistor sine run of runs/sine.md named below.

![Model spectrum at the peak](model_spectrum.png)

![SNDR against amplitude](sndr_amplitude.png)

![Transistor sine run beside the model](sine_model.png)
