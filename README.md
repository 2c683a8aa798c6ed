# Storvo

Storvo is a second-order continuous-time delta-sigma modulator with a 1-bit quantizer, for a
microcontroller's audio and sensor ADC. It is built from IHP SG13G2 sg13_lv devices and runs from 1.08 V
to 1.32 V over -40 C to 85 C with no trim. Two active-RC integrators, each around the NMOS-inverter
two-stage OTA of Tanaka and Tanimoto ("Design of 1 V Operating Fully Differential OTA Using NMOS
Inverters", Section 3), form a CIFB loop that NRZ resistor DACs close. A StrongARM comparator samples on
the rising clock edge, and two twin flip-flops retime both sides of its decision on the falling edge,
so the DAC pulse is half a cycle late and steps at the same time in either direction. A resistor in series with the second integrating capacitor compensates that delay, and an
rppd T-network from the second integrator back to the first moves the NTF zeros into the band.

MODE selects the speed: 6.4 MHz for a 50 kHz band (fast, MODE = 1) or 1.6 MHz for 12.5 kHz (slow,
MODE = 0), both at an OSR of 64. Slow mode multiplies every integrating capacitor by four and keeps every
resistor, so the normalized loop is the same in both modes.

```
                +--------------- resonator (rppd T-network) ----------------+
                |                                                           |
                v                                                           |
 INP/INN -Rin1-(+)-[ integ1: ota1, C1 bank ]-R2-(+)-[ integ2: ota2, Rz + C2 bank ]-+-[ cmp ]-+ Q/QB
                ^                               ^                                          |
                +-Rdac1------ DP/DN ----- Rdac2-+--------------[ dacdrv ]<-----------------+
                                                                    +-> BS

 bias (IBIAS, MODE) -> VBP1, VBPO1 to ota1; VBP2, VBPO2 to ota2; VCM to its pin
```

## Results

Unless another run is named, every figure below comes from CI run 9 in runs/ci.md (`bash .ci/run` in a
clean clone, commit 0aa29a4, verdict SIGNOFF OPEN, 1949 s), with the twin flip-flops and DAC chains;
run 10 (commit 3b7b887) gave the same figures. In that run every bench that holds the first
OTA simulated its extracted layout (Magic, through signoff), and every other block its schematic; the
Source column says "extracted" where the first OTA is in the bench. "Worst" is the worst value over the
four locked corners, and over both modes or both VCM extremes where the row has them. Rows marked unmet
stand in signoff/pending. The model is not built, so no SNDR row has a figure yet.

| Row | Limit | Typical (tt_1p20_27) | Worst, where | Source |
|---|---|---|---|---|
| Peak SNDR, fast mode (sndr_fast) | at least 70 dB | not measured | not measured | model, not built |
| Peak SNDR, slow mode (sndr_slow) | at least 70 dB | not measured | not measured | model, not built |
| First OTA DC gain in the modulator (ota1_gain) | at least 46 dB | 55.5 dB fast, 54.2 dB slow | 50.3 dB, ff_1p32_85 slow | extracted |
| First OTA DC gain, OTA alone (ota1.toml) | at least 46 dB | 57.4 dB fast, 55.2 dB slow | 47.4 dB, ff_1p32_85 slow | extracted |
| Second OTA DC gain (ota2_gain) | at least 46 dB | 57.0 dB fast, 54.8 dB slow | 48.2 dB, ff_1p32_85 slow | schematic |
| First integrator loop margin (int1_pm) | at least 50 deg | 63.3 deg fast, 70.5 deg slow | 58.6 deg, ff_1p32_85 fast | extracted |
| Second integrator loop margin (int2_pm) | at least 50 deg | 74.9 deg fast, 68.4 deg slow | 64.3 deg, ff_1p32_85 slow | schematic |
| First OTA common-mode loop margin (ota1_cm_pm) | at least 45 deg | 63.1 deg fast, 56.1 deg slow | 49.3 deg, ff_1p32_85 slow | extracted |
| Second OTA common-mode loop margin (ota2_cm_pm) | at least 45 deg | 66.1 deg fast, 54.2 deg slow | 46.2 deg, ff_1p32_85 slow | schematic |
| First OTA CMRR at 10 kHz, worst of 20 samples (ota1_cmrr) | at least 50 dB | 33.2 dB fast, 29.3 dB slow | 29.3 dB, slow, sample 9 (unmet, out of reach) | extracted |
| Start-up (startup) | at most 32 cycles | 17 fast, 4 slow | 27, ss_1p08_m40 fast | extracted |
| Bitstream mean at +0.25 FS, fast (dc_mean) | 0.22 to 0.28 | 0.25 | 0.258, ff_1p32_85 | extracted |
| Model against transistors (model_err) | at most 0.02 | not measured | not measured | model, not built |
| Supply power, fast, 1.2 V (power_fast) | at most 0.75 mW | 0.450 mW | typical only | extracted |
| Bitstream mean at +0.25 FS, slow (dc_mean_slow) | 0.22 to 0.28 | 0.242 | typical only | extracted |
| Stretch: slow-mode power (power_slow_stretch) | at most 0.2 mW | 0.238 mW (unmet) | typical only | extracted |
| Stretch: fast-mode SNDR (sndr_fast_stretch) | at least 76 dB | not measured | not measured | model, not built |

Our own rows, from the same run unless named:

| Row | Limit | Typical (tt_1p20_27) | Worst, where | Source |
|---|---|---|---|---|
| VCM window (vcm_window) | 0.35 V to 0.6 V | 0.518 V fast, 0.518 V slow | 0.490 V at ff_1p32_85 slow, 0.570 V at ss_1p08_85 fast | schematic |
| Second loop crossover over the clock (int2_speed) | at least 3 | 5.77 fast, 4.16 slow | 3.14, ss_1p08_85 slow | schematic |
| OTA output headroom at +0.6 FS, fast (headroom_fast) | at least 0.15 V | 0.352 V | 0.295 V, ss_1p08_85 | extracted |
| OTA output headroom at +0.6 FS, slow, every corner (headroom_slow_corners) | at least 0.15 V | 0.337 V | 0.275 V, ff_1p32_85, runs/slow_corners.md | extracted |
| Slow-mode mean at every corner (dc_mean_slow_corners) | 0.22 to 0.28 | 0.242 | 0.242 to 0.25 over the corners, runs/slow_corners.md | extracted |
| Mean under mismatch, 5 samples, fast (dc_mean_mismatch) | 0.22 to 0.28 | 0.242 to 0.25 | typical only, runs/mismatch.md | extracted |
| DAC step skew under mismatch, 20 samples per VCM extreme (dac_skew_mismatch) | -10 ps to 10 ps | -8.7 ps to 14.2 ps (unmet) | typical only, runs/dac_skew.md | schematic |
| Comparator offset, 20 samples (cmp_offset) | -15 mV to 15 mV | -3.0 mV to 5.0 mV | typical only | schematic |
| Second OTA offset, 20 samples per mode (ota2_offset, printed) | -15 mV to 15 mV | -8.1 mV to 6.5 mV | typical only, CI run 8 (now in `make mismatch`) | schematic |
| Slow bank time constant over Ts (capbank_tau) | at most 0.02 | 0.0029 | 0.0092, ss_1p08_m40, VCM 0.6 V | schematic |
| Slow over fast bank capacitance (capbank_ratio) | 3.96 to 4.04 | 4.000 | 3.9997, ss_1p08_m40, VCM 0.6 V | schematic |
| Comparator decision on 1 mV (cmp_resolve) | at most 20 ns | 5.2 ns | 10.3 ns, ss_1p08_m40, VCM 0.35 V | schematic |
| Latch holds through reset (cmp_latch_hold) | 1 | 1 | 1 everywhere | schematic |
| Retimed output follows each decision (cmp_retime) | 1 | 1 | 1 everywhere | schematic |
| Flip-flop hold margin (cmp_ff_hold) | at least 10 ns | 80.2 ns | 79.9 ns, ff_1p32_85 | schematic |
| DAC driver on-resistance over 100 kohm (dac_ron) | at most 0.01 | 0.0029 | 0.0054, ss_1p08_m40, VCM 0.35 V | schematic |
| DAC step skew, rising less falling (dac_skew) | -10 ps to 10 ps | 0.5 ps, 0.8 ps | 1.8 ps, ss_1p08_m40, VCM 0.6 V | schematic |
| Comparator and DAC driver current (cmp_supply) | at most 30 uA | 2.3 uA, 3.0 uA | 3.8 uA, ff_1p32_85, VCM 0.6 V | schematic |

At typical the dc command also gave bitstream means of -0.5 at -0.5 FS and 0.602 at +0.6 FS (extracted
first OTA). The first OTA's input offset, printed by ota1_cmrr for each of its 20 samples, spread from
-2.5 mV to 3.7 mV in fast mode and from -6.8 mV to 8.4 mV in slow mode (extracted). The run's full
figures are in runs/ci/values.csv and runs/ci/table.md, copied from that run's build/signoff/storvo/spec folder.

The drawn first OTA (layout/ota1.tcl, doc/ota1_layout.png) is 221.8 um by 66.07 um, 14,654 um2, with
743 fF of extracted wiring capacitance (signoff/ota1.toml in CI run 9: DRC clean, LVS matched).

Outside CI:

- Crossings (runs/crossings.md, `make crossings` on the fixed DAC timing, extracted first OTA): every
  row held at ss_1p08_85_bcs, ff_1p32_m40_wcs and ff_1p08_85_bcs in both modes. The thinnest were
  ota2_cm_pm 46.1 deg and ota2_gain 47.9 dB at ff_1p08_85_bcs in slow mode, and int2_speed 3.59 at
  ss_1p08_85_bcs in slow mode. Start-up took 16 cycles at most and the DAC step skew 1.3 ps at most.
- Transistor sine runs (runs/sine.md, `make sine`, attempt 3 at commit a8287ab with the twin flip-flops
  and DAC chains, extracted first OTA): all five runs ran to the end. Three met both judgements: fast
  mode at tt_1p20_27 (72.6 dB against the ideal loop's 75.7 dB, largest harmonic -98.5 dBc), fast mode
  at ss_1p08_85 (70.9 dB, -89.1 dBc) and slow mode at tt_1p20_27 (72.6 dB, -94.0 dBc). Fast mode at
  ff_1p32_85 read -79.95 dBc of second harmonic against -80 dBc, and slow mode at ff_1p32_85 swung its
  second integrator to 1.152 times the ideal loop's against 1.15. The DAC timing fix took the fast-mode
  second harmonic at ss_1p08_85 from -74.7 dBc (attempt 2) to below -89 dBc. At ff_1p32_85 the ideal
  loop alone (Python, no transistors, scripts/record_scatter.py) reaches -80.4 dBc (fast) and -78.9 dBc (slow) of harmonic reading and moves its peaks by
  -9 % to +7 % over 32 records, so both misses lie within the judgements' own scatter (runs/sine.md).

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
| BS | output | bitstream, high for +1, changes after the falling clock edge (buffered in the DAC driver, 10 fF in the benches) |

## Set-up and use

Two commands do everything on a fresh machine of this kind, from the project's root:

```
make dc      # the main job: the whole modulator at DC in fast mode, at tt_1p20_27
make check   # the tests: pytest, the layout rule measurement, then signoff run on each configuration
```

Both install the Python packages they need (requirements.txt, and for the tests also
tests/requirements.txt with Debian's libopenblas-dev), netlist the xschem cells into build/, and draw
the first OTA into build/layout/ota1.gds with Magic. `make model` runs the error model at one corner
(`CORNER=ss_1p08_85 make model`, about five minutes of one core).
Six more targets run outside CI, because they take long and the specification does not ask them at
every corner:

- `make crossings` runs each block's shortest bench in both modes at three crossings of transistor,
  passive, supply and temperature corners that no locked corner covers (about 13 minutes on three cores).
  `make model-crossings` runs the model there. runs/crossings.md records the figures of both.
- `make sine` runs the whole modulator on transistors with a -4 dBFS sine for 4096 cycles after 32
  discarded, five runs at once (fast mode at tt_1p20_27, ss_1p08_85 and ff_1p32_85, slow mode at
  tt_1p20_27 and ff_1p32_85), beside the ideal loop at each corner's element values. Each run took
  2.8 h to 3.1 h of one core in attempt 3. `make model-sine` runs the model without noise on the same
  records. runs/sine.md records each attempt and the model beside them.
- `make mismatch` runs the whole modulator at +0.25 FS over five fixed-seed mismatch samples at typical
  (row dc_mean_mismatch), the DAC step skew over 20 (row dac_skew_mismatch) and the second OTA's offset
  over 20 per mode (row ota2_offset, printed). runs/mismatch.md and runs/dac_skew.md record their figures.
- `make slow-corners` runs slow mode at +0.25 and +0.6 FS at every locked corner (rows
  dc_mean_slow_corners and headroom_slow_corners). CI runs slow mode at +0.25 FS at typical, which is
  what the specification asks. runs/slow_corners.md records its figures.

CI runs `.ci/run`, which installs the system packages, calls `make check`, and prints signoff/pending.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem, Magic,
KLayout's Python module and the IHP SG13G2 kit under $PDK_ROOT. signoff judges every row of the specification at every locked corner.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which CI prints.

## Layout of the sources

| Path | Contents |
|---|---|
| xschem/ | leaf cells: ninv, ninvs, bias, ota1, ota2, capbank, cmp, dacdrv. bias, ota1 and ota2 are typed out by xschem/typeout.py, cmp and dacdrv by xschem/typeout_cmp.py, both through the one writer xschem/sheet.py |
| spice/ | hand-written levels above them: integ1, integ2, storvo |
| benches/ | ngspice decks, one per bench, and the shared testbench includes |
| storvo/ | Python: the error model (model.py) and its block runs (blocks.py, noise.py, offset.py), the ideal loop, the dc and sine commands, the Hann-windowed SNDR measurement, and the measurements the benches use |
| signoff/ | storvo.toml and ota1.toml (the drawn first OTA), the locked limits they include, and the pending list |
| layout/ | the first OTA's Magic script (layout/ota1.tcl), the GDS marker and picture scripts, and our own rule measurement (layout/rules.py) |
| scripts/ | sweeps and records outside CI: sine runs, crossings table, record scatter, DAC skew, Rdac2 sweep, SNDR stability, the datasheet's plots |
| tests/ | pytest tests, their cases, and the planted fault patches |
| runs/ | recorded runs: the CI record (ci.md, ci/), the SNDR attempts (sndr/), crossings, sine runs and the model beside them (sine.md, sine_model/), mismatch, slow mode at every corner, the Rdac2 sweep of the ideal loop (k2d_cz), CMRR attempts, timing |
| doc/ | datasheet, design review table, design notes, and the plots and layout picture |

## What we do not do yet

- The Python error and noise model is not built, so sndr_fast, sndr_slow and model_err stand pending. The
  ideal loop (storvo/ideal.py) that will become its core is built and tested.
- The datasheet is not written.
- Two of the five transistor sine runs of attempt 3 missed a judgement narrowly, at ff_1p32_85 in each
  mode (runs/sine.md, listed in signoff/pending).
- CI took 1949 s in run 9 and 1905 s in run 10, over the 30 minutes that the project aims at on 8
  cores (runs/ci.md, listed in signoff/pending).
- Only the first OTA is drawn. Every other block is simulated as a schematic.
- Storvo has no logic, so it has no logic fault, no OpenROAD flow and no Icarus reset test. The sinc3
  decimator that the specification names as later work brings them.
