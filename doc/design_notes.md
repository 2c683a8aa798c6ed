# Design notes

Each entry is a failure met while building the design, with its cause and the fix. All were seen in
schematic simulations at tt_1p20_27 unless another corner is named.

## Unit inverter and bias

- **Wide PMOS fingers.** A single sg13_lv_pmos finger wider than about 20 um carried less current than a
  20 um one (40 um gave 9.5 uA against 17.7 uA at the same bias). The output stages are therefore built
  of parallel 4 um inverters.
- **Narrow NMOS mirror legs.** 1 um legs carried 27 % less current per um than the 8 um input diode, and
  VCM sat 40 mV low. Every mirror finger is now 2 um by 4 um, and ratios are set by finger count.
- **Parameter names.** A subcircuit parameter called `ln` is read by ngspice as the natural logarithm,
  and the kit's MOS model then fails on an undefined `l`. The inverter's parameters are `w_n l_n w_p l_p`.
- **VCM spread between modes.** The first stage's current scales by four, which moves the NMOS Vgs by
  130 mV to 250 mV at the long channel lengths that DR2 asks for. At typical VCM is 0.562 V fast and
  0.387 V slow, inside the window. At ss_1p08_85 fast (0.614 V) and ff_1p32_85 slow (0.345 V) it is
  outside, and no single unit size holds both ends. Fixed in the second cut by holding the unit's
  current density in slow mode (see below).

## OTAs

- **Averaging-node pole.** The common-mode loop first had 15 degrees of margin, from the pole of the
  3 Mohm averaging resistors with the sense inverter's gate. A 0.4 pF capacitor across each averaging
  resistor cancels it.
- **Low first-OTA crossover.** The first cut had 1.5 pF Miller capacitors and crossed at 4.9 MHz inside
  its integrator. It now has 0.5 pF with 8.3 kohm, and the output NMOS length went from 6 um to 2 um.
- **Second-OTA crossover against margin.** Lowering Cc to reach 1.5 fs (9.6 MHz) in fast mode dropped the
  loop margin to 24 to 33 degrees. By hand estimate the cause is a feedback pole formed by Rz with the
  OTA's input capacitance. Cc stays at 0.75 pF, and the loop crosses at 6.3 MHz at typical, below the plan's 1.5 fs.
- **CMRR.** 20-sample runs gave 26.5 dB at worst against 50 dB. Larger first-stage units gained under
  4 dB for four times the area and broke the common-mode loop through the lower replica-node pole. The
  attempts are recorded under runs/.

## Benches

- **Common-mode DC path.** A plain inductor from output to input as DC feedback also closes a
  common-mode loop at DC. In slow mode the outputs stuck 0.14 V above VCM with the common-mode feedback at
  its limit. The OTA and loop benches use differential-only DC feedback.
- **Duplicate measure names.** A `.meas` followed by a `let` of the same name printed a figure twice with
  two values. Each figure now has one source.
- **Loop crossover.** The second integrator's loop gain rises through 0 dB at low frequency, because Rz
  and C2 set its feedback factor, so the first falling crossing was a 23 kHz one. The loop benches take
  the last falling crossing.
- **Start-up common mode.** The second OTA's output common mode carries about 140 mV of ripple within
  each cycle in the running modulator, so an instantaneous 10 mV window never closes. The start-up bench
  judges the common mode averaged over each clock cycle.
- **Transient tolerance.** With reltol = 1e-3 the whole-modulator transient stopped with a time step too
  small at 3.9 us. All runs keep method = gear and reltol = 1e-4.

## Capacitor banks

- **Switch length.** On this kit a minimum-length NMOS at the virtual ground has a higher threshold than
  a 0.5 um one: 44.9 kohm against 1.74 kohm per 10 um at ss_1p08_m40 with VCM at 0.6 V. The bank switch is
  a 0.5 um NMOS with a 0.2 um PMOS in parallel.
- **Floating bank node.** In fast mode the 3C's inner node had no DC path, and the loop benches' operating
  point failed to converge in fast mode (the transient runs hid it by starting from a ramp). A small NMOS
  on MODE now ties that node to the output side in fast mode, which also shorts the idle 3C.

## Comparator and DAC driver

- **Latch hysteresis.** With the StrongARM outputs driving the NAND latch directly, the comparator stuck
  on its previous decision at 1 mV, because the latch's input capacitance depends on its stored state.
  Two minimum inverters per side now sit between the StrongARM and the latch.
- **Kickback on the input pins.** Reading the comparator's own input pins at the latch edge shows about
  -11 mV of common mode and 6 mV of difference for a few ns after each decision. Offset checks read the
  source nodes instead.
- **Input pair length.** The first comparator pair had a 2 um length, not the unit inverter's 6 um that
  DR2 asks for. At 4 by 6 um the worst decision time at ss_1p08_m40 with the inputs at 0.35 V went from
  5.9 ns to 10.2 ns, against 20 ns.
- **Long control lines.** ngspice rejected a long boolean `let` in the bench. It is split into one term per
  cycle.

## Whole-modulator transients

- **Time step too small at the 85 C corners.** In the first CI run the fast-mode transients at ss_1p08_85
  stopped near 40 us with ngspice naming the IBIAS node, although that node moved by microvolts. A 1 pF
  capacitance on the bench's IBIAS source cured one input level but not another. A maximum step of Ts/100
  instead of Ts/50 cured both, as did a node shunt of 1e12 ohm or reltol = 5e-5, with the same bitstream
  means and power to 0.01 %. The second CI run, with Ts/100 alone, then stalled the same way at
  ff_1p32_85 (42.6 us, +0.25 of full scale), where reltol = 5e-5 and the shunt both ran through. The
  whole-modulator runs now keep the 1 pF, which a real bench source has, the Ts/100 step and
  reltol = 5e-5. The cause looks numerical rather than a circuit fault, since no node moved at the stall.
  The landing review later traced it to the comparator's decision (L4 below), and the 1 pF went.

