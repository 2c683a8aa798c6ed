* comparator input offset by a successive-approximation search, with its DAC driver
.param vdd=1.2
.param vcm=0.52
.param tclk={1/6.4e6}
.param tedge=0.5n
.param first_step=16m
.param steps=8

* DECISION BREAKPOINTS
.param trise={tclk/2}
.include breakpoints.inc

* SEARCH
* Each decision moves the input difference against Q by a step that halves every cycle, from 16 mV
* down to 0.125 mV. Eight steps reach 31.9 mV either way, so an offset beyond the row reads as failing,
* and the difference after the last step is the offset to within that step.
.include cmp_offset.inc
.include cmp_fixture.inc

.csparam tclk={tclk}
.csparam steps={steps}

* Decisions on inputs within a millivolt stopped the run with a time step too small at reltol = 1e-4.
.option reltol=5e-5

.control
save v(q) v(diff)
let tstop = tclk*(steps+0.4)
let tmax = tclk/100
tran $&tmax $&tstop 0 $&tmax

* INPUT DIFFERENCE AFTER THE LAST STEP
meas tran diff_end find v(diff) at=$&tstop
let offset_mv = 1000*diff_end
print offset_mv
.endc
.end
