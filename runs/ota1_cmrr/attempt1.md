# First OTA CMRR, attempt 1 of 3

`signoff sim` of the ota1_cmrr bench at tt_1p20_27 with 20 fixed-seed mismatch samples, on the schematic,
in both modes. The figure is the worst sample. The specification's limit is 50 dB. The other attempts are
in attempt2.md and attempt3.md beside this file.

| Attempt | First-stage unit (NMOS W/L) | cmrr_db fast | cmrr_db slow | ota1 cm_pm_deg fast / slow | Kept |
|---|---|---|---|---|---|
| 1 | 1.5/6 um, every inverter | 32.07 | 26.54 | 57.8 / 58.7 | yes |

This attempt also gave an input offset of -5.6 mV to 6.0 mV (sigma 2.74 mV) fast and -5.0 mV to 5.5 mV
(sigma 2.54 mV) slow over the same 20 samples. With no mismatch (`--samples 0`) cmrr_db read 232 dB and
216 dB, so the bench itself is balanced.