- **Stalls at the falling edge with attempt 3's sizes (ff_1p32_85).** CI run 13's two dc stalls fell
  on falling clock edges, 0.05 ns and 0.1 ns after the edge's midpoint (19.75 us and 39.906 us), not
  in a decision. Run again by hand, CI run 13's -0.5 FS deck stopped at the same time, so the stall is
  deterministic for a given deck. With every node saved, its last accepted steps were 20, 40, 80 and
  160 ps from the breakpoint 0.25 ns before the edge, with the clock buffer switching and the slave
  latch about to take a new decision. The next step, capped at 0.2 ns by the breakpoint 0.25 ns after
  the edge, would span the clock buffer, the slave latch, Q and the first DAC stages. Newton diverged
  on it, and every shorter retry down to 4e-21 s failed as well, as the kit notes describe once an
  iterate has turned to NaN. ngspice named ibias and mode, the first nodes of its list. Since chgtol
  went to 1e-12 C, the truncation error of these femtofarad nodes no longer shortens that step. The
  trigger was not isolated further: a step that spans the whole flip-flop transfer, on nodes of a few
  femtofarads with no wire load. Change: every comparator and DAC-driver net that had no wire load got
  the cells' 2 fF local estimate (design review M4), which the specification asks for anyway. What it showed: at
  ff_1p32_85 in fast mode, CI run 13's cells and the same cells with the wire loads each ran five
  more 288-cycle transients to the end (-0.3, -0.1, +0.1, +0.4 and +0.5 FS), and the wire-load cells
  ran the dc command's three as well. Without the loads that makes 2 stalls in 2,304 cycles, with them
  none in 2,304, which alone does not show a cure. CI runs 16 and 17 then ran all of their
  whole-modulator transients to the end (runs/ci.md), and the two stalls of sine attempt 4 both fell
  after a rising edge, none at a falling one (next note, runs/sine.md). These decks were hand-made
  copies in /tmp and are not committed.

- **The cold-corner stall with the wire loads (M7).** With the wire loads in, the 4096-cycle slow-mode
  sine run at ss_1p08_m40 (commit 8165cc7) stopped at cycle 48, 3.35 ns after a rising edge. Its deck
  with every node saved stopped at the same time. The decision had resolved, and the NAND SR latch was
  flipping (LQ from 1.1 V to 0.26 V in one accepted step of 184 ps); the step after it, doubled to
  about 370 ps with no breakpoint before 6 ns, did not converge, and no shorter retry did. That is the
  stall of M7: past the 3 ns end of the decision grid, where the slowest corner's decision and latch
  still move. So the wire loads do not cure it. A trial grid with points every 0.5 ns from 3.5 ns to
  11 ns after each rising edge (four more pulse sources) was run on the same deck cut to 310 cycles,
  and so was the deck as it stands. Both ran to the end, because shortening the run alone changed the
  trajectory, in the same 1106 s of CPU. In a 64-cycle fast-mode timing run at tt_1p20_27 the trial
  grid cost 36 % more accepted points and 28 % more CPU (15,892 points, 257 s, against 11,660 points,
  200 s, run at once). It was not adopted, since CI is already over its time (M5). The stall stays in
  signoff/pending (stall_cold). These decks were hand-made copies and are not committed.

- **Why a stalled run never recovers (M7).** Two facts of the tools explain it. The kit's PSP 103
  Verilog-A source (libs.tech/verilog-a/psp103) calls no `$limit`, so ngspice gets no junction or
  gate-voltage limiting from it, unlike SPICE's built-in MOS models, and a Newton step on a
  near-singular Jacobian goes unbounded. In a regenerating latch the Jacobian is near singular when
  the time step comes close to the latch's own time constant, which fits the stalls a few
  nanoseconds into a decision on a step that had just doubled. Second, ngspice's OSDI interface
  evaluates every compact model at the last Newton iterate, also on the first iteration of a
  retried step (src/osdi/osdiload.c passes CKTrhsOld as the previous solution), while the built-in
  models start a retried step from values extrapolated from accepted points. Once an iterate is in the
  megavolts or NaN, every shorter retry starts from it, which is what every stall log shows. Neither
  can be mended in the project's files, so the whole-modulator runs keep steps short where the latch
  moves (the decision grid), and the dc command runs a stalled level again from the start at tighter
  settings (CI time, below). Both facts were read in source, the Verilog-A in the kit on this machine
  and the OSDI loader in ngspice's public repository, and were not tried in a modified simulator.

- **Retries against the cold-corner stall (M7).** With the root above out of reach, a stalled run is
  now run again from the start at other settings: the dc and start-up commands and the sine bench
  each try the looser settings first and the testbench's own after a stall. That carries a 40-cycle
  or 288-cycle run past a stall that comes once in thousands of cycles, and no dc, dc_slow or
  start-up run of CI run 19 needed it. It does not carry the slow-mode sine run at ss_1p08_m40: in
  sine attempt 5 the looser settings stopped at cycle 847 and the testbench's own at cycle 48
  (runs/sine.md), and the fast-mode run's looser first try stopped at cycle 2862, and in 400-cycle trials on the same deck five of seven settings passed the point
  where the other two stopped. A restart from the last good point, with every node voltage as an
  initial condition and the sources shifted in time, is the next thing to try; it was not built.

## Second cut

- **Slow-mode headroom (L2).** Slow-mode VCM sat 175 mV below fast mode. Every first-stage and
  common-mode inverter is now four equal quarters, three of them switched off in slow mode, so each
  quarter keeps its fast-mode current density. The first version switched the idle quarters' NMOS
  sources to a rail. At ff_1p32_85 in slow mode the off quarters then leaked 47 nA to 137 nA, because the
  source at VDD let the output act as the source, and the first OTA's gain fell to 30 dB. The switch now
  sits in the drain (a 1 um by 0.13 um NMOS on MODE between the idle quarters and the output), which
  leaks about 1 nA. VCM now stays within 3 mV between modes (0.490 V to 0.570 V over the corners).
- **Comparator load (L3).** Holding the comparator decided (clock high, input pair in triode on a
  grounded tail) is its heaviest load. ngspice's operating point landed on the latch's metastable point
  and, at ss_1p08_m40 in slow mode, failed to converge at all. A 1 kohm pull-down on one side of the
  latch tips it, and it carries no current once the latch has decided. A 10 kohm pull-down was not
  enough at that corner.
