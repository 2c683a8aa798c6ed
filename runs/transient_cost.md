# Cost of the whole-modulator transient

Timing runs made on commit f182c84 (the same design as now) to find why the transients with the
extracted first OTA took twice as long, before the transient settings changed. Each is one ngspice
process (num_threads = 1) of 64 cycles after the 1 us ramp at +0.25 FS, tt_1p20_27, with the
bench's header and cells as signoff wrote them for dc_slow. One deck was changed at a time. The five
fast-mode runs e0 to e4 ran at once, then e5 and e6, then e7, while three transistor sine runs shared
the machine, and e8 to e10 after those were stopped; every run had a core of its own. The decks were hand-edited copies and are not
committed; this table is their record. Time is ngspice's CPU time from /usr/bin/time.

| Run | Mode | First OTA | Solver | Step | Other | CPU | Time points | Decisions against e0 (or e10) |
|---|---|---|---|---|---|---|---|---|
| e0 | fast | extracted | sparse | Ts/100 | as committed then | 260 s | 19,155 | (reference) |
| e1 | fast | schematic | sparse | Ts/100 | | 122 s | 19,201 | 18 of 64 differ, power within 0.03 % |
| e2 | fast | extracted | sparse | Ts/50 | | 232 s | 16,460 | same |
| e3 | fast | extracted | sparse | Ts/100 | no breakpoint source | 256 s | 18,579 | same |
| e4 | fast | extracted | sparse | Ts/100 | reltol 1e-4 | 222 s | 16,415 | 4 of 64 differ |
| e5 | fast | extracted, rhigh segments as ideal 68 k resistors | sparse | Ts/100 | | 253 s | 18,977 | 18 of 64 differ |
| e6 | fast | extracted, coupling capacitances left out | sparse | Ts/100 | | 175 s | 19,098 | 18 of 64 differ |
| e7 | fast | extracted | KLU | Ts/100 | | 148 s | 19,187 | same |
| e8 | fast | extracted | KLU | Ts/50 | | 132 s | 16,467 | same |
| e10 | slow | extracted | sparse | Ts/100 | as committed then | 230 s | 20,209 | (reference) |
| e9 | slow | extracted | KLU | Ts/50 | | 138 s | 17,453 | same as e10 |

"Same" means all 64 decisions (BS read at 0.95 of each cycle) and the supply power over cycles 33 to 64
agree. A loop of this kind diverges chaotically from any small change, so differing decisions with equal
power say only that the numerics changed. e5 and e6 were diagnostic edits of the extracted netlist, not
candidates. The committed settings since then are those of e8 and e9 (benches/modulator.inc).

## The finer decision breakpoints

After sine attempt 2 stopped 1.6 ns into a decision (runs/sine.md), a second breakpoint source with
points every 0.5 ns from 1 ns to 2.5 ns after each rising edge went into benches/modulator.inc (commit
1299292). One timing run each, 64 cycles at +0.25 FS, fast mode, tt_1p20_27, KLU at Ts/50, run at once
while five sine runs shared the machine, each with a core of its own; the decks were hand-made copies
around the header and cells that signoff wrote for the sine run, and are not committed.

| Run | Mode | First OTA | Solver | Step | Other | CPU | Time points | Decisions against e8 |
|---|---|---|---|---|---|---|---|---|
| e8b | fast | extracted | KLU | Ts/50 | as committed before 1299292 (e8 again) | 151 s | 16,467 | (reference) |
| e11 | fast | extracted | KLU | Ts/50 | second breakpoint source | 148 s | 16,974 | all 64 decisions equal; power not compared |

Time points are the lines of each run's wrdata file of BS. The second source adds 3 % of time points
and no measurable CPU time.

## The twin flip-flops and DAC chains

