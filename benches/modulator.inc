* Whole-modulator testbench: supply ramp, bench bias current, clock, references and a DC input

.param fclk={mode > 0.5 ? 6.4meg : 1.6meg}
.param tclk={1/fclk}
.param tramp=1u
.param tstart={tramp + tclk/2}
.param tedge=1n
.param tstop={tstart + cycles*tclk + tclk/4}

* SUPPLY AND BIAS
* IBIAS is drawn from the measured supply, so it counts in the power figure. The bench source has
* 20 Mohm across it.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdd ibias pwl(0 0 {tramp} 10u)
ribias vdd ibias 20meg
vmode mode_src 0 {mode*vdd}
rmode mode_src mode 1k

* CLOCK
* Rising edges at tstart + k tclk; held low through the ramp so the StrongARM stays in reset
vclk clk_src 0 pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_src clk 100

* RAMP BREAKPOINTS
* This source drives nothing. Its corners put a time point every 2 ns until 0.3 us past the supply
* ramp, because runs stopped with a time step too small in the ramp at node ibias (design notes, CI
* time). Each corner needs a pulse width above zero, since ngspice sets no breakpoints for PW = 0.
vbrk_ramp brk_ramp 0 pulse(0 1 0 2n 2n 2n 8n {ceil((tramp + 0.3u)/8n)})
rbrk_ramp brk_ramp 0 1meg

* DECISION BREAKPOINTS
.param trise={tstart}
.include breakpoints.inc

* REFERENCE BUFFER AND INPUT DRIVER
* Both follow the VCM pin, which sees only the input capacitance of the driver. A deck that wants a
* sine sets amplitude (of full scale) and tone (Hz) after including this file; the phase is zero at
* the first rising edge. At the defaults the input is the DC level alone.
.param amplitude=0 tone=0
cvcm vcm 0 1p
bvrefp vrefp_src 0 v=v(vcm)+0.3
rvrefp vrefp_src vrefp 10
cvrefp vrefp 0 100p
bvrefn vrefn_src 0 v=v(vcm)-0.3
rvrefn vrefn_src vrefn 10
cvrefn vrefn 0 100p
binp inp_src 0 v=v(vcm)+{level*0.3}+{amplitude*0.3}*sin({2*pi*tone}*(time-{tstart}))
rinp inp_src inp 100
binn inn_src 0 v=v(vcm)-{level*0.3}-{amplitude*0.3}*sin({2*pi*tone}*(time-{tstart}))
rinn inn_src inn 100

* MODULATOR
xdut vdd 0 ibias mode clk inp inn vrefp vrefn vcm bs storvo
cbs bs 0 10f

* The whole-loop transient stalled on a time step near 1e-21 s at the 85 C corners with reltol = 1e-4,
* at random points late in the run, so these runs take a tighter tolerance. The decision breakpoints
* above hold the step small where the stall began. KLU solves the matrix: with the extracted first
* OTA's coupling capacitances the default sparse solver doubled the run time.
* chgtol is 1e-12 C, not the default 1e-14 C. At the default the truncation error of the comparator's
* and flip-flops' femtofarad nodes set the step at every edge, and the transient cost 2.4 times as
* much. The integrating capacitors carry 0.3 pC to several pC, so their tolerance loosens by three
* times at most. The global step stays Ts/50 (design notes, CI time). A deck may set steps_per_cycle
* again after this include, since ngspice takes a parameter's last definition.
.param steps_per_cycle=50
.option reltol=5e-5 chgtol=1e-12 klu
.tran {tclk/steps_per_cycle} {tstop} 0 {tclk/steps_per_cycle}
