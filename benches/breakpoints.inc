* Decision breakpoints for a deck that sets trise, its first rising clock edge, and tclk

* These sources drive nothing. Their corners put time points 0.5 ns, every 0.25 ns from 1 ns to 3 ns,
* and 6 ns after each rising edge, and 0.25 ns and 0.5 ns either side of each falling edge, so the
* step restarts small and at first order through every comparator decision and every flip-flop
* transfer. There Newton otherwise diverged on a step that had just doubled and stopped the run with a
* time step too small. Steps of a few fs then occur at the corners, so every deck that writes wrdata sets
* numdgt=15, or time points repeat.
* With fewer points, runs stopped 1.56 ns and 1.6 ns into a decision and 0.3 ns into a falling edge
* (design notes, L4).
vbrk brk 0 pulse(0 1 {trise+0.5n} 1n 3n 1.5n {tclk})
rbrk brk 0 1meg
vbrk_fine brk_fine 0 pulse(0 1 {trise+1n} 0.5n 0.5n 0.5n {tclk})
rbrk_fine brk_fine 0 1meg
vbrk_quarter brk_quarter 0 pulse(0 1 {trise+1.25n} 0.5n 0.5n 0.5n {tclk})
rbrk_quarter brk_quarter 0 1meg
vbrk_fall brk_fall 0 pulse(0 1 {trise+tclk/2-0.5n} 0.25n 0.25n 0.5n {tclk})
rbrk_fall brk_fall 0 1meg