- **Second loop too slow (L1).** The second loop crossed at about one clock frequency. Halving R2, Rdac2
  and Rz with twice C2 alone did not get it to three, because the pole of Rz with the second OTA's input
  capacitance (about 0.3 pF) then set the phase, and a lower Cc left about 25 degrees of margin. A shorter
  unit (0.385 by 4.5 um, Vgs within 10 mV of the 0.5 by 6 um replica at every corner), ten short output
  fingers, a 0.6 pF lead capacitor across each Rz (zero at 8.2 MHz), Cc of about 0.18 pF and Rc of about
  26 kohm bring the crossover to 3.14 fs or more at every corner. Rc of 35 to 45 kohm gave a gain plateau
  and a crossover of 40 MHz to 70 MHz with 30 degrees of margin at ss_1p08_m40, so it was not used.
- **Second OTA common-mode margin.** The smaller Cc raised the common-mode loop's crossover, and its
  margin fell to 35 degrees at ff_1p32_85 in slow mode. A quarter-size injector (0.15 by 7 um) and
  0.07 pF across each averaging resistor bring it to 46 degrees. A one-eighth injector moved the
  crossover into a phase dip near 5 MHz in fast mode and gave less.
- **First OTA gain with the lighter R2.** Halving R2 loads the first OTA twice as hard, and its gain
  fell to 45.1 dB at ff_1p32_85 in slow mode. Raising R2 to 150 kohm (with C2 at 2.45 pF) gave 46.9 dB
  but cost the second loop its 3 fs at ss_1p08_85 in slow mode, and a smaller Cc then broke the second
  OTA's common-mode margin (31 degrees). The first OTA's output stage now keeps three quarters of its
  current in slow mode instead of half (about 30 uW more in slow mode), and its gain is 50.3 dB there.
  The second OTA keeps half, because more current raised its common-mode crossover and cost 4 degrees.
- **Lag of the lead capacitor.** Cz delays the Rz direct path by Rz Cz = 19 ns, an eighth of the fast
  clock period. In the ideal loop this cost about 1 dB of peak SNDR at s = 1.05 and raised the second
  integrator's swing there. Rdac2 went from 295 k to 278 k (k2d 6 % higher), which the ideal loop shows
  recovering the loss at every loop scale in both modes (runs/k2d_cz).
- **Slow-mode power.** The second OTA's ten output fingers and the first OTA's output stage at three
  quarters of its current raised slow-mode power from 0.173 mW to 0.238 mW at typical (schematic),
  above the 0.2 mW stretch. It is listed as unmet.
- **Long transients stopped (L4).** Four of nine 4096-cycle runs of the first cut stopped with a time
  step too small, ngspice naming the IBIAS node, while the cause was Newton divergence inside the
  comparator's decision. Attempts, in order:
  1. A maximum step of Ts/400 (landing review): the stall came later (161 us against 45.7 us in a slow
     run at ss_1p08_m40) and the run took 1.5 times as long. Not used.
  2. A breakpoint source that drives nothing, with time points 0.5, 1.5, 3 and 6 ns after each rising
     edge, so the step restarts small through every decision (benches/modulator.inc). A trial ran clean
     to 300 us in both modes at ss_1p08_m40. The 1 pF on the bench's IBIAS source was removed with it.
  3. The same source on the full-length sine runs of `make sine` at five corners and modes, and on every
     dc and dc_slow run in CI. The five sine runs (Ts/100 step) ran 2 h 11 min to 2 h 26 min of CPU
     without a stall before they were stopped by hand for CI time, none of them finished (runs/sine.md).
     Every dc and dc_slow run of CI run 6 (runs/ci.md), of `make slow-corners` and of `make mismatch`
     completed, with the Ts/50 step and KLU of "CI time" below. CI run 5 stopped none on a time step;
     its failure was signoff's time-out.
  4. Sine attempt 2 (KLU, Ts/50, the source of attempt 2): the fast-mode run at tt_1p20_27 stopped in
     cycle 2905 of 4128, 1.6 ns after the rising edge, between the points at 1.5 ns and 3 ns, where the
     step restarted at 1.5 ns had just doubled. The other four ran to the end (runs/sine.md). A second
     source now adds points every 0.5 ns from 1 ns to 2.5 ns, as the comparator offset bench has had
     since one of its samples stopped 2.2 ns into a decision. It costs 3 % more time points and kept the
     64 decisions of a timing run (runs/transient_cost.md, e11). Whether it holds over full-length runs
     is attempt 3 of the sine runs.
  5. `make crossings` on the fixed DAC timing: the slow-mode start-up at ff_1p32_m40_wcs stopped at
     48.19 us, 1.56 ns after the rising edge of cycle 75, between the points at 1.5 ns and 2 ns. Its deck
     stopped at the same time when run again by hand, and with a Ts/100 step it stopped in the first
     decision (1.31 us). A third source with points at 1.25, 1.75, 2.25 and 2.75 ns ran it to the end,
     but in the next `make crossings` the slow-mode start-up at ff_1p08_85_bcs stopped at 26.62 us,
     0.3 ns into the falling edge of cycle 40, where both flip-flops transfer and both DAC chains
     switch. That deck ran through with the two sources of attempt 4, so each change of time points
     moves the stall rather than curing it. A fourth source with points 0.25 ns and 0.5 ns either
     side of the falling edge ran all six crossing start-ups to the end, the two that had stopped among them, at
     about 5 % more CPU than attempt 4's sources. The four sources sit in one include
     (benches/breakpoints.inc) for the whole-modulator benches and the comparator offset bench. The
     root, a Newton iterate that turns NaN and never recovers, is not mended, so a long run can still
     stop.

## DAC timing

- **Second harmonic in fast mode.** Sine attempt 2 missed the -80 dBc harmonic judgement in fast mode
  with a second harmonic of -74.7 dBc at ss_1p08_85 and -77.6 dBc at ff_1p32_85, while slow mode gave
  -84 dBc to -87 dBc (runs/sine.md). The retiming flip-flop's Q rose sooner than it fell, and the DAC
  driver took Q alone, so the differential DAC step came 50 ps to 81 ps earlier after a rising decision
  than after a falling one (cmp_tran with the step timing added, on the design of that attempt). Each
  early step adds a fixed charge, and the number of rising steps follows the transition density, an even
  function of the input, so the error is a second harmonic in proportion to skew over the period. The
  ideal loop with the measured skew gave -75 dBc at ss_1p08_85 in fast mode (runs/dac_skew.md).
