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
