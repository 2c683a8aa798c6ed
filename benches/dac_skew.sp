* DAC step skew of the comparator and DAC driver, decisions toggling every cycle
.param vdd=1.2
.param vcm=0.45
.param tclk={1/6.4e6}
.param tedge=0.5n
.param vin=50m
.param tmax=50p

* INPUTS
* The difference changes sign a quarter period after each falling edge, so the decision at every
* rising edge is the opposite of the last, and the falling edges 2 and 4 step the DAC up, 3 and 5 down.
vdiff diff 0 pulse({-vin} {vin} {0.75*tclk} 1n 1n {tclk-1n} {2*tclk})
binp inp_src 0 v={vcm}+v(diff)/2
binn inn_src 0 v={vcm}-v(diff)/2

.include cmp_fixture.inc

.csparam tclk={tclk}
.csparam vsupply={vdd}
.csparam tmax={tmax}

.control
save v(clk) v(dp) v(dn)
let tstop = 5.3*tclk
tran 10p $&tstop 0 $&tmax

* STEP TIMES FROM EACH FALLING EDGE
* A step that comes the wrong way finds the next crossing a cycle later and reads as a skew of a
* whole period.
let half = vsupply/2
let ddac = v(dp) - v(dn)
meas tran fall2 when v(clk)=$&half fall=2
meas tran fall3 when v(clk)=$&half fall=3
meas tran fall4 when v(clk)=$&half fall=4
meas tran fall5 when v(clk)=$&half fall=5
meas tran up2 when ddac=0 rise=1 td=$&fall2
meas tran down3 when ddac=0 fall=1 td=$&fall3
meas tran up4 when ddac=0 rise=1 td=$&fall4
meas tran down5 when ddac=0 fall=1 td=$&fall5
let dac_skew_ps = 1e12*((up2 - fall2 + up4 - fall4) - (down3 - fall3 + down5 - fall5))/2
print dac_skew_ps
.endc
.end