- **Fix.** A second flip-flop, the twin of the first, samples the latch's other output on the same edge,
  and the DAC driver has two identical three-inverter chains, Q to DP and QB to DN, so every transition
  passes through the same edges on both sides. BS is buffered off the DP chain's first node with a
  dummy twin on the DN chain, so the pin's load does not skew the steps. Without mismatch the skew is
  now 0.2 ps to 1.7 ps at every corner and both VCM extremes (own row dac_skew, limit 10 ps, CI).
- **Symmetric latch at power-up.** With the second flip-flop the latch's two outputs carried equal
  loads, and the start-up run at tt_1p20_27 in fast mode stopped with a time step too small 0.51 us
  into the supply ramp, where the latch sat on its balance point. A 2 fF capacitance on lqb or a
  0.7 um lqb hold pull-up (0.5 um on lq) each let the same deck run through, and the wider pull-up is
  in the cell. The flip-flops sample the latch long after it settles, so the asymmetry costs no skew.
- **Skew under mismatch.** Over 20 fixed-seed samples at typical (`make mismatch`, row
  dac_skew_mismatch, VCM 0.35 V and 0.6 V) the skew spread with a sigma of 5.2 ps to 6.0 ps, from
  -11.8 ps to 16.3 ps, with minimum-size chains. Flip-flops four times wider left it as it was (sigma
  5.2 ps to 6.4 ps), so they went back to minimum size. Chains four times wider gave a sigma of 4.3 ps
  to 5.8 ps and -8.7 ps to 14.2 ps, one of 40 values outside 10 ps, and they stay. The source of the
  rest is not found yet. By the ideal loop's scaling 14 ps puts the second harmonic near -90 dBc in
  fast mode, so the row's miss is listed and the sine runs judge the loop.
- **Sine runs on the fixed timing.** In sine attempt 3 (runs/sine.md) the fast-mode second harmonic at
  ss_1p08_85 fell from -74.7 dBc to below -89 dBc, and every run completed. Two runs at ff_1p32_85
  missed a judgement narrowly: -79.95 dBc of second harmonic in fast mode, and a second-integrator
  peak of 1.152 times the ideal loop's in slow mode. Neither has a cause yet. The ideal loop's own
  second-harmonic readings at ff_1p32_85 in fast mode scatter up to -80.3 dBc from noise in the bins,
  and a peak swing moves from record to record, so a rerun alone would say little.

## First OTA layout

The first OTA is drawn in one row by layout/ota1.tcl from the kit's own Magic device generators. The
twelve first-stage and common-mode units form a common-centroid array about the vertical axis, with a
dummy unit at each end. The main, replica, diode and cross units of each half of the OTA have their
centroid on the axis, the sense and common-mode diode units sit on either side of it, and the two
injection units are the outermost. Ten output inverters stand on each side beyond the array, alternating
between the OUTP and OUTN drivers, so each output has five on each side. NMOS are below a Metal3 routing
channel and PMOS in one N-well above it, with the substrate tie along the bottom of the row and the well
tie along its top. A 2 by 16 um PMOS quarter is about twice as wide as a unit's NMOS column, so each
pair of neighbouring units shares one PMOS column, the inner unit's four quarters below the outer unit's,
and a second well tie runs between the two levels. The averaging resistors (rhigh chains), their
capacitors, the Miller resistors (rppd) and the Miller capacitors lie below the row, mirrored about the
axis. Every port is labelled on Metal1 or Metal3 in the top cell. The picture doc/ota1_layout.png is
rendered from the built GDS by `make picture`.

| Figure | Value |
|---|---|
| Bounding box | 243.6 um by 84.09 um |
| Area | 20,484 um2 |
| Devices matched by LVS | 108, with 10 ports |
| Wiring capacitance in the extracted netlist | 984 fF |
| Farthest N+ from a substrate tie (LU.b, own measurement) | 8.7 um, limit 20 um |

The extracted netlist has capacitance only: diffusion areas and perimeters as drawn, and each wire's
capacitance to substrate and to its neighbours. Wire resistance is not extracted. The nets of the signal
path carry 89 fF (OUTN), 78 fF (OUTP), 71 fF (XP and XN), 38 fF (CMI), 35 fF (YP and YN), 32 fF (CMS)
and 17 fF (INP and INN), coupling included. Most of the rest is on the bias lines VBP (114 fF) and VBPS
(238 fF), which the long PMOS gates cross. The schematic no longer carries estimated wire loads.

The table below was made while the OTA was drawn, on the design of "Slow mode holds the unit's current
density" (before the second-loop change of L1 and L3), to compare the extracted OTA with its schematic.
The gain row on the OTA alone, in its own configuration, was run on the extracted netlist at every
corner. The modulator's benches that contain the first OTA were run once at tt_1p20_27 on the extracted
OTA, with every other block as a schematic. Schematic figures are from the same schematics without wire
loads. The figures of the final design, every row on the extracted OTA at every corner, are those of the
CI run named in the README.

| Row | Extracted | Schematic |
|---|---|---|
| First OTA gain, OTA alone, worst corner | 47.4 dB, ff_1p32_85 slow | not run |
| First OTA gain, typical | 57.5 dB fast, 55.4 dB slow | 57.5 dB fast, 55.4 dB slow |
| First OTA common-mode margin | 62.1 deg fast, 56.2 deg slow | 66.2 deg fast, 60.3 deg slow |
| First integrator loop margin | 62.4 deg fast, 68.3 deg slow | 65.1 deg fast, 69.4 deg slow |
| Second integrator loop margin | 57.6 deg fast, 67.7 deg slow | 57.6 deg fast, 67.6 deg slow |
| First OTA CMRR, worst of 20 samples | 33.2 dB fast, 29.3 dB slow | 31.2 dB fast, 25.8 dB slow |
| Start-up | 16 cycles fast, 4 slow | not run |
| Bitstream means, fast (-0.5, +0.25, +0.6 FS) | -0.5, 0.25, 0.602 | not run |
| Supply power, fast | 0.399 mW | not run |
| Bitstream mean and power, slow | 0.25, 0.177 mW | not run |

Note that the CMRR samples are not the same draws in the two columns, because extraction renumbers the
devices.