CI run 8 took 1976 s against run 7's 1603 s, with every whole-modulator transient about three minutes
longer (runs/ci.md). Timing runs of 64 fast-mode cycles at +0.25 FS, tt_1p20_27, KLU at Ts/50, each one
ngspice process with a core of its own, while the five runs of sine attempt 3 shared the machine. The
header and cells are those that signoff wrote for CI run 8's dc bench, and e11r takes the cells and
netlist of commit 1299292 (one flip-flop, one DAC chain). The decks are hand-edited copies, not
committed. CPU is user time from /usr/bin/time; iterations and rejected points are from ngspice's
`rusage all`, where it was asked.

| Run | Design | Change | CPU | Time points | Iterations | Rejected points |
|---|---|---|---|---|---|---|
| e11r | before the DAC timing fix | (reference) | 143 s | 16,974 | | |
| e12 | twin flip-flops and DAC chains | (reference) | 169 s | 17,882 | | |
| e12b | twin flip-flops and DAC chains | e12 again, with `rusage all` | 171 s | 17,882 | 82,699 | 5,031 |
| e13 | twin | maximum step Ts/25 | 162 s | 16,875 | | |
| e14 | twin | maximum step Ts/10 | 163 s | 16,502 | 79,214 | 4,975 |
| e15 | twin | maximum step Ts/4 | 171 s | 16,488 | 79,209 | 4,971 |
| e16 | twin | reltol 1e-4 | stopped | | | |
| e17 | twin | second OTA's ten output fingers as one ten-finger device per side | 173 s | 17,928 | 82,820 | 4,984 |

- The twin flip-flops and DAC chains cost 18 % more CPU for 5 % more time points. Binned by the
  phase of the clock, the extra points sit 0.5 ns to 1 ns after the falling edge (54 against 37 a
  cycle), where both flip-flops and both chains switch with 3 ps to 4 ps steps.
- e16 stopped with a time step too small at 0.44 us, during the supply ramp, so reltol stays 5e-5.
- A longer maximum step saves 3 % to 4 % of CPU at most, because the edges set the step and 22 % of
  the points are rejected by the truncation error, not by the maximum step.
- In 16-cycle runs of the same deck, itl4 = 30 and bypass = 1 left the iterations and points
  unchanged, and trtol = 10 took 8 % fewer points; none of them was pursued.
- e17 removes 36 of the 397 transistors and saves nothing, so the cost is in the iterations at the
  edges rather than in the number of devices. The profile of a 16-cycle run gives 75 % of the time to
  the PSP model's evaluation and 5 % to KLU.

One sample of the comparator offset bench (sample 1 of CI run 8) took 34 s of CPU as committed, 31 s
with a Ts/50 step and 33 s with KLU, with the same offset.


## The breakpoint grid of L4 attempt 5

Start-up decks of `make crossings` (80 cycles, slow mode), as signoff wrote them, run by hand with one
core each beside the sine runs. The quarter grid and the falling-edge grid are those of
benches/breakpoints.inc.

| Deck | Grid | CPU | Result |
|---|---|---|---|
| ff_1p32_m40_wcs, slow | attempt 4 (two sources) | 211 s | stopped at 48.19 us, cycle 75 |
| ff_1p32_m40_wcs, slow | attempt 4, Ts/100 step | 5 s | stopped at 1.31 us, the first decision |
| ff_1p32_m40_wcs, slow | with the quarter grid | 234 s | ran to the end |
| ff_1p08_85_bcs, slow | with the quarter grid | 103 s | stopped at 26.62 us, cycle 40 |
| ff_1p08_85_bcs, slow | attempt 4 (two sources) | 192 s | ran to the end |
| ff_1p08_85_bcs, slow | quarter and falling-edge grids | 201 s | ran to the end |

The quarter and falling-edge grids also ran the other four crossing start-ups to the end (194 s to
230 s each).

## Tolerances after CI run 11

