* comparator at 1 mV with its DAC driver
.param vdd=1.2
.param mode=1
.param vcm=0.45
.param tclk={1/(1.6e6*(1+3*mode))}
.param tedge=0.5n
.param vstep=1m

* INPUTS
* The input steps a quarter period after each falling edge. The decisions run -, +, -, +, +, -, -
* so that both signs are resolved from the opposite state and both are also repeated.
vinp inp_src 0 pwl(
+ 0 {vcm-vstep/2} {0.75*tclk} {vcm-vstep/2}
+ {0.75*tclk+1n} {vcm+vstep/2} {1.75*tclk} {vcm+vstep/2}
+ {1.75*tclk+1n} {vcm-vstep/2} {2.75*tclk} {vcm-vstep/2}
+ {2.75*tclk+1n} {vcm+vstep/2} {3.75*tclk} {vcm+vstep/2}
+ {3.75*tclk+1n} {vcm+vstep/2} {4.75*tclk} {vcm+vstep/2}
+ {4.75*tclk+1n} {vcm-vstep/2} {5.75*tclk} {vcm-vstep/2}
+ {5.75*tclk+1n} {vcm-vstep/2} {8*tclk} {vcm-vstep/2})
vinn inn_src 0 pwl(
+ 0 {vcm+vstep/2} {0.75*tclk} {vcm+vstep/2}
+ {0.75*tclk+1n} {vcm-vstep/2} {1.75*tclk} {vcm-vstep/2}
+ {1.75*tclk+1n} {vcm+vstep/2} {2.75*tclk} {vcm+vstep/2}
+ {2.75*tclk+1n} {vcm-vstep/2} {3.75*tclk} {vcm-vstep/2}
+ {3.75*tclk+1n} {vcm-vstep/2} {4.75*tclk} {vcm-vstep/2}
+ {4.75*tclk+1n} {vcm+vstep/2} {5.75*tclk} {vcm+vstep/2}
+ {5.75*tclk+1n} {vcm+vstep/2} {8*tclk} {vcm+vstep/2})
.include cmp_fixture.inc

.csparam tclk={tclk}
.csparam vsupply={vdd}

.control
save v(clk) v(xcmp.lq) v(xcmp.lqb) v(q) v(dp) v(dn) v(vrefp) v(vrefn) i(vdd) i(vmeter_p) i(vmeter_n)
let tstop = 7.75*tclk
tran 10p $&tstop 0 50p

let half = vsupply/2
let high = 0.9*vsupply
let low = 0.1*vsupply
let quarter = tclk/4

* CLOCK EDGES AT THE CELL PIN
meas tran rise1 when v(clk)=$&half rise=2
meas tran rise2 when v(clk)=$&half rise=3
meas tran rise3 when v(clk)=$&half rise=4
meas tran rise4 when v(clk)=$&half rise=5
meas tran rise5 when v(clk)=$&half rise=6
meas tran rise6 when v(clk)=$&half rise=7
meas tran rise7 when v(clk)=$&half rise=8
meas tran fall1 when v(clk)=$&half fall=2
meas tran fall2 when v(clk)=$&half fall=3
meas tran fall3 when v(clk)=$&half fall=4
meas tran fall4 when v(clk)=$&half fall=5
meas tran fall5 when v(clk)=$&half fall=6
meas tran fall6 when v(clk)=$&half fall=7

* RESOLVE TIME FROM THE OPPOSITE STATE
meas tran latch1 when v(xcmp.lq)=$&half rise=1 td=$&rise1
meas tran latch2 when v(xcmp.lq)=$&half fall=1 td=$&rise2
meas tran latch3 when v(xcmp.lq)=$&half rise=1 td=$&rise3
meas tran latch5 when v(xcmp.lq)=$&half fall=1 td=$&rise5
let resolve = vector(4)
let resolve[0] = latch1 - rise1
let resolve[1] = latch2 - rise2
let resolve[2] = latch3 - rise3
let resolve[3] = latch5 - rise5
let resolve_ns = 1e9*vecmax(resolve)
print resolve_ns

