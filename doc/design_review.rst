Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and the plan.
Each finding below is a failing case that they worked through by hand, with its severity, the fix now in
the design and the test or run that covers it. A second reading of the plan later raised four more cases
(R1 to R4), which were checked by simulation where the design allows it.

Figures named here come from the schematic runs listed in the README's results table, unless a run under
runs/ is named.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A PMOS-input StrongARM resets low, and a NAND latch with both inputs low forces Q = QB = 1 on the
       same falling edge that the retiming flip-flop samples.
     - breaks dc_mean and the SNDR rows
     - NMOS-input StrongARM, outputs reset high, NAND SR latch.
     - cmp_tran (latch_hold, resolve_ns) at both VCM extremes; dc_mean. cmp_tran runs at every corner in
       CI; ss_1p08_m40 and ff_1p32_85 are among them.
   * - DR2
     - VCM spreads 0.23 V to 0.3 V over corners and modes, which starves a PMOS comparator pair and
       minimum-length bank switches at one end and the output NMOS at the other.
     - breaks sndr_slow and the comparator budget
     - Long-channel unit NMOS (1.5 by 6 um), VCM window 0.35 V to 0.6 V, NMOS StrongARM pair, 0.5 um bank
       switch with a PMOS in parallel.
     - bias_dc (row vcm_window, both modes, every corner in CI): met everywhere since the unit quarters of
       L2 (runs/ci.md gives the run). capbank_z, cmp_tran and startup at both VCM extremes or every
       corner in CI.
   * - DR3
     - Rres in rhigh moves 1.45 times at ss_1p08_m40 against 1.2 for the loop RC, and the NTF zero falls
       to 17 kHz.
     - costs most of the SNDR margin
     - Rres is an all-rppd differential T-network (150 k, 20 k shunt, 1 M) in the second integrator.
     - The model bench at every corner in CI reads each T-network arm from the netlist at the corner
       and prints the NTF zero (fast_ntf_zero_hz, slow_ntf_zero_hz). It does not sweep Rres.
   * - DR4
     - The noise shares add to -84.9 dBFS, which leaves 0.9 dB of margin at ss_1p08_85.
     - costs margin on a binding row
     - Budget restated at ss_1p08_85 as the sum of its shares; Rin1 and Rdac1 to come down with C1 up.
     - The model bench at every corner in CI (noise estimates from .noise, rows sndr_fast and
       sndr_slow). The first OTA's flicker, which the budget had not counted, is what misses
       (runs/sndr/, signoff/pending).
   * - DR5
     - Rc near 1/gm2 in fast mode puts the Miller zero in the right half-plane in slow mode and costs 4 to
       8 degrees.
     - breaks int1_pm or int2_pm in slow mode
     - Rc above 1/gm2 at the slow-mode output current (8.3 k in the first OTA, 15.5 k in the second).
     - int1_loop and int2_loop at mode 0, every corner in CI.
   * - DR6
     - Slow mode quarters the output current while about 6 uA per side still flows into C1, so the gain
       moves with the signal, and the averaging resistors cost 5.3 dB.
     - costs gain margin, no row catches the distortion
     - Output stage scaled by two from its own bias line (VBPO), averaging resistors 16 to 27 times the
       slow-mode output resistance.
     - ota1_ac and ota2_ac at mode 0 with modulator loads, every corner in CI. The transistor sine runs'
       largest harmonic in slow mode (runs/sine.md).
   * - DR7
     - The first stage has no tail, so CMRR rests on the gm matching of eight NMOS devices: 20 dB to
       30 dB on the worst of 20 samples.
     - breaks ota1_cmrr, perhaps out of reach
     - cmrr_db defined as A_dd / A_cd at 10 kHz per sample; first stage sized for matching as far as the
       replica-node pole allows.
     - ota1_cmrr with 20 samples in CI. Three attempts are recorded in runs/ota1_cmrr/attempt1.md,
       attempt2.md and attempt3.md; the best worst-case figure is 26.5 dB, and the row stays pending.
   * - DR8
     - The loop scale of 0.85 did not say which way it ran, and read the wrong way it costs 3 dB to 5 dB.
     - breaks the SNDR rows if misread
     - s is design RC over actual RC; every RC product in spice/integ1.spice and spice/integ2.spice is
       1.18 times its design-point value (tz = 0.76, k2d / k1 k21 = 1.59).
     - The model bench prints the loop scale s at every corner in CI (fast_loop_scale,
       slow_loop_scale: 0.85 at tt_1p20_27).
   * - DR9
     - Three 8-minute transients in sequence per corner put 24 minutes on CI's critical path.
     - costs the 30-minute CI aim
     - The dc command runs its three inputs as concurrent ngspice processes.
     - runs/timing.md (one 288-cycle run at tt_1p20_27 and at ss_1p08_m40) and runs/ci.md (the whole
       CI: 1603 s in run 7, then 1976 s in run 8 with the twin flip-flops and DAC chains and 1949 s in
       run 9, 149 s over the 30-minute aim, listed in signoff/pending).
   * - DR10
     - Slow mode runs on transistors in CI only at typical, so a slow-mode failure at a corner passes CI.
     - a binding behaviour left unchecked
     - Own rows dc_mean_slow_corners and headroom_slow_corners on dc_slow at every locked corner, beside
       the locked typical-only row. They were in CI until CI run 5 timed out with 20 transients at once;
       since the specification asks slow mode at typical only, they now run as ``make slow-corners``
       (benches/slow.toml), and CI keeps slow mode at +0.25 FS at typical (dc_mean_slow). The +0.6 FS
       headroom run at typical left CI for CI time and runs with the other corners.
     - runs/slow_corners.md on the fixed DAC timing (every corner met; least headroom 0.275 V at
       ff_1p32_85). dc_mean_slow at typical in CI (runs/ci.md).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_1p08_m40 in slow mode an NMOS bank switch at the virtual ground gets 0.03 V to 0.19 V of
       overdrive, so the 3C part is poorly connected and the loop coefficients rise towards four times.
     - breaks sndr_slow at the cold corner
     - The switch is a 40 by 0.5 um NMOS with a 40 by 0.2 um PMOS in parallel, sized for the worst VCM. On
       this kit the minimum-length NMOS has the higher threshold. Its resistance adds a proportional term
       whose time constant is what the loop sees.
     - capbank_z (rows capbank_tau and capbank_ratio at VCM 0.35 V and 0.6 V, every corner): tau_ratio
       0.0092 at ss_1p08_m40 and VCM 0.6 V against 0.02.
   * - R2
     - A common-mode loop measured with DC-only feedback misses the positive feedback through the
       integrating capacitors, which the first stage's feedforward cancels only below the replica-node
       pole, so a measured 50 degrees can be 25.
     - can hide an unstable common-mode loop
     - cm_pm_deg is measured with C1, C2, Rz and the integrator resistors connected, the loop broken at the
       averaging node. The break sits after the averaging resistors, not at the outputs. On a netlist edited
       for a true break the method read 2 to 4 degrees low, on the first OTA only.
     - ota1_ac and ota2_ac (rows ota1_cm_pm and ota2_cm_pm), both modes, every corner in CI.
   * - R3
     - Fast mode with ss transistors at 85 C, 1.08 V and bcs passives moves the loop to s = 1.05 with the
       slowest OTAs, a crossing that no locked corner covers.
     - a block could ship failing at a crossing
     - Each block's shortest bench runs in both modes at three crossings (``make crossings``): ss with
       bcs passives at 1.08 V and 85 C, ff with wcs passives at 1.32 V and -40 C, and ff with bcs
       passives at 1.08 V and 85 C.
     - runs/crossings.md (twin flip-flops and DAC chains, extracted first OTA): every row held at every
       crossing in both modes, after two earlier runs stopped in a slow-mode start-up (L4). At ss_1p08_85_bcs in fast mode int1_pm is 58.6 deg, int2_pm 68.3 deg and int2_speed 4.1.
       The model at the crossings: runs/crossings.md (`make model-crossings`).
   * - R4
     - The independent measurement of LU.b and wide-metal spacing on the finished layout was dropped, so a
       latch-up violation that the DRC deck misses would ship.
     - a layout rule left to one check
     - layout/rules.py measures the N+ distance to the nearest substrate tie (LU.b) and the spacing of
       wide metal on Metal1 to Metal5 and TopMetal2 on the built GDS, with its own geometry code and not
       the kit's deck. ``make check`` runs it in CI.
     - tests/test_layout_rules.py writes small layouts with known violations, the worse case on either
       side, and checks each reported figure. On the drawn OTA the farthest N+ is 8.7 um from a tie,
       against 20 um.