CI run 11 took about 32,400 core-seconds, and its whole-modulator transients took 35 to 40 minutes of
CPU each. Timing runs of 64 cycles after the ramp at +0.25 FS, fast mode, tt_1p20_27, each one ngspice
process with `rusage all`, on the header and cells that signoff wrote for `make dc` at commit ba013fa.
t0 to t5 ran at once on an idle machine, t6 to t10 at once, then u1 to u4 and u5 beside other runs, so
CPU seconds compare only within a batch; the Newton iterations do not depend on the load. The decks
were hand-made copies and are not committed.

| Run | Change against the committed deck | CPU | Iterations | Accepted points | Rejected points |
|---|---|---|---|---|---|
| t0 | none (reltol 5e-5, chgtol 1e-14, gear, KLU, Ts/50) | 339 s | 84,057 | 18,945 | 4,703 |
| t1 | first OTA from its schematic, not extracted | 254 s | 83,292 | 18,842 | 4,575 |
| t2 | reltol 1e-4 | 287 s | 70,613 | 16,196 | 3,468 |
| t3 | trtol 10 | 317 s | 77,451 | 17,361 | 4,145 |
| t4 | no decision breakpoints | 321 s | 81,269 | 16,833 | 5,264 |
| t5 | the design of CI run 10 (3b7b887), before SNDR attempt 1 | 330 s | 83,884 | 18,944 | 4,667 |
| t6 | method trap | 289 s | 68,096 | 15,293 | 3,319 |
| t7 | reltol 1e-4, trtol 10 | 278 s | 66,072 | 14,973 | 3,103 |
| t8 | chgtol 1e-13 | 234 s | 54,788 | 12,323 | 1,888 |
| t9 | abstol 1e-10 | 324 s | 80,749 | 18,949 | 4,686 |
| t10 | vntol 1e-5 | 339 s | 83,435 | 18,976 | 4,690 |
| u1 | chgtol 1e-13, reltol 1e-4, trtol 10 | 256 s | 46,658 | 10,581 | 1,072 |
| u2 | chgtol 1e-13, trap | 260 s | 47,046 | 10,702 | 1,125 |
| u3 | chgtol 1e-12 | 207 s | 35,350 | 9,098 | 338 |
| u4 | chgtol 1e-13, trap, reltol 1e-4 | 206 s | 36,498 | 9,455 | 438 |
| u5 | chgtol 1e-12, maximum step Ts/25 | 152 s | 31,893 | 7,633 | 347 |

- t5 costs what t0 costs, so SNDR attempt 1 did not make the transient dearer. The same deck took
  171 s in e12b, so this machine ran about half as fast as the one of the earlier timing runs.
- Accepted points fall in two bursts of each cycle in t0: about 110 in the 4 ns after the rising edge
  (clock edge and decision) and about 82 in the 1 ns after the falling edge (flip-flops and DAC
  chains), against about 95 over the rest of the cycle.
- The charge tolerance is what holds the step small at the edges. Its default of 1e-14 C sits above
  the charge of few nodes, and at 1e-12 C the truncation error of the small digital nodes stops
  setting the step, while the integrating capacitors (pF at tenths of a volt) keep their relative
  tolerance. The rejected points fall from 4,703 to 338.
- Every run's decisions part from t0's at cycle 5, as any numerical change does in this loop, and the
  supply power over cycles 33 to 64 stays within 1 % of t0's.

## The wire loads of design review M4

Timing runs of 64 cycles after the ramp at +0.25 FS, fast mode, tt_1p20_27, each one ngspice process
with `rusage all`, at the committed tolerances (reltol 5e-5, chgtol 1e-12, gear, KLU, Ts/50). Both
take SNDR attempt 3's sizes with the first OTA extracted. w1 takes the cells that signoff wrote for CI
run 13 (commit 4abbdb6), w2 the same cells with a 2 fF wire load on each of the 35 comparator and DAC
driver nets that had none (commit 8165cc7); nothing else differs. They ran at once while twenty other
ngspice processes shared the 8 cores, so their CPU compares only with each other. The decks were
hand-made copies around CI run 13's tt_1p20_27 header and are not committed.

