# First OTA CMRR attempts

Each attempt is `signoff sim` of the ota1_cmrr bench at tt_1p20_27 with 20 fixed-seed mismatch samples, on
the schematic, in both modes. The figure is the worst sample. The specification's limit is 50 dB.

| Attempt | First-stage unit (NMOS W/L) | cmrr_db fast | cmrr_db slow | ota1 cm_pm_deg fast / slow | Kept |
|---|---|---|---|---|---|
| 1 | 1.5/6 um, every inverter | 32.07 | 26.54 | 57.8 / 58.7 | yes |
| 2 | 3/12 um, every inverter (4x area) | 35.86 | 30.25 | -23 / -18 | no |
| 3 | 3/12 um in the first stage and VCM replica, 1.5/6 um in the CMFB | 34.81 | 29.54 | 16.5 / 19.3 | no |

Attempt 1 also gave an input offset of -5.6 mV to 6.0 mV (sigma 2.74 mV) fast and -5.0 mV to 5.5 mV
(sigma 2.54 mV) slow over the same 20 samples. With no mismatch (`--samples 0`) cmrr_db read 232 dB and
216 dB, so the bench itself is balanced.

Four times the area bought under 4 dB, close to the 6 dB that area scaling alone predicts, and the lower
replica-node pole broke the common-mode loop through C1. The common mode reaches the differential output
through the gm mismatch of the eight first-stage NMOS devices, as DR7 says, so 50 dB would need about
0.1 % of gm matching per device. The row stays pending with its best figure (26.5 dB, slow mode). Three
attempts are recorded here, so the row is a candidate for out_of_reach in the locked limits, which only the
owner of the lock can grant.
