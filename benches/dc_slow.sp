* Storvo in slow mode at +0.25 of full scale, 288 cycles from a supply ramp

.include ../spice/storvo.spice
.param mode=0
.param level=0.25
.param cycles=288
.include modulator.inc

.control
set numdgt=15
save v(bs) i(vdd)
run
wrdata modulator.txt v(bs) i(vdd)
.endc