| Run | Cells | CPU | Iterations | Accepted points | Rejected points |
|---|---|---|---|---|---|
| w1 | attempt 3, no wire loads on those nets | 245 s | 42,495 | 11,598 | 345 |
| w2 | attempt 3 with the wire loads | 238 s | 41,612 | 11,660 | 373 |

- The wire loads add 0.5 % of accepted points and take 2 % fewer iterations. CPU moved by 3 %, which
  is within the spread of a loaded machine. They cost the transient nothing measurable.
- o1, the same deck on the cells that signoff wrote for CI run 15 (the design before attempt 3, no
  wire loads), run later beside CI run 17: 192 s, 41,981 iterations, 11,520 accepted and 323 rejected
  points. So attempt 3's sizes cost the transient nothing either. u3 above took 9,098 points because its
  deck predates the mended ramp grid: here about 2,400 of the points fall before the first clock edge,
  where the grid puts a breakpoint every 2 ns. Over the 64 cycles after it, w1, w2 and o1 take 144,
  145 and 143 points a cycle, about 190 in each of the first eight cycles and 136 after.

A trial grid for the cold-corner stall (M7, design notes): four more breakpoint sources with points
every 0.5 ns from 3.5 ns to 11 ns after each rising edge, on w2's deck. w2b is w2 run again beside it;
the two ran at once, beside CI run 16 and two sine runs.

| Run | Change against w2 | CPU | Iterations | Accepted points | Rejected points |
|---|---|---|---|---|---|
| w2b | none | 200 s | 41,619 | 11,660 | 373 |
| w3 | grid to 11 ns | 257 s | 53,065 | 15,892 | 373 |

- w2b repeats w2's iterations and points exactly, so the run is deterministic for a given deck.
- The trial grid costs 36 % more accepted points and 28 % more CPU in fast mode. It was not adopted.

## The ramp grid in the start-up bench (a trial for M5)

The eight start-up decks (48 cycles) that signoff wrote for CI run 17, run by hand with `rusage all`
in three forms: as written (g2, a breakpoint every 2 ns until 0.3 us after the ramp), with the grid's
pulse at 4 ns (g4), and with no ramp grid (g0). The 24 runs ran at once at nice 19 beside one sine
run, so CPU compares within the table only. Start-up cycles are from `python3 -m storvo.startup` on
each run's output, as the bench's post runs it.

| Grid | CPU, 8 runs | Accepted points, 8 runs | Iterations, 8 runs | Start-up cycles, fast / slow |
|---|---|---|---|---|
| g2 (as committed) | 1557 s | 77,728 | 286,129 | 15, 11, 17, 18 / 3, 7, 7, 5 |
| g4 | 1386 s | 66,304 | 255,565 | 16, 11, 17, 18 / 3, 7, 7, 5 |
| g0 | 1244 s | 56,686 | 228,037 | 16, 11, 18, 18 / 3, 7, 7, 5 |

Corners in the cycle columns: ff_1p32_85, ss_1p08_85, ss_1p08_m40, tt_1p20_27.

- g2 reproduces CI run 17's start-up cycles exactly. All 24 runs ran to the end, g0 too at
  ss_1p08_m40 in slow mode, where the ramp stalls of the Ts/25 trial were seen.
- Without the grid the start-up bench costs 20 % less CPU and its figures move by one cycle at most.
  In a 288-cycle dc run the grid is about 5 % of the points. Taking it out needs the dc runs at every
  corner as well, since the grid came in for stalls in the ramp; it was not changed here.
- The thirteen dc decks of CI run 17 (four corners at -0.5, +0.25 and +0.6 FS in fast mode, and slow
  mode at +0.25 FS at typical), cut to two cycles after the ramp and with no ramp grid, all ran
  through the ramp (684 to 737 accepted points each in fast mode). This covers the ramp only, not a
  whole 288-cycle run.
