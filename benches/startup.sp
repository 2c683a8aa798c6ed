* Start-up of the whole modulator from a supply ramp: output common modes of both OTAs

.include ../spice/storvo.spice
.param mode=1
.param level=0.25
.param cycles=48
.include modulator.inc

* RAMP BREAKPOINTS
* This source drives nothing. Its corners put a time point every 2 ns until 0.3 us past the supply
* ramp, because with the long PMOS loads on VBP1 the slow-mode run at ss_1p08_85 stopped with a time
* step too small 0.51 us into the ramp, on a Ts/50 step (design notes, error model).
vbrk_ramp brk_ramp 0 pulse(0 1 0 2n 2n 0 4n {ceil((tramp + 0.3u)/4n)})
rbrk_ramp brk_ramp 0 1meg

.control
save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
run
let cm1 = (v(xdut.out1p) + v(xdut.out1n))/2
let cm2 = (v(xdut.out2p) + v(xdut.out2n))/2
* Steps after a decision breakpoint can be shorter than wrdata's default 9 digits resolve.
set numdgt=15
wrdata startup.txt cm1 cm2
.endc
