# Slow mode at every locked corner

The specification asks slow mode at typical only, and CI runs its +0.25 FS level there (dc_mean_slow).
Design review DR10 and the landing review's P5 ask it at every corner. The transients do not fit CI's
30 minutes beside fast mode's twelve (runs/ci.md), so `make slow-corners` runs the rows
dc_mean_slow_corners and headroom_slow_corners (benches/slow.toml) outside CI, the +0.6 FS headroom run
at typical among them. The first OTA is its extracted layout; every other block is a schematic.

Bitstream mean over 256 cycles after 32 discarded at +0.25 FS (limit 0.22 to 0.28), at +0.6 FS, the
least distance of any OTA output to a rail at +0.6 FS (limit 0.15 V), and supply power at +0.25 FS.

## make slow-corners on the fixed DAC timing (commit 229be00 with the bench dc_slow_corners)

The design of CI run 8: twin flip-flops and DAC chains, both decision breakpoint sources. The run used
the working tree of commit 229be00 with benches/slow.toml's new bench dc_slow_corners, which the commit
after it holds. `STORVO_PROCESSES=1 make slow-corners JOBS=4` on the 8-core development machine, beside
the five runs of sine attempt 3: 31 min of wall time. signoff's verdict lines: dc_mean_slow_corners met,
4 values from 0.242 to 0.25; headroom_slow_corners met, 4 values from 0.275 V to 0.370 V.

| Corner | Mean at +0.25 | Mean at +0.6 | Headroom | Power |
|---|---|---|---|---|
| tt_1p20_27 | 0.242 | 0.602 | 0.337 V | 0.238 mW |
| ss_1p08_m40 | 0.250 | 0.602 | 0.370 V | 0.200 mW |
| ss_1p08_85 | 0.250 | 0.602 | 0.338 V | 0.202 mW |
| ff_1p32_85 | 0.250 | 0.602 | 0.275 V | 0.276 mW |

At typical the figures equal CI run 8's dc_slow (0.242, 0.602, 0.337 V, 0.238 mW).

## make slow-corners before the DAC timing fix (KLU, Ts/50, commit 645254e)

`make slow-corners JOBS=2` on the 8-core development machine, beside `make mismatch JOBS=3`: 22 min 10 s
of wall time. signoff's verdict lines: dc_mean_slow_corners met, 4 values from 0.242 to 0.25;
headroom_slow_corners met, 4 values from 0.245 V to 0.355 V.

| Corner | Mean at +0.25 | Mean at +0.6 | Headroom | Power |
|---|---|---|---|---|
| tt_1p20_27 | 0.242 | 0.602 | 0.345 V | 0.238 mW |
| ss_1p08_m40 | 0.242 | 0.594 | 0.355 V | 0.199 mW |
| ss_1p08_85 | 0.250 | 0.602 | 0.334 V | 0.202 mW |
| ff_1p32_85 | 0.250 | 0.602 | 0.245 V | 0.276 mW |

The three corners that CI run 5 finished gave the same figures.

## CI run 5 (KLU, Ts/50, commit 45ebf56)

These transient settings are those of the current benches. The run at tt_1p20_27 was stopped by
signoff's time-out (runs/ci.md).

| Corner | Mean at +0.25 | Mean at +0.6 | Headroom | Power |
|---|---|---|---|---|
| ss_1p08_m40 | 0.242 | 0.594 | 0.355 V | 0.199 mW |
| ss_1p08_85 | 0.250 | 0.602 | 0.334 V | 0.202 mW |
| ff_1p32_85 | 0.250 | 0.602 | 0.245 V | 0.276 mW |

## Check run before CI run 5 (sparse solver, Ts/100, commit f182c84)

`signoff sim signoff/storvo.toml dc_slow dc_mismatch -j 3 --out build/precheck`, the same design with the
earlier transient settings, while other simulations shared the machine.

| Corner | Mean at +0.25 | Mean at +0.6 | Headroom | Power |
|---|---|---|---|---|
| tt_1p20_27 | 0.242 | 0.602 | 0.345 V | 0.238 mW |
| ss_1p08_m40 | 0.250 | 0.602 | 0.354 V | 0.199 mW |
| ss_1p08_85 | 0.250 | 0.602 | 0.334 V | 0.202 mW |
| ff_1p32_85 | 0.250 | 0.602 | 0.245 V | 0.276 mW |

Every corner meets both rows. The least headroom is at ff_1p32_85, where VCM is lowest.