- Whole 288-cycle runs of the twelve fast-mode dc decks of CI run 17 without the ramp grid, at nice 19
  beside other runs: eleven ran to the end, with dc_mean 0.25 at every corner, power within 0.003 %
  of CI's, and headroom 0.364, 0.329, 0.305 and 0.238 V at tt_1p20_27, ss_1p08_m40, ss_1p08_85 and
  ff_1p32_85 (CI: 0.364, 0.325, 0.305, 0.264 V). They took 713 s to 857 s of CPU and 38,700 to 40,100
  accepted points each. The twelfth, -0.5 FS at ss_1p08_m40, stopped with a time step too small at
  37.49 us, cycle 233, about 3 ns after a rising edge: in a decision, not in the ramp. It is the stall
  of M7 in a 288-cycle run, and it says that any numerical change to these decks can bring it into CI.

## Step control of the dc runs (a trial for M5)

Timing runs of 64 cycles after the ramp at +0.25 FS, fast mode, tt_1p20_27, each one ngspice process
with `rusage all`, on the header and cells that signoff wrote for the model bench at commit cbd8bb6
(the design of CI run 18). v0 to v5 ran at once, then v6 to v8, at nice 5 beside up to ten other
ngspice processes on the 8 cores, so CPU compares only within a batch; the iterations and points do
not depend on the load. The decks were hand-made copies in /tmp and are not committed. "Decisions"
compares BS at 0.95 of each of the 64 cycles with v0, and power is the supply power over cycles 33
to 64.

| Run | Change against the committed deck | CPU | Iterations | Accepted points | Rejected points | Decisions, power against v0 |
|---|---|---|---|---|---|---|
| v0 | none (reltol 5e-5, trtol 7, chgtol 1e-12, gear, KLU, Ts/50) | 215 s | 41,612 | 11,660 | 373 | (reference) |
| v1 | reltol 1e-4 | 197 s | 38,614 | 11,154 | 233 | all equal, 0.000 % |
| v2 | trtol 10 | 203 s | 41,043 | 11,614 | 276 | all equal, -0.001 % |
| v3 | method trap | 194 s | 38,531 | 11,109 | 5 | all equal, +0.013 % |
| v4 | maximum step Ts/25 | 197 s | 38,482 | 10,417 | 380 | all equal, -0.002 % |
| v5 | reltol 1e-4, trtol 10, Ts/25 | 177 s | 34,177 | 9,696 | 48 | all equal, -0.007 % |
| v6 | reltol 2e-4, trtol 10, Ts/25 | 166 s | 32,918 | 9,535 | 0 | all equal, -0.011 % |
| v7 | reltol 1e-4, trtol 10, Ts/10 | 157 s | 32,368 | 9,067 | 50 | all equal, -0.008 % |
| v8 | v5 without the decision breakpoints | stopped | | | | time step too small at 8.58 us, cycle 48 |

- Each setting alone saves 1 % to 8 % of the iterations, and v5 saves 18 %. Going further (v6, v7)
  adds only 4 % more.
- v8 stopped in its 48th cycle, so the decision grid stays in every whole-modulator run.
- v5's settings became the first try of every dc and start-up run, and a run that stops with a time
  step too small runs again from the start at the committed settings (design notes, CI time). After
  CI run 19 the first try took v7's Ts/10 step. In the dc command at ff_1p32_85 the three levels then
  took 30,517, 30,597 and 30,530 points against CI run 19's 33,354, 33,460 and 33,305, and dc_slow
  at tt_1p20_27 32,318 against 35,593, with the same bitstream means.
- In v5 the decision grid's restarts account for about half of the points of each cycle: v8 took
  about 61 points a cycle after the ramp without the grid, v5 about 114 with it.

## The comparator offset search

The comparator offset was read from a ramp up and down at 1 mV a cycle, 81.5 cycles in the
cmp_offset bench and 49.5 cycles in the model's offset decks, with the offset at the mean of the two
switching points. Both now run a successive-approximation search of eight decisions from
benches/cmp_offset.inc. After each decision the input difference steps against Q, by 16 mV in the
first cycle and by half the last step in each cycle after, and the difference after the eighth step
(0.125 mV) is the offset. The search reaches 31.9 mV either way and reads the offset to 0.125 mV.
The ramp places it in a 1 mV interval and reads the middle.

