# Attempt 2: first-stage NMOS at twice the area, rejected

After attempt 1 the first-stage NMOS carried about 80 % of the in-band noise, so this attempt doubled
the gate area of every first-OTA NMOS quarter at the same W/L (0.5/6 um to 0.7/8.5 um, the injection
inverters 0.25/6 um to 0.35/8.5 um), which keeps VCM. It was built on top of attempt 1 in its own
worktree, netlisted, and run on the schematic (`signoff sim signoff/storvo.toml ota1_ac int1_loop
bias_dc --corner tt_1p20_27,ff_1p32_85,ss_1p08_m40,ss_1p08_85 --schematic`). The model was not run
on it.

| Row | Limit | Attempt 1, schematic | Attempt 2, schematic |
|---|---|---|---|
| ota1_cm_pm, worst | at least 45 deg | 52.4 deg, ff_1p32_85 slow | 3.0 deg, ff_1p32_85 slow |
| ota1_cm_pm, tt_1p20_27 fast | at least 45 deg | 65.9 deg | 27.7 deg |
| int1_pm, worst | at least 50 deg | 60.5 deg, ff_1p32_85 fast | 49.0 deg, ff_1p32_85 fast |
| ota1_gain, worst | at least 46 dB | 51.1 dB, ff_1p32_85 slow | 51.7 dB, ff_1p32_85 slow |
| vcm_window | 0.35 V to 0.6 V | not run | 0.485 V to 0.551 V |

Every common-mode margin fell under 45 degrees at every corner run. The larger gates load the replica
node and the common-mode sense and injection nodes, whose poles set the common-mode loop's phase, as
the CMRR attempts with larger units also found (runs/ota1_cmrr/attempt2.md). The change was not
kept. A larger first-stage NMOS needs the common-mode loop compensated anew, and the sense and diode
inverters, whose noise is common mode and cancels, need not grow with it.
