* comparator input offset by a slow ramp up and down, with its DAC driver
.param vdd=1.2
.param vcm=0.52
.param tclk={1/6.4e6}
.param tedge=0.5n
.param span=20m
.param cycles=40

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp_source vrefp_src 0 {vcm+0.3}
rrefp vrefp_src vrefp 50
vrefn_source vrefn_src 0 {vcm-0.3}
rrefn vrefn_src vrefn 50

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_src clk 1k

* DECISION BREAKPOINTS
* These sources drive nothing. Their corners put time points 0.5 to 6 ns after each rising edge, so
* the step restarts small through every decision. The second source adds points every 0.5 ns from
* 1 ns to 2.5 ns, because one sample at typical still stopped with a time step too small 2.2 ns into
* a decision on an input near its offset.
vbrk brk 0 pulse(0 1 {tclk/2+0.5n} 1n 3n 1.5n {tclk})
rbrk brk 0 1meg
vbrk_fine brk_fine 0 pulse(0 1 {tclk/2+1n} 0.5n 0.5n 0.5n {tclk})
rbrk_fine brk_fine 0 1meg

* INPUT RAMP
* The difference rises from -span to +span over 40 cycles and falls back over the next 40,
* 1 mV a cycle. The two switching points lag the ramp by the same time, so their mean is the offset.
vdiff diff 0 pwl(0 {-span} {tclk} {-span} {tclk*(1+cycles)} {span} {tclk*(1+2*cycles)} {-span})
binp inp_src 0 v={vcm}+v(diff)/2
binn inn_src 0 v={vcm}-v(diff)/2
* 2 kohm and 0.5 pF per side stand in for the second integrator's output
rinp inp_src inp 2k
rinn inn_src inn 2k
cinp inp 0 0.5p
cinn inn 0 0.5p

* COMPARATOR AND ITS DAC DRIVER
xcmp vdd 0 inp inn clk q qb cmp
xdrv vrefp vrefn vdd 0 q qb dp dn bs dacdrv
cbs bs 0 10f

* DAC RESISTORS
* Each output feeds one 100 kohm and one 295 kohm rppd into virtual grounds held at VCM.
xrdac1p dp vg1p 0 rppd w=0.5u l=194.35u b=0 m=1
xrdac2p dp vg2p 0 rppd w=0.5u l=573.99u b=0 m=1
xrdac1n dn vg1n 0 rppd w=0.5u l=194.35u b=0 m=1
xrdac2n dn vg2n 0 rppd w=0.5u l=573.99u b=0 m=1
vvg1p vg1p 0 {vcm}
vvg2p vg2p 0 {vcm}
vvg1n vg1n 0 {vcm}
vvg2n vg2n 0 {vcm}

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