What was run, all on the design of commit cbd8bb6:

- tt_1p20_27, samples 1 to 10. The ramp bench through signoff (`signoff sim signoff/storvo.toml
  cmp_offset --corner tt_1p20_27 --samples 10 -j 3`). Its ten decks were then run again by hand for
  their CPU, and the search decks by hand on the same headers and cells, each as the bench is now
  with a wrdata line added. Last, the new bench through signoff with all 20 samples: samples 1 to 10
  printed the same offsets as the hand runs, and all 20 ran to the end.
- ss_1p08_85 and ss_1p08_m40, the model's three samples. The ramp from the whole model bench
  (`signoff sim signoff/storvo.toml model --corner ...`) with the committed storvo/offset.py. The
  search from the new storvo.offset.comparator_offset, called from a script on the same headers,
  cells and VCM (0.5587 V and 0.5429 V). Both sets of decks were then run again by hand with
  `rusage all` for their cost. The model bench was not run with the new code.

Every deck was one ngspice process with a core of its own, while five to eight other ngspice
processes shared the 8 cores, so CPU (user time from /usr/bin/time) spreads by about 30 % from one
run of a deck to the next. Each search deck at the ss corners ran four times and its median is
given. The iterations and points do not depend on the load. The hand-run decks were copies in /tmp
and are not committed.

| Corner | Sample | Ramp | Ramp interval | Search | Search less ramp | Ramp CPU | Search CPU |
|---|---|---|---|---|---|---|---|
| tt_1p20_27 | 1 | 0.00 mV | -0.5 to 0.5 mV | -0.12 mV | -0.12 mV | 74 s | 8.9 s |
| tt_1p20_27 | 2 | 1.50 mV | 0.5 to 2.5 mV | 1.62 mV | +0.12 mV | 81 s | 10.6 s |
| tt_1p20_27 | 3 | 4.00 mV | 3.5 to 4.5 mV | 4.12 mV | +0.12 mV | 74 s | 8.6 s |
| tt_1p20_27 | 4 | 2.00 mV | 1.5 to 2.5 mV | 1.62 mV | -0.38 mV | 73 s | 9.6 s |
| tt_1p20_27 | 5 | 3.00 mV | 2.5 to 3.5 mV | 3.37 mV | +0.37 mV | 63 s | 7.9 s |
| tt_1p20_27 | 6 | -2.00 mV | -2.5 to -1.5 mV | -2.12 mV | -0.12 mV | 65 s | 9.4 s |
| tt_1p20_27 | 7 | -1.00 mV | -1.5 to -0.5 mV | -1.37 mV | -0.37 mV | 80 s | 10.8 s |
| tt_1p20_27 | 8 | 0.00 mV | -0.5 to 0.5 mV | -0.12 mV | -0.12 mV | 71 s | 8.6 s |
| tt_1p20_27 | 9 | -1.00 mV | -1.5 to -0.5 mV | -1.12 mV | -0.12 mV | 87 s | 10.2 s |
| tt_1p20_27 | 10 | 4.00 mV | 3.5 to 4.5 mV | 4.37 mV | +0.37 mV | 67 s | 11.2 s |
| ss_1p08_85 | 1 | 0.00 mV | -0.5 to 0.5 mV | -0.12 mV | -0.12 mV | 57 s | 9.8 s |
| ss_1p08_85 | 2 | 3.00 mV | 2.5 to 3.5 mV | 2.87 mV | -0.13 mV | 50 s | 5.4 s stalled, 9.3 s again |
| ss_1p08_85 | 3 | 6.00 mV | 5.5 to 6.5 mV | 5.62 mV | -0.38 mV | 42 s | 11.5 s |
| ss_1p08_m40 | 1 | 0.00 mV | -0.5 to 0.5 mV | 0.12 mV | +0.12 mV | 49 s | 9.7 s |
| ss_1p08_m40 | 2 | 2.00 mV | 1.5 to 2.5 mV | 2.12 mV | +0.12 mV | 45 s | 10.9 s |
| ss_1p08_m40 | 3 | 4.00 mV | 3.5 to 4.5 mV | 4.12 mV | +0.12 mV | 46 s | 11.2 s |

