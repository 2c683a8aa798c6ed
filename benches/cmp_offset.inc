* Offset search stimulus for a deck that sets vdd, vcm, tclk, trise and first_step, and includes
* cmp_fixture.inc after this file

* INPUT DIFFERENCE
* diff starts at 0 V and holds on cdiff. After each decision bstep moves it against Q, down when Q
* is high, by first_step in cycle 1 and by half the last step in each cycle after, so the decisions
* converge on the offset. bstep only senses Q, so it loads neither the comparator nor the DAC driver.
* The step is taken 12 ns to 44 ns after the falling edge, once the flip-flop's Q sits at a rail. The
* fixture's 2 kohm and 0.5 pF then have 34 ns, 34 time constants, to settle before the next decision.
.param step_start={trise+tclk/2+12n}
.param step_edge=4n
.param step_flat=24n
cdiff diff 0 1n
rdiff diff 0 1e12
vstep_window step_window 0 pulse(0 1 {step_start} {step_edge} {step_edge} {step_flat} {tclk})
bstep diff 0 i={1n*first_step/(step_flat+step_edge)}*pow(0.5, floor((time-trise)/tclk))*v(step_window)*(2*v(q)/{vdd}-1)

* COMPARATOR INPUTS
binp inp_src 0 v={vcm}+v(diff)/2
binn inn_src 0 v={vcm}-v(diff)/2
