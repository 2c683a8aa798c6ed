* Start-up of the whole modulator from a supply ramp: output common modes of both OTAs

.include ../spice/storvo.spice
.param mode=1
.param level=0.25
.param cycles=48
.include modulator.inc

.control
save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
run
let cm1 = (v(xdut.out1p) + v(xdut.out1n))/2
let cm2 = (v(xdut.out2p) + v(xdut.out2n))/2
* Steps after a decision breakpoint can be shorter than wrdata's default 9 digits resolve.
set numdgt=15
wrdata startup.txt cm1 cm2
.endc
