# The whole modulator under mismatch

Row dc_mean_mismatch: the bitstream mean over 256 cycles after 32 discarded at +0.25 FS in fast mode at
tt_1p20_27, for each of 5 fixed-seed mismatch samples, within 0.22 to 0.28. It runs outside CI as
`make mismatch` (benches/mismatch.toml), since the specification asks it at no corner and five more
288-cycle transients do not fit CI's 30 minutes. The first OTA is its extracted layout; every other
block is a schematic.

## Second OTA offset (commit 607d411)

Row ota2_offset (printed only) left CI for CI time and is now part of `make mismatch`. It was run alone
as `signoff sim benches/mismatch.toml ota2_offset -j 4` on the 8-core development machine: 42 s of
wall time, 40 values (20 fixed-seed samples in each mode at tt_1p20_27) from -8.11 mV to 6.47 mV, the
same as in CI run 8. The second OTA is a schematic.

## make mismatch (twin flip-flops and DAC chains, commit a8287ab)

`signoff sim benches/mismatch.toml dc_mismatch dac_skew -j 3 --out build/mismatch`, which is what
`make mismatch` runs from the next commit on, on the 8-core development machine beside the five sine
runs of attempt 3, from 22:46 to 23:15. signoff's verdict line: dc_mean_mismatch met, 5 values from
0.242 to 0.25. The DAC skew over the same seeds is in runs/dac_skew.md.

| Sample | Mean at +0.25 | Power |
|---|---|---|
| 1 | 0.242 | 0.449 mW |
| 2 | 0.250 | 0.445 mW |
| 3 | 0.242 | 0.455 mW |
| 4 | 0.250 | 0.455 mW |
| 5 | 0.250 | 0.451 mW |

## make mismatch (second breakpoint source, commit 1299292)

`make mismatch JOBS=2` on the 8-core development machine, beside sine runs, from 20:44 to 21:21.
This is the design before the DAC timing fix (design notes, "DAC timing"). signoff's verdict line:
dc_mean_mismatch met, 5 values from 0.234 to 0.258.

| Sample | Mean at +0.25 | Power |
|---|---|---|
| 1 | 0.242 | 0.449 mW |
| 2 | 0.250 | 0.445 mW |
| 3 | 0.234 | 0.455 mW |
| 4 | 0.258 | 0.454 mW |
| 5 | 0.242 | 0.451 mW |

The means and powers equal those of the run below, so the second breakpoint source moved none of them.

## make mismatch (KLU, Ts/50, commit 645254e)

`make mismatch JOBS=3` on the 8-core development machine, beside `make slow-corners JOBS=2`: 21 min 45 s
of wall time. signoff's verdict line: dc_mean_mismatch met, 5 values from 0.234 to 0.258.

| Sample | Mean at +0.25 | Power |
|---|---|---|
| 1 | 0.242 | 0.449 mW |
| 2 | 0.250 | 0.445 mW |
| 3 | 0.234 | 0.455 mW |
| 4 | 0.258 | 0.454 mW |
| 5 | 0.242 | 0.451 mW |

Each sample's mean equals that of the earlier run below, with the sparse solver and a Ts/100 step, and
each power agrees to 0.01 %.

## Check run before CI run 5 (sparse solver, Ts/100, commit f182c84)

`signoff sim signoff/storvo.toml dc_slow dc_mismatch -j 3 --out build/precheck`, when the bench was
still in storvo.toml, while other simulations shared the machine.

| Sample | Mean at +0.25 | Power |
|---|---|---|
| 1 | 0.242 | 0.449 mW |
| 2 | 0.250 | 0.445 mW |
| 3 | 0.234 | 0.455 mW |
| 4 | 0.258 | 0.454 mW |
| 5 | 0.242 | 0.451 mW |

Every sample meets the row; the means spread from 0.234 to 0.258. The comparator's offset over 20
samples (cmp_offset) and the second OTA's (ota2_offset, printed) run in CI.