On that design the modulator's gain and margin rows were also run at all four corners on the extracted OTA. The worst
figures were all at ff_1p32_85: first OTA gain 47.9 dB (slow), its common-mode margin 52.1 deg (slow),
and the loop margins 57.4 deg (first integrator, fast) and 55.9 deg (second integrator, fast).

- **Full-width Metal3 tracks.** Every channel track first ran the whole width of the row, which put
  975 fF of wiring on the OTA (92 fF on CMS, 63 fF on CMI, 102 fF on XP). The common-mode margin at
  ff_1p32_85 in slow mode fell to 47.0 deg against 45. Each track now ends at its outermost via, which
  gives 743 fF and 52.1 deg there.
- **Long PMOS loads.** With the first-stage PMOS at 2 by 16 um and one unit to a column, the row grew
  to 361.8 um by 70.1 um and 1074 fF of wiring (YP and YN 47 fF, CMI 51 fF, XP 87 fF), and the
  common-mode margin at ff_1p32_85 in slow mode fell to 44.5 deg against 45. Halving the wiring on YP
  and YN alone gave back 3.3 deg. Moving the injection units next to the sense units and the main units
  outermost gave 46.5 deg there, but the bench's operating point then failed at ss_1p08_m40 in slow
  mode. Sharing one PMOS column between two units brings the row back to 243.6 um wide and gives 47.4 deg.
- **Schematic fault under the layout key.** Once the modulator's benches simulated the extracted OTA, the
  straight-feedforward fault, which edits the schematic, no longer reached the simulated circuit. At
  typical the gain stayed at 57.5 dB, and the common-mode margin found no crossing because its probe on
  the averaging node has no name in an extraction that does not match the schematic. The drawing now
  takes each first-stage unit's IN and OUT nets from the netlist, and the fault rebuilds the layout, so
  the faulted OTA is drawn, matches its schematic and gives 24.0 dB fast and 22.5 dB slow at typical.
- **Narrow outer unit across a wide inner one.** With the 6 um first-stage PMOS the redrawn row failed
  LVS with XP shorted to XN (SNDR attempt 3). The outer unit of a column placed its drain jog below its
  own bottom quarter, so the 1 um injection unit's jog landed inside the 6 um cross unit's quarter
  below it and touched that unit's drain. Every jog then sat below the well's first quarter, whatever
  the unit's own width. The change left layout/ota1.tcl with attempt 3 and came back with it (commit
  8165cc7).
- **Well ties for tall columns.** The same row broke LU.a, because the lower PMOS level is about 28 um
  tall and its only tie sat above it. A tie under each VDD bar along the bottom edge of the well now
  kept every PMOS within 20 um of a tie. A continuous tie there broke LU.d (contacts more than 6 um
  apart), since the drain bars and jogs cross that edge in metal1, and a tie at the outermost bar broke
  NW.e until it was narrowed to 2 um. These ties also left with attempt 3 and came back with it.
- **Bench bias of the drawn OTA.** benches/ota1_drawn_ac.sp still biased VBP and VCM with the 1 by 4 um
  PMOS of the first drawing. With the tripled units the OTA's outputs railed there (gain 3 dB at
  typical and -51 dB at ss_1p08_m40, schematic and layout alike). With the bench's master and VCM
  replica on the bias cell's 2 by 16 um fingers at the unit density, the gain read 51.3 dB or more on
  the extracted layout. That bench change left with attempt 3 and came back with it (commit 8165cc7),
  so the bench now biases the OTA as the bias cell does.

## Mismatch, headroom and crossings

- **Comparator offset bench.** The offset was read from a slow ramp up and down, 1 mV a cycle. Of 20
  mismatch samples at typical, one stopped with a time step too small 2.2 ns into a decision on an
  input near its offset, although the bench carried the modulator's decision breakpoints and
  reltol = 5e-5. A second breakpoint source now adds time points every 0.5 ns from 1 ns to 2.5 ns after
  each rising edge, and all 20 samples run. A Ts/200 step also cured that sample, with the same offset
  (-0.5 mV), but doubles the run time.
- **Stall in the offset search.** The successive-approximation search that took the place of the
  ramp (runs/transient_cost.md) stopped at ss_1p08_85 in the model's sample 2 with a time step too
  small 3.3 ns after the fourth rising edge, ngspice naming node q, on an input 1.1 mV from the
  offset. The ramp deck of that sample ran through. The stall falls between the decision grid's
  points at 3 ns and 6 ns, as the ramp's stall at ss_1p08_m40 did (error model, below), and is the
  decision stall of M7. The model's offset decks keep their retry at reltol 2e-5, which ran it to the
  end with an offset inside the ramp's interval. The bench has no retry, since signoff voids a run on
  any ngspice error, and its 20 samples at typical all ran.
- **Repeated time points.** The slow-mode DC runs at tt_1p20_27 and ff_1p32_85 stopped in their
  measurement with "time does not increase". Near 152 us the wrdata file held two or three points with
  the same time, because the steps that restart at each decision breakpoint were shorter than the
  1e-12 s that wrdata's default 9 digits resolve there. The dc and start-up decks now write 16 digits
  (`set numdgt=15`). The check that time increases stays, because a repeated point would otherwise be
  weighted twice.
- **MODE on the bank bench.** The first crossing run set MODE on every bench through `--at`. capbank_z
  takes MODE as the state of its bank under test, which it compares with a fast copy, so at MODE = 1 it
  read a ratio of 1. `make crossings` now sweeps MODE on the comparator bench alone, whose rows sweep
  VCM.

## CI time

- **Extracted OTA doubled the transient.** With the first OTA's layout key, a 288-cycle transient of
  the whole modulator took about 20 minutes of one core, and CI's 25 such runs would have needed about
  an hour on 8 cores. Timing runs of 64 fast-mode cycles at tt_1p20_27 (one ngspice each, all at once,
  none sharing a core) gave 261 s with the extracted OTA against 122 s with its schematic, 175 s with
  the extraction's 819 coupling capacitances left out, and 254 s with its 80 rhigh segments as ideal
  resistors. These four took the same number of time points (about 19,000), so the cost was per
  point, in the matrix that the coupling capacitances fill (runs/transient_cost.md). KLU instead of ngspice's default sparse
  solver gave 148 s with the same bitstream and power. A Ts/50 step instead of Ts/100 gave 11 % more,
  and together 132 s. In slow mode the pair took 139 s against 230 s. In both modes the 64 decisions and
  the power equalled those of sparse with Ts/100. The breakpoint source cost 2 %, and reltol 1e-4 would
  have saved 15 % but moved 4 of the 64 decisions, so it stays at 5e-5. The whole-modulator transients
  now use KLU with Ts/50. The kit's own .spiceinit leaves KLU off with the remark that it does not yet
  work for every simulation, so only these transients use it. Over the full 288 cycles the five
  mismatch samples gave the same bitstream means as with sparse and Ts/100, and power within 0.01 %
  (runs/mismatch.md).
