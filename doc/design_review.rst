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
     - bias_dc (row vcm_window, both modes, every corner): met at tt_1p20_27 and ss_1p08_m40, missed at
       ss_1p08_85 fast and ff_1p32_85 slow, listed in signoff/pending. capbank_z, cmp_tran, startup.
   * - DR3
     - Rres in rhigh moves 1.45 times at ss_1p08_m40 against 1.2 for the loop RC, and the NTF zero falls
       to 17 kHz.
     - costs most of the SNDR margin
     - Rres is an all-rppd differential T-network (150 k, 20 k shunt, 1 M) in the second integrator.
     - model sweep of Rres per corner: not run yet (the model is not built).
   * - DR4
     - The noise shares add to -84.9 dBFS, which leaves 0.9 dB of margin at ss_1p08_85.
     - costs margin on a binding row
     - Budget restated at ss_1p08_85 as the sum of its shares; Rin1 and Rdac1 to come down with C1 up.
     - model noise estimate per corner, sndr_fast: not run yet.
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
     - ota1_ac and ota2_ac at mode 0 with modulator loads, every corner in CI. The transistor sine runs:
       not run yet.
   * - DR7
     - The first stage has no tail, so CMRR rests on the gm matching of eight NMOS devices: 20 dB to
       30 dB on the worst of 20 samples.
     - breaks ota1_cmrr, perhaps out of reach
     - cmrr_db defined as A_dd / A_cd at 10 kHz per sample; first stage sized for matching as far as the
       replica-node pole allows.
     - ota1_cmrr with 20 samples in CI. Three attempts are recorded in runs/ota1_cmrr/attempts.md; the
       best worst-case figure is 26.5 dB, and the row stays pending.
   * - DR8
     - The loop scale of 0.85 did not say which way it ran, and read the wrong way it costs 3 dB to 5 dB.
     - breaks the SNDR rows if misread
     - s is design RC over actual RC; every RC product in spice/integ1.spice and spice/integ2.spice is
       1.18 times its design-point value (tz = 0.76, k2d / k1 k21 = 1.59).
     - the loop values in the integrator netlists; the model's print of s per corner: not run yet.
   * - DR9
     - Three 8-minute transients in sequence per corner put 24 minutes on CI's critical path.
     - costs the 30-minute CI aim
     - The dc command runs its three inputs as concurrent ngspice processes.
     - runs/timing.md (one 288-cycle run at tt_1p20_27 and at ss_1p08_m40, and the whole CI).
   * - DR10
     - Slow mode runs on transistors in CI only at typical, so a slow-mode failure at a corner passes CI.
     - a binding behaviour left unchecked
     - A make target runs the slow-mode DC case at every corner and at the crossings.
     - not run yet (corner closure is later work; listed in signoff/pending).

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
     - runs/crossings.md: every row held at every crossing in both modes. At ss_1p08_85_bcs in fast
       mode int1_pm is 60.3 deg, int2_pm 68.2 deg and int2_speed 4.1. The model's SNDR at the crossings
       is not run, because the model is not built (sndr_fast and sndr_slow stand pending).
   * - R4
     - The independent measurement of LU.b and wide-metal spacing on the finished layout was dropped, so a
       latch-up violation that the DRC deck misses would ship.
     - a layout rule left to one check
     - A script of our own measures tie distance and wide-metal spacing on the drawn OTA, with tests on
       known violations, in CI.
     - not built yet: the layout is later work; listed in signoff/pending.
