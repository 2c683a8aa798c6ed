* comparator input offset by a slow ramp up and down, with its DAC driver
.param vdd=1.2
.param vcm=0.52
.param tclk={1/6.4e6}
.param tedge=0.5n
.param span=20m
.param cycles=40

* DECISION BREAKPOINTS
.param trise={tclk/2}
.include breakpoints.inc

* INPUT RAMP
* The difference rises from -span to +span over 40 cycles and falls back over the next 40,
* 1 mV a cycle. The two switching points lag the ramp by the same time, so their mean is the offset.
vdiff diff 0 pwl(0 {-span} {tclk} {-span} {tclk*(1+cycles)} {span} {tclk*(1+2*cycles)} {-span})
binp inp_src 0 v={vcm}+v(diff)/2
binn inn_src 0 v={vcm}-v(diff)/2
.include cmp_fixture.inc

.csparam tclk={tclk}
.csparam vsupply={vdd}
.csparam cycles={cycles}

* Decisions on inputs within a millivolt stopped the run with a time step too small at reltol = 1e-4.
.option reltol=5e-5

.control
save v(q) v(diff)
let tstop = tclk*(1.5+2*cycles)
let tmax = tclk/100
tran $&tmax $&tstop 0 $&tmax

* SWITCHING POINTS
let half = vsupply/2
let turn = tclk*(1+cycles)
meas tran up when v(q)=$&half rise=1
meas tran down when v(q)=$&half fall=1 td=$&turn
meas tran diff_up find v(diff) at=$&up
meas tran diff_down find v(diff) at=$&down
let offset_mv = 1000*(diff_up + diff_down)/2
print offset_mv
.endc
.end