* LATCH THROUGH EACH RESET PHASE
meas tran lq1 min v(xcmp.lq) from=$&fall1 to=$&rise2
meas tran lqb1 max v(xcmp.lqb) from=$&fall1 to=$&rise2
meas tran lq2 max v(xcmp.lq) from=$&fall2 to=$&rise3
meas tran lqb2 min v(xcmp.lqb) from=$&fall2 to=$&rise3
meas tran lq3 min v(xcmp.lq) from=$&fall3 to=$&rise4
meas tran lqb3 max v(xcmp.lqb) from=$&fall3 to=$&rise4
meas tran lq4 min v(xcmp.lq) from=$&fall4 to=$&rise5
meas tran lqb4 max v(xcmp.lqb) from=$&fall4 to=$&rise5
meas tran lq5 max v(xcmp.lq) from=$&fall5 to=$&rise6
meas tran lqb5 min v(xcmp.lqb) from=$&fall5 to=$&rise6
meas tran lq6 max v(xcmp.lq) from=$&fall6 to=$&rise7
meas tran lqb6 min v(xcmp.lqb) from=$&fall6 to=$&rise7
let hold1 = (lq1 gt high) and (lqb1 lt low)
let hold2 = (lq2 lt low) and (lqb2 gt high)
let hold3 = (lq3 gt high) and (lqb3 lt low)
let hold4 = (lq4 gt high) and (lqb4 lt low)
let hold5 = (lq5 lt low) and (lqb5 gt high)
let hold6 = (lq6 lt low) and (lqb6 gt high)
let latch_hold = hold1 and hold2 and hold3 and hold4 and hold5 and hold6
print latch_hold

* RETIMED OUTPUT
* Q must follow each decision after the falling edge and keep it through the next evaluation.
meas tran q_rise when v(q)=$&half rise=1 td=$&fall1
meas tran q_fall when v(q)=$&half fall=1 td=$&fall2
let q_delay_ns = 1e9*max(q_rise - fall1, q_fall - fall2)
print q_delay_ns
let after1 = fall1 + quarter
meas tran qa1 find v(q) at=$&after1
let during1 = rise2 + quarter
meas tran qd1 find v(q) at=$&during1
let after2 = fall2 + quarter
meas tran qa2 find v(q) at=$&after2
let during2 = rise3 + quarter
meas tran qd2 find v(q) at=$&during2
let after3 = fall3 + quarter
meas tran qa3 find v(q) at=$&after3
let during3 = rise4 + quarter
meas tran qd3 find v(q) at=$&during3
let after4 = fall4 + quarter
meas tran qa4 find v(q) at=$&after4
let during4 = rise5 + quarter
meas tran qd4 find v(q) at=$&during4
let after5 = fall5 + quarter
meas tran qa5 find v(q) at=$&after5
let during5 = rise6 + quarter
meas tran qd5 find v(q) at=$&during5
let after6 = fall6 + quarter
meas tran qa6 find v(q) at=$&after6
let ok_qa1 = qa1 gt high
let ok_qd1 = qd1 gt high
let ok_qa2 = qa2 lt low
let ok_qd2 = qd2 lt low
let ok_qa3 = qa3 gt high
let ok_qd3 = qd3 gt high
let ok_qa4 = qa4 gt high
let ok_qd4 = qd4 gt high
let ok_qa5 = qa5 lt low
let ok_qd5 = qd5 lt low
let ok_qa6 = qa6 lt low
let q_ok = ok_qa1 and ok_qd1 and ok_qa2 and ok_qd2 and ok_qa3 and ok_qd3
let q_ok = q_ok and ok_qa4 and ok_qd4 and ok_qa5 and ok_qd5 and ok_qa6
print q_ok

* FLIP-FLOP HOLD MARGIN
* Time from a sampling edge to the next move of the latch output that it samples.
let hold_ns = 1e9*min(latch2 - fall1, latch3 - fall2)
print hold_ns

* DAC DRIVER ON-RESISTANCE
* Sampled just before a falling edge, D high at fall2 and D low at fall3.
let before2 = fall2 - 2n
let before3 = fall3 - 2n
meas tran dp_high find v(dp) at=$&before2
meas tran dn_low find v(dn) at=$&before2
meas tran refp_a find v(vrefp) at=$&before2
meas tran refn_a find v(vrefn) at=$&before2
meas tran ip_a find i(vmeter_p) at=$&before2
meas tran in_a find i(vmeter_n) at=$&before2
meas tran dp_low find v(dp) at=$&before3
meas tran dn_high find v(dn) at=$&before3
meas tran refp_b find v(vrefp) at=$&before3
meas tran refn_b find v(vrefn) at=$&before3
meas tran ip_b find i(vmeter_p) at=$&before3
meas tran in_b find i(vmeter_n) at=$&before3
let ron = vector(4)
let ron[0] = (refp_a - dp_high)/ip_a
let ron[1] = (dn_low - refn_a)/(-in_a)
let ron[2] = (dp_low - refn_b)/(-ip_b)
let ron[3] = (refp_b - dn_high)/in_b
let ron_ratio = vecmax(ron)/100k
print ron_ratio

* SUPPLY CURRENT OVER THREE TOGGLING CYCLES
meas tran supply avg i(vdd) from=$&rise1 to=$&rise4
let supply_ua = -1e6*supply
print supply_ua
.endc
.end
