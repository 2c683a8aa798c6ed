# Transient and CI timing

Wall and CPU time of the whole-modulator transients, 288 clock cycles after a 1 us supply ramp, on the
8-core development machine with num_threads = 1, method = gear and reltol = 1e-4. Each dc run is three
ngspice processes at once (inputs -0.5, +0.25 and +0.6 of full scale); other simulations shared the
machine at the time.

| Run | Corner | Wall | CPU (all processes) | Figures |
|---|---|---|---|---|
| `signoff sim signoff/storvo.toml dc` | tt_1p20_27 | 3 min 34 s | 10 min 14 s | mean_p025 0.25, mean_m050 -0.492, mean_p060 0.586, power_mw 0.408 |
| `signoff sim signoff/storvo.toml dc` | ss_1p08_m40 | 4 min 21 s | 11 min 10 s | mean_p025 0.25, mean_m050 -0.5, mean_p060 0.586, power_mw 0.342 |
| `signoff sim signoff/storvo.toml dc_slow` | tt_1p20_27 | 4 min 25 s | 4 min 2 s | mean_p025 0.25, power_mw 0.173 |
| `signoff sim signoff/storvo.toml startup --at mode=1` | tt_1p20_27 | 1 min 1 s (80 cycles) | 1 min 1 s | settle_cycles 16 |

These runs were made before the fast-mode tie of the capacitor bank's inner node was added (see the
design notes). runs/ci.md holds the figures of the CI run made after that change.

So one 288-cycle transient costs 3.4 to 3.7 minutes of one core, against the plan's budget of 8 minutes.
The whole CI time is recorded in runs/ci.md.

## With the final transient settings (Ts/100 step, reltol = 5e-5)

In CI run 3 every corner's dc command started within 5 s of the others, so twelve 288-cycle transients
shared the 8 cores with the other benches. From deck to output file, the +0.25 runs took 10 min 14 s
(ff_1p32_85 and ss_1p08_85), 10 min 32 s (tt_1p20_27) and 10 min 39 s (ss_1p08_m40). That is wall time
under contention; the CPU time of these runs alone was not measured. The whole CI run took 747 s.
