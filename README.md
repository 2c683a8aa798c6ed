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

Unless another run is named, every figure below comes from CI run 22 in runs/ci.md (`bash .ci/run` in a
clean clone with the specification's folder beside it, commit d4209f7, whose circuits, layout and
benches the current commit carries unchanged). Its verdict was SIGNOFF OPEN: the two rows that failed,
ota1_cmrr (recorded as out of reach) and ota2_cm_pm, are listed in signoff/pending, and both planted
faults were caught. In that run every bench that holds the first OTA simulated its extracted layout (Magic, through
signoff) and every other block its schematic, and the model took its block figures from the same
netlists. "Worst" is the worst value over the four locked corners, and over both modes or both VCM
extremes where the row has them. Rows marked unmet stand in signoff/pending.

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

The SNDR rows hold for the model's 24 tones, 2 to 11 kHz in fast mode and 0.5 to 2.7 kHz in slow mode,
and the rows' SNDR measurement reads tones up to a quarter of the band. In the model, with a tone at a
third of the band (about 16 kHz), the fast-mode peak falls below 70 dB at ss_1p08_85 (68.2 dB to 69.1 dB
over three noise seeds) and at ss_1p08_m40 (68.8 dB at worst), failing. Slow mode holds 70 dB there
(runs/sndr/band_tones.md, the model on the block figures of CI runs 21 and 22, listed in
signoff/pending).

Our own rows, from the same run:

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

Outside CI:

- The rows of `make mismatch`, `make slow-corners` and `make crossings` and sine attempt 3 were
  recorded on the design before SNDR attempt 1 (runs/mismatch.md, runs/dac_skew.md,
  runs/slow_corners.md, runs/crossings.md, runs/sine.md) and were not run again on the current one.
  There every block row held at the three crossings as then read, slow mode held both rows at every
  corner, and three of the five sine runs met both judgements, with fast mode at ff_1p32_85 at -79.95 dBc of second
  harmonic against -80 dBc and slow mode at ff_1p32_85 swinging its second integrator to 1.152 times the
  ideal loop's against 1.15.
- The second OTA's AC bench alone at the crossings, on the current design (schematic,
  runs/crossings.md): ota2_cm_pm reads 39.5 deg at ss_1p08_85_bcs and 36.2 deg at ff_1p08_85_bcs in
  slow mode, failing.
- Sine runs on the current design (runs/sine.md, sine attempt 4, transistors with the first OTA
  extracted and every other block as a schematic): the fast-mode run at ss_1p08_m40 ran
  its 4128 cycles and met both judgements (SNDR 70.7 dB against the ideal loop's 74.6 dB, largest
  harmonic -94.5 dBc, swings 1.05 and 1.11 times the ideal loop's). The slow-mode run at ss_1p08_m40
  stopped with a time step too small at cycle 48 and the fast-mode run at tt_1p20_27 at cycle 1238
  (listed in signoff/pending, stall_cold).
- The model at the crossings (`make model-crossings` on the circuits of CI run 16, runs/crossings.md):
  70.5 dB fast and 70.9 dB slow at ss_1p08_85_bcs, 70.5 dB and 71.0 dB at ff_1p08_85_bcs, 72.3 dB and
  71.5 dB at ff_1p32_m40_wcs.
- The DAC step skew under mismatch (`signoff sim benches/mismatch.toml dac_skew` on the same circuits,
  schematic, runs/dac_skew.md): 15.3 ps at worst of 40 samples, 2 outside the own 10 ps (listed in signoff/pending).

The drawn first OTA (layout/ota1.tcl, doc/ota1_layout.png) is 243.6 um by 129.84 um, 31,629 um2, with
1,319 fF of extracted wiring capacitance, the sum of the 819 capacitors in the extracted netlist
(signoff/ota1.toml in CI run 22: DRC clean, LVS matched).

## Error model

The model (storvo/model.py, bench `model`, `make model`) is the loop as netlisted, simulated in
continuous time with exact discretization between DAC steps. At each corner it takes every figure from
its own ngspice runs: the element values, both OTAs' loaded AC responses fitted with poles and zeros,
the DAC delay from a transient of the comparator and DAC driver, the worst of three comparator offset
samples, the lift of the second integrator's output when the comparator resets (which moves only the
swings), and the input-referred noise spectrum of both integrators from .noise (flicker included, an
estimate). It prints the peak SNDR as each effect joins the loop, so the loss budget is in every run's
output (runs/ci/model/). The datasheet (doc/datasheet.md) gives it at each mode's worst corner.

