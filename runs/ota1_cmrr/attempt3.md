# First OTA CMRR, attempt 3 of 3

`signoff sim` of the ota1_cmrr bench at tt_1p20_27 with 20 fixed-seed mismatch samples, on the schematic,
in both modes. The figure is the worst sample. The specification's limit is 50 dB. The other attempts are
in attempt1.md and attempt2.md beside this file.

| Attempt | First-stage unit (NMOS W/L) | cmrr_db fast | cmrr_db slow | ota1 cm_pm_deg fast / slow | Kept |
|---|---|---|---|---|---|
| 3 | 3/12 um in the first stage and VCM replica, 1.5/6 um in the CMFB | 34.81 | 29.54 | 16.5 / 19.3 | no |

After the three attempts: the common mode reaches the differential output through the gm mismatch of the
eight first-stage NMOS devices, as DR7 says, so 50 dB would need about 0.1 % of gm matching per device.
The row stays pending with its best figure (26.5 dB, slow mode, attempt 1, the one kept). The three attempts, one
record each (attempt1.md, attempt2.md, attempt3.md), are named under ota1_cmrr's out_of_reach in the
locked limits.