The ramp interval runs from the input at the decision that turned Q low on the way down to the input
at the decision that turned Q high on the way up. The ramp moves 0.5 mV between a decision and Q's
crossing of mid-supply, so these are the printed switching points less 0.5 mV either way.

| Deck | Ramp iterations | Ramp accepted points | Search iterations | Search accepted points |
|---|---|---|---|---|
| tt_1p20_27 sample 1, bench | 87,631 | 23,089 | 9,581 | 2,549 |
| ss_1p08_85 sample 1, model | 53,836 | 13,962 | 9,858 | 2,531 |
| ss_1p08_85 sample 2, model | 52,909 | 13,768 | 11,090 stalled, 13,472 again | 1,098 stalled, 3,245 again |
| ss_1p08_85 sample 3, model | 54,143 | 13,925 | 11,862 | 2,860 |
| ss_1p08_m40 sample 1, model | 55,387 | 14,300 | 10,019 | 2,560 |
| ss_1p08_m40 sample 2, model | 56,044 | 14,347 | 12,249 | 2,854 |
| ss_1p08_m40 sample 3, model | 55,400 | 14,306 | 11,711 | 2,853 |

- Every search reading lies inside the ramp's interval, and the two differ by 0.38 mV at most. The
  search reads an odd multiple of 0.125 mV and the ramp a whole millivolt at these samples, so a
  difference of 0.12 mV or 0.37 mV is the two grids, not a change of offset.
- Sample 2 at typical switched 2 mV apart on the ramp, so at 1.5 mV its decision followed the one
  before it. The search read 1.62 mV, inside that interval.
- The search costs the bench 9 times fewer iterations and 6 to 9 times less CPU a sample. Through
  signoff the 20 samples took 189 s of CPU at `-j 3`, where the ramp took 829 s for 10, or 9.5 s
  against 83 s a sample.
- The five model decks that ran through take 4.6 to 5.5 times fewer iterations, and 3.7 to 5.8
  times less CPU within the spread of the load. The ramp there had 49.5 cycles against the search's
  8.4, and the search carries 300 to 340 accepted points a cycle against the ramp's 280. At typical
  the step window adds about 10 to 15 of them. Stopping at seven steps, the last of 0.25 mV, would
  save about 12 % more.
- The search deck of ss_1p08_85 sample 2 stopped with a time step too small 3.3 ns after its fourth
  rising edge, on an input 1.1 mV from the offset, in each of its six runs. The retry at reltol 2e-5
  ran it to the end every time (design notes, mismatch, headroom and crossings). With the retry that
  sample cost 2.2 times fewer iterations than its ramp, and about one and a half search samples.

## Run 19's and run 21's dc decks on an idle machine

CI run 21 took about 2,270 core-seconds more than run 19. The +0.25 FS dc decks at tt_1p20_27 that
signoff wrote in each run (run 19's at the Ts/25 first try, run 21's at Ts/10) were run at once with
`rusage all` on the otherwise idle machine, each on a core of its own, with its run's header and cells.

| Deck | First try | CPU | Iterations | Accepted points |
|---|---|---|---|---|
| CI run 19, dc_p025, tt_1p20_27 | Ts/25 | 608 s | 125,354 | 33,428 |
| CI run 21, dc_p025, tt_1p20_27 | Ts/10 | 551 s | 116,953 | 30,521 |

- The Ts/10 step saves 9 % of the CPU of a 288-cycle transient, so it is not why run 21 took more.
  In run 21 the same transients took about 800 s of CPU under CI's load, against about 640 s in
  run 19, and the cause of that difference was not found.