- In CI run 22 the OTAs' gain and bandwidth, the loop delay and the comparator offset cost 1.5 dB at
  most (ff_1p32_85, both modes) and elsewhere nothing that the measurement resolves. Noise costs 0.6 dB
  to 2.4 dB (estimates from .noise). Before SNDR attempt 3 it cost 1.7 dB to 4.3 dB, most of it the first
  OTA's first-stage flicker, which attempt 3's wider units lowered (runs/sndr/).
- The model's discrete-time equivalent NTF, run through pydsm 0.15.2 (PyPI, built from source against
  Debian's libopenblas-dev) with the same SNDR measurement, gives a peak within 1 dB of the model's own
  ideal figure (tests/test_pydsm.py).
- Beside the transistor sine runs of sine attempt 3 (runs/sine.md, the design before SNDR attempt 1),
  the first integrator's swing agrees within 10 % in all five runs, the second integrator's transistor
  peak is 8 % to 16 % above the model's of then, and each transistor SNDR lies inside the model's
  spread over 32 records. The excess is the comparator's reset, which lifts the second OTA's outputs
  for about 10 ns after each falling edge. The model now takes that lift from a block run and reads its
  swings with it: beside sine attempt 4's fast-mode run at ss_1p08_m40, on the current design, the
  model's peaks are within 2 % (first integrator) and 6 % (second) of the transistors', and beside CI
  run 19's +0.6 FS runs within 9 % and 8 % at every corner (runs/sine.md). Attempt 3's runs were not
  compared again. doc/sine_model.png plots attempt 4's run beside the model without the lift.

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
  discarded, seven runs at once (fast mode at tt_1p20_27, ss_1p08_85, ff_1p32_85 and ss_1p08_m40, slow
  mode at tt_1p20_27, ff_1p32_85 and ss_1p08_m40), beside the ideal loop at each corner's element
  values. Each run took 2.8 h to 3.1 h of one core in sine attempt 3. A run that stops with a time step
  too small runs once more from the start (below). `make model-sine` runs the model without noise on
  the same records. runs/sine.md records each attempt and the model beside them.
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
| scripts/ | sweeps and records outside CI: sine runs, crossings table, record scatter, DAC skew, Rdac2 sweep, SNDR stability, SNDR with tones across the band, the datasheet's plots |
| tests/ | pytest tests, their cases, and the planted fault patches |
| runs/ | recorded runs: the CI record (ci.md, ci/), the SNDR attempts (sndr/), crossings, sine runs and the model beside them (sine.md, sine_model/), mismatch, slow mode at every corner, the Rdac2 sweep of the ideal loop (k2d_cz), CMRR attempts, timing |
| doc/ | datasheet, design review table, design notes, and the plots and layout picture |

## What we do not do yet

- Both SNDR rows are met with little margin in the model (CI run 22): 1.0 dB fast at ff_1p32_85 and
  0.8 dB slow at ss_1p08_85, against about 0.5 dB that the peak moves between tone sets
  (runs/sndr/stability.md). They rest on SNDR attempt 3 (runs/sndr/attempt3.md), which costs 0.23 mW
  more in fast mode than the design before it (0.677 mW in CI run 16 against 0.445 mW in CI run 12 at
  typical, transistors with the first OTA extracted) and takes slow-mode power to 0.371 mW, further
  from the 0.2 mW stretch row.
- The long-transient stall is not cured. Its root is in the tools: the kit's PSP 103 Verilog-A has no
  voltage limiting, and ngspice's OSDI evaluation starts a rejected step from the last Newton iterate,
  so a diverged step never recovers (design notes). The dc, start-up and sine runs therefore try looser
  step control first and run again from the start at the testbench's own settings after a stall. That
  carries CI's short runs, but the 4096-cycle slow-mode sine run at ss_1p08_m40 still stops, at cycle
  847 and then at cycle 48 (sine attempt 5, runs/sine.md, listed in signoff/pending).
- CI's cost depends on the machine. Run 21 took 2135 s and about 15,360 core-seconds on 8 cores, and
  run 19 bound to two cores 6830 s (run 20), against 30 minutes on 8 cores and 100 minutes on two. Run
  22, with the same transients to the time point, took 769 s and about 5,470 core-seconds on another
  machine of the same kind (runs/ci.md, listed in signoff/pending).
- Only the first OTA is drawn. Every other block is simulated as a schematic.
- Storvo has no logic, so it has no logic fault, no OpenROAD flow and no Icarus reset test. The sinc3
  decimator that the specification names as later work brings them.