- **Mismatch set out of CI.** Even at half the cost, the five mismatch samples of the whole modulator
  would add about 50 minutes of one core. The specification asks this case at no corner, so it moved to
  `make mismatch` (benches/mismatch.toml, figures in runs/mismatch.md).
- **Time-out in CI.** With the twelve fast-mode and eight slow-mode transients at once beside the block
  benches (CI run 5), about 20 ngspice processes shared the 8 cores and the dc command was still running
  when signoff's 30-minute time-out ended it at every corner. The specification asks slow mode at
  typical only, so slow mode at the other three corners moved to `make slow-corners` (benches/slow.toml,
  runs/slow_corners.md), and the dc benches have an hour.
- **CI over 30 minutes again.** CI run 7 took 1603 s, and CI run 8 with the twin flip-flops and DAC
  chains took 1976 s, with each whole-modulator transient about three minutes longer (runs/ci.md).
  In 64-cycle timing runs the new comparator and DAC driver cost 18 % more CPU for 5 % more time
  points, the extra points falling where both flip-flops and both chains switch after the falling
  edge (runs/transient_cost.md). No solver setting won it back: reltol 1e-4 stopped during the supply
  ramp, a maximum step of Ts/25 to Ts/4 saved 4 % at most, and merging the second OTA's ten output
  fingers into one device per side saved nothing, so the cost is in Newton iterations at the edges
  and not in the device count. CI's load was about 14,700 core-seconds on 8 cores with every core
  busy from the first minute. Three things the specification does not ask at every corner left CI:
  the slow-mode +0.6 FS run at typical (headroom_slow, now in `make slow-corners` with the other
  corners), the second OTA's printed offset over 40 samples (`make mismatch`), and the comparator
  bench's extra run at the default VCM, since cmp_supply is now read at the two VCM extremes like the
  other comparator rows. Together they are about 900 core-seconds, or about 110 s of CI. The fourth
  breakpoint source of L4 attempt 5 took back about 60 s of it, and CI run 9 took 1949 s, still over
  the aim and listed.

- **Transient cost after the error model.** CI run 11 and the landing CI after it took about 30,000
  core-seconds, and each 288-cycle transient 25 to 40 minutes of CPU. SNDR attempt 1 was not the
  cause: 64-cycle timing runs of its design and of CI run 10's took the same 330 s to 340 s and the
  same 84,000 Newton iterations (runs/transient_cost.md), while the same deck took 171 s on the
  machine of the earlier timing runs. Of the settings tried, only the charge tolerance moved the cost
  much. At chgtol 1e-12 C the femtofarad nodes of the comparator, flip-flops and DAC chains stop
  setting the step at each edge, and a 64-cycle run took 35,000 iterations instead of 84,000. The
  whole-modulator benches now run at chgtol 1e-12 with reltol, KLU and the Ts/50 step unchanged.
- **Checks of the looser charge tolerance.** In 288-cycle dc runs at tt_1p20_27 and ff_1p32_85
  (Ts/50) every bitstream mean equalled CI run 11's or moved by 2 decisions of 256, power moved by
  0.01 %, headroom by 0.6 mV, and model_err stayed at 0.0078 or below. A trial with Ts/25 as well
  ran all four corners' dc runs and the start-up runs to the end once the ramp grid below was mended,
  with start-up at 2 to 18 cycles as before, but its ff_1p32_85 headroom at +0.6 FS read 0.262 V against 0.315 V, a smooth excursion
  of the second integrator over cycles 58 to 63. We kept Ts/50 for that. CI run 12 then read
  0.262 V at Ts/50 too, once the ramp grid below had changed the start of the run, so the excursion
  is one of the loop's own patterns at +0.6 FS, which a change of the first time points selects. The
  row's limit is 0.15 V.
- **Breakpoint source without breakpoints.** The ramp grid of the start-up deck (error model, below)
  had a pulse width of zero, and ngspice then sets no breakpoints, so the deck ran on the global step
  through the ramp. In the Ts/25 trial the slow-mode start-up and the -0.5 FS dc run at ss_1p08_m40
  stopped with a time step too small 0.73 us to 0.76 us into the ramp, at node ibias. The grid now
  has 2 ns edges and a 2 ns width, and sits in benches/modulator.inc for every whole-modulator deck.
  tests/test_breakpoints.py counts its points and those of the old form. With it the same runs went
  to the end.
- **BLAS threads.** numpy's OpenBLAS starts a thread per core in every model process, and in CI a dozen
  of them run beside the ngspice runs. On the model's loop at one recorded corner that cost 63 s of
  CPU against 43 s with one thread, for the same figures. The storvo package sets
  OPENBLAS_NUM_THREADS to 1 unless the caller sets it.
- **What the ramp grid costs.** 64-cycle timing runs on CI run 15's cells and on attempt 3's, with
  and without the wire loads, all took about 11,600 accepted points and 42,000 iterations, where u3
  had taken 9,100 and 35,000 before the ramp grid was mended. About 2,400 of the points fall before
  the first clock edge, where the grid sets a breakpoint every 2 ns, so the grid costs a 288-cycle dc
  run about 5 % and the 48-cycle start-up run about a quarter. Neither attempt 3 nor the wire loads
  made the transient dearer (runs/transient_cost.md). CI runs 16 and 17 took about 18,700 and 20,300
  core-seconds beside two or three sine runs.