Cases of the landing review
---------------------------

The first cut was reviewed on transistor sine runs of the whole modulator (4096 cycles after 40
discarded, -4 dBFS, Hann window, noise-free). The plan was revised after it, and the revision was itself
read for failing cases (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Fast mode gave 72.6 dB at tt_1p20_27 but 66.2 dB at ff_1p32_85, with the second integrator swinging
       0.56 V against 0.32 V, because int2_loop crossed at about one clock frequency and the Rz path
       assumes that the second OTA follows each DAC step within the cycle.
     - breaks sndr_fast at the fast corner
     - Second OTA on a 0.385 by 4.5 um unit with ten short output fingers and a 0.18 pF Miller capacitor,
       R2, Rdac2 and Rz halved with C2 doubled, and a 0.6 pF lead capacitor across each Rz.
     - Own row int2_speed (int2_loop crossover over the clock, both modes, every corner in CI): 3.14 at
       worst (ss_1p08_85, slow mode). Sine attempt 3 (runs/sine.md): both integrators within 15 % of
       the ideal loop in fast mode at every corner run (1.02 to 1.09 times), and in slow mode at
       typical; slow mode at ff_1p32_85 swung its second integrator to 1.152 times, a narrow miss
       listed in signoff/pending.
   * - L2
     - Slow-mode VCM sat 175 mV below fast mode, and the OTA outputs came down to 0.10 V at ff_1p32_85.
     - breaks sndr_slow through distortion
     - Every first-stage and common-mode inverter is four quarters, three switched off in slow mode by a
       drain switch, so the unit keeps its current density and VCM moves by under 3 mV between modes.
     - vcm_window (0.490 V to 0.570 V over every corner and both modes) in CI; headroom_fast at every
       corner in CI (0.295 V at worst, ss_1p08_85, CI run 8), headroom_slow_corners at every corner in
       runs/slow_corners.md (0.275 V at worst, ff_1p32_85). Sine runs (runs/sine.md): both slow-mode runs
       met the harmonic judgement in attempts 2 and 3 (-94.0 dBc at typical and -80.7 dBc at
       ff_1p32_85 in attempt 3). On the fixed DAC timing (DT1 to DT7) fast mode met it at typical
       (-98.5 dBc) and ss_1p08_85 (-89.1 dBc) and read -79.95 dBc at ff_1p32_85, a narrow miss listed
       in signoff/pending.
   * - L3
     - ota2_ac and int2_loop loaded the second OTA with about 30 fF per side, while the decided comparator
       presents about 0.3 pF for half of every cycle.
     - hides a loss of margin
     - Both benches are loaded with the comparator cell itself, clock high and latch decided.
     - ota2_ac (ota2_gain, ota2_cm_pm) and int2_loop (int2_pm, int2_speed), every corner in CI.
   * - L4
     - Four of nine 4096-cycle runs stopped with a time step too small, from Newton divergence inside the
       comparator's decision.
     - stops long runs and CI at random
     - Sources that drive nothing put time points 0.5 ns, every 0.25 ns from 1 ns to 3 ns and 6 ns after
       each rising edge and 0.25 ns and 0.5 ns either side of each falling edge (benches/breakpoints.inc), so the
       step restarts small through every decision and flip-flop transfer. Decks that write wrdata set
       numdgt=15, because the small steps otherwise printed as repeated times. The root, a Newton
       iterate that turns NaN, is not mended (design notes, L4 attempts 1 to 5).
     - The dc runs at every corner and dc_slow at typical in CI (runs/ci.md), dc_slow at every corner
       in runs/slow_corners.md, the six crossing start-ups (runs/crossings.md). Every sine run
       completing (runs/sine.md): all five of attempt 3 completed with the two sources of attempt 4.
       The four sources now in the benches have not run a full sine attempt, and since each change of
       time points moves the stall, a long run can still stop.

Cases of the revised plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The 1.5 by 6 um unit cannot give the second integrator 3 fs at 50 degrees at any current.
     - breaks int2_pm or L1
     - Shorter unit at the same W/L in the second OTA (its Vgs within 10 mV of the VCM replica, -7.2 mV
       to +7.7 mV over the corners) and a lower-impedance second integrator.
     - int2_speed and int2_pm, both modes, every corner in CI.
   * - P2
     - A fixed unit cannot keep slow-mode VCM within 60 mV of fast mode.
     - breaks L2's repair
     - Unit quarters switched by MODE in the OTAs and in the VCM replica.
     - vcm_window and the headroom rows in CI, and the sine runs' harmonics.
   * - P3
     - One 4096-cycle record scatters by several dB, so an SNDR gate on it decides by chance.
     - a gate that passes or fails by chance
     - Each sine run is judged against the ideal loop at its corner's element values: swings within 15 %
       and the largest harmonic below -80 dBc. SNDR is recorded beside the ideal loop's.
     - runs/sine.md, written by `make sine`. The ideal loop's own harmonic bins hold shaped noise at
       -85 dBc to -98 dBc per three-bin span, 5 dB to 18 dB under the judgement. Over 32 records of the
       ideal loop (scripts/record_scatter.py, runs/sine.md) its own largest harmonic at ff_1p32_85
       reaches -80.4 dBc in fast mode and -78.9 dBc in slow mode, and its peaks move by -9 % to +7 %,
       so at that corner the judgements themselves decide partly by chance.
   * - P4
     - A global step of Ts/400 costs 1.5 times the run time and still stopped a long run.
     - costs the CI budget and leaves L4 open
     - Breakpoints after each rising edge, as L4, so the global step went back from Ts/100 to Ts/50.
       KLU solves the transients, since the extracted first OTA doubled their cost on the default
       solver. The mismatch set of the whole modulator runs outside CI (``make mismatch``).
     - The CI time in runs/ci.md, over the 30 minutes again and listed in signoff/pending. The sine
       runs: all five completed in attempt 3, at 2.8 h to 3.1 h of one core each (runs/sine.md).
   * - P5
     - The slow-mode failure at ff_1p32_85 had no CI row.
     - a binding behaviour left unchecked
     - Own rows on dc_slow at every corner and on output headroom at the largest DC input.
     - headroom_fast at every corner in CI; dc_mean_slow at typical in CI; both slow-mode rows at every
       corner in runs/slow_corners.md (``make slow-corners``).

Cases of the second-loop change
-------------------------------

The lead capacitor across Rz and the new element values were read for failing cases in a separate pass
that had only the specification and the change. It worked each case with behavioural models and
single-device runs on the kit, not with the project's circuits. Its suggestion on CZ1 was taken.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CZ1
     - Cz delays the direct path by Rz Cz = 19 ns (0.12 Ts in fast mode), and the ideal loop lost about
       1 dB of peak SNDR at s = 1.05.
     - costs SNDR margin at ff_1p32_85
     - Rdac2 lowered from 295 k to 278 k (k2d 6 % higher).
     - runs/k2d_cz (ideal loop, three tones at three levels, s = 0.70, 0.85 and 1.05, both modes): with
       Cz, 278 k gives 73.1, 75.7 and 74.8 dB in fast mode against 72.5, 73.9 and 71.9 dB for 295 k, and
       the second integrator's peak at s = 1.05 falls from 0.61 V to 0.47 V. The model's sndr rows are not
       built yet.
   * - CZ2
     - A sine run judged against an ideal loop without Cz can miss the 15 % swing judgement by Cz alone.
     - a judgement that fails by chance
     - The ideal loop reads Cz from the netlist and carries it as a state.
     - tests/test_ideal.py (the lead capacitor's step response), runs/sine.md.
   * - CZ3
     - The halved R2 costs the first OTA about 3 dB of gain.
     - breaks ota1_gain at ff_1p32_85 in slow mode
     - The first OTA's output stage keeps three quarters of its current in slow mode.
     - ota1_gain, every corner in CI: 50.3 dB at ff_1p32_85 in slow mode (extracted, CI run 6).
   * - CZ4
     - The first OTA's peak output current rises to 7.7 uA per side, near a third of its slow-mode output
       current.
     - distortion in slow mode
     - Output stage at three quarters of its current in slow mode (37.5 uA per side).
     - dc_mean_slow at typical in CI, headroom and mean at every corner in runs/slow_corners.md; the
       slow-mode sine runs of attempt 2 (runs/sine.md), -86.7 dBc and -84.3 dBc at the largest
       harmonic.
   * - CZ5
     - Noise of the halved R2 and Rdac2.
     - none, the noise falls
     - none
     - The model's noise estimate: not built yet.
   * - CZ6
     - The shorter second-OTA unit has 1.7 dB more input noise per device, and the noise budget has no
       share for the second OTA.
     - costs margin on the sndr rows
     - none yet
     - The model's noise estimate with a second-OTA share: not built yet (model issue).
   * - CZ7
     - Slew of the second OTA at a DAC step.
     - none, Cz eases the step
     - none
     - int2_pm in CI and the sine runs.
   * - CZ8
     - Comparator kickback into the second integrator through Cz.
     - none, the disturbance halves
     - none
     - cmp_tran and the dc runs in CI.
   * - CZ9
     - The second OTA's common-mode margin of about 1 degree at ff_1p32_85 in slow mode could fail at a
       crossing or under mismatch.
     - breaks ota2_cm_pm
     - none; the row is listed in signoff/pending
     - runs/crossings.md: 36.2 deg at ff_1p08_85_bcs and 39.5 deg at ss_1p08_85_bcs in slow mode, and
       36.7 deg at ff_1p32_85 (B1). Under mismatch it is not run.
   * - CZ10
     - The DAC inverters' on-resistance against 1 % of the halved Rdac2.
     - none, Rdac1 is the tighter bound
     - none
     - dac_ron in CI, which divides by the 100 k Rdac1.

Cases of the DAC timing change
------------------------------

The second flip-flop and the twin DAC driver chains (design notes, "DAC timing") were read for failing
cases in a separate pass that had only the specification and the change, by hand analysis without
simulation. Its figures are its own estimates. The runs named below were made here afterwards.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DT1
     - A decision still resolving at the falling edge leaves lq and lqb both high, both flip-flops take
       a one, and the DAC gives zero for a cycle while BS reads +1. At a 50 % clock the latch has about
       70 ns to settle, so this needs an input far below any the loop presents. At a 20 % high phase it
       could happen a few times per record.
     - none at the specified 50 % duty
     - none. The CLK pin is specified at 50 % duty.
     - cmp_resolve (10.3 ns at worst against 20 ns) and cmp_ff_hold (79.9 ns at worst against 10 ns)
       in CI. No bench runs a shorter high phase, and no run compares BS with the sign of DP - DN cycle
       by cycle.
   * - DT2
     - In a mirror-symmetric noise-free deck at zero input, lq and lqb could start equal, and the two
       flip-flops would then keep D equal to DB.
     - would stall a simulation, not silicon
     - It did stall one: the start-up run at tt_1p20_27 in fast mode stopped 0.51 us into the supply
       ramp with the latch at its balance point. The lqb hold pull-up is 0.7 um against 0.5 um on lq,
       so the latch powers up tipped.
     - startup at every corner in both modes in CI. A 64-cycle hand run of the whole modulator at zero
       input from the supply ramp at tt_1p20_27 in fast mode, before the tip: DP and DN differed by
       0.6 V at every cycle and the bitstream toggled from the first decision (runs/dac_skew.md). The
       sine runs start at zero input. Equal lq and lqb forced by an initial condition was not run.
   * - DT3
     - The skew row runs without mismatch, where the twin chains cancel by construction. Random mismatch
       of the 26 devices in the two paths, and unequal routes of Q and QB (about 0.4 ps per fF), add a
       skew of a few ps.
     - could raise the second harmonic, at 10 ps to about -93 dBc
     - none
     - Row dac_skew_mismatch in ``make mismatch``, 20 fixed-seed samples at typical and both VCM
       extremes (runs/dac_skew.md): sigma 4.3 ps to 5.8 ps and -8.7 ps to 14.2 ps with chains four times
       the minimum width, one of 40 values outside 10 ps, listed in signoff/pending. The routes belong to
       the DAC driver's layout, which is not drawn.
   * - DT4
     - The skew is measured in a deck with a 50 ps maximum step and has no known-answer test, so a
       wrong measure could pass a broken design.
     - a gate that could pass a fault
     - A known-answer test of the measure
     - The design before the fix as the known case: the measure gave -50 ps to -81 ps, and a separate
       hand deck with a 20 ps step and a Python edge search gave -51 ps and -77 ps at the same corners.
       The fixed design gave 1.1 ps with a 50 ps and with a 2 ps maximum step (runs/dac_skew.md). The
       measure moved to its own bench (dac_skew), whose input toggles by 50 mV so that every sample
       under mismatch decides. tests/test_dac_skew_deck.py runs the bench's measurement on set DAC
       steps in place of the comparator: a rising step 30 ps later reads +30 ps, a falling step 50 ps
       later reads -50 ps, and a missing step gives no figure.
   * - DT5
     - The SNDR rows are judged on the model, which has no DAC skew, so neither the fault nor the fix
       shows in them.
     - hides a distortion from the binding rows
     - The ideal loop takes a skew (storvo/ideal.py, tests in tests/test_ideal.py), for the model to read
       from the worst dac_skew.
     - The model reads the rising and falling DAC delays at each corner from its own transient of the
       comparator and DAC driver and applies their difference as a skew (step delay in the loss
       budget).
   * - DT6
     - A heavy load on BS would slow its edge past the half period and draw current from this supply.
     - none for an on-chip decimator
     - BS is buffered off the DP chain, so its load does not reach the DAC.
     - cmp_supply in CI with 10 fF on BS. The pin table names the load that the benches use.
   * - DT7
     - The extra buffer stages add loop delay, and the hold margin and latch loading change.
     - none
     - none
     - int2_pm and dc_mean in CI, cmp_ff_hold in CI.


Cases of the second landing review
----------------------------------

The corners-and-layout work was reviewed after it landed: its netlists, benches, layout script,
signoff configurations and records were read, CI was run again on a clean clone, and the SNDR rows were
forecast from the netlisted element values. M4 (wire loads in the comparator and DAC driver) came
with SNDR attempt 3's return. M5 (CI cost on two cores) and M7 (the long-transient stall at the cold
corner) are reduced but not closed, and stay in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The locked out_of_reach entries of ota1_cmrr were sentences, while signoff reads each entry as
       the path of one attempt's record and needs three records that differ. The row could not be
       judged, and its pending reason blamed the command.
     - a binding row that can't be judged
     - The lock names runs/ota1_cmrr/attempt1.md to attempt3.md. The record is split into those three
       files, one attempt each, and the pending row no longer starts with "tool:".
     - ``signoff lock`` (LOCK PASS) and the ota1_cmrr row in every CI run, which now reads the three
       records.
   * - M2
     - xschem/typeout.py took a ``straight`` argument that typed out the feedforward fault, a planted
       bug kept as a switch in the product.
     - a fault switch in the product
     - The argument is gone, and the fault lives in tests/faults/straight_feedforward.patch alone. The
       regenerated ota1.sch was byte-identical. The later single generator (xschem/sheet.py) netlists
       every cell to the same SPICE as before.
     - The straight_feedforward fault in every CI run (caught by ota1_gain).
   * - M3
     - runs/k2d_cz/sweep.py was code kept among the records.
     - misplaced code
     - It moved to scripts/k2d_cz_sweep.py. Its record stays in runs/k2d_cz/, and a rerun reproduced
       both recorded files exactly.
     - The script itself, run once after the move.
   * - M4
     - The flip-flops' and the DAC chains' internal nets carried no estimated wire load, although the
       specification asks for estimated wire loads in every schematic.
     - a schematic short of its loads
     - Every comparator and DAC-driver net that had none carries the cells' 2 fF local estimate, 35
       nets in all, typed out by xschem/typeout_cmp.py in a stage of its own.
     - tests/test_wire_loads.py: no transistor net of either cell lacks a load (ports loaded in the
       cell that drives them aside), a net with its load taken out is found, and the committed
       schematics are what the generator types out. Every comparator, DAC-driver and whole-modulator
       row in CI. 64-cycle timing runs w1 and w2 in runs/transient_cost.md: 0.5 %
       more time points, 2 % fewer iterations.
   * - M5
     - CI needed about 14,500 core-seconds, about two hours on a 2-core machine, and the dc command's
       60-minute time-out failed first on a busier machine. With the model added it needed about
       20,600 (CI run 18).
     - a CI that can't land on two cores
     - The first OTA's AC and CMRR benches seed their operating point, which skips dynamic gmin
       stepping. The comparator offset is found by a successive-approximation search in 8.4 cycles
       instead of a 49.5-cycle or 81.5-cycle ramp, in the bench and in the model's decks. The dc and
       start-up runs try reltol 1e-4, trtol 10 and a Ts/25 step first, 18 % fewer Newton iterations,
       and run again from the start at the testbench's own settings after a stall. CI run 19 took
       about 13,110 core-seconds and 1851 s on 8 cores, and 6830 s bound to two cores (run 20), within
       a landing's two hours and over the 100 minutes. The final commit (run 21, with a Ts/10 first
       try, a 40-cycle start-up and the model's reset kick) took 2135 s and about 15,360
       core-seconds, more than run 19 for a cause not found.
     - CI runs 19, 20 and 21 in runs/ci.md, the timing runs in runs/transient_cost.md,
       tests/test_bench.py, tests/test_dc.py and tests/test_offset.py, and ci_time in signoff/pending.
   * - M6
     - Forecast: the ideal loop gives 73.4 dB at ss_1p08_85 in fast mode and 72.0 dB to 71.6 dB with two
       to three times the resistors' noise, while the transistor sine runs read 2.4 dB to 3.1 dB under
       the ideal loop, more than the 0.8 dB that the budget gives the OTAs and the comparator.
     - the margin of both SNDR rows
     - The model prints its loss budget at every corner. It put the loss in the first OTA's flicker,
       which the budget had not counted, and not in the OTAs' gain and bandwidth, the loop delay or the
       comparator. Attempt 1 lengthened the first OTA's PMOS loads (noise 3.3 dB to 4.4 dB lower).
       Attempt 2, a larger first-stage NMOS, broke the common-mode loop and was not kept. Attempt 3
       tripled the width of the eight differential-path units, with a larger Miller capacitor, a
       smaller Miller resistor, a doubled output stage and a four-times VBP1 master for start-up. Drawn
       and extracted, it met both rows at every corner (70.9 dB and 70.8 dB at the worst), but in CI
       run 13 two of its dc transients at ff_1p32_85 stalled at a falling clock edge, so it was taken
       out. It came back with the wire loads of M4, and in CI run 16 both rows are met at every corner
       (70.7 dB fast at ff_1p32_85, 70.8 dB slow at ss_1p08_85), about the 0.5 dB that the peak moves
       between tone sets above the limit. The transistor runs' 2.4 dB to 3.1 dB lies within the
       model's record-to-record spread.
     - The model bench at every corner in CI (runs/ci/model/, CI run 16), runs/sndr/ (baseline and
       attempts 1 to 3), and the model beside the transistor runs in runs/sine.md.
   * - M7
     - A 4096-cycle fast-mode sine run at ss_1p08_m40 stopped with a time step too small 3.5 ns after a
       rising edge, past the decision breakpoints, while the comparator there takes up to 10 ns.
     - transistor evidence that can't complete at the cold corner
     - Not cured. The wire loads of M4 did not cure it: with them the slow-mode run at ss_1p08_m40
       stopped at cycle 48, 3.35 ns after a rising edge, as the SR latch flipped on a step that had
       doubled to about 370 ps, and the fast-mode run at tt_1p20_27 stopped at cycle 1238 inside the
       grid; the fast-mode run at ss_1p08_m40, the case of this finding, ran its 4128 cycles to the
       end. A breakpoint grid to 11 ns was tried and not adopted, because it costs
       28 % more CPU in fast mode while CI is over its time (M5). The root lies in the tools: the
       kit's PSP 103 Verilog-A has no voltage limiting, and ngspice's OSDI evaluation starts a
       rejected step from the last Newton iterate, so a diverged step never recovers. A stalled dc,
       start-up or sine run now runs again from the start at other settings. That did not carry the
       slow-mode sine run at ss_1p08_m40 (sine attempt 5: cycle 847, then cycle 48).
     - `make sine`, which runs fast and slow mode at ss_1p08_m40 (sine attempts 4 and 5 in
       runs/sine.md), tests/test_bench.py and tests/test_dc.py for the retry, the design notes, and
       stall_cold in signoff/pending.

Cases found in the benches
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - ota2_ac's averaging copy had the first OTA's 16 um capacitors, not ota2's 7 um, so ota2_cm_pm read
       48.1 for 36.7 deg (ff_1p32_85 slow).
     - a miss shown met
     - Copy matches ota2. Row pending, loop stable.
     - ota2_ac, CI run 22
