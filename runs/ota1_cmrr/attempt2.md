# First OTA CMRR, attempt 2 of 3

`signoff sim` of the ota1_cmrr bench at tt_1p20_27 with 20 fixed-seed mismatch samples, on the schematic,
in both modes. The figure is the worst sample. The specification's limit is 50 dB. The other attempts are
in attempt1.md and attempt3.md beside this file.

| Attempt | First-stage unit (NMOS W/L) | cmrr_db fast | cmrr_db slow | ota1 cm_pm_deg fast / slow | Kept |
|---|---|---|---|---|---|
| 2 | 3/12 um, every inverter (4x area) | 35.86 | 30.25 | -23 / -18 | no |

Four times the area of attempt 1 bought under 4 dB, close to the 6 dB that area scaling alone predicts,
and the lower replica-node pole broke the common-mode loop through C1.
