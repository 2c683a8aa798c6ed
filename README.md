# Storvo

Storvo is a second-order continuous-time delta-sigma modulator with a 1-bit quantizer, for a
microcontroller's audio and sensor ADC. It is built from IHP SG13G2 sg13_lv devices and runs from 1.08 V
to 1.32 V over -40 C to 85 C with no trim. Two active-RC integrators, each around the NMOS-inverter
two-stage OTA of Tanaka and Tanimoto ("Design of 1 V Operating Fully Differential OTA Using NMOS
Inverters", Section 3), form a CIFB loop that NRZ resistor DACs close. A StrongARM comparator samples on
the rising clock edge, and a flip-flop retimes its decision on the falling edge, so the DAC pulse is half
a cycle late. A resistor in series with the second integrating capacitor compensates that delay, and an
rppd T-network from the second integrator back to the first moves the NTF zeros into the band.

MODE selects the speed: 6.4 MHz for a 50 kHz band (fast, MODE = 1) or 1.6 MHz for 12.5 kHz (slow,
MODE = 0), both at an OSR of 64. Slow mode multiplies every integrating capacitor by four and keeps every
resistor, so the normalized loop is the same in both modes.

```
                +--------------- resonator (rppd T-network) ----------------+
                |                                                           |
                v                                                           |
 INP/INN -Rin1-(+)-[ integ1: ota1, C1 bank ]-R2-(+)-[ integ2: ota2, Rz + C2 bank ]-+-[ cmp ]-+-> BS
                ^                               ^                                          |
                +-Rdac1------ DP/DN ----- Rdac2-+--------------[ dacdrv ]<-----------------+

 bias (IBIAS, MODE) -> VBP1, VBPO1 to ota1; VBP2, VBPO2 to ota2; VCM to its pin
```

## Results

Every figure below comes from CI run 3 in runs/ci.md (`bash .ci/run` in a clean clone, verdict
SIGNOFF OPEN), simulated on schematics: no block is drawn yet, and the model is not built. "Worst" is the
worst value over the four locked corners, and over both modes or both VCM extremes where the row has
them. Rows marked unmet stand in signoff/pending.

| Row | Limit | Typical (tt_1p20_27) | Worst, where | Source |
|---|---|---|---|---|
| Peak SNDR, fast mode (sndr_fast) | at least 70 dB | not measured | not measured | model, not built |
| Peak SNDR, slow mode (sndr_slow) | at least 70 dB | not measured | not measured | model, not built |
| First OTA DC gain (ota1_gain) | at least 46 dB | 54.4 dB fast, 54.1 dB slow | 51.1 dB, ff_1p32_85 fast | schematic |
| Second OTA DC gain (ota2_gain) | at least 46 dB | 52.1 dB fast, 51.3 dB slow | 48.5 dB, ff_1p32_85 fast | schematic |
| First integrator loop margin (int1_pm) | at least 50 deg | 70.4 deg fast, 67.0 deg slow | 64.0 deg, ff_1p32_85 slow | schematic |
| Second integrator loop margin (int2_pm) | at least 50 deg | 64.2 deg fast, 65.9 deg slow | 63.2 deg, ff_1p32_85 fast | schematic |
| First OTA common-mode loop margin (ota1_cm_pm) | at least 45 deg | 57.8 deg fast, 58.7 deg slow | 52.2 deg, ff_1p32_85 fast | schematic |
| Second OTA common-mode loop margin (ota2_cm_pm) | at least 45 deg | 75.9 deg fast, 70.3 deg slow | 65.9 deg, ff_1p32_85 slow | schematic |
| First OTA CMRR at 10 kHz, worst of 20 samples (ota1_cmrr) | at least 50 dB | 32.1 dB fast, 26.5 dB slow | 26.5 dB, slow, sample 8 (unmet) | schematic |
| Start-up (startup) | at most 32 cycles | 16 fast, 11 slow | 28, ss_1p08_m40 fast | schematic |
| Bitstream mean at +0.25 FS, fast (dc_mean) | 0.22 to 0.28 | 0.25 | 0.25 at every corner | schematic |
| Model against transistors (model_err) | at most 0.02 | not measured | not measured | model, not built |
| Supply power, fast, 1.2 V (power_fast) | at most 0.75 mW | 0.409 mW | typical only | schematic |
| Bitstream mean at +0.25 FS, slow (dc_mean_slow) | 0.22 to 0.28 | 0.25 | typical only | schematic |
| Stretch: slow-mode power (power_slow_stretch) | at most 0.2 mW | 0.173 mW | typical only | schematic |
| Stretch: fast-mode SNDR (sndr_fast_stretch) | at least 76 dB | not measured | not measured | model, not built |

Our own rows, from the same run:

| Row | Limit | Typical (tt_1p20_27) | Worst, where | Source |
|---|---|---|---|---|
| VCM window (vcm_window) | 0.35 V to 0.6 V | 0.562 V fast, 0.387 V slow | 0.614 V at ss_1p08_85 fast, 0.345 V at ff_1p32_85 slow (unmet) | schematic |
| Slow bank time constant over Ts (capbank_tau) | at most 0.02 | 0.0029 | 0.0092, ss_1p08_m40, VCM 0.6 V | schematic |
| Slow over fast bank capacitance (capbank_ratio) | 3.96 to 4.04 | 4.000 | 3.9997, ss_1p08_m40, VCM 0.6 V | schematic |
| Comparator decision on 1 mV (cmp_resolve) | at most 20 ns | 5.1 ns | 10.2 ns, ss_1p08_m40, VCM 0.35 V | schematic |
| Latch holds through reset (cmp_latch_hold) | 1 | 1 | 1 everywhere | schematic |
| Retimed output follows each decision (cmp_retime) | 1 | 1 | 1 everywhere | schematic |
| Flip-flop hold margin (cmp_ff_hold) | at least 10 ns | 80.2 ns | 79.9 ns, ff_1p32_85 | schematic |
| DAC driver on-resistance over 100 kohm (dac_ron) | at most 0.01 | 0.0029 | 0.0054, ss_1p08_m40, VCM 0.35 V | schematic |
| Comparator and DAC driver current (cmp_supply) | at most 30 uA | 1.9 uA | 2.5 uA, ff_1p32_85 | schematic |

At typical the dc command also gave bitstream means of -0.5 at -0.5 FS and 0.602 at +0.6 FS, and the
first OTA's input offset spread from -5.6 mV to 6.0 mV over the 20 samples. The run's full figures are
in runs/ci/values.csv and runs/ci/table.md, copied from that run's build/signoff/storvo/spec folder.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IBIAS | input | 10 uA into the pin from the bench |
| MODE | input | 1 fast, 0 slow, static while converting |
| CLK | input | 6.4 MHz or 1.6 MHz, 50 % duty |
| INP, INN | input | full scale plus and minus 0.6 V differential, centred on VCM |
| VREFP, VREFN | input | VCM + 0.3 V and VCM - 0.3 V |
| VCM | output | common-mode reference for the input driver and the reference buffer |
| BS | output | bitstream, high for +1, changes after the falling clock edge |

## Set-up and use

Two commands do everything on a fresh machine of this kind, from the project's root:

```
make dc      # the main job: the whole modulator at DC in fast mode, at tt_1p20_27
make check   # the tests: pytest, the layout rule measurement, then signoff run on each configuration
```

Both install the Python packages they need (requirements.txt), netlist the xschem cells into build/, and
draw the first OTA into build/layout/ota1.gds with Magic.
Three more targets run outside CI, because they take long and the specification does not ask them at
every corner:

- `make crossings` runs each block's shortest bench in both modes at three crossings of transistor,
  passive, supply and temperature corners that no locked corner covers (about 25 minutes on two cores).
  runs/crossings.md records its figures.
- `make sine` runs the whole modulator on transistors with a -4 dBFS sine for 4096 cycles after 32
  discarded, five runs at once (fast mode at tt_1p20_27, ss_1p08_85 and ff_1p32_85, slow mode at
  tt_1p20_27 and ff_1p32_85), beside the ideal loop at each corner's element values (about two and a half
  hours of five cores). runs/sine.md records each attempt, and doc/sine_spectrum.png is to hold one
  spectrum.