- **Ramp grid trial (M5, not adopted yet).** Run by hand on CI run 17's decks, the eight start-up runs
  without the ramp grid took 20 % less CPU with start-up within one cycle of CI's, and the thirteen dc
  decks cut to two cycles ran through the ramp at every corner without it (runs/transient_cost.md).
  The grid came in for ramp stalls seen at a Ts/25 step. Whole 288-cycle dc runs without it then ran
  eleven of twelve to the end with CI's means and power, and the twelfth (-0.5 FS at ss_1p08_m40)
  stopped about 3 ns after a rising edge in cycle 233: the decision stall of M7, which any numerical
  change to these decks can bring into CI. The grid stays until that stall is cured.

- **Operating points of the first OTA's AC benches.** With the extracted first OTA, the operating
  point of ota1_ac and of each ota1_cmrr sample began with a singular matrix at two rhigh segment
  nodes and went through dynamic gmin stepping, about 80 s of the 110 s that one ota1_ac deck took.
  A .nodeset of the outputs near VCM (0.45 VDD) takes it straight to the same point: every ota1_gain
  and ota1_cm_pm figure at the four corners and all 40 ota1_cmrr samples equal CI run 18's (within
  0.0005 dB), at about a seventh of the CPU. KLU was tried as well and is not used: with the bench's
  1 F and 1 GH elements it lost the common-mode loop gain at ss_1p08_m40 in fast mode. The drawn
  OTA's own bench (signoff/ota1.toml) biases from bench devices, had no gmin stepping and took 8 s,
  and a nodeset made it slower at ff_1p32_85, so it has none.
- **Looser first try of the dc runs.** Timing runs of 64 cycles (runs/transient_cost.md) found no single
  setting worth more than 8 %, and reltol 1e-4 with trtol 10 and a Ts/25 step worth 18 % of the
  Newton iterations, or 22 % with a Ts/10 step, with all 64 decisions and the power as before. CI
  run 19 ran the Ts/25 form, and the Ts/10 form followed it. Since any numerical change can
  bring the decision stall into a run (above), the dc command runs each level at those settings
  first and, if ngspice stops with a time step too small, once more from the start at the committed
  settings. It prints retried_LEVEL = 1 for such a level. The start-up bench became a command
  (storvo/startup.py) that does the same and prints retried. A run that fails any other way is not
  retried. In the dc command at tt_1p20_27 the three levels took 33,000 to
  33,400 time points each, against 38,700 to 40,100 for the same runs at the committed settings
  without the ramp grid's 2,400 (ramp grid trial above), with dc_mean, power (0.007 % lower) and
  model_err (0.0078) within their rows. At ss_1p08_m40 no level stalled and headroom read 0.320 V
  (CI run 18: 0.325 V). The start-up command read CI run 18's 18 and 5 cycles at tt_1p20_27. With
  the Ts/10 step the dc command at ff_1p32_85 took 30,500 points a level against CI run 19's 33,400,
  with the same means, model_err (0.0156) and headroom (0.2686 V), and dc_slow at tt_1p20_27 took
  32,300 against 35,600 with the same mean and power within 0.001 %.

- **The sine runs' retry.** The sine bench first ran its stalled runs once more at a Ts/48 step. On
  the slow-mode run at ss_1p08_m40 (`make sine`), the first try at the committed settings stopped at
  cycle 48 as in sine attempt 4, and the Ts/48 try at cycle 26. Run by hand for 400 cycles on the
  same header and cells, the looser settings of the dc runs went through, while the committed
  settings and Ts/48 stopped at the same two cycles again. The sine bench now takes the dc runs'
  order: the looser settings first, then the committed ones (runs/sine.md).

## Error model

- **First-OTA flicker sank both SNDR rows.** The model's first run on the landed design (runs/sndr/baseline.md)
  read 70.8 dB fast and 67.7 dB slow at tt_1p20_27, and 69.3 dB and 66.1 dB at ss_1p08_85. Every
  effect but noise cost nothing that the measurement resolves. The noise run put the in-band noise
  at -76.4 dBFS (fast) and -71.3 dBFS (slow) over the band that the SNDR measurement counts, against
  -87.8 dBFS for Rin1 and Rdac1 alone. About 95 % of it was the first OTA, nearly all flicker: the
  PMOS current-source quarters at 1 by 4 um gave about 65 % and the first-stage NMOS about 30 %. Slow
  mode is 5 dB worse, because three of each unit's four quarters are off there. The plan had given the
  whole first OTA -89 dBFS and had not counted flicker separately. Attempt 1 (runs/sndr/attempt1.md)
  took every PMOS on VBP1 from 1/4 um to 2/16 um and cut the noise by 3.3 dB to 4.4 dB, which left the
  first-stage NMOS with about 80 % of it. Attempt 2 (runs/sndr/attempt2.md) doubled the NMOS area at
  the same W/L and took the first OTA's common-mode margin to 3 degrees, so it was not kept. Both rows
  still miss at some corner (signoff/pending). A larger NMOS needs the common-mode loop compensated
  anew, and slow mode's one-quarter units cost it 6 dB of flicker against fast mode.
- **Larger first-stage units broke the common-mode loop.** Two or three replica quarters in parallel in
  each first-stage unit (SNDR attempt 3, runs/sndr/attempt3.md) cut the in-band noise by 3 dB to 5 dB,
  but with the 0.5 pF Miller capacitor the common-mode margin fell to 6 degrees in slow mode at
  ff_1p32_85 (schematic). The larger gates load YP, and above the YP pole the cross units stop
  cancelling the common mode that returns from the outputs through C1 to the inputs, so the main units
  close a positive common-mode loop. Cc has to grow with the YP capacitance, and at three quarters a
  1.4 pF Cc holds 64 degrees.
- **Miller zero after a larger Cc.** With Cc tripled and the 8.3 kohm Miller resistor kept, the first
  integrator's loop gain came back through 0 dB near 67 MHz in fast mode at ss_1p08_m40, and int1_pm
  read 40 degrees there (schematic, attempt 3). By hand estimate the zero of Rc with Cc had moved from
  about 39 MHz to about 13 MHz. RCP and RCN went from 16 um to 5.4 um (about 2.8 kohm), which puts the
  zero back near 40 MHz, and int1_pm reads 62.9 degrees or more at the four locked corners (schematic).