- `make mismatch` runs the whole modulator at +0.25 FS over five fixed-seed mismatch samples at typical
  (row dc_mean_mismatch, about 10 minutes on two cores). runs/mismatch.md records its figures.
CI runs `.ci/run`, which installs the system packages, calls `make check`, and prints signoff/pending.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem, Magic,
KLayout's Python module and the IHP SG13G2 kit under $PDK_ROOT. signoff judges every row of the specification at every locked corner.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which CI prints.

## Layout of the sources

| Path | Contents |
|---|---|
| xschem/ | leaf cells: ninv, bias, ota1, ota2, capbank, cmp, dacdrv (bias, ota1 and ota2 are typed out by xschem/typeout.py) |
| spice/ | hand-written levels above them: integ1, integ2, storvo |
| benches/ | ngspice decks, one per bench, and the shared testbench includes |
| storvo/ | Python: the dc and sine commands, the Hann-windowed SNDR measurement, the ideal loop, and the measurements the benches use |
| signoff/ | storvo.toml and ota1.toml (the drawn first OTA), the locked limits they include, and the pending list |
| layout/ | the first OTA's Magic script (layout/ota1.tcl), the GDS marker and picture scripts, and our own rule measurement (layout/rules.py) |
| tests/ | pytest tests, their cases, and the planted fault patches |
| runs/ | recorded runs: the CI record (ci.md, ci/), crossings, sine runs, the Rdac2 sweep of the ideal loop (k2d_cz), CMRR attempts, timing |
| doc/ | design review table, design notes, the layout picture and one sine-run spectrum |

## What we do not do yet

- The Python error and noise model is not built, so sndr_fast, sndr_slow and model_err stand pending. The
  ideal loop (storvo/ideal.py) that will become its core is built and tested.
- The datasheet is not written.
- Only the first OTA is drawn. Every other block is simulated as a schematic.
- Storvo has no logic, so it has no logic fault, no OpenROAD flow and no Icarus reset test. The sinc3
  decimator that the specification names as later work brings them.