- **Slower start-up with the larger first-OTA units.** The same design took 33 to 37 cycles to settle from
  the supply ramp in fast mode at ss_1p08_m40, ss_1p08_85 and ff_1p32_85, against 32 (schematic,
  attempt 3). Neither a smaller Cc (22 um) nor twice the injection current moved it by more than one
  cycle. The cause is the VBP1 line. The tripled PMOS loads put about 40 pF of gate on VBP1 and VBP1S
  (estimate from gate area), which rise with the supply and are then pulled down by the 5 uA master
  alone. VBP1 was still falling 45 cycles after the ramp, and VCM and both output common modes
  followed it. Slow mode is quick because VBP1S is parked at VDD there and VBP1 carries a quarter of
  the load. With a master of two, three and four times the current at the same density, fast mode at
  ss_1p08_85 settled in 23, 15 and 10 cycles (schematic).
- **Start-up deck stalls on the VBP1 master size.** With the master at eight or twelve fingers the
  start-up run in slow mode stopped with a time step too small 0.48 us to 0.75 us into the supply
  ramp at ss_1p08_85, and at twelve also at ss_1p08_m40. With ten fingers it stopped at tt_1p20_27.
  Sixteen fingers ran through the ramp in both modes at all four locked corners, so the master has
  sixteen fingers (20 uA). This is the ramp stall of the kit notes and not a fault of the circuit, and
  any later change to the VBP1 line must rerun the start-up bench in slow mode at every corner. With
  sixteen fingers the fast-mode run at ff_1p32_85 stopped instead at 2.19 us, in a comparator decision
  about seven cycles after the first clock edge, so that corner has no start-up figure (twelve fingers
  gave 18 cycles there).
- **Attempt 3 in CI.** Merged on main with the looser charge tolerance, attempt 3 met both SNDR rows
  on the extracted OTA at every corner and started in 3 to 19 cycles at all eight corners and modes.
  In CI run 13 two of the three 288-cycle dc transients at ff_1p32_85 then stopped with a time step
  too small in mid-run (19.75 us at node ibias, 39.9 us at node mode), and the second OTA's AC bench
  lost its operating point at ss_1p08_m40 in fast mode (gmin and source stepping failed, and the
  transient fallback left the copy's common-mode loop at -68 dB). A nodeset near VCM on that bench's
  outputs brought back 64.4 dB and 81.3 degrees, equal to CI run 12's, but the stalls' cause was not
  found in the time left. The circuits, layout and benches went back to commit 7cd8865, whose CI run 12
  passed, and attempt 3 is recorded as taken out (runs/sndr/attempt3.md).
- **Noise counted as the measurement counts it.** Injected as white noise of the power from 10 Hz to
  the band edge, the noise cost 2 dB to 3 dB more than the same spectrum does once the Hann-windowed
  measurement has dropped its two DC bins (781 Hz in fast mode and 195 Hz in slow mode at 16384
  cycles). The model now draws its noise with the .noise spectrum's own shape, so its SNDR counts
  what a bench FFT of the same length would count, and it prints the estimate over both bands.
- **Tone bins above a quarter of the band.** The SNDR measurement needs one harmonic clear in the
  lower half of the band, so a tone above bin 15 of an 8192-cycle record reads as overload at every
  amplitude. The model's sweep now raises on a tone that no amplitude can read, and it runs 24 tones,
  bins 5 to 28, of a 16384-cycle record. Four tones of 8192 cycles moved the peak by 1 dB from one
  tone set to the next. 24 tones of 16384 cycles moved it by 0.13 dB over five sets.
- **A comparator offset sample stalled.** At ss_1p08_m40 the offset deck of sample 10 stopped with a
  time step too small inside a decision. A sample that stalls is run once more at reltol 2e-5, and a
  second stall fails the bench. Both settings gave the same offset where both ran.
- **Start-up stalled in the supply ramp.** With attempt 1's PMOS loads, whose gates put about eight
  times the capacitance on VBP1, the start-up bench in slow mode at ss_1p08_85 stopped with a time
  step too small 0.51 us into the 1 us supply ramp, ngspice naming ibias (CI run 11). Every other
  whole-modulator run of that CI, the dc command at every corner among them, ran to its end. In the
  failing deck, reltol 2e-5, a 2 us ramp, 1 pF on IBIAS and a time point every 2 ns through the ramp
  each ran through. The last changes neither the circuit nor the stimulus, so the start-up deck took
  a breakpoint source meant to put a corner every 2 ns until 0.3 us past the ramp. That source had a
  pulse width of zero, for which ngspice sets no breakpoints, so it added no time points, and the
  eight start-up runs that then ran to their end did so without it. The source now has a width, sits
  in every whole-modulator deck, and tests/test_breakpoints.py counts its points (CI time).
- **An OTA fit's realization overflowed the model.** At the crossing ff_1p32_m40_wcs the second OTA's
  fast-mode response needed four poles and two zeros, and the controllable form that scipy's zpk2ss
  returns had entries near 1e32. The loop matrix reached 3e42, its matrix exponential lost accuracy
  (a half-cycle propagator with spectral radius 1.02 for a stable loop), and the sweep overflowed to
  NaN. The fix is a cascade of first-order sections with unity DC gain, the OTA's gain in the first,
  so that every state is a voltage and every entry stays near the poles' own size. On CI run 11's
  recorded block figures at ff_1p32_85 and ss_1p08_85 it gives the same budget to 0.001 dB, and the
  crossing now reads 71.8 dB fast and 70.1 dB slow (runs/crossings.md).
- **The second integrator's swing against the model.** The transistors' second-integrator peak read 5 %
  to 20 % above the model's, against the 10 % in which the model should meet it. In CI run 19's
  +0.6 FS runs every such peak falls 1 ns to 3 ns after a falling clock edge: when the comparator
  resets, the second OTA's outputs rise by 50 mV to 70 mV in common mode and their difference by
  12 % to 14 %, also in cycles where the DAC does not step, and the OTA's loop removes it within
  about 10 ns (runs/sine.md, scripts/swing_timing.py). That fits the comparator's input devices
  leaving inversion at reset, which was not isolated further. The model had no such effect, and its swings were read
  at eight points per DAC segment, which a finer reading (512) moved by 1.5 % only. Fix: a block run
  measures the lift at each corner and mode (blocks.kick_deck), and the model reads the second
  integrator's peak at each reset with it. The decisions and every SNDR figure are unchanged. The
  dc command, which needs no swings, does not run it.
